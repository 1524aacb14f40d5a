* Presets of the regulating state, so that only `start` climbs from zero and the loop benches
* (reg, step) judge the loop from its first release on.
* The state preset is the pump frozen in its CK1 state just before a release, as measured: the
* nodes 2 ns before each of the last three releases of long reg runs, averaged (divider k = 6/25,
* schematic, no mismatch; `signoff sim signoff/pump5v.toml reg --corner C --samples 0
* --at iload=0` over 8 us and `--at iload=5e-5` over 3 us), at each corner's supply (1.62, 1.8,
* 1.98 V), linear in the load between 0 and 50 uA (fl = iload / 50 uA). Frozen, each stage's A
* node has delivered to its output (a = the level measured, v1..v3 the stage outputs), its B
* node has refilled to its input, each n-well sits at A and each p-well at B.
* A wrong preset costs more than settling time: at
* 0 uA the pump runs one period in about a hundred, and the first cut's presets (every node at its
* stage input) made the first release carry VOUT 0.4 V above the trip point at ff_hot.
* VOUT: 5.04 V, about 40 mV above the trip point VREF/k = 5.00 V (cells/pump5v_div.spice), more
* than 3 sigma of the comparator's offset and the ratio's mismatch at the output, so the pump
* starts frozen and the first release comes when VOUT has drooped to the trip point: at 0.43 us
* (ss_cold), 0.51 us (tt), 0.61 us (ff_hot) at 0 uA without mismatch, up to about 0.4 us later
* for a 3-sigma sample; within about 0.1 us at 50 uA. The divider's tap starts at k*VOUT and the reference at VREF (without
* them the speed-up capacitors would hold VFB near 0 V for about 0.3 us).
* The logic's flops start in whatever state the uic start leaves them, and a synchroniser that
* starts at 0 holds DIS high for up to two periods: the output's discharge NMOS then took VOUT
* from 4.93 to 2.8 V in 30 ns (ff_hot, 50 uA). So a bench switch (outside the IP, 1 Ohm) holds
* VOUT at its preset for the first 55 ns, while EN (high from t = 0) passes the synchroniser.
* VDDP: near the regulator's floor with AMP = 1 (the first cut's blk_amp floors), VDD with AMP = 0. FULL is
* high until the first SKIP, so VDDP rises toward VDD first in either mode.
* With `uic` every plate starts at 0 V and the P1 plates rise to VDDP in the first nanoseconds, so
* the A nodes start lower by alpha*VDDP (alpha = Cp/(Cp + Cs), about 0.97).
.param vddp0 = {amp > 0.5 ? (vdd < 1.71 ? 1.50 : (vdd > 1.89 ? 1.27 : 1.38)) : vdd}
.param fl = {iload/50u}
.param vo0 = {5.04}
.param alpha = {0.97}
.param v1p = {vdd < 1.71 ? 2.656 + (2.362 - 2.656)*fl : (vdd > 1.89 ? 2.914 + (2.817 - 2.914)*fl : 2.768 + (2.705 - 2.768)*fl)}
.param v2p = {vdd < 1.71 ? 3.487 + (3.276 - 3.487)*fl : (vdd > 1.89 ? 3.736 + (3.528 - 3.736)*fl : 3.618 + (3.473 - 3.618)*fl)}
.param v3p = {vdd < 1.71 ? 4.558 + (4.299 - 4.558)*fl : (vdd > 1.89 ? 4.535 + (4.370 - 4.535)*fl : 4.526 + (4.427 - 4.526)*fl)}
.param a1p = {vdd < 1.71 ? 2.671 + (2.777 - 2.671)*fl : (vdd > 1.89 ? 2.914 + (2.819 - 2.914)*fl : 2.768 + (2.754 - 2.768)*fl)}
.param a2p = {vdd < 1.71 ? 3.627 + (3.462 - 3.627)*fl : (vdd > 1.89 ? 3.736 + (3.555 - 3.736)*fl : 3.618 + (3.573 - 3.618)*fl)}
.param a3p = {vdd < 1.71 ? 4.559 + (4.425 - 4.559)*fl : (vdd > 1.89 ? 4.535 + (4.371 - 4.535)*fl : 4.526 + (4.435 - 4.526)*fl)}
.param a4p = {vdd < 1.71 ? 5.556 + (5.406 - 5.556)*fl : (vdd > 1.89 ? 5.130 + (5.125 - 5.130)*fl : 5.319 + (5.327 - 5.319)*fl)}
.ic v(vout)={vo0} v(xdut.vfb)={vdiv0*6/25} v(vref)={vref} v(xdut.vddp)={vddp0}
+ v(xdut.xcore.v1)={v1p} v(xdut.xcore.v2)={v2p} v(xdut.xcore.v3)={v3p}
+ v(xdut.xcore.xs1_a)={a1p - alpha*vddp0} v(xdut.xcore.xs1_b)={vdd} v(xdut.xcore.xs1_w)={a1p}
+ v(xdut.xcore.xs2_a)={a2p - alpha*vddp0} v(xdut.xcore.xs2_b)={v1p} v(xdut.xcore.xs2_w)={a2p}
+ v(xdut.xcore.xs3_a)={a3p - alpha*vddp0} v(xdut.xcore.xs3_b)={v2p} v(xdut.xcore.xs3_w)={a3p}
+ v(xdut.xcore.xs4_a)={a4p - alpha*vddp0} v(xdut.xcore.xs4_b)={v3p} v(xdut.xcore.xs4_w)={a4p}
.ic v(xdut.xcore.xs1_pw)={vdd} v(xdut.xcore.xs2_pw)={v1p} v(xdut.xcore.xs3_pw)={v2p} v(xdut.xcore.xs4_pw)={v3p}
* the divider's string (cells/pump5v_div.spice: 19 units VOUT..T1..VFB, 6 units VFB..B5..VSS) at
* its DC levels: left at 0 V by uic, its nodes drained the tap 45 mV low within 5 ns (tt) and the
* loop pumped VOUT 0.26 V above its preset before the tap recovered (the string's RC, ~0.3 us).
* vdiv0 is the string's top: VOUT, or 0 V where a bench opens the string's top.
.param vdiv0 = {vo0}
.ic v(xdut.xdiv.t1)={vdiv0*(6 + 1)/25} v(xdut.xdiv.t2)={vdiv0*(6 + 2)/25}
+ v(xdut.xdiv.t3)={vdiv0*(6 + 3)/25} v(xdut.xdiv.t4)={vdiv0*(6 + 4)/25}
+ v(xdut.xdiv.t5)={vdiv0*(6 + 5)/25} v(xdut.xdiv.t6)={vdiv0*(6 + 6)/25}
+ v(xdut.xdiv.t7)={vdiv0*(6 + 7)/25} v(xdut.xdiv.t8)={vdiv0*(6 + 8)/25}
+ v(xdut.xdiv.t9)={vdiv0*(6 + 9)/25} v(xdut.xdiv.t10)={vdiv0*(6 + 10)/25}
+ v(xdut.xdiv.t11)={vdiv0*(6 + 11)/25} v(xdut.xdiv.t12)={vdiv0*(6 + 12)/25}
+ v(xdut.xdiv.t13)={vdiv0*(6 + 13)/25} v(xdut.xdiv.t14)={vdiv0*(6 + 14)/25}
+ v(xdut.xdiv.t15)={vdiv0*(6 + 15)/25} v(xdut.xdiv.t16)={vdiv0*(6 + 16)/25}
+ v(xdut.xdiv.t17)={vdiv0*(6 + 17)/25} v(xdut.xdiv.t18)={vdiv0*(6 + 18)/25}
+ v(xdut.xdiv.b1)={vdiv0*1/25} v(xdut.xdiv.b2)={vdiv0*2/25} v(xdut.xdiv.b3)={vdiv0*3/25}
+ v(xdut.xdiv.b4)={vdiv0*4/25} v(xdut.xdiv.b5)={vdiv0*5/25}
* the over-voltage stop's string (cells/pump5v_ovp.spice: 22 units VOUT..T21..T1..VOV, 6 units
* VOV..B5..B1..VSS) at its DC levels, the tap 3 mV high, where the kicks hold it between decisions
.ic v(xdut.xovp.vov)={vo0*6/28 + 3m} v(xdut.xovp.t1)={vo0*(6 + 1)/28} v(xdut.xovp.t2)={vo0*(6 + 2)/28}
+ v(xdut.xovp.t3)={vo0*(6 + 3)/28} v(xdut.xovp.t4)={vo0*(6 + 4)/28} v(xdut.xovp.t5)={vo0*(6 + 5)/28}
+ v(xdut.xovp.t6)={vo0*(6 + 6)/28} v(xdut.xovp.t7)={vo0*(6 + 7)/28} v(xdut.xovp.t8)={vo0*(6 + 8)/28}
+ v(xdut.xovp.t9)={vo0*(6 + 9)/28} v(xdut.xovp.t10)={vo0*(6 + 10)/28}
+ v(xdut.xovp.t11)={vo0*(6 + 11)/28} v(xdut.xovp.t12)={vo0*(6 + 12)/28}
+ v(xdut.xovp.t13)={vo0*(6 + 13)/28} v(xdut.xovp.t14)={vo0*(6 + 14)/28}
+ v(xdut.xovp.t15)={vo0*(6 + 15)/28} v(xdut.xovp.t16)={vo0*(6 + 16)/28}
+ v(xdut.xovp.t17)={vo0*(6 + 17)/28} v(xdut.xovp.t18)={vo0*(6 + 18)/28}
+ v(xdut.xovp.t19)={vo0*(6 + 19)/28} v(xdut.xovp.t20)={vo0*(6 + 20)/28}
+ v(xdut.xovp.t21)={vo0*(6 + 21)/28} v(xdut.xovp.b1)={vo0*1/28} v(xdut.xovp.b2)={vo0*2/28}
+ v(xdut.xovp.b3)={vo0*3/28} v(xdut.xovp.b4)={vo0*4/28} v(xdut.xovp.b5)={vo0*5/28}
* its comparator precharged with OVR low, the tail at the level it floats to under VREF (0.71,
* 0.64 and 0.57 V at ss_cold, tt and ff_hot): from 0 V its first rise lifts the tap by about 14 mV
* through the pair's gates, and the tap (about 1 MOhm behind 4 pF) takes microseconds to drain it
.param vtail_ovp = {0.64 - 0.375*(vdd - 1.8)}
.ic v(xdut.xovp.xcmp.tail)={vtail_ovp} v(xdut.xovp.xcmp.xp)={vdd} v(xdut.xovp.xcmp.xm)={vdd}
+ v(xdut.xovp.xcmp.om)={vdd} v(xdut.xovp.xcmp.op)={vdd} v(xdut.xovp.xcmp.sn)={vdd}
+ v(xdut.xovp.xcmp.rn)={vdd} v(xdut.xovp.xcmp.q)=0 v(xdut.xovp.xcmp.qb)={vdd}
+ v(xdut.xovp.xcmp.sb)={vdd} v(xdut.ovr)=0
Vpre vpre 0 {vo0}
Vpre_on pre_on 0 pwl(0 1 55n 1 56n 0)
Spre vout vpre pre_on 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1 roff=1e12
