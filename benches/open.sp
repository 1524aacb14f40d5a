* open: the pump open-loop at {iload} (row vout_open): drivers and core with HOLD held low and DIS
* low, the divider and the over-voltage stop's string loading the output as in the loop, 50 pF and
* the sink. benches/loopmeas.py prints
* vout (mean of the last 0.5 us) and vout_drift_mv_us (its drift over the last 1 us, which must be
* at most 5 mV/us for the figure to count as settled: docs/design.md, "Budgets").
* Presets (.ic) at the settled open-loop levels, so a 4 us run settles: each stage adds the same
* step s, the stage nodes a and b start at their stage's input (both plates are low at t = 0), each
* n-well at its stage's output, each p-well at its stage's input, VFB at 6/25 of VOUT (the divider's
* ratio) and VREF at {vref}. The step is a straight line through the settled steps of 14 us runs
* at 50 uA (this deck with .tran 50p 14u, `signoff sim ... --corner C --samples 0 --at iload=5e-5`,
* 2026-12-25): 1.3877 V at ss_cold (VOUT 7.1706 V), 1.5613 V at tt (8.0451 V), 1.7174 V at ff_hot
* (8.8497 V); the line is within 6 mV a stage of all three.
.param full = 1
* KLU: the same figures as the default solver with about 16 % less CPU time
.option klu
* At the floor (full = 0) the step is set per corner's supply. Under uic the regulator's inner
* nodes start at 0 V and the first 0.5 us kicks the output (0.18 V down at ss_cold, 0.1 V up at
* ff_hot whatever the presets), so each step is chosen for where the output lands after that kick:
* 1.0075 V at ss_cold, 1.14 V at tt and 1.015 V at ff_hot put the 4 us runs near the outputs that
* 10 us runs settle to (5.47 V extrapolated at ss_cold, where the floor is in dropout and the
* output settles with a time constant of about 8 us, 6.42 V at tt, 6.165 V at ff_hot; this deck
* with .tran 50p 10u, `signoff sim ... --corner C --samples 0 --at iload=5e-5 --at full=0`,
* 2026-12-26, the drivers' output gates held off at VDDP). VDDP starts at its floor.
.param s_open = {full > 0.5 ? 0.9158*vdd - 0.0930 : (vdd < 1.71 ? 1.0075 : (vdd > 1.89 ? 1.015 : 1.14))}
.param pvddp = {full > 0.5 ? vdd : (vdd < 1.71 ? 1.417 : (vdd > 1.89 ? 1.270 : 1.395))}
Vdd vdd 0 pwl(0 0 50n {vdd})
Vck1 ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Vck2 ck2s 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Rck2 ck2s ck2 1k
* HOLD and DIS low through 1 kOhm: the pump runs every period
Rhold hold 0 1k
Rdis dis 0 1k
* the plates' supply: FULL high through 1 kOhm (full = 1, as the logic sets it while the pump runs
* every period: row vout_open), or low (full = 0, the floor: row open_floor)
Vfull fulls 0 {full*vdd}
Rfull fulls full 1k
Xamp full vref vddp vdd 0 pump5v_amp
Xdrv ck1 ck2 hold p1 p2 ckc ckw vddp vdd 0 pump5v_clkdrv
Xcore vdd vout p1 p2 dis 0 pump5v_core
Xdiv vout vfb 0 pump5v_div
* the comparator's input and clock load the divider and the driver as in the loop
Rvref vrefs vref 10k
Vref vrefs 0 {vref}
Xcmp ckc vfb vref skip vdd 0 pump5v_cmp
* the over-voltage stop's string loads the output too; its OVR drives the logic's input alone
Xovp vout vref ck1 ovr vdd 0 pump5v_ovp
Covr ovr 0 5f
Cload vout 0 50p
Iload vout 0 {iload}
.ic v(vout)={vdd+4*s_open} v(vfb)={6/25*(vdd+4*s_open)} v(vref)={vref} v(vddp)={pvddp}
+ v(xcore.v1)={vdd+s_open} v(xcore.v2)={vdd+2*s_open} v(xcore.v3)={vdd+3*s_open}
+ v(xcore.xs1_a)={vdd} v(xcore.xs1_b)={vdd}
+ v(xcore.xs1_w)={vdd+s_open} v(xcore.xs1_pw)={vdd}
+ v(xcore.xs2_a)={vdd+s_open} v(xcore.xs2_b)={vdd+s_open}
+ v(xcore.xs2_w)={vdd+2*s_open} v(xcore.xs2_pw)={vdd+s_open}
+ v(xcore.xs3_a)={vdd+2*s_open} v(xcore.xs3_b)={vdd+2*s_open}
+ v(xcore.xs3_w)={vdd+3*s_open} v(xcore.xs3_pw)={vdd+2*s_open}
+ v(xcore.xs4_a)={vdd+3*s_open} v(xcore.xs4_b)={vdd+3*s_open}
+ v(xcore.xs4_w)={vdd+4*s_open} v(xcore.xs4_pw)={vdd+3*s_open}
* the stop's string at its DC levels
.param vopen = {vdd+4*s_open}
.ic v(xovp.vov)={6/28*vopen} v(xovp.t1)={(6 + 1)/28*vopen} v(xovp.t2)={(6 + 2)/28*vopen}
+ v(xovp.t3)={(6 + 3)/28*vopen} v(xovp.t4)={(6 + 4)/28*vopen} v(xovp.t5)={(6 + 5)/28*vopen}
+ v(xovp.t6)={(6 + 6)/28*vopen} v(xovp.t7)={(6 + 7)/28*vopen} v(xovp.t8)={(6 + 8)/28*vopen}
+ v(xovp.t9)={(6 + 9)/28*vopen} v(xovp.t10)={(6 + 10)/28*vopen} v(xovp.t11)={(6 + 11)/28*vopen}
+ v(xovp.t12)={(6 + 12)/28*vopen} v(xovp.t13)={(6 + 13)/28*vopen} v(xovp.t14)={(6 + 14)/28*vopen}
+ v(xovp.t15)={(6 + 15)/28*vopen} v(xovp.t16)={(6 + 16)/28*vopen} v(xovp.t17)={(6 + 17)/28*vopen}
+ v(xovp.t18)={(6 + 18)/28*vopen} v(xovp.t19)={(6 + 19)/28*vopen} v(xovp.t20)={(6 + 20)/28*vopen}
+ v(xovp.t21)={(6 + 21)/28*vopen} v(xovp.b1)={1/28*vopen} v(xovp.b2)={2/28*vopen}
+ v(xovp.b3)={3/28*vopen} v(xovp.b4)={4/28*vopen} v(xovp.b5)={5/28*vopen}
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
