"""Plot the datasheet's curves from the loop benches' runs (signoff's run folders).

    python3 docs/plots.py [--spec DIR ...] [--model CSV] [--only NAME ...]

DIR is a spec/ folder of a sign-off or `signoff sim` run (default build/signoff/pump5v/spec, the
whole run's), holding BENCH/CORNER_iload_X/ with each run's loop.dat (the waveforms the deck
wrote) and post.log (the figures benches/loopmeas.py printed); several may be given, and the
first that holds a run is used. The plots (docs/img/, each under 100 kB):
- start.png: VOUT from enable at 50 uA at each corner found (bench start)
- reg_tt.png: the last 300 ns of reg at tt, 50 uA: VOUT, HOLD and the plates
- reg0_tt.png: reg at tt, 0 uA, the whole run: VOUT and HOLD
- step_tt.png: VOUT through the 5 to 50 uA step at tt (bench step)
- open_load.png: the open-loop output (open's vout) against load at each corner, and the model's
  points beside them from --model, a CSV with columns corner,iload_ua,vout_v
- reg_load.png: the regulated mean and the ripple (vout_mean, ripple_pp) against load at each
  corner, from reg, or at a load where reg's run holds fewer than two whole cycles from
  reg_sweep (the same deck run longer)
A plot whose runs are missing fails (exit 1) with the missing run named, as does a garbled model
CSV or a post.log without the figure. Needs matplotlib.
"""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))

OUT = ROOT / "docs" / "img"
DEFAULT_SPEC = ROOT / "build" / "signoff" / "pump5v" / "spec"
CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


def run_dirs(specs, bench, corner):
    """{iload in A: run folder} of a bench at a corner, over the spec folders (first wins)."""
    out = {}
    for spec in specs:
        for d in sorted((Path(spec) / bench).glob(f"{corner}_iload_*")):
            try:
                il = float(d.name[len(corner) + len("_iload_"):])
            except ValueError:
                continue
            out.setdefault(il, d)
    return out


def run_dir(specs, bench, corner, iload=None):
    """The run folder of one bench, corner and load (or the corner alone, for benches without)."""
    if iload is None:
        for spec in specs:
            d = Path(spec) / bench / corner
            if d.is_dir():
                return d
        runs = run_dirs(specs, bench, corner)       # a run made with --at iload=X
        if len(runs) == 1:
            return next(iter(runs.values()))
        raise PlotError(f"no run of {bench} at {corner} in {', '.join(map(str, specs))}")
    for il, d in run_dirs(specs, bench, corner).items():
        if abs(il - iload) <= 1e-12:
            return d
    raise PlotError(f"no run of {bench} at {corner}, {iload * 1e6:g} uA in {', '.join(map(str, specs))}")


def figure(run, name):
    """A figure that benches/loopmeas.py printed to the run's post.log."""
    p = Path(run) / "post.log"
    if not p.is_file():
        raise PlotError(f"{run}: no post.log")
    found = None
    for line in p.read_text(errors="replace").splitlines():
        m = FIGURE_LINE.match(line)
        if m and m.group(1) == name:
            found = float(m.group(2))
    if found is None:
        raise PlotError(f"{p}: no '{name} = number'")
    return found


def curve(specs, benches, corner, name):
    """[(iload in uA, figure)] over every load that the benches (in order) ran at a corner: at each
    load the first run that printed the figure; a load where none did fails."""
    runs = {}
    for bench in ([benches] if isinstance(benches, str) else benches):
        for il, d in run_dirs(specs, bench, corner).items():
            runs.setdefault(il, []).append(d)
    if not runs:
        raise PlotError(f"no run of {benches} at {corner}")
    pts = []
    for il in sorted(runs):
        errors = []
        for d in runs[il]:
            try:
                pts.append((il * 1e6, figure(d, name)))
                break
            except PlotError as e:
                errors.append(str(e))
        else:
            raise PlotError(f"{corner}, {il * 1e6:g} uA: " + "; ".join(errors))
    return pts


