"""Known-answer tests of the records' stimulus and measurement (model/records.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402


def test_random_load_levels_dwells_and_edges():
    pts = records.random_load(7, 10e-6, 60e-6)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert t[0] == 10e-6 and t[-1] == 60e-6
    assert np.all(np.diff(t) >= 0)
    assert np.all((v >= 0) & (v <= 50e-6))
    # moves are pairs (end of a dwell, 1 ns later at the new level); dwells within 0.1-2 us
    moves = t[1:-1].reshape(-1, 2)
    assert np.allclose(moves[:, 1] - moves[:, 0], 1e-9)
    starts = np.concatenate([[t[0]], moves[:, 1] - 1e-9])
    dwell = np.diff(starts)
    assert np.all(dwell >= 0.1e-6 - 1e-15) and np.all(dwell <= 2e-6 + 1e-15)
    # the same seed gives the same load; another seed another
    assert records.random_load(7, 10e-6, 60e-6) == pts
    assert records.random_load(8, 10e-6, 60e-6) != pts


def trace(t, **cols):
    w = {"time": np.asarray(t, dtype=float)}
    for k, c in cols.items():
        w[k] = np.asarray(c, dtype=float)
    return w


def test_stats_highest_lowest_mean():
    t = np.linspace(0, 1e-6, 1001)
    v = 5.0 + 0.1 * np.sin(2 * np.pi * t / 0.1e-6)
    hi, lo, mean = records.stats(trace(t, vout=v), 0.0, 1e-6)
    assert hi == pytest.approx(5.1, abs=1e-4)
    assert lo == pytest.approx(4.9, abs=1e-4)
    assert mean == pytest.approx(5.0, abs=1e-4)
    # a window that holds no samples fails
    with pytest.raises(records.RecordError):
        records.stats(trace(t, vout=v), 2e-6, 3e-6)


def test_first_at_or_above_and_edges():
    t = np.arange(10) * 1e-6
    v = np.array([0, 1, 2, 5, 4, 5, 6, 6, 6, 6], dtype=float)
    w = trace(t, vout=v)
    assert records.first_at_or_above(w, 4.85, 0.0) == pytest.approx(3e-6)
    assert records.first_at_or_above(w, 4.85, 4e-6) == pytest.approx(5e-6)
    assert records.first_at_or_above(w, 7.0, 0.0) is None
    x = [0, 1, 1, 0, 0, 1, 0, 0, 1, 1]
    assert records.edges(t, x, True) == pytest.approx([1e-6, 5e-6, 8e-6])
    assert records.edges(t, x, False) == pytest.approx([3e-6, 6e-6])


def test_hiccups_lengths_and_retry_intervals():
    # DIS high for 1024 periods from 20 us, and again 1536 periods later
    p = records.PERIOD
    t = np.arange(0, 120e-6, 10e-9)
    dis = np.zeros_like(t)
    for s in (20e-6, 20e-6 + 1536 * p):
        dis[(t >= s) & (t < s + 1024 * p)] = 1
    h, gaps = records.hiccups(trace(t, dis=dis), 10e-6, 110e-6)
    assert [round(x[1]) for x in h] == [1024, 1024]
    assert [round(g) for g in gaps] == [1536]
    assert h[0][0] == pytest.approx(20e-6)
    # none outside the window
    h, gaps = records.hiccups(trace(t, dis=dis), 0.0, 15e-6)
    assert h == [] and gaps == []


def test_pwl_lines_six_points_a_line():
    pts = [(i * 1e-6, i * 1e-6) for i in range(8)]
    lines = records.pwl_lines(pts)
    assert len(lines) == 2
    assert lines[0].split()[:2] == ["0", "0.000000e+00"]
    assert len(lines[0].split()) == 12 and len(lines[1].split()) == 4
