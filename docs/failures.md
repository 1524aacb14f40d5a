# Design failures met on the way

Each entry: what failed, its cause, its fix. Newest at the bottom of each block's list.

## Logic (pump5v_gate, pump5v_sup) and its synthesis
- Yosys's `check -assert` reported HOLD and DIS undriven. Cause: the kit cells were read as
  blackboxes without port directions. Fix: `read_liberty -lib` of the tt Liberty before the RTL
  (rtl/synth.tcl).
- A `.ys` script cannot read PDK_ROOT. Fix: the synthesis script is Tcl (rtl/synth.tcl).
- The ss_cold run of benches/blk_ctrl.sp saw HOLD move during the supply ramp. Cause: the flops
  power up in either state; EN low for two CK1 periods is the reset, by design. Fix: the bench
  judges HOLD and DIS only after that reset (docs/design.md, "The logic").
- HOLD followed the comparator's latch directly (HOLD = NOT en_sync OR SKIP): a near-tie decision
  that resolved late moved HOLD only 0.36 ns before CK1 fell (first cut's reg, ss_cold, 0 uA).
  Cause: nothing closed the window but the comparator's speed. Fix: SKIP is taken by a flop on
  the rising edge of CKW, a window clock from the drivers matched to CKC's chain; a decision later
  than CKW acts a period later. benches/tie.sp holds VFB within 0.1 mV of the trip point.
- benches/blk_ctrl.sp's frozen-after-disable check saw P2 at 0.39 V at 262 ns (tt): the last P2
  pulse's falling edge (1 to 2 ns since the resistor-set drivers) was still under way. The check,
  not the circuit, was wrong: it now starts at 265 ns.
- READY and the overload hiccup, synthesised into the one cell pump5v_ctrl (15 flops, 57 kit
  cells, 635 transistors against 81 before), made every loop run 2.9 times as long: a 0.3 us
  `reg` run at tt took 34.0 s against 11.7 s with the same 6,400 time points and 21,500
  iterations; ngspice's device load time (21.4 s against 8.3 s) and its matrix factor and solve
  grew with the transistor count (`option bypass` and KLU: 34.1 and 31.2 s). The loop's CI runs
  would have taken about 24,000 core-seconds against the 14,400 of 30 min on 8 cores. Cause: the
  supervisor's ten-bit counter and its state are about two thirds of the loop's transistors, in
  every run, though it never acts in one. Change: the logic is two synthesised cells, the
  regulation path pump5v_gate (3 flops, 6 cells) and the supervisor pump5v_sup (12 flops, 51
  cells), wired in the top cell; the loop benches hold the top's wiring less the supervisor
  (benches/loop_dut.inc, its output held low) and print what it would have counted (rows
  supervisor_start and supervisor_quiet_*); pump5v_sup runs as transistors alone in blk_sup at
  every corner. Effect: a 1.5 us `reg` at tt, 50 uA, took 72 s (55 to 82 s before), with the same
  figures within 0.2 ns of HOLD margin (`signoff sim signoff/pump5v.toml reg --corner tt`,
  2026-12-25).
- The split netlist had a bus (the counter): Yosys's splitnets writes its bits as escaped names
  (`\count[3] `), which rtl/ctrl_to_spice.py refused as a bus declaration. Fix: such bits are
  written as plain nets (count_3), and a name that would collide fails.
- abc mapped two gates onto the kit's lpflow isolation cells (power-gating cells). Fix: abc runs
  with `-dont_use *lpflow*` (rtl/synth.tcl).

- READY rose to VDD for 26 ns of a power-up at tt (34 to 60 ns, supply ramping in 50 ns, EN low)
  and for 2.8 ns at ss_cold, none at ff_hot (the full top cell, 400 ns runs). Cause: the
  supervisor's register powers up in either state and only the first CK1 edges of the reset clear
  it. Fix: READY is the register gated by the EN pin; `powerup` then read 2.0, 2.9 and 1.5 % of
  VDD (tt, ss_cold, ff_hot; `signoff sim signoff/pump5v.toml powerup --corner C --samples 0`,
  2026-12-25).
- With AMP, FULL and EN added to the logic's ports, every command bench of the logic (reset, logic,
  flow) refused to start. Cause: the port lists in benches/netlist.py and
  tests/cases/ctrl_ports.spice were not updated with the RTL. Fix: both updated; a port change
  touches them too.

