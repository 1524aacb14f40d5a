"""Known-answer cases of docs/results.py, which types the README's table of results."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import results  # noqa: E402


def test_deck_netlist_reads_the_drawn_blocks_from_the_deck():
    drawn = {"pump5v_core", "pump5v_cmp", "pump5v_div"}
    top = results.deck_netlist(".include $ROOT/cells/pump5v.spice\nXdut a b pump5v\n", drawn)
    assert top == "extracted core, comparator, divider; other blocks schematic"
    assert results.deck_netlist("Xcore vdd vout p1 p2 dis 0 pump5v_core\n", drawn) == "extracted core; other blocks schematic"
    assert results.deck_netlist("Xcmp ckc vfb vref skip vdd 0 pump5v_cmp\n", drawn) == "extracted comparator; other blocks schematic"
    assert results.deck_netlist("Xcmp ckc vfb vref skip vdd 0 pump5v_cmp\n", {"pump5v_core"}) == "schematic"
    assert results.deck_netlist("* pump5v_corex is no core\n", drawn) == "schematic"
    # a comment naming the harness is not an include of it
    assert results.deck_netlist("* as in benches/loop_dut.inc\nX1 a b pump5v_amp\n", drawn) == "schematic"
    assert results.deck_netlist(".include $ROOT/benches/loop_dut.inc\n", {"pump5v_core"}).startswith("extracted core;")


def test_every_row_of_the_configurations_has_a_netlist():
    nets = results.netlists()
    assert nets["Regulated output, mean, 0 and 50 uA, every corner"].startswith("extracted core, comparator, divider")
    assert nets["Comparator input offset, sigma, fixed-seed mismatch"] == "extracted comparator, divider; other blocks schematic"
    assert nets["Offset sigma of the drawn comparator, extracted, fixed-seed mismatch"] == "extracted comparator; other blocks schematic"
    assert nets["Model against transistors, open-loop output at 50 uA"].startswith("model, ")
    assert nets["Outputs unknown after reset, in Icarus"] == "RTL"


def test_garbled_table_fails():
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    assert results.rows(head + "| a | b | c | d | e | f | g | h |\n")[0]["Status"] == "h"
    with pytest.raises(SystemExit):
        results.rows(head + "| a | b | c |\n")
    with pytest.raises(SystemExit):
        results.rows("| Row | Limit |\n|---|---|\n| a | b |\n")


def test_floor_error_line_sets_the_model_beside_the_open_bench(tmp_path, monkeypatch):
    spec = tmp_path / "spec"
    monkeypatch.setattr(results, "TABLE", spec / "table.md")
    for corner, model, tr in (("tt", 6.5, 6.25), ("ss_cold", 5.5, 5.5), ("ff_hot", 6.0, 6.0)):
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "command.log").write_text(
            f"vout_model_floor = {model}\nvout_model_floor_drift_mv_us = {9 if corner == 'ss_cold' else 0}\n")
        (spec / "open" / f"{corner}_full_0.0_iload_5e-05").mkdir(parents=True)
        (spec / "open" / f"{corner}_full_0.0_iload_5e-05" / "post.log").write_text(
            f"vout = {tr}\nvout_drift_mv_us = 1\n")
    line = results.floor_error_line()
    assert "4.00 % at tt (model 6.500 V, transistors 6.250 V)" in line
    assert "0.00 % at ss_cold (model 5.500 V, transistors 5.500 V, a side drifting more than 5 mV/us)" in line
    (spec / "open" / "ff_hot_full_0.0_iload_5e-05" / "post.log").write_text("vout = 6\n")
    with pytest.raises(SystemExit):
        results.floor_error_line()
