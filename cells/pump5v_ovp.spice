* pump5v_ovp: over-voltage stop, OVR = 1 when VOUT is above VREF / k_ov (5.6 V)
* A second sense path beside the regulation loop. It reads VOUT through its own string and its
* own comparator, clocked from CK1 by its own chain, so a broken divider, a stuck CKC or CKW or a
* stuck main comparator leaves it working.
* Schematic with estimated wire loads: the block is not drawn. The wire capacitances below are
* estimates from the kit's layer capacitances, written as plain capacitors.
*
* String: 28 identical res_high_po units, 22 over 6, k_ov = 6/28 = 3/14, trip point VREF / k_ov =
* 5.600 V. Unit W=0.69 L=460 um, 217 kOhm at tt: the string draws about 1 uA at 6 V at tt and
* 1.2 uA at ss_cold, low res and cold.
* Inner nodes, which the loop benches preset with .ic: T1..T21 above the tap, numbered upward
* from VOV (T21 next to VOUT), and B1..B5 below it, numbered upward from VSS (B5 next to VOV).
* At DC, T(n) = VOUT (6 + n)/28, VOV = VOUT 6/28 and B(m) = VOUT m/28.
.subckt pump5v_ovp VOUT VREF CK1 OVR VDD VSS

* TOP STRING, 22 UNITS FROM VOUT DOWN TO VOV
* 460 um, not the main divider's 69 um: at ss_cold the plates' floor is in dropout and the
* open-loop output at the floor falls away with every microampere taken from it, so the string
* draws about 1 uA (120 um units, 4.6 uA, left open_floor falling through 5.28 V at 45 mV/us).
* The body terminal carries only the poly's capacitance to the substrate.
XRT01 VOUT T21 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT02 T21 T20 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT03 T20 T19 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT04 T19 T18 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT05 T18 T17 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT06 T17 T16 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT07 T16 T15 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT08 T15 T14 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT09 T14 T13 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT10 T13 T12 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT11 T12 T11 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT12 T11 T10 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT13 T10 T9 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT14 T9 T8 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT15 T8 T7 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT16 T7 T6 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT17 T6 T5 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT18 T5 T4 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT19 T4 T3 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT20 T3 T2 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT21 T2 T1 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRT22 T1 VOV VSS sky130_fd_pr__res_high_po W=0.69 L=460

* BOTTOM STRING, 6 UNITS FROM VOV DOWN TO VSS
XRB1 VOV B5 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRB2 B5 B4 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRB3 B4 B3 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRB4 B3 B2 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRB5 B2 B1 VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRB6 B1 VSS VSS sky130_fd_pr__res_high_po W=0.69 L=460

* DUMMIES
* one at each end of the row, as in pump5v_div, so the outer units etch like the inner ones
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=460
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=460

* SPEED-UP PAIR
* About 4 pF on the tap, as on VREF in the top cell, where this block's comparator and the loop's
* each put 2 pF: the tail's kick then moves both inputs alike, where 2 pF here took twice VREF's.
* Ctop 2 x 14.7 um (0.87 pF) over Cbot 2 x 27.6 um (3.08 pF), a little above Rbot/Rtop = 6/22
* because the long string's own capacitance to the substrate pulls the 1 to 10 MHz band low.
* With 120 um units the ratio stayed within -2.9 % and +3.1 % of DC from 1 kHz to 100 MHz at the
* three corners (an .ac run of the string, the pair and the extracted comparator); the 460 um
* units carry about four times that capacitance, and the .ac run was not made again.
* Units of at most 30 um, the generator's limit. Ctop's bottom plates (met3) on VOUT, the stiff
* node.
XCT1 VOV VOUT sky130_fd_pr__cap_mim_m3_1 W=14.7 L=14.7
XCT2 VOV VOUT sky130_fd_pr__cap_mim_m3_1 W=14.7 L=14.7
XCB1 VOV VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6
XCB2 VOV VSS sky130_fd_pr__cap_mim_m3_1 W=27.6 L=27.6
* wire-load estimate: about 30 um of met2 from the string to both plates and the comparator
CVOVW VOV VSS 5f

* CLOCK CKO, CK1 DELAYED ABOUT 5.5 NS, BACK LOW WHEN CK1 FALLS
* The comparator decides at CKO's rise, after the loop's comparator (CKC, about 3 ns) and P1's
* edge, and more than 3.5 ns before CK1 falls, P1 falls and P2 rises. OVR then stands settled
* about 13 ns before the logic takes it at the next CK1 rise.
* The evaluation is kept short because its kick on VREF, which the 10 kOhm source and the two
* cells' 4 pF hold for about 40 ns, is not all given back by the next CKC: the VREF pin stands
* about 2.8 mV high there, some 0.6 mV for each ns of evaluation.
* The delay is half inverters and half RC, because the two spread in opposite senses over the
* corners (slow transistors come with low res and cap, fast ones with high).
* long-L inverters as in the drivers' CKC chain, L=2 against its 2.35: about 2.1 ns for the pair
* at tt in a run of the chain alone
XD1n D1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1p D1 CK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2p D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* D2 high discharges DR through 0.69 x 30 um (about 14 kOhm) into 10 x 10 um (about 0.2 pF)
XD3n DN D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD DR DN VSS sky130_fd_pr__res_high_po W=0.69 L=30
XCD DR VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* 2 um recharges the MIM within 1 ns of D2 falling, so each period starts from VDD
XD3p DR D2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* square the ramp
XD4n D4 DR VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XD4p D4 DR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND2(D4, CK1): ends the evaluation at CK1's fall and not a chain delay later
XG1n D5 D4 GM VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG2n GM CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1p D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XG2p D5 CK1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* 2/5, the drivers' CKC buffer, so both comparators see the same clock edge
XD6n CKO D5 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6p CKO D5 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wire-load estimate: about 50 um of met1 to the comparator's clock pins
CCKOW CKO VSS 5f

* COMPARATOR
* the loop's comparator cell, unchanged: OVR = 1 when VOV > VREF, held through the precharge
Xcmp CKO VOV VREF OVR VDD VSS pump5v_cmp
.ends pump5v_ovp
