# pump5v design notes

What pump5v is, how it works, and the numbers it is designed to. The limits are the
specification's (signoff/pump5v.limits.toml, an unchanged copy of the locked limits); the targets
below sit inside them. Each figure names the run that made it. "Hand estimate" marks a number
worked out on paper that a bench has yet to confirm. "The first cut's whole run" is the sign-off
run whose table README.md, "Results", held at commit d16f495 (`signoff run signoff/pump5v.toml
-v`, 2026-12-25, schematic with estimated wire loads); "the whole CI run" is `bash .ci/run` on a
clean clone of commit ef1dddd (2026-12-25, the loop benches on the extracted core), whose table
README.md, "Results", now holds. docs/review.md lists each failure case found in review with
the run that guards it; docs/failures.md keeps each design failure met on the way.

## What pump5v is

A regulated 5.0 V rail on chip, from the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 C), in
SKY130, for the photodiode bias of an imaging sensor whose pixel array draws in bursts (0 to 50 uA,
50 pF on the rail). A four-stage Pelliconi charge pump is held at 5.0 V by frozen-phase pulse
skipping: once a clock period a clocked comparator looks at a divided copy of the output and, while
the output is high enough, the logic freezes the pump in a legal half-cycle. Disabled, the output
is discharged to ground.

## Blocks and ports

```
 CK1 ──────┬───────────────────────┐                         VOUT (5.0 V, 50 pF, 0-50 uA)
 CK2 ──────┼─────┐                 │                            ▲
           │  ┌──▼─────────────────▼┐ P1,P2 ┌────────────────┐    │
           │  │ pump5v_clkdrv       │──────▶│ pump5v_core    │────┤
           │  │ gating, slew-limited│       │ 4 stages, well │    │
           │  │ chains, CKC, CKW    │ DIS ─▶│ selectors, DIS │    │
           │  └──▲────────┬──┬─────┘       └────────────────┘ ┌──▼──────────┐
           │     │ HOLD   │  │ CKC (CK1 + about 3 ns)          │ pump5v_div  │
           │     │    CKW │  └──────────────┐                  │ res_high_po │
           │  ┌──┴────────▼──┐  SKIP ┌──────▼───────────┐ VFB  │ + speed-up C│
 EN ───────┼─▶│ pump5v_ctrl  │◀──────│ pump5v_cmp       │◀─────└─────────────┘
           └─▶│ synthesised  │       │ StrongARM, latch,│
     CK1      │ sky130_fd_sc │       │ 2 pF on VREF     │◀─ VREF (1.2 V)
              └──────────────┘       └──────────────────┘
```

Top cell `pump5v` (cells/pump5v.spice), ports `VOUT VREF CK1 CK2 EN VDD VSS` (READY comes with the
third milestone). It only wires the blocks; benches `.include` it. One block a file, its sizes
argued in comments beside the devices.

| Block | Ports | What it does |
|---|---|---|
| `pump5v_clkdrv` | CK1 CK2 HOLD P1 P2 CKC CKW VDD VSS | `P1 = CK1 OR HOLD`, `P2 = CK2 AND NOT HOLD`, each through slew-limited output stages (1.8 V devices) into the four bottom plates of its phase: 10-90 % edges of 1 to 2 ns at the plates, the non-overlap positive there at every corner. CKC = CK1 delayed about 3 ns by inverters, the comparator's clock. CKW = CKC delayed by a matched inverter chain, the logic's window clock (targets: CK1 to CKW about 5.5 ns at tt, 7.0 ns at ss_cold, 4.8 ns at ff_hot) |
| `pump5v_core` | VIN VOUT P1 P2 DIS VSS | four identical cross-coupled stages (node a pumped by P1, b by P2), each with its well selectors; a g5v0d10v5 NMOS from VOUT to VSS, on while DIS is high |
| `pump5v_div` | VOUT VFB VSS | VFB = k VOUT, k = 8/33 (25 units over 8), from identical res_high_po units (at most 1 MOhm in all, so at least 5 uA), with a MIM speed-up pair so the ratio holds from DC to 100 MHz; k is centred on the simulated ripple shift |
| `pump5v_cmp` | CKC VFB VREF SKIP VDD VSS | StrongARM evaluating while CKC is high, NMOS input pair sized for an offset sigma of at most 2.5 mV, NAND SR latch; SKIP = 1 when VFB > VREF; a 2.0 pF MIM from VREF to VSS, inputs drawn symmetric |
| `pump5v_ctrl` | CK1 CKW EN SKIP HOLD DIS VDD VSS | SystemVerilog (rtl/pump5v_ctrl.sv) synthesised onto sky130_fd_sc_hd; rtl/ctrl_to_spice.py types its SPICE (cells/pump5v_ctrl.spice), which the loop simulates as the kit cells' transistors. Takes SKIP at CKW |

The VREF capacitor is there because of the VREF kickback case: fed straight through its 10 kOhm
source, VREF is dipped by the StrongARM's tail at every decision (tau = 10 kOhm x 35 fF, longer
than the decision; hand estimate: tens to hundreds of mV) while VFB is held by the divider's
speed-up pair, and the loop would regulate low. With 2.0 pF on VREF the dip is 7.8 mV (the `comp`
bench's `vref_dip_mv`, tt, in the first cut's whole run).

