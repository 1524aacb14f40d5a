"""Figures of the loop benches (reg, start, step, open, reenable) from the waveforms a deck wrote.

signoff runs this after each run of a loop deck (the bench's post); the deck writes every saved
vector to loop.dat in $SIGNOFF_DIR with `wrdata` (one time column, named columns). It prints
'name = number' lines, which signoff judges against the rows. Everything that the specification
or the project's design notes (docs/design.md) define is measured here as written there:

- vout_mean: the time average of VOUT over whole limit cycles, from the first to the last release
  (a falling edge of HOLD) in the window (docs/design.md, "Benches"). With fewer than two releases the loop is not cycling (the pump runs every period,
  or never), and the mean is taken over the whole window; `cycles` says which.
- ripple_pp: VOUT's highest minus lowest value over the same span.
- idd_ma: the supply's average current over the same span.
- well_fwd_max: the worst forward bias of any well junction of the four stages while the pump is
  enabled (DIS low, supply up, the logic's two-period reset over; see masks()): a - w, b - w and
  VO - w (p+ in the n-well w), pw - a, pw - b and pw - VI (n+ in the p-well pw, which follows the
  stage's lower pumped node, cells/pump5v_core.spice), pw - w (p-well to deep n-well), -w (deep
  n-well to substrate), and -VOUT (the discharge NMOS's drain to substrate) (docs/design.md,
  "The pump core", the well rule); well_fwd_dis is the same while disabled, printed only.
- reenable: well_fwd_max only after the re-enable (EN's second rise), well_fwd_t_us when its
  worst falls (after the re-enable), vout_dis_end VOUT at the re-enable, well_fwd_dis while
  disabled (the re-enable case: EN low for 1 us while regulating, then high again).
- t_reach_us, vout_peak (start), vout_min, t_back_us (step): as in the specification's rows. A
  time that is not reached inside the run is printed as the run's span, a lower bound that fails
  its row, with a 'note' line saying so.
- vout, vout_drift_mv_us (open): the mean of the last 0.5 us, and the drift over the last 1 us:
  the mean of its second half minus the mean of its first half, per 0.5 us between their centres,
  in mV/us (a straight ramp gives its slope; whole clock periods in each half cancel the ripple).

    python3 benches/loopmeas.py reg|start|step|open|reenable [FILE]
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from measure import MeasureError, crossings  # noqa: E402

WINDOW_LO, WINDOW_HI = 4.85, 5.15     # the regulated window of the specification's rows
T_SETTLE = 1.0e-6                     # reg: the loop is judged from 1 us on (after the presets)
T_STEP = 1.0e-6                       # step: the load steps at 1 us (benches/step.sp)
REENABLE_MIN = 0.2e-6                 # reenable: the run goes on at least this long after EN rises
STAGES = 4


def load(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        head = f.readline().split()
    if not head or head[0] != "time":
        raise MeasureError(f"{path}: no header of vector names")
    try:
        import pandas as pd
        a = pd.read_csv(path, sep=r"\s+", skiprows=1, header=None).to_numpy(dtype=float)
    except Exception as e:  # pandas raises several kinds on a garbled file
        raise MeasureError(f"{path}: unreadable ({e})") from e
    if a.ndim != 2 or a.shape[1] != len(head) or a.shape[0] < 100:
        raise MeasureError(f"{path}: shape {a.shape} does not match {len(head)} named columns")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: non-finite values")
    return {norm(n): a[:, i] for i, n in enumerate(head)}


def norm(name):
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    if n.startswith("i(") and n.endswith(")"):
        n = n[2:-1] + "#branch"
    return n


def col(w, name):
    for key in (name, f"xdut.{name}"):
        if key in w:
            return w[key]
    raise MeasureError(f"vector {name} is missing from the waveforms")


def time_mean(t, v, ta, tb):
    m = (t >= ta) & (t <= tb)
    if tb <= ta or m.sum() < 2:
        raise MeasureError("empty averaging span")
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def value_at(t, v, tx):
    return float(np.interp(tx, t, v))


def well_forward(w, mask):
    """Worst forward bias (V) of the stages' well junctions over the samples in mask."""
    return well_forward_at(w, mask)[0]


def well_forward_at(w, mask):
    """(worst forward bias in V, its time in s) of the stages' well junctions over mask."""
    if not np.any(mask):
        raise MeasureError("no samples in the span of the well check")
    vi = col(w, "vdd")
    worst = -col(w, "vout")
    for k in range(1, STAGES + 1):
        a, b, wl, pw = (col(w, f"xcore.xs{k}.{n}") for n in ("a", "b", "w", "pw"))
        vo = col(w, "vout") if k == STAGES else col(w, f"xcore.v{k}")
        for j in (a - wl, b - wl, vo - wl, pw - a, pw - b, pw - vi, pw - wl, -wl):
            worst = np.maximum(worst, j)
        vi = vo
    i = np.nonzero(mask)[0][np.argmax(worst[mask])]
    return float(worst[i]), float(w["time"][i])


