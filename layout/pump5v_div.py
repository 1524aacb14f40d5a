"""Draws pump5v_div (cells/pump5v_div.spice) into build/layout/pump5v_div.gds.

Reads the kit-generated device cells of build/layout/pump5v_div_devices.gds
(layout/pump5v_div_devices.tcl), places them and wires them with gdstk. Floor plan:
  the resistor row (27 units, a dummy at each end), the six bottom units at slots 2, 7, 10, 14, 17
  and 22 of the 25, symmetric about the middle one; the speed-up pair right of the row, Cbot above
  Ctop, their top plates (VFB) joined on met4;
  the top string runs left to right through its 19 slots, turning at the unit heads, so VOUT
  enters at the bottom left and VFB leaves at the top right; the bottom string runs back right
  to left and ends on VSS at slot 2;
  joints on met2 tracks above and below the row (top string nearest the row, bottom string next,
  VOUT outermost at the bottom), met1 drops from the heads; substrate tap ring around the block.
Usage: python3 layout/pump5v_div.py [build/layout/pump5v_div_devices.gds] [build/layout/pump5v_div.gds]
"""
import sys
import gdstk

from drawing import LAYERS, Drawing, g

SRC = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump5v_div_devices.gds"
OUT = sys.argv[2] if len(sys.argv) > 2 else "build/layout/pump5v_div.gds"

drawing = Drawing(SRC, "pump5v_div_devices", ["row", "ct", "cb"], "pump5v_div")
L, DEV, lib, top = LAYERS, drawing.dev, drawing.lib, drawing.top
rect, box, label = drawing.rect, drawing.box, drawing.label
via1, via2, via3 = drawing.via1, drawing.via2, drawing.via3
tap_strip, tap_ring = drawing.tap_strip, drawing.tap_ring


def place(name, x, y):
    top.add(gdstk.Reference(DEV[name], (g(x), g(y))))


def bboxes(name, layer):
    return [p.bounding_box() for p in DEV[name].polygons if (p.layer, p.datatype) == L[layer]]


# ---- the resistor row, placed at the origin ----
place("row", 0.0, 0.0)
UX = sorted((b[0][0] + b[1][0]) / 2 for b in bboxes("row", "poly"))   # 27 unit centres
HEAD = max(b[1][1] for b in bboxes("row", "m1"))                      # head's outer edge, +-
ROW = DEV["row"].bounding_box()
assert len(UX) == 27

BOTTOM_SLOTS = [2, 7, 10, 14, 17, 22]     # symmetric about slot 12, the row's middle
TOP_SLOTS = [s for s in range(25) if s not in BOTTOM_SLOTS]


def ux(slot):  # slot 0..24 of the active units; the dummies are row units 0 and 26
    return UX[slot + 1]


# nets at each unit's ends, "t" the head at +y, "b" at -y
ends = {}   # net -> [(slot, side)]
nodes = ["VOUT"] + [f"T{i}" for i in range(18, 0, -1)] + ["VFB"]
for k, s in enumerate(TOP_SLOTS):
    first, second = ("b", "t") if k % 2 == 0 else ("t", "b")
    ends.setdefault(nodes[k], []).append((s, first))
    ends.setdefault(nodes[k + 1], []).append((s, second))
nodes = ["VFB"] + [f"B{i}" for i in range(5, 0, -1)] + ["VSS"]
for k, s in enumerate(sorted(BOTTOM_SLOTS, reverse=True)):
    first, second = ("t", "b") if k % 2 == 0 else ("b", "t")
    ends.setdefault(nodes[k], []).append((s, first))
    ends.setdefault(nodes[k + 1], []).append((s, second))

# ---- joints: met1 drops from the heads, met2 tracks ----
Y_TOP = {"T": HEAD + 2.0, "B": HEAD + 3.4}        # top string's joints nearest the row
Y_VOUT = -(HEAD + 4.8)
YR = HEAD + 7.4                                   # substrate ring's inner edge, +-
STUB = 0.3


def drop(slot_x, side, y):
    """met1 from a head to y, with a via to met2 there unless y is on the ring."""
    sgn = 1 if side == "t" else -1
    rect("m1", slot_x - STUB / 2, sgn * (HEAD - 1.0), slot_x + STUB / 2, y + sgn * 0.16)
    if abs(y) < YR:
        via1(slot_x, y)


