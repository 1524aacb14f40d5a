* pump5v_clkdrv: clock drivers of the pump5v charge pump, with pulse-skip gating. Hand-written.
*   P1  = CK1 OR HOLD       : NOR2(CK1, HOLD)   -> I1 -> predrivers -> output stage -> four plates
*   P2  = CK2 AND NOT HOLD  : NAND2(CK2, HOLDB) -> I1 -> predrivers -> output stage -> four plates
*   CKC = CK1 delayed about 3 ns by four inverters (two long-L): the comparator's clock
*   CKW = CKC delayed about 1.6 ns by a res_high_po and MIM delay: the logic's window clock
* 1.8 V devices only. The output stages run from VDDP (pump5v_amp: VDD at full swing, or the floor
* of about 1.25 to 1.5 V), so the plates swing 0..VDDP; gating, predrivers and CKC/CKW run from VDD.
* Both paths have the same topology and sizes. The sizes' trial history is in docs/failures.md,
* "Clock drivers".
*
* Load. In the loop a bottom plate sees Cp (4.2 pF) in series with its pumped node's Cs (about
* 35 fF, extracted) while that stage's switches are off, plus about 54 fF of bottom-plate parasitic
* and trunk (214 fF on P1, 217 fF on P2, extracted). Once a switch conducts the plate sees nearly
* all of Cp: up to about 17 pF a phase.
* Slew limit: 0.35 to 0.9 V/ns at the plates (80 % of the swing over the 10-90 % time), at full
* swing and at the floor. The upper end is the well rule's: a boosted node's drain junction is held
* only by its switch's channel, the former drivers' fastest edge was 0.84 V/ns in benches/
* blk_clkdrv.sp, and with them the loop kept the worst well bias to 0.44 V (ff_hot, limit 0.5 V);
* the floor's boosted excursion is smaller, so full swing binds. The lower end is timing's: at the
* 1.5 V floor the 10-90 % edge is then at most 3.4 ns and every plate edge reaches 90 % within
* about 4.5 ns of its clock edge, leaving more than half of the 9.5 ns phase to the packet.
* Slew control: each output device's gate has a Miller MIM (10 x 10 um, about 0.2 pF) from the
* plate and is turned ON through a res_high_po resistor in series with a strong switch, and OFF
* by a strong device (break before make). While the load is light the gate sits on a plateau and
* the plate slews at Vplateau/(R C_M); in the heavy part the gate charges through R.
* A resistor, not a weak MOSFET, sets the slew: its value moves -18 % (ss_cold, low res corner,
* cold) to +19 % (ff_hot, high res corner, hot) over the corners, a MOSFET's current about 2x,
* and the resistor's rise when hot works against the hot output devices' lost drive.
* The falling edge is VDDP-blind (NMOS gate driven 0..VDD), so its slew is the same in both modes.
* The rising edge is not: the output PMOS's source is at VDDP while its gate swings 0..VDD, so at
* the floor it turns on later and with Vsg = VDDP, about 0.3 V over its threshold, and the edge is
* then set by the device, not by R. The PMOS is therefore wide (240 um) for the floor, and its R
* (0.69 x 2.6 um) holds the full-swing edge under the limit.
* Measured (benches/blk_clkdrv.sp, `signoff sim signoff/pump5v.toml blk_clkdrv --corner C
* --samples 0 [--at vddp=V]`, 2026-12-25): full swing 0.66-0.89 V/ns, floor (1.5 / 1.35 /
* 1.25 V at ss_cold / tt / ff_hot) 0.38-0.78 V/ns; 50 % non-overlap 0.28-0.61 ns at full swing,
* 1.0-1.9 ns at the floor.
* Non-overlap: the clocks give 0.5 ns. A stage's nfet drain (node A) falls with its plate; its
* refill switch (gate B) needs about Vtn plus overdrive below the stage input to carry
* Cp dV/dt unless the other plate is already rising, and the nfet's drain junction to its p-well
* must stay under 0.5 V of forward bias (docs/design.md, "The pump core"). So the rising edges
* are made early: the rising-edge resistor is shorter than the falling-edge one (0.69 x 3.4 um),
* and I1's pull-up is strong; 50 % non-overlap stays positive. At the floor the rise is the slower
* edge, so the non-overlap (both plates low) widens there; both high never occurs.
* Junction areas: single-finger formula (ad=as=0.29*W, pd=ps=2*(W+0.29)); wide devices are
* repeated unit instances (no m=), which over-states their drain perimeter: conservative.
.subckt pump5v_clkdrv CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS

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
* series with res_high_po 0.69 x 2.6 um: sets the plate RISING edge at full swing; shorter than
* the falling edge's R, so the rise starts early.
XBp1p bp1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp1s rp1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp1 bp1 rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
* Miller MIMs, 10 x 10 um (about 0.2 pF each): top plate (capm) on the gate, bottom plate
* (met3) on the plate line.
XMn1 bn1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp1 bp1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Output stage: NMOS 50 (10 x 5), PMOS 240 (24 x 10), the PMOS on VDDP. The gate only reaches
* full drive late in an edge (RC through R), so the heavy part of the edge (switches conducting,
* up to 17 pF) is carried at partial drive; the NMOS is sized for ff_hot (hot, weakest), the PMOS
* for the floor, where its Vsg is VDDP.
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
XC1p0 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p1 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p2 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p3 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p4 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p5 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p6 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p7 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p8 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p9 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p10 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p11 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p12 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p13 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p14 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p15 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p16 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p17 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p18 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p19 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p20 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p21 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p22 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p23 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* series with res_high_po 0.69 x 2.6 um: sets the plate RISING edge at full swing; shorter than
* the falling edge's R, so the rise starts early.
XBp2p bp2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp2s rp2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp2 bp2 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
* Miller MIMs, 10 x 10 um (about 0.2 pF each): top plate (capm) on the gate, bottom plate
* (met3) on the plate line.
XMn2 bn2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp2 bp2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Output stage: NMOS 50 (10 x 5), PMOS 240 (24 x 10), the PMOS on VDDP. The gate only reaches
* full drive late in an edge (RC through R), so the heavy part of the edge (switches conducting,
* up to 17 pF) is carried at partial drive; the NMOS is sized for ff_hot (hot, weakest), the PMOS
* for the floor, where its Vsg is VDDP.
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
XC2p0 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p1 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p2 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p3 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p4 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p5 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p6 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p7 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p8 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p9 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p10 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p11 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p12 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p13 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p14 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p15 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p16 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p17 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p18 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p19 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p20 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p21 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p22 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p23 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* ==== CKW: CKC delayed by a res_high_po and MIM delay, the logic's window clock ================
* W0 (0.7/1.7 from d3, in phase with CKC, so the comparator's clock carries no extra load) charges
* a MIM through a res_high_po; W3 squares the ramp and W4 drives the window flop's clock pin
* (about 2 fF) and about 10 fF of wire. CKW must give the comparator CKW - CKC for its decision
* and still move HOLD (CKW plus the flop, about 0.6 ns when slow) at least 2 ns before CK1 falls.
* CKC is slowest at ss, 1.62 V, 85 C (4.8 ns), so a delay that grows with CKC's would close the
* window there. An RC spreads only with the resistor and the MIM (about -26 % to +30 %, the
* long-L chain about +60 % at ss hot), and it is shortest at the low res and cap corner, which
* runs cold, where the comparator is fast.
* R 0.69 x 16 um (about 7.5 kOhm) with 10 x 10 um (about 0.2 pF) sets CKW - CKC; the 1 mV decision
* needs CKW - CKC - 0.5 ns at most, 0.89 ns at tt.
XW0n w0 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW0p w0 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XRw w0 wr VSS sky130_fd_pr__res_high_po w=0.69 l=16
XCw wr VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XW3n w3 wr VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW3p w3 wr VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XW4n CKW w3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW4p CKW w3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
.ends pump5v_clkdrv
