"""Draws pump5v_cmp (cells/pump5v_cmp.spice) into build/layout/pump5v_cmp.gds.

Reads the kit-generated device cells of build/layout/pump5v_cmp_devices.gds
(layout/pump5v_cmp_devices.tcl), places and wires them with gdstk. Floor plan, bottom to top,
mirror-symmetric about x = 0 (the VFB side left, the VREF side right):
  the tail; the input pair as two rows, ABBA over BAAB with a dummy at each end; the latch NMOS;
  the latch and precharge PMOS under the VDD rail; the logic's PMOS over it, the logic's routing
  channel (met3 tracks) and its NMOS under the VSS rail, one column a gate;
  the VREF MIM (2 x 2 units) on the right; a substrate tap ring around the block.
Each device cell keeps the generator's own tap ring. The pair rows and the latch NMOS share their
ring sides (the same cell, so the same contacts); elsewhere neighbouring rings stand 0.44 um apart
(centre lines), so their contacts keep 0.17 um, with the tap implant filled across the gap.
Usage: python3 layout/pump5v_cmp.py [build/layout/pump5v_cmp_devices.gds] [build/layout/pump5v_cmp.gds]
"""
import functools
import sys
import gdstk

from drawing import LAYERS, Drawing, g

SRC = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump5v_cmp_devices.gds"
OUT = sys.argv[2] if len(sys.argv) > 2 else "build/layout/pump5v_cmp.gds"

drawing = Drawing(SRC, "pump5v_cmp_devices", ["mt", "mi", "mln", "mlp", "mpu", "mpd", "mp2", "mn1", "mn0", "cr"], "pump5v_cmp")
L, DEV, lib, top = LAYERS, drawing.dev, drawing.lib, drawing.top
rect, box, label = drawing.rect, drawing.box, drawing.label
via1, via2, via3 = drawing.via1, drawing.via2, drawing.via3
# substrate taps here have contacts every 0.5 um
tap_strip = functools.partial(drawing.tap_strip, pitch=0.5)
tap_ring = functools.partial(drawing.tap_ring, pitch=0.5)


def hbar(layer, x0, x1, y, h=0.3):
    rect(layer, x0, y - h / 2, x1, y + h / 2)


def vbar(layer, x, y0, y1, w=0.3):
    rect(layer, x - w / 2, y0, x + w / 2, y1)


class Dev:
    """Geometry of a generated MOSFET cell: its tap ring's centre lines, its two source/drain
    met1 strips and its gate pads (met1)."""

    def __init__(self, name):
        cell = DEV[name]
        bbs = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["tap"]]
        self.rx = max(b[1][0] for b in bbs) - 0.085
        self.rtop = max(b[1][1] for b in bbs) - 0.085
        self.rbot = min(b[0][1] for b in bbs) + 0.085
        m1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["m1"]]
        strips = sorted((b for b in m1 if abs((b[0][0] + b[1][0]) / 2) > 0.05),
                        key=lambda b: b[0][0])
        self.sx = (strips[1][0][0] + strips[1][1][0]) / 2
        self.s0, self.s1 = strips[1][0][1], strips[1][1][1]
        pads = [b for b in m1 if abs((b[0][0] + b[1][0]) / 2) <= 0.05]
        self.pads = {("top" if b[0][1] > 0 else "bot"): (b[0][1], b[1][1]) for b in pads}
        self.padw = (pads[0][1][0] - pads[0][0][0]) if pads else 0.29
        li = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["li"]]
        self.lix = [b for b in li if abs((b[0][0] + b[1][0]) / 2) > 0.05
                    and abs((b[0][0] + b[1][0]) / 2) < self.rx - 0.1]
        self.name = name


D = {n: Dev(n) for n in ["mt", "mi", "mln", "mlp", "mpu", "mpd", "mp2", "mn1", "mn0"]}


