* tie: the HOLD window at near-tie decisions (row hold_window). The blocks of the loop's control
* path, pump5v_clkdrv, pump5v_cmp, pump5v_div and pump5v_gate (the supervisor held quiet), without the pump core: VOUT is a
* source ramping so slowly that VFB, through the divider's own impedance, crosses the comparator's
* trip point by 0.1 mV a clock period (VREF = {vref} through 10 kOhm as in the loop), so the
* decisions next to the trip point are within 0.05 mV of a tie and resolve late.
* VOUT: from 0 with the supply to the start level in 50 ns (the speed-up pair keeps VFB at k*VOUT
* from a consistent all-zero start), held until 0.4 us, then
* VFB = k*VOUT from VREF - 4 mV to VREF + 2 mV in 1.2 us (60 periods, 0.1 mV each).
* The comparator's offset without mismatch is about -1.5 mV, inside that range; a ramp that
* misses the trip point (no SKIP edge) fails the run.
* VDDP comes from VDD through 10 Ohm with 40 pF (full swing, where the window is tightest),
* standing in for pump5v_amp's output as in benches/blk_clkdrv.sp.
* Prints (benches/loopmeas.py tie, the post):
*   hold_margin_ns      smallest time from a HOLD edge to the next CK1 fall (50 %), on the ramp
*   hold_edges_outside  HOLD edges while CK1 is low (must be 0)
*   skip_edges          SKIP edges on the ramp (at least one: the ramp crossed the trip point)
*   dec_max_ns          slowest decision: CKC rise (50 %) until the first of the SR latch's
*                       active-low inputs SN, RN (the StrongARM's outputs through two inverters)
*                       falls below VDD/2
*   skip_max_ns         CKC rise to a SKIP edge, the slowest (the near ties)
*   latch_ns            a SKIP edge after its decision: the latch and buffer, the slowest
*   dec_1mv_ns          the slowest of the decisions 10 periods (1 mV) or more from a SKIP edge,
*                       i.e. at about 1 mV of input
*   skip_1mv_ns         dec_1mv_ns + latch_ns: CKC to SKIP at 1 mV of input
*   skip_1mv_slack_ns   CKW - CKC - 0.5 ns - skip_1mv_ns (at least 0: a 1 mV decision is in time)
*   ckw_after_ckc_ns    CKW rise minus CKC rise (50 %), the smallest: the comparator's time
*   late_decisions      SKIP edges after the CKW rise of their period (each waits a period)
* the divider's ratio, cells/pump5v_div.spice (25 top, 8 bottom units)
.param kdiv = {8/33}
.param vstart = {(vref - 4m)/kdiv}
.param vstop = {(vref + 2m)/kdiv}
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
Vout vout 0 pwl(0 0 50n {vstart} 0.4u {vstart} 1.6u {vstop})

Rddp vdd vddp 10
Cddp vddp 0 40p

Xdrv  ck1 ck2 hold p1 p2 ckc ckw vddp vdd 0 pump5v_clkdrv
Xdiv  vout vfb 0 pump5v_div
Xcmp  ckc vfb vref skip vdd 0 pump5v_cmp
Xgate ck1 ckw en amp skip hic hold dis full run skw vdd 0 pump5v_gate
Ramp vdd amp 1k
Cfull full 0 10f
* the supervisor's place, as in benches/loop_dut.inc: HIC low, its inputs' load on RUN and SKW
Rhic hic 0 1k
Csup_run run 0 10f
Csup_skw skw 0 5f

* DIS load: the core's discharge switch gate (g5v0d10v5, about 5/0.5 um)
XLdis 0 dis 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
* plates as the drawn core loads them, with the switches conducting: each plate its Cp, four
* 23 x 23 um MIM units as drawn, top plates on a stiff DC node; each pumped node's 197 fF of
* top-plate straps over its own clock, which act as more Cp; the P1 and P2 nets' 214 and 217 fF
* to VSS (four plates, trunk and straps) and 7.1 fF from P1 to P2. The figures are the
* extraction's (docs/design.md, "Drawn core").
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

.ic v(vref)={vref}
.save v(vdd) v(ck1) v(ckc) v(ckw) v(hold) v(skip) v(xcmp.sn) v(xcmp.rn) v(vfb)
.tran 20p 1.6u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
