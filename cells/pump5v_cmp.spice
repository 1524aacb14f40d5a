* pump5v_cmp: clocked StrongARM comparator with a NAND SR output latch (hand-written).
* SKIP = 1 when VFB > VREF, decided at each CKC rise and held through the precharge (CKC low).
* 1.8 V devices throughout. W/L in um (scale=1e-6); every device is one finger as drawn by
* layout/pump5v_cmp.py, junctions as the generator draws them: ad=as=0.29*W, pd=ps=2*(W+0.29).
* Node names: XP/XM drains of the input pair (P = VFB side, M = VREF side), OM/OP the StrongARM
* outputs. VFB > VREF -> MIP pulls XP down faster -> OM (above XP) falls first -> OM low, OP high.
* Two inverters each side, then a NAND latch set by OM low (Q = 1 = SKIP), reset by OP low (Q = 0).
* Clock load on CKC: tail gate 3x0.15 plus four precharge gates 4x(1x0.15) and 7.6 fF of drawn
* wiring (extracted), about 18 fF, inside the ~20 fF the driver is sized for.
.subckt pump5v_cmp CKC VFB VREF SKIP VDD VSS

* --- VREF decoupling ---
* 2.0 pF of MIM as 2 x 2 units of 15.8 x 15.8 um (the generator's 30 um clamp): with the 10 kOhm
* source the tail's kick at the CKC edge dips VREF by mV instead of hundreds, and 2 pF matches what
* the divider's speed-up pair puts on VFB, so both gates see alike impedance and the common kick
* stays common. Top plates (capm) on VREF, bottom plates (met3) on VSS so their parasitic is shorted.
XCREF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCREF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCREF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCREF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* --- tail switch ---
* 3/0.15: a strong tail sets a fast integration; 4/0.15 decided no sooner on the drawn comparator
* (tie, ss_cold) and only adds kickback and CKC load.
XMT  TAIL CKC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- input pair ---
* 21/0.5 a side (10.5 um2) as four 5.25/0.5 fingers: 2.1 times the area of 10/0.5 (3.59 mV), for
* an offset sigma of 2.5 mV at most (Pelgrom, Vth mismatch ~ 1/sqrt(WL)); the width, not the length,
* grows so gm/I rises and the latch's own mismatch is divided by a larger integration gain.
* L=0.5 keeps it out of short-channel Vth roll-off. Drawn ABBA over BAAB with a dummy at each row end.
XMIP1 XP VFB  TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIP2 XP VFB  TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIP3 XP VFB  TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIP4 XP VFB  TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM1 XM VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM2 XM VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM3 XM VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM4 XM VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
* dummies, every terminal on VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08

* --- cross-coupled latch ---
* NMOS 2/0.3: longer than minimum to cut its own Vth mismatch (it is referred to the input divided
* by the pair's integration gain); 2 um keeps the regeneration (gm/C) in tens of ps.
XMLP OM OP XP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLM OP OM XM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS 2/0.3: same reasoning; pulls the winning side back to VDD and holds it until precharge.
XMPP OM OP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM OP OM VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- precharge (CKC low) ---
* 1/0.15: outputs and the pair's drains reset to VDD in well under the 10 ns low phase (RC of
* ~5 kOhm x ~30 fF = 0.15 ns); precharging XP/XM too removes the memory of the last decision.
XMRO1 OM CKC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRO2 OP CKC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRX1 XP CKC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRX2 XM CKC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- isolation inverters: StrongARM outputs -> latch inputs ---
* Each StrongARM output drives one inverter whose state is the same on both sides during precharge
* (input high, output low), so OM and OP see equal load whatever SKIP holds. Driving the NAND
* latch directly loaded OM and OP by NAND inputs whose gate capacitance depends on the latch state
* (series device on or off): about 1 fF of imbalance that gave +-8 mV of hysteresis (first cut).
* 0.65/1 (N/P, L=0.15): minimum kit-like inverter; the second pair restores the active-low sense
* for the NAND latch.
XIM1N SMB OM VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIM1P SMB OM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1N RMB OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIP1P RMB OP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIM2N SN  SMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIM2P SN  SMB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2N RN  RMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIP2P RN  RMB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- NAND SR latch: holds SKIP through the precharge (both inputs high = hold) ---
* Q = NAND(SN, QB) (set by SN = OM low), QB = NAND(RN, Q) (reset by RN = OP low).
* NMOS 1/0.15 in series, PMOS 1/0.15: a few fF each; 2/0.15 was no faster on the drawn latch,
* whose slowest case is a near tie at its inputs.
XNQ1 Q  SN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQ2 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQ3 Q  SN NQ  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQ4 NQ QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 QB RN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 QB RN NB  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 NB Q  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- output buffer: two inverters, so the logic's input and wire never load the latch ---
* 0.65/1 then 1/2 (N/P, L=0.15): minimum first stage on Q (a dummy of the same size sits on QB
* to keep the latch's two nodes alike), second stage drives the logic's gate and ~20 fF of wire.
XB1N SB  Q  VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XB1P SB  Q  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2N SKIP SB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P SKIP SB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDN SD  QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XBDP SD  QB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump5v_cmp