- FULL_PERIODS = 20 (twice the 10 periods without a SKIP that `reg` showed at ss_cold, 50 uA, with
  8) failed the logic bench's slow start at 280 uA with a hiccup (`signoff sim
  signoff/pump5v.toml logic`, 2026-12-25). Cause: after the first SKIP FULL fell, the floor ran
  20 periods under a load that full swing barely carries, and the recovery then passed the
  supervisor's 64 periods. At ss_cold the 10 is not the floor's own run: the floor there is in
  dropout and FULL takes over after 8. Fix: FULL_PERIODS stays 8, twice the design target of 4
  (tt and ff_hot show 2).

- The clock-amplitude mode's FULL logic (a 3-bit binary no-SKIP counter for FULL_PERIODS = 8 and a
  two-flop AMP synchroniser) made pump5v_gate 10 flops and 325 devices, and every loop transient
  pays for them at every time point. Change: FULL_PERIODS = 4 with a 2-bit twisted-ring counter
  (00, 01, 11, 10; no XOR, so FULL_PERIODS must be even), and AMP taken straight into FULL's own
  flop, since AMP feeds nothing else through a single OR term and FULL only switches the
  regulator's supply behind its 120 pF. Effect: 7 flops, 219 devices; `reg` at tt, 50 uA took
  74.0 s of CPU against 93.4 s and `step` at tt 176.4 s against 222.3 s, side by side with the
  same figures (4.9423 against 4.9422 V); at ss_cold, where the floor is in dropout, noskip_max
  fell from 10 to 6 and the ripple from 56 to 45 mV (`signoff sim signoff/pump5v.toml reg|step
  --corner C --samples 0 --at iload=5e-5 --at amp=1`, 2026-12-26). Flow slack +0.028 ns setup,
  +0.238 ns hold.

## Clock drivers (pump5v_clkdrv)
- First plate drivers too slow: 2.44 ns rise and 1.87 ns fall at tt against the 1 to 2 ns the
  well rule needs (docs/design.md, "Well rule"). Cause: last inverter N 20 / P 50 um for about 10.9 pF a
  phase. Fix: N 28 / P 90 um, P/N 3.2 for equal edges (1.26 to 1.80 ns over the three corners,
  benches/blk_clkdrv.sp).
- A runt check with a fixed P2 width tripped at ss_cold. Cause: the rising-edge skew of the long-L
  pull-up makes ss_cold's pulses narrower; the check, not the circuit, was wrong. Fix: compare with
  a normal P2 pulse of the same run.
- ngspice parsed `<` and `|` in a `let` as redirection. Fix: `lt` and `or`.
- Sizes tried and dropped on the way to the resistor-set drivers (moved here from the cell's
  comments; loop or block runs of their time): I1 at 2.6/6 um (N/P) gave 0.23 to 0.38 ns of
  non-overlap at ff_hot, 1.4/8 starts the rising plate edge earlier; the falling-edge resistor at
  0.69 x 8 um gave 2.6 to 3.2 ns edges at tt, 0.69 x 3 um 1.6 to 1.8 ns at ff_hot (0.69 x 3.4
  kept); the rising-edge resistor at 0.69 x 1.5 um left 0.06 ns of non-overlap at ff_hot
  (0.69 x 1.9 kept); output devices 20/60 um gave 2.4 to 3.2 ns edges at ff_hot, 40/100 um 1.35
  to 1.85 ns (NMOS 50 kept, to bring the falls towards the rises).
- The first window-clock chain (a short inverter on CKC, then two long-L inverters, then one
  short) had its long pair switching in the other sense from CKC's (the PMOS charging the long
  gate on CKC's rise): CKW - CKC grew 1.45x from tt to ss_cold against CKC's own 1.26x, and with
  L = 2.35 um CKW rose 0.48 ns after CK1 fell at ss_cold (benches/blk_clkdrv.sp). Fix: a copy of
  CKC's chain with the same edge senses, fed from d3 by its own copy of the last inverter, so
  the comparator's clock carries no extra load. Its long-L length: L = 2.1 um gave CK1 to CKW
  5.59 / 7.07 / 4.82 ns (tt / ss_cold / ff_hot), but the flop and gate add 0.55 ns at ss_cold, and
  HOLD came only 1.91 ns before CK1 fell there (benches/blk_ctrl.sp); L = 1.9 um gives 5.20 /
  6.60 / 4.48 ns and 2.37 ns of margin at ss_cold, with CKW - CKC 2.14 / 2.74 / 1.84 ns for the
  comparator's decision.

- The matched window chain left HOLD 0.86 ns before CK1 fell at the crossing ss, 1.62 V, 85 C
  (`make crossings`, tie), against 2 ns. Cause: a chain matched to CKC's spreads with it, and
  both are slowest at ss hot. Fix: CKW is d3 delayed by a res_high_po and a MIM (about -26 % to
  +30 % over the corners), squared by two inverters; tie then gave 2.13 ns there and 3.30 to
  4.52 ns at the CI corners (`signoff sim crossings/crossings.toml tie --corner ss_1v62_85c
  --samples 0`, 2026-12-25).
- With that RC's resistor at 0.69 x 16 um, the 1 mV decision missed CKW - CKC - 0.5 ns at tt by
  0.002 ns (tie, skip_1mv_slack_ns). Fix: 0.69 x 17 um, +0.064 ns at tt. Each micrometre trades
  about 0.07 ns of that slack against the HOLD margin at ss, 1.62 V, 85 C.
- Moving the output stages to VDDP with the full-swing sizes made the floor's rising edge slow:
  the output PMOS then sees Vsg = VDDP, about 0.3 V over its threshold at ff_hot. Fix: the output
  PMOS is 240 um and each edge is slew-limited by a Miller MIM from the plate to its gate, turned
  on through a res_high_po (0.69 x 2.6 um rising, 0.69 x 3.4 um falling). blk_clkdrv then gave
  0.66 to 0.89 V/ns at full swing and 0.38 to 0.78 V/ns at the floor (1.5 / 1.4 / 1.25 V),
  non-overlap 0.28 to 0.61 ns at full swing and 1.0 to 1.9 ns at the floor (`signoff sim
  signoff/pump5v.toml blk_clkdrv --corner C --samples 0 [--at vddp=V]`, 2026-12-25). At ff_hot
  the floor's slew falls under 0.35 V/ns below VDDP = 1.21 V.
- With the plates' own junctions counted in the well figure, `start` at ff_hot gave 0.499 V
  against the 0.5 V row and `reg` at ff_hot, 50 uA 0.450 V: P1 dipped to -0.50 V while P2 fell.
  Cause: at CK1's rise P1's output NMOS turns off at once, but its output PMOS, whose gate was held
  off at VDD, conducts only after the gate has fallen VDD - VDDP (0.8 V at ff_hot's floor) plus
  its threshold. P1 floated for about a nanosecond while P2's falling edge, coupled through the
  stage, pulled it below VSS; at full swing the gap is short and the dip 0.10 V. Change: the two
  gate pull-ups XBp1p and XBp2p hold the output PMOS off at VDDP, so it conducts as soon as its
  gate starts to fall. Effect: 0.253 V in `start` and 0.230 V in `reg` at ff_hot, 50 uA; VDDP's sag
  in blk_amp 0.075 V at ff_hot against 0.1 V (`signoff sim signoff/pump5v.toml start|reg|blk_amp
  --corner ff_hot --samples 0`, 2026-12-26).

## Clock-amplitude regulator (pump5v_amp)
- A diode-connected native replica of the follower sat in triode at the floor. Fix: the replica
  follower is driven by the gate amplifier like the output follower, with its own sink.
- The 1.8 V pfet at L >= 0.5 um needed about 1 V of Vsg at a microampere, too much headroom at
  1.62 V for the amplifiers' loads. Fix: pfet_01v8_lvt loads.
- Decoupling on the follower's gate and on R1's top alone left the loops too slow to follow the
  drivers' draw. Fix: a dominant pole on each loop's high-impedance node (below) and the
  decoupling on VDDP.
- A FULL switch of 120 um dropped more than 15 mV at ss_cold and 0.5 mA. Fix: 150 um, 28 Ohm.
- vddp_sag 0.176 / 0.114 / 0.241 V (tt / ss_cold / ff_hot) on the first cut (a 20 uA native
  follower, 60 pF), against 0.1 V, and in the loop VDDP sat 0.1 V under the floor (`reg`, tt,
  50 uA: mean 1.299 V against a 1.40 V floor). Cause: the first half-period after a freeze draws
  about 8 pC, and the follower needed about 0.1 V more Vgs while its gate amplifier slewed the
  gate at about 1 V/us. Trials: 200 uA of bias alone gave 0.094 V at ff_hot, a wider follower
  0.104 V, 120 pF alone 0.085 V. Fix: 150 uA of bias from 75 pull-down units, 120 pF, an 8 uA
  tail on the gate amplifier with its pair near strong inversion (four times the slew at the same
  gm), and the amplifier sensing VDDP itself while FULL is low: 0.057 / 0.048 / 0.066 V
  (`signoff sim signoff/pump5v.toml blk_amp --corner C --samples 0`, 2026-12-25). The cost is
  140 to 204 uA of quiescent current against the 30 uA target.
- VDDP fell about 0.2 V under its floor for about 200 ns after FULL fell (ff_hot), and in the loop
  the output dipped to 4.90 V then. Cause: the pull-down's gates on the replica's node M
  (200 kOhm) coupled VDDP's fall into T. Fix: the pull-down's gates on MB, a five-times copy of
  the replica stack (10 uA, 40 kOhm): undershoot 0.033 / 0.019 / 0.000 V.
- The VREF/R1 loop's phase margin fell to 52 deg with the MB copy's ten mirror gates on its node
  BG. Fix: three units of MOS capacitance on R1's top (the loop's dominant pole).
- amp_ac read a false unity-gain crossing at 1.75 GHz and -95 deg at ss_cold, 0.2 to 0.4 mA,
  where the follower loop is in dropout and has no gain at DC. Fix: the bench counts a case with
  no DC gain as dropout only when VDDP sits more than 20 mV under T, prints it as
  `dropout_cases`, and fails the margin on any other.
- In the loop benches, the regulator's inner nodes start at 0 V under `uic` while VOUT and the
  stages are preset, and its start-up in the first 0.2 us pulled the output to 4.90 V at tt: a
  ripple of 78 mV against 46 mV in the limit cycle. Fix: `reg` counts whole cycles from the
  first release after 0.25 us (benches/loopmeas.py, T_RELEASE).
- With every wide device written as repeated unit instances, the regulator and the drivers made
  a loop run 1.75 times as long (0.3 us of `reg` at tt: 45.8 s against 26.2 s on one core). Fix:
  identical parallel units are one instance with m= (and mult= for the kit's mismatch scaling),
  the same circuit.

- `mode` at ss_cold printed no means: its first span (0.25 to 0.7 us) held one whole cycle, since at
  ss_cold the floor hardly climbs and a cycle lasts up to 0.3 us (`signoff sim
  signoff/pump5v.toml mode --corner ss_cold --samples 0`, 2026-12-25). Fix: AMP falls at 1.0 us and
  rises at 1.8 us, and the run lasts 2.6 us.
- The transistor record (`make records-tr`, 20 us at tt) timed out at signoff's 30 min with the
  machine loaded by other runs (2026-12-25). Not mended: docs/records.md holds the model's
  records alone this time.

## Pump core (pump5v_core)
- Any kit diode from a stage's input (p-well, anode) to its well (deep n-well, cathode),
  diode_pw2dn, its _defet variant or diode_pw2nd_05v5, made ngspice 45's time step collapse to
  about 10 fs within 3 ns although reverse-biased by 0.9 to 2.8 V; the first whole-loop run
  reached 3.3 ns in 10 minutes. Cause not found (diode_ps2dn from VSS to the same well runs
  normally). Fix: the p-well to deep n-well junction is a 40 fF capacitor estimate until the core
  is drawn and extracted; its forward bias VI - w is still measured in well_fwd_max.
- With the first Cp (MIM 37 x 37 um, 2.44 pF at ss_cold) the current ceiling at 4.85 V was only
  72 uA at ss_cold against about 120 uA. Cause: both switches see the same gate drive |a - b|, so
  the pfet's higher threshold (1.15 V at ss_cold) sets the strength line, not the nfet's. Fix:
  MIM 46 x 46 um and pfets of W = 30 um: 108 uA (benches/blk_core.sp), still short of 120 uA.
- The n-well selector (pfets from a and b to the well, each gated by the other
  node) only pulls the well up: while a and b are both low, coupling pulls w about 1 V down and
  VO - w reaches 0.64 V at ff_hot. A 14 x 14 um MIM from w to VO cut that to 0.57 V but gave
  0.86 V at tt while disabled; it was taken out. The p-well selector that followed (below) and
  the resistor-set plate drivers brought the loop's worst to 0.44 V at ff_hot in `reg` on the
  extracted core (2026-12-25).

- With the p-well tied to the stage input (the first layout of the stage), each pumped node falls in the both-low gap
  until its nfet turns on, a threshold plus overdrive below the input, and the nfet's n+ drain
  forward-biased its p-well: 0.66 V in reg at ff_hot, 0.85 V in start at tt. Fix: the p-well
  follows the stage's lower pumped node through two small nfets (from a and b to the p-well, each
  gated by the other node), the mirror of the n-well selector; the input is then an n+ terminal
  in that p-well and VI - a a channel, not a junction. reg at ff_hot: worst real junction 0.41 V.
- Tried and dropped: an n-well held as a peak (weak selectors, W = 2, L = 1, and a 25 x 25 um MIM
  from the well to the stage input). Cause of failure: the stage input itself is no steady
  reference (it dips 0.5 V in the both-low gap, when the previous stage's pfet conducts backwards),
  and the capacitor carried the well down with it: reg at ff_hot 0.66 V, stage 2 b - w 0.62 V.

- The n-well selectors at W = 2 um (pfets from a and b to the well) left a - w at 0.3 V and the
  well lagging the boosted node: the well's 0.3 pF did not charge within an edge. Fix: W = 6 um
  (blk_core), about 8 fF more on each pumped node.
- With the 46 x 46 um MIM, pfets of W = 20 um gave a ceiling of 92 uA at ss_cold, W = 30 um 108 uA
  (blk_core, VOUT held at 4.85 V); the well figures at ff_hot were alike (0.6 to 0.8 V).
- Drawn core, first DRC run: 12 KLayout and 16 Magic n-well spacing errors and every deep n-well
  without its n-well ring. Cause: the n-well polygon (ring minus the p-well hole) was made with
  gdstk.boolean's layer and datatype passed by position, where the call takes the precision first,
  so the n-well went to another layer and only the pfets' own n-well islands remained. Fix: layer
  and datatype by name; DRC clean (signoff run signoff/pump5v_core.toml --only drawn).
- Drawn core, first LVS run: the p-well selectors, the n-well selectors and the discharge NMOS
  "reach the rest of their net only through the well or substrate": each source was tied only to
  its own tap ring, and the two rings met only through the well. Fix: the two selectors' rings
  joined in li across the stage's centre line, and the discharge NMOS's ring strapped in li to
  the substrate ring; LVS matched (65 devices).
- Wire-load and junction estimates of the schematic (15 fF a pumped node, 37 fF a plate, 40 fF
  p-well to deep n-well, a deep n-well diode to the substrate) were taken out when the core was
  drawn: the extracted netlist carries the wiring and the wells as capacitances. Its diodes do
  not conduct there (no junction is extracted as a diode), so a forward-biased well is seen only
  as the voltage that well_fwd_max reads.

- An n-well selector from the stage's input and output (a cross-coupled pfet pair from VI and VO
  to w; tests/cases/well_selector_from_input_output.patch on the core of commit 433b93e) fails the
  re-enable case: with VOUT discharged and stage 4's input still charged, 1.03 V of forward bias
  after the re-enable in `blk_core` at tt, against 0.62 V with the selectors from a and b in the
  same bench (ideal 1.5 ns plates). The selectors from a and b were kept.

## Comparator and divider (pump5v_cmp, pump5v_div)
- 8.5 mV of hysteresis at the trip point, which also kept SKIP from toggling for inputs within
  5 mV. Cause: the StrongARM's outputs drove the NAND latch directly, whose input capacitance
  depends on the latch state (about 1 fF of imbalance). Fix: two small inverters on each output
  before the latch; hysteresis one ramp step (0.24 mV), offset mean from +4.6 to -1.5 mV.
- The first offset definition took VFB at the decision instant, which folds VFB's own kick into
  the figure. Fix: VFB averaged over the period before the deciding edge.
- The divider's first ratio, k = 6/25, put the trip point on 5.0 V, but the loop's mean over whole
  limit cycles sits above the trip point by the ripple shift: 5.021 to 5.091 V at 0 uA and
  4.996 to 5.063 V at 50 uA over the three corners (reg with CKW, schematic, no mismatch; 8 us at
  0 uA, 3 us at 50 uA), 5.091 V at ff_hot, 0 uA, too close to 5.15 V for the 3-sigma offset and
  ratio terms (about 40 mV). Fix: k = 8/33 (25 top, 8 bottom, 33 units of 25 kOhm, 0.83 MOhm),
  which lowers the output by 1 %, with Cbot re-sized to 27.3 um for the new capacitive ratio
  (the minimax of benches/blk_div.sp over 27.0 to 28.0 um).
- The offset's 2.5 mV sigma target is missed: 3.0 mV at tt, 3.54 mV at ss_cold, 3.61 mV at
  ff_hot (comp, 30 samples each). Tried and dropped: twice the input pair's area (10/1.0 in place
  of 10/0.5): 2.94 mV at ss_cold, only 17 % less, with the mean from -0.75 to -1.87 mV and the
  VREF dip at the decision from 8.1 to 14.4 mV (`signoff sim signoff/pump5v.toml comp --corner
  ss_cold --samples 30`, on a scratch copy). The pair is not the only term (the latch's own
  mismatch and the kick it leaves on VFB and VREF are the rest); the mean's error budget holds
  with 3.61 mV (docs/design.md's error budget), and the row (4 mV) is met at all three corners.
- The divider's ratio error stays about 2 % up to 100 MHz. Cause: the resistor string's own
  distributed 125 fF to substrate, which the speed-up pair's ratio cannot flatten. Open: a larger
  Ctop halves it at the cost of more capacitance on VFB than on VREF.
- The drawn comparator's `comp` runs lost 3 of 30 samples off the ramp. Cause: after a 150 ns
  settle VFB sat 35 mV under k VOUT, because the speed-up pair holds the capacitive ratio for about
  0.25 us (and without a preset on VOUT, uic put VFB at 2.39 V). Fix: VOUT, VFB, every string tap,
  VREF and the comparator's precharged nodes preset, with VDD up from t = 0, and VFB 3 mV low for
  the lift that the decisions' kicks give its average. Effect: every sample measured.
- The comparator's first drawing failed DRC: licon.2 where the rings of cells of different sizes
  overlapped and across the VDD rail, m1.6 on the latch NMOS's unused gate pads, m2.2 at the NAND's
  series node, m3.6 at the CKC via stacks. Fix: 0.44 um between neighbouring ring lines with the
  tap implant filled across the gap, one gate contact on the latch NMOS, the series-node strap
  moved, 0.5 um met3 pads.
- CKC coupled 1.01 fF to OM against 0.66 fF to OP, because its met2 track ran beside OM's gate
  track. Fix: CKC moved to met4. Effect: 0.70 against 0.59 fF.
- The 1 mV decision at ss_cold misses CKW - CKC - 0.5 ns by 0.06 ns on the extracted comparator
  (+0.62 ns on the schematic with the same pair), and by 0.29 ns once `tie` presets the divider
  and its near ties resolve more slowly (the whole CI run of commit 8958f1c). Cause: the drawn wiring (XP and XM 14 fF each,
  TAIL 21 fF, OM and OP 7.4 fF, Q and QB 9 fF). Tried: a 4/0.15 tail with the NAND and buffer
  devices doubled, which made it -0.15 ns. Left: such a decision waits a period and never cuts a
  phase; a later CKW would take the HOLD margin at ss, 1.62 V, 85 C under 2 ns.
- The first whole CI run with the drawn comparator and divider (commit 0939227) failed four rows
  on two benches. The model's comparator block run stepped VFB 2 mV either side of VREF, and the
  drawn comparator's own offset at its pins (1.7 to 2.6 mV without mismatch, `comp`,
  offset_pin_mv) left the 2 mV decision undecided at tt and ss_cold, so `model` and `model_loop`
  stopped (rows model_open, model_regulate_low and _high). Fix: steps of 5, 10 and 50 mV. And `tie`
  at ff_hot found no HOLD edge: its VOUT ramped from 0 V with the supply, and the drawn string's
  taps (69 um units, high resistance at ff_hot) were still settling after 1.2 us, so VFB's average
  stayed under the trip point over the whole ramp (row hold_window). Fix: VOUT starts at its level
  with VFB and every tap preset, as the loop benches preset them; then 4.53 ns of HOLD margin at
  ff_hot (`signoff sim signoff/pump5v.toml tie --corner ff_hot --samples 0`, 2026-12-26).
- The speed-up pair's Cbot, sized on the schematic at 27.7 um (worst AC ratio error 1.9 %), gave
  2.52 % at ss_cold once drawn and extracted. Cause: VFB's wiring and the string's wiring to VSS
  shift the capacitive ratio. Fix: the minimax run again on the extracted divider over 27.5 to
  27.7 um; 27.6 um gave 2.25 % at worst (52 um units).
- Magic's and KLayout's DRC failed met3's least area (met3.6) at VFB's via2/via3 stack: a 0.44 um
  pad is 0.19 um2 against 0.24 um2. Fix: a 0.6 um met3 pad there.
- The divider re-centred on k = 6/25 with 25 units of the former 25 kOhm (0.63 MOhm, 9.8 uA at
  ss_cold) left the open-loop output at the floor at ss_cold, 50 uA falling through 5.49 V at
  -21 mV/us at the end of its 4 us run, where the former string gave 5.62 V, rising 5 mV/us.
  Cause: at ss_cold the floor is in dropout and the pump's output resistance there is high, so
  2.4 uA more of the string's current cost far more than its share of the 50 uA load. Change: the
  units lengthened to 69 um (33 kOhm, 0.83 MOhm in all, 6 uA at 5 V at tt, as before). Effect:
  5.62 V, +5 mV/us again (`signoff sim signoff/pump5v.toml open --corner ss_cold --samples 0
  --at iload=5e-5 --at full=0`, 2026-12-26); ratio sigma 0.133 % extracted (30 samples).
- The longer units add a third to the string's distributed capacitance: the AC ratio error on the
  extracted divider rose from 1.8 to 2.2 % (52 um units) to 2.7 to 3.1 % (69 um). Left: about
  3 mV at the output for 100 mV of ripple.

## Whole loop
- The step run overshot to 6.48 V in its first 0.4 us and the reg run at 0 uA would have
  judged a discharging output. Cause: with `uic` the divider's tap started at 0 V and its
  speed-up capacitors held it low for about 0.3 us, so the comparator saw a low output and the
  pump ran every period. Fix: the presets (benches/loop_ic.inc) include VFB and VREF at 1.2 V.
- The first drivers, sized into a stiff plate load, made 0.09 to 0.3 ns plate edges in the loop
  (a plate sees Cp in series with the small top-node capacitance while the switches are off),
  with 1.0 ns of non-overlap: each pumped node fell about 0.9 V below its stage input before the
  other plate rose, and the nfet's n+ drain forward-biased its p-well by 0.75 V at tt (reg).
  Fix: slew-controlled output stages (a Miller MIM from each plate to its output device's gate,
  fed by a weak predriver): 1.29 to 1.76 ns edges, 0.36 ns non-overlap, well_fwd_max 0.47 V at
  tt. Left open then: 0.74 ns rising edges and a 0.17 ns overlap at ss_cold, 2.5 ns edges and
  0.66 V at ff_hot (mended by the next entry).
- The slew-controlled drivers' weak predriver MOSFETs made the plate slew follow mobility:
  0.74 ns rises and a 0.17 ns overlap at ss_cold, 2.5 ns edges at ff_hot. Fix: each output gate
  is turned on through a res_high_po resistor in series with a strong switch (the resistor moves
  -18 % / +19 % over the corners, against about 2x for a MOSFET), with larger output devices
  (N 50 / P 100 um) because the heavy part of an edge runs before the gate reaches full drive.
  Tried and dropped on the way: resistors alone with the old output devices (3.1 to 4.1 ns at
  ff_hot), faster edges with the p-well still tied to the input (the refill nfet must carry
  Cp dV/dt, 0.6 V), and rising-edge resistors that left 0.06 ns of non-overlap at ff_hot.
  Result (reg, 50 uA): edges 0.98 to 1.77 ns, non-overlap 0.15 to 0.28 ns, well_fwd_max 0.18 V
  (ss_cold), 0.34 V (tt), 0.43 V (ff_hot).
- The first cut judged `reg` over a fixed window (1 to 3 us) and took the mean over the window
  when it held fewer than two releases: at ff_hot, 0 uA it held none, and 5.171 V was the mean of
  one droop after the presets' first packets. Cause: a 0 uA limit cycle lasts about 2.2 us at
  ff_hot (only the divider's 5 uA discharges 50 pF). Fix: vout_mean, ripple_pp and idd_ma only
  over whole cycles and at least two of them (three releases), else not printed, with `cycles`
  always printed (row reg_cycles); 0 uA runs last 5.5 us, 50 uA runs 1.5 us.
- Shortening the runs showed that the presets did not hold the regulating state: the first
  release carried VOUT 0.25 to 0.4 V above the trip point (tt and ff_hot, 0 uA), a droop of
  2.5 to 4 us before the first whole cycle. Three causes, found one after the other: (1) every
  pumped node was preset at its stage input, so the first P1 edge pushed each A node a whole
  plate swing above its output; (2) the supply ramped from 0 in 50 ns, and while the plates were
  low VOUT flowed back into the last stage, and the logic's flops, starting in any state, held DIS
  high for up to two periods (VOUT 4.93 to 2.8 V in 30 ns at ff_hot, 50 uA); (3) the divider's
  string nodes started at 0 V and drained the tap 45 mV low within 5 ns, so the comparator saw a
  low output for the string's 0.3 us time constant. Fix (benches/loop_ic.inc,
  loop_sources_on.inc): the frozen state measured 2 ns before a release in long runs, A nodes
  less alpha*VDD for the plates that start low; the supply and EN on from t = 0 with VOUT held by
  a 1 Ohm bench switch for the first 55 ns; every string node at its DC level. VOUT is preset
  40 mV above the trip point so the pump starts frozen and the first release is a real one.

## The start row's well bias (well_forward_start)

- The start row's well bias stayed over 0.5 V at ss_cold through three attempts on the first cut
  (1.17 V, then the slew-limited drivers, the p-well follower and the resistor-set slew: 0.555 V,
  stage 1 b - w in the first enabled period, the n-well lagging its boosted node). What the runs
  show of its cause: the figure moves with the wells' capacitances. With the first cut's estimates
  (40 fF p-well to deep n-well, a 520 um2 deep n-well diode) it was 0.555 V; with none (the
  schematic once the estimates were taken out) 0.375 V; with the drawn core's extracted ones
  (29 fF p-well to deep n-well, about 80 fF deep n-well and n-well to substrate a stage, smaller
  drawn junctions) 0.491 V at ss_cold, 0.386 V at tt and 0.439 V at ff_hot (`signoff sim
  signoff/pump5v.toml start --samples 0 --at iload=5e-5`, 2026-12-25, the start bench of 6 us;
  the 0.375 V run was the 7.8 us bench of the first cut on the schematic without well capacitance).
  Change: none made for this row; the extracted core replaced the estimates. Effect: met, by 9 mV
  at ss_cold; a later change that slows the n-well's follow of its boosted node will show here.

## The logic's window at the kit's slow Liberty (flow_setup)

- HOLD settled 1.37 ns before CK1 fell at the kit's slow Liberty, short of the 2 ns window. Cause:
  HOLD was `~en_sync | skip_w | hiccup`, an OR gate after the flop that takes SKIP at CKW; with
  CKW 6.6 ns after CK1 (the drivers at ss_cold) the flop (0.62 ns), the OR (0.59 ns) and the
  flow's port buffer (0.29 ns) left HOLD at 8.13 ns against 7.5 ns (setup slack -0.63 ns, the
  stock flow's 6_finish report on sky130_fd_sc_hd__ss_n40C_1v60 with the 5 % derate, a first,
  uncommitted flow/config.mk with the flow's port buffers, 2026-12-25). Change (rtl/pump5v_ctrl.sv): HOLD registered, the flop
  hold_w taking `~en_sync | SKIP | hiccup` at CKW, its output the port with no gate after it, and
  the counter reading the same flop as skip_w (one flop takes SKIP); no port buffers in the flow
  (DONT_BUFFER_PORTS, as in the typed netlist the loop simulates). Effect: setup slack +0.019 ns
  at slow, +0.667 ns at fast; hold +0.227 ns (`signoff sim signoff/pump5v.toml flow`,
  2026-12-25): met, by 19 ps. HOLD now moves at CKW on enable, disable and the hiccup too (it used
  to move just after CK1 rose): still inside CK1-high, and the pump is frozen at the same CK1 fall.
  The change now lives in rtl/pump5v_gate.sv (the logic became two cells after it); with both,
  +0.016 ns at slow, +0.223 ns hold. In the loop it also gave the near-tie bench 0.07 ns more
  margin (2.41 ns at ss_cold) and the start at ss_cold less well bias (0.30 V against 0.49 V in the
  whole CI run of commit ef1dddd; release run of commit 7b47cc4).

## The model (model/pump5v.sv, benches/model.py)
- The comparator's block run behind the divider, started with `uic` and presets, decided every
  period the same way at 2 and 5 mV: VFB sat near 2.2 V, then near 1.19 V against VREF's 1.193 V.
  Cause: the presets did not hold on the divider's tap, and behind the divider's 0.15 MOhm the
  StrongARM's kicks take about a microsecond to settle to their average. Fix: a DC operating point
  (CKC low), and each input through 1 kOhm onto 2 pF, so every decision sees its intended input.
- First model against the transistors' open-loop output at 50 uA (`signoff sim
  signoff/pump5v.toml model --corner C --samples 0`): open_error_pct 1.46 % (tt), 1.75 %
  (ss_cold), 0.93 % (ff_hot), the model high at every corner, ss_cold over the 1.5 % target.
  Compared node by node with a transistor run at ss_cold (the same open-loop deck, 1.5 us from
  its presets): at the end of a half-period each boosted node sat 0.18 V under the level that a
  full alpha step from its refilled level gives, where the charge delivered accounts for 0.14 V
  (as in the model), while the plates swung the same 1.616 V. Cause:
  the boost. alpha (0.990 to 0.993) is a single plate's step with the other still; in the pump
  both plates move at once in opposite senses, and the capacitance between a stage's two nodes
  (the cross-coupled switches' gate overlaps and the wiring, 52 to 64 fF from the same plate step:
  the other node moved by Cab/C of the stepped one's move) then works against the boost, which
  becomes Cp/(C + Cab), 1.2 % less. Fix: Cab in the node equations, measured at each corner in the
  model bench's cap run; no free factor. Then 0.58 %, 0.75 %, 0.08 % (commit dd07c84).
- With Cab, Cs formed as C - Cp - Cab came out negative (-8 fF at ss_cold). Cause: C is measured
  with stage 4's pfet on (the charge step needs a path into the node), alpha and Cab with every
  switch off, and a conducting switch adds its channel's capacitance. Not a fault of the model,
  which needs only C, Cp and Cab; the bench no longer forms Cs.
- The model bench's stimulus check compared a time in ns with the stored one in ps and stopped
  every stimulus longer than 10 us (model/pump5v_tb.sv). Fix: both in ps.
- The whole CI run of commit dd90e01 gave SIGNOFF FAIL on one row, model_open, not measured at
  any corner. Cause: the new comparison at the regulator's floor raised an error when one side's
  open-loop run had not settled (the model at ss_cold drifted 50.6 mV/us, the transistors at
  ff_hot -5.37 mV/us), and the error took the whole bench down with its full-swing figure. Fix:
  open_floor_error_pct has no row, so an unsettled side now leaves it out with a note; model_open
  then read 0.80, 1.31 and 0.26 % (the whole CI run of commit 773c84b).

- The model's defaults all taken from the model bench at tt of 2026-12-26 (the drivers' delays
  and the comparator's law from the drawn blocks) made the logic bench's full_hiccup case fail:
  after the retry FULL fell one period after the first SKIP, as the rule says, then rose and fell
  again within the 20 periods the case watches, because the model at the floor went four periods
  without a SKIP (`signoff sim signoff/pump5v.toml logic`, 2026-12-26). The case counts every
  fall. Kept: the defaults of 2026-12-25 with the over-voltage stop's three from the new run, on
  which all 18 cases pass; the model bench itself runs each corner's own parameters.

## Over-voltage stop (pump5v_ovp)

- With 2 pF on its tap, as on VREF inside pump5v_cmp, the stop's comparator tripped 8.85 mV high
  at its pins (`ovp_trip`, tt). Cause: VREF carries 4 pF in the top cell (both comparators' MIMs),
  so the tail's kick moved the tap twice as far as VREF. Fix: about 4 pF on the tap; 4.4 mV on the
  same ramp (3.5 to 5.2 mV on the final one).
- The first `ovp_trip` run simulated the stop's comparator from its schematic. Cause: signoff puts
  the drawn, extracted pump5v_cmp into a run only for a deck that names the cell itself, not for
  an instance nested in a schematic cell. Fix: an idle pump5v_cmp on VREF in the bench (the
  loop's comparator, which also gives VREF the top cell's load); the loop benches name it already.
- Started by `uic`, the stop's comparator tail rose from 0 V at the first precharge, lifting the
  tap by about 14 mV through the pair's gates, and the tap took more than 1 us to drain it. The
  stop then tripped early: `ovp_open` at ff_hot, 0 uA read a peak of 5.754 V without the tail's
  preset and 5.886 V with it. Fix: every deck that holds the stop presets its tail where it
  floats under VREF (0.64 - 0.375 (VDD - 1.8) V) and the tap 3 mV high, where the kicks hold it.
- CKO from an RC alone rose 5.2, 5.7 and 7.5 ns after CK1 at ss_cold, tt and ff_hot (the chain
  run alone), because low res and cap come with the slow corner. Putting half the delay in long-L
  inverters gave 5.5, 5.0 and 5.4 ns.
- With 120 um units (1.6 MOhm, 3.8 uA at 6 V at tt, 4.6 uA at ss_cold) `open` at ss_cold, at the
  floor, fell through 5.28 V at -45 mV/us at the end of its 4 us (row open_floor, at least 5.3 V),
  where it read 5.483 V without the stop. The same run with the stop replaced by a 1.32 MOhm
  resistor fell alike (5.27 V), and with nothing in its place settled at 5.477 V. Cause: at
  ss_cold the plates' floor is in dropout, and the open-loop output there is steep in its load,
  as the divider's 10 uA string had already shown ("Comparator and divider"). Fix: 460 um units
  (6 MOhm, about 1 uA): 5.432 V at -13 mV/us at 4 us.
- The stop's comparator, deciding 2 ns after the loop's, moved the loop's trip point as `comp`
  sees it from -0.30 to +3.26 mV at tt (its kick is not all given back through VREF's 10 kOhm by
  the next CKC), so the ramp of `comp`, centred on VREF, no longer had room for five sigma above
  the mean. Fix: none in the circuit (about +13 mV at the output, inside the error budget); the
  ramp is centred on VREF + 3 mV.

## The over-voltage set on HOLD at the kit's slow Liberty (flow_setup)

- HOLD settled 8.13 ns after CK1 against 7.5 ns at sky130_fd_sc_hd__ss_n40C_1v60 (setup slack
  -0.630 ns, `signoff sim signoff/pump5v.toml flow`, 2026-12-26). Cause: hold_w became a flop with
  an asynchronous set for the over-voltage path, and synthesis maps it to dfstp, whose
  clock-to-Q rise is 1.49 ns against the plain flop's 0.84 ns; every kit flop that can be set
  asynchronously is at least about 1.05 ns. The constraint also held CKW at 6.6 ns at slow, the
  delay of the matched inverter chain that the res_high_po and MIM RC replaced, where `blk_clkdrv`
  measures 5.71 ns at ss_cold (2.64 and 4.75 ns of CKC and CKW at ff_hot against 2.6 and 4.5).
  Fix: the constraint takes the drivers' measured delays; +0.210 ns. The transistor benches hold
  the margin directly: CKW to HOLD grew from 0.47 to 0.69 ns at ss_cold (`blk_ctrl`), and `tie`'s
  HOLD margin reads 3.08 ns at ss_cold.

## CI budget with the over-voltage stop (whole CI runs of commits 4ba93be and bfe4197)

- The stop added about a quarter to every loop run's CPU time: `reg` at tt, 50 uA took 92 s
  against 69 s side by side on the same machine, with the same number of time points (21,350
  against 21,478). Cause: its comparator, chain and the gate's two flops are 91 more devices
  (2,847 circuit equations against 2,291), and the matrix load and factor times grow with them.
  No fix in the circuit: the stop's comparator is the drawn cell by design.
- With the stop's string at 1.6 MOhm the 0 uA `reg` runs were cut to 0.9, 1.4 and 1.9 us; with the
  6 MOhm string that the open-loop row needed, the droop was slower again and 8 of the 30 mismatch
  runs held fewer than two whole cycles (row vout_mismatch, not measured). Fix: the lengths from
  the release times of that run, 1.0, 1.55 and 2.15 us.
- `comp` ramped 11 mV either side of its centre left one of 30 samples of the comparator's own
  configuration outside the ramp (a 3.3-sigma offset, +7.3 mV; row cmp_offset_drawn, not
  measured). Fix: 14 mV either side again, at 1.2 mV a period.
- `start` counted one period of OVR and a first SKIP at 40 ns, during the supply's ramp with EN
  low, where RUN, SKW and OVR held their power-up states (rows supervisor_quiet_start, 73 periods,
  and ovr_quiet_start, 1). Cause: the counts took every edge with RUN high, where the supervisor
  clears itself at every edge with RUN low. Fix: the counts follow the supervisor's own clearing
  and start once the supply is up.
- `powerup` cut to 200 ns read its supply at the run's last point, which ngspice's measure does
  not find (row ready_powerup, not measured). Fix: the run goes on to 210 ns.
- `tie` with its hold cut from 0.4 to 0.15 us found no trip point at tt and ff_hot: VFB's period
  average started 5 to 9 mV above its preset, kicked by the comparator's first decisions from its
  uic state, and drained over about 0.4 us. Fix: the comparator preset precharged with its tail
  where it floats, VFB 3 mV low, as `comp` does; then the 0.15 us hold finds the trip point at
  every corner.
