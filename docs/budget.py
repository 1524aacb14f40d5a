"""Type the error budget of the untrimmed output (docs/design.md, "Error budget") from its inputs.

    python3 docs/budget.py [--model CSV] [--values CSV] [--mismatch CSV] [--run "RUN NAME"]
                                                           rewrite the block between the budget
                                                           markers of docs/design.md
    python3 docs/budget.py samples DIR FIGURE              n, mean and sigma of FIGURE over the
                                                           runs of a `signoff sim` folder

The budget: Vout = (VREF + Vos) / k + ripple shift, against the window of the specification.
Its inputs are docs/budget.toml (each figure with the run that made it, hand-copied from those
runs, or typed by `samples`):
- the regulated means on transistors at each corner and load (reg, no mismatch): they hold every
  systematic term, the comparator's systematic offset, the ripple shift and the divider's dynamic
  ratio error; --values reads them instead from a sign-off run's values.csv (row `regulate`);
- the comparator's systematic offset at each corner (comp, no mismatch), which sets the trip
  point (VREF + Vos) / k; the ripple shift is the mean minus that trip point;
- the random terms at each corner, as sigmas: the comparator's offset (comp, fixed-seed mismatch),
  its input noise of one decision (cmp_noise, an estimate), the divider's ratio (blk_div,
  fixed-seed mismatch, relative). At the output: sigma_os / k, sigma_noise / k, sigma_ratio x
  the mean; their root sum of squares, times 3;
- the model's means (--model, a CSV with columns corner,iload_ua,vout_mean_v; the model comes
  from its own branch): printed beside the transistors' as their own ripple shift, and in no
  total.
--run names the sign-off run whose values.csv --values and --mismatch read (else the file's path).
--mismatch reads the loop's mismatch samples (row vout_mismatch) from a values.csv and sets each
corner and load's samples against its mean without mismatch: their rms deviation beside the sigma
the offset and ratio terms predict (a check of the random part; the loop's runs hold no noise).
The total: the lowest mean less its corner's 3 sigma, and the highest mean plus its corner's
3 sigma, each against the window. It fails on a missing or garbled input, a corner without its
terms, or a run.log without the figure.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "docs" / "budget.toml"
DESIGN = ROOT / "docs" / "design.md"
BEGIN, END = "<!-- budget:begin -->", "<!-- budget:end -->"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class BudgetError(Exception):
    pass


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1) of at least two values."""
    v = [float(x) for x in values]
    if len(v) < 2:
        raise BudgetError(f"a sigma needs at least two values, got {len(v)}")
    m = sum(v) / len(v)
    s = math.sqrt(sum((x - m) ** 2 for x in v) / (len(v) - 1))
    return m, s


def figure_of(log_text, name):
    """The last value printed as 'name = number' in a run's log."""
    found = None
    for line in log_text.splitlines():
        m = FIGURE_LINE.match(line)
        if m and m.group(1) == name:
            found = float(m.group(2))
    if found is None:
        raise BudgetError(f"no '{name} = number' line")
    return found


def samples(folder, name):
    """n, mean, sigma of a figure over every run folder (one sample each) under a sim's spec/."""
    logs = sorted(Path(folder).glob("**/run.log"))
    if not logs:
        raise BudgetError(f"{folder}: no run.log")
    vals = []
    for p in logs:
        try:
            vals.append(figure_of(p.read_text(errors="replace"), name))
        except BudgetError as e:
            raise BudgetError(f"{p}: {e}") from None
    m, s = mean_sigma(vals)
    return len(vals), m, s


def load_inputs(text):
    cfg = tomllib.loads(text)
    for key in ("k", "vref", "window", "corners", "mean", "offset", "noise", "ratio"):
        if key not in cfg:
            raise BudgetError(f"budget inputs: no '{key}'")
    corners = cfg["corners"]
    for part in ("offset", "noise", "ratio"):
        for c in corners:
            if c not in cfg[part]:
                raise BudgetError(f"budget inputs: [{part}] has no corner {c}")
    for m in cfg["mean"]:
        for key in ("corner", "iload_ua", "vout_mean_v"):
            if key not in m:
                raise BudgetError(f"budget inputs: a [[mean]] without '{key}'")
        if m["corner"] not in corners:
            raise BudgetError(f"budget inputs: [[mean]] at unknown corner {m['corner']}")
    return cfg


