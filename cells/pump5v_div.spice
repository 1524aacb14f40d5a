* pump5v_div: feedback divider of the 5.0 V output, VFB = k*VOUT with k = 8/33 = 0.2424 (hand-written).
* The trip point VREF/k = 4.95 V sits below 5.0 V by the loop's ripple shift: the output's mean over
* whole limit cycles runs above the trip point, by about +10 mV (ss_cold, 50 uA) to +95 mV (ff_hot,
* 0 uA; reg bench with k = 6/25, schematic, no mismatch), so the trip point is set to put the middle
* of that spread on 5.0 V.
*
* Resistors: 33 identical res_high_po units (ratio set by unit count, 25 top / 8 bottom), so the
* ratio follows neither sheet resistance, temperature nor head resistance to first order.
* Unit W=0.69 L=52 um: 409 Ohm head + 325 Ohm/sq x 52.2/0.69 sq = 25.0 kOhm; 33 units = 0.83 MOhm
* (at most 1 MOhm; 6.1 uA at 5 V at tt, 5.1 uA at ff_hot's high-resistance corner, benches/blk_div.sp).
* Unit area 36 um2: body mismatch 2.06 %/sqrt(W*L) = 0.34 %, head 6.3 %/sqrt(W) of 409 Ohm = 0.12 %
* of the unit, together 0.37 % per unit; ratio sigma = (1-k)*0.37 %*sqrt(1/8+1/25) = 0.11 %
* (target <= 0.2 %; about 16 mV at the output for 3 sigma).
* Body terminal b on VSS: the poly lies on 0.33 um of STI over the p-substrate and forms no junction
* with it, so nothing can forward-bias; the terminal only carries the poly-to-substrate capacitance
* (0.106 fF/um2, ~4 fF a unit). The most any unit sees to the substrate is 5.0 V (the top unit; up to
* ~5.4 V at start-up overshoot), across field oxide rated far above that. Every unit's r0 faces VOUT.
*
* Speed-up pair: Ctop (VOUT-VFB) / Cbot (VFB-VSS) about Rbot/Rtop = 8/25, so the capacitive and the
* resistive dividers agree and the ratio holds from DC to 100 MHz (pole-zero cancellation).
* Ctop = 15.8 x 15.8 um MIM = 0.50 pF. Cbot = 27.3 x 27.3 um = 1.5 pF, which with the comparator's
* input gate, the VFB wire estimate (10 fF) and the string's poly-to-substrate share makes the cap
* ratio; the size is the minimax of the AC run of benches/blk_div.sp over 27.0 to 28.0 um: ratio
* error at most 2.3 % (tt), 2.5 % (ss_cold), 2.6 % (ff_hot) from 1 kHz to 100 MHz
* (`signoff sim signoff/pump5v.toml blk_div --corner C --samples 0`). What is left is the string's
* own distributed capacitance to substrate (33 x ~4 fF): it pulls the 1-30 MHz band low and lets
* the pure MIM ratio take over above; the error falls as 1/Ctop, but 2 pF in all on VFB matches
* the comparator's 2.0 pF on VREF, and 2.6 % of a ~100 mV ripple is ~3 mV at the output.
* MIM orientation: Ctop's bottom plate (c1, met3) on VOUT, the stiff node, so its parasitic to
* substrate loads the output and not the tap; Cbot's bottom plate on VSS. Ctop holds 3.8 V and Cbot
* 1.2 V, inside the MIM model's 5 V.
.subckt pump5v_div VOUT VFB VSS

* top string, 25 units from VOUT down to VFB
XRT01 VOUT T24 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT02 T24 T23 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT03 T23 T22 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT04 T22 T21 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT05 T21 T20 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT06 T20 T19 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT07 T19 T18 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT08 T18 T17 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT09 T17 T16 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT10 T16 T15 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT11 T15 T14 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT12 T14 T13 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT13 T13 T12 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT14 T12 T11 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT15 T11 T10 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT16 T10 T9 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT17 T9 T8 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT18 T8 T7 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT19 T7 T6 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT20 T6 T5 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT21 T5 T4 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT22 T4 T3 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT23 T3 T2 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT24 T2 T1 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRT25 T1 VFB VSS sky130_fd_pr__res_high_po W=0.69 L=52

* bottom string, 8 units from VFB down to VSS
XRB1 VFB B7 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB2 B7 B6 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB3 B6 B5 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB4 B5 B4 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB5 B4 B3 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB6 B3 B2 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB7 B2 B1 VSS sky130_fd_pr__res_high_po W=0.69 L=52
XRB8 B1 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=52

* speed-up pair (sizes above)
XCT VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCB VFB VSS sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3

* wire-load estimate, from the kit's layer capacitances: ~100 um of met1/met2 from the divider to
* the comparator at ~0.1 fF/um, goes when drawn
CVFBW VFB VSS 10f
.ends pump5v_div
