"""Known-answer tests of the loop benches' measurement (benches/loopmeas.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import loopmeas  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
T = np.arange(0, 3e-6, 0.1e-9)


def square(t, period, high_from, high_to, lo=0.0, hi=VDD):
    ph = np.mod(t, period)
    return np.where((ph >= high_from) & (ph < high_to), hi, lo)


def base(t=T):
    """A regulating loop: HOLD released for one CK1 period every 500 ns, VOUT a sawtooth."""
    w = {"time": t, "vdd": np.full_like(t, VDD), "vdd#branch": np.full_like(t, -0.5e-3),
         "ck1": square(t, 20e-9, 0, 9.55e-9), "dis": np.zeros_like(t), "en": np.full_like(t, VDD)}
    # HOLD low from 3 ns to 23 ns of every 500 ns (edges inside CK1-high, 6.55 ns before it falls)
    w["hold"] = VDD - square(t, 500e-9, 3e-9, 23e-9)
    # sawtooth: 4.9 V rising to 5.1 V during the first 40 ns of each cycle, then a linear droop
    ph = np.mod(t, 500e-9)
    w["vout"] = np.where(ph < 40e-9, 4.9 + 0.2 * ph / 40e-9, 5.1 - 0.2 * (ph - 40e-9) / 460e-9)
    # what the supervisor counts: RUN high from 30 ns, SKW low in the released period (as HOLD)
    w["run"] = np.where(t >= 30e-9, VDD, 0.0)
    w["skw"] = w["hold"].copy()
    w["ovr"] = np.zeros_like(t)
    w["p1"] = square(t, 20e-9, 0.05e-9, 9.55e-9)
    w["p2"] = square(t, 20e-9, 10.05e-9, 19.55e-9)
    for k in range(1, 5):
        vi = VDD + 0.8 * (k - 1)
        w[f"xcore.xs{k}_a"] = np.full_like(t, vi + 0.5)
        w[f"xcore.xs{k}_b"] = np.full_like(t, vi + 0.2)
        w[f"xcore.xs{k}_w"] = np.full_like(t, vi + 1.0)
        w[f"xcore.xs{k}_pw"] = np.full_like(t, vi - 0.1)
        if k < 4:
            w[f"xcore.v{k}"] = np.full_like(t, vi + 0.8)
    return w


def test_reg_known_answer():
    got, notes = loopmeas.reg(base())
    assert not notes
    assert got["vout_mean"] == pytest.approx(5.0, abs=2e-3)     # a symmetric sawtooth: mean 5.0
    assert got["ripple_pp"] == pytest.approx(0.2, abs=2e-3)
    assert got["idd_ma"] == pytest.approx(0.5, rel=1e-6)        # sign: drawn from the supply
    # releases at 0.503, 1.003, ..., 2.503 us (the one at 3 ns is before 0.05 us): 4 cycles
    assert got["cycles"] == 4
    assert got["hold_margin_ns"] == pytest.approx(6.55, abs=0.1)
    assert got["hold_edges_outside"] == 0
    assert got["nonoverlap_ns"] == pytest.approx(0.5, abs=0.05)
    assert got["well_fwd_max"] == pytest.approx(0.0, abs=1e-9)    # a plate at rest on VSS
    assert got["plate_fwd_max"] == pytest.approx(0.0, abs=1e-9)
    # the first edge with RUN high (40 ns) has SKW high; then one SKW-low edge every 500 ns
    assert got["skip_periods"] == 0
    assert got["noskip_max"] == 1


def test_reg_mean_is_over_whole_cycles_not_the_window():
    w = base()
    # releases count from 0.05 us; whole cycles are 0.503 to 2.503 us. A mean over the raw
    # window would include a partial cycle and differ; this checks the span, not just the value.
    got, _ = loopmeas.reg(w)
    assert got["span_us"] == pytest.approx(2.0, abs=1e-3)
    # a droop-only tail after the last release must not pull the mean: cut VOUT low after it
    w["vout"] = np.where(w["time"] > 2.6e-6, 4.0, w["vout"])
    got2, _ = loopmeas.reg(w)
    assert got2["vout_mean"] == pytest.approx(got["vout_mean"], abs=1e-9)


def releases_at(t, times_ns):
    """HOLD high except for one CK1 period from each given time (ns): one release each."""
    hold = np.full_like(t, VDD)
    for x in times_ns:
        hold = np.where((t >= x * 1e-9) & (t < (x + 20) * 1e-9), 0.0, hold)
    return hold


@pytest.mark.parametrize("n_rel, cycles", [(0, 0), (1, 0), (2, 1)])
def test_reg_fewer_than_three_releases_gives_no_mean(n_rel, cycles):
    w = base()
    w["hold"] = releases_at(w["time"], [603, 1803][:n_rel])
    got, notes = loopmeas.reg(w)
    assert got["cycles"] == cycles
    for k in ("vout_mean", "ripple_pp", "idd_ma"):
        assert k not in got
    assert notes and "not measured" in notes[0]


def test_reg_three_releases_give_a_mean_over_two_cycles():
    w = base()
    # releases at 0.6, 1.4 and 2.6 us: two unequal whole cycles, the span 0.6 to 2.6 us
    w["hold"] = releases_at(w["time"], [600, 1400, 2600])
    t = w["time"]
    w["vout"] = np.where(t < 1.4e-6, 5.0, 5.1)          # 0.8 us at 5.0 V, 1.2 us at 5.1 V
    got, notes = loopmeas.reg(w)
    assert got["cycles"] == 2 and not notes
    assert got["span_us"] == pytest.approx(2.0, abs=1e-3)
    assert got["vout_mean"] == pytest.approx((0.8 * 5.0 + 1.2 * 5.1) / 2.0, abs=1e-3)
    assert got["ripple_pp"] == pytest.approx(0.1, abs=1e-9)


def test_reg_releases_before_settling_are_not_counted():
    w = base()
    # two releases inside the supply's ramp (before 0.05 us), one after: one counts, no cycle
    w["hold"] = releases_at(w["time"], [10, 30, 1500])
    got, notes = loopmeas.reg(w)
    assert got["cycles"] == 0 and "vout_mean" not in got and notes


def test_reg_figures_carry_cycles_and_the_note_when_short():
    w = base()
    w["hold"] = releases_at(w["time"], [603, 1803])
    out, notes = loopmeas.figures("reg", w)
    assert out["cycles"] == 1 and "vout_mean" not in out and notes


def test_reg_supply_sign_error_fails():
    w = base()
    w["vdd#branch"] = -w["vdd#branch"]
    with pytest.raises(MeasureError):
        loopmeas.reg(w)


@pytest.mark.parametrize("which", ["drain", "pwell"])
def test_well_forward_picks_the_worst_in_both_orders(which):
    w = base()
    t = w["time"]
    spike = np.where((t > 2.0e-6) & (t < 2.001e-6), 1.0, 0.0)
    if which == "drain":      # stage 4's a 0.7 V above its well
        w["xcore.xs4_a"] = w["xcore.xs4_w"] + 0.7 * spike
        w["xcore.xs2_a"] = w["xcore.xs2_pw"] - 0.4 * spike  # 0.4 V below its p-well
        want = 0.7
    else:
        w["xcore.xs4_a"] = w["xcore.xs4_w"] + 0.3 * spike
        w["xcore.xs2_a"] = np.where(spike > 0, w["xcore.xs2_pw"] - 0.6, w["xcore.xs2_a"])
        want = 0.6
    assert loopmeas.reg(w)[0]["well_fwd_max"] == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("plate,value,vddp,want", [
    ("p1", -0.45, None, 0.45),        # NMOS drain below VSS
    ("p2", -0.2, None, 0.2),
    ("p1", 2.1, None, 0.3),           # PMOS drain above its n-well, VDDP not saved: on VDD
    ("p2", 1.6, 1.3, 0.3),            # PMOS drain above its n-well on VDDP
])
def test_plate_junctions_join_the_well_figure(plate, value, vddp, want):
    w = base()
    t = w["time"]
    if vddp is not None:
        w["xdut.vddp"] = np.full_like(t, vddp)
        w["p1"], w["p2"] = np.minimum(w["p1"], vddp), np.minimum(w["p2"], vddp)
    spike = (t > 1.2e-6) & (t < 1.201e-6)
    w[plate] = np.where(spike, value, w[plate])
    got, _ = loopmeas.reg(w)
    assert got["well_fwd_max"] == pytest.approx(want, abs=1e-9)
    assert got["plate_fwd_max"] == pytest.approx(want, abs=1e-9)


def test_reg_judges_from_vddp_settled():
    w = base()
    t = w["time"]
    # VDDP held at the supply until 0.6 us, then at the floor: the release at 0.503 us is the
    # preset's and is left out
    w["xdut.vddp"] = np.where(t < 0.6e-6, VDD, 1.3)
    w["p1"] = np.minimum(w["p1"], w["xdut.vddp"])
    w["p2"] = np.minimum(w["p2"], w["xdut.vddp"])
    got, notes = loopmeas.reg(w)
    assert got["vddp_settled_us"] == pytest.approx(0.6, abs=1e-3)
    assert got["cycles"] == 3 and not notes
    w["xdut.vddp"] = np.where(t < 1.8e-6, VDD, 1.3)           # two releases left: no mean
    got, notes = loopmeas.reg(w)
    assert got["cycles"] == 1 and "vout_mean" not in got and notes


def test_well_forward_ignores_disabled_samples():
    w = base()
    t = w["time"]
    off = (t > 1.5e-6) & (t < 1.6e-6)
    w["dis"] = np.where(off, VDD, 0.0)
    w["xcore.xs1_a"] = np.where(off, 0.0, w["xcore.xs1_a"])   # pw - a = 1.7 V, but disabled
    on, dis = loopmeas.masks(w)
    assert loopmeas.well_forward(w, on) == pytest.approx(0.0, abs=1e-9)
    assert loopmeas.well_forward(w, dis) == pytest.approx(1.7, abs=1e-9)


def test_step_known_answer_and_bound():
    t = np.arange(0, 1.90005e-6, 0.1e-9)
    w = base(t)
    # the step at 0.7 us: dips to 4.75 V at 0.8 us, back above 4.85 V at 1.0 us
    w["vout"] = np.where((t > 0.7e-6) & (t < 1.0e-6), 4.75 + np.abs(t - 0.8e-6) * 0.5e6, 5.0)
    w["vout"] = np.minimum(w["vout"], 5.0)
    got, notes = loopmeas.step(w)
    assert got["vout_min"] == pytest.approx(4.75, abs=1e-3)
    assert got["t_back_us"] == pytest.approx(0.3, abs=2e-3)
    assert got["ovr_periods"] == 0
    assert not notes
    w["vout"] = np.where(t > 0.7e-6, 4.8, 5.0)          # never back: the run's span, flagged
    got, notes = loopmeas.step(w)
    assert got["t_back_us"] == pytest.approx(1.2, abs=1e-3) and notes


def test_step_fails_on_a_short_tail():
    w = base(np.arange(0, 1.8e-6, 0.1e-9))
    with pytest.raises(MeasureError):
        loopmeas.step(w)


def test_ovr_count_is_the_edges_that_take_ovr():
    t = np.arange(0, 1e-6, 0.1e-9)
    w = base(t)
    # OVR high from 105 ns to 165 ns: taken at the CK1 edges of 120, 140 and 160 ns
    w["ovr"] = np.where((t > 105e-9) & (t < 165e-9), VDD, 0.0)
    assert loopmeas.ovr_count(t, w["ck1"], w["ovr"], VDD) == 3
    got, _ = loopmeas.reg(w)
    assert got["ovr_periods"] == 3
    # with RUN low until 130 ns only the edges of 140 and 160 ns count
    w["run"] = np.where(t >= 130e-9, VDD, 0.0)
    assert loopmeas.ovr_count(t, w["ck1"], w["ovr"], VDD, w["run"]) == 2


def test_ovr_missing_fails():
    w = base(np.arange(0, 1.90005e-6, 0.1e-9))
    del w["ovr"]
    with pytest.raises(MeasureError):
        loopmeas.step(w)


def test_ovp_peak_after_the_preset_and_the_trip():
    t = np.arange(0, 0.4e-6, 0.1e-9)
    w = base(t)
    w["skw"] = np.zeros_like(t)
    # a preset spike before the switch opens is not judged; the climb peaks at 5.72 V at 0.2 us
    w["vout"] = np.where(t < 50e-9, 6.5, 5.5 + 0.22 * np.exp(-((t - 0.2e-6) / 30e-9) ** 2))
    w["ovr"] = np.where((t > 0.18e-6) & (t < 0.26e-6), VDD, 0.0)
    got = loopmeas.ovp(w)
    assert got["vout_peak"] == pytest.approx(5.72, abs=1e-3)
    assert got["ovr_periods"] == 4
    assert got["skip_periods_seen"] == 0
    w["ovr"] = np.zeros_like(t)                          # the stop never acted: no figure
    with pytest.raises(MeasureError):
        loopmeas.ovp(w)


def test_start_known_answer_and_unreached():
    t = np.arange(0, 6e-6, 0.1e-9)
    w = base(t)
    w["en"] = np.where(t > 0.3e-6, VDD, 0.0)
    w["vout"] = np.clip((t - 0.3e-6) * 1.25e6, 0, 5.2)      # 4.85 V at 0.3 + 3.88 us
    got, notes = loopmeas.start(w)
    assert got["t_reach_us"] == pytest.approx(3.88, abs=1e-3)
    assert got["vout_peak"] == pytest.approx(5.2, abs=1e-6)
    assert got["vout_before_en"] == pytest.approx(0.0, abs=1e-3)
    assert got["well_fwd_max"] == pytest.approx(0.0, abs=1e-9)    # VOUT 5.2 V on a 5.2 V well
    assert not notes
    assert not any(k in got for k in ("well_fwd_reen", "vout_dis_end", "t_reach2_us"))
    spike = (t > 5.0e-6) & (t < 5.001e-6)
    w["xcore.xs4_b"] = np.where(spike, w["xcore.xs4_w"] + 0.8, w["xcore.xs4_b"])
    got, _ = loopmeas.start(w)
    assert got["well_fwd_max"] == pytest.approx(0.8, abs=1e-9)
    w["vout"] = np.clip((t - 0.3e-6) * 0.5e6, 0, 5.2)        # would need 9.7 us: not reached
    got, notes = loopmeas.start(w)
    assert "t_reach_us" not in got and notes                 # no figure, so the row fails


def reenable_case():
    """Regulating, EN low from 0.3 to 1.3 us (DIS follows 40 ns later), run to 1.8 us."""
    t = np.arange(0, 1.8e-6, 0.1e-9)
    w = base(t)
    w["en"] = np.where((t > 0.3e-6) & (t < 1.3e-6), 0.0, VDD)
    w["dis"] = np.where((t > 0.34e-6) & (t < 1.34e-6), VDD, 0.0)
    w["vout"] = np.where((t > 0.34e-6) & (t < 1.34e-6), -0.01, w["vout"])
    return t, w


def spike_at(w, t, at, node, above):
    """Node xcore.xsK_<node> lifted `above` volts over its stage's n-well for 1 ns from `at`."""
    s = (t > at) & (t < at + 1e-9)
    w[node] = np.where(s, w[node.rsplit("_", 1)[0] + "_w"] + above, w[node])


