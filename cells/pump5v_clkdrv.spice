* Plate edges are slew-limited by a Miller MIM from each plate to its output gate, with the gate
* turned on through a res_high_po and off by a strong device (break before make). The resistor,
* not a weak MOSFET, sets the slew because its spread over the corners is about +-20 %, a
* MOSFET's about 2x, and it rises when hot against the hot output devices' lost drive.
* Only the two output stages run from VDDP. At the floor the output PMOS sees Vsg = VDDP while
* its gate swings 0 to VDD, so the rising edge is then set by the device and not by R. The
* falling edge does not see VDDP.
* Junctions are single-finger (ad=as=0.29*W, pd=ps=2*(W+0.29)); wide devices are unit devices in
* parallel (m=), which over-states their drain perimeter.
.subckt pump5v_clkdrv CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS

* HOLDB
* Minimum size: HOLD moves just after CK1 rises, and HOLDB has 9.5 ns before CK2 rises.
XHn HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHp HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P1 PATH
* NOR2(CK1, HOLD): series PMOS 4 x the NMOS
XG1n1 x1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1n2 x1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XG1p1 g1m HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
XG1p2 x1 CK1 g1m VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
* PMOS 8 against NMOS 1.4 starts the plate's rising edge early
XA1n a1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XA1p a1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output NMOS gate: strong off, on through the switch and 0.69 x 3.4 um (falling edge)
XBn1n bn1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBn1s rn1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn1 rn1 bn1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
* output PMOS gate: strong off, on through the switch and 0.69 x 2.6 um (rising edge)
* The shorter resistor starts the rising edge early. The both-low gap is kept short because
* a falling plate pulls its stage's nfet drain toward forward bias until the other plate rises.
* The gate is held off at VDDP, not VDD: at the floor it then conducts as soon as it starts to
* fall, where from VDD it first had to fall VDD - VDDP, and the plate was left floating while the
* other plate fell (-0.50 V at ff_hot in start).
XBp1p bp1 a1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp1s rp1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp1 bp1 rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
* Miller MIMs, 10 x 10 um: capm on the gate, met3 on the plate
XMn1 bn1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp1 bp1 P1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* NMOS 50 um for ff_hot, where it is weakest
XC1n0 P1 bn1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
* PMOS 240 um on VDDP, wide for the floor, where its Vsg is only VDDP
XC1p0 P1 bp1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 mult=24

* P2 PATH
* NAND2(CK2, HOLDB): the NOR's drive both ways
XG2n1 x2 CK2 g2m VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2n2 g2m HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p1 x2 CK2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XG2p2 x2 HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* PMOS 8 against NMOS 1.4 starts the plate's rising edge early
XA2n a2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XA2p a2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output NMOS gate: strong off, on through the switch and 0.69 x 3.4 um (falling edge)
XBn2n bn2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBn2s rn2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRn2 rn2 bn2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.4
* output PMOS gate: strong off, on through the switch and 0.69 x 2.6 um (rising edge)
* The shorter resistor starts the rising edge early. The both-low gap is kept short because
* a falling plate pulls its stage's nfet drain toward forward bias until the other plate rises.
* The gate is held off at VDDP, not VDD: at the floor it then conducts as soon as it starts to
* fall, where from VDD it first had to fall VDD - VDDP, and the plate was left floating while the
* other plate fell (-0.50 V at ff_hot in start).
XBp2p bp2 a2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBp2s rp2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp2 bp2 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=2.6
* Miller MIMs, 10 x 10 um: capm on the gate, met3 on the plate
XMn2 bn2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMp2 bp2 P2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* NMOS 50 um for ff_hot, where it is weakest
XC2n0 P2 bn2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 mult=10
* PMOS 240 um on VDDP, wide for the floor, where its Vsg is only VDDP
XC2p0 P2 bp2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 mult=24

* CKC
* Two long-L inverters make about 3 ns that track the plate path over the corners, then a
* sharp edge and a buffer for the comparator's clocked gates (about 30 fF).
XD1n d1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1p d1 CK1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3n d3 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XD3p d3 d2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XD4n CKC d3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4p CKC d3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CKW
* An RC after d3 rather than a chain matched to CKC: a delay that grows with CKC's would close
* HOLD's window at ss, 1.62 V, 85 C, where CKC is slowest. The RC spreads only with the
* resistor and the MIM, and is shortest at the low res and cap corner, which runs cold, where
* the comparator is fast.
* tapped from d3 so that CKC carries no extra load
XW0n w0 d3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW0p w0 d3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
* 0.69 x 16 um (about 7.5 kOhm) into 10 x 10 um (about 0.2 pF) sets CKW - CKC
XRw w0 wr VSS sky130_fd_pr__res_high_po w=0.69 l=17
XCw wr VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* square the ramp, then drive the window flops' clock pins
XW3n w3 wr VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW3p w3 wr VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
XW4n CKW w3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XW4p CKW w3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
.ends pump5v_clkdrv
