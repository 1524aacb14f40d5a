"""Figures of the loop benches (reg, start, step, open, reenable) from the waveforms a deck wrote.

signoff runs this after each run of a loop deck (the bench's post); the deck writes every saved
vector to loop.dat in $SIGNOFF_DIR with `wrdata` (one time column, named columns). It prints
'name = number' lines, which signoff judges against the rows. Everything that the specification
or docs/design.md defines is measured here as written there:

- vout_mean: the time average of VOUT over whole limit cycles only, from the first to the last
  release (a falling edge of HOLD) after VDDP has settled, and only over at least MIN_CYCLES = 2
  whole cycles (three releases). The presets of benches/loop_ic.inc put VOUT just above the trip
  point, but pump5v_amp's inner nodes start at 0 V under uic, its bias settles only within about
  0.2 us, and FULL holds VDDP at the supply until the first SKIP: releases count from
  vddp_settled_us, the first time after T_RELEASE (0.25 us) at which VDDP is within 30 mV of its
  median over the run's second half, so the first judged packet is the floor's, not the preset's. `cycles` (whole cycles in the span) is
  always printed; with fewer, vout_mean, ripple_pp and idd_ma are not printed (so their rows
  fail) and a note says why: a mean over part of a cycle is not the regulated level.
- ripple_pp: VOUT's highest minus lowest value over the same span.
- idd_ma: the supply's average current over the same span.
- hold_margin_ns: the smallest time from a HOLD edge to the next CK1 fall, over every HOLD edge
  after T_SETTLE; hold_edges_outside counts HOLD edges that fell while CK1 was low.
- well_fwd_max: the worst forward bias of any well junction of the four stages while the pump is
  enabled (DIS low, supply up, the logic's two-period reset over; see masks()): a - w, b - w and
  VO - w (p+ in the n-well w), pw - a, pw - b and pw - VI (n+ in the p-well pw, which follows the
  stage's lower pumped node, cells/pump5v_core.spice), pw - w (p-well to deep n-well), -w (deep
  n-well to substrate), -VOUT (the discharge NMOS's drain to substrate), and each plate's two
  driver junctions, -P (the output NMOS's drain to substrate) and P - VDDP (the output PMOS's
  drain to its n-well on VDDP, or on VDD where VDDP was not saved) (docs/design.md, "The pump
  core", the well rule); well_fwd_dis is the same while disabled, printed only.
- reenable: well_fwd_max only after the re-enable (EN's second rise), well_fwd_t_us when its
  worst falls (after the re-enable), vout_dis_end VOUT at the re-enable, well_fwd_dis while
  disabled (the re-enable case: EN low for 1 us while regulating, then high again).
- t_reach_us, vout_peak (start), vout_min, t_back_us (step): as in the specification's rows. A
  start that does not reach 4.85 V inside its run prints no t_reach_us, so its row fails; a step
  still outside the window at the end prints the run's span after the step (at least 1.2 us, over
  the 1 us limit) as a lower bound that fails its row. Either way a 'note' line says so.
- plate_fwd_max (reg, start): the plates' driver junctions alone, the part of well_fwd_max that
  the drivers' output stages add.
- skip_periods, noskip_max (start, reg, step): what the overload supervisor pump5v_sup would
  count (docs/design.md, "The logic"), read at each CK1 rising edge (the values 1 ns before it, as
  its registers take them): within each span of edges with RUN high (an edge with RUN low clears
  the supervisor), skip_periods is the number of edges with SKW low before the first with SKW high
  (its limit before the first SKIP is 512 periods), the most over the spans, and noskip_max the
  longest run of consecutive edges with SKW low after it (its limit then is 64). The loop benches hold the supervisor's output low (benches/loop_dut.inc), so these
  show that it would not have acted. skip_periods is not printed when no SKIP comes.
  ovr_periods (the same benches): the CK1 rising edges with RUN high at which the over-voltage
  stop's OVR is high, as the logic takes it; a run that did not save OVR fails. Both counts start
  once the supply is up (95 % of its value): during the ramp of `start` the flops hold their
  power-up states (RUN and SKW high at one edge at tt, OVR before the stop's first decision) until
  the reset's edges clear them, with EN low.
- vddp_mean, vddp_min (reg, start, step, mode): VDDP's mean and lowest value over the span the
  bench judges, where the run saved it; plate_slew_max_vns (reg): 80 % of VDDP's mean over the
  fastest 10-90 % plate edge, so a run that moves between full swing and the floor mixes both.
- mode_cycles_min, mode_mean_min, mode_mean_max, mode_vout_max (mode): AMP falls once and rises
  once; the whole-cycle mean of each of the three spans it bounds (the first from T_RELEASE), the
  fewest whole cycles in a span, and VOUT's highest value from T_SETTLE.
- vout, vout_drift_mv_us (open): the mean of the last 0.5 us, and the drift over the last 1 us:
  the mean of its second half minus the mean of its first half, per 0.5 us between their centres,
  in mV/us (a straight ramp gives its slope; whole clock periods in each half cancel the ripple).

- vout_peak, ovr_periods, skip_periods_seen (ovp_open, ovp_clock): VOUT's highest value once the
  preset switch is open, the CK1 edges that took OVR high (a run in which OVR never rose fails),
  and 1 if the broken main path gave any SKIP at all (0 expected).

    python3 benches/loopmeas.py reg|start|step|open|tie|reenable|mode|ovp_open|ovp_clock [FILE]
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from measure import MeasureError, crossings  # noqa: E402

WINDOW_LO, WINDOW_HI = 4.85, 5.15     # the regulated window of the specification's rows
T_SETTLE = 0.3e-6                     # reg: wells and HOLD timing judged from 0.3 us (after the presets)
T_RELEASE = 0.25e-6                   # reg: releases counted once the regulator's bias has settled (benches/loop_ic.inc)
VDDP_SETTLED = 0.03                   # reg: VDDP within 30 mV of its level over the run's second half
MIN_CYCLES = 2                        # reg: whole limit cycles a mean needs (three releases)
T_TIE = 0.15e-6                       # tie: HOLD and SKIP judged on the ramp, from 0.15 us (benches/tie.sp)
TIE_FAR_PERIODS = 10                  # tie: 10 periods of the 0.1 mV-a-period ramp = 1 mV of input
T_STEP = 0.7e-6                       # step: the load steps at 0.7 us (benches/step.sp)
T_PRESET = 56e-9                      # ovp_open, ovp_clock: VOUT judged once the preset switch is open (benches/loop_ic.inc)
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


def plate_forward(w, mask):
    """Worst forward bias (V) of the plates' driver junctions over mask (part of well_forward)."""
    vddp = vddp_trace(w)
    if vddp is None:
        vddp = col(w, "vdd")
    p1, p2 = col(w, "p1")[mask], col(w, "p2")[mask]
    return float(np.max(np.maximum.reduce([-p1, -p2, p1 - vddp[mask], p2 - vddp[mask]])))