def means_from_values(text):
    """[{corner, iload_ua, vout_mean_v}] from a sign-off values.csv: row regulate, no samples."""
    rd = csv.DictReader(text.splitlines())
    if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
        raise BudgetError("values.csv: unexpected header")
    out = []
    for r in rd:
        if r["row"] != "regulate" or "sample" in r["where"]:
            continue
        m = re.fullmatch(r"(\w+) iload=([-+0-9.eE]+)", r["where"].strip())
        if not m:
            raise BudgetError(f"values.csv: unread place {r['where']!r}")
        out.append({"corner": m.group(1), "iload_ua": float(m.group(2)) * 1e6,
                    "vout_mean_v": float(r["value"])})
    if not out:
        raise BudgetError("values.csv: no row regulate")
    return out


def mismatch_samples(text):
    """{(corner, iload_ua): [vout_mean_v of each sample]} from a values.csv: row vout_mismatch."""
    rd = csv.DictReader(text.splitlines())
    if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
        raise BudgetError("values.csv: unexpected header")
    out = {}
    for r in rd:
        if r["row"] != "vout_mismatch":
            continue
        m = re.fullmatch(r"(\w+) iload=([-+0-9.eE]+) sample (\d+)", r["where"].strip())
        if not m:
            raise BudgetError(f"values.csv: unread place {r['where']!r}")
        try:
            v = float(r["value"])
        except ValueError:
            raise BudgetError(f"values.csv: garbled value {r['value']!r}") from None
        out.setdefault((m.group(1), float(m.group(2)) * 1e6), []).append(v)
    return out


def mismatch_check(cfg, means, samples):
    """Each corner and load's samples against its mean without mismatch: least, greatest, the rms
    of their deviations, and the sigma the budget predicts for them (offset and ratio: the loop's
    runs hold no noise). Over all: the rms deviation against the rms of the predictions."""
    nominal = {(m["corner"], float(m["iload_ua"])): m["vout_mean_v"] for m in means}
    lines, dev2, pred2, n = [], 0.0, 0.0, 0
    for key in sorted(samples, key=lambda k: (cfg["corners"].index(k[0]) if k[0] in cfg["corners"] else 99, k[1])):
        if key not in nominal:
            raise BudgetError(f"mismatch samples at {key} without a mean")
        if key[0] not in cfg["corners"]:
            raise BudgetError(f"mismatch samples at unknown corner {key[0]}")
        vs = samples[key]
        os_v, _nz, rt_v, _s = sigma_out(cfg, key[0], nominal[key])
        pred = math.sqrt(os_v ** 2 + rt_v ** 2)
        d2 = sum((v - nominal[key]) ** 2 for v in vs)
        lines.append({"corner": key[0], "iload_ua": key[1], "n": len(vs), "low": min(vs), "high": max(vs),
                      "rms": math.sqrt(d2 / len(vs)), "pred": pred})
        dev2 += d2
        pred2 += pred ** 2 * len(vs)
        n += len(vs)
    if n == 0:
        raise BudgetError("no mismatch samples")
    return lines, {"n": n, "rms": math.sqrt(dev2 / n), "pred": math.sqrt(pred2 / n)}


def model_means(text):
    """{(corner, iload_ua): vout_mean_v} from the model's CSV (corner,iload_ua,vout_mean_v)."""
    rd = csv.DictReader(text.splitlines())
    if rd.fieldnames is None or [f.strip() for f in rd.fieldnames] != ["corner", "iload_ua", "vout_mean_v"]:
        raise BudgetError("model CSV: the header must be corner,iload_ua,vout_mean_v")
    out = {}
    for r in rd:
        try:
            out[(r["corner"].strip(), float(r["iload_ua"]))] = float(r["vout_mean_v"])
        except (TypeError, ValueError):
            raise BudgetError(f"model CSV: garbled line {r}") from None
    if not out:
        raise BudgetError("model CSV: no lines")
    return out


def sigma_out(cfg, corner, vmean):
    """The random terms at the output at one corner, each a sigma in V, and their rss."""
    k = cfg["k"]
    os_v = cfg["offset"][corner]["sigma_mv"] * 1e-3 / k
    nz_v = cfg["noise"][corner]["sigma_uv"] * 1e-6 / k
    rt_v = cfg["ratio"][corner]["sigma_pct"] * 1e-2 * vmean
    return os_v, nz_v, rt_v, math.sqrt(os_v ** 2 + nz_v ** 2 + rt_v ** 2)


