# pump5v: regulated 5.0 V charge pump, SKY130 (datasheet)

pump5v makes a regulated 5.0 V rail on chip from the 1.8 V core supply, in SKY130: the photodiode
bias of an imaging sensor whose pixel array draws in bursts (0 to 50 uA, 50 pF on the rail). A
four-stage Pelliconi charge pump (cross-coupled NMOS/PMOS switches, no threshold drop per stage)
is held at 5.0 V by frozen-phase pulse skipping: once a clock period a StrongARM comparator
compares a res_high_po divider's tap (k = 6/25) with a 1.2 V reference, and while the output is
high enough the logic freezes the pump in its CK1 state, a legal half-cycle in which no switch
conducts backwards. The clocks never stop and no phase is cut short. Disabled, the output is
discharged to ground.

Design notes: docs/design.md. In the default mode (AMP = 1) a linear regulator, pump5v_amp, holds
the drivers' output stages at a floor that tracks the core's switch threshold, so each release
delivers a small packet. Status at this sheet's date: the loop is closed on transistors at
three corners with fixed-seed mismatch; the pump core is drawn, checked (DRC, LVS) and extracted
with capacitance, and every loop figure below simulates the extracted core with the other blocks
as schematics; the logic (READY and the overload hiccup with it) is synthesised onto
sky130_fd_sc_hd, checked by its own bench around the real-number model, a reset test in Icarus
and the kit's stock OpenROAD flow; the real-number model agrees with the transistors' open-loop
output within 0.08 to 0.75 % at the three corners. What is not met is in the pending list at the
end.

Figures from the whole CI run named at the end of this sheet, in the default mode (AMP = 1):

- Output 4.85 to 5.15 V (mean), 0 to 50 uA, 50 pF; untrimmed (no trim code, no fuse); simulated
  means 4.938 to 4.974 V
- Supply 1.62 to 1.98 V, -40 to 85 C; 0.67 mA at 50 uA (tt)
- Two-phase 50 MHz clock from the chip; start-up from enable in 0.85 to 3.71 us at 50 uA
- Ripple 51 to 61 mV peak to peak at 50 uA over the corners (111 to 154 mV in the bypass mode)
- Area of the drawn pump core 561 x 72 um (40,550 um2); the other blocks are not drawn

## Block diagram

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
 EN ───────┼─▶│ pump5v_gate  │◀──────│ pump5v_cmp       │◀─────└─────────────┘
           └─▶│ + pump5v_sup │       │ StrongARM, latch,│
     CK1      │ sky130_fd_sc │       │ 2 pF on VREF     │◀─ VREF (1.2 V)
              │              │──▶ READY                └──────────────────┘
              └──────────────┘