def well_forward(w, mask):
    """Worst forward bias (V) of the stages' well junctions over the samples in mask."""
    return well_forward_at(w, mask)[0]


def well_forward_at(w, mask):
    """(worst forward bias in V, its time in s) of the stages' well junctions over mask."""
    if not np.any(mask):
        raise MeasureError("no samples in the span of the well check")
    vi = col(w, "vdd")
    worst = -col(w, "vout")
    vddp = vddp_trace(w)
    if vddp is None:
        vddp = vi
    for plate in (col(w, "p1"), col(w, "p2")):
        worst = np.maximum(worst, np.maximum(-plate, plate - vddp))
    for k in range(1, STAGES + 1):
        a, b, wl, pw = (col(w, f"xcore.xs{k}_{n}") for n in ("a", "b", "w", "pw"))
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
    """(ta, tb, n): from the first to the last release (HOLD falling) in [t0, t1], and the number
    n of whole limit cycles between them (releases less one; 0 with fewer than two releases, and
    then the span is [t0, t1])."""
    rel = crossings(t, hold, 0.5 * vdd, "fall")
    rel = rel[(rel >= t0) & (rel <= t1)]
    if rel.size < 2:
        return t0, t1, 0
    return float(rel[0]), float(rel[-1]), int(rel.size - 1)


