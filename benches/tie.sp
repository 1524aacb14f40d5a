* tie: HOLD's window at near-tie decisions of the comparator (row hold_window)
* The control path (pump5v_clkdrv, pump5v_div, pump5v_cmp and pump5v_gate) runs without the pump
* core, the supervisor held quiet. VOUT is a source that ramps so slowly that VFB crosses the
* comparator's trip point by 0.1 mV a clock period, so the decisions next to the trip point are
* within 0.05 mV of a tie and resolve late.
* VOUT starts at its start level with the divider's string preset at its DC levels, VFB 3 mV low
* (the decisions' kicks lift its period average by about that much) and the comparator precharged
* with its tail where it floats under VREF, holds until 0.15 us, then takes VFB from VREF - 4 mV to
* VREF + 2 mV in 1.2 us. The comparator's offset as the loop sees it without the over-voltage stop,
* -0.3 mV at tt without mismatch (comp_cell), lies inside that range, and a ramp that misses the
* trip point fails the run. Without the comparator's presets its first decisions kicked the tap
* 5 to 9 mV high, and a 0.4 us hold was needed for it to drain.
* The post (benches/loopmeas.py tie) adds the run's slowest latch time to the slowest decision at
* least 1 mV from the trip point for skip_1mv_ns. That latch time can come from a near tie.
* the divider's ratio, cells/pump5v_div.spice (19 top, 6 bottom units)
.param kdiv = {6/25}
.param vstart = {(vref - 4m)/kdiv}
.param vstop = {(vref + 2m)/kdiv}
* KLU: the same figures as the default solver with about 16 % less CPU time
.option klu
Vdd vdd 0 pwl(0 0 50n {vdd})
* two-phase 50 MHz clocks as in the loop benches, each through 1 kOhm
Vck1 ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Vck2 ck2s 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Rck2 ck2s ck2 1k
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Ven ens 0 pwl(0 0 50n {vdd})
Ren ens en 1k
Vout vout 0 pwl(0 {vstart} 0.15u {vstart} 1.35u {vstop})

* VDDP in the full-swing mode, as pump5v_amp's output stands in for it in benches/blk_clkdrv.sp
Rddp vdd vddp 10
Cddp vddp 0 40p

Xdrv  ck1 ck2 hold p1 p2 ckc ckw vddp vdd 0 pump5v_clkdrv
Xdiv  vout vfb 0 pump5v_div
Xcmp  ckc vfb vref skip vdd 0 pump5v_cmp
Xgate ck1 ckw en amp skip ovr hic hold dis full run skw ovq vdd 0 pump5v_gate
Ramp vdd amp 1k
Cfull full 0 10f
* the supervisor's place, as in benches/loop_dut.inc: HIC low, its inputs' load on RUN, SKW and OVQ
Rhic hic 0 1k
Csup_run run 0 10f
Csup_skw skw 0 5f
Csup_ovq ovq 0 5f
* the over-voltage stop is not in this bench (its kick on VREF is in comp): OVR low
Rovr ovr 0 1k

* DIS load: the core's discharge switch gate (g5v0d10v5, about 5/0.5 um)
XLdis 0 dis 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
* PLATE LOADS
* The drawn core's extraction (docs/design.md, "Drawn core") with the switches conducting: four
* plates a phase, each four 23 x 23 um MIM units with the top plates on a stiff DC node, each
* pumped node's 197 fF of top-plate straps over its own clock (more Cp), the P1 and P2 nets'
* 214 and 217 fF to VSS, and 7.1 fF from P1 to P2.
Vtop vtop 0 {vdd}
XC1a0 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1a1 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1a2 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1a3 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1b0 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1b1 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1b2 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1b3 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1c0 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1c1 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1c2 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1c3 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1d0 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1d1 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1d2 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC1d3 vtop p1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
Cst1 vtop p1 788f
XC2a0 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2a1 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2a2 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2a3 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2b0 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2b1 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2b2 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2b3 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2c0 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2c1 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2c2 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2c3 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2d0 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2d1 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2d2 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XC2d3 vtop p2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
Cst2 vtop p2 788f
Cbp1 p1 0 214f
Cbp2 p2 0 217f
Cp12 p1 p2 7.1f
* wire-load estimate, from the kit's layer capacitances: CKC route, about 10 fF; goes when drawn
Cwc ckc 0 10f
* wire-load estimate, from the kit's layer capacitances: CKW route to the logic, about 10 fF; goes when drawn
Cww ckw 0 10f
* wire-load estimate, from the kit's layer capacitances: SKIP route to the logic, about 20 um of met1; goes when drawn
Cskw skip 0 3f

.ic v(vref)={vref} v(vout)={vstart} v(vfb)={vstart*6/25 - 3m}
.ic v(xcmp.xp)={vdd} v(xcmp.xm)={vdd} v(xcmp.om)={vdd} v(xcmp.op)={vdd} v(xcmp.sn)={vdd}
+ v(xcmp.rn)={vdd} v(xcmp.qb)={vdd} v(xcmp.sb)={vdd} v(xcmp.tail)={0.64 - 0.375*(vdd - 1.8)}
* the divider's string at its DC levels: from 0 V the drawn string's taps settled for more than
* 1 us at ff_hot (high resistance), and VFB's average stayed under the ramp's trip point
.ic v(xdiv.t1)={vstart*(6 + 1)/25} v(xdiv.t2)={vstart*(6 + 2)/25} v(xdiv.t3)={vstart*(6 + 3)/25} v(xdiv.t4)={vstart*(6 + 4)/25}
+ v(xdiv.t5)={vstart*(6 + 5)/25} v(xdiv.t6)={vstart*(6 + 6)/25} v(xdiv.t7)={vstart*(6 + 7)/25} v(xdiv.t8)={vstart*(6 + 8)/25}
+ v(xdiv.t9)={vstart*(6 + 9)/25} v(xdiv.t10)={vstart*(6 + 10)/25} v(xdiv.t11)={vstart*(6 + 11)/25} v(xdiv.t12)={vstart*(6 + 12)/25}
+ v(xdiv.t13)={vstart*(6 + 13)/25} v(xdiv.t14)={vstart*(6 + 14)/25} v(xdiv.t15)={vstart*(6 + 15)/25} v(xdiv.t16)={vstart*(6 + 16)/25}
+ v(xdiv.t17)={vstart*(6 + 17)/25} v(xdiv.t18)={vstart*(6 + 18)/25} v(xdiv.b1)={vstart*1/25} v(xdiv.b2)={vstart*2/25}
+ v(xdiv.b3)={vstart*3/25} v(xdiv.b4)={vstart*4/25} v(xdiv.b5)={vstart*5/25}
.save v(vdd) v(ck1) v(ckc) v(ckw) v(hold) v(skip) v(xcmp.sn) v(xcmp.rn) v(vfb)
.tran 20p 1.35u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
