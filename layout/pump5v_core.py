"""Draws pump5v_core (cells/pump5v_core.spice) into build/layout/pump5v_core.gds.

Reads the kit-generated device cells of build/layout/devices.gds (layout/devices.tcl), places them
and wires them with gdstk. Floor plan, x along the row, VIN end left, VOUT end right:
  stage k = [CA: 2 x 2 MIM] [switch cluster] [CB: 2 x 2 MIM], mirror-symmetric about its centre line;
  the cluster = deep n-well with the n-well (MP1/MP2 and the n-well selectors MS1/MS2, upper row)
  and the p-well hole (MN1/MN2 and the p-well selectors MQ1/MQ2, lower row);
  a's top plates reach the cluster on met4 from the left, b's from the right, then met3 spines
  (a left, b right) and met2 tracks to the switches;
  P1 = met3 trunk below the row (CA bottom plates), P2 = met3 trunk above (CB bottom plates);
  v1..v3, VIN and VOUT = met2 channel under the row; substrate tap ring around every stage;
  the output discharge MDIS right of stage 4.
Usage: python3 layout/pump5v_core.py [build/layout/devices.gds] [build/layout/pump5v_core.gds]
"""
import sys
import gdstk

from drawing import LAYERS, Drawing, g

SRC = sys.argv[1] if len(sys.argv) > 1 else "build/layout/devices.gds"
OUT = sys.argv[2] if len(sys.argv) > 2 else "build/layout/pump5v_core.gds"

drawing = Drawing(SRC, "devices", ["mn", "mp", "mq", "ms", "mdis", "cp"], "pump5v_core")
L, DEV, lib, top = LAYERS, drawing.dev, drawing.lib, drawing.top
rect, box, label = drawing.rect, drawing.box, drawing.label
via1, via2, via3 = drawing.via1, drawing.via2, drawing.via3
tap_strip, tap_ring = drawing.tap_strip, drawing.tap_ring


def place(name, x, y, mirror=False):
    top.add(gdstk.Reference(DEV[name], (g(x), g(y)), rotation=3.141592653589793 if mirror else 0,
                            x_reflection=mirror))


def strips(name):
    """x of the source/drain met1 strips of a generated MOSFET, its strip half-height, and the
    y range of its top gate pads (bottom ones are the mirror)."""
    m1 = [p.bounding_box() for p in DEV[name].polygons if (p.layer, p.datatype) == L["m1"]]
    sd = sorted((b for b in m1 if b[0][1] < 0 < b[1][1]), key=lambda b: b[0][0])
    pads = [b for b in m1 if b[0][1] > 0]
    gx = sorted((b[0][0] + b[1][0]) / 2 for b in pads)
    return ([(b[0][0] + b[1][0]) / 2 for b in sd], sd[0][1][1],
            (pads[0][0][1], pads[0][1][1]), gx)


def hbar(layer, x0, x1, y, h=0.4):
    rect(layer, x0, y - h / 2, x1, y + h / 2)


# ---- geometry of one stage, in its own coordinates (x = 0 on its centre line) ----
YN, YP = -9.0, 6.0        # centres of the p-well (nfet) row and the n-well (pfet) row
GAP = 0.8                 # between device cells in a row
XQ = GAP / 2 + 1.645      # MQ1/MQ2 centres (their cell half width 1.645)
XN = XQ + 1.645 + GAP + 1.79
XS = GAP / 2 + 1.54       # MS1/MS2
XP = XS + 1.54 + GAP + 2.725
XSP = 12.0                # met3 spines of a (left) and b (right)
XC = 40.46                # MIM array centres (array half width 25.46, 2.5 um from the spines)
YCH, YT1, YT2 = -27.0, -31.5, 31.5  # met2 channel, P1 and P2 trunk centres
PITCH = 136.0
SN, SP, SQ, SS = strips("mn"), strips("mp"), strips("mq"), strips("ms")