def vddp_trace(w):
    """VDDP, the output stages' supply, as the run saved it (None where it was not saved)."""
    return w.get("xdut.vddp", w.get("vddp"))


def plate_swing(w, mask):
    """The plates' swing over mask: the mean of VDDP, or the supply itself where VDDP was not
    saved."""
    v = vddp_trace(w)
    if v is None:
        v = col(w, "vdd")
    if not np.any(mask):
        raise MeasureError("no samples in the span of the plate measurement")
    return float(np.mean(v[mask]))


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
    low (docs/design.md, "Timing in one period"). An edge while CK1 is low counts with a negative
    margin, the time since CK1 fell, so a HOLD that moves late fails a minimum of the margin rather
    than dropping out of it. None when no HOLD edge lies in [ta, tb]."""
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
            if f.size:
                margins.append((f[-1] - e) * 1e9)
    return (min(margins) if margins else None), outside


def supply_up(t, edges, vdd_trace, vdd):
    """The edges at which the supply is up (at least 95 % of its final value): during a supply
    ramp the flops hold whatever they powered up in, before the reset's edges clear them."""
    return edges[np.interp(edges, t, vdd_trace) >= 0.95 * vdd]


def clock_edges(t, ck1, vdd, vdd_trace=None):
    """CK1's rising edges that the logic's registers take, from 1 ns into the run and, when the
    supply's trace is given, once the supply is up; none fails."""
    edges = crossings(t, ck1, 0.5 * vdd, "rise")
    edges = edges[edges - 1e-9 >= t[0]]
    if vdd_trace is not None:
        edges = supply_up(t, edges, vdd_trace, vdd)
    if edges.size == 0:
        raise MeasureError("no CK1 rising edge in the run")
    return edges


def supervisor_counts(t, ck1, run, skw, vdd, vdd_trace=None):
    """(skip_periods, noskip_max) as docs above, counted as the supervisor counts: an edge with RUN
    low clears its count and its flag of a first SKIP. skip_periods is the most edges from RUN's
    rise to a first SKIP over the spans with RUN high (None when no span has a SKIP); noskip_max
    the longest run of edges with SKW low after a first SKIP (0 with none)."""
    edges = clock_edges(t, ck1, vdd, vdd_trace)
    r = np.interp(edges - 1e-9, t, run) > 0.5 * vdd
    s = np.interp(edges - 1e-9, t, skw) > 0.5 * vdd
    first, longest = None, 0
    since, seen, cur = 0, False, 0
    for on, x in zip(r, s):
        if not on:
            since, seen, cur = 0, False, 0
            continue
        if x:
            if not seen:
                first = since if first is None else max(first, since)
            seen, cur = True, 0
        elif seen:
            cur += 1
            longest = max(longest, cur)
        since += 1
    return first, longest


def ovr_count(t, ck1, ovr, vdd, run=None, vdd_trace=None):
    """CK1 rising edges at which OVR is high 1 ns before the edge (what the logic takes), counted
    where RUN is high too when RUN is given (the pump enabled, as the supervisor counts), and only
    once the supply is up when its trace is given."""
    edges = clock_edges(t, ck1, vdd, vdd_trace)
    high = np.interp(edges - 1e-9, t, ovr) > 0.5 * vdd
    if run is not None:
        high &= np.interp(edges - 1e-9, t, run) > 0.5 * vdd
    return int(np.count_nonzero(high))


