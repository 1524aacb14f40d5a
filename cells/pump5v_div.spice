* pump5v_div: feedback divider of the 5.0 V output, VFB = k*VOUT with k = 6/25 = 0.24 (hand-written).
* First cut: VOUT 5.0 V <-> VFB 1.2 V; a later issue centres k on the simulated ripple shift.
*
* Resistors: 25 identical res_high_po units (ratio set by unit count, 19 top / 6 bottom), so the
* ratio follows neither sheet resistance, temperature nor head resistance to first order.
* Unit W=0.69 L=67 um: 409 Ohm head + 325 Ohm/sq x 67.2/0.69 sq = 32.1 kOhm; 25 units = 0.80 MOhm
* (at most 1 MOhm; 6.2 uA at 5 V nominal, still above 5 uA at the high-resistance corner, +14 %).
* Unit area 46 um2: body mismatch 2.06 %/sqrt(W*L) = 0.30 %, head 6.3 %/sqrt(W) of 409 Ohm = 0.10 %
* of the unit, together 0.32 % per unit; ratio sigma = (1-k)*0.32 %*sqrt(1/6+1/19) = 0.11 %
* (target <= 0.2 %; checked by the mismatch run of benches/blk_div.sp).
* Body terminal b on VSS: the poly lies on 0.33 um of STI over the p-substrate and forms no junction
* with it, so nothing can forward-bias; the terminal only carries the poly-to-substrate capacitance
* (0.106 fF/um2, ~5 fF a unit). The most any unit sees to the substrate is 5.0 V (the top unit; up to
* ~5.4 V at start-up overshoot), across field oxide rated far above that. Every unit's r0 faces VOUT.
*
* Speed-up pair: Ctop (VOUT-VFB) / Cbot (VFB-VSS) = Rbot/Rtop = 6/19, so the capacitive and the
* resistive dividers agree and the ratio holds from DC to 100 MHz (pole-zero cancellation).
* Ctop = 15.8 x 15.8 um MIM = 0.50 pF. Cbot = 27.45 x 27.45 um = 1.51 pF, which with the
* comparator's input gate, the VFB wire estimate (10 fF) and the string's poly-to-substrate share
* makes the cap ratio; the exact size is the minimax of the AC run of benches/blk_div.sp (ratio error
* within about +-2 % from DC to 100 MHz). What is left is the string's own distributed capacitance
* to substrate (25 x ~5 fF): it pulls the 1-30 MHz band low and lets the pure MIM ratio take over
* above; the error falls as 1/Ctop (about +-1.1 % at Ctop = 1 pF), but 2 pF in all on VFB matches
* the comparator's 2.0 pF on VREF (R1), and +-2 % of a ~100 mV ripple is ~2 mV at the output.
* MIM orientation: Ctop's bottom plate (c1, met3) on VOUT, the stiff node, so its parasitic to
* substrate loads the output and not the tap; Cbot's bottom plate on VSS. Ctop holds 3.8 V and Cbot
* 1.2 V, inside the MIM model's 5 V.
.subckt pump5v_div VOUT VFB VSS

* top string, 19 units from VOUT down to VFB
XRT01 VOUT T18 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT02 T18 T17 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT03 T17 T16 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT04 T16 T15 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT05 T15 T14 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT06 T14 T13 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT07 T13 T12 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT08 T12 T11 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT09 T11 T10 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT10 T10 T9 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT11 T9 T8 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT12 T8 T7 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT13 T7 T6 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT14 T6 T5 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT15 T5 T4 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT16 T4 T3 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT17 T3 T2 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT18 T2 T1 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRT19 T1 VFB VSS sky130_fd_pr__res_high_po W=0.69 L=67

* bottom string, 6 units from VFB down to VSS
XRB1 VFB B5 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRB2 B5 B4 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRB3 B4 B3 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRB4 B3 B2 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRB5 B2 B1 VSS sky130_fd_pr__res_high_po W=0.69 L=67
XRB6 B1 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=67

* speed-up pair (sizes above)
XCT VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCB VFB VSS sky130_fd_pr__cap_mim_m3_1 W=27.45 L=27.45

* wire-load estimate, from the kit's layer capacitances: ~100 um of met1/met2 from the divider to
* the comparator at ~0.1 fF/um, goes when drawn
CVFBW VFB VSS 10f
.ends pump5v_div
