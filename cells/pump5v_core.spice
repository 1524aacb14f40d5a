* pump5v_core: four-stage Pelliconi charge pump and output discharge (hand-written).
* architecture.md "The pump core"; well selector per the second review (issue 4, case 1).
*
*   VIN   stage-1 input, VDD at the top      VOUT  pumped output (50 pF, 0..50 uA outside)
*   P1    clock of every stage's node a       P2    clock of every stage's node b
*   DIS   discharge gate, 0..VDD (1.8 V logic); high = VOUT pulled to VSS
*
* Sizing (sw5 = nfet/pfet_g5v0d10v5, L = 0.5 = minimum):
*  Vth of the switches, constant current 100 nA*W/L at |Vds| = 0.1 V, Vsb = 0 (ngspice dc run of
*  build/dev/core/vth.sp through signoff sim): nfet 0.93 / pfet 1.15 V at ss_cold,
*  0.78 / 0.98 V at tt, 0.65 / 0.82 V at ff_hot.
*  Strength line (design-review R5), ss_cold, f = 50 MHz, Vclk = 1.62 V:
*    need  Io + Idiv + Cout*4.85 V/t_start = 50u + 5u + 50p*4.85/4u = 115.6 uA (target 120 uA)
*    alpha = Cp/(Cp+Cs) = 3.77/(3.77+0.12) = 0.97  ->  alpha*Vclk = 1.58 V
*    nfet (refill) overdrive  1.58 - 0.93 = 0.65 V -> Cp >= 120u/(2*50M*0.65) = 1.8 pF
*    pfet (deliver) overdrive 1.58 - 1.15 = 0.43 V -> Cp >= 120u/(2*50M*0.43) = 2.8 pF
*    Both switches see the same gate drive |a-b|, so the pfet's line binds: about 3 pF and more.
*    Measured (blk_core, xceil: VOUT held at 4.85 V, ss_cold): 72 uA with a 37 x 37 um MIM
*    (2.44 pF), 108 uA with 46 x 46 um (and wider switches).  Cp = MIM 46 x 46 um:
*    ss_cold (cap low, 1.778 fF/um2, dw -0.055 um) 3.77 pF; tt 4.24 pF; ff_hot 4.76 pF.
*    Still under the 120 uA target at ss_cold (open problem: more Cp costs ripple at ff_hot).
*  Switches: packet at the strength line 120u/(2f) = 1.2 pC; it must move within about a third
*    of the 10 ns half period, tau = R*Cp/2 <= 2 ns -> R <= 1 kOhm at about 0.4-0.6 V overdrive,
*    ss_cold.  nfet W = 14 (about 0.5 kOhm there), pfet W = 30 (holes about 1/3 the mobility
*    of electrons: about 0.7 kOhm).  The pfet width is worth ceiling at ss_cold: W = 20 gave
*    92 uA, W = 30 gives 108 uA (both with the 46 x 46 MIM); the well figures at ff_hot were
*    alike (0.6 to 0.8 V, see the bench).
*  Cs per pumped node: gates of the other side's switches (14+30)*0.5*3.0 fF/um2 = 66 fF (part
*    of it, Cgs to the opposite node), drain junctions of an nfet, a pfet and a selector (model,
*    from ad/pd), and the 15 fF wire load below: about 0.12 pF, alpha about 0.97.
.subckt pump5v_stage VI VO PA PB VSS
* cross-coupled switches: NMOS in a p-well pw inside the deep n-well w.  pw is no longer tied to
* VI: in the both-low gap (P1 falling before P2 rises, and at the first periods from enable) node
* a falls with its plate while b is still low, and MN1 only turns on about Vtn (0.65 V ff_hot,
* 0.78 tt) plus the overdrive for Cp*dV/dt below VI: with pw = VI that n+ drain forward-biased
* 0.66 V (reg, ff_hot) and 0.85 V (start, tt).  VI and a are both n+ in pw, so "VI - a" is a
* channel, not a junction; the junctions are pw-a, pw-b, pw-VI and pw-w.
XMN1 a b VI pw sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 ad=7 as=7 pd=29 ps=29
XMN2 b a VI pw sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 ad=7 as=7 pd=29 ps=29
* PMOS in the n-well w (one net with the deep n-well)
XMP1 VO b a w sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=15 as=15 pd=61 ps=61
XMP2 VO a b w sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=15 as=15 pd=61 ps=61
* p-well selector, the mirror of the n-well one: MQ1 ties pw to a while b is above it by a Vtn
* (a is the low node), MQ2 to b; pw then sits at the lower pumped node (about VI after each
* refill, so MN1/MN2 see little body effect while refilling).  In the gap pw floats and is
* carried down with a by its coupling (MN2's gate and MN1's drain on a, 40 fF to w) and the
* selector tops it up: pw-a stays at 0.39-0.41 V where VI-a read 0.73 (reg, ff_hot).
* W = 1, L = 1: pw carries about 0.1 pF (40 fF to w, the switches' junctions and gates), a
* weak tie is enough, and it adds about 2 fF to each pumped node's Cs (only size tried).
XMQ1 a b pw pw sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=4 ps=4
XMQ2 b a pw pw sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.5 as=0.5 pd=4 ps=4
* well selector: w follows the boosted node, the highest of the stage (max of a and b), so no
* p+ drain, the output nor the p-well (pw) sits above w, also when VOUT is discharged while VI
* stays high (re-enable after disable).  W = 6: charges the well's ~0.3 pF within an edge
* (W = 2 left a-w at 0.3 V and the well lagging); adds about 8 fF to Cs.
XMS1 w b a w sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=3 as=3 pd=13 ps=13
XMS2 w a b w sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=3 as=3 pd=13 ps=13
* Open: the selectors only pull w up, so while a and b are both low (the both-low gap and its
* edges) the pfets' drain/gate coupling pulls w down about 1 V (ff_hot: w 7.63..8.64 V) and
* VO-w reaches 0.64 V at ff_hot, 0.40 at tt (blk_core).  A 14 x 14 MIM from w to VO was tried:
* 0.57 V at ff_hot, but 0.86 V at tt while disabled (VO discharged drags w down); left out.
* Also tried (loop reg, ff_hot, 50 uA): selectors W = 2, L = 1 with a 25 x 25 MIM from w to VI
* as a held peak: b-w rose to 0.62 V (stage 2), since VI itself (the previous stage's output,
* no storage cap) drops 0.5 V in the both-low gap and the cap carries w down with it; dropped.
* In the loop with the p-well selector above, the n-well junctions stayed under 0.40 V
* (reg ff_hot/tt, start tt), so W = 6 stays.
* pump capacitors: top plate (c0, capm) on the pumped node, bottom plate (c1, met3) on the clock
XCA1 a PA sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCA2 a PA sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCA3 a PA sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCA4 a PA sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCB1 b PB sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCB2 b PB sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCB3 b PB sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCB4 b PB sky130_fd_pr__cap_mim_m3_1 W=23 L=23
.ends pump5v_stage

.subckt pump5v_core VIN VOUT P1 P2 DIS VSS
Xs1 VIN v1 P1 P2 VSS pump5v_stage
Xs2 v1 v2 P1 P2 VSS pump5v_stage
Xs3 v2 v3 P1 P2 VSS pump5v_stage
Xs4 v3 VOUT P1 P2 VSS pump5v_stage
* Output discharge, in the substrate.  50 pF from 5 V in 1 us at ss_cold (Vgs = 1.62 V,
* Vth 0.93 V, overdrive 0.69 V): aim at 0.5 mA in saturation, about 0.5*k'*(W/L)*Vov^2 with
* k' about 80 uA/V2 -> W/L >= 26; W = 20, L = 0.5 (W/L = 40) leaves margin for the linear tail
* (Ron about 0.5 kOhm, tau = 25 ns) and the 50 uA sink pulling VOUT below ground while on
* (-25 mV).  Off at ff_hot it leaks nA against 50 uA of load.
XMDIS VOUT DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=10 as=10 pd=41 ps=41
.ends pump5v_core