def test_reenable_known_answer():
    t, w = reenable_case()
    got, notes = loopmeas.figures("reenable", w)
    assert not notes
    assert got["vout_dis_end"] == pytest.approx(-0.01, abs=1e-6)
    assert got["well_fwd_max"] == pytest.approx(0.0, abs=1e-9)    # a plate at rest on VSS
    spike_at(w, t, 1.40e-6, "xcore.xs4_b", 0.45)                  # after the re-enable
    got, _ = loopmeas.figures("reenable", w)
    assert got["well_fwd_max"] == pytest.approx(0.45, abs=1e-9)
    assert got["well_fwd_t_us"] == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("first", ["before", "after"])
def test_reenable_counts_only_after_the_reenable(first):
    # a larger spike while enabled before the disable, and one while disabled, must not count in
    # well_fwd_max; the one while disabled is well_fwd_dis. Both orders of size.
    t, w = reenable_case()
    big, small = 0.7, 0.35
    before, after = (big, small) if first == "before" else (small, big)
    spike_at(w, t, 0.20e-6, "xcore.xs3_a", before)        # enabled, before the disable
    spike_at(w, t, 0.80e-6, "xcore.xs2_a", 0.9)           # disabled
    spike_at(w, t, 1.50e-6, "xcore.xs4_a", after)         # after the re-enable
    got = loopmeas.reenable(w)
    assert got["well_fwd_max"] == pytest.approx(after, abs=1e-9)
    assert got["well_fwd_t_us"] == pytest.approx(0.2, abs=2e-3)
    assert got["well_fwd_dis"] == pytest.approx(0.9, abs=1e-9)