def stage(k, xc):
    """Draws stage k (1..4) centred at xc; returns the x of its VI and VO drops to the channel."""
    def sx(x, side):  # side -1: the a half (left), +1: the b half (mirror)
        return xc + side * x

    # wells: deep n-well, its n-well (ring + the pfet row), the p-well hole of the nfet row
    dnw = (xc - 11.0, YN - 4.795 - 2.6, xc + 11.0, YP + 5.235 + 1.0)
    hole = (xc - (XN + 1.79 + 1.5), YN - 4.795 - 1.5, xc + XN + 1.79 + 1.5, YN + 4.795 + 1.5)
    rect("dnw", *dnw)
    nw = gdstk.boolean(gdstk.rectangle((dnw[0] - 0.4, dnw[1] - 0.4), (dnw[2] + 0.4, dnw[3] + 0.4)),
                       gdstk.rectangle(hole[:2], hole[2:]), "not",
                       layer=L["nwell"][0], datatype=L["nwell"][1])
    top.add(*nw)
    rect("hvi", dnw[0] - 1.0, dnw[1] - 1.0, dnw[2] + 1.0, dnw[3] + 1.0)

    for side in (-1, 1):
        mine = "a" if side < 0 else "b"
        # --- nfet row: MN (drain = inner strip = own node, sources = VI), MQ (drain own node,
        # source = p-well through its tap ring) ---
        xn, xq, yq = sx(XN, side), sx(XQ, side), YN - 1.5
        place("mn", xn, YN); place("mq", xq, yq)
        via1(xn + SN[0][1], YN - 1.5)                        # drain, own node
        for s in (SN[0][0], SN[0][2]):
            via1(xn + s, YN + 1.5)                           # sources, VI
        qd = xq - side * SQ[0][1]                            # MQ drain: inner strip
        qs = xq + side * SQ[0][1]                            # MQ source: outer strip
        via1(qd, yq)
        hbar("m2", sx(XSP, -1) if side < 0 else qd, qd if side < 0 else sx(XSP, 1), YN - 1.5)
        # source to its tap ring (the p-well) in li
        rect("li", qs, yq - 0.1, xq + side * 1.4, yq + 0.1)
        # gates: the a half uses top pads (gate = b), the b half bottom pads (gate = a)
        sgn = 1 if side < 0 else -1
        ybar0, ybar1 = YN + sgn * SN[2][0], YN + sgn * (SN[2][0] + 0.34)
        qpad = yq + sgn * SQ[2][0]
        rect("m1", xq - 0.13, qpad, xq + 0.13, ybar1)        # MQ gate up/down to the MN pad level
        rect("m1", xn + min(SN[3]) - 0.23 if side < 0 else xq - 0.13, ybar0,
                   xq + 0.13 if side < 0 else xn + max(SN[3]) + 0.23, ybar1)
        ygate = (ybar0 + ybar1) / 2
        via1(xn, ygate)
        hbar("m2", xn, sx(XSP, -side), ygate)                # to the other node's spine
        via2(sx(XSP, -side), ygate)

        # --- pfet row: MP (inner strips = own node, outer = VO), MS (inner = own node,
        # outer = n-well through its tap ring) ---
        xp, xs = sx(XP, side), sx(XS, side)
        place("mp", xp, YP); place("ms", xs, YP)
        for s in (SP[0][1], SP[0][3]):
            via1(xp + s, YP - 2.0)                           # own node
        for s in (SP[0][0], SP[0][2], SP[0][4]):
            via1(xp + s, YP + 2.0)                           # VO
        sd = xs - side * SS[0][1]
        so = xs + side * SS[0][1]
        via1(sd, YP - 2.0)
        hbar("m2", sx(XSP, -1) if side < 0 else sd, sd if side < 0 else sx(XSP, 1), YP - 2.0)
        rect("li", so, -0.1 + YP, xs + side * 1.15, 0.1 + YP)
        ybar0, ybar1 = YP + sgn * SP[2][0], YP + sgn * (SP[2][0] + 0.34)
        spad = YP + sgn * SS[2][0]
        rect("m1", xs - 0.13, spad, xs + 0.13, ybar1)
        rect("m1", xp + min(SP[3]) - 0.23 if side < 0 else xs - 0.13, ybar0,
                   xs + 0.13 if side < 0 else xp + max(SP[3]) + 0.23, ybar1)
        ygate = (ybar0 + ybar1) / 2
        via1(xp, ygate)
        hbar("m2", xp, sx(XSP, -side), ygate)
        via2(sx(XSP, -side), ygate)

        # own node's spine, and its drain tracks
        xsp = sx(XSP, side)
        rect("m3", xsp - 0.5, YN - 4.2, xsp + 0.5, 26.0)
        via2(xsp, YN - 1.5); via2(xsp, YP - 2.0)
        # MIM array: top plates (met4) joined by a bar at y 25..26 to the spine
        xa = sx(XC, side)
        place("cp", xa, 0.0, mirror=side > 0)
        stubs = [xa + (s if side < 0 else -s - 0.52) for s in (-14.02, 12.04)]
        for s in stubs:
            rect("m4", s, 24.6, s + 0.52, 25.2)
        far = min(stubs) if side < 0 else max(stubs) + 0.52
        rect("m4", far, 25.0, xsp, 26.0)
        via3(xsp, 25.5)
        # bottom plates: join the four units' met3, then to the clock trunk at the far side
        rect("m3", xa - 0.6, -24.0, xa + 0.6, 24.0)
        rect("m3", xa - 25.46, -0.6, xa + 25.46, 0.6)
        xfar = xa + side * 25.46
        if side < 0:
            rect("m3", xfar, YT1 + 1.5, xfar + 6.0, -24.0)   # CA to P1 (below)
        else:
            rect("m3", xfar - 6.0, 24.0, xfar, YT2 - 1.5)    # CB to P2 (above)
        label("m3", f"xs{k}_{mine}", xsp, 0.0)

    # VI and VO tracks across the pair, their drops to the channel
    hbar("m2", xc - XN + SN[0][0] - 0.16, xc + XN + SN[0][2] + 0.16, YN + 1.5)
    hbar("m2", xc - XP + SP[0][0] - 0.16, xc + XP + SP[0][4] + 0.16, YP + 2.0)
    xvi, xvo = xc - 1.0, xc + 1.0
    via2(xvi, YN + 1.5); rect("m3", xvi - 0.3, YCH, xvi + 0.3, YN + 1.5); via2(xvi, YCH)
    via2(xvo, YP + 2.0); rect("m3", xvo - 0.3, YCH, xvo + 0.3, YP + 2.0); via2(xvo, YCH)
    # the selectors' tap rings joined in li: MQ1/MQ2 sources (p-well), MS1/MS2 drains (n-well)
    rect("li", xc - 0.75, YN - 1.6, xc + 0.75, YN - 1.4)
    rect("li", xc - 0.9, YP - 0.1, xc + 0.9, YP + 0.1)
    # labels of the wells: n-well on MS1's outer strip, p-well on MQ1's outer strip (met1)
    label("m1", f"xs{k}_w", xc - XS - SS[0][1], YP)
    label("m1", f"xs{k}_pw", xc - XQ - SQ[0][1], YN - 1.5)
    return xvi, xvo


