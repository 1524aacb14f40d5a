"""Long records on the real-number model of pump5v, and one on the transistors (make records).

    python3 model/records.py [--params FILE] [--out DOC]   the model's records; writes docs/records.md
    python3 model/records.py stimulus                      writes benches/record_load.inc (the
                                                           transistor record's load, from the seed)
    python3 model/records.py tr-post                       the transistor record's figures (signoff post
                                                           of bench record_tr)

The model (model/pump5v.sv with the logic's RTL, rtl/*.sv) is built by Verilator into
build/records/ and run from stimulus files (model/pump5v_tb.sv). Its parameters are its defaults,
tt's (model/pump5v.sv names their run), unless --params names a file of plusargs (a model bench
run's model_params.txt). Records:

- random: 200 us of a load that moves at random between 0 and 50 uA (seed SEED, a new level every
  0.1 to 2 us, 1 ns edges) after a start at 50 uA: VOUT's highest, lowest and mean over the 200 us;
  passes when the mean is inside 4.85-5.15 V and VOUT stays at or above 4.70 V.
- powerup: the supply ramps from 0 to 1.8 V in 100 us with EN low, EN rises at 105 us, 50 uA
  throughout: VOUT never above 5.4 V, and the time from EN to 4.85 V (limit 5 us).
- short, div_open: regulating at 50 uA, a short of 100 Ohm on VOUT (gshort = 0.01 S), or the
  divider's top open, from 10 us to 110 us, then cleared: the hiccups (HOLD and DIS forced for
  1024 periods, a retry every 1024 + 512 periods), VOUT's highest while the fault lasts (at most
  6.0 V with the divider open, where the over-voltage stop holds it), and the return to
  regulation after it (READY).
- transistors: 20 us of the random load (the same generator, seed SEED_TR) at tt, once, outside
  CI: `make records-tr` runs bench record_tr (benches/record_tr.sp) through signoff sim; this
  script then runs the model on the same stimulus and sets the two side by side (from 3 us on,
  past both starts).
A record's criterion that fails is written as FAIL in the document, not hidden; a simulation that
fails stops the script with a non-zero exit.
"""
import argparse
import datetime
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import model as mb  # noqa: E402  (benches/model.py: stimulus and trace files, whole cycles)

VDD = 1.8
PERIOD = 20e-9
SEED = 20261225          # random record
SEED_TR = 20261226       # transistor record
LOAD_MAX = 50e-6
DWELL = (0.1e-6, 2.0e-6)
EDGE = 1e-9
T_START = 10e-6          # the random load, the faults: from here (start-up over)
T_RANDOM = 200e-6
T_FAULT = (10e-6, 110e-6)
T_FAULT_END = 150e-6
T_TR = 20e-6             # transistor record's length
T_TR_FROM = 3e-6         # compared from here
WINDOW = (4.85, 5.15)
VMIN = 4.70
VPEAK = 5.4
VSTOP = 6.0               # the over-voltage stop's limit: VOUT's highest with the divider's top open
T_START_LIMIT = 5e-6
OUT = ROOT / "build" / "records"
IMG = ROOT / "docs" / "img"
DATE = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
TR_DIR = ROOT / "build" / "signoff" / "record_tr" / "spec" / "record_tr" / "tt"


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------- stimulus

def random_load(seed, t0, t1, lo=0.0, hi=LOAD_MAX, dwell=DWELL, edge=EDGE):
    """Breakpoints (t, iload) of a load that holds a random level for a random dwell, then moves
    to the next in a straight edge: levels uniform in [lo, hi], dwells uniform in dwell, from t0
    to t1. The first level starts at t0; each move starts at the end of a dwell."""
    rng = np.random.default_rng(seed)
    pts = []
    t = t0
    level = float(rng.uniform(lo, hi))
    pts.append((t, level))
    while True:
        t = t + float(rng.uniform(*dwell))
        if t + edge > t1:
            break
        new = float(rng.uniform(lo, hi))
        pts.append((t, level))
        pts.append((t + edge, new))
        level = new
    pts.append((t1, level))
    return pts