def budget(cfg, means, model=None):
    """Per corner and load: mean, trip point, ripple shift, 3 sigma, low and high; and the total."""
    k, vref = cfg["k"], cfg["vref"]
    lo_lim, hi_lim = cfg["window"]
    lines = []
    for m in sorted(means, key=lambda m: (cfg["corners"].index(m["corner"]), m["iload_ua"])):
        c = m["corner"]
        if c not in cfg["corners"]:
            raise BudgetError(f"a mean at unknown corner {c}")
        trip = (vref + cfg["offset"][c]["systematic_mv"] * 1e-3) / k
        os_v, nz_v, rt_v, s = sigma_out(cfg, c, m["vout_mean_v"])
        row = {"corner": c, "iload_ua": m["iload_ua"], "mean": m["vout_mean_v"], "trip": trip,
               "shift": m["vout_mean_v"] - trip, "s_os": os_v, "s_nz": nz_v, "s_rt": rt_v,
               "three_sigma": 3 * s, "low": m["vout_mean_v"] - 3 * s, "high": m["vout_mean_v"] + 3 * s}
        if model is not None:
            mm = model.get((c, float(m["iload_ua"])))
            row["model_mean"] = mm
            row["model_shift"] = None if mm is None else mm - trip
        lines.append(row)
    if not lines:
        raise BudgetError("no means")
    low = min(lines, key=lambda r: r["low"])
    high = max(lines, key=lambda r: r["high"])
    total = {"low": low["low"], "low_at": (low["corner"], low["iload_ua"]),
             "high": high["high"], "high_at": (high["corner"], high["iload_ua"]),
             "margin_low": low["low"] - lo_lim, "margin_high": hi_lim - high["high"],
             "met": low["low"] >= lo_lim and high["high"] <= hi_lim}
    return lines, total


def fmt_load(ua):
    return f"{ua:g} uA"


