* pump5v_cmp: clocked StrongARM comparator with a NAND SR output latch (hand-written).
* SKIP = 1 when VFB > VREF, decided at each CKC rise and held through the precharge (CKC low).
* 1.8 V devices throughout (inputs about 1.2 V, VDD 1.62 to 1.98 V). W/L in um (scale=1e-6);
* single-finger junctions: ad=as=0.29*W, pd=ps=2*(W+0.29).
*
*   CKC   comparator clock from the clock driver (CK1 + ~3 ns): high = evaluate, low = precharge
*   VFB   divider tap (about 1.2 V at VOUT = 5.0 V)
*   VREF  1.2 V reference, arriving through 10 kOhm; decoupled here by CREF
*   SKIP  1 = output high enough, freeze the pump this period
*
* Node names: XP/XM drains of the input pair (P = VFB side, M = VREF side), OM/OP the StrongARM
* outputs. VFB > VREF -> MIP pulls XP down faster -> OM (above XP) falls first -> OM low, OP high.
* Two inverters each side, then a NAND latch set by OM low (Q = 1 = SKIP), reset by OP low (Q = 0).
*
* Clock load on CKC: tail gate 3x0.15 plus four precharge gates 4x(1x0.15), about 15 fF with
* overlap, inside the ~20 fF the driver is sized for.
.subckt pump5v_cmp CKC VFB VREF SKIP VDD VSS

* --- VREF decoupling ---
* 2.0 pF MIM (31.6 x 31.6 um at ~2 fF/um2): with the 10 kOhm source, the tail's kick at the CKC
* edge dips VREF about 8 mV (comp bench, vref_dip_mv) instead of hundreds; 2.0 pF also matches
* the ~2.0 pF (Ctop + Cbot) that the divider's speed-up pair puts on VFB, so both gates see alike
* impedance at the decision and the common kick stays common. Top plate (c0, capm) on VREF,
* bottom plate (met3) on VSS so its parasitic is shorted.
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* --- tail switch ---
* 3/0.15: a strong tail sets a fast integration (decision well under 1 ns at tt); bigger only adds
* kickback and CKC load.
XMT  TAIL CKC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* --- input pair ---
* 10/0.5 each (5 um2): sets the input-referred offset sigma (Pelgrom, Vth mismatch ~ 1/sqrt(WL));
* L=0.5 keeps it out of short-channel Vth roll-off, whose L-edge variation adds mismatch.
* comp bench, 30 samples at tt: sigma 3.0 mV; at ss_cold 3.54 mV (mean -0.75 mV), at ff_hot
* 3.61 mV (mean -0.67 mV) (`signoff sim signoff/pump5v.toml comp --corner C --samples 30`). Row
* < 4 mV met; the 2.5 mV target wants about twice the area (10/1.0), at the cost of more kick and
* a slower decision. Drawn symmetric (common centroid).
XMIP XP VFB  TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIM XM VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* wire-load estimate, from the kit's layer capacitances: ~20 um of met1 at ~0.1 fF/um per output
* and pair drain, goes when drawn
COMW OM VSS 2f
COPW OP VSS 2f
CXPW XP VSS 1f
CXMW XM VSS 1f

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
* NMOS 1/0.15 in series, PMOS 1/0.15: a few fF each, flips in ~100 ps.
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
