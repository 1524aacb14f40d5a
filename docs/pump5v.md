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
three corners with fixed-seed mismatch; the pump core, the comparator and the divider are drawn,
checked (DRC, LVS) and extracted with capacitance, and every loop figure below simulates the three
extracted with the other blocks as schematics; the logic (READY and the overload hiccup with it)
is synthesised onto sky130_fd_sc_hd, checked by its own bench around the real-number model, a
reset test in Icarus and the kit's stock OpenROAD flow; the real-number model agrees with the
transistors' open-loop output within 3 % at the three corners (row model_open). What is not met
is in the pending list at the end.

Figures from the whole CI run named at the end of this sheet, in the default mode (AMP = 1):

- Output 4.85 to 5.15 V (mean), 0 to 50 uA, 50 pF; untrimmed (no trim code, no fuse); simulated
  means 4.986 to 5.029 V
- Supply 1.62 to 1.98 V, -40 to 85 C; 0.72 mA at 50 uA (tt)
- Two-phase 50 MHz clock from the chip; start-up from enable in 0.85 to 3.74 us at 50 uA
- Ripple 54 to 66 mV peak to peak at 50 uA over the corners (73 to 167 mV in the bypass mode)
- Drawn: the pump core 561 x 72 um (40,550 um2), the comparator 64 x 48 um (3,085 um2) and the
  divider 70 x 89 um (6,241 um2); the drivers, the regulator and the logic are not drawn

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
           ├─▶│ + pump5v_sup │       │ StrongARM, latch,│
           │  │ sky130_fd_sc │       │ 2 pF on VREF     │◀─┬─ VREF (1.2 V)
           │  └──▲───┬───────┘       └──────────────────┘  │
           │   OVR   └──▶ READY      ┌──────────────────┐  │
           │     └───────────────────│ pump5v_ovp       │◀─┘
           └────────────────────────▶│ own string, CKO, │◀──── VOUT
                                     │ pump5v_cmp       │
                                     └──────────────────┘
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
- pump5v_ovp: the over-voltage stop, its own 28-unit res_high_po string (k_ov = 6/28, about
  1 uA) with a speed-up pair, CKO made from CK1 by its own chain, and a second pump5v_cmp on
  CKO; OVR = 1 above about 5.6 V.
- pump5v_gate and pump5v_sup, the logic (rtl/pump5v_ctrl.sv), synthesised onto sky130_fd_sc_hd:
  a two-flop EN synchroniser on CK1, HOLD = NOT en_sync OR SKIP OR hiccup taken at CKW and set at
  CK1's rise while OVR is taken high, DIS = NOT en_sync OR hiccup, FULL = NOT AMP OR no SKIP since enable or retry OR no SKIP for 4
  periods; the overload supervisor's no-SKIP counter, the hiccup and READY (gated by EN).

## Pins

| Pin | Type | Direction | Range | What it does |
|---|---|---|---|---|
| VOUT | analog | output | 0 to 5.15 V regulated; held under 6.0 V by the over-voltage stop if the feedback path breaks | the regulated 5.0 V rail; 50 pF and the 0 to 50 uA photodiode load outside; discharged to VSS while disabled |
| VREF | analog | input | 1.2 V | reference; drives only the two comparators' gates and their 2.0 pF MIMs inside (4 pF), so a source impedance up to 10 kOhm is simulated (the benches' source); Vout = VREF / k, k = 6/25 |
| CK1 | digital | input | 0 to VDD | clock phase 1, 50 MHz, high 9.5 ns; the comparator decides and the logic moves HOLD inside CK1-high |
| CK2 | digital | input | 0 to VDD | clock phase 2, 50 MHz, high 9.5 ns, non-overlapping with CK1 by 0.5 ns at 50 % |
| EN | digital | input | 0 to VDD | enable, asynchronous (two-flop synchroniser on CK1); low for two CK1 periods is the logic's reset; hold low through power-up |
| AMP | digital | input | 0 to VDD | mode: high regulates the drivers' swing at the floor (the default), low is the full-swing bypass; static, but may change while regulating (taken at CK1 by FULL's own flop) |
| VDD | supply | - | 1.62 to 1.98 V | core supply: drivers, comparator, logic, and the pump's input |
| VSS | supply | - | 0 V | ground; the substrate |
| READY | digital | output | 0 to VDD | the top's last port: rises at the first SKIP after enable or a retry (the output has reached regulation); falls when EN falls (with the synchroniser), when the overload hiccup starts, or a period after the over-voltage stop acts, and rises again only at a later SKIP with OVR low; a report only, nothing inside reads it; drives a kit-cell input; not defined while VDD ramps up: with a kit-cell input on the same supply it is not held low until the logic switches, so read it only once VDD is in range |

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
Typed by docs/modes.py from the values of the whole CI run of commit 276dfa3 (`taskset -c 2-7 bash .ci/run` on a clean clone, 6 cores beside the 2-core run, 2026-12-26); do not edit by hand.

| Corner | AMP = 1, 0 uA: mean | AMP = 1, 50 uA: mean, ripple | AMP = 0, 50 uA: mean, ripple | VDDP floor, frozen | VDDP sag | Regulator's phase margin | Open-loop output at the floor, 50 uA |
|---|---|---|---|---|---|---|---|
| tt | 5.028 V | 4.995 V, 56 mV | 5.023 V, 106 mV | 1.396 V | 62 mV | 70.3 deg | 6.40 V |
| ss_cold | 5.012 V | 4.991 V, 62 mV | 4.999 V, 70 mV | 1.446 V | 52 mV | 75.8 deg | 5.43 V |
| ff_hot | 5.038 V | 4.992 V, 45 mV | 5.050 V, 164 mV | 1.271 V | 75 mV | 67.5 deg | 6.15 V |
<!-- modes:end -->

