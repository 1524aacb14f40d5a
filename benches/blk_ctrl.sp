* blk_ctrl: the synthesised regulation path of the logic, pump5v_gate (kit cells as transistors),
* with pump5v_clkdrv and plates
* EN (through 1 kOhm) low through the supply ramp and 3 clock periods, high at 85 ns, low again
* at 225 ns. SKIP (through 1 kOhm, standing in for the comparator's latch) rises at 143 ns, 3 ns
* into CK1-high (a prompt decision at CKC), and falls at 189 ns, 8.95 ns into CK1-high: a decision
* later than CKW, which must wait a period. CK1 rises (50 %) at 20.05 ns + k*20 ns.
* (The supply ramp leaves the flops in any state: EN low for two CK1 periods resets them.)
* Expected: DIS = HOLD = 1 before enable; DIS falls just after the second CK1 rise after EN
* rises (120.05 ns) and HOLD at that period's CKW (HOLD is registered at CKW); HOLD rises at CKW
* of the 140.05 ns period, stays high through the 180.05 ns period (SKIP fell after that period's
* CKW) and falls at CKW of the 200.05 ns period; DIS rises just after the second CK1 rise after EN
* falls (260.05 ns) and HOLD at that period's CKW. Every HOLD move lies inside CK1-high;
* hold_margin_ns is the smallest time from a HOLD edge to the next CK1 fall. AMP is high (through
* 1 kOhm), so FULL is high until the first SKIP is read at the 160.05 ns edge, where it falls, and
* rises again at the second CK1 edge after EN falls (260.05 ns).
* Plate loads as in blk_clkdrv (4 MIMs a phase, parasitics and wire as estimates). The frozen
* state after the disable is judged from 265 ns, once the last P2 pulse (falling about 261 ns
* plus its 1 to 2 ns edge) is down. OVR is held low there (through 1 kOhm).
* A second pump5v_gate (xovp) shares CK1 and shows the over-voltage stop with CKW held low: its
* CKW runs 5 ns after CK1 until 205 ns (HOLD taken low from 125 ns, EN high from 85 ns, SKIP low)
* and is then held low; its OVR rises at 242 ns, 2 ns after a CK1 rise, so the 260.05 ns edge
* takes it and HOLD must rise just after that edge, inside the window. ovr_hold_ns is that CK1
* rise to HOLD's rise.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vss vss 0 0
Vck1 ck1s 0 pulse(0 {vdd} 19.95n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Vck2 ck2s 0 pulse(0 {vdd} 29.95n 100p 100p 9.4n 20n)
Rck2 ck2s ck2 1k
Ven ens 0 pwl(0 0 84.95n 0 85.05n {vdd} 224.95n {vdd} 225.05n 0)
Ren ens en 1k
Vamp amps 0 pwl(0 0 10n {vdd})
Ramp amps amp 1k
Vskip skips 0 pwl(0 0 142.95n 0 143.05n {vdd} 188.95n {vdd} 189.05n 0)
Rskip skips skip 1k
Vovr ovrs 0 0
Rovr ovrs ovr 1k

Xgate ck1 ckw en amp skip ovr hic hold dis full run skw ovq vdd vss pump5v_gate
* the supervisor's place, as in benches/loop_dut.inc: HIC low, its inputs' load on RUN, SKW and OVQ
Rhic hic vss 1k
Csup_run run vss 10f
Csup_skw skw vss 5f
Csup_ovq ovq vss 5f

* the over-voltage stop with CKW held low after 205 ns
Ven2 ens2 0 pwl(0 0 84.95n 0 85.05n {vdd})
Ren2 ens2 en2 1k
Vckw2 ckws2 0 pulse(0 {vdd} 25.05n 100p 100p 9.4n 20n 10)
Rckw2 ckws2 ckw2 1k
Vovr2 ovrs2 0 pwl(0 0 241.95n 0 242.05n {vdd})
Rovr2 ovrs2 ovr2 1k
Rskip2 skip2 vss 1k
Rhic2 hic2 vss 1k
Xovp ck1 ckw2 en2 amp skip2 ovr2 hic2 hold2 dis2 full2 run2 skw2 ovq2 vdd vss pump5v_gate
* HOLD's load: the drivers' gating, about 10 fF with wire; the others as the main copy's
Chold2 hold2 vss 10f
Cdis2 dis2 vss 10f
Cfull2 full2 vss 10f
Crun2 run2 vss 10f
Cskw2 skw2 vss 5f
Covq2 ovq2 vss 5f
Xdrv ck1 ck2 hold p1 p2 ckc ckw vdd vdd vss pump5v_clkdrv

* DIS load: the core's discharge switch gate (g5v0d10v5, about 5/0.5 um)
XLdis vss dis vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2.5 as=2.5 pd=11 ps=11
* FULL load: pump5v_amp's input inverter
XLfn vss full vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLfp vdd full vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CKC load: the comparator's clocked gates, about 20 fF
XLn1 vss ckc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLp1 vdd ckc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* plates (top plates on a stiff DC node)
Vtop vtop 0 {vdd}
XC1a vtop p1 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1b vtop p1 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1c vtop p1 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1d vtop p1 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2a vtop p2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2b vtop p2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2c vtop p2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2d vtop p2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* wire-load estimate, from the kit's layer capacitances: 4 x 0.2 pF bottom plates + 50 fF of wire a phase; goes when drawn
Cbp1 p1 0 0.85p
* wire-load estimate, from the kit's layer capacitances: 4 x 0.2 pF bottom plates + 50 fF of wire a phase; goes when drawn
Cbp2 p2 0 0.85p
* wire-load estimate, from the kit's layer capacitances: CKC route, about 10 fF; goes when drawn
Cwc ckc 0 10f
* wire-load estimate, from the kit's layer capacitances: CKW route to the logic, about 10 fF; goes when drawn
Cww ckw 0 10f

.save v(ck1) v(ckw) v(en) v(skip) v(hold) v(dis) v(full) v(p1) v(p2) v(vdd) v(ckw2) v(ovr2)
+ v(hold2)
.tran 10p 290n 0 20p uic
.control
run
meas tran vd find v(vdd) at=50n
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
meas tran dis_pre find v(dis) at=84n
meas tran hold_pre find v(hold) at=84n
meas tran p1_pre find v(p1) at=84n
meas tran p2_premax max v(p2) from=45n to=120n
meas tran tdisf when v(dis)=$&v50 fall=1 td=100n
meas tran tholdf1 when v(hold)=$&v50 fall=1 td=100n
meas tran tholdr1 when v(hold)=$&v50 rise=1 td=130n
meas tran tholdf2 when v(hold)=$&v50 fall=1 td=170n
meas tran tholdr2 when v(hold)=$&v50 rise=1 td=220n
meas tran tdisr when v(dis)=$&v50 rise=1 td=220n
meas tran tfullf when v(full)=$&v50 fall=1 td=100n
meas tran tfullr when v(full)=$&v50 rise=1 td=170n
meas tran full_pre find v(full) at=150n
meas tran tckw3 when v(ckw)=$&v50 rise=1 td=140.05n
meas tran tckw5 when v(ckw)=$&v50 rise=1 td=200.05n
meas tran p2_frozen max v(p2) from=148n to=209.9n
meas tran p1_frozen min v(p1) from=150n to=209n
meas tran p2_post max v(p2) from=265n to=290n
meas tran p1_post min v(p1) from=265n to=290n
meas tran hold2_pre max v(hold2) from=215n to=260n
meas tran tholdo when v(hold2)=$&v50 rise=1 td=250n
* times after the CK1 rise that moved them (CK1 50 % rises at 20.05 + 20k ns)
let dis_fall_ns = (tdisf - 120.05e-9)*1e9
let hold_fall_ns = (tholdf1 - 120.05e-9)*1e9
let skip_hold_rise_ns = (tholdr1 - 140.05e-9)*1e9
let skip_hold_fall_ns = (tholdf2 - 200.05e-9)*1e9
let ckw_hold_rise_ns = (tholdr1 - tckw3)*1e9
let ckw_hold_fall_ns = (tholdf2 - tckw5)*1e9
let hold_rise_off_ns = (tholdr2 - 260.05e-9)*1e9
let dis_rise_off_ns = (tdisr - 260.05e-9)*1e9
let full_fall_ns = (tfullf - 160.05e-9)*1e9
let full_rise_off_ns = (tfullr - 260.05e-9)*1e9
let ovr_hold_ns = (tholdo - 260.05e-9)*1e9
* every HOLD move inside CK1-high: its phase after the last CK1 rise, 0 to 9.5 ns
let ph1 = (tholdf1 - 20.05e-9) - 20e-9*floor((tholdf1 - 20.05e-9)/20e-9)
let ph2 = (tholdr1 - 20.05e-9) - 20e-9*floor((tholdr1 - 20.05e-9)/20e-9)
let ph3 = (tholdf2 - 20.05e-9) - 20e-9*floor((tholdf2 - 20.05e-9)/20e-9)
let ph4 = (tholdr2 - 20.05e-9) - 20e-9*floor((tholdr2 - 20.05e-9)/20e-9)
* the smallest time from a HOLD edge to the CK1 fall (50 %) that follows it (9.5 ns after the rise)
let margin = 9.5e-9 - ph1
if (9.5e-9 - ph2) < margin
  let margin = 9.5e-9 - ph2
end
if (9.5e-9 - ph3) < margin
  let margin = 9.5e-9 - ph3
end
if (9.5e-9 - ph4) < margin
  let margin = 9.5e-9 - ph4
end
let hold_margin_ns = margin*1e9
let bad = (ph1 gt 9.5e-9) + (ph2 gt 9.5e-9) + (ph3 gt 9.5e-9) + (ph4 gt 9.5e-9)
let bad = bad + (ph1 lt 0) + (ph2 lt 0) + (ph3 lt 0) + (ph4 lt 0)
let bad = bad + (dis_pre lt v90) + (hold_pre lt v90) + (p2_frozen gt v10) + (p1_frozen lt v90)
let bad = bad + (p2_post gt v10) + (p1_post lt v90) + (p2_premax gt v10)
let bad = bad + (abs(dis_fall_ns) gt 5) + (abs(dis_rise_off_ns) gt 5)
let bad = bad + (full_pre lt v90) + (full_fall_ns lt 0) + (full_fall_ns gt 5)
let bad = bad + (full_rise_off_ns lt 0) + (full_rise_off_ns gt 5)
* the prompt SKIP moves HOLD in its own period, the late one a period later, at CKW both times
let bad = bad + (skip_hold_rise_ns gt 9.5) + (skip_hold_fall_ns gt 9.5)
let bad = bad + (ckw_hold_rise_ns lt 0) + (ckw_hold_fall_ns lt 0)
* OVR with CKW held low: HOLD low before, then up just after the CK1 rise that takes OVR, at least
* 2 ns before CK1 falls
let bad = bad + (hold2_pre gt v10) + (ovr_hold_ns lt 0) + (ovr_hold_ns gt 7.5)
echo "dis_pre_en_v = $&dis_pre"
echo "hold_pre_en_v = $&hold_pre"
echo "dis_fall_after_ck1_ns = $&dis_fall_ns"
echo "hold_fall_after_ck1_ns = $&hold_fall_ns"
echo "hold_rise_after_ck1_ns = $&skip_hold_rise_ns"
echo "hold_fall_after_ck1_ns2 = $&skip_hold_fall_ns"
echo "ckw_to_hold_rise_ns = $&ckw_hold_rise_ns"
echo "ckw_to_hold_fall_ns = $&ckw_hold_fall_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "hold_rise_after_ck1_off_ns = $&hold_rise_off_ns"
echo "dis_rise_after_ck1_off_ns = $&dis_rise_off_ns"
echo "p2_max_while_skip_v = $&p2_frozen"
echo "p1_min_while_skip_v = $&p1_frozen"
echo "p2_max_after_disable_v = $&p2_post"
echo "full_fall_after_ck1_ns = $&full_fall_ns"
echo "full_rise_after_ck1_off_ns = $&full_rise_off_ns"
echo "ovr_hold_ns = $&ovr_hold_ns"
echo "ctrl_failures = $&bad"
.endc
.end