def masks(w):
    """Samples with the pump enabled and the rest. Enabled: DIS low, the supply above 90 % of its
    final value, and the logic's reset over, i.e. from the second CK1 rising edge after the
    supply is up (docs/design.md, "The logic": EN low for two CK1 periods is the reset; before
    it the flops hold whatever they powered up in, with EN low)."""
    t, vdd = w["time"], col(w, "vdd")
    vmax = float(np.max(vdd))
    up = vdd > 0.9 * vmax
    if not np.any(up):
        raise MeasureError("the supply never comes up")
    t_up = float(t[np.argmax(up)])
    rises = crossings(t, col(w, "ck1"), 0.5 * vmax, "rise")
    rises = rises[rises >= t_up]
    if rises.size < 2:
        raise MeasureError("fewer than two CK1 edges after the supply is up")
    en = up & (t >= rises[1]) & (col(w, "dis") < 0.5 * vdd)
    return en, ~en


def cycle_span(t, hold, vdd, t0, t1):
    """(ta, tb, n): from the first to the last release (HOLD falling) in [t0, t1]."""
    rel = crossings(t, hold, 0.5 * vdd, "fall")
    rel = rel[(rel >= t0) & (rel <= t1)]
    if rel.size < 2:
        return t0, t1, 0
    return float(rel[0]), float(rel[-1]), int(rel.size - 1)


def edges_10_90(t, v, vdd):
    """10-90 % times of every complete rising and falling edge."""
    out = []
    lo, hi = 0.1 * vdd, 0.9 * vdd
    for edge, first, second in (("rise", lo, hi), ("fall", hi, lo)):
        a, b = crossings(t, v, first, edge), crossings(t, v, second, edge)
        for ta in a:
            later = b[b > ta]
            if later.size:
                out.append(float(later[0] - ta))
    return out


def nonoverlap(t, p1, p2, vdd, pair_ns=5.0):
    """Smallest gap (ns) between one plate falling and the other rising, at 50 %; negative is an
    overlap. Only edges within pair_ns of each other are paired (a held phase has no partner)."""
    h = 0.5 * vdd
    gaps = []
    for fall, rise in ((p1, p2), (p2, p1)):
        tf, tr = crossings(t, fall, h, "fall"), crossings(t, rise, h, "rise")
        for x in tr:
            near = tf[np.abs(tf - x) < pair_ns * 1e-9]
            if near.size:
                gaps.append((x - near[np.argmin(np.abs(near - x))]) * 1e9)
    return min(gaps) if gaps else None


def hold_timing(t, ck1, hold, vdd, ta, tb):
    """(margin_ns, outside): HOLD's edges against the CK1-high half period that holds them:
    the smallest time from a HOLD edge to the next CK1 fall, and how many edges fell while CK1 was
    low (architecture.md, "Timing in one period")."""
    h = 0.5 * vdd
    ck_r, ck_f = crossings(t, ck1, h, "rise"), crossings(t, ck1, h, "fall")
    he = np.concatenate([crossings(t, hold, h, "rise"), crossings(t, hold, h, "fall")])
    he = he[(he >= ta) & (he <= tb)]
    margins, outside = [], 0
    for e in he:
        r, f = ck_r[ck_r <= e], ck_f[ck_f <= e]
        if r.size and (not f.size or r[-1] > f[-1]):
            nxt = ck_f[ck_f > e]
            if nxt.size:
                margins.append((nxt[0] - e) * 1e9)
        else:
            outside += 1
    return (min(margins) if margins else None), outside


def first_time_at_or_above(t, v, level, t0, t1):
    m = np.nonzero((t >= t0) & (t <= t1) & (v >= level))[0]
    return float(t[m[0]]) if m.size else None


def reg(w):
    t, vout, vdd = w["time"], col(w, "vout"), float(np.max(col(w, "vdd")))
    ta, tb, n = cycle_span(t, col(w, "hold"), vdd, T_SETTLE, float(t[-1]))
    m = (t >= ta) & (t <= tb)
    idd = -time_mean(t, col(w, "vdd#branch"), ta, tb)
    if idd <= 0:
        raise MeasureError(f"supply current {idd} A is not drawn from the supply")
    en, _ = masks(w)
    out = {"vout_mean": time_mean(t, vout, ta, tb),
           "ripple_pp": float(np.ptp(vout[m])),
           "idd_ma": idd * 1e3,
           "well_fwd_max": well_forward(w, en & (t >= T_SETTLE)),
           "cycles": n, "span_us": (tb - ta) * 1e6}
    margin, outside = hold_timing(t, col(w, "ck1"), col(w, "hold"), vdd, ta, tb)
    if margin is not None:
        out["hold_margin_ns"] = margin
    out["hold_edges_outside"] = outside
    gap = nonoverlap(t[m], col(w, "p1")[m], col(w, "p2")[m], vdd)
    if gap is not None:
        out["nonoverlap_ns"] = gap
    e = edges_10_90(t[m], col(w, "p1")[m], vdd) + edges_10_90(t[m], col(w, "p2")[m], vdd)
    if e:
        out["plate_edge_min_ns"] = min(e) * 1e9
        out["plate_edge_max_ns"] = max(e) * 1e9
    return out