used = {"t": [], "b": []}
for net, pins in ends.items():
    if net in ("VOUT", "VSS"):
        continue
    (s0, side), (s1, side1) = sorted(pins)
    assert side == side1, net
    sgn = 1 if side == "t" else -1
    y = sgn * Y_TOP["B" if net[0] == "B" or net == "VFB" else "T"]
    for lo, hi, yy in used[side]:                 # no two joints share a track span
        assert yy != y or hi < s0 or s1 < lo, (net, lo, hi)
    used[side].append((s0, s1, y))
    drop(ux(s0), side, y); drop(ux(s1), side, y)
    rect("m2", ux(s0), y - 0.15, ux(s1), y + 0.15)
    if net != "VFB":
        label("m2", net, (ux(s0) + ux(s1)) / 2, y)

# bottom string's end and the dummies' heads on the substrate ring (VSS)
(s, side), = ends["VSS"]
drop(ux(s), side, YR + 0.3 if side == "t" else -YR - 0.3)
for x in (UX[0], UX[-1]):
    drop(x, "t", YR + 0.3); drop(x, "b", -YR - 0.3)

# ---- speed-up pair right of the row ----
MX = ROW[1][0] + 3.2                              # the MIMs' left edge
CB, CT = DEV["cb"].bounding_box(), DEV["ct"].bounding_box()
xcb, ycb = MX - CB[0][0], HEAD + 1.0 - CB[1][1]
xct, yct = MX - CT[0][0], ycb + CB[0][1] - 2.5 - CT[1][1]
place("cb", xcb, ycb); place("ct", xct, yct)


def plate(name, xc, yc):
    """Top plate (the largest met4 of the cell) and the bottom plate (met3), placed."""
    m4 = max(bboxes(name, "m4"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    m3 = bboxes(name, "m3")[0]
    return ([[m4[0][0] + xc, m4[0][1] + yc], [m4[1][0] + xc, m4[1][1] + yc]],
            [[m3[0][0] + xc, m3[0][1] + yc], [m3[1][0] + xc, m3[1][1] + yc]])


tcb, bcb = plate("cb", xcb, ycb)
tct, bct = plate("ct", xct, yct)

# VFB: the joint's track runs on past the row, up to met4 and onto Cbot's top plate; Cbot's and
# Ctop's top plates joined by a met4 strap
yv = Y_TOP["B"]
xv = (ROW[1][0] + MX) / 2
rect("m2", ux(24), yv - 0.15, xv, yv + 0.15)
via2(xv, yv); via3(xv, yv); box("m3", xv, yv, 0.6, 0.6)     # met3's least area
xs = tcb[0][0] + 1.5
rect("m4", xv - 0.22, yv - 0.5, xs + 0.5, yv + 0.5)
rect("m4", xs - 0.5, tcb[1][1] - 0.5, xs + 0.5, yv + 0.5)
label("m2", "VFB", (ux(22) + ux(24)) / 2, yv)
xj = (tct[0][0] + tct[1][0]) / 2
rect("m4", xj - 1.0, tct[1][1] - 0.5, xj + 1.0, tcb[0][1] + 0.5)

# VOUT: the first top unit's lower head, the outermost track under the row, up into Ctop's bottom
# plate on met3
(s, side), = ends["VOUT"]
drop(ux(s), side, Y_VOUT)
xo = (bct[0][0] + bct[1][0]) / 2
rect("m2", ux(s), Y_VOUT - 0.2, xo + 0.2, Y_VOUT + 0.2)
via2(xo, Y_VOUT)
rect("m3", xo - 1.0, Y_VOUT - 0.2, xo + 1.0, bct[0][1] + 0.5)
label("m2", "VOUT", ux(s) + 2.0, Y_VOUT)

# ---- substrate ring; Cbot's bottom plate to it on the right ----
XL, XR = ROW[0][0] - 2.75, bcb[1][0] + 2.5
tap_ring(XL, -YR - 0.6, XR, YR + 0.6)
ym = (bcb[0][1] + bcb[1][1]) / 2
rect("m3", bcb[1][0] - 0.5, ym - 6.0, XR - 0.05, ym + 6.0)
for i in range(-5, 6):
    via2(XR - 0.3, ym + i); via1(XR - 0.3, ym + i)
label("m1", "VSS", XL + 0.3, 0.0)

lib.write_gds(OUT)
bb = top.bounding_box()
print(f"wrote {OUT}: {bb}, {(bb[1][0] - bb[0][0]) * (bb[1][1] - bb[0][1]):.0f} um2")
