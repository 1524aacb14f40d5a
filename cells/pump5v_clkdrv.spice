* pump5v_clkdrv: clock drivers of the pump5v charge pump, with pulse-skip gating. Hand-written.
*   P1  = CK1 OR HOLD       : NOR2(CK1, HOLD)  -> I1 -> I2 -> I3 -> four bottom plates
*   P2  = CK2 AND NOT HOLD  : NAND2(CK2, HOLDB) -> I1 -> I2 -> I3 -> four bottom plates
*   CKC = CK1 delayed about 3 ns by four inverters (two long-L): the comparator's clock
* 1.8 V devices only (the plates swing 0..VDD). Both paths have the same topology and the same
* I1/I2/I3 sizes, and NOR and NAND have about the same drive, so their edges and delays match
* (blk_clkdrv, tt: CK1->P1 and CK2->P2 within 15 ps).
*
* Load of each chain until the core is wired in: four cap_mim_m3_1 of about 2.5 pF, 0.2 pF of
* bottom-plate parasitic each, 50 fF of wire: C = 10.85 pF.
* Edge rate: 10-90 % edges of 1 to 2 ns at the plates (design-review R3: the well rule relies
* on edges no faster than 1 ns). Aim 1.35 ns at tt, so that ss_cold (1.62 V) stays under 2 ns
* and ff_hot over 1 ns. As a resistor, R = t_r/(2.2 C) = 1.35 ns/(2.2 x 10.85 pF) = 57 Ohm; a
* 1.8 V NMOS of L = 0.15 is about 2.2 kOhm.um and a PMOS about 5.5 kOhm.um as such a resistor,
* which gives 39 um and 96 um. The MOSFET is nearer a current source over most of the swing, so
* the block bench settled on NMOS 28 um and PMOS 90 um (PMOS/NMOS = 3.2 for equal edges); it
* measured rise/fall 1.36/1.34 ns at tt, 1.80/1.34 at ss_cold, 1.26/1.46 at ff_hot.
* I3 is sized for that edge, not for fan-out (about 90 into the plates, on purpose). The stages
* before it taper by about 3.5 (fan-out 3-4), so each of their edges stays near 0.1-0.2 ns and
* I3 sees a sharp input (little shoot-through in the biggest stage).
* Non-overlap: the clocks give 0.5 ns between the 50 % points; slow plate edges eat into it. I1
* has a weak, long-L pull-up, and I1 rises only on a plate RISING edge: every plate rising edge
* is held back by the same skew (about 0.45 ns at tt), in both paths alike, which widens the
* non-overlap at the plates without any supply current. It is kept small because it also
* delays P1's rise, and the comparator decides at CKC, after the packet launched by P1 has
* landed (P1 50 % at 1.2 to 2.2 ns after CK1, CKC at about 2.5 to 3.9 ns).
* Supply current beyond the plate charge: the chains' own gate and drain capacitance (about
* 0.45 pF a chain, 1.4 x I3's own) and shoot-through, plus the bottom-plate parasitic; budget
* about 0.1 mA at tt pumping half the time.
* Junction areas: single-finger formula (ad=as=0.29*W, pd=ps=2*(W+0.29)); wide devices are
* repeated unit instances (no m=), which over-states their drain perimeter: conservative.
.subckt pump5v_clkdrv CK1 CK2 HOLD P1 P2 CKC VDD VSS

* ---- HOLDB = NOT HOLD for the P2 gate. Not in a clock path: HOLD moves just after CK1 rises
* ---- and HOLDB has 9.5 ns to settle before CK2 rises. Minimum size.
XHn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==== P1 path ===================================================================================
* NOR2(CK1, HOLD) -> x1 = NOT P1. Drives I1 (about 2.5 um2 of gate, 2.1 of it I1's long PMOS).
* Parallel NMOS 1.4 each; series PMOS 5.6 each (2 in series x mobility ratio about 2: 4 x the
* NMOS for the same drive both ways). Load on CK1 with CKC's first stage: about 45 fF, 45 ps
* through the bench's 1 kOhm.
XG1n1 x1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1n2 x1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1p1 g1m HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XG1p2 x1 CK1 g1m VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
* I1: x1 -> a1. NMOS 2.6 (fast: a plate FALLING edge); PMOS 3/0.7 (weak: a plate RISING edge is
* held back, the non-overlap skew; L = 0.7 gives 0.3 to 0.6 ns over the corners).
XA1n a1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XA1p a1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58
* I2: a1 -> b1. FO 3.5 into I3's 118 um: NMOS 10 (2 x 5), PMOS 24 (3 x 8).
XB1n1 b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB1n2 b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB1p1 b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1p2 b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB1p3 b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I3: b1 -> P1, the plate driver, sized for the edge (above): NMOS 28 (4 x 7), PMOS 90 (9 x 10).
XC1n1 P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC1n2 P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC1n3 P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC1n4 P1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC1p1 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p2 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p3 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p4 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p5 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p6 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p7 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p8 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p9 P1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ==== P2 path (I1, I2, I3 the same as in P1's path) ==============================================
* NAND2(CK2, HOLDB) -> x2 = NOT P2. Series NMOS 2.8 each (= 1.4 alone, the NOR's NMOS),
* parallel PMOS 2.8 each (one alone = half the NOR's series pair of 5.6: the same drive).
XG2n1 x2 CK2 g2m VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2n2 g2m HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p1 x2 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p2 x2 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* I1 (weak long-L pull-up, as in P1's path)
XA2n a2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XA2p a2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58
* I2
XB2n1 b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB2n2 b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XB2p1 b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2p2 b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2p3 b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I3: the plate driver
XC2n1 P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC2n2 P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC2n3 P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC2n4 P2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC2p1 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p2 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p3 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p4 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p5 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p6 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p7 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p8 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p9 P2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ==== CKC: CK1 delayed about 3 ns ===============================================================
* Two long-L inverters make the delay: each drives the next one's long gate (about 3.3 um2,
* about 30 fF) through a channel of W/L = 0.42/2.35 (N) or 1/2.35 (P): about 1.3 ns each at tt.
* Plain inverters give no ideal delay and track the P1 path over the corners (both slow at
* ss_cold). A short inverter (0.7/1.7) restores a sharp edge and the last one (2/5) drives the
* comparator's clock (about 20 fF of gates plus 10 fF of wire, FO about 3). Four inversions:
* CKC in phase with CK1. Measured 3.0 ns at tt, 2.6 ns at ff_hot, 3.8 ns at ss_cold.
XD1n d1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1p d1 CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3n d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XD3p d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XD4n CKC d3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4p CKC d3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends pump5v_clkdrv
