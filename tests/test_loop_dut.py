"""The loop benches' harness (benches/loop_dut.inc) wires the blocks as the top cell does.

Its subcircuit must hold every instance line of cells/pump5v.spice but the overload supervisor's,
unchanged, so the loop benches simulate the top cell's wiring; and the supervisor must be the only
instance left out. The two benches that break the main sense path (ovp_open, ovp_clock) hold the
same wiring with one line changed.
"""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def instances(text, subckt):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            lines.append(" ".join(words))
    return lines


def test_harness_holds_the_top_cells_wiring_but_the_supervisor():
    top = instances((ROOT / "cells" / "pump5v.spice").read_text(), "pump5v")
    dut = instances((ROOT / "benches" / "loop_dut.inc").read_text(), "pump5v_loop")
    assert top and dut
    sup = [l for l in top if l.endswith(" pump5v_sup")]
    assert len(sup) == 1
    assert dut == [l for l in top if l not in sup]


def test_instances_reads_only_the_named_subcircuit():
    text = ".subckt a X\nX1 n b\n.ends\n.subckt b Y\n* Xc not an instance\nX2 m c\n.ends\n"
    assert instances(text, "a") == ["X1 n b"]
    assert instances(text, "b") == ["X2 m c"]
    assert instances(text, "nokit") == []


@pytest.mark.parametrize("deck, subckt, cut, wired", [
    ("ovp_open.sp", "pump5v_loop_open", "Xdiv VOUT VFB VSS pump5v_div", "Xdiv DTOP VFB VSS pump5v_div"),
    ("ovp_clock.sp", "pump5v_loop_ckc", "Xcmp CKC VFB VREF SKIP VDD VSS pump5v_cmp",
     "Xcmp VSS VFB VREF SKIP VDD VSS pump5v_cmp"),
])
def test_broken_path_harnesses_differ_from_the_loop_by_one_line(deck, subckt, cut, wired):
    dut = instances((ROOT / "benches" / "loop_dut.inc").read_text(), "pump5v_loop")
    got = instances((ROOT / "benches" / deck).read_text(), subckt)
    assert cut in dut
    assert got == [wired if l == cut else l for l in dut]