Regulation against load in both modes, each mean over whole limit cycles (`reg` in the whole CI
run; the ripple at 0 uA and the supply current are printed by the same runs, no row reads them
at 0 uA):

| Corner | Mode | 0 uA: mean, ripple, supply | 50 uA: mean, ripple, supply | VDDP mean at 50 uA |
|---|---|---|---|---|
| tt | AMP = 1 | 5.022 V, 59 mV, 0.29 mA | 4.991 V, 54 mV, 0.72 mA | 1.395 V |
| ss_cold | AMP = 1 | 5.005 V, 38 mV, 0.25 mA | 4.986 V, 66 mV, 0.76 mA | 1.481 V |
| ff_hot | AMP = 1 | 5.029 V, 75 mV, 0.31 mA | 4.992 V, 57 mV, 0.82 mA | 1.270 V |
| tt | AMP = 0 | not run | 5.023 V, 109 mV, 0.44 mA | 1.794 V |
| ss_cold | AMP = 0 | not run | 4.993 V, 73 mV, 0.52 mA | 1.610 V |
| ff_hot | AMP = 0 | not run | 5.051 V, 167 mV, 0.45 mA | 1.975 V |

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

## Absolute maximum ratings

Not characterised beyond the simulated range: no stress, reliability or ESD work has been done.
The ratings below are the edges of what was simulated and of the kit's device models.

| Quantity | Rating | Basis |
|---|---|---|
| VDD | 1.98 V | the highest supply simulated; the drivers, comparator and logic are 1.8 V devices |
| VOUT | 5.4 V in operation, 6.0 V with the feedback path broken | the highest peak the specification allows (the start-up overshoot: 5.22 V simulated, ff_hot); with the divider's top open or CKC stuck the over-voltage stop holds the output under 6.0 V (below), past the MIM model's 5 V for the last stages |
| VREF, CK1, CK2, EN | 0 to VDD | 1.8 V gates |

## Over-voltage stop

The loop senses its output through one path: the divider's tap, one comparator on CKC and HOLD
taken at CKW. If that path breaks (the divider's top open, its tap shorted low, the comparator's
latch stuck low, CKC or CKW stuck), the pump would run every period and the output would climb to
its open-loop level, 7.0 V (ss_cold) to 8.8 V (ff_hot) at 50 uA. A second path, pump5v_ovp,
shares only VREF, CK1 and the supplies with the first: its own string (k_ov = 6/28), its own
comparator on its own clock CKO from CK1, and OVR into the logic, which takes it at CK1's rise and
sets HOLD without CKW or CKC. The hiccup still comes (OVR is not a SKIP), and READY is low while
the stop acts.

| Figure | Min | Typical (tt) | Max | Unit | Run |
|---|---|---|---|---|---|
| Trip point, no mismatch | 5.633 (tt, ff_hot) | 5.633 | 5.646 (ss_cold) | V | `ovp_trip` in the model bench |
| Trip point, five fixed-seed samples a corner | 5.609 | | 5.681 (ss_cold) | V | `ovp_trip` (row ovp_trip) |
| Peak, the divider's top open, 0 uA | 5.664 (ss_cold) | 5.755 | 5.886 (ff_hot) | V | `ovp_open` (row ovp_open_peak) |
| Peak, the divider's top open, 50 uA | 5.639 (ss_cold) | 5.717 | 5.815 (ff_hot) | V | `ovp_open` (row ovp_open_peak) |
| Peak, CKC held low at the comparator, 50 uA | | | 5.806 (ff_hot) | V | `ovp_clock` (row ovp_clock_peak) |
| Peak, the divider's top open, ff, 1.98 V, -40 C | | | 5.833 (0 uA) | V | `ovp_open` at the crossing, outside CI |
| OVR settled after CK1's rise | 6.04 | 6.15 to 6.35 | 7.74 (ss_cold) | ns | `ovp_trip` |
| String current at 6 V | 0.80 (ff_hot) | 0.98 | 1.22 (ss_cold) | uA | `ovp_trip` |

The figures are of the whole CI run of commit 276dfa3, except the crossing's, a single bench of
the same day (docs/design.md, "Over-voltage stop"). It does not cover:

- VREF itself too high, which moves both trip points alike; the output follows VREF up, and the
  hiccup still acts after 512 periods.
- An external clock that stops or sticks, which stops the stop's clock too: the chip must watch
  its clocks.
- A fault inside the stop itself (CKO or its latch stuck): a second fault, not watched.

## Electrical characteristics