def model_points(text):
    """{corner: [(iload_ua, vout_v)]} from the model's CSV (corner,iload_ua,vout_v)."""
    rd = csv.DictReader(text.splitlines())
    if rd.fieldnames is None or [f.strip() for f in rd.fieldnames] != ["corner", "iload_ua", "vout_v"]:
        raise PlotError("model CSV: the header must be corner,iload_ua,vout_v")
    out = {}
    for r in rd:
        try:
            out.setdefault(r["corner"].strip(), []).append((float(r["iload_ua"]), float(r["vout_v"])))
        except (TypeError, ValueError, AttributeError):
            raise PlotError(f"model CSV: garbled line {r}") from None
    if not out:
        raise PlotError("model CSV: no lines")
    return {c: sorted(v) for c, v in out.items()}


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def _save(fig, name):
    p = OUT / name
    fig.savefig(p, dpi=90)
    if p.stat().st_size >= 100_000:
        raise PlotError(f"{p} is {p.stat().st_size} bytes, over 100 kB")


def start_plot(specs):
    import loopmeas
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3))
    n = 0
    for c in CORNERS:
        try:
            d = run_dir(specs, "start", c, 5e-5)
        except PlotError:
            if c == "tt":
                raise
            continue
        w = loopmeas.load(d / "loop.dat")
        ax.plot(w["time"] * 1e6, loopmeas.col(w, "vout"), lw=0.7, color=COLOURS[c],
                label=f"{c}: 4.85 V {figure(d, 't_reach_us'):.2f} us after EN")
        n += 1
    ax.axhspan(4.85, 5.15, color="0.9")
    ax.axvline(0.3, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("time (us); EN rises at 0.3 us")
    ax.set_ylabel("VOUT (V)")
    ax.set_title("start: from enable at 50 uA, 50 pF (extracted core, comparator and divider)")
    ax.legend(loc="lower right")
    fig.tight_layout()
    _save(fig, "start.png")
    plt.close(fig)


def reg_plot(specs):
    import loopmeas
    plt = _plt()
    d = run_dir(specs, "reg", "tt", 5e-5)
    w = loopmeas.load(d / "loop.dat")
    t = w["time"]
    t0 = float(t[-1]) - 0.3e-6          # the run's last 300 ns
    if t0 < 0.3e-6:
        raise PlotError("the reg run is shorter than 0.6 us")
    m = t >= t0
    tn = (t[m] - t0) * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    a1.plot(tn, loopmeas.col(w, "vout")[m], lw=0.8)
    a1.set_ylabel("VOUT (V)")
    a1.set_title(f"reg at tt, 50 uA: pulse skipping (mean {figure(d, 'vout_mean'):.3f} V, "
                 f"ripple {figure(d, 'ripple_pp') * 1e3:.0f} mV p-p)")
    a2.plot(tn, loopmeas.col(w, "p1")[m], lw=0.7, label="P1")
    a2.plot(tn, loopmeas.col(w, "p2")[m], lw=0.7, label="P2")
    a2.plot(tn, loopmeas.col(w, "hold")[m] + 2.2, lw=0.7, label="HOLD (+2.2 V)")
    a2.set_xlabel(f"time from {t0 * 1e6:.1f} us (ns)")
    a2.set_ylabel("V")
    a2.legend(loc="upper right", ncol=3)
    fig.tight_layout()
    _save(fig, "reg_tt.png")
    plt.close(fig)


def reg0_plot(specs):
    import loopmeas
    plt = _plt()
    d = run_dir(specs, "reg", "tt", 0.0)
    w = loopmeas.load(d / "loop.dat")
    t = w["time"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True, height_ratios=[3, 1])
    a1.plot(t, loopmeas.col(w, "vout"), lw=0.7)
    a1.set_ylabel("VOUT (V)")
    a1.set_title(f"reg at tt, 0 uA (divider only): mean {figure(d, 'vout_mean'):.3f} V over "
                 f"{figure(d, 'cycles'):.0f} whole cycles")
    a2.plot(t, loopmeas.col(w, "hold"), lw=0.5, color="tab:orange")
    a2.set_ylabel("HOLD (V)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    _save(fig, "reg0_tt.png")
    plt.close(fig)


def step_plot(specs):
    import loopmeas
    plt = _plt()
    d = run_dir(specs, "step", "tt")
    w = loopmeas.load(d / "loop.dat")
    t = w["time"] * 1e6
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.plot(t, loopmeas.col(w, "vout"), lw=0.6)
    ax.axvline(1.0, color="0.5", lw=0.6, ls=":")
    ax.axhspan(4.85, 5.15, color="0.9")
    ax.set_ylim(4.6, 5.3)
    ax.set_xlabel("time (us); the load steps from 5 to 50 uA at 1 us (1 ns edge)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"step at tt: lowest {figure(d, 'vout_min'):.3f} V (limit 4.70 V)")
    fig.tight_layout()
    _save(fig, "step_tt.png")
    plt.close(fig)


def open_plot(specs, model=None):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for c in CORNERS:
        pts = curve(specs, "open", c, "vout")
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, lw=0.8, color=COLOURS[c],
                label=f"{c}, transistors")
        if model and c in model:
            ax.plot([p[0] for p in model[c]], [p[1] for p in model[c]], "x--", ms=5, lw=0.6,
                    color=COLOURS[c], label=f"{c}, model")
    ax.axhline(5.6, color="0.4", lw=0.6, ls=":")
    ax.text(76, 5.65, "5.6 V: limit at 50 uA, ss_cold", fontsize=7, ha="right")
    ax.set_xlabel("load (uA)")
    ax.set_ylabel("open-loop VOUT (V)")
    ax.set_title("open-loop output against load (HOLD low), extracted core"
                 + ("" if model else "; no model points"))
    ax.set_ylim(5.4, None)
    ax.legend(ncol=2 if model else 3, loc="lower left", bbox_to_anchor=(0.0, 0.1))
    fig.tight_layout()
    _save(fig, "open_load.png")
    plt.close(fig)


def reg_load_plot(specs):
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7, 3))
    for c in CORNERS:
        pts = curve(specs, ["reg", "reg_sweep"], c, "vout_mean")
        a1.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, lw=0.8, color=COLOURS[c], label=c)
        pts = curve(specs, ["reg", "reg_sweep"], c, "ripple_pp")
        a2.plot([p[0] for p in pts], [p[1] * 1e3 for p in pts], "o-", ms=3, lw=0.8, color=COLOURS[c], label=c)
    a1.axhspan(4.85, 5.15, color="0.92")
    a1.set_ylim(4.8, 5.2)
    a1.set_xlabel("load (uA)")
    a1.set_ylabel("VOUT mean over whole cycles (V)")
    a1.set_title("regulation")
    a2.axhline(200, color="0.4", lw=0.6, ls=":")
    a2.axhline(100, color="0.6", lw=0.6, ls=":")
    a2.set_xlabel("load (uA)")
    a2.set_ylabel("ripple, peak to peak (mV)")
    a2.set_title("ripple (limits at 50 uA: 200 mV; 100 mV at tt)")
    a2.set_ylim(0, 220)
    a1.legend()
    fig.tight_layout()
    _save(fig, "reg_load.png")
    plt.close(fig)


PLOTS = {"start": start_plot, "reg": reg_plot, "reg0": reg0_plot, "step": step_plot,
         "open": open_plot, "reg_load": reg_load_plot}


def main(argv):
    specs, model_path, only = [], None, []
    args = argv[1:]
    while args:
        if args[0] in ("--spec", "--model", "--only") and len(args) > 1:
            if args[0] == "--spec":
                specs.append(Path(args[1]))
            elif args[0] == "--model":
                model_path = Path(args[1])
            else:
                only.append(args[1])
            args = args[2:]
        else:
            raise SystemExit(__doc__)
    specs = specs or [DEFAULT_SPEC]
    model = None if model_path is None else model_points(model_path.read_text())
    OUT.mkdir(parents=True, exist_ok=True)
    for name in only or PLOTS:
        if name not in PLOTS:
            raise PlotError(f"no plot {name}")
        if name == "open":
            open_plot(specs, model)
        else:
            PLOTS[name](specs)
        print(f"wrote the {name} plot")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as e:
        raise SystemExit(f"plots: {e}")