## The technique: frozen-phase pulse skipping

A Pelliconi stage must never rest with both clocks low (both PMOS then conduct backwards from the
output) nor both high. So a skip never stops the clocks. HOLD freezes the pump in its CK1 state:
every a high and delivering, every b low and refilling, a legal half-cycle in which no switch
conducts backwards and the output droops by its load alone. HOLD changes only while CK1 is high and
CK2 is low, when P1 is already high and P2 already low: no phase is cut short and no runt pulse
reaches the output stages. Off (EN low) is the same frozen state with the output discharged.

The comparator evaluates at CKC, about 3 ns into CK1-high, once the packet launched by CK1's edge
has landed, so each decision sees all the charge delivered so far (sampling at CK1's own edge would
decide at the noisiest instant); its SR latch moves only then.

HOLD's window holds by construction, not by the comparator being quick. A near-tie decision
resolves late: in the first cut, where the logic passed SKIP straight to HOLD, SKIP settled only
0.36 ns before CK1 fell (`reg` at ss_cold, 0 uA, `hold_margin_ns`, first cut's whole run). A delay
made in the logic from CK1 alone would spread like CKC's own delay (about 2.6 ns at ff_hot, 3.0 at
tt, 3.8 at ss_cold, as read in review from the first cut's drivers; 3.01 ns at tt in the loop), so
a window closing at 7 ns at tt would close at about 8.9 ns at ss_cold (hand estimate). Hence
CKW: the drivers delay CKC by a chain matched to CKC's own, and the logic takes SKIP at CKW's
rising edge (the flop skip_w). HOLD then moves at CKW plus a gate delay, at least 2 ns before CK1
falls at every corner, and a decision later than CKW waits a period: a late decision costs one
period of latency, never a cut phase. The comparator has CKW - CKC for its decision: 2.75 ns at
ss_cold, 2.15 ns at tt, 1.85 ns at ff_hot, with CKW 6.6, 5.2 and 4.5 ns after CK1 (`blk_clkdrv`
and `tie`, `signoff sim signoff/pump5v.toml tie --samples 0`, 2026-12-25); HOLD then moved 2.34,
3.97 and 4.77 ns before CK1 fell (`tie` hold_margin_ns). At the crossing ss, 1.62 V, 85 C the
chains are slowest and that margin is 0.80 ns (docs/crossings.md; listed in signoff/pending).

## Timing in one period (T = 20 ns)

| t (ns) | event |
|---|---|
| 0 | CK1 rises: P1 rises (second packet of the last release, or nothing if frozen) |
| about 3 | CKC rises: the comparator decides |
| about 5.2 (6.6 at ss_cold, 4.5 at ff_hot) | CKW rises: the logic takes SKIP; HOLD moves at least 2 ns before 9.5 |
| 9.5 | CK1 falls: P1 falls unless HOLD |
| 10 | CK2 rises: P2 rises unless HOLD: first packet |
| 19.5 | CK2 falls (both clocks low for 0.5 ns: a brief transient, costed by `reg`) |

A release gives two packets (t = 10 and 20); the next decision (t = 23) sees both. The benches'
clocks are 0 to {vdd}, 100 ps edges, 0.5 ns between 50 % points: CK1 high 0 to 9.55 ns, CK2 high
10.05 to 19.55 ns (benches/loop_sources.inc).

## The logic

EN is asynchronous. A two-flop synchroniser clocked on CK1 rising takes both of its edges, so HOLD
and DIS move only just after a CK1 rising edge, inside the safe window, on enable and on disable
alike (a synchroniser with an asynchronous clear would move HOLD at any phase). There is no
asynchronous clear: EN low for two CK1 periods is the reset, and EN stays low through power-up.
`HOLD = NOT en_sync OR skip_w`, `DIS = NOT en_sync`, skip_w being SKIP taken at CKW.

Third milestone: READY rises at the first SKIP after enable and falls when EN falls or the hiccup
starts. A counter of periods without a SKIP is armed at every enable and every retry, whatever
READY says: before the first SKIP its limit is 512 periods (10.2 us, longer than any legal start;
the start bench's limit is 5 us), after it 64 periods. Reaching the limit (an overload, a shorted
output, an open divider, VREF too high) starts the hiccup: HOLD and DIS forced for 1024 periods,
then a retry as from enable, again and again while the fault lasts. DIS is high during the hiccup
(`DIS = NOT en_sync OR hiccup`, from the register that forces HOLD), so the load can't drag the
frozen output below ground. The overload and lost-feedback cases this answers: a shorted output
would otherwise be pumped into every period; with the divider's top open or VREF above about 1.3 V
the output would climb to about 9 V at ff_hot (hand estimate), past the MIMs' 5 V model and the
photodiodes' rating. The datasheet will state the absolute maximum ratings and the open-feedback
hazard; an over-voltage stop independent of VFB is a later mode.

## The pump core

Stage k (k = 1..4) has input v(k-1) (v0 = VIN = VDD) and output vk (v4 = VOUT). Devices: MN1 (a to
input, gate b), MN2 (b to input, gate a), MP1 (a to output, gate b), MP2 (b to output, gate a); CA
from a to P1, CB from b to P2. The switches are nfet/pfet_g5v0d10v5: within a stage terminal pairs
see up to about 2.9 V (hand estimate in regulation). Each cap is cap_mim_m3_1 with its top plate
(c0, capm) on the pumped node and its bottom plate (c1, met3) on the clock, so the bottom-plate
parasitic loads the driver, not the charge transfer. Cp is 2 x 2 units of 23 x 23 um of MIM a node (2116 um2, the
46 x 46 um the strength line below asked for): 3.77 pF at ss_cold (low cap), 4.24 pF at tt,
4.76 pF at ff_hot (the kit's MIM parameters). Cs is what a pumped node carries besides Cp:
top-plate fringe, switch junctions and gates, the selectors, wiring. The first cut estimated it
from the kit's layer capacitances (about 0.12 pF, alpha = Cp/(Cp+Cs) about 0.97) and wrote it as
wire loads; the drawn core's extraction replaced them (about 31 to 42 fF, alpha 0.990 to 0.994,
"Drawn core" below), and the loop benches now simulate the extracted core.

The wells follow the pumped nodes, not a fixed tie. The NMOS pair sits in its own p-well inside a
deep n-well, one deep n-well a stage:
- the n-well (one net with the deep n-well) is pulled to the higher pumped node by two small pfets
  from a and from b, each gated by the other node;
- the p-well is pulled to the lower pumped node by the mirror pair of small nfets; the stage input
  is then a channel terminal in that p-well, not a junction.

A fixed tie forward-biases: at start-up from 0 V every stage input is above its output, so a deep
n-well tied to the output sits below its p-well; in the both-low gap a pumped node falls with its
plate until its nfet turns on, and with the p-well tied to the input the nfet's n+ drain
forward-biased its p-well (0.66 V in `reg` at ff_hot, docs/failures.md); and after a re-enable
with the output discharged (the re-enable case below).

Off (DIS high), the g5v0d10v5 NMOS discharges VOUT to VSS: a defined off state that the pixel load
can't drag below ground. Without it, a disabled pump floats and 50 uA on 50 pF falls 1 V/us, past
0 V within microseconds, forward-biasing the output's well into the substrate before the pump is
even enabled. The start bench holds the 50 uA sink on from the supply ramp: VOUT stayed at -9.3
to -9.6 mV before EN at all three corners (`vout_before_en`, the first cut's whole run and the
6 us start runs of 2026-12-25), and at -9.5 to -9.6 mV at the end of the `reenable` bench's 1 us
disable (`vout_dis_end`).

**The well rule.** In every bench, no junction of a well (p-well to deep n-well, deep n-well or
n-well to substrate, a switch's drain to its well) is forward-biased by more than 0.5 V while the
pump is enabled; a transient at disable is shown and bounded. In silicon such current goes to the
substrate through the vertical bipolars, which ngspice does not model, so a bench can pass while
the chip injects into the imager. Besides the selectors, the fast case is a boosted node: it starts
alpha Vclk minus the stage step, about 1.1 V at ff_hot (hand estimate), above its output, and only
the switch's channel keeps the drain junction under 0.5 V: bottom-plate edges of 1 to 2 ns and
switches wide enough to carry the packet. Benches print `well_fwd_max`, the worst forward bias of
a - w, b - w, VO - w, pw - a, pw - b, pw - VI, pw - w, -w and -VOUT (benches/loopmeas.py); the
project rows well_forward_reg, _start, _step and _reenable judge it.

**The re-enable case.** EN low for 1 us while regulating: DIS discharges VOUT while the inner
stages keep their charge, so at the re-enable stage 4's input sits about 4 V above its output.
With the n-well pulled by a cross-coupled pair from the stage's input and output, the well of
stage 4 forward-biased by 1.03 V after the re-enable (`blk_core` at tt, its disable copy, on the
core patched by tests/cases/well_selector_from_input_output.patch); with the selectors from a and b it
was 0.62 V in the same bench with ideal 1.5 ns plates. In the loop, with the slew-limited drivers,
the `reenable` bench gave 0.499 V at tt, 0.364 V at ss_cold and 0.496 V at ff_hot on the first
cut's blocks (schematic core); on the merged blocks with the extracted core (`signoff sim
signoff/pump5v.toml reenable --samples 0 --at iload=5e-5`, 2026-12-25) 0.407 V at tt, 0.390 V at
ss_cold and 0.438 V at ff_hot, each 51 ns after EN rose. Row well_forward_reenable.

## The design equation and its current ceiling

Vo = VDD + N (alpha Vclk - Io / (2 f (Cp + Cs))), Rout = N / (2 f (Cp + Cs)), N = 4, f = 50 MHz,
Vclk the drivers' swing at the plates, alpha = Cp / (Cp + Cs).

The equation ignores a ceiling. A switch's gate drive at the end of a half-period is
a - b = alpha Vclk - dQ/Cp, so a packet carries at most Cp (alpha Vclk - Vth), and the pump
delivers at most

    I_max = 2 f Cp (alpha Vclk - Vth)

whatever its output. Both switches of a stage see the same gate drive |a - b|, so the pfet's higher
threshold binds: 1.15 V at ss_cold against the nfet's 0.93 V (constant-current Vth of the
g5v0d10v5 devices, a dc run noted in cells/pump5v_core.spice). Cp is sized from that strength line
at ss_cold, for the start-up:

    2 f Cp (alpha Vclk - Vth) >= Io + Idiv + Cout 4.85 V / t_start
                               = 50 uA + 5 uA + 50 pF x 4.85 V / 4 us = 116 uA (target 120 uA)

With alpha Vclk = 0.97 x 1.62 = 1.58 V and the pfet's 1.15 V: Cp >= 120 uA / (2 x 50 MHz x
0.43 V) = 2.8 pF (hand estimate). Sized instead to the open-loop output target alone (about 1.7 pF)
the climb would take 7 to 12 us against the 5 us limit; sized for a 2 us start, the ripple at
ff_hot would reach 176 to 212 mV against 200 mV (hand estimates). Start-up and ripple pull Cp
opposite ways. Measured: 72 uA with a 37 x 37 um MIM (2.44 pF at ss_cold), 108 uA with
46 x 46 um and W = 30 um pfets (`blk_core`, its xceil copy with VOUT held at 4.85 V, ss_cold),
still short of the 120 uA target (113 uA on the extracted core, `blk_core` at ss_cold); start_time
3.76 us at ss_cold in the first cut's whole run, 3.42 us on the extracted core (`signoff sim
signoff/pump5v.toml start --samples 0 --at iload=5e-5`, 2026-12-25; limit 5,
target 4).

## Stability and start-up

There is no linear feedback amplifier and no self-biased block: the loop is a clocked bang-bang
loop, bounded by construction, whose limit cycle the ripple and step rows show and whose start-up
the start rows show. At 0 uA only the divider's current (at least 5 uA) discharges the 50 pF, so
the limit cycle is long: about 2 us at ff_hot (5.2 uA, 0.10 V/us against a 0.2 V release; hand
estimate). A later clock-amplitude regulator would be a linear loop and bring its own stability row
(phase margin over corners) and start-up run.

## Benches

One deck a bench in benches/, plain ngspice, run by `signoff` (signoff/pump5v.toml). The loop
benches feed CK1 and CK2 at 50 MHz, 0 to {vdd}, non-overlapping by 0.5 ns, 100 ps edges, each
through 1 kOhm; VREF = {vref} through 10 kOhm; EN through 1 kOhm; a 50 pF load and a sink {iload}
(benches/loop_sources.inc). Decks start from a supply ramp with `uic` (the pump's floating nodes
have no DC solution); `reg`, `step`, `open` and `reenable` preset VOUT and the stage nodes near
their working levels with `.ic`, so that only `start` climbs from zero. The supply current comes
from the transient. The time step is 50 ps at most: coarser steps do not resolve the comparator
and the slew-limited plates (`reg` at tt, 50 uA, first cut: 5.203 V and 427 mV of ripple with
`.tran 1n`, 5.175 V and 257 mV with 200p, against 5.026 V and 119 mV with 50p). Figures of the loop benches come from benches/loopmeas.py (signoff's post).

| Bench | Holds | Prints | Simulated time |
|---|---|---|---|
| `reg` | top, regulating from the presets at the measured frozen state, VOUT just above the trip point | `cycles` (whole limit cycles), and over at least two of them `vout_mean`, `ripple_pp`, `idd_ma`; `well_fwd_max`, `hold_margin_ns`, `nonoverlap_ns`, plate edges | 1.5 us at 50 uA; 2.5, 4.5 and 6.0 us at 0 uA (ss_cold, tt, ff_hot) |
| `start` | top, load on from the supply ramp, EN rising at 0.3 us | `t_reach_us` (to 4.85 V), `vout_peak`, `well_fwd_max`, `vout_before_en` | 6 us |
| `step` | top, 5 to 50 uA with a 1 ns edge at 1 us | `vout_min`, `t_back_us` (back in 4.85 to 5.15 V, and staying), `well_fwd_max` | 2.5 us |
| `reenable` | top, regulating from the presets, EN low from 0.3 to 1.3 us | `well_fwd_max` (after the re-enable), `well_fwd_t_us`, `vout_dis_end`, `well_fwd_dis` | 1.6 us |
| `open` | drivers and core with HOLD and DIS low, the divider and comparator loading | `vout` (mean of the last 0.5 us), `vout_drift_mv_us` (over the last 1 us) | 4 us |
| `comp` | comparator, VFB through the divider's impedance, VREF through 10 kOhm | `offset_mv` a sample, `vref_dip_mv` | short |
| `tie` | drivers, divider, comparator and logic without the core; VOUT ramps so that VFB crosses the trip point by 0.1 mV a period, through the divider's impedance | `hold_margin_ns` (HOLD edge to the next CK1 fall), the decision times, `late_decisions`, `skip_1mv_slack_ns` | short |
| `blk_*` | each block alone (`make crossings` runs them at the crossings) | the block's own figures | 0.24 to 3.5 us |
| `model` | command: the real-number model against transistor runs (third milestone) | `open_error_pct` | |
| `logic`, `reset`, `flow` | commands (no corners): Verilator bench, Icarus reset test, OpenROAD flow (third milestone) | `failures`, `unknown_outputs`, slack, `violations` | |

The rows reg_cycles (at least two whole cycles in every `reg` run), hold_window (`tie`) and
hold_window_reg (`reg`, both loads; at least 2 ns from a HOLD edge to the next CK1 fall) are the
project's own, beside the well rows.

A time not reached inside its run is printed as the run's span, a lower bound that fails its row,
with a note: `start` lasts 6 us so that a start slower than the 5 us limit prints at least 5.7 us.
The open-loop figure is judged settled when it drifts by at most 5 mV/us over the last 1 us. Its
presets are the settled levels of 14 us runs of the same deck at each CI corner, written as a
straight line in {vdd} for the stage step (benches/open.sp); the 4 us run then drifts by 0.44 mV/us
at ss_cold, 0.27 at tt and 0.10 at ff_hot (`signoff sim signoff/pump5v.toml open --corner C
--samples 0 --at iload=5e-5`, 2026-12-25), where the first cut's presets left 22, 7.7 and
4.3 mV/us.

## Budgets

Design targets inside the locked limits.

| Quantity | Limit | Target | Set by |
|---|---|---|---|
| Current ceiling 2 f Cp (alpha Vclk - Vth), ss_cold | (start row) | >= 120 uA | Cp, switch Vth |
| From EN to 4.85 V, 50 uA, from 0 V | <= 5 us | <= 4 us at ss_cold | the ceiling |
| Open-loop output, 50 uA, ss_cold | >= 5.6 V | >= 6.0 V | Cp, switch widths, swing |
| Ripple, 50 uA | <= 200 mV | <= 150 mV at ff_hot | packet size, decision timing |
| Ripple at typical (stretch) | <= 100 mV | try | packet size |
| Peak from EN | <= 5.4 V | <= 5.25 V | packets after the crossing |
| Load step: minimum / back in window | >= 4.70 V / <= 1 us | >= 4.85 V / <= 0.2 us | loop delay |
| Mean error, 3 sigma plus corner spread | +-150 mV | +-100 mV | ratio, offset, ripple shift |
| Comparator offset sigma / its mean | < 4 mV / - | <= 2.5 mV / <= 2 mV | pair area; VREF decoupling |
| Divider ratio sigma | - | <= 0.2 % | unit resistor area |
| Well forward bias, any bench | - | <= 0.5 V | edges, switch width, selectors |
| Supply current, tt, 50 uA | <= 1.2 mA | <= 0.5 mA | ideal 5 x 55 uA = 0.275 mA, drivers 0.1, rest 0.1 |
| Model against transistors | <= 3 % | <= 1.5 % | parameters per corner |
| HOLD edge to the next CK1 fall | - | >= 2 ns, every corner and crossing | the CKW chain |
| Comparator decision, CKC to SKIP, 1 mV input | - | <= CKW - CKC - 0.5 ns (2.7 ns at ss_cold) | StrongARM |
| Whole limit cycles in each `reg` judgement | - | >= 2 (three releases), every corner and load | run length, presets |
| Open-loop figure settled | - | drift <= 5 mV/us over the last 1 us | presets, run length |
| Whole CI on 8 cores | - | <= 30 min | short runs: a 3 us loop run about 80 s of one core |

Where the mean comes from: `vout_mean` is the time average over whole limit cycles only, from the
first to the last release (a fall of HOLD) in the run: a mean over a window that is not whole
cycles leans to wherever the window cuts the sawtooth. Every `reg` judgement must hold at least two
whole cycles (three releases), shown as the figure `cycles`; a 0 uA run then lasts about 6 us, or
about 4.5 us with VOUT preset just under the trip point (hand estimates from the 2 us cycle at
ff_hot). In the first cut's 2 us window, the ff_hot, 0 uA run held no release at all, and its
5.171 V was the mean of one droop, not of cycles.

## Error budget

The output is untrimmed: Vout = (VREF + Vos) / k + ripple shift, with k = 8/33 = 0.2424
(cells/pump5v_div.spice), against 4.85 to 5.15 V (rows regulate and vout_mismatch). The trip
point VREF / k = 4.95 V is set 50 mV under 5.0 V because the simulated means sit above it by the
ripple shift; the first cut's k = 6/25 put the means at 4.996 to about 5.17 V (first cut's whole
run), too close to the top of the window at ff_hot.

The terms and where each comes from:
- Systematic, in the simulated means: `reg` at each corner and load without mismatch on the
  extracted core holds the comparator's systematic offset, the ripple shift of pulse skipping
  (the mean of a sawtooth above the level at which the comparator releases, plus the packets that
  land after a decision) and the divider's dynamic ratio error (at most 2.9 % from 1 kHz to
  100 MHz, `blk_div`; 2.6 % of a 100 mV ripple is about 3 mV at the output).
- The comparator's systematic offset: `comp` without mismatch at each corner (offset_mv: the
  average of VFB over the period before the deciding CKC edge, minus VREF, as the loop sees it).
  It sets the trip point (VREF + Vos) / k; the ripple shift is each mean less that trip point.
- Random, added as 3 sigma at the output, root sum of squares at each corner: the comparator's
  offset under fixed-seed mismatch (`comp`, 30 samples; sigma / k), its input-referred noise of
  one decision (`cmp_noise`; sigma / k) and the divider's ratio under fixed-seed mismatch
  (`blk_div`, 30 samples of the ratio at DC; sigma x the mean).
- The model's means (the real-number model, third milestone): a column beside the transistors'
  with its own ripple shift, for the model's agreement; in no total. It is filled by
  `python3 docs/budget.py --model CSV` (columns corner,iload_ua,vout_mean_v, the model's means at
  each corner and load), which types the block below again; until then the column reads "to be
  filled".

The comparator's noise term is an estimate: ngspice has no periodic noise analysis. The deck
benches/cmp_noise.sp measures the integration time tint on the real cell in a transient (CKC's
rise to the StrongARM's outputs falling to 0.9 VDD with both inputs equal: the drains have
discharged by a threshold and regeneration takes over), then runs .noise on a replica of the
input pair and tail biased as at the start of evaluation (tail on, drains at VDD), the VFB gate fed
by the real divider at its trip point and the VREF gate through 10 kOhm and the 2.0 pF MIM. The
output is the pair's drain-current difference; the input-referred density is weighted by the
integration window, sinc^2(pi f tint), whose noise bandwidth is 1/(2 tint), and integrated from
1 kHz to 100 GHz. The pair's thermal noise dominates (6.4 nV/rtHz at 1 GHz, tt, with tint =
111 ps: about 4.5 GHz of noise bandwidth); the divider's and the 10 kOhm's noise reach the gates
filtered by their 2 pF (kT/C, about 45 uV, which the deck prints as vfb_noise_uv: 45.1 uV at tt,
so the poly resistors do make noise). Left out: the latch's own noise during regeneration, the
bias moving as the drains fall, and the reference's own noise. Per decision this is a dither of
an eighth to a seventh of the offset's sigma (0.32 to 0.53 mV against 3.5 to 3.6 mV); over the
many decisions of a mean it averages down, so adding it to the mean as 3 sigma is pessimistic.

<!-- budget:begin -->
Typed by docs/budget.py from docs/budget.toml (each input with its run); do not edit by hand.

| Term | tt | ss_cold | ff_hot | 3 sigma at the output, largest | Run |
|---|---|---|---|---|---|
| Comparator offset sigma (mV) | 3.59 | 3.54 | 3.61 | 44.7 mV | `signoff sim signoff/pump5v.toml comp --corner C --samples 30 -j 3` (2026-12-25), 30 fixed-seed samples a corner (tt: 3.593 mV, as in the whole CI run, whose seeds are the same) |
| Comparator input noise, one decision (uV rms, estimate) | 432 | 322 | 525 | 6.5 mV | `signoff sim signoff/pump5v.toml cmp_noise --corner C --samples 0` (2026-12-25; an estimate: the method is described above) |
| Divider ratio sigma (%) | 0.115 | 0.116 | 0.115 | 17.4 mV | `signoff sim signoff/pump5v.toml blk_div --corner C --samples 30` (2026-12-25), the ratio at DC |
| All three, root sum of squares |  |  |  | 48.4 mV | |
| Comparator systematic offset (mV; in the means, sets the trip point) | -1.48 | -1.35 | -1.18 | | `signoff sim signoff/pump5v.toml comp --corner tt,ss_cold,ff_hot --samples 0 -j 3` (2026-12-25), no mismatch |

Each corner and load (k = 0.24242, VREF = 1.2 V; trip point (VREF + Vos) / k with the systematic offset; ripple shift = mean - trip point; 3 sigma = 3 x the root sum of squares of offset / k, noise / k and ratio x mean at the corner). Means: `signoff sim signoff/pump5v.toml reg --samples 0 -j 3` (2026-12-25, commit dc5808f, extracted core, each mean over at least two whole limit cycles; the same figures as the whole CI run on commit ef1dddd, whose cells these are).

| Corner, load | Mean, transistors (V) | Trip point (V) | Ripple shift (mV) | Model mean (V) | Model shift (mV) | 3 sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 0 uA | 5.0066 | 4.9439 | +62.7 | to be filled (`--model`) | to be filled (`--model`) | 48.0 | 4.9585 | 5.0546 |
| tt, 50 uA | 4.9741 | 4.9439 | +30.2 | to be filled (`--model`) | to be filled (`--model`) | 48.0 | 4.9261 | 5.0221 |
| ss_cold, 0 uA | 4.9730 | 4.9444 | +28.6 | to be filled (`--model`) | to be filled (`--model`) | 47.3 | 4.9257 | 5.0204 |
| ss_cold, 50 uA | 4.9444 | 4.9444 | +0.0 | to be filled (`--model`) | to be filled (`--model`) | 47.3 | 4.8972 | 4.9917 |
| ff_hot, 0 uA | 5.0432 | 4.9451 | +98.0 | to be filled (`--model`) | to be filled (`--model`) | 48.4 | 4.9947 | 5.0916 |
| ff_hot, 50 uA | 5.0075 | 4.9451 | +62.3 | to be filled (`--model`) | to be filled (`--model`) | 48.4 | 4.9591 | 5.0558 |

**Total:** 4.897 V (ss_cold, 50 uA) to 5.092 V (ff_hot, 0 uA) against 4.85 to 5.15 V: inside, 47 mV to spare at the bottom and 58 mV at the top.

The loop's mismatch samples (row vout_mismatch; `signoff sim signoff/pump5v.toml reg --samples 5 -j 3` (2026-12-25, extracted core), 5 fixed-seed samples a corner and load, the comparator and divider mismatched together) against the means without mismatch: their rms deviation beside the sigma that the offset and ratio terms predict (the loop's runs hold no noise):

| Corner, load | Samples | Least (V) | Greatest (V) | Rms deviation (mV) | Predicted sigma (mV) |
|---|---|---|---|---|---|
| tt, 0 uA | 5 | 4.9861 | 5.0334 | 21.5 | 15.9 |
| tt, 50 uA | 5 | 4.9539 | 5.0028 | 22.7 | 15.9 |
| ss_cold, 0 uA | 5 | 4.9416 | 5.0040 | 22.2 | 15.7 |
| ss_cold, 50 uA | 5 | 4.9135 | 4.9758 | 23.9 | 15.7 |
| ff_hot, 0 uA | 5 | 5.0155 | 5.0653 | 18.4 | 16.0 |
| ff_hot, 50 uA | 5 | 4.9756 | 5.0247 | 19.2 | 16.0 |

All 30 samples: rms deviation 21.4 mV against a predicted 15.9 mV; least 4.9135 V, greatest 5.0653 V. With the samples' rms deviation in place of the offset and ratio terms (and the noise beside it), the total would be 4.880 to 5.108 V: inside 4.85 to 5.15 V.
<!-- budget:end -->

The ripple shift runs from 0 mV (ss_cold, 50 uA: the smallest packets, and the load pulls the
output under the trip point between releases as far as the packets lift it above) to +98 mV
(ff_hot, 0 uA: the largest packets, each release lifting the output well above the trip point,
and only the divider's 5 uA to bring it down). The systematic offset, -1.2 to -1.5 mV at VFB, moves
the trip point by 5 to 6 mV at the output; the mean of the 30 mismatch samples' offsets is -0.81,
-0.75 and -0.67 mV (tt, ss_cold, ff_hot), 0.67, 0.60 and 0.52 mV from it, about one
sigma / sqrt(30) (0.65 mV). Of the random
terms the comparator's offset dominates (44.7 mV of the 48.4 mV); the divider's ratio gives
17.4 mV, the noise 6.5 mV. The 2.5 mV offset target (about twice the pair's area,
cells/pump5v_cmp.spice) would bring the 3 sigma to about 36 mV (hand arithmetic from this table).

The loop's own mismatch samples (the last table of the block; seeds 1 to 5 at every corner and
load, the comparator and the divider mismatched together) spread by 21.4 mV rms about
the means against the 15.9 mV that the block benches' offset and ratio sigmas predict. Five draws
give a poor rms (a 90 % interval of about 0.5 to 1.5 times the true sigma), so this neither
confirms nor refutes the budget; it may also show mismatch that the budget leaves out, such as the
pump's and drivers' mismatch moving the packets and so the ripple shift, and the comparator's
offset with the loop's own VFB waveform and kick. Taken at the samples' rms, the total is 4.880 to
5.108 V, still inside the window. Every sample lay inside it (4.914 to 5.065 V, as in the whole
CI run).

## Drawn core

pump5v_core is drawn by one short gdstk script (layout/), from devices made by the kit's own Magic
generators. The generator draws a cap_mim_m3_1 of at most 30 x 30 um, so each Cp is a 2 x 2 array
of identical units (about 23 x 23 um, the same 2116 um2 as 46 x 46), repeated as four instances in
the schematic. Floor plan: the four stages in a row, VDD end to VOUT end; each stage its two MIM
arrays side by side with the switch cluster between them, mirror-symmetric about the stage's centre
line, so a and b carry the same Cs and the same bottom-plate parasitic. P1 and P2 run as two met3
trunks along the bottom plates, the same length to every stage. Every net a bench presets or probes
(v1 to v3, each stage's a, b, w, pw) is labelled in the top cell, so the benches still reach them
under a layout fault (a fault "caught" by a lost probe is no catch). Checks are signoff's: Magic and
KLayout DRC, netgen LVS, capacitance extraction; signoff/pump5v_core.toml judges the drawn core
alone (row core_open, at least 5.6 V at 50 uA on the slow corner).

From the extraction (`signoff run signoff/pump5v_core.toml`, parasitics = "c"; the bench
layout/core_alpha.sp, run with `signoff sim signoff/pump5v_core.toml core_alpha --corner C`,
steps P1 or P2 by 0.1 V with the switches off and each pumped node at its stage input, 2026-12-25):

| Corner | alpha, a | alpha, b | Cs a node | First-cut estimate |
|---|---|---|---|---|
| tt | 0.9921 | 0.9919 | 34 to 36 fF | alpha 0.97, Cs 0.12 pF |
| ss_cold | 0.9896 | 0.9894 | 40 to 42 fF | |
| ff_hot | 0.9936 | 0.9934 | 31 to 32 fF | |

All four stages agree within 0.05 %, and a with b within 0.03 % (the mirror symmetry). About 31 fF
(a) and 32 fF (b) of Cs is wiring; the rest is the switches' and selectors' junctions and gates,
taken here with the switches off (while a switch conducts, Cs is higher). The estimate of 0.12 pF
counted the other side's gates in full. A pumped node also has about 197 fF of extracted wiring to
its own clock beyond the MIM device (top-plate straps over the bottom plate; it may count part of
the MIM's edge twice), which acts as about 4.6 % more Cp. Bottom-plate parasitic: the whole P1 net
carries 214 fF to VSS and P2 217 fF (four plates, trunk and straps); the trunk is about 62 fF by
the kit's layer capacitances, leaving about 38 fF a plate against the 37 fF estimate. P1 to P2:
7.1 fF. P1 couples about 2.1 fF to each of v1 to v3 (the CA straps cross the met2 channel), P2
about 0.35 fF.

What extraction does not give: the wells' junctions come out as linear capacitances (p-well to deep
n-well about 29 fF, deep n-well and n-well to substrate about 80 fF a stage), never as diodes that
conduct, so a forward-biased well shows only as the voltage that `well_fwd_max` measures (and the
vertical bipolars' substrate current is modelled by neither). Area 561 x 72 um, 40,550 um2.

## Corners, crossings and mismatch

CI runs three corners: tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, low res and cap: the weakest
pump); ff_hot (ff, 1.98 V, 85 C, high res and cap: the largest packets, most ripple and overshoot,
the slowest divider), with fixed-seed mismatch: `vout_mismatch` (5 samples a corner and load),
`comp` (30 samples at tt). At most five corners ever run in CI.

The crossings run once outside CI (`make crossings`, configuration crossings/crossings.toml,
results with their failures in docs/crossings.md): each block's bench (benches/blk_*.sp) at ff,
1.62 V, 85 C (fast and hot at low supply); ff, 1.98 V, -40 C (largest packets); ss, 1.62 V, 85 C;
sf and fs at 1.62 V, -40 C (NMOS against PMOS); ss, 1.62 V, -40 C with high res and cap, and ff,
1.98 V, 85 C with low res and cap (passives against transistors). A block that fails there is
mended and the case kept as a row, or listed. The first crossings' run (2026-12-25, first-cut
blocks) found: the re-enable case missed at the two fast high-supply crossings (0.573 and 0.545 V
against 0.5 V, the `reenable` bench run there); CKC's delay longest at ss, 1.62 V, 85 C (4.76 ns,
3.83 at ss_cold), the corner where CKW's window is tightest; the current ceiling lowest at sf,
1.62 V, -40 C (100 uA); the rest as in docs/crossings.md.

## CI budget

Core-seconds by bench, for the whole CI within 30 min on 8 cores (14,400 core-seconds at most,
less what does not parallelise). Measured in the whole CI run on a clean clone of commit ef1dddd
(`bash .ci/run`, 2026-12-25, 8 cores, 26 min wall), each run's time read as the time between its
deck's and its last output file's time stamps in build/signoff/pump5v/spec/ (one ngspice thread a
run, eight runs at a time, so each is slower than alone: a 1.5 us `reg` took 55 s alone and 71 to
90 s here). The loop benches simulate the extracted core.

| Bench | Runs in CI | Simulated time | Core-seconds a run | Core-seconds in all |
|---|---|---|---|---|
| `reg` | 6, and 30 mismatch samples | 1.5 us at 50 uA; 2.5, 4.5, 6.0 us at 0 uA | 71 to 373 | 5,775 |
| `start` | 3 | 6 us | 334 to 343 | 1,014 |
| `comp` | 30 (tt) | short | 42 to 53 | 1,419 |
| `step` | 3 | 2.5 us | 132 to 139 | 408 |
| `tie` | 3 | short | 117 to 126 | 366 |
| `reenable` | 3 | 1.6 us | 79 to 85 | 243 |
| `open` | 1 (ss_cold) | 4 us | 145 | 145 |
| all of signoff/pump5v.toml's spec | 79 | | | 9,370 (1,234 s wall) |
| the planted circuit fault (`tie` again at 3 corners) | 3 | | | about 370 (141 s wall) |
| signoff/pump5v_core.toml: DRC, LVS, extraction, `core_open` | 1 run | 4 us | | about 200 (172 s wall for the run) |

The whole CI took 26 min wall: install and build (the logic's synthesis, the sizing tables, the
core's layout) about 1 min, pytest seconds, the loop configuration 23 min, the core's
configuration 3 min. The critical path is the 6.0 us `reg` runs at ff_hot, 0 uA (about 370 s
each). The crossings (`make crossings`) are outside CI: docs/crossings.md gives their time.

## The model

A real-number SystemVerilog model (third milestone), run in Verilator, reads like the design
equation: each half-period moves charge Cp (alpha Vclk - dV) / (1 + R terms) through each stage,
with Cs, the switch resistance, the drivers' swing and the comparator delay taken per corner from
CI's own block runs. It runs what CI can't: long records, load bursts, the hiccup, a lost feedback
path. Its main figure against the transistors is the open-loop output at 50 uA at each corner
(`model.open_error_pct`, at most 3 %, target 1.5 %); a transistor figure that still drifts is no
reference, hence the settled `open` bench. The open-loop transistor runs reach 8.05 V (tt) and
8.85 V (ff_hot) at 50 uA (`open`, the runs above; 7.7 and 8.3 V in `blk_core` with ideal
plates), past the MIM model's 5 V: simulation only, and the datasheet will say so.

## Milestones

1. The whole loop on first-cut transistors with the logic it needs, regulating at typical; a bench
   for every transistor row; gm/ID and delay tables. (Done: the first cut.)
2. Corners and fixed-seed mismatch closed, crossings run; the core drawn, checked, extracted and
   put back in the loop; planted circuit and layout faults.
3. The real-number model and its agreement, READY, the hiccup and the rest of the logic with its
   bench, reset test and flow, the error budget and the datasheet; planted model and logic faults.
