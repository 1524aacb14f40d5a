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
