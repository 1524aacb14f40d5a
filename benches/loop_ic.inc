* Presets of the regulating state (design-review R6): each stage adds about 0.8 V at 5.0 V out;
* the pumped nodes and each p-well start at their stage input, each n-well at the stage's
* highest node. The
* divider's tap and the reference start at 1.2 V: the divider's speed-up capacitors would otherwise
* hold VFB near 0 V for about 0.3 us (its RC), and the loop would pump the preset output far high.
.ic v(vout)=5.0 v(xdut.vfb)=1.2 v(vref)=1.2 v(xdut.xcore.v1)=2.6 v(xdut.xcore.v2)=3.4 v(xdut.xcore.v3)=4.2
+ v(xdut.xcore.xs1.a)=1.8 v(xdut.xcore.xs1.b)=1.8 v(xdut.xcore.xs1.w)=2.6
+ v(xdut.xcore.xs2.a)=2.6 v(xdut.xcore.xs2.b)=2.6 v(xdut.xcore.xs2.w)=3.4
+ v(xdut.xcore.xs3.a)=3.4 v(xdut.xcore.xs3.b)=3.4 v(xdut.xcore.xs3.w)=4.2
+ v(xdut.xcore.xs4.a)=4.2 v(xdut.xcore.xs4.b)=4.2 v(xdut.xcore.xs4.w)=5.0
.ic v(xdut.xcore.xs1.pw)=1.8 v(xdut.xcore.xs2.pw)=2.6 v(xdut.xcore.xs3.pw)=3.4 v(xdut.xcore.xs4.pw)=4.2