class Inst:
    """A placed device: x of its centre, y of its cell origin."""

    def __init__(self, name, x, y):
        self.d, self.x, self.y = D[name], x, y
        top.add(gdstk.Reference(DEV[name], (g(x), g(y))))

    def strip(self, side):  # x of the left (-1) or right (+1) strip
        return self.x + side * self.d.sx

    def pad(self, where):  # (y0, y1) of the top or bottom gate pad
        p = self.d.pads[where]
        return self.y + p[0], self.y + p[1]

    def tie_strip(self, side, rail_y):
        """The strip's met1 continued to a rail's centre line (the pad is on the other side)."""
        y0, y1 = self.y + self.d.s0, self.y + self.d.s1
        x = self.strip(side)
        rect("m1", x - 0.115, min(y0, rail_y), x + 0.115, max(y1, rail_y))

    def gate_to(self, where, y, x_via=None):
        """A met1 jumper from a gate pad to a via1 at height y (and x_via, default the gate)."""
        p0, p1 = self.pad(where)
        w = self.d.padw
        rect("m1", self.x - w / 2, min(p0, y), self.x + w / 2, max(p1, y))
        xv = self.x if x_via is None else x_via
        if xv != self.x:
            rect("m1", min(xv, self.x), y - 0.16, max(xv, self.x), y + 0.16)
        via1(xv, y)

    def ring_top(self):
        return self.y + self.d.rtop

    def ring_bot(self):
        return self.y + self.d.rbot

    def dummy(self):
        """Every terminal to the cell's own tap ring in li (a dummy on VSS)."""
        d = self.d
        for b in d.lix:
            cx = (b[0][0] + b[1][0]) / 2
            side = 1 if cx > 0 else -1
            rect("li", self.x + cx, self.y - 0.085, self.x + side * d.rx, self.y + 0.085)
        for where, (p0, p1) in d.pads.items():
            yr = d.rtop if where == "top" else d.rbot
            rect("li", self.x - 0.085, self.y + (p0 + p1) / 2, self.x + 0.085, self.y + yr)


def fill_implant(layer, a, b):
    """The tap implant across the gap between the facing ring sides of two cells in a row."""
    y0 = max(a.ring_bot(), b.ring_bot()) - 0.21
    y1 = min(a.ring_top(), b.ring_top()) + 0.21
    rect(layer, a.x + a.d.rx - 0.21, y0, b.x - b.d.rx + 0.21, y1)


def at_top(name, x, y_ring):  # a cell whose ring's top line lies on y_ring
    return Inst(name, x, y_ring - D[name].rtop)


def at_bot(name, x, y_ring):
    return Inst(name, x, y_ring - D[name].rbot)