Every row of the specification and of the project, with its least, typical and greatest figure.
Today's figures come from the runs named in "The runs behind this sheet" below; `python3
docs/datasheet.py "RUN NAME"` types this table again from a whole sign-off run (`make signoff`),
and `python3 docs/results.py "RUN NAME"` the README's table.

<!-- figures:begin -->
Typed by docs/datasheet.py from the whole CI run of commit 276dfa3 (`taskset -c 2-7 bash .ci/run` on a clean clone, 6 cores beside the 2-core run, 2026-12-26). Min and Max: the least and greatest figure over the corners the row names (and their place); Typ: the figure at tt without mismatch; for a row with mismatch samples, Min, Typ and Max are the samples' least, mean and greatest. Netlist: what the row's bench simulates (extracted: the drawn blocks that it holds, of the core, the comparator and the divider, extracted with capacitance, the other blocks schematics).

| Figure | Load | Min | Typ | Max | Unit | Limit | Netlist | Bench, corners |
|---|---|---|---|---|---|---|---|---|
| Regulated output, mean, 0 and 50 uA, typical corner | 0 uA | 5.028 | 5.028 | 5.028 | V | 4.85 to 5.15 | extracted | reg, tt |
| Regulated output, mean, 0 and 50 uA, typical corner | 50 uA | 4.995 | 4.995 | 4.995 | V | 4.85 to 5.15 | extracted | reg, tt |
| Regulated output, mean, 0 and 50 uA, every corner | 0 uA | 5.012 (ss_cold) | 5.028 | 5.038 (ff_hot) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot |
| Regulated output, mean, 0 and 50 uA, every corner | 50 uA | 4.991 (ss_cold) | 4.995 | 4.995 (tt) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot |
| Regulated output, mean, 0 and 50 uA, every corner, with mismatch | 0 uA | 4.992 (ss_cold sample 1) | 5.015 | 5.037 (ff_hot sample 4) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot, 15 samples in all |
| Regulated output, mean, 0 and 50 uA, every corner, with mismatch | 50 uA | 4.967 (ss_cold sample 3) | 4.981 | 4.993 (tt sample 4) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot, 15 samples in all |
| Open-loop output at 50 uA, 1.62 V, slow corner | 50 uA | 7.084 |  | 7.084 | V | >= 5.6 | extracted | open, ss_cold |
| Time from enable to 4.85 V at 50 uA | 50 uA | 0.8432 (ff_hot) | 1.402 | 3.823 (ss_cold) | us | <= 5 | extracted | start, tt ss_cold ff_hot |
| Highest output from enable at 50 uA | 50 uA | 5.044 (ss_cold) | 5.123 | 5.176 (ff_hot) | V | <= 5.4 | extracted | start, tt ss_cold ff_hot |
| Lowest output after a 5 to 50 uA step with a 1 ns edge |  | 4.97 (ss_cold) | 4.979 | 4.979 (tt) | V | >= 4.7 | extracted | step, tt ss_cold ff_hot |
| Time from the load step until the output is back in 4.85 to 5.15 V |  | 0 (all) | 0 | 0 (all) | us | <= 1 | extracted | step, tt ss_cold ff_hot |
| Supply current at 50 uA, 1.8 V, 27 C, typical corner | 50 uA | 0.7914 | 0.7914 | 0.7914 | mA | <= 1.2 | extracted | reg, tt |
| Output ripple, peak to peak, at 50 uA | 50 uA | 0.04488 (ff_hot) | 0.05576 | 0.06172 (ss_cold) | V | <= 0.2 | extracted | reg, tt ss_cold ff_hot |
| Output ripple, peak to peak, at 50 uA, typical corner (stretch) | 50 uA | 0.05576 | 0.05576 | 0.05576 | V | <= 0.1 | extracted | reg, tt |
| Comparator input offset, sigma, fixed-seed mismatch |  | 2.361 | 2.361 | 2.361 | mV | <= 4 | extracted | comp, tt, sigma of 30 samples |
| Model against transistors, open-loop output at 50 uA |  | 0.3334 (ff_hot) | 0.8835 | 1.453 (ss_cold) | % | <= 3 | model | model, tt ss_cold ff_hot |
| Self-checking bench of the logic around the model, failures |  | 0 | 0 | 0 |  | <= 0 | RTL inside the model | logic, tt |
| Outputs unknown after reset, in Icarus |  | 0 | 0 | 0 |  | <= 0 | RTL | reset, tt |
| Worst setup slack, slow and fast corners, 5% derate |  | 0.2096 | 0.2096 | 0.2096 | ns | >= 0 | routed logic | flow, tt |
| Worst hold slack, slow and fast corners, 5% derate |  | 0.2239 | 0.2239 | 0.2239 | ns | >= 0 | routed logic | flow, tt |
| Routing and antenna violations of the routed logic |  | 0 | 0 | 0 |  | <= 0 | routed logic | flow, tt |
| Worst well forward bias while regulating, 0 and 50 uA | 0 uA | 0.3077 (ff_hot) | 0.3086 | 0.3419 (ss_cold) | V | <= 0.5 | extracted | reg, tt ss_cold ff_hot |
| Worst well forward bias while regulating, 0 and 50 uA | 50 uA | 0.2346 (ff_hot) | 0.3057 | 0.3404 (ss_cold) | V | <= 0.5 | extracted | reg, tt ss_cold ff_hot |
| Worst well forward bias from enable, 50 uA | 50 uA | 0.418 (tt) | 0.418 | 0.4606 (ss_cold) | V | <= 0.5 | extracted | start, tt ss_cold ff_hot |
| Worst well forward bias through the 5 to 50 uA load step |  | 0.3089 (tt) | 0.3089 | 0.3465 (ss_cold) | V | <= 0.5 | extracted | step, tt ss_cold ff_hot |
| Worst well forward bias while AMP toggles, 50 uA |  | 0.3118 (tt) | 0.3118 | 0.3993 (ff_hot) | V | <= 0.5 | extracted | mode, tt ss_cold ff_hot |
| Worst well forward bias after a re-enable 1 us after a disable, 50 uA | 50 uA | 0.3397 (ss_cold) | 0.3813 | 0.4471 (ff_hot) | V | <= 0.5 | extracted | reenable, tt ss_cold ff_hot |
| Whole limit cycles in each regulation judgement, 0 and 50 uA | 0 uA | 2 (tt) | 2 | 3 (ss_cold) |  | >= 2 | extracted | reg, tt ss_cold ff_hot |
| Whole limit cycles in each regulation judgement, 0 and 50 uA | 50 uA | 3 (ss_cold) | 4 | 5 (ff_hot) |  | >= 2 | extracted | reg, tt ss_cold ff_hot |
| HOLD edge to the next CK1 fall, near-tie decisions, smallest |  | 3.082 (ss_cold) | 4.259 | 4.463 (ff_hot) | ns | >= 2 | extracted | tie, tt ss_cold ff_hot |
| HOLD edge to the next CK1 fall while regulating, 0 and 50 uA, smallest | 0 uA | 3.149 (ss_cold) | 4.318 | 4.505 (ff_hot) | ns | >= 2 | extracted | reg, tt ss_cold ff_hot |
| HOLD edge to the next CK1 fall while regulating, 0 and 50 uA, smallest | 50 uA | 3.155 (ss_cold) | 4.31 | 4.501 (ff_hot) | ns | >= 2 | extracted | reg, tt ss_cold ff_hot |
| Supervisor: periods without a SKIP that start the hiccup, after the first SKIP |  | 64 (all) | 64 | 64 (all) |  | 64 to 64 | schematic | blk_sup, tt ss_cold ff_hot |
| Supervisor: READY's rise, CK1 edges after the first SKIP's |  | 0 (all) | 0 | 0 (all) |  | 0 to 0 | schematic | blk_sup, tt ss_cold ff_hot |
| Supervisor: READY's fall after the hiccup's start |  | 0.035 (ff_hot) | 0.045 | 0.046 (ss_cold) | ns | <= 1 | schematic | blk_sup, tt ss_cold ff_hot |
| Periods from enable to the first SKIP in the start run, 50 uA (hiccup at 512) | 50 uA | 44 (ff_hot) | 73 | 198 (ss_cold) |  | <= 511 | extracted | start, tt ss_cold ff_hot |
| Longest run of periods without a SKIP after the first, start run (hiccup at 64) | 50 uA | 5 (tt) | 5 | 6 (ss_cold) |  | <= 63 | extracted | start, tt ss_cold ff_hot |
| Longest run of periods without a SKIP while regulating, 0 and 50 uA (hiccup at 64) | 0 uA | 1 (all) | 1 | 1 (all) |  | <= 63 | extracted | reg, tt ss_cold ff_hot |
| Longest run of periods without a SKIP while regulating, 0 and 50 uA (hiccup at 64) | 50 uA | 2 (tt) | 2 | 7 (ss_cold) |  | <= 63 | extracted | reg, tt ss_cold ff_hot |
| Longest run of periods without a SKIP through the load step (hiccup at 64) |  | 2 (tt) | 2 | 6 (ss_cold) |  | <= 63 | extracted | step, tt ss_cold ff_hot |
| Output ripple, peak to peak, at 50 uA, plates at the regulated swing | 50 uA | 0.04488 (ff_hot) | 0.05576 | 0.06172 (ss_cold) | V | <= 0.1 | extracted | reg, tt ss_cold ff_hot |
| Open-loop output at 50 uA with the plates' supply at its floor | 50 uA | 5.432 (ss_cold) | 6.405 | 6.405 (tt) | V | >= 5.3 | extracted | open, tt ss_cold ff_hot |
| Plate supply's sag when the drivers' draw steps from frozen to every period |  | 0.05183 (ss_cold) | 0.06172 | 0.07524 (ff_hot) | V | <= 0.1 | extracted | blk_amp, tt ss_cold ff_hot |
| Plate supply's floor with the pump frozen, no load |  | 1.271 (ff_hot) | 1.396 | 1.446 (ss_cold) | V | 1.15 to 1.55 | extracted | blk_amp, tt ss_cold ff_hot |
| Phase margin of the regulator's loop, average load 0 to 0.4 mA |  | 67.53 (ff_hot) | 70.27 | 75.83 (ss_cold) | deg | >= 60 | schematic | amp_ac, tt ss_cold ff_hot |
| Regulated output, mean, 50 uA, AMP = 0 (full swing) | 50 uA | 4.999 (ss_cold) | 5.023 | 5.05 (ff_hot) | V | 4.85 to 5.15 | extracted | reg, tt ss_cold ff_hot |
| Output ripple, peak to peak, 50 uA, AMP = 0 (full swing) | 50 uA | 0.06951 (ss_cold) | 0.1056 | 0.1635 (ff_hot) | V | <= 0.2 | extracted | reg, tt ss_cold ff_hot |
| AMP toggled while regulating: lowest whole-cycle mean of the three spans |  | 4.991 (ss_cold) | 4.998 | 4.998 (tt) | V | >= 4.85 | extracted | mode, tt ss_cold ff_hot |
| AMP toggled while regulating: highest whole-cycle mean of the three spans |  | 5.005 (ss_cold) | 5.04 | 5.08 (ff_hot) | V | <= 5.15 | extracted | mode, tt ss_cold ff_hot |
| AMP toggled while regulating: highest output |  | 5.036 (ss_cold) | 5.09 | 5.161 (ff_hot) | V | <= 5.4 | extracted | mode, tt ss_cold ff_hot |
| READY's highest level before EN rises, supply ramping from 0, percent of VDD, 5 fF load to ground |  | 1.458 (ff_hot) | 2.039 | 2.87 (ss_cold) | % | <= 10 | extracted | powerup, tt ss_cold ff_hot |
| Over-voltage stop's trip point, VOUT ramped slowly, fixed-seed mismatch |  | 5.609 (tt sample 3) | 5.635 | 5.681 (ss_cold sample 2) | V | 5.45 to 5.8 | extracted | ovp_trip, tt ss_cold ff_hot, 15 samples in all |
| Highest output with the main divider's top open, 0 and 50 uA | 0 uA | 5.664 (ss_cold) | 5.755 | 5.886 (ff_hot) | V | <= 6 | extracted | ovp_open, tt ss_cold ff_hot |
| Highest output with the main divider's top open, 0 and 50 uA | 50 uA | 5.639 (ss_cold) | 5.717 | 5.815 (ff_hot) | V | <= 6 | extracted | ovp_open, tt ss_cold ff_hot |
| Highest output with CKC held low at the main comparator, 50 uA | 50 uA | 5.806 |  | 5.806 | V | <= 6 | extracted | ovp_clock, ff_hot |
| Periods with OVR high while regulating, 0 and 50 uA | 0 uA | 0 (all) | 0 | 0 (all) |  | <= 0 | extracted | reg, tt ss_cold ff_hot |
| Periods with OVR high while regulating, 0 and 50 uA | 50 uA | 0 (all) | 0 | 0 (all) |  | <= 0 | extracted | reg, tt ss_cold ff_hot |
| Periods with OVR high from enable, 50 uA | 50 uA | 0 (all) | 0 | 0 (all) |  | <= 0 | extracted | start, tt ss_cold ff_hot |
| Periods with OVR high through the 5 to 50 uA load step |  | 0 (all) | 0 | 0 (all) |  | <= 0 | extracted | step, tt ss_cold ff_hot |
| Periods with OVR high while AMP toggles, 50 uA |  | 0 (all) | 0 | 0 (all) |  | <= 0 | extracted | mode, tt ss_cold ff_hot |
| Model, regulated output, lower of the means at 0 and 50 uA |  | 4.998 (ss_cold) | 5.009 | 5.011 (ff_hot) | V | >= 4.85 | model | model_loop, tt ss_cold ff_hot |
| Model, regulated output, higher of the means at 0 and 50 uA |  | 5.012 (ss_cold) | 5.035 | 5.035 (ff_hot) | V | <= 5.15 | model | model_loop, tt ss_cold ff_hot |
| Open-loop output of the drawn core at 50 uA, 1.62 V, slow corner, extracted | 50 uA | 7.101 |  | 7.101 | V | >= 5.6 | extracted | core_open, ss_cold |
| Drift of the drawn core's open-loop output over the last microsecond, 50 uA | 50 uA | 0.1528 |  | 0.1528 | mV/us | -5 to 5 | extracted | core_open, ss_cold |
| Offset sigma of the drawn comparator, extracted, fixed-seed mismatch |  | 2.356 | 2.356 | 2.356 | mV | <= 4 | extracted | comp, tt, sigma of 30 samples |
| Divider ratio, sigma of its error against 6/25, fixed-seed mismatch |  | 0.1331 | 0.1331 | 0.1331 | % | <= 0.2 | extracted | div_ratio, tt, sigma of 30 samples |
<!-- figures:end -->

With a kit-cell input on the rising supply as READY's load, in place of the row's, READY was seen far above the row's 10 % during the ramp (a run of the whole top cell at ss_cold, outside CI), which is failing.

Figures not in the table:

| Figure | Value | Run |
|---|---|---|
| Output mean, error budget (3 sigma of offset, noise and ratio, untrimmed) | see "Error budget of the output" | docs/design.md, "Error budget" |
| Comparator offset as the loop sees it (offset_mv), drawn and extracted: without mismatch; mean and sigma of 30 samples at tt | -0.30, -0.79, +0.56 mV (tt, ss_cold, ff_hot); 0.00 mV; 2.30 mV | `comp` |
| VREF dip at a decision, comparator decision time at the slowest flip (input under one ramp step) | 15.6 to 16.5 mV; 0.88 (ff_hot), 1.12 (tt), 4.90 ns (ss_cold) | `comp` without mismatch |
| Comparator input noise, one decision (estimate) | 0.20 (ss_cold), 0.27 (tt), 0.32 (ff_hot) mV rms | `cmp_noise` |
| Divider ratio sigma (30 fixed-seed samples at tt, drawn and extracted) | 0.133 % | `div_ratio` (signoff/pump5v_div.toml) |
| Divider current at 5.0 V | 6.06 uA (tt), 7.43 (ss_cold), 5.07 (ff_hot) | `blk_div` without mismatch |
| Divider ratio error, 1 kHz to 100 MHz (AC, against its DC ratio), extracted | 2.94 % (tt), 3.10 % (ss_cold), 2.69 % (ff_hot) without mismatch | `blk_div` |
| Open-loop output at 50 uA, full swing; unloaded | 7.10 (ss_cold, the whole CI run); 7.20 (ss_cold), 8.06 (tt), 8.87 (ff_hot) V and unloaded 7.70, 8.46, 9.20 V before the regulator (drivers of commit 7b47cc4) | `open` |
| VOUT while disabled, 50 uA sink | -9.3 to -9.6 mV | `start` (`vout_before_en`) |
| Plate slew at full swing; at the floor (1.5, 1.4, 1.25 V) | 0.66 to 0.89 V/ns; 0.38 to 0.78 V/ns before the output gates were held off at VDDP | `blk_clkdrv` at each corner, `--at vddp=V` for the floor (2026-12-25) |
| Non-overlap at the plates, full swing; in the default mode | 0.29 to 0.68 ns; 0.43 to 0.88 ns in the loop (`reg`, every corner and load, AMP = 1) | `blk_clkdrv`; `reg` in the whole CI run |
| CK1 to CKC; CK1 to CKW | 3.06 (tt), 3.86 (ss_cold), 2.64 (ff_hot) ns; 4.84, 5.71, 4.75 ns | `blk_clkdrv` |
| Regulator: floor under 0.4 mA; FULL switch drop at 0.5 mA; quiescent current; VDDP sag | 1.395 (tt), 1.422 (ss_cold), 1.273 (ff_hot) V; 10.9, 13.8, 9.5 mV; 197, 140, 206 uA; 62, 52, 75 mV | `blk_amp` |

## Error budget of the output

Untrimmed, Vout = (VREF + Vos) / k + ripple shift. The simulated means on transistors (the
regulated rows) hold every systematic term: the comparator's systematic offset, the ripple shift
of pulse skipping and the divider's dynamic ratio error; the random terms are added as 3 sigma:
the comparator's offset under mismatch, its input noise (an estimate), the divider's ratio under
mismatch. The budget with each term's run is docs/design.md, "Error budget" (typed by
docs/budget.py); in the default mode its total is 4.951 V (ss_cold, 50 uA, less 3 sigma) to
5.065 V (ff_hot, 0 uA, plus 3 sigma) against 4.85 to 5.15 V: 101 mV to spare at the bottom and
85 mV at the top, with the divider centred on 5.0 V (k = 6/25).

| Term | 3 sigma at the output, largest over the corners | Run |
|---|---|---|
| Simulated means, every systematic term | 4.986 to 5.029 V | `reg`, no mismatch, the whole CI run |
| Comparator offset, drawn and extracted (sigma 2.30 mV) | 28.7 mV | `comp`, 30 samples at tt, the whole CI run |
| Divider ratio, drawn and extracted (sigma 0.133 %) | 20.1 mV | `div_ratio`, 30 samples at tt, the whole CI run |
| Comparator input noise, one decision (0.20 to 0.32 mV rms, estimate) | 4.0 mV | `cmp_noise` |
| Random terms, root sum of squares | 35.3 mV | |

The drawn blocks' samples were run at tt only; tt's sigmas stand for the other corners. The loop's
own 30 mismatch samples (`reg`, seeds 1 to 5 at each corner and load) lay between 4.955 and
5.028 V and spread by 14.4 mV rms about the means, against the 11.7 mV that the offset and ratio
sigmas predict (five seeds make that rms uncertain by about a factor 1.5 either way); taken at
that rms the total would be 4.943 to 5.073 V, still inside the window.

## Typical curves

The first four curves are of the default mode, from the waveforms of the whole CI run named at
the end of this sheet (the extracted core, comparator and divider, the other blocks schematics),
drawn by `make plots SPEC=DIR` (docs/plots.py). The last two, the open-loop output and the
regulation against load, are of the full-swing design before the clock-amplitude regulator (runs
of 2026-12-25 on commits dc5808f to 56303fa, the extracted core with the other blocks
schematics), and were not drawn again; the default mode's figures at 0 and 50 uA are in the tables
above.

![start](img/start.png)

Start-up from enable at 50 uA at each corner (`start --corner C --at iload=5e-5`): the supply
ramps, EN rises at 0.3 us, and the pump climbs at its current ceiling until the first skip.

![regulation at 50 uA](img/reg_tt.png)

Regulation at 50 uA, tt (`reg --at iload=5e-5`), the run's last 300 ns: each release (HOLD low)
gives a packet on P2 then P1; the output droops by the load while frozen.

![regulation at 0 uA](img/reg0_tt.png)

Regulation at 0 uA, tt (`reg --at iload=0`): only the divider's 6 uA discharges the 50 pF, so one
release a cycle of about 0.5 us.

![load step](img/step_tt.png)

The load step from 5 to 50 uA with a 1 ns edge at 1 us, tt (`step --corner tt`): the output dips
to 4.973 V (4.961 V at ss_cold) and never leaves 4.85 to 5.15 V.

![open-loop output against load](img/open_load.png)

The open-loop output (HOLD and DIS low: the pump runs every period) against load at each corner
(`open --corner tt,ss_cold,ff_hot --at iload=0,1e-5,2.5e-5,5e-5,7.5e-5`, 4 us runs from the
settled presets, each drifting by at most 3.8 mV/us over its last microsecond): at 50 uA 7.20 V
(ss_cold), 8.06 V (tt) and 8.87 V (ff_hot); unloaded 7.70, 8.46 and 9.20 V. The slope is the
pump's output resistance, about 10.8, 8.1 and 6.8 kOhm (the design equation's N / (2 f (Cp + Cs))
gives 10.5, 9.4 and 8.3 kOhm, hand arithmetic with Cp from docs/design.md and the extracted Cs). The headroom over 5.0 V at 50 uA is at least 2.2 V, so the loop skips
most periods. These levels are past the MIM model's 5 V: simulation only; in the product the
over-voltage stop holds the output under 6.0 V. The real-number model's points (crosses, dashed) stand beside the transistors': `signoff sim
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
| 0 | CK1 rises: P1 rises unless already high (frozen); the logic takes OVR, and an over-voltage sets HOLD just after |
| about 3 (CKC) | the comparator decides; its SR latch moves SKIP |
| 4.75 (ff_hot), 4.84 (tt), 5.71 (ss_cold) | CKW rises: the logic takes SKIP; HOLD moves at least 2 ns before CK1 falls |
| 5.11 (tt), 5.46 (ff_hot), 5.77 (ss_cold) (CKO) | the over-voltage stop decides, until CK1 falls |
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

