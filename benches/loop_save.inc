* Nodes that benches/loopmeas.py reads (the output, supply, enable, clock, logic, plates, their
* supply VDDP and FULL, and
* every stage's pumped nodes, n-well and p-well, what the supervisor counts: RUN, SKW, and the
* over-voltage stop's OVR);
* nothing else is saved.
.save v(vout) v(vdd) i(vdd) v(en) v(amp) v(ck1) v(xdut.hold) v(xdut.dis) v(xdut.p1) v(xdut.p2)
+ v(xdut.run) v(xdut.skw) v(xdut.vddp) v(xdut.full) v(xdut.ovr)
+ v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.v3)
+ v(xdut.xcore.xs1_a) v(xdut.xcore.xs1_b) v(xdut.xcore.xs1_w)
+ v(xdut.xcore.xs2_a) v(xdut.xcore.xs2_b) v(xdut.xcore.xs2_w)
+ v(xdut.xcore.xs3_a) v(xdut.xcore.xs3_b) v(xdut.xcore.xs3_w)
+ v(xdut.xcore.xs4_a) v(xdut.xcore.xs4_b) v(xdut.xcore.xs4_w)
+ v(xdut.xcore.xs1_pw) v(xdut.xcore.xs2_pw) v(xdut.xcore.xs3_pw) v(xdut.xcore.xs4_pw)