def render(cfg, lines, total, model_given, mismatch=None):
    k = cfg["k"]
    cs = cfg["corners"]
    worst = {}                      # the largest 3 sigma at the output of each term over the lines
    for r in lines:
        for key in ("s_os", "s_nz", "s_rt", "three_sigma"):
            v = r[key] * (1 if key == "three_sigma" else 3)
            worst[key] = max(worst.get(key, 0.0), v)
    out = [BEGIN,
           "Typed by docs/budget.py from docs/budget.toml (each input with its run)"
           + (" and the model's means" if model_given else "") + "; do not edit by hand.",
           "",
           "| Term | " + " | ".join(cs) + " | 3 sigma at the output, largest | Run |",
           "|---|" + "---|" * len(cs) + "---|---|",
           "| Comparator offset sigma (mV) | " + " | ".join(f"{cfg['offset'][c]['sigma_mv']:.2f}" for c in cs)
           + f" | {worst['s_os'] * 1e3:.1f} mV | {cfg['offset'].get('run', '')} |",
           "| Comparator input noise, one decision (uV rms, estimate) | "
           + " | ".join(f"{cfg['noise'][c]['sigma_uv']:.0f}" for c in cs)
           + f" | {worst['s_nz'] * 1e3:.1f} mV | {cfg['noise'].get('run', '')} |",
           "| Divider ratio sigma (%) | " + " | ".join(f"{cfg['ratio'][c]['sigma_pct']:.3f}" for c in cs)
           + f" | {worst['s_rt'] * 1e3:.1f} mV | {cfg['ratio'].get('run', '')} |",
           "| All three, root sum of squares | " + " | ".join("" for c in cs)
           + f" | {worst['three_sigma'] * 1e3:.1f} mV | |",
           "| Comparator systematic offset (mV; in the means, sets the trip point) | "
           + " | ".join(f"{cfg['offset'][c]['systematic_mv']:+.2f}" for c in cs)
           + f" | | {cfg['offset'].get('systematic_run', '')} |",
           "",
           f"Each corner and load (k = {k:.5f}, VREF = {cfg['vref']} V; trip point (VREF + Vos) / k with "
           "the systematic offset; ripple shift = mean - trip point; 3 sigma = 3 x the root sum of squares "
           "of offset / k, noise / k and ratio x mean at the corner). Means: "
           f"{cfg.get('mean_run', 'see docs/budget.toml')}.",
           "",
           "| Corner, load | Mean, transistors (V) | Trip point (V) | Ripple shift (mV) | Model mean (V) | Model shift (mV) | 3 sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in lines:
        if not model_given:
            mm = ms = "to be filled (`--model`)"
        elif r.get("model_mean") is None:
            mm = ms = "not in the model's CSV"
        else:
            mm, ms = f"{r['model_mean']:.4f}", f"{r['model_shift'] * 1e3:+.1f}"
        out.append(f"| {r['corner']}, {fmt_load(r['iload_ua'])} | {r['mean']:.4f} | {r['trip']:.4f} | "
                   f"{r['shift'] * 1e3:+.1f} | {mm} | {ms} | {r['three_sigma'] * 1e3:.1f} | "
                   f"{r['low']:.4f} | {r['high']:.4f} |")
    lo, hi = cfg["window"]
    out += ["",
            f"**Total:** {total['low']:.3f} V ({total['low_at'][0]}, {fmt_load(total['low_at'][1])}) to "
            f"{total['high']:.3f} V ({total['high_at'][0]}, {fmt_load(total['high_at'][1])}) against "
            f"{lo} to {hi} V: " + ("inside, " if total["met"] else "OUTSIDE, ")
            + f"{total['margin_low'] * 1e3:.0f} mV to spare at the bottom and "
            f"{total['margin_high'] * 1e3:.0f} mV at the top."]
    if mismatch is not None:
        mlines, mall = mismatch
        out += ["",
                f"The loop's mismatch samples (row vout_mismatch; {mismatch_run(cfg)}) against the means "
                "without mismatch: their rms deviation beside the sigma that the offset and ratio terms "
                "predict (the loop's runs hold no noise):",
                "",
                "| Corner, load | Samples | Least (V) | Greatest (V) | Rms deviation (mV) | Predicted sigma (mV) |",
                "|---|---|---|---|---|---|"]
        for m in mlines:
            out.append(f"| {m['corner']}, {fmt_load(m['iload_ua'])} | {m['n']} | {m['low']:.4f} | "
                       f"{m['high']:.4f} | {m['rms'] * 1e3:.1f} | {m['pred'] * 1e3:.1f} |")
        alt = sample_total(cfg, lines, mall["rms"])
        lo, hi = cfg["window"]
        out += ["",
                f"All {mall['n']} samples: rms deviation {mall['rms'] * 1e3:.1f} mV against a predicted "
                f"{mall['pred'] * 1e3:.1f} mV; least {min(m['low'] for m in mlines):.4f} V, greatest "
                f"{max(m['high'] for m in mlines):.4f} V. With the samples' rms deviation in place of the "
                f"offset and ratio terms (and the noise beside it), the total would be {alt['low']:.3f} to "
                f"{alt['high']:.3f} V: " + ("inside" if alt["low"] >= lo and alt["high"] <= hi else "OUTSIDE")
                + f" {lo} to {hi} V."]
    out.append(END)
    return "\n".join(out)


def sample_total(cfg, lines, rms):
    """The total with one sigma, rms, for the offset and ratio terms at every corner, the
    corner's noise beside it: the lowest mean less 3 sigma, the highest plus 3 sigma."""
    k = cfg["k"]
    low = min(r["mean"] - 3 * math.hypot(rms, cfg["noise"][r["corner"]]["sigma_uv"] * 1e-6 / k) for r in lines)
    high = max(r["mean"] + 3 * math.hypot(rms, cfg["noise"][r["corner"]]["sigma_uv"] * 1e-6 / k) for r in lines)
    return {"low": low, "high": high}


def mismatch_run(cfg):
    return cfg.get("mismatch_run", "the values.csv given")


def main(argv):
    if len(argv) >= 2 and argv[1] == "samples":
        if len(argv) != 4:
            raise SystemExit(__doc__)
        n, m, s = samples(argv[2], argv[3])
        print(f"{argv[3]}: n = {n}, mean = {m:.6g}, sigma = {s:.6g}")
        return
    args = argv[1:]
    model_path = values_path = mismatch_path = run_name = None
    while args:
        if args[0] == "--model" and len(args) > 1:
            model_path, args = args[1], args[2:]
        elif args[0] == "--mismatch" and len(args) > 1:
            mismatch_path, args = args[1], args[2:]
        elif args[0] == "--values" and len(args) > 1:
            values_path, args = args[1], args[2:]
        elif args[0] == "--run" and len(args) > 1:
            run_name, args = args[1], args[2:]
        else:
            raise SystemExit(__doc__)
    cfg = load_inputs(INPUTS.read_text())
    means = cfg["mean"] if values_path is None else means_from_values(Path(values_path).read_text())
    if values_path is not None:
        cfg["mean_run"] = f"row regulate of {run_name or values_path}"
    model = None if model_path is None else model_means(Path(model_path).read_text())
    lines, total = budget(cfg, means, model)
    mismatch = None
    if mismatch_path is not None:
        cfg["mismatch_run"] = (f"{run_name or mismatch_path}, its fixed-seed samples of each corner and "
                               "load, the comparator and divider mismatched together")
        mismatch = mismatch_check(cfg, means, mismatch_samples(Path(mismatch_path).read_text()))
    text = DESIGN.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("docs/design.md has no budget markers")
    DESIGN.write_text(text[:text.index(BEGIN)] + render(cfg, lines, total, model is not None, mismatch)
                      + text[text.index(END) + len(END):])
    print(f"total {total['low']:.4f} to {total['high']:.4f} V, "
          + ("inside" if total["met"] else "OUTSIDE") + " the window")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BudgetError as e:
        raise SystemExit(f"budget: {e}")