- In the bypass mode (AMP = 0) the ripple is that of the full-swing pump: 109 mV at tt and
  167 mV at ff_hot at 50 uA, and before the regulator up to 197 mV at light load at ff_hot (the
  specification's ripple row is at 50 uA only).
- The regulator draws 140 to 204 uA of quiescent current (target 30 uA) and its decoupling takes
  14,400 um2 (target 8,000 um2): the follower's bias holds VDDP's sag under 0.1 V.
- At ss_cold the regulator's floor is 1.45 V, under its target of 1.59 V (the follower's
  headroom at 1.62 V): the floor carries about 50 uA but hardly climbs, so the loop runs a
  full-swing burst every 4 periods there.
- The drawn comparator's decision at 1 mV of input misses CKW - CKC - 0.5 ns by 0.09 ns at
  ss_cold (a design target; `tie`, with the slowest latch time of a near tie added): such a
  decision waits a period, which never cuts a phase.
- Well forward bias, the plates' driver junctions included: the worst is 0.461 V at ss_cold from
  enable and 0.447 V at ff_hot after a re-enable (limit 0.5 V); the plates' own part is at most 0.34 V, since
  the output PMOS's gate is held off at VDDP. In silicon a forward-biased junction injects into the
  substrate through vertical bipolars that the models lack.
