"""Known-answer cases of docs/datasheet.py, which types the datasheet's figures and pending list."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import datasheet  # noqa: E402

HEAD = "row,where,value,unit,netlist\n"


def test_places_are_read_or_refused():
    assert datasheet.parse_where("tt iload=5e-05") == ("tt", 5e-5, None, None)
    assert datasheet.parse_where("ss_cold iload=0 sample 2") == ("ss_cold", 0.0, 2, None)
    assert datasheet.parse_where("tt, sigma of 30 samples") == ("tt", None, None, "sigma of 30 samples")
    assert datasheet.parse_where("ff_hot") == ("ff_hot", None, None, None)
    with pytest.raises(datasheet.SheetError):
        datasheet.parse_where("tt at 50 uA")


def test_garbled_values_fail():
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values("a,b\n1,2\n")
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(HEAD + "regulate,tt iload=0,five,V,schematic\n")


@pytest.mark.parametrize("order", [0, 1])
def test_least_typical_greatest_over_corners_in_either_order(order):
    lines = ["regulate,ss_cold iload=5e-05,4.9444,V,x", "regulate,tt iload=5e-05,4.9741,V,x",
             "regulate,ff_hot iload=5e-05,5.0075,V,x", "regulate,ff_hot iload=0,5.0432,V,x"]
    if order:
        lines.reverse()
    s = datasheet.summarise(datasheet.read_values(HEAD + "\n".join(lines) + "\n"))
    a = s[("regulate", 5e-5)]
    assert (a["min"], a["min_at"]) == (4.9444, "ss_cold")
    assert (a["max"], a["max_at"]) == (5.0075, "ff_hot")
    assert a["typ"] == 4.9741 and a["n"] == 3
    b = s[("regulate", 0.0)]
    assert b["typ"] is None and b["min"] == b["max"] == 5.0432    # no tt figure: no typical


def test_samples_give_least_mean_greatest():
    text = HEAD + "".join(f"vout_mismatch,tt iload=0 sample {i},{v},V,x\n" for i, v in enumerate([5.0, 4.9, 5.2], 1))
    a = datasheet.summarise(datasheet.read_values(text))[("vout_mismatch", 0.0)]
    assert a["sampled"] and a["typ"] == pytest.approx(5.0333333)
    assert (a["min"], a["min_at"]) == (4.9, "tt sample 2") and a["max"] == 5.2


def test_block_lists_every_row_and_refuses_unknown_ones():
    rows = datasheet.spec_rows()
    names = [r["name"] for r in rows]
    assert "regulate" in names and "core_open" in names
    s = datasheet.summarise(datasheet.read_values(HEAD + "regulate,tt iload=5e-05,4.97,V,x\n"))
    block = datasheet.figures_block("a test", rows, s)
    assert "| Regulated output, mean, 0 and 50 uA, every corner | 50 uA |" in block
    assert "| model | model: not in this run |" in block and "start: not in this run" in block
    assert "| Output ripple, peak to peak, at 50 uA, typical corner (stretch) |" in block
    bad = datasheet.summarise(datasheet.read_values(HEAD + "nokit_row,tt,1,V,x\n"))
    with pytest.raises(datasheet.SheetError):
        datasheet.figures_block("a test", rows, bad)


def test_limits_read_both_ways():
    assert datasheet.limit_text({"min": 4.85, "max": 5.15}) == "4.85 to 5.15"
    assert datasheet.limit_text({"min": 5.6, "max": None}) == ">= 5.6"
    assert datasheet.limit_text({"min": None, "max": 0.2}) == "<= 0.2"


def test_pending_block_keeps_each_line_and_fails_on_a_bare_key():
    text = "# comment\npump5v:spec:model_open   not built: the model\nready   READY | hiccup\n"
    block = datasheet.pending_block(text, "as committed today")
    assert "| pump5v:spec:model_open | not built: the model |" in block
    assert "| ready | READY / hiccup |" in block
    with pytest.raises(datasheet.SheetError):
        datasheet.pending_block("ready\n", "x")
    with pytest.raises(datasheet.SheetError):
        datasheet.pending_block("# only a comment\n", "x")


def test_missing_markers_fail():
    with pytest.raises(datasheet.SheetError):
        datasheet.replace_block("no markers here", datasheet.FIG_BEGIN, datasheet.FIG_END, "x")


def test_a_sweep_keeps_only_the_rows_loads_and_corners():
    row = {"corners": ["ss_cold"], "iloads": [5e-5]}
    assert datasheet.keeps(row, "ss_cold", 5e-5)
    assert not datasheet.keeps(row, "tt", 5e-5)
    assert not datasheet.keeps(row, "ss_cold", 1e-5)
    free = {"corners": None, "iloads": None}
    assert datasheet.keeps(free, "ff_hot", 2.5e-5) and datasheet.keeps(free, "tt", None)
    assert datasheet.iloads({"iload": [0, 5e-5]}) == [0.0, 5e-5]
    assert datasheet.iloads({"iload": 5e-5}) == [5e-5] and datasheet.iloads({}) is None


def test_equal_figures_over_the_corners_name_no_single_corner():
    rows = datasheet.spec_rows()
    text = HEAD + "step_back,tt,0,us,x\nstep_back,ss_cold,0,us,x\nstep_back,ff_hot,0,us,x\n"
    block = datasheet.figures_block("a test", rows, datasheet.summarise(datasheet.read_values(text)))
    assert "| 0 (all) | 0 | 0 (all) | us |" in block


def test_a_place_given_twice_counts_once_and_the_first_wins():
    a = datasheet.read_values(HEAD + "regulate,tt iload=0,5.0066,V,x\n")
    b = datasheet.read_values(HEAD + "regulate,tt iload=0,4.9,V,x\nregulate,ss_cold iload=0,4.97,V,x\n")
    got = datasheet.first_of_each(a + b)
    assert [(g[1], g[5]) for g in got] == [("tt", 5.0066), ("ss_cold", 4.97)]


def test_a_sampled_row_names_every_corner_of_its_samples():
    rows = datasheet.spec_rows()
    text = HEAD + "vout_mismatch,tt iload=0 sample 1,5.0,V,x\nvout_mismatch,ff_hot iload=0 sample 1,5.06,V,x\n"
    block = datasheet.figures_block("a test", rows, datasheet.summarise(datasheet.read_values(text)))
    assert "| reg, tt ff_hot, 2 samples in all |" in block
