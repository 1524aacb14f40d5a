"""Known-answer cases of docs/budget.py, which types the error budget of the untrimmed output."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import budget  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cfg(offsets=None):
    """A two-corner budget: k = 0.25, VREF = 1.2 V, window 4.85 to 5.15 V."""
    offsets = offsets or {"a": (4.0, 3.0), "b": (-2.0, 1.0)}
    return {
        "k": 0.25, "vref": 1.2, "window": [4.85, 5.15], "corners": ["a", "b"],
        "offset": {c: {"systematic_mv": s, "sigma_mv": g} for c, (s, g) in offsets.items()},
        "noise": {"a": {"sigma_uv": 0.0}, "b": {"sigma_uv": 400.0}},
        "ratio": {"a": {"sigma_pct": 0.0}, "b": {"sigma_pct": 0.1}},
        "mean": [],
    }


def test_mean_sigma_known_answer_and_too_few():
    m, s = budget.mean_sigma([1, 2, 3, 4])
    assert m == pytest.approx(2.5)
    assert s == pytest.approx(math.sqrt(5 / 3))        # n - 1, not n
    with pytest.raises(budget.BudgetError):
        budget.mean_sigma([1.0])


def test_figure_of_takes_the_last_and_fails_when_missing_or_garbled():
    log = "offset_mv = 1.5\nnoise\noffset_mv = -2.25\n"
    assert budget.figure_of(log, "offset_mv") == -2.25
    with pytest.raises(budget.BudgetError):
        budget.figure_of(log, "t_dec_ns")
    with pytest.raises(budget.BudgetError):
        budget.figure_of("offset_mv = abc\n", "offset_mv")


def test_samples_reads_every_run_and_fails_on_a_broken_one(tmp_path):
    for i, v in enumerate([1.0, 3.0], 1):
        d = tmp_path / f"tt_sample_{i}"
        d.mkdir()
        (d / "run.log").write_text(f"x = 9\noffset_mv = {v}\n")
    n, m, s = budget.samples(tmp_path, "offset_mv")
    assert (n, m) == (2, 2.0) and s == pytest.approx(math.sqrt(2))
    bad = tmp_path / "tt_sample_3"
    bad.mkdir()
    (bad / "run.log").write_text("Error: simulation aborted\n")
    with pytest.raises(budget.BudgetError):
        budget.samples(tmp_path, "offset_mv")
    with pytest.raises(budget.BudgetError):
        budget.samples(tmp_path / "none", "offset_mv")


def test_trip_point_shift_and_three_sigma_known_answer():
    lines, total = budget.budget(cfg(), [{"corner": "a", "iload_ua": 0, "vout_mean_v": 5.0}])
    r = lines[0]
    assert r["trip"] == pytest.approx(1.204 / 0.25)      # a positive offset raises the trip point
    assert r["shift"] == pytest.approx(5.0 - 4.816)
    assert r["three_sigma"] == pytest.approx(3 * 0.003 / 0.25)   # 36 mV: offset alone at corner a
    assert total["low"] == pytest.approx(5.0 - 0.036)
    assert total["high"] == pytest.approx(5.0 + 0.036)
    assert total["met"]


def test_sigma_terms_add_in_quadrature():
    os_v, nz_v, rt_v, s = budget.sigma_out(cfg(), "b", 5.0)
    assert os_v == pytest.approx(0.004) and nz_v == pytest.approx(0.0016)
    assert rt_v == pytest.approx(0.005)
    assert s == pytest.approx(math.sqrt(0.004 ** 2 + 0.0016 ** 2 + 0.005 ** 2))


@pytest.mark.parametrize("order", [0, 1])
def test_total_picks_the_worst_low_and_high_in_either_order(order):
    means = [{"corner": "a", "iload_ua": 50, "vout_mean_v": 4.90},
             {"corner": "b", "iload_ua": 0, "vout_mean_v": 5.10}]
    if order:
        means.reverse()
    lines, total = budget.budget(cfg(), means)
    assert total["low_at"] == ("a", 50) and total["low"] == pytest.approx(4.90 - 0.036)
    sb = 3 * math.sqrt(0.004 ** 2 + 0.0016 ** 2 + (0.001 * 5.10) ** 2)
    assert total["high_at"] == ("b", 0) and total["high"] == pytest.approx(5.10 + sb)
    assert total["margin_low"] == pytest.approx(4.864 - 4.85)
    assert not total["met"] or total["high"] <= 5.15


def test_outside_the_window_is_not_met():
    lines, total = budget.budget(cfg(), [{"corner": "a", "iload_ua": 0, "vout_mean_v": 5.13}])
    assert not total["met"] and total["margin_high"] < 0


def test_model_means_beside_and_missing_ones():
    model = budget.model_means("corner,iload_ua,vout_mean_v\na,0,4.95\n")
    lines, _ = budget.budget(cfg(), [{"corner": "a", "iload_ua": 0, "vout_mean_v": 5.0},
                                     {"corner": "b", "iload_ua": 0, "vout_mean_v": 5.0}], model)
    assert lines[0]["model_shift"] == pytest.approx(4.95 - 4.816)
    assert lines[1]["model_mean"] is None
    with pytest.raises(budget.BudgetError):
        budget.model_means("corner,iload,vout\na,0,4.95\n")
    with pytest.raises(budget.BudgetError):
        budget.model_means("corner,iload_ua,vout_mean_v\na,zero,4.95\n")


def test_means_from_values_takes_regulate_without_samples():
    text = ("row,where,value,unit,netlist\n"
            "regulate,tt iload=5e-05,4.97,V,schematic\n"
            "regulate,ss_cold iload=0,4.97,V,schematic\n"
            "vout_mismatch,tt iload=0 sample 2,4.9,V,schematic\n"
            "regulate_tt,tt iload=0,5.0,V,schematic\n")
    got = budget.means_from_values(text)
    assert [(g["corner"], g["iload_ua"]) for g in got] == [("tt", 50.0), ("ss_cold", 0.0)]
    with pytest.raises(budget.BudgetError):
        budget.means_from_values("a,b\n1,2\n")
    with pytest.raises(budget.BudgetError):
        budget.means_from_values("row,where,value\nregulate,tt at 50 uA,4.9\n")


def test_inputs_without_a_corner_or_a_key_fail():
    good = (CASES / "budget_inputs.toml").read_text()
    assert budget.load_inputs(good)["k"] == pytest.approx(8 / 33, rel=1e-4)
    with pytest.raises(budget.BudgetError):
        budget.load_inputs(good.replace("[noise.b]", "[noise.c]"))
    with pytest.raises(budget.BudgetError):
        budget.load_inputs(good.replace("vref = 1.2", ""))


def test_the_committed_inputs_read_and_give_a_total():
    c = budget.load_inputs(budget.INPUTS.read_text())
    lines, total = budget.budget(c, c["mean"])
    assert len(lines) == len(c["mean"]) and total["low"] < total["high"]


def test_mismatch_samples_against_the_prediction_known_answer():
    text = ("row,where,value,unit,netlist\n"
            "vout_mismatch,a iload=0 sample 1,5.03,V,x\n"
            "vout_mismatch,a iload=0 sample 2,4.97,V,x\n"
            "regulate,a iload=0,5.0,V,x\n")
    samples = budget.mismatch_samples(text)
    assert samples == {("a", 0.0): [5.03, 4.97]}
    lines, alls = budget.mismatch_check(cfg(), [{"corner": "a", "iload_ua": 0, "vout_mean_v": 5.0}], samples)
    assert lines[0]["rms"] == pytest.approx(0.03)
    assert lines[0]["pred"] == pytest.approx(0.012)           # offset 3 mV / 0.25, no ratio at a
    assert (lines[0]["low"], lines[0]["high"]) == (4.97, 5.03)
    assert alls["n"] == 2 and alls["rms"] == pytest.approx(0.03)


def test_mismatch_without_a_mean_or_samples_fails():
    samples = budget.mismatch_samples("row,where,value\nvout_mismatch,b iload=5e-05 sample 1,4.9\n")
    with pytest.raises(budget.BudgetError):
        budget.mismatch_check(cfg(), [{"corner": "a", "iload_ua": 50, "vout_mean_v": 5.0}], samples)
    with pytest.raises(budget.BudgetError):
        budget.mismatch_check(cfg(), [], {})
    with pytest.raises(budget.BudgetError):
        budget.mismatch_samples("row,where,value\nvout_mismatch,b iload=5e-05,4.9\n")


def test_sample_total_uses_the_samples_rms_and_the_noise():
    lines, _ = budget.budget(cfg(), [{"corner": "a", "iload_ua": 0, "vout_mean_v": 4.9},
                                     {"corner": "b", "iload_ua": 0, "vout_mean_v": 5.1}])
    t = budget.sample_total(cfg(), lines, 0.02)
    assert t["low"] == pytest.approx(4.9 - 0.06)                          # no noise at a
    assert t["high"] == pytest.approx(5.1 + 3 * math.hypot(0.02, 0.0016))  # 400 uV / 0.25 at b