- At the crossings (docs/crossings.md, outside CI, run before the regulator): the re-enable well bias 0.509 V
  at ff, 1.98 V, 85 C with low res and cap; the comparator's decision at 1 mV later than CKW at
  sf and fs at 1.62 V, -40 C (the decision waits a period).
- With the feedback path broken the output stays under 6.0 V (the over-voltage stop), past the
  MIM model's 5 V for the last stages; the stop is a schematic, not drawn.
- Extraction is capacitance only, of the pump core, the comparator and the divider; the drivers,
  the regulator and the logic are schematics. Wells come out as linear capacitances.
- The loop's transistor runs hold the logic's regulation path with the overload supervisor's
  output held low (it would make each run 2.9 times as long); each run prints what the supervisor
  would have counted (at most 198 periods to the first SKIP against 512, at most 7 periods without
  a SKIP after it against 64), its transistors run alone in `blk_sup` at every
  corner, and its whole behaviour on the RTL in the logic's bench (docs/design.md, "Benches").
- The logic's setup slack at the kit's slow Liberty is thin (+0.21 ns; HOLD must settle 2 ns
  before CK1 falls, with the drivers' measured CKW delay at ss_cold): HOLD's register is a flop
  with an asynchronous set, for the over-voltage stop, and the kit's set flops are slower.
- The open-loop output at the floor at ss_cold is read at 4 us while still falling (5.43 V,
  -13 mV/us; about 5.33 V settled by extrapolation, against the 5.3 V row).
- The plates' fastest full-swing edge is 1.13 and 1.25 V/ns at two ff crossings at 1.98 V,
  against the 0.9 V/ns design target (0.66 to 0.89 V/ns at the CI corners).
- The model leaves out the wells, body effect and weak inversion; its start-up at ss_cold is
  slower than the transistors' (3.88 against 3.42 us; docs/design.md, "The model").
- The comparator's input noise is an estimate from .noise (no periodic noise analysis in ngspice).

## Pending

Every item not met or not built yet, as signoff/pending holds it (every CI run prints it):

<!-- pending:begin -->
Typed by docs/datasheet.py from signoff/pending (as committed 2026-12-26, commit 341216c); keys with a colon are rows of the sign-off (NAME:spec:ROW) or the project's own (budget, crossings, review), those without one parts not built yet.

| Key | Reason |
|---|---|
| crossings:reenable_well | crossing ff, 1.98 V, 85 C with low res and cap (outside CI, docs/crossings.md): reenable.well_fwd_max 0.509 V against 0.5 V, 51 ns after EN rose (0.44 V at ff_hot in CI; `make crossings`, 2026-12-25) |
| crossings:decision_time | crossings sf and fs at 1.62 V, -40 C and ss with high res and cap (outside CI, docs/crossings.md): the comparator's decision at 1 mV misses CKW - CKC - 0.5 ns by 0.23 to 2.19 ns (a design target, not a row): such a decision waits a period, never cuts a phase |
| crossings:slew_max | crossings ff, 1.98 V, -40 C and ff, 1.98 V, 85 C with low res and cap (outside CI, `signoff sim crossings/crossings.toml blk_clkdrv --corner C --samples 0`, 2026-12-25): the plates' fastest full-swing edge 1.13 and 1.25 V/ns against the 0.9 V/ns design target (0.66 to 0.89 V/ns at the CI corners); the res_high_po sets the edge and is lowest there. The well rows, which the ceiling protects, are met at every CI corner |
| budget:amp_quiescent | pump5v_amp's quiescent current 140 to 206 uA against the 30 uA target (blk_amp iq_ua, `signoff sim signoff/pump5v.toml blk_amp --corner C --samples 0`, 2026-12-26): the follower's 150 uA bias holds the sag row (a 20 uA follower sagged 0.18 V at ff_hot; docs/failures.md). The supply-current row (1.2 mA at tt) is met |
| budget:amp_area | pump5v_amp's MOS decoupling 120 pF, 14,400 um2 against the 8,000 um2 target: 60 pF alone left the sag at 0.108 V at ff_hot (docs/failures.md) |
| budget:supply_current_tt | supply current at tt, 50 uA, AMP = 1: 0.79 mA against the 0.5 mA target (row supply_current, 1.2 mA, met; `reg` in the whole CI run of commit 276dfa3, 2026-12-26); the regulator's bias adds about 0.2 mA, the plates' charge still comes from VDD, and the over-voltage stop's string and comparator add about 0.07 mA. The output PMOS gates charge from VDDP, which holds the plates' junctions at 0.34 V at worst |
| budget:open_floor_error | the model against the transistors open-loop at 50 uA with the plates at the regulator's floor (open_floor_error_pct, no row, printed in README.md, "Results"): 3.06 % at tt against the 3 % target (model 6.601 V, transistors 6.405 V), 2.41 % at ss_cold (the transistors still falling there), 2.42 % at ff_hot (the whole CI run of commit 276dfa3); the switches' square law is fitted at gate drives of 0.85 and 1.15 VDD, above the floor's 0.78 VDD. At full swing the model agrees within 1.5 % (row model_open) |
| crossings:regulator_run | `make crossings` has not been run whole on the design with the regulator: blk_amp at every crossing (all met: sag 0.046 to 0.066 V), blk_clkdrv at every crossing and tie at ss, 1.62 V, 85 C were run (2026-12-25, docs/design.md, "Corners, crossings and mismatch"); reenable and the other blocks' benches were not, and docs/crossings.md is still the full-swing design's run; none was run again with the drawn comparator and divider and the drivers' output gates held off at VDDP (2026-12-26). `tie` at ss, 1.62 V, 85 C no longer finds the trip point in its ramp (SKIP high from the first decision, the tap lifted about 4 mV by the decisions' kicks through the drawn divider's string), at commit 7f19e90 as with the over-voltage stop (`signoff sim crossings/crossings.toml tie --corner ss_1v62_85c --samples 0`, 2026-12-26), so its HOLD margin there is not measured |
| budget:plate_slew_loop | the loop's fastest plate edge reads 1.13 to 1.39 V/ns (reg, plate_slew_max_vns, printed, the whole CI run of commit 276dfa3) against the drivers' 0.9 V/ns design target, which blk_clkdrv meets at full swing at every CI corner (0.66 to 0.89 V/ns). The loop figure takes 80 % of VDDP's mean over the run as the swing, so runs that move between full swing and the floor mix both, and the plates' undershoot after the other phase's edge shortens the measured edge; a per-edge measure with the local VDDP is not built. The well rows, which the ceiling protects, are met in every loop run (at most 0.461 V against 0.5 V, the plates' own junctions at most 0.34 V) |
| budget:decision_time_drawn | the drawn comparator's decision at 1 mV of input misses CKW - CKC - 0.5 ns by 0.09 ns at ss_cold (tie.skip_1mv_slack_ns -0.092 ns in the whole CI run of commit 276dfa3, the slowest latch time of a near tie added; +0.38 ns at tt, +0.93 ns at ff_hot), a design target, not a row: such a decision waits a period and never cuts a phase, and the HOLD margin stays 3.08 ns (row hold_window). Cause: the drawn wiring (XP, XM 14 fF, TAIL 21 fF). Tried once: a 4/0.15 tail with the latch's NAND and buffers doubled (-0.15 ns); a later CKW would take the HOLD margin at ss, 1.62 V, 85 C under 2 ns (docs/failures.md) |
| review:ovp_decision_watch | a period in which the over-voltage stop's comparator makes no decision (CKO or its latch stuck) does not count as OVR: pump5v_cmp, used unchanged, gives only its latched output, so a missing decision can't be seen outside the cell. The stop covers a broken main path; a fault in the stop itself is a second fault and is not watched (docs/design.md, "Over-voltage stop") |
| budget:open_floor_settled | the open bench's output at the floor at ss_cold, 50 uA (row open_floor, at least 5.3 V) is read at 4 us while still falling by 13 mV/us: 5.432 V in the whole CI run of commit 276dfa3. A 10 us run of the same deck read 5.38 V at 10 us, still falling by about 6 mV/us (settled near 5.33 V, extrapolated; `signoff sim signoff/pump5v.toml open --corner ss_cold --at full=0` lengthened, 2026-12-26). The presets that put the 4 us run at its settled level were set before the over-voltage stop's string (1 uA) loaded the output; its first cut (4.6 uA) collapsed the floor there (docs/failures.md) |
| budget:ci_cost | the CI budget (docs/design.md, "CI budget") is not met with the over-voltage stop: the loop configuration took 10,810 core-seconds on 8 cores at commit bfe4197 (budget 10,000), and the whole CI on 2 cores (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 276dfa3, 2026-12-26, its first 40 min beside a 6-core run of the same commit) took 129 min, past CI's 120 and the 100 min budget: its loop runs ended at 119 min, and pump5v_core's core_open at ss_cold, niced beside the loop, did not finish within signoff's 30 min and failed that configuration (SIGNOFF FAIL pump5v_core; pump5v, pump5v_cmp and pump5v_div PASS). The stop made every loop run about a quarter slower. Tried (docs/failures.md, "CI budget with the over-voltage stop"): the run lengths of reg, step, mode, start, powerup and the model's transistor run cut to what the seeds' releases and peaks need; comp at 1.2 mV a period; the model's comparison at the floor read from the open bench's own run; tie preset for a 0.15 us hold. The whole CI on 6 cores beside the 2-core run took 42 min and passed; a 2-core CI machine can't hold this CI |
<!-- pending:end -->

