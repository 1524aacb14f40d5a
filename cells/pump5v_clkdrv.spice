* pump5v_clkdrv: clock drivers of the pump5v charge pump, with pulse-skip gating. Hand-written.
*   P1  = CK1 OR HOLD       : NOR2(CK1, HOLD)   -> I1 -> predrivers -> output stage -> four plates
*   P2  = CK2 AND NOT HOLD  : NAND2(CK2, HOLDB) -> I1 -> predrivers -> output stage -> four plates
*   CKC = CK1 delayed about 3 ns by four inverters (two long-L): the comparator's clock
*   CKW = CKC delayed about 2.1 ns by a matched chain: the logic's window clock
* 1.8 V devices only (the plates swing 0..VDD). Both paths have the same topology and sizes.
* The sizes' trial history is in docs/failures.md, "Clock drivers".
*
* Load. In the loop a bottom plate sees Cp (4.2 pF) in series with its pumped node's Cs (about
* 0.12 pF) while that stage's switches are off, plus 37 fF of bottom-plate parasitic: about
* 0.16 pF a plate, 0.65 pF a phase. Once a switch conducts the plate sees nearly all of Cp: up to
* about 17 pF a phase.
* Slew control: each output device's gate has a Miller MIM (10 x 10 um, about 0.2 pF) from the
* plate and is turned ON through a res_high_po resistor in series with a strong switch, and OFF
* by a strong device (break before make). While the load is light the gate sits on a plateau and
* the plate slews at (VDD - Vplateau)/(R C_M); in the heavy part the gate charges through R.
* A resistor, not a weak MOSFET, sets the slew: its value moves -18 % (ss_cold, low res corner,
* cold) to +19 % (ff_hot, high res corner, hot) over the corners, a MOSFET's current about 2x,
* and the resistor's rise when hot works against the hot output devices' lost drive.
* Measured in the loop (reg, 50 uA, `signoff sim signoff/pump5v.toml reg --corner C --samples 0
* --at iload=5e-5`): 10-90 % edges 0.98-1.29 ns ss_cold, 1.15-1.54 ns tt, 1.49-1.77 ns ff_hot;
* 50 % non-overlap 0.28 / 0.22 / 0.15 ns.
* Non-overlap: the clocks give 0.5 ns. A stage's nfet drain (node A) falls with its plate; its
* refill switch (gate B) needs about Vtn plus overdrive below the stage input to carry
* Cp dV/dt unless the other plate is already rising, and the nfet's drain junction to its p-well
* must stay under 0.5 V of forward bias (docs/design.md, "The pump core"). So the rising edges
* are made early: the rising-edge resistor (the output PMOS gate's pull-down, 0.69 x 1.9 um) is
* about half the falling-edge one (0.69 x 3.4 um), and I1's pull-up is strong; 50 % non-overlap
* is then 0.15-0.3 ns, still positive.
* Junction areas: single-finger formula (ad=as=0.29*W, pd=ps=2*(W+0.29)); wide devices are
* repeated unit instances (no m=), which over-states their drain perimeter: conservative.
.subckt pump5v_clkdrv CK1 CK2 HOLD P1 P2 CKC CKW VDD VSS

* ---- HOLDB = NOT HOLD for the P2 gate. Not in a clock path: HOLD moves just after CK1 rises
* ---- and HOLDB has 9.5 ns to settle before CK2 rises. Minimum size.
XHn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==== P1 path ================================================================================
* NOR2(CK1, HOLD) -> x1 = NOT P1. Parallel NMOS 1.4 each; series PMOS 5.6 each (2 in series x
* mobility ratio about 2: 4 x the NMOS for the same drive both ways). Drives I1 (about 3 um2).
XG1n1 x1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1n2 x1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1p1 g1m HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XG1p2 x1 CK1 g1m VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
* I1: x1 -> a1 (= P1). PMOS 8 strong, NMOS 1.4: a1 rises a little faster than it falls, so
* the plate RISING edge starts early (part of the non-overlap trim). Drives the four predriver
* gates (about 12 um2, 0.1 pF).
XA1n a1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XA1p a1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Output NMOS gate bn1: NMOS 3 strong (turns the output NMOS off before the plate rises);
* PMOS switch 6 (a few hundred ohm, small beside R) in series with res_high_po 0.69 x 3.4 um:
* sets the plate FALLING edge, 1.2 to 1.8 ns over the corners.
XBn1n bn1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBn1s rn1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn1 rn1 bn1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
* Output PMOS gate bp1: PMOS 6 strong (turns the output PMOS off fast); NMOS switch 3 in
* series with res_high_po 0.69 x 1.9 um: sets the plate RISING edge, about half the falling
* edge's R, so the rise starts early.
XBp1p bp1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp1s rp1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp1 bp1 rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=1.9
* Miller MIMs, 10 x 10 um (about 0.2 pF each): top plate (capm) on the gate, bottom plate
* (met3) on the plate line.
XMn1 bn1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp1 bp1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Output stage: NMOS 50 (10 x 5), PMOS 100 (10 x 10). The gate only reaches full drive late in
* an edge (RC through R), so the heavy part of the edge (switches conducting, up to 17 pF) is
* carried at partial drive and the devices are sized for ff_hot (hot, weakest); NMOS 50 brings
* the falls (slower at ff_hot) towards the rises.
XC1n0 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n1 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n2 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n3 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n4 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n5 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n6 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n7 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n8 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n9 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1p0 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p1 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p2 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p3 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p4 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p5 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p6 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p7 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p8 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p9 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ==== P2 path ================================================================================
* NAND2(CK2, HOLDB) -> x2 = NOT P2. Series NMOS 2.8 each (= 1.4 alone, the NOR's NMOS),
* parallel PMOS 2.8 each (one alone = half the NOR's series pair of 5.6: the same drive).
XG2n1 x2 CK2 g2m VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2n2 g2m HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p1 x2 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p2 x2 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* I1: x2 -> a2 (= P2). PMOS 8 strong, NMOS 1.4: a2 rises a little faster than it falls, so
* the plate RISING edge starts early (part of the non-overlap trim). Drives the four predriver
* gates (about 12 um2, 0.1 pF).
XA2n a2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XA2p a2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Output NMOS gate bn2: NMOS 3 strong (turns the output NMOS off before the plate rises);
* PMOS switch 6 (a few hundred ohm, small beside R) in series with res_high_po 0.69 x 3.4 um:
* sets the plate FALLING edge, 1.2 to 1.8 ns over the corners.
XBn2n bn2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBn2s rn2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn2 rn2 bn2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
* Output PMOS gate bp2: PMOS 6 strong (turns the output PMOS off fast); NMOS switch 3 in
* series with res_high_po 0.69 x 1.9 um: sets the plate RISING edge, about half the falling
* edge's R, so the rise starts early.
XBp2p bp2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp2s rp2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp2 bp2 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=1.9
* Miller MIMs, 10 x 10 um (about 0.2 pF each): top plate (capm) on the gate, bottom plate
* (met3) on the plate line.
XMn2 bn2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp2 bp2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Output stage: NMOS 50 (10 x 5), PMOS 100 (10 x 10). The gate only reaches full drive late in
* an edge (RC through R), so the heavy part of the edge (switches conducting, up to 17 pF) is
* carried at partial drive and the devices are sized for ff_hot (hot, weakest); NMOS 50 brings
* the falls (slower at ff_hot) towards the rises.
XC2n0 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n1 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n2 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n3 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n4 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n5 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n6 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n7 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n8 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n9 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2p0 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p1 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p2 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p3 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p4 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p5 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p6 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p7 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p8 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p9 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* ==== CKW: CKC delayed by a matched chain, the logic's window clock ============================
* A copy of CKC's chain, so that it spreads over the corners as CKC does: its own copy of D4
* (W0, 0.7/1.7 from d3, in phase with CKC, so the comparator's clock carries no extra load),
* then two long-L inverters (0.42/1.9, 1/1.9) each driving the next one's gate as D1/D2 do, with
* the same edge senses (the first pulls down with its NMOS on CKC's rise, the second up), and two
* short ones; the last drives the window flop's clock pin (about 2 fF) and about 10 fF of wire.
* The long pair's L = 1.9 um sets the window: HOLD moves at CKW plus the flop and a gate (0.25 ns
* at ff_hot, 0.55 ns at ss_cold) and must move at least 2 ns before CK1 falls, while the
* comparator needs CKW - CKC for its decision. benches/blk_clkdrv.sp (`signoff sim
* signoff/pump5v.toml blk_clkdrv --corner C --samples 0`): CK1 to CKW 5.20 ns tt, 6.60 ns ss_cold,
* 4.48 ns ff_hot; CKW - CKC 2.14 / 2.74 / 1.84 ns. benches/blk_ctrl.sp: HOLD 4.00 / 2.37 / 4.80 ns
* before CK1 falls. benches/tie.sp (near ties): HOLD 3.97 / 2.34 / 4.77 ns before CK1 falls; CKC
* to SKIP at 1 mV 0.89 / 0.86 / 0.62 ns, 0.77 / 1.39 / 0.73 ns inside CKW - CKC - 0.5 ns.
XW0n w0 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW0p w0 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XW1n w1 w0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW1p w1 w0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2n w2 w1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2p w2 w1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3n w3 w2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW3p w3 w2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XW4n CKW w3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW4p CKW w3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
.ends pump5v_clkdrv
