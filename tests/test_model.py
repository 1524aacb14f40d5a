"""Known-answer tests of the model bench's measurement and parsing (benches/model.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- parse_figures

def test_parse_figures_reads_each_name():
    text = "junk line\nalpha_x = 0.99\n  t_ps =  -12.5e2 \nother = 3\n"
    got = model.parse_figures(text, ["alpha_x", "t_ps"])
    assert got == {"alpha_x": 0.99, "t_ps": -1250.0}


def test_parse_figures_missing_name_fails():
    with pytest.raises(BenchError, match="t_ps"):
        model.parse_figures("alpha_x = 0.99\n", ["alpha_x", "t_ps"])


def test_parse_figures_garbled_or_nan_fails():
    with pytest.raises(BenchError):
        model.parse_figures("t_ps = 1.2.3\n", ["t_ps"])
    with pytest.raises(BenchError):
        model.parse_figures("t_ps = nan\n", ["t_ps"])


# ---- square_law

def test_square_law_known_answer():
    beta, vth, vds = 2e-3, 0.7, 0.05
    i = lambda g: beta * (g - vth - vds / 2) * vds  # noqa: E731
    b, v = model.square_law(1.5, i(1.5), 2.0, i(2.0), vds)
    assert b == pytest.approx(beta, rel=1e-9)
    assert v == pytest.approx(vth, abs=1e-9)


def test_square_law_rejects_swapped_or_dead_points():
    with pytest.raises(BenchError):
        model.square_law(2.0, 1e-4, 1.5, 5e-5, 0.05)     # gate drives swapped
    with pytest.raises(BenchError):
        model.square_law(1.5, 1e-4, 2.0, 5e-5, 0.05)     # current falls with drive
    with pytest.raises(BenchError):
        model.square_law(1.5, 0.0, 2.0, 5e-5, 0.05)      # an off switch


# ---- fit_decision

def test_fit_decision_known_answer_either_order():
    t0, tau = 480.0, 40.0
    vin = [0.002, 0.005, 0.05]
    t = [t0 + tau * math.log(0.01 / x) for x in vin]
    for order in ([0, 1, 2], [2, 0, 1]):
        a, b = model.fit_decision([vin[i] for i in order], [t[i] for i in order])
        assert a == pytest.approx(t0, abs=1e-6)
        assert b == pytest.approx(tau, abs=1e-6)


def test_fit_decision_sign_of_input_does_not_matter():
    a, b = model.fit_decision([-0.002, 0.05], [540.0, 420.0])
    assert b > 0


def test_fit_decision_rejects_a_delay_falling_towards_the_tie():
    with pytest.raises(BenchError):
        model.fit_decision([0.002, 0.05], [420.0, 540.0])
    with pytest.raises(BenchError):
        model.fit_decision([0.002], [420.0])


# ---- the model's trace, releases and regulated means

def sawtooth_trace(path, n_cycles=6, period_ns=500.0, lo=4.9, hi=5.1, lead_ns=300.0):
    """A regulating trace: HOLD low for 20 ns at the start of each cycle, VOUT rising from lo to hi
    in 40 ns, then falling linearly back to lo; before lead_ns VOUT sits at 3 V (start-up)."""
    t = np.arange(0.0, lead_ns + n_cycles * period_ns, 1.0)
    ph = np.mod(t - lead_ns, period_ns)
    v = np.where(ph < 40, lo + (hi - lo) * ph / 40, hi - (hi - lo) * (ph - 40) / (period_ns - 40))
    v = np.where(t < lead_ns, 3.0, v)
    hold = np.where((t >= lead_ns) & (ph < 20), 0, 1)
    with open(path, "w") as f:
        f.write("t_ns vout vfb hold dis skip ready en iload\n")
        for ti, vi, hi_ in zip(t, v, hold):
            f.write(f"{ti:.3f} {vi:.6f} {vi * 8 / 33:.6f} {hi_} 0 {hi_} 0 1 5e-05\n")


def test_regulated_mean_ripple_and_cycles(tmp_path):
    p = tmp_path / "saw.trc"
    sawtooth_trace(p)
    w = model.read_trace(p)
    mean, ripple, cycles = model.regulated(w, 0.0)
    assert mean == pytest.approx(5.0, abs=1e-3)         # symmetric sawtooth
    assert ripple == pytest.approx(0.2, abs=1e-3)
    assert cycles == 5                                  # releases at 320, 820, ..., 2820 ns
    # the start-up at 3 V before the first release is not in the mean
    assert w["vout"].min() == pytest.approx(3.0)


def test_regulated_counts_from_t0(tmp_path):
    p = tmp_path / "saw.trc"
    sawtooth_trace(p)
    w = model.read_trace(p)
    _, _, cycles = model.regulated(w, 1.0e-6)           # releases from 1.32 us: 1.32 ... 2.82
    assert cycles == 3


def test_regulated_needs_whole_cycles(tmp_path):
    p = tmp_path / "saw.trc"
    sawtooth_trace(p, n_cycles=2)
    with pytest.raises(BenchError, match="whole limit cycles"):
        model.regulated(model.read_trace(p), 0.0)


def test_releases_are_falls_of_hold():
    t = np.arange(10) * 1e-9
    hold = np.array([1, 1, 0, 0, 1, 1, 0, 1, 1, 1])
    assert model.releases(t, hold, 0.0) == pytest.approx([2e-9, 6e-9])
    assert model.releases(t, 1 - hold, 0.0) == pytest.approx([4e-9, 7e-9])


def test_read_trace_garbled_or_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_trace(tmp_path / "none.trc")
    p = tmp_path / "bad.trc"
    p.write_text("t_ns vout\n1 2\n")
    with pytest.raises(BenchError):
        model.read_trace(p)
    p.write_text((CASES / "model_trace_garbled.trc").read_text())
    with pytest.raises(BenchError):
        model.read_trace(p)


# ---- the figure of the row, and the design equation

def test_open_error_pct_both_orders():
    assert model.open_error_pct(8.2, 8.0) == pytest.approx(2.5)
    assert model.open_error_pct(7.8, 8.0) == pytest.approx(2.5)
    assert model.open_error_pct(8.0, 8.2) == pytest.approx(0.2 / 8.2 * 100)
    with pytest.raises(BenchError):
        model.open_error_pct(8.0, 0.0)


def test_design_equation_known_answer():
    # no divider current (r_div huge): VDD + N (alpha Vclk - I / (2 f C))
    v = model.design_equation(1.8, 0.99, 1.8, 4.64e-12, 50e-6, 1e18)
    assert v == pytest.approx(1.8 + 4 * (0.99 * 1.8 - 50e-6 / (2 * 50e6 * 4.64e-12)), rel=1e-9)
    # the divider's current lowers it, and it satisfies its own equation
    vd = model.design_equation(1.8, 0.99, 1.8, 4.64e-12, 50e-6, 0.8e6)
    assert vd < v
    rs = 1 / (2 * 50e6 * 4.64e-12)
    assert vd == pytest.approx(1.8 + 4 * (0.99 * 1.8 - (50e-6 + vd / 0.8e6) * rs), rel=1e-9)


def cap_figures(c_node, cp, cab, c_par=0.2e-12, c_ref=1e-12):
    """The cap run's figures for a node of whole capacitance c_node (cp to its plate, cab to the
    other node): alpha = C cp / (C^2 - cab^2), cross = cab / C, and the two charge steps."""
    fig = {f"alpha_xs{k}_{s}": c_node * cp / (c_node ** 2 - cab ** 2) for k in range(1, 5) for s in "ab"}
    fig.update({f"cross_xs{k}": cab / c_node for k in range(1, 5)})
    fig["dv_on"] = model.CAP_Q / (c_node + c_par + c_ref)
    fig["dv_b4"] = fig["dv_on"]
    fig["dv_off"] = model.CAP_Q / (c_par + c_ref)
    return fig


def test_cap_params_known_answer():
    c_node, cp, cab = 4.6e-12, 4.55e-12, 0.02e-12
    alpha, c, cp_, cs_, cab_ = model.cap_params(cap_figures(c_node, cp, cab))
    assert alpha == pytest.approx(c_node * cp / (c_node ** 2 - cab ** 2))
    assert c == pytest.approx(c_node, rel=1e-9)
    assert cp_ == pytest.approx(cp, rel=1e-9)
    assert cab_ == pytest.approx(cab, rel=1e-9)
    assert cs_ == pytest.approx(c_node - cp - cab, rel=1e-6)
    # no coupling: cp = alpha C, cs the rest
    alpha, c, cp_, cs_, cab_ = model.cap_params(cap_figures(c_node, cp, 0.0))
    assert cab_ == 0.0 and cp_ == pytest.approx(cp, rel=1e-9)


def test_cap_params_rejects_a_node_that_did_not_follow():
    fig = cap_figures(4.6e-12, 4.55e-12, 0.02e-12)
    fig.update(dv_on=0.04, dv_b4=0.001, dv_off=0.2)
    with pytest.raises(BenchError, match="MP2"):
        model.cap_params(fig)
    fig.update(dv_b4=0.04, dv_off=0.02)                 # steps swapped
    with pytest.raises(BenchError):
        model.cap_params(fig)
    fig = cap_figures(4.6e-12, 4.55e-12, 0.02e-12)
    fig["cross_xs2"] = -0.01                            # b moved against a
    with pytest.raises(BenchError):
        model.cap_params(fig)


def test_write_stim_rejects_time_going_back(tmp_path):
    with pytest.raises(BenchError):
        model.write_stim(tmp_path / "s.stim", [(10, 1.8, 0, 0, 1, 0, 0), (5, 1.8, 0, 0, 1, 0, 0)])
    model.write_stim(tmp_path / "s.stim", [(0, 1.8, 5e-5, 0, 0, 0, 1)])
    lines = (tmp_path / "s.stim").read_text().splitlines()
    assert lines[1].split() == ["0.0000", "1.8", "5.000000e-05", "0", "0", "0", "1"]


def test_cell_sizes_reads_the_switches():
    s = model.cell_sizes()
    assert s["XMN1"]["W"] == 14 and s["XMN1"]["L"] == 0.5
    assert s["XMP1"]["W"] == 30
    assert s["XMDIS"]["W"] == 20


# ---- the model's over-voltage stop (model/pump5v.sv), one Verilator build for all its runs

@pytest.fixture(scope="module")
def model_exe(tmp_path_factory):
    import os
    import subprocess
    work = tmp_path_factory.mktemp("model")
    cmd = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "-CFLAGS", "-O1",
           "--top-module", "pump5v_tb", "-Mdir", str(work / "obj"),
           str(ROOT / "model" / "pump5v_tb.sv"), str(ROOT / "model" / "pump5v.sv")]
    cmd += sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    r = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, OBJCACHE=""))
    assert r.returncode == 0, r.stderr[-2000:]
    return work, work / "obj" / "Vpump5v_tb"


def run_model(model_exe, name, rows, t_end_ns, args=()):
    import subprocess
    work, exe = model_exe
    model.write_stim(work / f"{name}.stim", rows)
    r = subprocess.run([str(exe), f"+stim={work / name}.stim", f"+trace={work / name}.trc",
                        f"+t_end_ns={t_end_ns}", "+amp=1"] + list(args), capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return model.read_trace(work / f"{name}.trc")


OPEN_DIVIDER = [(0, 1.8, 0, 0, 0, 1, 0), (100, 1.8, 0, 0, 1, 1, 0)]
# four packets of about 60 mV past the trip point at most (benches/logic/logic_tb.sv, OVERSHOOT)
OVERSHOOT = 0.25


def test_ovp_holds_an_open_divider_at_its_trip_point(model_exe):
    w = run_model(model_exe, "ovp_default", OPEN_DIVIDER, 4000)
    assert 5.6 <= w["vout"].max() <= 5.6 + OVERSHOOT
    w = run_model(model_exe, "ovp_low", OPEN_DIVIDER, 4000, ["+v_ov=5.3", "+t_cko=2000"])
    assert 5.3 <= w["vout"].max() <= 5.3 + OVERSHOOT


def test_ckc_held_low_leaves_only_the_ovp(model_exe):
    rows = [(0, 1.8, 5e-5, 0, 0, 0, 0), (100, 1.8, 5e-5, 0, 1, 0, 0)]
    w = run_model(model_exe, "regulating", rows, 4000)
    late = w["time"] > 3e-6
    assert w["vout"][late].max() < 5.3 and w["skip"][late].max() == 1
    w = run_model(model_exe, "ckc_low", rows, 4000, ["+ckc_low_ns=2000"])
    assert w["skip"][late].max() == 0
    assert 5.6 <= w["vout"].max() <= 5.6 + OVERSHOOT