## The runs behind this sheet

The table of figures, the table of the two modes, the table of regulation against load, the error
budget's figures and the first four curves: the whole CI run named in the figures' table (`bash
.ci/run` on a clean clone, 8 cores), typed by `python3 docs/datasheet.py "RUN NAME"` and
`python3 docs/modes.py VALUES "RUN NAME"` from its values.csv, the regulation table from the post
logs of its `reg` runs, the curves by `make plots SPEC=DIR` from its waveforms. The pending list
as signoff/pending holds it.

Outside that run, each `signoff sim signoff/pump5v.toml BENCH --corner C --samples 0` (not a
sign-off; one ngspice thread a run), on 2026-12-26 with the cells of that run:

| Bench | Gave |
|---|---|
| `blk_clkdrv` at tt, ss_cold and ff_hot (`--at vddp=V` for the floor on 2026-12-25) | plate slew, non-overlap, CK1 to CKC and CKW |
| `blk_amp` at tt, ss_cold and ff_hot | the regulator's floor under load, its FULL switch drop and quiescent current |
| `comp` at tt, ss_cold and ff_hot | the comparator's systematic offset as the loop sees it (the error budget) |
| `cmp_noise` at tt, ss_cold and ff_hot | the error budget's noise term |
| `blk_div` at tt, ss_cold and ff_hot | divider current and AC ratio error of the extracted divider |
| `open --at iload=5e-5 --at full=0` with `.tran 50p 10u` | the settled outputs at the floor that set `open`'s presets |

Before the regulator: the release run `signoff run --release` of signoff/pump5v.toml and
signoff/pump5v_core.toml on a clean clone of commit 7b47cc4 (2026-12-25, 8 cores, the two
configurations at once; every check passed, SIGNOFF PASS on both). The open-loop and light-load
curves: `open --corner tt,ss_cold,ff_hot --samples 0 --at iload=0,1e-5,2.5e-5,5e-5,7.5e-5` and
`reg --at iload=1e-5,2.5e-5` with `reg_sweep` at ff_hot, 10 uA (2026-12-25, commits dc5808f to
56303fa); the model's points on the open-loop plot: `model_sweep --samples 0 -j 3` (2026-12-25,
commit 882e1d7).
