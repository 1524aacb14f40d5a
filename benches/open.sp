* open: the pump open-loop at {iload} (row vout_open): drivers and core with HOLD held low and DIS
* low, the divider loading the output as in the loop, 50 pF and the sink. The stage nodes are preset
* near the open-loop levels (.ic, design-review R6) and the run lasts 4 us; benches/loopmeas.py
* prints vout (mean of the last 0.5 us) and vout_drift_mv_us (its change against the 0.5 us
* before, to show the figure is settled).
Vdd vdd 0 pwl(0 0 50n {vdd})
Vck1 ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Vck2 ck2s 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Rck2 ck2s ck2 1k
* HOLD and DIS low through 1 kOhm: the pump runs every period
Rhold hold 0 1k
Rdis dis 0 1k
Xdrv ck1 ck2 hold p1 p2 ckc vdd 0 pump5v_clkdrv
Xcore vdd vout p1 p2 dis 0 pump5v_core
Xdiv vout vfb 0 pump5v_div
* the comparator's input and clock load the divider and the driver as in the loop
Rvref vrefs vref 10k
Vref vrefs 0 {vref}
Xcmp ckc vfb vref skip vdd 0 pump5v_cmp
Cload vout 0 50p
Iload vout 0 {iload}
.ic v(vout)=6.0 v(xcore.v1)=2.8 v(xcore.v2)=3.9 v(xcore.v3)=4.9
+ v(xcore.xs1.a)=1.8 v(xcore.xs1.b)=1.8 v(xcore.xs1.w)=2.8
+ v(xcore.xs2.a)=2.8 v(xcore.xs2.b)=2.8 v(xcore.xs2.w)=3.9
+ v(xcore.xs3.a)=3.9 v(xcore.xs3.b)=3.9 v(xcore.xs3.w)=4.9
+ v(xcore.xs4.a)=4.9 v(xcore.xs4.b)=4.9 v(xcore.xs4.w)=6.0
.save v(vout) v(vdd) i(vdd)
.tran 50p 4u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
