* pump5v_clkdrv: clock drivers of the pump5v charge pump, with pulse-skip gating. Hand-written.
*   P1  = CK1 OR HOLD       : NOR2(CK1, HOLD)   -> I1 -> predrivers -> output stage -> four plates
*   P2  = CK2 AND NOT HOLD  : NAND2(CK2, HOLDB) -> I1 -> predrivers -> output stage -> four plates
*   CKC = CK1 delayed about 3 ns by four inverters (two long-L): the comparator's clock
* 1.8 V devices only (the plates swing 0..VDD). Both paths have the same topology and sizes.
*
* Load. In the loop a bottom plate sees Cp (4.2 pF) in series with its pumped node's Cs (about
* 0.12 pF) while that stage's switches are off, plus 37 fF of bottom-plate parasitic: about
* 0.16 pF a plate, 0.65 pF a phase. Once a switch conducts the plate sees nearly all of Cp: up to
* about 17 pF a phase. A plain inverter (the first cut: 28/90 um, 1.35 ns into a stiff 10.85 pF)
* gave 0.09 to 0.6 ns in the loop and the well rule failed (well_fwd_max 0.75 V at tt).
* Slew control, load-independent: the output devices stay strong (they must carry the packets)
* but each is driven by its own weak, long-L predriver with a Miller MIM from the plate back to
* its gate. During an edge the gate sits on a plateau near the device's threshold and the plate
* slews at dV/dt = I_pre/C_M whatever the load; C_M = 10 x 10 um MIM (about 0.2 pF), and the
* weak predriver devices set I_pre. The NMOS and PMOS gates are split, each predriver with one
* strong device that turns its output device OFF fast and one weak device that turns it ON
* slowly, so the output stage breaks before it makes (no shoot-through at the slow gate).
* Aim: 10-90 % 1.3 to 1.75 ns in the loop at tt (1 to 2 ns at every corner), 50 % non-overlap
* about 0.2 to 0.6 ns, so one plate rises while the other falls and the cross-coupled switches
* hand over without a deep both-low dip (architecture.md "Well rule", design-review R3).
* The plateau costs delay: the weak device first brings the gate to threshold (about Vth/(dV/dt)
* plus the gate charge), so CK1 -> P1 (50 %) is about 1.2 ns at tt, inside the 1.2 to 2.2 ns
* window before CKC (about 3 ns).
* Non-overlap: the clocks give 0.5 ns; a plate rising edge needs the PMOS gate to fall by about
* 0.9 V to its plateau and a falling edge the NMOS gate to rise by about 0.6 V, so falling edges
* start later; I1's slightly weak pull-up (4/0.3) adds a small skew to the rising edges back.
* Supply current beyond the plate charge: the Miller caps (about 0.2 pF x 1.8 V an edge), the
* predrivers and output gates; shoot-through is small (break-before-make).
* Junction areas: single-finger formula (ad=as=0.29*W, pd=ps=2*(W+0.29)); wide devices are
* repeated unit instances (no m=), which over-states their drain perimeter: conservative.
.subckt pump5v_clkdrv CK1 CK2 HOLD P1 P2 CKC VDD VSS

* ---- HOLDB = NOT HOLD for the P2 gate. Not in a clock path: HOLD moves just after CK1 rises
* ---- and HOLDB has 9.5 ns to settle before CK2 rises. Minimum size.
XHn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==== P1 path ===================================================================================
* NOR2(CK1, HOLD) -> x1 = NOT P1. Parallel NMOS 1.4 each; series PMOS 5.6 each (2 in series x
* mobility ratio about 2: 4 x the NMOS for the same drive both ways). Drives I1 (about 3 um2).
XG1n1 x1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1n2 x1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1p1 g1m HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XG1p2 x1 CK1 g1m VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
* I1: x1 -> a1 (= P1). NMOS 2.6 fast (a plate FALLING edge starts at once); PMOS 4/0.3 a little
* weak (a plate RISING edge held back by about 0.15 ns: tunes the 50 % non-overlap to 0.3-0.4 ns;
* 3/0.7 gave 0.9 ns and the well rule failed, 6/0.15 gave 0.1 ns). Drives the two predrivers
* (about 7 um2 of gate, 50 fF).
XA1n a1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XA1p a1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Predriver of the output NMOS gate bn1: NMOS 3 strong (turns the output NMOS off fast, before
* the plate rises); PMOS 9/0.5 weak, it sets the falling slew: about 0.25 mA into the Miller MIM
* plus the output NMOS gate (7.5 gave 1.6 to 1.9 ns falls, 9 gives 1.3 to 1.7 ns at tt).
XBn1n bn1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBn1p bn1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* Predriver of the output PMOS gate bp1: PMOS 6 strong (turns the output PMOS off fast); NMOS
* 2.8/0.5 weak, it sets the rising slew (2.3 gave 1.5 to 2.0 ns rises, 2.8 gives 1.3 to 1.75 ns).
XBp1p bp1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp1n bp1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
* Miller MIMs, 10 x 10 um (about 0.2 pF each): top plate (capm) on the gate, bottom plate (met3)
* on the plate line, whose parasitic the strong output then drives. dV/dt = I_pre / C_M.
XMn1 bn1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp1 bp1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Output stage: NMOS 20 (4 x 5), PMOS 60 (6 x 10), strong enough to follow the slew into the
* conducting load (a packet of up to about 1.5 pC a stage, 6 pC a phase, in about 1.5 ns: 4 mA at
* ss_cold). Smaller than the first cut's 28/90: less gate to bring to the plateau (delay).
XC1n0 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n1 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n2 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1n3 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1p0 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p1 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p2 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p3 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p4 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1p5 P1 bp1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ==== P2 path (I1, predrivers, Miller MIMs and output stage the same as in P1's path) ==========
* NAND2(CK2, HOLDB) -> x2 = NOT P2. Series NMOS 2.8 each (= 1.4 alone, the NOR's NMOS),
* parallel PMOS 2.8 each (one alone = half the NOR's series pair of 5.6: the same drive).
XG2n1 x2 CK2 g2m VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2n2 g2m HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p1 x2 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p2 x2 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* I1 (4/0.3 pull-up, as in P1's path)
XA2n a2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XA2p a2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* predriver of the output NMOS gate (strong pull-down, weak 9/0.5 pull-up)
XBn2n bn2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBn2p bn2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
* predriver of the output PMOS gate (strong pull-up, weak 2.8/0.5 pull-down)
XBp2p bp2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp2n bp2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18
* Miller MIMs, 10 x 10 um
XMn2 bn2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp2 bp2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* output stage: NMOS 20 (4 x 5), PMOS 60 (6 x 10)
XC2n0 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n1 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n2 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2n3 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC2p0 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p1 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p2 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p3 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p4 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2p5 P2 bp2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