def add_supervisor(out, w, notes):
    vdd = float(np.max(col(w, "vdd")))
    first, longest = supervisor_counts(w["time"], col(w, "ck1"), col(w, "run"), col(w, "skw"), vdd,
                                       col(w, "vdd"))
    if first is None:
        notes.append("no SKIP while RUN was high: skip_periods is not measured")
    else:
        out["skip_periods"] = first
    out["noskip_max"] = longest
    out["ovr_periods"] = ovr_count(w["time"], col(w, "ck1"), col(w, "ovr"), vdd, col(w, "run"),
                                   col(w, "vdd"))


def add_vddp(out, w, mask, prefix="vddp"):
    """VDDP's mean and lowest value over mask, where the run saved it."""
    v = vddp_trace(w)
    if v is None:
        return
    if not np.any(mask):
        raise MeasureError("no samples in the span of the VDDP measurement")
    out[f"{prefix}_mean"] = time_mean(w["time"], v, float(w["time"][mask][0]), float(w["time"][mask][-1]))
    out[f"{prefix}_min"] = float(np.min(v[mask]))


def first_time_at_or_above(t, v, level, t0, t1):
    m = np.nonzero((t >= t0) & (t <= t1) & (v >= level))[0]
    return float(t[m[0]]) if m.size else None


def vddp_settled(w, t0):
    """The first time from t0 on at which VDDP has come down to within VDDP_SETTLED of its median
    over the run's second half (t0 itself where VDDP was not saved, or stays at the supply)."""
    v = vddp_trace(w)
    t = w["time"]
    if v is None:
        return t0
    level = float(np.median(v[t >= 0.5 * (t[0] + t[-1])]))
    near = np.nonzero((t >= t0) & (v <= level + VDDP_SETTLED))[0]
    if near.size == 0:
        raise MeasureError("VDDP never comes down to its level of the run's second half")
    return float(t[near[0]])


def reg(w):
    t, vout, vdd = w["time"], col(w, "vout"), float(np.max(col(w, "vdd")))
    hold = col(w, "hold")
    t_settled = vddp_settled(w, T_RELEASE)
    ta, tb, n = cycle_span(t, hold, vdd, t_settled, float(t[-1]))
    en, _ = masks(w)
    out, notes = {"cycles": n, "vddp_settled_us": t_settled * 1e6}, []
    if n >= MIN_CYCLES:
        m = (t >= ta) & (t <= tb)
        idd = -time_mean(t, col(w, "vdd#branch"), ta, tb)
        if idd <= 0:
            raise MeasureError(f"supply current {idd} A is not drawn from the supply")
        out.update({"vout_mean": time_mean(t, vout, ta, tb),
                    "ripple_pp": float(np.ptp(vout[m])),
                    "idd_ma": idd * 1e3,
                    "span_us": (tb - ta) * 1e6})
    else:
        m = t >= T_SETTLE
        notes.append(f"{n} whole limit cycle(s) after {t_settled * 1e6:.3g} us (at least {MIN_CYCLES}, "
                     f"{MIN_CYCLES + 1} releases, are needed): vout_mean, ripple_pp and idd_ma are "
                     "not measured; the run is too short for its limit cycle, or the loop is not "
                     "cycling")
    out["well_fwd_max"] = well_forward(w, en & (t >= T_SETTLE))
    out["plate_fwd_max"] = plate_forward(w, en & (t >= T_SETTLE))
    margin, outside = hold_timing(t, col(w, "ck1"), hold, vdd, T_SETTLE, float(t[-1]))
    if margin is not None:
        out["hold_margin_ns"] = margin
    out["hold_edges_outside"] = outside
    swing = plate_swing(w, m)
    gap = nonoverlap(t[m], col(w, "p1")[m], col(w, "p2")[m], swing)
    if gap is not None:
        out["nonoverlap_ns"] = gap
    e = edges_10_90(t[m], col(w, "p1")[m], swing) + edges_10_90(t[m], col(w, "p2")[m], swing)
    if e:
        out["plate_edge_min_ns"] = min(e) * 1e9
        out["plate_edge_max_ns"] = max(e) * 1e9
        out["plate_slew_max_vns"] = 0.8 * swing / (min(e) * 1e9)
    add_vddp(out, w, m)
    add_supervisor(out, w, notes)
    return out, notes


