"""Known-answer cases of docs/plots.py's readers (run folders, figures, the model's CSV)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import plots  # noqa: E402


def make_run(spec, bench, folder, text):
    d = spec / bench / folder
    d.mkdir(parents=True)
    (d / "post.log").write_text(text)
    return d


def test_curve_reads_every_load_in_order_and_the_first_spec_wins(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    make_run(a, "open", "tt_iload_5e-05", "vout = 8.05\nvout_drift_mv_us = 0.3\n")
    make_run(a, "open", "tt_iload_0", "vout = 8.5\n")
    make_run(b, "open", "tt_iload_5e-05", "vout = 1.0\n")      # shadowed by a's run
    make_run(b, "open", "tt_iload_7.5e-05", "vout = 7.8\n")
    make_run(b, "open", "ss_cold_iload_0", "vout = 7.6\n")     # another corner, not read
    assert plots.curve([a, b], "open", "tt", "vout") == [(0.0, 8.5), (50.0, 8.05), (75.0, 7.8)]
    assert plots.curve([b, a], "open", "tt", "vout")[1] == (50.0, 1.0)


def test_run_dir_by_load_or_corner_and_missing_ones_fail(tmp_path):
    d = make_run(tmp_path, "step", "tt", "vout_min = 4.9\n")
    e = make_run(tmp_path, "step", "ff_hot_iload_5e-05", "vout_min = 4.95\n")
    assert plots.run_dir([tmp_path], "step", "tt") == d
    assert plots.run_dir([tmp_path], "step", "ff_hot") == e       # made with --at iload=X
    with pytest.raises(plots.PlotError):
        plots.run_dir([tmp_path], "step", "ss_cold")
    with pytest.raises(plots.PlotError):
        plots.run_dir([tmp_path], "step", "ff_hot", 1e-5)
    with pytest.raises(plots.PlotError):
        plots.curve([tmp_path], "reg", "tt", "vout_mean")


def test_figure_takes_the_last_and_fails_when_missing(tmp_path):
    d = make_run(tmp_path, "reg", "tt_iload_0", "vout_mean = 5.1\nnote: x\nvout_mean = 5.0066\n")
    assert plots.figure(d, "vout_mean") == 5.0066
    with pytest.raises(plots.PlotError):
        plots.figure(d, "ripple_pp")
    (d / "post.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.figure(d, "vout_mean")


def test_model_csv_read_sorted_and_garbled_ones_fail():
    m = plots.model_points("corner,iload_ua,vout_v\ntt,50,8.0\ntt,0,8.5\nff_hot,50,8.8\n")
    assert m == {"tt": [(0.0, 8.5), (50.0, 8.0)], "ff_hot": [(50.0, 8.8)]}
    with pytest.raises(plots.PlotError):
        plots.model_points("corner,iload,vout\ntt,50,8.0\n")
    with pytest.raises(plots.PlotError):
        plots.model_points("corner,iload_ua,vout_v\ntt,fifty,8.0\n")
    with pytest.raises(plots.PlotError):
        plots.model_points("corner,iload_ua,vout_v\n")


def test_curve_falls_back_to_a_longer_run_only_where_the_figure_is_missing(tmp_path):
    make_run(tmp_path, "reg", "ff_hot_iload_1e-05", "cycles = 1\nnote: 1 whole limit cycle(s)\n")
    make_run(tmp_path, "reg", "ff_hot_iload_5e-05", "cycles = 7\nvout_mean = 5.0075\n")
    make_run(tmp_path, "reg_sweep", "ff_hot_iload_1e-05", "cycles = 3\nvout_mean = 5.03\n")
    make_run(tmp_path, "reg_sweep", "ff_hot_iload_5e-05", "cycles = 20\nvout_mean = 9.9\n")
    got = plots.curve([tmp_path], ["reg", "reg_sweep"], "ff_hot", "vout_mean")
    assert got == [(10.0, 5.03), (50.0, 5.0075)]
    with pytest.raises(plots.PlotError):
        plots.curve([tmp_path], ["reg"], "ff_hot", "vout_mean")
