* Nodes that benches/loopmeas.py reads (the output, supply, enable, clock, logic, plates, and
* every stage's pumped nodes, n-well and p-well); nothing else is saved.
.save v(vout) v(vdd) i(vdd) v(en) v(ck1) v(xdut.hold) v(xdut.dis) v(xdut.p1) v(xdut.p2)
+ v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.v3)
+ v(xdut.xcore.xs1.a) v(xdut.xcore.xs1.b) v(xdut.xcore.xs1.w)
+ v(xdut.xcore.xs2.a) v(xdut.xcore.xs2.b) v(xdut.xcore.xs2.w)
+ v(xdut.xcore.xs3.a) v(xdut.xcore.xs3.b) v(xdut.xcore.xs3.w)
+ v(xdut.xcore.xs4.a) v(xdut.xcore.xs4.b) v(xdut.xcore.xs4.w)
+ v(xdut.xcore.xs1.pw) v(xdut.xcore.xs2.pw) v(xdut.xcore.xs3.pw) v(xdut.xcore.xs4.pw)