```

- pump5v_clkdrv: P1 = CK1 OR HOLD, P2 = CK2 AND NOT HOLD, slew-limited (0.35 to 0.9 V/ns) into
  the bottom plates, the output stages supplied from VDDP; CKC = CK1 + about 3 ns (the
  comparator's clock); CKW = CKC + a res_high_po and MIM RC (the logic's window clock).
- pump5v_amp: VDDP, the drivers' output supply: the floor (a replica of the core's switch pfet
  plus VREF/3, through a native follower) while FULL is low, VDD through a PMOS switch while FULL
  is high.
- pump5v_core: four cross-coupled g5v0d10v5 stages, each Cp 2 x 2 units of MIM (4.2 pF at tt),
  wells that follow the pumped nodes, a discharge NMOS on DIS.
- pump5v_div: 19 over 6 identical res_high_po units (0.83 MOhm, k = 6/25) with a MIM speed-up
  pair; drawn as one common-centroid row.
- pump5v_cmp: StrongARM on CKC, NAND SR latch, 2.0 pF MIM on VREF; SKIP = 1 when VFB > VREF;
  drawn, its input pair a common-centroid array.
- pump5v_gate and pump5v_sup, the logic (rtl/pump5v_ctrl.sv), synthesised onto sky130_fd_sc_hd:
  a two-flop EN synchroniser on CK1, HOLD = NOT en_sync OR SKIP OR hiccup taken at CKW,
  DIS = NOT en_sync OR hiccup, FULL = NOT AMP OR no SKIP since enable or retry OR no SKIP for 4
  periods; the overload supervisor's no-SKIP counter, the hiccup and READY (gated by EN).

## Pins

| Pin | Type | Direction | Range | What it does |
|---|---|---|---|---|
| VOUT | analog | output | 0 to 5.15 V regulated; see the hazard below | the regulated 5.0 V rail; 50 pF and the 0 to 50 uA photodiode load outside; discharged to VSS while disabled |
| VREF | analog | input | 1.2 V | reference; drives only a MOSFET gate and the 2.0 pF MIM inside, so a source impedance up to 10 kOhm is simulated (the benches' source); Vout = VREF / k, k = 6/25 |
| CK1 | digital | input | 0 to VDD | clock phase 1, 50 MHz, high 9.5 ns; the comparator decides and the logic moves HOLD inside CK1-high |
| CK2 | digital | input | 0 to VDD | clock phase 2, 50 MHz, high 9.5 ns, non-overlapping with CK1 by 0.5 ns at 50 % |
| EN | digital | input | 0 to VDD | enable, asynchronous (two-flop synchroniser on CK1); low for two CK1 periods is the logic's reset; hold low through power-up |
| AMP | digital | input | 0 to VDD | mode: high regulates the drivers' swing at the floor (the default), low is the full-swing bypass; static, but may change while regulating (taken at CK1 by FULL's own flop) |
| VDD | supply | - | 1.62 to 1.98 V | core supply: drivers, comparator, logic, and the pump's input |
| VSS | supply | - | 0 V | ground; the substrate |
| READY | digital | output | 0 to VDD | the top's last port: rises at the first SKIP after enable or a retry (the output has reached regulation); falls when EN falls (with the synchroniser) or when the overload hiccup starts; a report only, nothing inside reads it; drives a kit-cell input |

The overload hiccup (docs/design.md, "The logic"): a counter of periods
without a SKIP is armed at every enable and every retry; its limit is 512 periods (10.2 us) before
the first SKIP and 64 after it. Reaching it (an overload, a shorted output, an open divider, VREF
too high) forces HOLD and DIS for 1024 periods (20.5 us), then a retry as from enable, again while
the fault lasts; DIS high clamps the frozen output to ground during the hiccup.

## Operating modes

| AMP | Mode | Drivers' output supply VDDP | What it is for |
|---|---|---|---|
| 1 (default) | clock-amplitude regulation | the floor while the loop skips: a replica of the core's switch threshold plus VREF/3 (1.27 to 1.45 V over the corners); VDD from enable to the first SKIP, after a retry, and after 4 periods without a SKIP | small packets, low ripple |
| 0 | bypass | VDD always | full-swing behaviour, the regulator idle |

AMP may change while regulating: FULL's own flop takes it at CK1, and the output stays inside
4.85 to 5.15 V in the means and under 5.4 V (`mode`). The start-up, the retry after a hiccup and
an overload run at full swing in both modes, so the start-up figures are the same.

<!-- modes:begin -->
Typed by docs/modes.py from the values of the whole CI run (`bash .ci/run` on a clean clone of commit 773c84b with the specification's lock beside it and an empty HOME, 2026-12-25, 8 cores, 43 min); do not edit by hand.

| Corner | AMP = 1, 0 uA: mean | AMP = 1, 50 uA: mean, ripple | AMP = 0, 50 uA: mean, ripple | VDDP floor, frozen | VDDP sag | Regulator's phase margin | Open-loop output at the floor, 50 uA |
|---|---|---|---|---|---|---|---|
| tt | 4.969 V | 4.942 V, 51 mV | 4.972 V, 111 mV | 1.396 V | 57 mV | 70.3 deg | 6.36 V |
| ss_cold | 4.956 V | 4.938 V, 56 mV | 4.943 V, 56 mV | 1.446 V | 48 mV | 75.8 deg | 5.62 V |
| ff_hot | 4.974 V | 4.940 V, 61 mV | 5.000 V, 154 mV | 1.271 V | 66 mV | 67.5 deg | 6.04 V |
<!-- modes:end -->

Regulation against load in both modes, each mean over whole limit cycles (`reg` in the whole CI
run; the ripple at 0 uA and the supply current are printed by the same runs, no row reads them
at 0 uA):

| Corner | Mode | 0 uA: mean, ripple, supply | 50 uA: mean, ripple, supply | VDDP mean at 50 uA |
|---|---|---|---|---|
| tt | AMP = 1 | 4.969 V, 58 mV, 0.28 mA | 4.942 V, 51 mV, 0.67 mA | 1.398 V |
| ss_cold | AMP = 1 | 4.956 V, 36 mV, 0.23 mA | 4.938 V, 56 mV, 0.79 mA | 1.453 V |
| ff_hot | AMP = 1 | 4.974 V, 73 mV, 0.30 mA | 4.940 V, 61 mV, 0.75 mA | 1.272 V |
| tt | AMP = 0 | not run | 4.972 V, 111 mV, 0.43 mA | 1.794 V |
| ss_cold | AMP = 0 | not run | 4.943 V, 56 mV, 0.50 mA | 1.611 V |
| ff_hot | AMP = 0 | not run | 5.000 V, 154 mV, 0.43 mA | 1.975 V |

At ss_cold the floor is in dropout (1.45 V against its 1.59 V target) and carries about 50 uA but
hardly climbs, so FULL takes over every 4 periods and the two modes give similar ripple. The
regulator's bias (140 to 204 uA) is why the supply current rises in the default mode. The light-load
curve below (reg_load.png) is that of the full-swing design before the regulator.

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -40 | 27 | 85 | C | the devices' temperature in simulation |
| CK1, CK2 frequency | | 50 | | MHz | two-phase, 0.5 ns non-overlap at 50 %, 100 ps edges in the benches, each through 1 kOhm |
| VREF | | 1.2 | | V | through at most 10 kOhm (the benches' source) |
| Load current | 0 | | 50 | uA | DC or in bursts; the 5 to 50 uA step with a 1 ns edge is characterised |
| Load capacitance | | 50 | | pF | the benches hold 50 pF; no other value was simulated |

Corners of the figures: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, low resistance and
capacitance), ff_hot (ff, 1.98 V, 85 C, high resistance and capacitance); the crossings (e.g. ss
at 1.62 V and 85 C) are in docs/crossings.md.

## Absolute maximum ratings and the open-feedback hazard

Not characterised beyond the simulated range: no stress, reliability or ESD work has been done.
The ratings below are the edges of what was simulated and of the kit's device models.

| Quantity | Rating | Basis |
|---|---|---|
| VDD | 1.98 V | the highest supply simulated; the drivers, comparator and logic are 1.8 V devices |
| VOUT | 5.4 V | the highest peak the specification allows (the start-up overshoot: 5.09 V simulated, ff_hot); nothing above it was simulated but the open-loop hazard below, where the output passes the MIM model's 5 V |
| VREF, CK1, CK2, EN | 0 to VDD | 1.8 V gates |

**The open-feedback hazard.** With the feedback lost (the divider's top open, VREF above about
1.3 V, or the comparator stuck low) the pump runs every period and its output climbs to the
open-loop level: 7.2 V (ss_cold) to 8.9 V (ff_hot) at 50 uA, up to 9.2 V unloaded (the curve
below; `open` bench). That is past the MIM model's 5 V and the photodiodes' rating: those figures are
simulation only, the MIMs across the last stages would be overstressed. The overload hiccup
answers a lost feedback path only by time-out: with the divider's top open the model's output
climbs to 8.19 V in each retry's 512 periods before the hiccup clamps it (docs/records.md, model
at tt); there is no over-voltage stop independent of VFB (a later mode).

## Electrical characteristics

Every row of the specification and of the project, with its least, typical and greatest figure.
Today's figures come from the runs named in "The runs behind this sheet" below; `python3
docs/datasheet.py "RUN NAME"` types this table again from a whole sign-off run (`make signoff`),
and `python3 docs/results.py "RUN NAME"` the README's table.

<!-- figures:begin -->
Typed by docs/datasheet.py from the whole CI run (`bash .ci/run` on a clean clone of commit 773c84b with the specification's lock beside it and an empty HOME, 2026-12-25, 8 cores, 43 min). Min and Max: the least and greatest figure over the corners the row names (and their place); Typ: the figure at tt without mismatch; for a row with mismatch samples, Min, Typ and Max are the samples' least, mean and greatest. Netlist: what the row's bench simulates (extracted: the drawn pump core extracted with capacitance, the other blocks schematics).

| Figure | Load | Min | Typ | Max | Unit | Limit | Netlist | Bench, corners |
|---|---|---|---|---|---|---|---|---|
| Regulated output, mean, 0 and 50 uA, typical corner | 0 uA | 4.969 | 4.969 | 4.969 | V | 4.85 to 5.15 | extracted | reg, tt |
| Regulated output, mean, 0 and 50 uA, typical corner | 50 uA | 4.942 | 4.942 | 4.942 | V | 4.85 to 5.15 | extracted | reg, tt |
| Regulated output, mean, 0 and 50 uA, every corner | 0 uA | 4.956 (ss_cold) | 4.969 | 4.974 (ff_hot) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot |
| Regulated output, mean, 0 and 50 uA, every corner | 50 uA | 4.938 (ss_cold) | 4.942 | 4.942 (tt) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot |
| Regulated output, mean, 0 and 50 uA, every corner, with mismatch | 0 uA | 4.959 (ss_cold sample 2) | 4.985 | 5.012 (ff_hot sample 5) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot, 15 samples in all |
| Regulated output, mean, 0 and 50 uA, every corner, with mismatch | 50 uA | 4.942 (ss_cold sample 2) | 4.957 | 4.977 (ff_hot sample 5) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot, 15 samples in all |
| Open-loop output at 50 uA, 1.62 V, slow corner | 50 uA | 7.108 |  | 7.108 | V | >= 5.6 | extracted | open, ss_cold |
| Time from enable to 4.85 V at 50 uA | 50 uA | 0.8455 (ff_hot) | 1.392 | 3.713 (ss_cold) | us | <= 5 | extracted | start, tt ss_cold ff_hot |
| Highest output from enable at 50 uA | 50 uA | 4.977 (ss_cold) | 5.048 | 5.078 (ff_hot) | V | <= 5.4 | extracted | start, tt ss_cold ff_hot |
| Lowest output after a 5 to 50 uA step with a 1 ns edge |  | 4.912 (ss_cold) | 4.916 | 4.917 (ff_hot) | V | >= 4.7 | extracted | step, tt ss_cold ff_hot |
| Time from the load step until the output is back in 4.85 to 5.15 V |  | 0 (all) | 0 | 0 (all) | us | <= 1 | extracted | step, tt ss_cold ff_hot |
| Supply current at 50 uA, 1.8 V, 27 C, typical corner | 50 uA | 0.6723 | 0.6723 | 0.6723 | mA | <= 1.2 | extracted | reg, tt |
| Output ripple, peak to peak, at 50 uA | 50 uA | 0.05067 (tt) | 0.05067 | 0.06105 (ff_hot) | V | <= 0.2 | extracted | reg, tt ss_cold ff_hot |
| Output ripple, peak to peak, at 50 uA, typical corner (stretch) | 50 uA | 0.05067 | 0.05067 | 0.05067 | V | <= 0.1 | extracted | reg, tt |
| Comparator input offset, sigma, fixed-seed mismatch |  | 3.593 | 3.593 | 3.593 | mV | <= 4 | schematic | comp, tt, sigma of 30 samples |
| Model against transistors, open-loop output at 50 uA |  | 0.2621 (ff_hot) | 0.7972 | 1.31 (ss_cold) | % | <= 3 | model | model, tt ss_cold ff_hot |
| Self-checking bench of the logic around the model, failures |  | 0 | 0 | 0 |  | <= 0 | RTL inside the model | logic, tt |
| Outputs unknown after reset, in Icarus |  | 0 | 0 | 0 |  | <= 0 | RTL | reset, tt |
| Worst setup slack, slow and fast corners, 5% derate |  | 0.0203 | 0.0203 | 0.0203 | ns | >= 0 | routed logic | flow, tt |
| Worst hold slack, slow and fast corners, 5% derate |  | 0.1969 | 0.1969 | 0.1969 | ns | >= 0 | routed logic | flow, tt |
| Routing and antenna violations of the routed logic |  | 0 | 0 | 0 |  | <= 0 | routed logic | flow, tt |
| Worst well forward bias while regulating, 0 and 50 uA | 0 uA | 0.1825 (ss_cold) | 0.249 | 0.2992 (ff_hot) | V | <= 0.5 | extracted | reg, tt ss_cold ff_hot |
| Worst well forward bias while regulating, 0 and 50 uA | 50 uA | 0.1559 (ss_cold) | 0.1808 | 0.214 (ff_hot) | V | <= 0.5 | extracted | reg, tt ss_cold ff_hot |
| Worst well forward bias from enable, 50 uA | 50 uA | 0.3232 (ss_cold) | 0.4003 | 0.4424 (ff_hot) | V | <= 0.5 | extracted | start, tt ss_cold ff_hot |
| Worst well forward bias through the 5 to 50 uA load step |  | 0.1794 (ss_cold) | 0.244 | 0.3089 (ff_hot) | V | <= 0.5 | extracted | step, tt ss_cold ff_hot |
| Worst well forward bias after a re-enable 1 us after a disable, 50 uA | 50 uA | 0.3282 (ss_cold) | 0.3823 | 0.4461 (ff_hot) | V | <= 0.5 | extracted | reenable, tt ss_cold ff_hot |
| Whole limit cycles in each regulation judgement, 0 and 50 uA | 0 uA | 3 (tt) | 3 | 4 (ss_cold) |  | >= 2 | extracted | reg, tt ss_cold ff_hot |
| Whole limit cycles in each regulation judgement, 0 and 50 uA | 50 uA | 3 (ss_cold) | 12 | 12 (tt) |  | >= 2 | extracted | reg, tt ss_cold ff_hot |
| HOLD edge to the next CK1 fall, near-tie decisions, smallest |  | 3.298 (ss_cold) | 4.364 | 4.524 (ff_hot) | ns | >= 2 | schematic | tie, tt ss_cold ff_hot |
| HOLD edge to the next CK1 fall while regulating, 0 and 50 uA, smallest | 0 uA | 3.387 (ss_cold) | 4.436 | 4.576 (ff_hot) | ns | >= 2 | extracted | reg, tt ss_cold ff_hot |
| HOLD edge to the next CK1 fall while regulating, 0 and 50 uA, smallest | 50 uA | 3.387 (ss_cold) | 4.436 | 4.576 (ff_hot) | ns | >= 2 | extracted | reg, tt ss_cold ff_hot |
| Supervisor: periods without a SKIP that start the hiccup, after the first SKIP |  | 64 (all) | 64 | 64 (all) |  | 64 to 64 | schematic | blk_sup, tt ss_cold ff_hot |
| Supervisor: READY's rise, CK1 edges after the first SKIP's |  | 0 (all) | 0 | 0 (all) |  | 0 to 0 | schematic | blk_sup, tt ss_cold ff_hot |
| Supervisor: READY's fall after the hiccup's start |  | 0.033 (ff_hot) | 0.052 | 0.053 (ss_cold) | ns | <= 1 | schematic | blk_sup, tt ss_cold ff_hot |
| Periods from enable to the first SKIP in the start run, 50 uA (hiccup at 512) | 50 uA | 42 (ff_hot) | 71 | 189 (ss_cold) |  | <= 511 | extracted | start, tt ss_cold ff_hot |
| Longest run of periods without a SKIP after the first, start run (hiccup at 64) | 50 uA | 9 (tt) | 9 | 10 (ss_cold) |  | <= 63 | extracted | start, tt ss_cold ff_hot |
| Longest run of periods without a SKIP while regulating, 0 and 50 uA (hiccup at 64) | 0 uA | 1 (tt) | 1 | 2 (ss_cold) |  | <= 63 | extracted | reg, tt ss_cold ff_hot |
| Longest run of periods without a SKIP while regulating, 0 and 50 uA (hiccup at 64) | 50 uA | 2 (tt) | 2 | 10 (ss_cold) |  | <= 63 | extracted | reg, tt ss_cold ff_hot |
| Longest run of periods without a SKIP through the load step (hiccup at 64) |  | 2 (tt) | 2 | 7 (ss_cold) |  | <= 63 | extracted | step, tt ss_cold ff_hot |
| Output ripple, peak to peak, at 50 uA, plates at the regulated swing | 50 uA | 0.05067 (tt) | 0.05067 | 0.06105 (ff_hot) | V | <= 0.1 | extracted | reg, tt ss_cold ff_hot |
| Open-loop output at 50 uA with the plates' supply at its floor | 50 uA | 5.619 (ss_cold) | 6.362 | 6.362 (tt) | V | >= 5.3 | extracted | open, tt ss_cold ff_hot |
| Plate supply's sag when the drivers' draw steps from frozen to every period |  | 0.0483 (ss_cold) | 0.05676 | 0.06641 (ff_hot) | V | <= 0.1 | extracted | blk_amp, tt ss_cold ff_hot |
| Plate supply's floor with the pump frozen, no load |  | 1.271 (ff_hot) | 1.396 | 1.446 (ss_cold) | V | 1.15 to 1.55 | extracted | blk_amp, tt ss_cold ff_hot |
| Phase margin of the regulator's loop, average load 0 to 0.4 mA |  | 67.53 (ff_hot) | 70.27 | 75.83 (ss_cold) | deg | >= 60 | schematic | amp_ac, tt ss_cold ff_hot |
| Regulated output, mean, 50 uA, AMP = 0 (full swing) | 50 uA | 4.943 (ss_cold) | 4.972 | 5 (ff_hot) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot |
| Output ripple, peak to peak, 50 uA, AMP = 0 (full swing) | 50 uA | 0.05597 (ss_cold) | 0.1113 | 0.1543 (ff_hot) | V | <= 0.2 | extracted | reg, tt ss_cold ff_hot |
| AMP toggled while regulating: lowest whole-cycle mean of the three spans |  | 4.938 (ss_cold) | 4.942 | 4.942 (tt) | V | >= 4.85 | extracted | mode, tt ss_cold ff_hot |
| AMP toggled while regulating: highest whole-cycle mean of the three spans |  | 4.944 (ss_cold) | 4.976 | 5.023 (ff_hot) | V | <= 5.15 | extracted | mode, tt ss_cold ff_hot |
| AMP toggled while regulating: highest output |  | 4.975 (ss_cold) | 5.032 | 5.11 (ff_hot) | V | <= 5.4 | extracted | mode, tt ss_cold ff_hot |
| READY's highest level before EN rises, supply ramping from 0, percent of VDD |  | 1.46 (ff_hot) | 2.041 | 2.872 (ss_cold) | % | <= 10 | extracted | powerup, tt ss_cold ff_hot |
| Model, regulated output, lower of the means at 0 and 50 uA |  | 4.944 (ss_cold) | 4.959 | 4.96 (ff_hot) | V | >= 4.85 | model | model_loop, tt ss_cold ff_hot |
| Model, regulated output, higher of the means at 0 and 50 uA |  | 4.963 (ss_cold) | 4.985 | 4.986 (ff_hot) | V | <= 5.15 | model | model_loop, tt ss_cold ff_hot |
| Open-loop output of the drawn core at 50 uA, 1.62 V, slow corner, extracted | 50 uA | 7.108 |  | 7.108 | V | >= 5.6 | extracted | core_open, ss_cold |
| Drift of the drawn core's open-loop output over the last microsecond, 50 uA | 50 uA | 0.1647 |  | 0.1647 | mV/us | -5 to 5 | extracted | core_open, ss_cold |
<!-- figures:end -->

Figures not in the table:

| Figure | Value | Run |
|---|---|---|
| Output mean, error budget (3 sigma of offset, noise and ratio, untrimmed) | see "Error budget of the output" | docs/design.md, "Error budget" |
| Comparator offset as the loop sees it (offset_mv): without mismatch; mean and sigma of 30 samples | -1.48, -1.35, -1.18 mV (tt, ss_cold, ff_hot); -0.81, -0.75, -0.67 mV; 3.59, 3.54, 3.61 mV | `comp` |
| VREF dip at a decision, comparator decision time at the slowest flip | 7.5 to 8.1 mV; 0.54 (ff_hot) to 1.61 ns (ss_cold) | `comp` without mismatch |
| Comparator input noise, one decision (estimate) | 0.32 (ss_cold), 0.43 (tt), 0.53 (ff_hot) mV rms | `cmp_noise` |
| Divider ratio sigma (30 fixed-seed samples) | 0.115 to 0.116 % | `blk_div` |
| Divider current at 5.0 V | 6.06 uA (tt), 7.42 (ss_cold), 5.07 (ff_hot) | `blk_div` without mismatch |
| Divider ratio error, 1 kHz to 100 MHz (AC, against its DC ratio) | 2.31 % (tt), 2.45 % (ss_cold), 2.60 % (ff_hot) without mismatch; at most 2.53, 2.68 and 2.87 % over 30 samples | `blk_div` |
| Open-loop output at 50 uA, full swing; unloaded | 7.11 (ss_cold, the whole CI run); 7.20 (ss_cold), 8.06 (tt), 8.87 (ff_hot) V and unloaded 7.70, 8.46, 9.20 V before the regulator (drivers of commit 7b47cc4) | `open` |
| VOUT while disabled, 50 uA sink | -9.3 to -9.6 mV | `start` (`vout_before_en`) |
| Plate slew at full swing; at the floor (1.5, 1.4, 1.25 V) | 0.66 to 0.89 V/ns; 0.38 to 0.78 V/ns | `blk_clkdrv` at each corner, `--at vddp=V` for the floor (2026-12-25) |
| Non-overlap at the plates, full swing; at the floor | 0.28 to 0.61 ns; 1.0 to 2.1 ns | `blk_clkdrv` |
| CK1 to CKC; CK1 to CKW | 3.06 (tt), 3.86 (ss_cold), 2.64 (ff_hot) ns; 4.84, 5.71, 4.75 ns | `blk_clkdrv` |
| Regulator: floor under 0.4 mA; FULL switch drop at 0.5 mA; quiescent current | 1.395 (tt), 1.422 (ss_cold), 1.272 (ff_hot) V; 10.9, 13.8, 9.5 mV; 197, 140, 204 uA | `blk_amp` |

## Error budget of the output

Untrimmed, Vout = (VREF + Vos) / k + ripple shift. The simulated means on transistors (the
regulated rows) hold every systematic term: the comparator's systematic offset, the ripple shift
of pulse skipping and the divider's dynamic ratio error; the random terms are added as 3 sigma:
the comparator's offset under mismatch, its input noise (an estimate), the divider's ratio under
mismatch. The budget with each term's run is docs/design.md, "Error budget" (typed by
docs/budget.py); in the default mode its total is 4.891 V (ss_cold, 50 uA, less 3 sigma) to
5.022 V (ff_hot, 0 uA, plus 3 sigma) against 4.85 to 5.15 V: 41 mV to spare at the bottom, 128 mV
at the top (the divider is not yet re-centred on the default mode's means).

| Term | 3 sigma at the output, largest over the corners | Run |
|---|---|---|
| Simulated means, every systematic term | 4.938 to 4.974 V | `reg`, no mismatch, the whole CI run |
| Comparator offset (sigma 3.54 to 3.61 mV) | 44.7 mV | `comp`, 30 samples a corner |
| Divider ratio (sigma 0.115 to 0.116 %) | 17.4 mV | `blk_div`, 30 samples a corner |
| Comparator input noise, one decision (0.32 to 0.53 mV rms, estimate) | 6.5 mV | `cmp_noise` |
| Random terms, root sum of squares | 48.4 mV | |

The loop's own 30 mismatch samples (`reg --samples 5`, seeds 1 to 5 at each corner and load) lay
between 4.942 and 5.012 V and spread by 20.7 mV rms about the means, against the 15.8 mV that the
offset and ratio sigmas predict (five seeds make that rms uncertain by about a factor 1.5 either
way); taken at that rms the total would be 4.876 to 5.036 V, still inside the window.

## Typical curves

These curves are of the full-swing design before the clock-amplitude regulator (its drivers and
logic; the bypass mode comes nearest to it), and were not drawn again for the default mode, whose
figures are in the tables above. All on the extracted core with the other blocks as schematics,
runs of 2026-12-25 on commits dc5808f to 56303fa (their cells were those of the CI run of
commit ef1dddd), each
`signoff sim signoff/pump5v.toml BENCH ... --samples 0`, plotted by docs/plots.py.

![start](img/start.png)

Start-up from enable at 50 uA at each corner (`start --corner C --at iload=5e-5`): the supply
ramps, EN rises at 0.3 us, and the pump climbs at its current ceiling until the first skip.

![regulation at 50 uA](img/reg_tt.png)

Regulation at 50 uA, tt (`reg --at iload=5e-5`), the run's last 300 ns: each release (HOLD low)
gives a packet on P2 then P1; the output droops by the load while frozen.

![regulation at 0 uA](img/reg0_tt.png)

Regulation at 0 uA, tt (`reg --at iload=0`): only the divider's 6 uA discharges the 50 pF, so one
release a cycle of about 1.2 us.

![load step](img/step_tt.png)

The load step from 5 to 50 uA with a 1 ns edge at 1 us, tt (`step --corner tt`): the output dips
to 4.915 V (4.912 V at ss_cold) and never leaves 4.85 to 5.15 V.

![open-loop output against load](img/open_load.png)

The open-loop output (HOLD and DIS low: the pump runs every period) against load at each corner
(`open --corner tt,ss_cold,ff_hot --at iload=0,1e-5,2.5e-5,5e-5,7.5e-5`, 4 us runs from the
settled presets, each drifting by at most 3.8 mV/us over its last microsecond): at 50 uA 7.20 V
(ss_cold), 8.06 V (tt) and 8.87 V (ff_hot); unloaded 7.70, 8.46 and 9.20 V. The slope is the
pump's output resistance, about 10.8, 8.1 and 6.8 kOhm (the design equation's N / (2 f (Cp + Cs))
gives 10.5, 9.4 and 8.3 kOhm, hand arithmetic with Cp from docs/design.md and the extracted Cs). The headroom over 5.0 V at 50 uA is at least 2.2 V, so the loop skips
most periods. These levels are past the MIM model's 5 V: simulation only (the hazard above). The
real-number model's points (crosses, dashed) stand beside the transistors': `signoff sim
signoff/pump5v.toml model_sweep --samples 0 -j 3` (2026-12-25, commit 882e1d7, the model's
parameters from that run's own block runs on the extracted core): 7.25, 8.11 and 8.87 V at
50 uA, within 0.7 % of the transistors at every load from 0 to 75 uA.

![regulation and ripple against load](img/reg_load.png)

The regulated mean (over whole limit cycles) and the ripple against load at each corner (`reg` at
0, 10, 25 and 50 uA; at ff_hot, 10 uA, `reg_sweep`, the same deck run for 3.5 us, since reg's
1.5 us held one whole cycle there). Load regulation about -0.6 to -0.7 mV/uA: 4.973 to 4.944 V
(ss_cold), 5.007 to 4.974 V (tt), 5.043 to 5.007 V (ff_hot) from 0 to 50 uA. Ripple 66 to 70 mV
(ss_cold), 122 to 128 mV (tt), 171 to 197 mV (ff_hot): at light load at ff_hot it comes within
3 to 11 mV of the 200 mV that the specification sets at 50 uA.

## Timing in one period (T = 20 ns)

| t (ns) | Event |
|---|---|
| 0 | CK1 rises: P1 rises unless already high (frozen) |
| about 3 (CKC) | the comparator decides; its SR latch moves SKIP |
| 4.75 (ff_hot), 4.84 (tt), 5.71 (ss_cold) | CKW rises: the logic takes SKIP; HOLD moves at least 2 ns before CK1 falls |
| 9.5 | CK1 falls: P1 falls unless HOLD |
| 10 | CK2 rises: P2 rises unless HOLD |
| 19.5 | CK2 falls |

## Layout

![the drawn core](img/core_layout.png)

The drawn pump core (layout/pump5v_core.py, `make layout`; picture by layout/plot_layout.py):
four stages in a row from the VDD end, each its two 2 x 2 MIM arrays with the switch cluster
between them, the P1 and P2 trunks along the bottom plates; 561 x 72 um. DRC (Magic and KLayout)
clean and LVS matched in the whole CI run (`signoff run signoff/pump5v_core.toml`, 2026-12-25);
extracted alpha (Cp / (Cp + Cs)) 0.990 to 0.994.

![the drawn comparator](img/cmp_layout.png)

The drawn comparator (layout/pump5v_cmp.py): mirror-symmetric about its vertical axis, the input
pair as two rows of four fingers a side (ABBA over BAAB, a dummy at each end) above the tail, the
latch and precharge devices, the latch logic in columns, the VREF MIM as four 15.8 um units on the
right, a substrate ring around it; 64 x 48 um (3,085 um2).

![the drawn divider](img/div_layout.png)

The drawn divider (layout/pump5v_div.py): one row of 25 res_high_po units of 0.69 x 69 um and a
dummy at each end, the six lower units spread symmetrically among the upper ones, the speed-up
pair beside the row, a substrate ring around it; 70 x 89 um (6,241 um2).

The comparator's and the divider's configurations (signoff/pump5v_cmp.toml, signoff/pump5v_div.toml)
check each alone: Magic and KLayout DRC, netgen LVS, extraction, the offset sigma of the extracted
comparator and the ratio sigma of the extracted divider (30 fixed-seed samples each), and a
planted layout fault each (a pair finger on the wrong side, the ground strap on the wrong head),
caught by LVS. The drivers, the regulator and the logic are not drawn.

## Known limits

- In the bypass mode (AMP = 0) the ripple is that of the full-swing pump: 125 mV at tt, 50 uA,
  and at ff_hot up to 197 mV at light load (the specification's ripple row is at 50 uA only).
- The regulator draws 140 to 204 uA of quiescent current (target 30 uA) and its decoupling takes
  14,400 um2 (target 8,000 um2): the follower's bias holds VDDP's sag under 0.1 V.
- At ss_cold the regulator's floor is 1.45 V, under its target of 1.59 V (the follower's
  headroom at 1.62 V): the floor carries about 50 uA but hardly climbs, so the loop runs a
  full-swing burst every 4 periods there.
- The drawn comparator's decision at 1 mV of input misses CKW - CKC - 0.5 ns by 0.03 to 0.06 ns
  at ss_cold (a design target): such a decision waits a period, which never cuts a phase.
- Well forward bias: the worst is 0.44 V at ff_hot, from enable and after a re-enable (limit
  0.5 V; release run; 0.49 V at ss_cold from enable before HOLD was registered); in silicon a
  forward-biased well injects into the substrate through vertical bipolars that the models lack.
- At the crossings (docs/crossings.md, outside CI, run before the regulator): the re-enable well bias 0.509 V
  at ff, 1.98 V, 85 C with low res and cap; the comparator's decision at 1 mV later than CKW at
  sf and fs at 1.62 V, -40 C (the decision waits a period).
- Open-loop output past the MIM model's 5 V (the hazard above); no over-voltage stop.
- Extraction is capacitance only, of the pump core, the comparator and the divider; the drivers,
  the regulator and the logic are schematics. Wells come out as linear capacitances.
- The loop's transistor runs hold the logic's regulation path with the overload supervisor's
  output held low (it would make each run 2.9 times as long); each run prints what the supervisor
  would have counted (at most 174 periods to the first SKIP against 512, at most 1 period without
  a SKIP after it against 64, release run), its transistors run alone in `blk_sup` at every
  corner, and its whole behaviour on the RTL in the logic's bench (docs/design.md, "Benches").
- The logic's setup slack at the kit's slow Liberty is thin (+0.028 ns; HOLD must settle 2 ns
  before CK1 falls, with the drivers' measured CKW delay).
- The plates' fastest full-swing edge is 1.13 and 1.25 V/ns at two ff crossings at 1.98 V,
  against the 0.9 V/ns design target (0.66 to 0.89 V/ns at the CI corners).
- The model leaves out the wells, body effect and weak inversion; its start-up at ss_cold is
  slower than the transistors' (3.88 against 3.42 us; docs/design.md, "The model").
- The comparator's input noise is an estimate from .noise (no periodic noise analysis in ngspice).

## Pending

Every item not met or not built yet, as signoff/pending holds it (every CI run prints it):

<!-- pending:begin -->
Typed by docs/datasheet.py from signoff/pending (as committed 2026-12-25, commit 10d7429); keys with a colon are rows of the sign-off (NAME:spec:ROW) or the project's own (budget, crossings, records), those without one parts not built yet.

| Key | Reason |
|---|---|
| crossings:reenable_well | crossing ff, 1.98 V, 85 C with low res and cap (outside CI, docs/crossings.md): reenable.well_fwd_max 0.509 V against 0.5 V, 51 ns after EN rose (0.44 V at ff_hot in CI; `make crossings`, 2026-12-25) |
| crossings:decision_time | crossings sf and fs at 1.62 V, -40 C and ss with high res and cap (outside CI, docs/crossings.md): the comparator's decision at 1 mV misses CKW - CKC - 0.5 ns by 0.23 to 2.19 ns (a design target, not a row): such a decision waits a period, never cuts a phase |
| records:div_open_peak | the divider's top open: VOUT climbs to 8.19 V in each retry's 512 periods before the hiccup (model at tt, `make records`, docs/records.md, 2026-12-25), against 5.4 V; the hiccup bounds how long, not how high. An over-voltage stop that does not read VFB is later work (docs/design.md, "The logic"); the datasheet states the hazard |
| crossings:slew_max | crossings ff, 1.98 V, -40 C and ff, 1.98 V, 85 C with low res and cap (outside CI, `signoff sim crossings/crossings.toml blk_clkdrv --corner C --samples 0`, 2026-12-25): the plates' fastest full-swing edge 1.13 and 1.25 V/ns against the 0.9 V/ns design target (0.66 to 0.89 V/ns at the CI corners); the res_high_po sets the edge and is lowest there. The well rows, which the ceiling protects, are met at every CI corner |
| budget:amp_quiescent | pump5v_amp's quiescent current 140 to 204 uA against the 30 uA target (blk_amp iq_ua, `signoff sim signoff/pump5v.toml blk_amp --corner C --samples 0`, 2026-12-25): the follower's 150 uA bias holds the sag row (a 20 uA follower sagged 0.18 V at ff_hot; docs/failures.md). The supply-current row (1.2 mA at tt) is met |
| budget:amp_area | pump5v_amp's MOS decoupling 120 pF, 14,400 um2 against the 8,000 um2 target: 60 pF alone left the sag at 0.108 V at ff_hot (docs/failures.md) |
| budget:supply_current_tt | supply current at tt, 50 uA, AMP = 1: 0.68 mA against the 0.5 mA target (row supply_current, 1.2 mA, met; `signoff sim signoff/pump5v.toml reg --corner tt --samples 0 --at iload=5e-5 --at amp=1`, 2026-12-25); the regulator's bias adds about 0.2 mA and the plates' charge still comes from VDD |
| budget:open_floor_error | the model against the transistors open-loop at 50 uA with the plates at the regulator's floor (open_floor_error_pct, printed, no row): 3.61 % at tt against the 3 % target (model 6.59 V, transistors 6.36 V; `signoff sim signoff/pump5v.toml model --corner tt --samples 0`, 2026-12-25); the switches' square law is fitted at gate drives of 0.85 and 1.15 VDD, above the floor's 0.78 VDD. At ss_cold the model's floor run and at ff_hot the transistors' drift more than 5 mV/us in their runs, so the figure is not measured there (the bench says so). At full swing the model agrees within 0.8 % (row model_open) |
| budget:ci_time | the whole CI took 43 and 47 min on 8 cores against the 30 min aim, and the loop configuration's bench runs 15,885 and 17,166 core-seconds against the last landing's 9,570 (`bash .ci/run` on clean clones of commits 773c84b and 1362ef5, 2026-12-25; docs/design.md, "CI budget"). Cause: a loop run costs 1.77 times the former design's per time point (0.6 us of `reg` at tt side by side: 100 s against 57 s, the same time points and iterations). Of that the drivers' slew-limited output gates take about 24 % and the regulator about 11 % (the same run with the former drivers, and with an ideal VDDP), and pump5v_gate the rest: its FULL logic makes ten flops against three (325 device instances against 98). The shorter 0 uA runs at the floor (6.9 us against 13 us a set) did not pay for it. Next: fewer flops in the gate (FULL_PERIODS = 4 needs a 2-bit counter; one AMP flop, since FULL only switches the regulator behind 120 pF) |
| crossings:regulator_run | `make crossings` has not been run whole on the design with the regulator: blk_amp at every crossing (all met: sag 0.046 to 0.066 V), blk_clkdrv at every crossing and tie at ss, 1.62 V, 85 C were run (2026-12-25, docs/design.md, "Corners, crossings and mismatch"); reenable and the other blocks' benches were not, and docs/crossings.md is still the full-swing design's run |
| budget:mean_centre | the divider is not re-centred on the default mode's means: they sit 26 to 62 mV under 5.0 V (4.938 to 4.974 V, `reg` in the whole CI run, 2026-12-25) with k = 8/33 (trip point 4.945 V), inside 4.85 to 5.15 V with every mismatch sample (the least 4.942 V, ss_cold, 50 uA, sample 2); k = 6/25 would lift every mean by about 50 mV and the bypass mode's by the same, and it changes the divider's units, its speed-up pair, the presets and the planted divider fault, which this landing leaves for the next |
| budget:plate_slew_loop | the loop's fastest plate edge reads 1.30 to 1.42 V/ns (reg, plate_slew_max_vns, printed, the whole CI run of commit 773c84b) against the drivers' 0.9 V/ns design target, which blk_clkdrv meets at every CI corner (0.66 to 0.89 V/ns). The loop figure takes 80 % of VDDP's mean over the run as the swing, so runs that move between full swing and the floor mix both, and the plates' undershoot after the other phase's edge shortens the measured edge; a per-edge measure with the local VDDP is not built. The well rows, which the ceiling protects, are met in every loop run (at most 0.45 V against 0.5 V) |
<!-- pending:end -->

## The runs behind this sheet

The table of figures, the table of the two modes and the pending list: the whole CI run (`bash
.ci/run` on a clean clone of commit 773c84b with the specification's lock beside it and an
empty HOME, 2026-12-25, 8 cores), typed by `python3 docs/datasheet.py "RUN NAME"` and `python3
docs/modes.py VALUES "RUN NAME"` from its values.csv; the table of regulation against load from
the post logs of its `reg` runs. The drivers' and the regulator's figures outside the table: `signoff sim
signoff/pump5v.toml blk_clkdrv --corner C --samples 0 [--at vddp=V]` and `... blk_amp ...` at
tt, ss_cold and ff_hot (2026-12-25, the cells of that commit).

Before the regulator: the release run `signoff run --release` of signoff/pump5v.toml and
signoff/pump5v_core.toml on a clean clone of commit 7b47cc4 (2026-12-25, 8 cores, the two
configurations at once; every check passed, SIGNOFF PASS on both). The model's open-loop points on the
open-loop plot: `signoff sim signoff/pump5v.toml model_sweep --samples 0 -j 3` (2026-12-25,
commit 882e1d7); the model's means in the error budget: `model_loop` in the same way.

The curves and the figures outside the table come from the runs below, all on 2026-12-25, on
commits dc5808f to 56303fa, whose analog cells and loop benches are those of the release run but
whose logic was then the one-cell first cut (HOLD behind a gate; the release run's nominal
regulated means are these runs' within 0.01 mV, its HOLD margins 0.07 ns larger, a mismatch
sample within 2.3 mV); one ngspice thread a
run, at most three at a time; each `signoff sim CONFIG BENCH ... --out build/sheet/NAME` (not a
sign-off). The loop benches simulate the drawn core extracted with capacitance, the other blocks
as schematics.

| Bench | Command (signoff/pump5v.toml unless named) | Corners, loads, samples | Gave |
|---|---|---|---|
| `reg` | `reg --samples 0 -j 3` | tt, ss_cold, ff_hot at 0 and 50 uA | the regulation rows, ripple, supply current, well and HOLD rows; the error budget's means; reg_tt.png, reg0_tt.png |
| `reg` | `reg --corner tt,ss_cold,ff_hot --samples 0 --at iload=1e-5,2.5e-5 -j 3` | 10 and 25 uA | reg_load.png (ff_hot at 10 uA held one whole cycle: from reg_sweep) |
| `reg_sweep` | `reg_sweep --corner ff_hot --samples 0 --at iload=1e-5` | ff_hot, 10 uA, 3.5 us | reg_load.png |
| `reg` | `reg --samples 5 -j 3` | every corner, 0 and 50 uA, 5 samples | the mismatch row (4.914 to 5.065 V over 30 samples); the error budget's check of its random part |
| `start` | `start --corner tt --samples 0 --at iload=5e-5`; the same at ss_cold,ff_hot | 50 uA | start rows; start.png |
| `step` | `step --corner tt --samples 0 --at iload=5e-5` (the deck steps its own load); `step --corner ss_cold,ff_hot --samples 0` | 5 to 50 uA | step rows; step_tt.png |
| `open` | `open --corner tt,ss_cold,ff_hot --samples 0 --at iload=0,1e-5,2.5e-5,5e-5,7.5e-5 -j 3` | 15 runs | vout_open (ss_cold, 50 uA); open_load.png |
| `reenable`, `tie` | `reenable --samples 0 -j 3`, `tie --samples 0 -j 3` | every corner | their rows |
| `comp` | `comp --corner C --samples 30 -j 3`, C = tt, ss_cold, ff_hot; `comp --corner tt,ss_cold,ff_hot --samples 0 -j 3` | 30 fixed-seed samples a corner; no mismatch | the offset row (tt), the budget's offset sigmas and systematic offsets |
| `cmp_noise` | `cmp_noise --corner C --samples 0` | every corner | the budget's noise term |
| `blk_div` | `blk_div --corner C --samples 30 -j 3`; `blk_div --corner tt,ss_cold,ff_hot --samples 0` | every corner, 30 samples; no mismatch | the budget's ratio sigma; divider current and AC ratio error |
| `core_open` | `signoff sim signoff/pump5v_core.toml core_open --samples 0` | ss_cold, 50 uA | the drawn core's rows |

The plots: `python3 docs/plots.py --spec build/sheet/NAME/spec ... [--model CSV]` (the same
folders; the model's CSV from the model_sweep run's figures, columns corner,iload_ua,vout_v).
