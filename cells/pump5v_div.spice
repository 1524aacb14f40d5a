* pump5v_div: feedback divider of the 5.0 V output, VFB = k VOUT with k = 6/25 = 0.24
* The trip point VREF/k is 5.000 V. In the default mode the packets are small, so the ripple shift
* of the means is small too (about -6 to +29 mV with k = 8/33, reg on the extracted core, no
* mismatch), and the trip point sits on 5.0 V itself.
*
* Resistors: 25 identical res_high_po units, 19 over 6, so the ratio follows neither sheet
* resistance, temperature nor head resistance to first order.
* Unit W=0.69 L=69 um: 409 Ohm head + 325 Ohm/sq x 69.2/0.69 sq = 33.0 kOhm; 25 units = 0.83 MOhm,
* about 6 uA at 5 V. The string is part of the output's load: at ss_cold, where the floor is in
* dropout, 0.63 MOhm (10 uA) left the open-loop output at the floor falling through 5.49 V at
* 21 mV/us, where 0.83 MOhm settles near 5.6 V.
* Unit area 48 um2: body mismatch 2.06 %/sqrt(W*L) = 0.30 %, head 6.3 %/sqrt(W) of 409 Ohm = 0.09 %
* of the unit, together 0.31 % per unit; ratio sigma = (1-k) x 0.31 % x sqrt(1/6+1/19) = 0.11 %
* (target <= 0.2 %).
* Body terminal b on VSS: the poly lies on STI over the p-substrate and forms no junction with it;
* the terminal only carries the poly-to-substrate capacitance (about 4 fF a unit).
* Drawn by layout/pump5v_div.py: the 25 units and the two dummies in one row, the bottom units at
* slots 2, 7, 10, 14, 17 and 22 of 25 (common centroid), each string turning at the unit heads, so
* the drawn units alternate in direction (the model's head and body are symmetric).
*
* Speed-up pair: Ctop (VOUT-VFB) / Cbot (VFB-VSS) about Rbot/Rtop = 6/19, so the capacitive and the
* resistive dividers agree and the ratio holds from DC to 100 MHz. 2 pF in all on VFB matches the
* comparator's 2.0 pF on VREF. Ctop = 15.8 x 15.8 um MIM = 0.50 pF. Cbot = 27.6 x 27.6 um = 1.54 pF,
* which with the comparator's input gate and the string's poly-to-substrate share makes the cap
* ratio. The size is the minimax of blk_div's AC run on the drawn divider with 52 um units
* (extracted, 27.5 to 27.7 um). With the 69 um units the string's own capacitance to the substrate
* is a third larger and pulls the 1-30 MHz band lower: the ratio error is at most 2.9 % (tt),
* 3.1 % (ss_cold) and 2.7 % (ff_hot) from 1 kHz to 100 MHz on the extracted divider (`signoff sim
* signoff/pump5v.toml blk_div --corner C --samples 0`), about 3 mV at the output for 100 mV of
* ripple.
* MIM orientation: Ctop's bottom plate (c1, met3) on VOUT, the stiff node, so its parasitic to
* substrate loads the output and not the tap; Cbot's bottom plate on VSS.
.subckt pump5v_div VOUT VFB VSS

* TOP STRING, 19 UNITS FROM VOUT DOWN TO VFB
XRT01 VOUT T18 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT02 T18 T17 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT03 T17 T16 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT04 T16 T15 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT05 T15 T14 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT06 T14 T13 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT07 T13 T12 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT08 T12 T11 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT09 T11 T10 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT10 T10 T9 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT11 T9 T8 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT12 T8 T7 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT13 T7 T6 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT14 T6 T5 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT15 T5 T4 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT16 T4 T3 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT17 T3 T2 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT18 T2 T1 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRT19 T1 VFB VSS sky130_fd_pr__res_high_po W=0.69 L=69

* BOTTOM STRING, 6 UNITS FROM VFB DOWN TO VSS
XRB1 VFB B5 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRB2 B5 B4 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRB3 B4 B3 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRB4 B3 B2 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRB5 B2 B1 VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRB6 B1 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=69

* DUMMIES
* One at each end of the row, both heads on the substrate ring (VSS), so that the outer units etch
* like the inner ones.
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=69
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=69

* SPEED-UP PAIR
XCT VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCB VFB VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6
.ends pump5v_div