def tie(w):
    """Figures of benches/tie.sp: HOLD's window at near-tie decisions of the comparator."""
    t, vdd = w["time"], float(np.max(col(w, "vdd")))
    h = 0.5 * vdd
    t1 = float(t[-1])
    hold, skip = col(w, "hold"), col(w, "skip")
    margin, outside = hold_timing(t, col(w, "ck1"), hold, vdd, T_TIE, t1)
    if margin is None:
        raise MeasureError("no HOLD edge inside CK1-high after the settling time")
    se = np.sort(np.concatenate([crossings(t, skip, h, "rise"), crossings(t, skip, h, "fall")]))
    se = se[se >= T_TIE]
    if se.size == 0:
        raise MeasureError("SKIP never moves: the ramp did not cross the comparator's trip point")
    ckc = crossings(t, col(w, "ckc"), h, "rise")
    ckw = crossings(t, col(w, "ckw"), h, "rise")
    ckc = ckc[(ckc >= T_TIE) & (ckc <= t1 - 5e-9)]
    if ckc.size == 0:
        raise MeasureError("no CKC edge after the settling time")
    # the decision reaches the SR latch when the first of its active-low inputs SN, RN (the
    # StrongARM's outputs through two inverters) falls below VDD/2
    low = np.minimum(col(w, "xcmp.sn"), col(w, "xcmp.rn"))
    dec, gaps = [], []
    for c in ckc:
        later = (t > c) & (t <= c + 9e-9) & (low < h)
        if not np.any(later):
            raise MeasureError(f"the comparator did not decide within 9 ns of CKC at {c:.4g} s")
        dec.append(float(t[np.argmax(later)] - c))
        nw = ckw[ckw > c]
        if nw.size:
            gaps.append(float(nw[0] - c))
    skip_d, latch, late = [], [], 0
    for e in se:
        k = np.nonzero(ckc <= e)[0]
        if not k.size:
            continue
        c = ckc[k[-1]]
        skip_d.append(float(e - c))
        latch.append(float(e - c) - dec[k[-1]])
        nw = ckw[ckw > c]
        if nw.size and e > nw[0]:
            late += 1
    if not skip_d:
        raise MeasureError("no SKIP edge follows a CKC rise on the ramp")
    # decisions at least TIE_FAR_PERIODS periods (1 mV at the ramp's 0.1 mV a period) from every
    # SKIP edge: the slowest of them is the decision at about 1 mV of input
    period = float(np.median(np.diff(ckc))) if ckc.size > 1 else 20e-9
    far = [d for c, d in zip(ckc, dec) if np.min(np.abs(se - c)) >= (TIE_FAR_PERIODS - 0.5) * period]
    if not far:
        raise MeasureError("no decision 1 mV or more from the trip point on the ramp")
    out = {"hold_margin_ns": margin, "hold_edges_outside": outside,
           "skip_edges": int(se.size), "dec_max_ns": max(dec) * 1e9,
           "skip_max_ns": max(skip_d) * 1e9, "latch_ns": max(latch) * 1e9,
           "dec_1mv_ns": max(far) * 1e9, "ckw_after_ckc_ns": min(gaps) * 1e9,
           "late_decisions": late}
    out["skip_1mv_ns"] = out["dec_1mv_ns"] + out["latch_ns"]
    out["skip_1mv_slack_ns"] = out["ckw_after_ckc_ns"] - 0.5 - out["skip_1mv_ns"]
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
        notes.append(f"VOUT did not reach {WINDOW_LO} V in the {(t_off - t_en) * 1e6:.3g} us after EN "
                     "rose: t_reach_us is not measured, so its row fails")
    else:
        out["t_reach_us"] = (tr - t_en) * 1e6
    out["vout_peak"] = float(np.max(vout[t >= t_en]))
    on, off = masks(w)
    out["well_fwd_max"] = well_forward(w, on)
    out["plate_fwd_max"] = plate_forward(w, on)
    if np.any(off & (t > 0.1e-6)):
        out["well_fwd_dis"] = well_forward(w, off & (t > 0.1e-6))
    add_vddp(out, w, on)
    add_supervisor(out, w, notes)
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
    add_vddp(out, w, after)
    add_supervisor(out, w, notes)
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


