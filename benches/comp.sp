* comp: comparator offset with its real neighbours (one mismatch sample per run)
* pump5v_cmp with VREF = {vref} through 10 kOhm (ideal source, then 10k), VFB from the real divider
* (pump5v_div) whose VOUT ramps slowly through the trip point VREF/k and back, and the
* over-voltage stop pump5v_ovp beside it on the same VREF and VOUT, as in the top cell. VFB runs
* from VREF + 3 mV - 14 mV to VREF + 3 mV + 14 mV and down again at 1.2 mV of VFB a period: the
* stop's own comparator, deciding 2 ns after this one, lifts the trip point as the loop sees it by
* about 3 mV (tt, no mismatch), and 14 mV is more than 4.5 sigma of a 2.5 mV offset each side. CKC
* at 50 MHz through a kit inverter pair (the clock driver's last stages: CK1-like source through
* 1 kOhm, inv_1, inv_2), 100 ps source edges.
.include $ROOT/benches/comp_body.inc
Xdiv  vout vfb 0 pump5v_div
Xcmp  ckc vfb vref skip vdd 0 pump5v_cmp
.param centre = 3m
* the over-voltage stop beside it, as in the top cell: its comparator kicks VREF too, on its own
* clock from CK1, and its string loads VOUT
.include $ROOT/cells/pump5v_ovp.spice
Xovp  vout vref ck ovr vdd 0 pump5v_ovp
Covr  ovr 0 5f
* the stop's string at its DC levels (its tap 3 mV high, where the kicks hold it), its comparator
* precharged with OVR low and its tail where it floats under VREF
.ic v(xovp.xcmp.tail)={0.64 - 0.375*(vdd - 1.8)}
.ic v(xovp.vov)={vlo*6/28 + 3m} v(xovp.t1)={vlo*(6 + 1)/28} v(xovp.t2)={vlo*(6 + 2)/28}
+ v(xovp.t3)={vlo*(6 + 3)/28} v(xovp.t4)={vlo*(6 + 4)/28} v(xovp.t5)={vlo*(6 + 5)/28}
+ v(xovp.t6)={vlo*(6 + 6)/28} v(xovp.t7)={vlo*(6 + 7)/28} v(xovp.t8)={vlo*(6 + 8)/28}
+ v(xovp.t9)={vlo*(6 + 9)/28} v(xovp.t10)={vlo*(6 + 10)/28} v(xovp.t11)={vlo*(6 + 11)/28}
+ v(xovp.t12)={vlo*(6 + 12)/28} v(xovp.t13)={vlo*(6 + 13)/28} v(xovp.t14)={vlo*(6 + 14)/28}
+ v(xovp.t15)={vlo*(6 + 15)/28} v(xovp.t16)={vlo*(6 + 16)/28} v(xovp.t17)={vlo*(6 + 17)/28}
+ v(xovp.t18)={vlo*(6 + 18)/28} v(xovp.t19)={vlo*(6 + 19)/28} v(xovp.t20)={vlo*(6 + 20)/28}
+ v(xovp.t21)={vlo*(6 + 21)/28} v(xovp.b1)={vlo*1/28} v(xovp.b2)={vlo*2/28} v(xovp.b3)={vlo*3/28}
+ v(xovp.b4)={vlo*4/28} v(xovp.b5)={vlo*5/28} v(xovp.xcmp.q)=0 v(xovp.xcmp.qb)={vdd}
+ v(xovp.xcmp.sb)={vdd} v(xovp.xcmp.xp)={vdd} v(xovp.xcmp.xm)={vdd} v(xovp.xcmp.om)={vdd}
+ v(xovp.xcmp.op)={vdd} v(xovp.xcmp.sn)={vdd} v(xovp.xcmp.rn)={vdd}
.end