def test_reenable_fails_without_a_second_rise_or_a_short_tail():
    t, w = reenable_case()
    w["en"] = np.where(t > 0.3e-6, 0.0, VDD)               # never enabled again
    with pytest.raises(MeasureError):
        loopmeas.reenable(w)
    t, w = reenable_case()
    w["en"] = np.full_like(t, VDD)                          # never disabled
    with pytest.raises(MeasureError):
        loopmeas.reenable(w)
    t, w = reenable_case()
    w["en"] = np.where((t > 0.3e-6) & (t < 1.7e-6), 0.0, VDD)   # 0.1 us left after the rise
    with pytest.raises(MeasureError):
        loopmeas.reenable(w)


def open_case(slope_mv_us, t_end=4e-6, bend=None):
    """VOUT at 7.0 V with 50 MHz, 100 mV ripple and a straight drift of slope_mv_us (from bend on,
    flat before it, if bend is given)."""
    t = np.arange(0, t_end, 0.05e-9)
    ramp = t if bend is None else np.maximum(t - bend, 0.0)
    v = 7.0 + slope_mv_us * 1e-3 * ramp * 1e6 + 0.05 * np.sin(2 * np.pi * 50e6 * t)
    return {"time": t, "vout": v}


@pytest.mark.parametrize("slope", [5.0, -5.0, 25.0])
def test_open_drift_is_the_slope_in_mv_per_us(slope):
    got = loopmeas.open_loop(open_case(slope))
    assert got["vout_drift_mv_us"] == pytest.approx(slope, abs=0.05)   # sign and scale
    assert got["vout"] == pytest.approx(7.0 + slope * 1e-3 * 3.75, abs=2e-3)