def mode(w):
    """AMP toggled while regulating: whole-cycle means in each of the three spans that AMP's
    changes bound (high, low, high again), and the highest output after the presets."""
    t, vout, vdd = w["time"], col(w, "vout"), float(np.max(col(w, "vdd")))
    amp = col(w, "amp")
    cuts = np.concatenate([[T_RELEASE], crossings(t, amp, 0.5 * vdd, "fall"),
                           crossings(t, amp, 0.5 * vdd, "rise"), [float(t[-1])]])
    cuts = np.sort(cuts)
    if cuts.size != 4:
        raise MeasureError(f"AMP must fall once and rise once in the mode run, found {cuts.size - 2} edges")
    hold = col(w, "hold")
    means, least = [], None
    for a, b in zip(cuts[:-1], cuts[1:]):
        ta, tb, n = cycle_span(t, hold, vdd, float(a), float(b))
        least = n if least is None else min(least, n)
        if n >= MIN_CYCLES:
            means.append(time_mean(t, vout, ta, tb))
    out, notes = {"mode_cycles_min": least}, []
    if len(means) == 3:
        out["mode_mean_min"] = min(means)
        out["mode_mean_max"] = max(means)
    else:
        notes.append(f"a span between AMP's changes holds fewer than {MIN_CYCLES} whole cycles: "
                     "mode_mean_min and mode_mean_max are not measured")
    out["mode_vout_max"] = float(np.max(vout[t >= T_SETTLE]))
    en, _ = masks(w)
    out["well_fwd_max"] = well_forward(w, en & (t >= T_SETTLE))
    add_vddp(out, w, t >= T_SETTLE)
    add_supervisor(out, w, notes)
    return out, notes


def ovp(w):
    """Figures of benches/ovp_open.sp and benches/ovp_clock.sp: the main sense path broken, the
    over-voltage stop alone holding VOUT."""
    t, vout = w["time"], col(w, "vout")
    vdd = float(np.max(col(w, "vdd")))
    judged = t >= T_PRESET
    if not np.any(judged):
        raise MeasureError("the run ends before the preset switch opens")
    out = {"vout_peak": float(np.max(vout[judged])),
           "ovr_periods": ovr_count(t, col(w, "ck1"), col(w, "ovr"), vdd)}
    if out["ovr_periods"] == 0:
        raise MeasureError("OVR never rose: the stop was not reached in the run")
    first, _ = supervisor_counts(t, col(w, "ck1"), col(w, "run"), col(w, "skw"), vdd)
    out["skip_periods_seen"] = 0 if first is None else 1
    return out


def figures(bench, w):
    if bench in ("ovp_open", "ovp_clock"):
        return ovp(w), []
    if bench == "reg":
        return reg(w)
    if bench == "start":
        return start(w)
    if bench == "step":
        return step(w)
    if bench == "tie":
        return tie(w), []
    if bench == "open":
        return open_loop(w), []
    if bench == "reenable":
        return reenable(w), []
    if bench == "mode":
        return mode(w)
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