def rows_random(seed, t_total):
    """Stimulus rows: 50 uA and EN from 0.3 us through the start, the random load from T_START."""
    rows = [(0.0, VDD, LOAD_MAX, 0, 0, 0, 0), (300.0, VDD, LOAD_MAX, 0, 1, 0, 0),
            (T_START * 1e9 - EDGE * 1e9, VDD, LOAD_MAX, 0, 1, 0, 0)]
    for t, il in random_load(seed, T_START, T_START + t_total):
        rows.append((t * 1e9, VDD, il, 0, 1, 0, 0))
    return rows


def rows_powerup():
    return [(0.0, 0.0, LOAD_MAX, 0, 0, 0, 0), (100e3, VDD, LOAD_MAX, 0, 0, 0, 0),
            (105e3, VDD, LOAD_MAX, 0, 1, 0, 0)]


def rows_fault(kind):
    g, d = (0.01, 0) if kind == "short" else (0.0, 1)
    a, b = T_FAULT[0] * 1e9, T_FAULT[1] * 1e9
    return [(0.0, VDD, LOAD_MAX, 0, 0, 0, 0), (300.0, VDD, LOAD_MAX, 0, 1, 0, 0),
            (a, VDD, LOAD_MAX, g, 1, d, 0), (b, VDD, LOAD_MAX, 0, 1, 0, 0)]


def pwl_lines(pts, t_shift=0.0):
    """An ngspice PWL current source's points 't value' (s, A), 6 a line."""
    items = [f"{t + t_shift:.10g} {v:.6e}" for t, v in pts]
    return [" ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


# ---------------------------------------------------------------- measurement

def span(w, t0, t1):
    t = w["time"]
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise RecordError(f"no samples between {t0 * 1e6:.3g} and {t1 * 1e6:.3g} us")
    return m


def stats(w, t0, t1, name="vout"):
    """Highest, lowest and time-averaged mean of a column between t0 and t1."""
    m = span(w, t0, t1)
    t, v = w["time"][m], w[name][m]
    return float(v.max()), float(v.min()), float(np.trapezoid(v, t) / (t[-1] - t[0]))


def first_at_or_above(w, level, t0):
    """First time at or after t0 when VOUT is at or above level, or None."""
    t, v = w["time"], w["vout"]
    idx = np.nonzero((t >= t0) & (v >= level))[0]
    return float(t[idx[0]]) if len(idx) else None


def edges(t, x, rising=True):
    """Times of x's rising (or falling) edges, x a 0/1 column."""
    x = np.asarray(x) > 0.5
    idx = np.nonzero((~x[:-1] & x[1:]) if rising else (x[:-1] & ~x[1:]))[0] + 1
    return [float(t[i]) for i in idx]


def hiccups(w, t0, t1):
    """The hiccups between t0 and t1 (EN high throughout): each a run of DIS high, as
    (start, length in periods); and the intervals between starts, in periods."""
    t, dis = w["time"], w["dis"]
    up, down = edges(t, dis, True), edges(t, dis, False)
    out = []
    for a in up:
        if not t0 <= a <= t1:
            continue
        after = [d for d in down if d > a]
        length = (after[0] - a) / PERIOD if after else float("nan")
        out.append((a, length))
    gaps = [(out[i + 1][0] - out[i][0]) / PERIOD for i in range(len(out) - 1)]
    return out, gaps


# ---------------------------------------------------------------- running

def build(out):
    out.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    cmd = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1", "-CFLAGS", "-O2",
           "--top-module", "pump5v_tb", "-Mdir", str(out / "obj"),
           str(ROOT / "model" / "pump5v_tb.sv"), str(ROOT / "model" / "pump5v.sv")] + rtl
    r = subprocess.run(cmd, cwd=out, capture_output=True, text=True, env=dict(os.environ, OBJCACHE="", TMPDIR="/tmp"))
    (out / "verilator.log").write_text(r.stdout + r.stderr)
    exe = out / "obj" / "Vpump5v_tb"
    if r.returncode != 0 or not exe.is_file():
        raise RecordError(f"Verilator build failed; see {out / 'verilator.log'}")
    return exe