def test_open_drift_is_over_the_last_microsecond():
    # flat until 3 us, then 10 mV/us: over the last 1 us the drift is 10 (a fit over the last
    # 2 us would give about half)
    got = loopmeas.open_loop(open_case(10.0, bend=3e-6))
    assert got["vout_drift_mv_us"] == pytest.approx(10.0, abs=0.05)
    # drifting until 3 us, then flat: settled over the last 1 us
    w = open_case(10.0)
    w["vout"] = np.where(w["time"] > 3e-6, 7.03, w["vout"])
    assert loopmeas.open_loop(w)["vout_drift_mv_us"] == pytest.approx(0.0, abs=1e-9)


def test_open_fails_on_a_short_run():
    with pytest.raises(MeasureError):
        loopmeas.open_loop(open_case(5.0, t_end=0.8e-6))


def write_wrdata(path, w, names):
    cols = ["time"] + names
    a = np.column_stack([w["time"]] + [w[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [f"v({n})" for n in names]) + "\n")
        np.savetxt(f, a, fmt="%.9e")
    return cols


def test_load_reads_named_columns(tmp_path):
    w = base(np.arange(0, 1e-6, 1e-9))
    w["xdut.hold"] = w["hold"]
    write_wrdata(tmp_path / "loop.dat", w, ["vout", "xdut.hold"])
    got = loopmeas.load(tmp_path / "loop.dat")
    assert np.allclose(got["vout"], w["vout"]) and "xdut.hold" in got


def test_load_fails_on_missing_garbled_or_short(tmp_path):
    with pytest.raises(MeasureError):
        loopmeas.load(tmp_path / "none.dat")
    p = tmp_path / "bad.dat"
    p.write_text("time v(vout)\n" + "0 1\n" * 200 + "1e-9 oops\n")
    with pytest.raises(MeasureError):
        loopmeas.load(p)
    p.write_text("time v(vout)\n0 1\n1e-9 1\n")
    with pytest.raises(MeasureError):
        loopmeas.load(p)
    p.write_text("0 1\n" * 200)
    with pytest.raises(MeasureError):
        loopmeas.load(p)


def test_missing_vector_fails():
    w = base()
    del w["xcore.xs3_w"]
    with pytest.raises(MeasureError):
        loopmeas.reg(w)


def test_enabled_mask_starts_after_supply_and_two_clock_edges():
    t = np.arange(0, 1e-6, 0.1e-9)
    w = base(t)
    w["vdd"] = np.clip(t / 50e-9, 0, 1) * VDD            # supply ramps over 50 ns
    on, off = loopmeas.masks(w)
    # CK1 rises at 60 and 80 ns after the supply is up at 45 ns: enabled from 80 ns on
    first_on = t[np.argmax(on)]
    assert first_on == pytest.approx(80e-9, abs=0.2e-9)
    assert not np.any(on & (t < 79e-9)) and np.all(off[t < 79e-9])


def test_enabled_mask_fails_without_clock():
    w = base(np.arange(0, 1e-6, 0.1e-9))
    w["ck1"] = np.zeros_like(w["ck1"])
    with pytest.raises(MeasureError):
        loopmeas.masks(w)


def test_hold_timing_known_margins_and_a_late_edge():
    t = np.arange(0, 200e-9, 0.01e-9)
    ck1 = square(t, 20e-9, 0, 9.5e-9)
    # HOLD rises 6 ns into CK1-high (3.5 ns before the fall), falls 7.5 ns into the next one
    hold = np.where((t >= 46e-9) & (t < 87.5e-9), VDD, 0.0)
    m, out = loopmeas.hold_timing(t, ck1, hold, VDD, 0, 200e-9)
    assert m == pytest.approx(2.0, abs=0.02) and out == 0
    # the same edges in the other order of size: the rise is now the later one
    hold = np.where((t >= 48.5e-9) & (t < 84e-9), VDD, 0.0)
    m, out = loopmeas.hold_timing(t, ck1, hold, VDD, 0, 200e-9)
    assert m == pytest.approx(1.0, abs=0.02) and out == 0
    # a HOLD edge 1.5 ns after CK1 fell: outside, and a negative margin, not a missing one
    hold = np.where((t >= 46e-9) & (t < 111e-9), VDD, 0.0)
    m, out = loopmeas.hold_timing(t, ck1, hold, VDD, 0, 200e-9)
    assert m == pytest.approx(-1.5, abs=0.02) and out == 1
    # no HOLD edge at all: no margin
    m, out = loopmeas.hold_timing(t, ck1, np.zeros_like(t), VDD, 0, 200e-9)
    assert m is None and out == 0


def tie_waves(skip_at_ns, hold_at_ns, t_end=1.0e-6):
    """A tie run: CKC 3 ns and CKW 5.5 ns into CK1-high; the latch's input SN falls 1.2 ns
    after each CKC rise; SKIP and HOLD step at the given times."""
    t = np.arange(0, t_end, 0.01e-9)
    w = {"time": t, "vdd": np.full_like(t, VDD), "ck1": square(t, 20e-9, 0, 9.5e-9),
         "ckc": square(t, 20e-9, 3e-9, 13e-9), "ckw": square(t, 20e-9, 5.5e-9, 15.5e-9)}
    ph = np.mod(t, 20e-9)
    w["xcmp.sn"] = np.where((ph >= 4.2e-9) & (ph < 13e-9), 0.0, VDD)
    w["xcmp.rn"] = np.full_like(t, VDD)
    w["skip"] = np.where(t >= skip_at_ns * 1e-9, VDD, 0.0)
    w["hold"] = np.where(t >= hold_at_ns * 1e-9, VDD, 0.0)
    return w


def test_tie_known_answer():
    # SKIP settles 1.8 ns after the CKC rise at 603 ns, HOLD follows at 606.5 ns (CKW + 1 ns)
    got = loopmeas.tie(tie_waves(604.8, 606.5))
    assert got["hold_margin_ns"] == pytest.approx(3.0, abs=0.02)
    assert got["hold_edges_outside"] == 0 and got["skip_edges"] == 1
    assert got["dec_max_ns"] == pytest.approx(1.2, abs=0.02)
    assert got["skip_max_ns"] == pytest.approx(1.8, abs=0.02)
    assert got["ckw_after_ckc_ns"] == pytest.approx(2.5, abs=0.02)
    assert got["late_decisions"] == 0
    assert got["latch_ns"] == pytest.approx(0.6, abs=0.02)     # SKIP 0.6 ns after SN falls
    assert got["dec_1mv_ns"] == pytest.approx(1.2, abs=0.02)
    assert got["skip_1mv_ns"] == pytest.approx(1.8, abs=0.02)
    assert got["skip_1mv_slack_ns"] == pytest.approx(2.5 - 0.5 - 1.8, abs=0.03)


def test_tie_decision_at_1mv_is_the_slowest_far_from_the_trip_point():
    w = tie_waves(604.8, 606.5)
    t = w["time"]
    ph = np.mod(t, 20e-9)
    # the decision 12 periods (1.2 mV) after the flip splits late, at 2.0 ns; the one 5 periods
    # away (0.5 mV) later still, at 2.5 ns, but it is nearer than 1 mV and does not count
    slow12 = (t >= 840e-9) & (t < 860e-9)
    slow5 = (t >= 700e-9) & (t < 720e-9)
    sn = w["xcmp.sn"]
    sn = np.where(slow12, np.where((ph >= 5.0e-9) & (ph < 13e-9), 0.0, VDD), sn)
    sn = np.where(slow5, np.where((ph >= 5.5e-9) & (ph < 13e-9), 0.0, VDD), sn)
    w["xcmp.sn"] = sn
    got = loopmeas.tie(w)
    assert got["dec_1mv_ns"] == pytest.approx(2.0, abs=0.02)
    assert got["dec_max_ns"] == pytest.approx(2.5, abs=0.02)


def test_tie_late_decision_and_late_hold():
    # SKIP after CKW (a late decision); HOLD 1 ns after CK1 fell: negative margin
    got = loopmeas.tie(tie_waves(606.0, 610.5))
    assert got["late_decisions"] == 1
    assert got["hold_margin_ns"] == pytest.approx(-1.0, abs=0.02)
    assert got["hold_edges_outside"] == 1


def test_tie_fails_without_a_skip_edge_or_a_decision():
    with pytest.raises(MeasureError):
        loopmeas.tie(tie_waves(2000, 606.5))            # the ramp never crossed the trip point
    w = tie_waves(604.8, 606.5)
    w["xcmp.sn"] = np.full_like(w["time"], VDD)         # the comparator never decides
    with pytest.raises(MeasureError):
        loopmeas.tie(w)


def supervisor_case(t):
    """RUN high from 0.1 us; SKW low until 2 us, then high but for two low stretches."""
    ck1 = square(t, 20e-9, 0, 9.55e-9)
    run = np.where(t >= 0.1e-6, VDD, 0.0)
    skw = np.where(t >= 2.0e-6, VDD, 0.0)
    return ck1, run, skw


def low(skw, t, t0, t1):
    return np.where((t >= t0) & (t < t1), 0.0, skw)


@pytest.mark.parametrize("order", ["long first", "short first"])
def test_supervisor_counts_known_answer_in_both_orders(order):
    t = np.arange(0, 4e-6, 0.1e-9)
    ck1, run, skw = supervisor_case(t)
    # edges are sampled 1 ns before each CK1 rise: RUN is first high at the 120 ns edge, SKW
    # first high at the 2020 ns edge: edges 120 ... 2000 ns, 95 of them, without a SKIP
    a, b = (2.5e-6, 2.6e-6), (3.0e-6, 3.04e-6)          # 5 edges and 2 edges without a SKIP
    if order == "short first":
        a, b = (2.5e-6, 2.54e-6), (3.0e-6, 3.1e-6)
    skw = low(low(skw, t, *a), t, *b)
    first, longest = loopmeas.supervisor_counts(t, ck1, run, skw, VDD)
    assert first == 95
    assert longest == 5


def test_supervisor_counts_without_a_skip_or_run():
    t = np.arange(0, 1e-6, 0.1e-9)
    ck1, run, _ = supervisor_case(t)
    assert loopmeas.supervisor_counts(t, ck1, run, np.zeros_like(t), VDD) == (None, 0)
    # SKW high only while RUN is low does not count
    skw = np.where(t < 0.1e-6, VDD, 0.0)
    assert loopmeas.supervisor_counts(t, ck1, run, skw, VDD) == (None, 0)
    with pytest.raises(MeasureError):
        loopmeas.supervisor_counts(t, np.zeros_like(t), run, skw, VDD)


def test_supervisor_figures_need_their_vectors():
    w = base()
    del w["skw"]
    with pytest.raises(MeasureError):
        loopmeas.reg(w)
    w = base()
    w["skw"] = np.zeros_like(w["time"])
    got, notes = loopmeas.reg(w)
    assert "skip_periods" not in got and got["noskip_max"] == 0
    assert any("skip_periods" in n for n in notes)


def mode_case(mean_low=5.0):
    """The regulating loop of base(), 0 to 3 us, with AMP low from 1.0 to 2.0 us; in that span the
    sawtooth sits mean_low - 5.0 higher."""
    w = base()
    t = w["time"]
    w["amp"] = np.where((t >= 1.0e-6) & (t < 2.0e-6), 0.0, VDD)
    w["vout"] = np.where((t >= 1.0e-6) & (t < 2.0e-6), w["vout"] + (mean_low - 5.0), w["vout"])
    return w


@pytest.mark.parametrize("shift", [0.07, -0.07])
def test_mode_needs_two_cycles_a_span(shift):
    got, notes = loopmeas.mode(mode_case(5.0 + shift))
    # releases at 0.503 ... 2.503 us: spans [0.05, 1.0], [1.0, 2.0], [2.0, 3.0] hold one release
    # each, no whole cycle, so no mean is measured
    assert got["mode_cycles_min"] == 0
    assert "mode_mean_min" not in got and notes


def test_mode_means_with_two_cycles_a_span():
    w = base(np.arange(0, 4.6e-6, 0.1e-9))
    t = w["time"]
    # releases every 0.5 us; AMP low 1.52 to 3.02 us: spans [0.05, 1.52] (0.503, 1.003, 1.503:
    # two cycles), [1.52, 3.02] (2.003, 2.503, 3.003), [3.02, 4.6] (3.503, 4.003, 4.503)
    low = (t >= 1.52e-6) & (t < 3.02e-6)
    w["amp"] = np.where(low, 0.0, VDD)
    for shift in (0.08, -0.08):
        w2 = dict(w)
        w2["vout"] = np.where(low, w["vout"] + shift, w["vout"])
        got, notes = loopmeas.mode(w2)
        assert not notes
        assert got["mode_cycles_min"] == 2
        lo, hi = sorted((5.0, 5.0 + shift))
        assert got["mode_mean_min"] == pytest.approx(lo, abs=3e-3)
        assert got["mode_mean_max"] == pytest.approx(hi, abs=3e-3)
        assert got["mode_vout_max"] == pytest.approx(5.1 + max(shift, 0.0), abs=2e-3)


def test_mode_fails_without_both_amp_edges():
    w = base()
    w["amp"] = np.full_like(w["time"], VDD)
    with pytest.raises(MeasureError):
        loopmeas.mode(w)
    w["amp"] = np.where(w["time"] > 1e-6, 0.0, VDD)
    with pytest.raises(MeasureError):
        loopmeas.mode(w)


def test_plate_edges_are_measured_against_vddp():
    w = base()
    t = w["time"]
    # plates swinging 0 to 1.2 V with 1 ns linear edges: against VDDP the 10-90 % edge is 0.8 ns;
    # against the 1.8 V supply the 90 % level would never be crossed
    ph = np.mod(t, 20e-9)
    rise = np.clip((ph - 0.05e-9) / 1e-9, 0, 1) - np.clip((ph - 9.55e-9) / 1e-9, 0, 1)
    w["p1"] = 1.2 * rise
    w["p2"] = 1.2 * (np.clip((ph - 10.05e-9) / 1e-9, 0, 1) - np.clip((ph - 18.55e-9) / 1e-9, 0, 1))
    w["xdut.vddp"] = np.full_like(t, 1.2)
    got, _ = loopmeas.reg(w)
    assert got["plate_edge_min_ns"] == pytest.approx(0.8, abs=0.01)
    assert got["plate_slew_max_vns"] == pytest.approx(1.2, abs=0.02)
    assert got["vddp_mean"] == pytest.approx(1.2, abs=1e-9)


def test_vddp_min_picks_the_dip_in_both_orders():
    for dip_at in (0.8e-6, 2.2e-6):
        w = base()
        t = w["time"]
        w["xdut.vddp"] = np.where(np.abs(t - dip_at) < 5e-9, 1.25, 1.35)
        got, _ = loopmeas.reg(w)
        assert got["vddp_min"] == pytest.approx(1.25, abs=1e-9)


def test_supervisor_counts_clear_where_run_is_low_and_skip_the_supply_ramp():
    t = np.arange(0, 1e-6, 0.1e-9)
    ck1 = square(t, 20e-9, 0, 9.55e-9)
    # a power-up state: RUN and SKW high at the 40 ns edge, then RUN low until 300 ns; from there
    # the first SKIP at the 500 ns edge and one every edge from 600 ns
    run = np.where(((t > 30e-9) & (t < 45e-9)) | (t > 285e-9), VDD, 0.0)
    skw = np.where(((t > 30e-9) & (t < 45e-9)) | ((t > 485e-9) & (t < 505e-9)) | (t > 585e-9), VDD, 0.0)
    first, longest = loopmeas.supervisor_counts(t, ck1, run, skw, VDD)
    assert (first, longest) == (10, 4)
    # the supply ramping to 300 ns: the edge of 40 ns is not counted at all
    ramp = np.minimum(t / 300e-9, 1.0) * VDD
    assert loopmeas.supervisor_counts(t, ck1, run, skw, VDD, ramp) == (10, 4)
    ovr = np.where((t > 30e-9) & (t < 45e-9), VDD, 0.0)
    assert loopmeas.ovr_count(t, ck1, ovr, VDD, run) == 1
    assert loopmeas.ovr_count(t, ck1, ovr, VDD, run, ramp) == 0