def start(w):
    t, vout, vdd = w["time"], col(w, "vout"), float(np.max(col(w, "vdd")))
    en = col(w, "en")
    rises, falls = crossings(t, en, 0.5 * vdd, "rise"), crossings(t, en, 0.5 * vdd, "fall")
    if rises.size < 1:
        raise MeasureError("EN never rises in the start run")
    t_en = float(rises[0])
    t_off = float(falls[falls > t_en][0]) if np.any(falls > t_en) else float(t[-1])
    out, notes = {"vout_before_en": value_at(t, vout, t_en)}, []
    tr = first_time_at_or_above(t, vout, WINDOW_LO, t_en, t_off)
    if tr is None:
        tr = t_off
        notes.append(f"VOUT did not reach {WINDOW_LO} V before EN fell: t_reach_us is a lower bound")
    out["t_reach_us"] = (tr - t_en) * 1e6
    out["vout_peak"] = float(np.max(vout[t >= t_en]))
    on, off = masks(w)
    out["well_fwd_max"] = well_forward(w, on)
    if np.any(off & (t > 0.1e-6)):
        out["well_fwd_dis"] = well_forward(w, off & (t > 0.1e-6))
    return out, notes


def step(w):
    t, vout = w["time"], col(w, "vout")
    after = t >= T_STEP
    if not np.any(after) or t[-1] - T_STEP < 1.2e-6:
        raise MeasureError("the step run ends too soon after the step")
    out, notes = {"vout_min": float(np.min(vout[after]))}, []
    bad = np.nonzero(after & ((vout < WINDOW_LO) | (vout > WINDOW_HI)))[0]
    if bad.size == 0:
        out["t_back_us"] = 0.0
    elif bad[-1] == t.size - 1:
        out["t_back_us"] = (t[-1] - T_STEP) * 1e6
        notes.append("VOUT is still outside the window at the end: t_back_us is a lower bound")
    else:
        out["t_back_us"] = (t[bad[-1] + 1] - T_STEP) * 1e6
    en, _ = masks(w)
    out["well_fwd_max"] = well_forward(w, en & (t >= 0.2e-6))
    return out, notes


def reenable(w):
    """The re-enable case: EN high, low (the disable), high again."""
    t, vout, vdd = w["time"], col(w, "vout"), float(np.max(col(w, "vdd")))
    en = col(w, "en")
    falls = crossings(t, en, 0.5 * vdd, "fall")
    if falls.size < 1:
        raise MeasureError("EN never falls in the re-enable run")
    t_off = float(falls[0])
    rises = crossings(t, en, 0.5 * vdd, "rise")
    rises = rises[rises > t_off]
    if rises.size < 1:
        raise MeasureError("EN never rises again after the disable")
    t_en2 = float(rises[0])
    if t[-1] - t_en2 < REENABLE_MIN:
        raise MeasureError(f"the run ends {(t[-1] - t_en2) * 1e6:.3g} us after the re-enable")
    on, off = masks(w)
    worst, when = well_forward_at(w, on & (t >= t_en2))
    out = {"well_fwd_max": worst, "well_fwd_t_us": (when - t_en2) * 1e6,
           "vout_dis_end": value_at(t, vout, t_en2)}
    if np.any(off & (t >= t_off)):
        out["well_fwd_dis"] = well_forward(w, off & (t >= t_off))
    return out


def open_loop(w):
    t, vout = w["time"], col(w, "vout")
    t1 = float(t[-1])
    if t1 - float(t[0]) < 1.0e-6:
        raise MeasureError("the open-loop run is shorter than the 1 us of its drift")
    last = time_mean(t, vout, t1 - 0.5e-6, t1)
    prev = time_mean(t, vout, t1 - 1.0e-6, t1 - 0.5e-6)
    return {"vout": last, "vout_drift_mv_us": (last - prev) / 0.5 * 1e3}


def figures(bench, w):
    if bench == "reg":
        return reg(w), []
    if bench == "start":
        return start(w)
    if bench == "step":
        return step(w)
    if bench == "open":
        return open_loop(w), []
    if bench == "reenable":
        return reenable(w), []
    raise MeasureError(f"unknown bench {bench!r}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit(__doc__)
    bench = argv[0]
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loop.dat")
    out, notes = figures(bench, load(path))
    for k, v in out.items():
        if not math.isfinite(float(v)):
            raise MeasureError(f"{k} is not finite")
        print(f"{k} = {float(v):.6g}")
    for n in notes:
        print(f"note: {n}", file=sys.stderr)


if __name__ == "__main__":
    main()
