"""The loop benches' harness (benches/loop_dut.inc) wires the blocks as the top cell does.

Its subcircuit must hold every instance line of cells/pump5v.spice but the overload supervisor's,
unchanged, so the loop benches simulate the top cell's wiring; and the supervisor must be the only
instance left out.
"""
from pathlib import Path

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