def rail(x0, x1, y, h=0.3):
    """A supply rail on a row of ring lines: li and met1, contacts every 0.5 um."""
    hbar("li", x0, x1, y, h); hbar("m1", x0, x1, y, h)
    n = int((x1 - x0 - 0.4) // 0.5)
    for i in range(n + 1):
        box("mcon", x0 + 0.2 + i * 0.5, y, 0.17, 0.17)


# ---- vertical plan (ring lines and tracks) ----
YT = 0.0                                  # tail cell origin
YP2 = 9.6                                 # pair rows: lower (BAAB) and upper (ABBA) origins
YP1 = YP2 + D["mi"].rtop - D["mi"].rbot   # the two rows share a ring line
YL = YP1 + 7.0                            # latch NMOS origin
YVDD = YL + 7.2                           # VDD rail (ring line of the lower PMOS row)
GAP = 0.44                                # between neighbouring ring lines
YVDD2 = YVDD + GAP                        # ring line of the upper PMOS row
YVSS = YVDD + 11.0                        # VSS rail over the logic's NMOS
GT = 4.0                                  # pair gate tracks, GT and GT + 0.7 out from a row
XVFB, XXP, XTAIL = -7.5, -6.5, -5.5       # met3 straps, mirrored on the right
XOM = -1.8                                # OM strap (OP at +1.8)

# ---- tail: TAIL left strip, VSS right strip to the rail below, gate up to CKC on the axis ----
tail = Inst("mt", 0.0, YT)
yvss0 = tail.ring_bot()
tail.tie_strip(+1, yvss0)
via1(tail.strip(-1), YT)
hbar("m2", XTAIL, -XTAIL, YT)
for xs in (XTAIL, -XTAIL):
    via2(xs, YT)
yckc_low = tail.ring_top() + 0.6
tail.gate_to("top", yckc_low)
box("m2", 0.0, yckc_low + 0.3, 0.32, 0.86)
via2(0.0, yckc_low + 0.6)

# ---- input pair: ABBA (upper row) over BAAB (lower row), a dummy at each end; every finger's
# source (TAIL) on its left strip, its drain on the right, the same orientation everywhere ----
PX = 2 * D["mi"].rx
rows = [(YP1, "DABBAD", "top", +1), (YP2, "DBAABD", "bot", -1)]
for y, order, where, up in rows:
    ydrain = {"A": y + 1.2, "B": y - 1.2}   # XP outer in the upper row, XM outer in the lower
    # each gate net has the inner track in one row and the outer in the other
    ygate = {"A": y + GT, "B": y + GT + 0.7} if up > 0 else {"A": y - GT - 0.7, "B": y - GT}
    for i, kind in enumerate(order):
        f = Inst("mi", (i - 2.5) * PX, y)
        if kind == "D":
            f.dummy()
            continue
        via1(f.strip(-1), y)
        via1(f.strip(+1), ydrain[kind])
        f.gate_to(where, ygate[kind])
    hbar("m2", XTAIL, -XTAIL, y)
    for xs in (XTAIL, -XTAIL):
        via2(xs, y)
    for kind, xs in (("A", XXP), ("B", -XXP)):
        hbar("m2", XXP, -XXP, ydrain[kind])
        via2(xs, ydrain[kind])
    for kind, xs in (("A", XVFB), ("B", -XVFB)):
        hbar("m2", XVFB, -XVFB, ygate[kind])
        via2(xs, ygate[kind])

# ---- latch NMOS: MLP (source XP, drain OM, gate OP) and MLM (source XM, drain OP, gate OM) ----
mlp = Inst("mln", -D["mln"].rx, YL)
mlm = Inst("mln", D["mln"].rx, YL)
via1(mlp.strip(-1), YL - 0.5); via1(mlp.strip(+1), YL + 0.5)
via1(mlm.strip(+1), YL - 0.5); via1(mlm.strip(-1), YL + 0.5)
hbar("m2", XXP, mlp.strip(-1), YL - 0.5); via2(XXP, YL - 0.5)
hbar("m2", mlm.strip(+1), -XXP, YL - 0.5); via2(-XXP, YL - 0.5)
hbar("m2", XOM, mlp.strip(+1), YL + 0.5); via2(XOM, YL + 0.5)
hbar("m2", mlm.strip(-1), -XOM, YL + 0.5); via2(-XOM, YL + 0.5)
GOP, GOM, GCK = YL + 2.4, YL + 3.0, YL + 3.6   # cross-coupled gates and CKC
mlp.gate_to("top", GOP)
mlm.gate_to("top", GOM)

# ---- PMOS under the VDD rail: MRX1 MPP MRO1 | MRO2 MPM MRX2, sources up to the rail ----
xo = D["mpu"].rx + GAP / 2
xp = xo + D["mpu"].rx + GAP + D["mlp"].rx
xx = xp + D["mlp"].rx + GAP + D["mpu"].rx
mro1, mro2 = at_top("mpu", -xo, YVDD), at_top("mpu", xo, YVDD)
mpp, mpm = at_top("mlp", -xp, YVDD), at_top("mlp", xp, YVDD)
mrx1, mrx2 = at_top("mpu", -xx, YVDD), at_top("mpu", xx, YVDD)
YU = YVDD - 1.1                                 # their drain track
for m, side in ((mro1, -1), (mpp, -1), (mrx1, -1), (mro2, 1), (mpm, 1), (mrx2, 1)):
    m.tie_strip(side, YVDD)
    via1(m.strip(-side), YU)
hbar("m2", XXP, mrx1.strip(1), YU); via2(XXP, YU)
hbar("m2", mrx2.strip(-1), -XXP, YU); via2(-XXP, YU)
hbar("m2", mpp.strip(1), mro1.strip(1), YU); via2(XOM, YU)
hbar("m2", mro2.strip(-1), mpm.strip(-1), YU); via2(-XOM, YU)
for a, b in ((mrx1, mpp), (mpp, mro1), (mro1, mro2), (mro2, mpm), (mpm, mrx2)):
    fill_implant("nsdm", a, b)
for m in (mrx1, mro1, mro2, mrx2):
    m.gate_to("bot", GCK)
    via2(m.x, GCK); via3(m.x, GCK); box("m3", m.x, GCK, 0.5, 0.5)
mpp.gate_to("bot", GOP)
mpm.gate_to("bot", GOM)
hbar("m2", mpp.x, -XOM, GOP); via2(-XOM, GOP)
hbar("m2", XOM, mpm.x, GOM); via2(XOM, GOM)
XCKP = -9.6                                       # CKC port end
# CKC along met4, clear of both gate tracks, so it couples to OM and OP alike
hbar("m4", XCKP, mrx2.x + 0.22, GCK, 0.44); via3(0.0, GCK)
vbar("m3", 0.0, yckc_low + 0.6, GCK)
label("m4", "CKC", XCKP + 0.3, GCK)

# ---- the logic: one column a gate, PMOS over the VDD rail, NMOS under the VSS rail, gates
# joined across the channel in met1, outputs in met2, nets along the channel in met3 ----
# column: (gate net, output net, output side, PMOS, NMOS, P output, N output)
COLS = [("SB", "SKIP", 1, "mp2", "mn1", True, True),       # XB2
        ("Q", "SB", -1, "mpd", "mn0", True, True),         # XB1
        ("QB", "Q", 1, "mpd", "mn1", True, False),         # XNQ2 / XNQ4 (drain NQ)
        ("SN", "Q", 1, "mpd", "mn1", True, True),          # XNQ1 / XNQ3 (source NQ)
        ("SMB", "SN", 1, "mpd", "mn0", True, True),        # XIM2
        ("OM", "SMB", -1, "mpd", "mn0", True, True),       # XIM1
        ("OP", "RMB", 1, "mpd", "mn0", True, True),        # XIP1
        ("RMB", "RN", -1, "mpd", "mn0", True, True),       # XIP2
        ("RN", "QB", -1, "mpd", "mn1", True, True),        # XNB1 / XNB3 (source NB)
        ("Q", "QB", -1, "mpd", "mn1", True, False),        # XNB2 / XNB4 (drain NB)
        ("QB", "SD", 1, "mpd", "mn0", True, True)]         # XBD
PC = 2 * D["mpd"].rx + GAP
YDP = YVDD2 + 1.1                                # logic PMOS drain track
YDN = YVSS - 0.8                                 # logic NMOS drain track
TRACK = {"OM": YVDD + 4.4, "OP": YVDD + 4.4, "SB": YVDD + 5.2, "SN": YVDD + 5.2,
         "RMB": YVDD + 5.2, "SMB": YVDD + 6.0, "RN": YVDD + 6.0, "Q": YVDD + 6.8,
         "QB": YVDD + 7.6}
span = {}
xs_col = []
prow, nrow = [], []
for k, (gnet, onet, s, pn, nn, pout, nout) in enumerate(COLS):
    x = (k - 5.5) * PC
    xs_col.append(x)
    p = at_bot(pn, x, YVDD2)
    n = at_top(nn, x, YVSS)
    prow.append(p); nrow.append(n)
    p.tie_strip(-s, YVDD2)
    if k not in (3, 8):                           # XNQ3 and XNB3 have no VSS strip
        n.tie_strip(-s, YVSS)
    xo_ = x + s * p.d.sx
    via1(xo_, YDP)
    ytr = TRACK[onet] if onet in TRACK else None
    if nout:
        via1(xo_, YDN)
        vbar("m2", xo_, YDP, YDN, 0.26)
    else:
        vbar("m2", xo_, YDP, ytr, 0.26)
    if ytr is not None:
        via2(xo_, ytr)
        span.setdefault(onet, []).append(xo_)
    # gate: PMOS top pad to NMOS bottom pad, a via stack on the side away from the output
    pt0, pt1 = p.pad("top")
    nb0, nb1 = n.pad("bot")
    rect("m1", x - p.d.padw / 2, pt0, x + p.d.padw / 2, nb1)
    xg = x - s * 0.3
    yg = TRACK[gnet]
    rect("m1", min(xg, x), yg - 0.16, max(xg, x), yg + 0.16)
    via1(xg, yg); via2(xg, yg)
    span.setdefault(gnet, []).append(xg)
    label("m2", onet, xo_, (YDP + YDN) / 2 if nout else YDP + 0.6)

for k in range(len(COLS) - 1):
    fill_implant("nsdm", prow[k], prow[k + 1])
    fill_implant("psdm", nrow[k], nrow[k + 1])
# the n-taps of the two PMOS rows, across the VDD rail
rect("nsdm", prow[0].x - prow[0].d.rx - 0.21, YVDD - 0.21, prow[-1].x + prow[-1].d.rx + 0.21,
     YVDD2 + 0.21)

# the NAND latches' series nodes, NQ (XNQ4 drain to XNQ3 source) and NB, in met2 under the drain track
for k0, k1, net in ((2, 3, "NQ"), (8, 9, "NB")):
    xa = xs_col[k0] + D["mn1"].sx
    xb = xs_col[k1] - D["mn1"].sx
    via1(xa, YVSS - 1.2); via1(xb, YVSS - 1.2)
    hbar("m2", xa, xb, YVSS - 1.2, 0.26)
    label("m2", net, (xa + xb) / 2, YVSS - 1.2)
# channel tracks; OM and OP come up their straps from the latch
span["OM"].append(XOM)
span["OP"].append(-XOM)
for net, xs in span.items():
    hbar("m3", min(xs) - 0.2, max(xs) + 0.2, TRACK[net], 0.4)
for xs in (XOM, -XOM):
    vbar("m3", xs, YL + 0.5, TRACK["OM"])

# ---- the straps ----
vbar("m3", XTAIL, YT, YP1); vbar("m3", -XTAIL, YT, YP1)
vbar("m3", XXP, YP2 - 1.2, YU); vbar("m3", -XXP, YP2 - 1.2, YU)
vbar("m3", XVFB, YP2 - GT - 0.7, YP1 + GT + 0.7); vbar("m3", -XVFB, YP2 - GT - 0.7, YP1 + GT + 0.7)

# ---- supply rails ----
xl, xr = xs_col[0] - PC / 2 - 0.4, xs_col[-1] + PC / 2 + 0.4
rail(xl, xr, (YVDD + YVDD2) / 2, GAP + 0.3)
rail(xl, xr, YVSS)
rail(-2.0, 2.0, yvss0)
# one n-well over both PMOS rows
rect("nwell", xl - 0.2, YVDD - 4.2, xr + 0.2, YVDD + 4.2)

# ---- VREF capacitor: 2 x 2 MIM units right of the block, top plates (met4) to VREF ----
XC, YC = 29.0, (YP2 + YL) / 2
top.add(gdstk.Reference(DEV["cr"], (g(XC), g(YC))))
# bottom plates (met3) joined, then to VSS
rect("m3", XC - 0.6, YC - 16.8, XC + 0.6, YC + 16.8)
rect("m3", XC - 18.26, YC - 0.6, XC + 18.26, YC + 0.6)
# top plates: the stubs of each row joined above and below, then on the left to the VREF strap
for sgn in (1, -1):
    yb = YC + sgn * 17.4
    for xs in (-10.42, 8.44):
        rect("m4", XC + xs, yb, XC + xs + 0.52, yb + sgn * 0.4)
    rect("m4", XC - 19.4, yb + sgn * 0.35, XC + 8.96, yb + sgn * 0.95)
rect("m4", XC - 19.4, YC - 18.35, XC - 18.8, YC + 18.35)
rect("m4", -XVFB - 0.3, YC - 0.3, XC - 18.8, YC + 0.3)
via3(-XVFB, YC)

# ---- substrate ring around the block ----
bx0, by0 = xl - 2.0, yvss0 - 2.0
bx1, by1 = XC + 20.5, YVSS + 2.0
tap_ring(bx0, by0, bx1, by1)
# VSS: rails to the ring, the capacitor's bottom plates down to the ring
hbar("m1", bx0 + 0.3, xl + 0.1, YVSS)
hbar("m1", xr - 0.1, bx1 - 0.3, YVSS)
rect("m1", -0.3, by0 + 0.3, 0.3, yvss0)
rect("m3", XC - 2.0, by0 + 0.1, XC + 2.0, YC - 16.8)
for i in range(5):
    xv = XC - 1.6 + 0.8 * i
    via2(xv, by0 + 0.3); via1(xv, by0 + 0.3)

# ---- port and inner-net labels ----
label("m3", "VFB", XVFB, YP1)
label("m3", "VREF", -XVFB, YP1)
label("m1", "VDD", 0.0, YVDD)
label("m1", "VSS", bx0 + 0.3, (by0 + by1) / 2)
label("m3", "TAIL", XTAIL, (YT + YP2) / 2)
label("m3", "XP", XXP, YL)
label("m3", "XM", -XXP, YL)
label("m3", "OM", XOM, YL + 1.5)
label("m3", "OP", -XOM, YL + 1.5)

lib.write_gds(OUT)
print(f"wrote {OUT}: {top.bounding_box()}")