drops = [stage(k + 1, PITCH * k) for k in range(4)]
xl, xr = -PITCH / 2, PITCH * 3 + PITCH / 2
# channel: VIN, v1..v3, VOUT
xdis = xr + 8.0
starts = [d[0] for d in drops]
names = ["VIN", "v1", "v2", "v3"]
for i in range(4):
    x0 = xl + 2.0 if i == 0 else drops[i - 1][1]
    hbar("m2", x0 - 0.2, starts[i] + 0.2, YCH, 0.8)
    label("m2", names[i], (x0 + starts[i]) / 2, YCH)
hbar("m2", drops[3][1] - 0.2, xdis - 4.0, YCH, 0.8)
label("m2", "VOUT", (drops[3][1] + xdis) / 2 - 2.0, YCH)
# clock trunks, the same length to every stage
rect("m3", xl, YT1 - 1.5, xr, YT1 + 1.5); label("m3", "P1", xl + 3.0, YT1)
rect("m3", xl, YT2 - 1.5, xr, YT2 + 1.5); label("m3", "P2", xl + 3.0, YT2)

# output discharge MDIS (sources, the outer strips, to VSS; drains to VOUT; gate DIS)
SD = strips("mdis")
ydis = -18.0
place("mdis", xdis, ydis)
for s in (SD[0][1], SD[0][3]):
    via1(xdis + s, ydis - 1.0)
hbar("m2", xdis - 4.0, xdis + SD[0][3] + 0.16, ydis - 1.0)
rect("m2", xdis - 4.4, YCH - 0.4, xdis - 3.6, ydis - 0.8)
for s in (SD[0][0], SD[0][2], SD[0][4]):
    via1(xdis + s, ydis + 1.0)
hbar("m2", xdis + SD[0][0] - 0.16, xdis + SD[0][4] + 0.16, ydis + 1.0)
for s in (-1, 1):
    rect("li", xdis + s * SD[0][4], ydis - 0.1, xdis + s * 2.25, ydis + 0.1)
rect("li", xdis + 2.2, ydis - 0.1, xdis + 5.6, ydis + 0.1)   # its tap ring to the VSS ring
rect("m1", xdis + min(SD[3]) - 0.23, ydis + SD[2][0], xdis + max(SD[3]) + 0.23,
     ydis + SD[2][0] + 0.34)
via1(xdis, ydis + SD[2][0] + 0.17)
rect("m2", xdis - 0.2, ydis + SD[2][0], xdis + 0.2, ydis + 8.0)
label("m2", "DIS", xdis, ydis + 7.5)

# substrate taps: a ring around the row and a bar between stages, around MDIS too
yb, yt = -36.0, 36.0
tap_ring(xl - 3.0, yb, xdis + 6.0, yt)
for k in range(1, 5):
    x = PITCH * k - PITCH / 2
    tap_strip(x - 0.3, yb + 0.6, x + 0.3, yt - 0.6)
label("m1", "VSS", xl - 2.7, 0.0)

lib.write_gds(OUT)
print(f"wrote {OUT}: {top.bounding_box()}")
