* Presets of the regulating state, so that only `start` climbs from zero and the loop benches
* (reg, step) judge the loop from its first release on.
* The state preset is the pump frozen in its CK1 state just before a release, as measured: the
* nodes 2 ns before each of the last three releases of long reg runs, averaged (divider k = 6/25,
* schematic, no mismatch; `signoff sim signoff/pump5v.toml reg --corner C --samples 0
* --at iload=0` over 8 us and `--at iload=5e-5` over 3 us), at each corner's supply (1.62, 1.8,
* 1.98 V), linear in the load between 0 and 50 uA (fl = iload / 50 uA). Frozen, each stage's A
* node has delivered to its output (a = the level measured, v1..v3 the stage outputs), its B
* node has refilled to its input, each n-well sits at A and each p-well at B.
* With `uic` the supply and every plate start at 0 V: the A nodes, whose P1 plates then rise with
* the supply (HOLD high), start lower by alpha*VDD (alpha = Cp/(Cp + Cs) = 0.97, Cs from
* cells/pump5v_clkdrv.spice's load estimate). A wrong preset costs more than settling time: at
* 0 uA the pump runs one period in about a hundred, and the first cut's presets (every node at its
* stage input) made the first release carry VOUT 0.4 V above the trip point at ff_hot.
* VOUT: just under the trip point VREF/k = 4.95 V (cells/pump5v_div.spice), so the first decision
* releases the pump; the divider's tap starts at k*VOUT and the reference at VREF (without them
* the speed-up capacitors would hold VFB near 0 V for about 0.3 us and the loop would pump high).
.param fl = {iload/50u}
.param vo0 = {4.94}
.param alpha = {0.97}
.param v1p = {vdd < 1.71 ? 2.656 + (2.362 - 2.656)*fl : (vdd > 1.89 ? 2.914 + (2.817 - 2.914)*fl : 2.768 + (2.705 - 2.768)*fl)}
.param v2p = {vdd < 1.71 ? 3.487 + (3.276 - 3.487)*fl : (vdd > 1.89 ? 3.736 + (3.528 - 3.736)*fl : 3.618 + (3.473 - 3.618)*fl)}
.param v3p = {vdd < 1.71 ? 4.558 + (4.299 - 4.558)*fl : (vdd > 1.89 ? 4.535 + (4.370 - 4.535)*fl : 4.526 + (4.427 - 4.526)*fl)}
.param a1p = {vdd < 1.71 ? 2.671 + (2.777 - 2.671)*fl : (vdd > 1.89 ? 2.914 + (2.819 - 2.914)*fl : 2.768 + (2.754 - 2.768)*fl)}
.param a2p = {vdd < 1.71 ? 3.627 + (3.462 - 3.627)*fl : (vdd > 1.89 ? 3.736 + (3.555 - 3.736)*fl : 3.618 + (3.573 - 3.618)*fl)}
.param a3p = {vdd < 1.71 ? 4.559 + (4.425 - 4.559)*fl : (vdd > 1.89 ? 4.535 + (4.371 - 4.535)*fl : 4.526 + (4.435 - 4.526)*fl)}
.param a4p = {vdd < 1.71 ? 5.556 + (5.406 - 5.556)*fl : (vdd > 1.89 ? 5.130 + (5.125 - 5.130)*fl : 5.319 + (5.327 - 5.319)*fl)}
.ic v(vout)={vo0} v(xdut.vfb)={vo0*8/33} v(vref)={vref}
+ v(xdut.xcore.v1)={v1p} v(xdut.xcore.v2)={v2p} v(xdut.xcore.v3)={v3p}
+ v(xdut.xcore.xs1.a)={a1p - alpha*vdd} v(xdut.xcore.xs1.b)={vdd} v(xdut.xcore.xs1.w)={a1p}
+ v(xdut.xcore.xs2.a)={a2p - alpha*vdd} v(xdut.xcore.xs2.b)={v1p} v(xdut.xcore.xs2.w)={a2p}
+ v(xdut.xcore.xs3.a)={a3p - alpha*vdd} v(xdut.xcore.xs3.b)={v2p} v(xdut.xcore.xs3.w)={a3p}
+ v(xdut.xcore.xs4.a)={a4p - alpha*vdd} v(xdut.xcore.xs4.b)={v3p} v(xdut.xcore.xs4.w)={a4p}
.ic v(xdut.xcore.xs1.pw)={vdd} v(xdut.xcore.xs2.pw)={v1p} v(xdut.xcore.xs3.pw)={v2p} v(xdut.xcore.xs4.pw)={v3p}
