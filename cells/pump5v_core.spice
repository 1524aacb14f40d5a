* pump5v_core: four-stage Pelliconi charge pump and output discharge (hand-written).
* Drawn by layout/pump5v_core.py (make layout); docs/design.md, "The pump core".
*
*   VIN   stage-1 input, VDD at the top      VOUT  pumped output (50 pF, 0..50 uA outside)
*   P1    clock of every stage's node a       P2    clock of every stage's node b
*   DIS   discharge gate, 0..VDD (1.8 V logic); high = VOUT pulled to VSS
*
* Sizing (sw5 = nfet/pfet_g5v0d10v5, L = 0.5 = minimum):
*  Vth of the switches, constant current 100 nA*W/L at |Vds| = 0.1 V, Vsb = 0 (ngspice dc run
*  through signoff sim): nfet 0.93 / pfet 1.15 V at ss_cold, 0.78 / 0.98 V at tt, 0.65 / 0.82 V
*  at ff_hot.
*  Strength line, ss_cold, f = 50 MHz, Vclk = 1.62 V:
*    need  Io + Idiv + Cout*4.85 V/t_start = 50u + 5u + 50p*4.85/4u = 115.6 uA (target 120 uA)
*    alpha = Cp/(Cp+Cs) = 0.97 was the estimate (Cs 0.12 pF); the drawn core reads 0.990 at
*    ss_cold (layout/core_alpha.sp, extracted, switches off, so gates at their off capacitance)
*    ->  alpha*Vclk = 1.58 to 1.60 V
*    pfet (deliver) overdrive 1.58 - 1.15 = 0.43 V -> Cp >= 120u/(2*50M*0.43) = 2.8 pF; the nfet's
*    line (0.65 V) is lower, and both see the same gate drive |a-b|, so the pfet's line binds.
*    Cp = 2116 um2 of MIM (4 units of 23 x 23 um, the kit's generator draws at most 30 x 30):
*    ss_cold (cap low) 3.77 pF; tt 4.24 pF; ff_hot 4.76 pF.  blk_core (VOUT held at 4.85 V,
*    ss_cold): 108 uA, still under the 120 uA target (more Cp costs ripple at ff_hot).
*  Switches: packet at the strength line 120u/(2f) = 1.2 pC; it must move within about a third
*    of the 10 ns half period, tau = R*Cp/2 <= 2 ns -> R <= 1 kOhm at 0.4-0.6 V overdrive,
*    ss_cold: nfet W = 14 (about 0.5 kOhm there), pfet W = 30 (holes about 1/3 the mobility:
*    about 0.7 kOhm).  Drawn as 2 x 7 and 4 x 7.5 um fingers, the pumped node on the inner
*    (shared) diffusions, the stage input and output on the outer ones.
*  Junction areas (ad as pd ps) are those of the drawn fingers, summed (extracted netlist).
*  Cs per pumped node: gates of the other side's switches and its own junctions (model, from
*    ad/as/pd/ps here, from the drawn diffusions in the extracted netlist), the selectors, and
*    the wiring that extraction gives (top-plate straps, spines and tracks to the other nets).
*
* Extraction (signoff, parasitics = "c") gives the wiring and the wells as linear capacitances
* (p-well to deep n-well about 29 fF, deep n-well and n-well to substrate about 80 fF a stage),
* not as junctions: no well diode conducts in the extracted netlist, so a forward-biased well
* shows only as the voltage that well_fwd_max measures, never as current (nor as the vertical
* bipolars' substrate current, which ngspice does not model either).  The schematic has no well
* capacitances at all.
.subckt pump5v_stage VI VO PA PB VSS a b w pw
* cross-coupled switches: NMOS in a p-well pw inside the deep n-well w (one DNW a stage).  pw
* follows the lower pumped node (selectors below), so VI and a are both n+ in pw and "VI - a" is
* a channel, not a junction; the junctions are pw-a, pw-b, pw-VI and pw-w.
XMN1 a b VI pw sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMN2 b a VI pw sky130_fd_pr__nfet_g5v0d10v5 W=14 L=0.5 ad=2.03 as=4.06 pd=14.58 ps=29.16
* PMOS in the n-well w (one net with the deep n-well)
XMP1 VO b a w sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=6.525 as=4.35 pd=46.74 ps=31.16
XMP2 VO a b w sky130_fd_pr__pfet_g5v0d10v5 W=30 L=0.5 ad=6.525 as=4.35 pd=46.74 ps=31.16
* p-well selector, the mirror of the n-well one: MQ1 ties pw to a while b is above it by a Vtn
* (a is the low node), MQ2 to b; pw then sits at the lower pumped node (about VI after each
* refill, so MN1/MN2 see little body effect while refilling).  In the gap pw floats and is
* carried down with a by its coupling and the selector tops it up (pw-a 0.39-0.41 V, reg ff_hot).
* W = 1, L = 1: pw carries about 0.1 pF (its junction to w, the switches' junctions and gates), a
* weak tie is enough, and it adds about 2 fF to each pumped node's Cs.
XMQ1 a b pw pw sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2 b a pw pw sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* well selector: w follows the boosted node, the highest of the stage (max of a and b), so no
* p+ drain, the output nor the p-well (pw) sits above w, also when VOUT is discharged while VI
* stays high (re-enable after disable).  W = 6: charges the well's ~0.3 pF within an edge; adds
* about 8 fF to Cs.  It only pulls w up: in the both-low gap coupling pulls w down (VO-w 0.64 V
* at ff_hot, 0.40 V at tt in blk_core; docs/failures.md, "Pump core").
XMS1 w b a w sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2 w a b w sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pump capacitors: top plate (c0, capm) on the pumped node, bottom plate (c1, met3) on the clock,
* each 2 x 2 units of 23 x 23 um (2116 um2, the 46 x 46 um of the sizing above); the bottom
* plate's parasitic to the substrate loads the driver, not the charge transfer.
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
Xs1 VIN v1 P1 P2 VSS xs1_a xs1_b xs1_w xs1_pw pump5v_stage
Xs2 v1 v2 P1 P2 VSS xs2_a xs2_b xs2_w xs2_pw pump5v_stage
Xs3 v2 v3 P1 P2 VSS xs3_a xs3_b xs3_w xs3_pw pump5v_stage
Xs4 v3 VOUT P1 P2 VSS xs4_a xs4_b xs4_w xs4_pw pump5v_stage
* Output discharge, in the substrate.  50 pF from 5 V in 1 us at ss_cold (Vgs = 1.62 V,
* Vth 0.93 V, overdrive 0.69 V): aim at 0.5 mA in saturation, about 0.5*k'*(W/L)*Vov^2 with
* k' about 80 uA/V2 -> W/L >= 26; W = 20, L = 0.5 (W/L = 40) leaves margin for the linear tail
* (Ron about 0.5 kOhm, tau = 25 ns) and the 50 uA sink pulling VOUT below ground while on
* (-25 mV).  Off at ff_hot it leaks nA against 50 uA of load.
XMDIS VOUT DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends pump5v_core