def run(exe, out, name, rows, t_end, params, sample_ps=1000):
    stim, trace = out / f"{name}.stim", out / f"{name}.trc"
    mb.write_stim(stim, rows)
    cmd = [str(exe), f"+stim={stim}", f"+trace={trace}", f"+t_end_ns={t_end * 1e9:.1f}",
           f"+sample_ps={sample_ps}"] + params
    t = time.time()
    r = subprocess.run(cmd, cwd=out, capture_output=True, text=True)
    (out / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RecordError(f"the model's record {name} failed; see {out / (name + '.log')}")
    return mb.read_trace(trace), time.time() - t


def verdict(ok):
    return "pass" if ok else "FAIL"


def record_random(exe, out, params, amp=False):
    name = "random_amp" if amp else "random"
    w, dt = run(exe, out, name, rows_random(SEED, T_RANDOM), T_START + T_RANDOM,
                params + (["+amp=1"] if amp else []))
    hi, lo, mean = stats(w, T_START, T_START + T_RANDOM)
    m = span(w, 0.0, T_START + T_RANDOM)
    if not amp:
        plot(IMG / "record_random.png", [("model", w["time"][m], w["vout"][m])],
             f"model, tt: random load 0-50 uA from 10 us (seed {SEED}); make records, {DATE}",
             ylim=(4.6, 5.3))
    levels = random_load(SEED, T_START, T_START + T_RANDOM)
    checks = [(f"mean {mean:.4f} V inside {WINDOW[0]}-{WINDOW[1]} V", WINDOW[0] <= mean <= WINDOW[1]),
              (f"lowest {lo:.4f} V at or above {VMIN} V", lo >= VMIN)]
    figs = [("VOUT highest", f"{hi:.4f} V"), ("VOUT lowest", f"{lo:.4f} V"),
            ("VOUT mean (time average)", f"{mean:.4f} V"),
            ("load levels", f"{(len(levels) - 1) // 2 + 1}"), ("model run time", f"{dt:.1f} s")]
    mode = ("AMP = 1, the plates at the model's floor (1.395 V at tt) while FULL is low" if amp
            else "AMP = 0, full swing")
    return name, "200 us of a random load 0-50 uA (seed %d, a new level every 0.1-2 us, 1 ns edges), from 10 us, after a start at 50 uA (EN at 0.3 us); %s" % (SEED, mode), figs, checks


def record_powerup(exe, out, params):
    w, dt = run(exe, out, "powerup", rows_powerup(), 115e-6, params)
    hi, lo, _ = stats(w, 0.0, 115e-6)
    hi_before, lo_before, _ = stats(w, 0.0, 105e-6)
    en = edges(w["time"], w["en"], True)
    if not en:
        raise RecordError("powerup: EN never rose in the trace")
    t_reach = first_at_or_above(w, WINDOW[0], en[0])
    checks = [(f"highest {hi:.4f} V at or under {VPEAK} V", hi <= VPEAK)]
    if t_reach is None:
        checks.append(("VOUT never reached 4.85 V after EN", False))
        treach = "not reached"
    else:
        treach = f"{(t_reach - en[0]) * 1e6:.3f} us"
        checks.append((f"EN to 4.85 V {treach}, at most {T_START_LIMIT * 1e6:.0f} us",
                       t_reach - en[0] <= T_START_LIMIT))
    figs = [("VOUT highest", f"{hi:.4f} V"), ("VOUT before EN", f"{lo_before:.4f} to {hi_before:.4f} V"),
            ("EN to 4.85 V", treach), ("model run time", f"{dt:.1f} s")]
    what = ("supply 0 to 1.8 V in 100 us with EN low, EN high at 105 us, 50 uA throughout. The load "
            "is an ideal sink: while the supply is under the discharge NMOS's threshold (about "
            "0.56 V, the first 31 us) DIS can't hold VOUT and the sink drags it down to the model's "
            "junction floor (-vj); a photodiode load draws no current at 0 V bias")
    return "powerup", what, figs, checks


def record_fault(exe, out, params, kind):
    w, dt = run(exe, out, kind, rows_fault(kind), T_FAULT_END, params)
    a, b = T_FAULT
    hic, gaps = hiccups(w, a, b)
    hi, lo, _ = stats(w, a, b)
    ready = edges(w["time"], w["ready"], True)
    ready_after = [r for r in ready if r > b]
    figs = [("hiccups while the fault lasts", f"{len(hic)}"),
            ("hiccup lengths (periods)", ", ".join(f"{h[1]:.0f}" for h in hic) or "none"),
            ("first hiccup after the fault (periods)",
             f"{(hic[0][0] - a) / PERIOD:.0f}" if hic else "none"),
            ("retry intervals (periods)", ", ".join(f"{g:.0f}" for g in gaps) or "none"),
            ("VOUT while the fault lasts", f"{lo:.4f} to {hi:.4f} V"),
            ("READY again after the fault", f"{(ready_after[0] - b) * 1e6:.2f} us after it cleared"
             if ready_after else "no"),
            ("model run time", f"{dt:.1f} s")]
    lengths_ok = bool(hic) and all(abs(h[1] - 1024) <= 1 for h in hic if np.isfinite(h[1]))
    gaps_ok = bool(gaps) and all(abs(g - 1536) <= 1 for g in gaps)
    # VOUT's highest from the first hiccup on, against the output's peak limit (the start row's);
    # with the divider's top open the over-voltage stop holds VOUT, against its own limit, over
    # the whole fault
    hi_h = stats(w, hic[0][0], b)[0] if hic else hi
    peak = (f"VOUT from the first hiccup on at most {VPEAK} V: highest {hi_h:.4f} V", hi_h <= VPEAK)
    if kind == "div_open":
        peak = (f"VOUT while the fault lasts at most {VSTOP} V: highest {hi:.4f} V", hi <= VSTOP)
    checks = [("hiccups of 1024 periods while the fault lasts", lengths_ok),
              ("a retry every 1024 + 512 periods", gaps_ok),
              peak,
              ("READY again after the fault clears", bool(ready_after))]
    figs.insert(5, ("VOUT from the first hiccup on, highest", f"{hi_h:.4f} V"))
    what = ("a 100 Ohm short on VOUT (gshort 0.01 S)" if kind == "short"
            else "the divider's top open (VFB pulled to VSS)")
    return kind, f"regulating at 50 uA (EN at 0.3 us), {what} from 10 to 110 us, then cleared; run to 150 us", figs, checks


def record_transistors(exe, out, params):
    """The model on the transistor record's stimulus, beside it (None if that run is absent)."""
    dat = TR_DIR / "loop.dat"
    if not dat.is_file():
        return None
    import loopmeas
    wt = loopmeas.load(dat)
    pts = random_load(SEED_TR, 0.0, T_TR)
    rows = [(0.0, VDD, pts[0][1], 0, 1, 0, 0)] + [(t * 1e9, VDD, il, 0, 1, 0, 0) for t, il in pts]
    # the transistor record runs in the default mode, AMP = 1
    wm, dt = run(exe, out, "transistors", rows, T_TR, params + ["+amp=1"], sample_ps=200)
    hm, lm, mm = stats(wm, T_TR_FROM, T_TR)
    ht, lt, mt = stats({"time": wt["time"], "vout": wt["vout"]}, T_TR_FROM, T_TR)
    plot(IMG / "record_tr_tt.png", [("transistors", wt["time"], wt["vout"]),
                                    ("model", wm["time"], wm["vout"])],
         f"tt, random load 0-50 uA (seed {SEED_TR}): make records-tr and make records, {DATE}",
         ylim=(4.6, 5.3))
    info = (TR_DIR.parent.parent.parent / "run_info.txt")
    when = info.read_text().strip() if info.is_file() else "run information missing"
    figs = [("VOUT mean, model / transistors", f"{mm:.4f} / {mt:.4f} V ({(mm - mt) * 1e3:+.1f} mV)"),
            ("VOUT highest, model / transistors", f"{hm:.4f} / {ht:.4f} V ({(hm - ht) * 1e3:+.1f} mV)"),
            ("VOUT lowest, model / transistors", f"{lm:.4f} / {lt:.4f} V ({(lm - lt) * 1e3:+.1f} mV)"),
            ("transistor run", when)]
    checks = [(f"means within 1.5 % ({abs(mm - mt) / mt * 100:.2f} %)", abs(mm - mt) / mt <= 0.015)]
    return "transistors", f"20 us of a random load 0-50 uA (seed {SEED_TR}) at tt, from the loop's presets (transistors) and from the start (model), compared from 3 us", figs, checks


def plot(path, series, title, ylim=None):
    """A small PNG of VOUT against time: series is [(label, t (s), v (V))]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    for label, t, v in series:
        ax.plot(t * 1e6, v, lw=0.7, label=label)
    ax.axhspan(WINDOW[0], WINDOW[1], color="0.92", zorder=0)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("VOUT (V)")
    if ylim:
        ax.set_ylim(*ylim)
    ax.set_title(title, fontsize=8)
    if len(series) > 1:
        ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def git_commit():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True)
    return r.stdout.strip() + (" with uncommitted changes" if d.stdout.strip() else "")


def write_doc(path, recs, params_from, cmd):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# pump5v: long records on the model", "",
             f"Generated by model/records.py (`{cmd}`) on {now}, commit {git_commit()}; do not edit.",
             f"Model parameters: {params_from}. docs/design.md, \"The model\", says what the model "
             "holds and how it was checked against the transistors.", ""]
    fails = []
    for name, what, figs, checks in recs:
        lines += [f"## {name}", "", what + ".", "", "| Figure | Value |", "|---|---|"]
        lines += [f"| {k} | {v} |" for k, v in figs]
        lines += [""] + [f"- {verdict(ok)}: {text}" for text, ok in checks] + [""]
        fails += [f"{name}: {text}" for text, ok in checks if not ok]
    lines += ["## Failures", ""] + ([f"- {f}" for f in fails] if fails else ["None."]) + [""]
    path.write_text("\n".join(lines))
    return fails


def write_record_load(path):
    """benches/record_load.inc: the transistor record's load, a generated file."""
    pts = random_load(SEED_TR, 0.0, T_TR)
    lines = ["* Generated by model/records.py (python3 model/records.py stimulus); do not edit.",
             f"* The transistor record's load: random levels 0-50 uA, seed {SEED_TR}, a new level every",
             "* 0.1 to 2 us, 1 ns edges, 20 us (bench record_tr). iload is its first level, for the presets.",
             f".param iload = {pts[0][1]:.6e}", "Iload vout 0 pwl("]
    lines += ["+ " + ln for ln in pwl_lines(pts)]
    lines += ["+ )"]
    path.write_text("\n".join(lines) + "\n")


def tr_post():
    """Figures of the transistor record (signoff post of bench record_tr)."""
    import loopmeas
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    w = loopmeas.load(d / "loop.dat")
    hi, lo, mean = stats({"time": w["time"], "vout": w["vout"]}, T_TR_FROM, float(w["time"][-1]))
    if w["time"][-1] < T_TR * 0.99:
        raise RecordError(f"the transistor record ends at {w['time'][-1] * 1e6:.2f} us, short of 20 us")
    print(f"rec_vout_mean = {mean:.6g}")
    print(f"rec_vout_max = {hi:.6g}")
    print(f"rec_vout_min = {lo:.6g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", nargs="?", default="records", choices=["records", "stimulus", "tr-post"])
    ap.add_argument("--params", help="file of the model's plusargs (a model bench run's model_params.txt)")
    ap.add_argument("--out", default=str(ROOT / "docs" / "records.md"))
    a = ap.parse_args(argv)
    if a.what == "stimulus":
        write_record_load(ROOT / "benches" / "record_load.inc")
        return 0
    if a.what == "tr-post":
        tr_post()
        return 0
    params, params_from = [], "the model's defaults (tt; model/pump5v.sv names their run)"
    if a.params:
        params = Path(a.params).read_text().split()
        params_from = f"from {a.params}"
    exe = build(OUT)
    recs = [record_random(exe, OUT, params), record_random(exe, OUT, params, amp=True),
            record_powerup(exe, OUT, params),
            record_fault(exe, OUT, params, "short"), record_fault(exe, OUT, params, "div_open")]
    tr = record_transistors(exe, OUT, params)
    if tr is None:
        recs.append(("transistors", "not in this build: `make records-tr` runs it (bench record_tr, about 15 min of one core)", [], []))
    else:
        recs.append(tr)
    fails = write_doc(Path(a.out), recs, params_from, "make records")
    print(f"wrote {a.out}: {len(fails)} failed criteria")
    for f in fails:
        print(f"  FAIL {f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, mb.BenchError) as e:
        print(f"records: {e}", file=sys.stderr)
        sys.exit(1)
