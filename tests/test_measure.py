"""Known-answer tests of the sizing tables' measurement code (sizing/measure.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square_law(vt=0.5, k=2e-4):
    vgs = np.linspace(0.8, 1.8, 401)
    return vgs, k * (vgs - vt) ** 2


def test_gm_over_id_square_law_known_answer():
    vgs, ids = square_law()
    got = measure.gm_over_id(vgs, ids)
    want = 2.0 / (vgs - 0.5)
    # interior points to 0.1 %: a factor of 2 (or a missing one) is far outside
    assert np.allclose(got[1:-1], want[1:-1], rtol=1e-3)
    assert not np.allclose(got[1:-1], want[1:-1] / 2, rtol=0.1)


def test_gm_over_id_pmos_sign_gives_positive_figure():
    vgs, ids = square_law()
    got = measure.gm_over_id(vgs, -ids)
    assert np.all(got > 0)
    assert got[200] == pytest.approx(2.0 / (vgs[200] - 0.5), rel=1e-3)


def test_gm_over_id_rejects_bad_sweeps():
    vgs, ids = square_law()
    with pytest.raises(MeasureError):
        measure.gm_over_id(vgs[::-1], ids[::-1])        # decreasing gate sweep
    bad = ids.copy()
    bad[10] = -bad[10]
    with pytest.raises(MeasureError):
        measure.gm_over_id(vgs, bad)                    # current changes sign
    with pytest.raises(MeasureError):
        measure.gm_over_id(vgs[:2], ids[:2])


def test_vth_constant_current_exponential_known_answer():
    # ID = I0 exp((Vgs - 0.6)/0.04): crosses 100 nA x W/L = 1 uA (W/L = 10) at Vgs = 0.6 exactly
    vgs = np.linspace(0.2, 1.0, 81)
    ids = 1e-6 * np.exp((vgs - 0.6) / 0.04)
    assert measure.vth_constant_current(vgs, ids, 5.0, 0.5) == pytest.approx(0.6, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.vth_constant_current(vgs, ids * 1e-9, 5.0, 0.5)   # never crosses


def test_transit_frequency():
    assert measure.transit_frequency(2 * np.pi * 1e-3, 1e-12) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        measure.transit_frequency(1e-3, 0.0)


def test_crossings_edges_known_answer():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 6), 1.0, 0.0) * 1.0
    v = np.convolve(v, np.ones(11) / 11, mode="same")
    r = measure.crossings(t, v, 0.5, "rise")
    f = measure.crossings(t, v, 0.5, "fall")
    assert r == pytest.approx([2.0], abs=0.02)
    assert f == pytest.approx([6.0], abs=0.02)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "up")


@pytest.mark.parametrize("vals", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_in_both_orders(vals):
    assert measure.worst(vals, "max") == 3.0
    assert measure.worst(vals, "min") == 1.0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "max")


def test_parse_rows_reads_and_fails_on_missing_or_garbled():
    text = "noise\nPT xq1 0.1 1e-6 2e-5 1e-7 1e-15\nPT xq1 0.2 2e-6 3e-5 1e-7 1e-15\n"
    got = measure.parse_rows(text, "PT", 5, labelled=True)
    assert got["xq1"].shape == (2, 5)
    assert got["xq1"][1, 1] == pytest.approx(2e-6)
    with pytest.raises(MeasureError):
        measure.parse_rows("ngspice crashed\n", "PT", 5, labelled=True)        # missing
    with pytest.raises(MeasureError):
        measure.parse_rows("PT xq1 0.1 1e-6 nan-ish 1e-7 1e-15\n", "PT", 5, labelled=True)
    with pytest.raises(MeasureError):
        measure.parse_rows("PT xq1 0.1 1e-6\n", "PT", 5, labelled=True)        # cut short
