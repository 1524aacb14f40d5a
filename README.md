# pump5v: regulated 5.0 V bias pump in SKY130

pump5v makes a regulated 5.0 V rail on chip from the 1.8 V core supply (1.62 to 1.98 V, −40 to
85 °C), in SKY130, for the photodiode bias of an imaging sensor whose pixel array draws its bias
in bursts (0 to 50 µA, 50 pF on the rail). A four-stage Pelliconi charge pump (cross-coupled
NMOS/PMOS switches, no threshold drop per stage) is held at 5.0 V by frozen-phase pulse skipping:
a StrongARM comparator compares a res_high_po divider's tap with a 1.2 V reference once a clock
period, and while the output is high enough the logic freezes the pump in its CK1 state, a legal
half-cycle in which no switch conducts backwards. The clocks never stop and no phase is cut short.
Disabled, the output is discharged to ground. A second sense path, an over-voltage stop with its
own string, comparator and clock, holds the output under 6.0 V if the divider or the comparator's
clocks fail. In the default mode (AMP = 1) a linear regulator
holds the drivers' output stages at a floor that tracks the core's switch threshold, so each
release delivers a small packet and the ripple at 50 µA is about 50 to 70 mV at every corner;
AMP = 0 is the full-swing bypass.

**Datasheet: [docs/pump5v.md](docs/pump5v.md)** (pins, operating conditions, absolute maximum
ratings, the over-voltage stop, every figure with its min, typical and max over the corners,
the error budget of the untrimmed output, the main curves, known limits, the pending list).

The loop is closed on transistors at the three corners with fixed-seed mismatch. The pump core,
the comparator and the divider are drawn (gdstk scripts placing the kit's Magic-generated
devices), checked (DRC, LVS) and extracted: every loop bench simulates the three drawn blocks
extracted, and the comparator's offset and the divider's ratio are judged on the extracted blocks
alone. The logic (with READY and the overload
hiccup) is synthesised onto sky130_fd_sc_hd and has its own bench around the real-number model
(model/pump5v.sv, Verilator), a reset test in Icarus and the kit's stock OpenROAD flow; the model
takes its parameters from block runs at each corner and agrees with the transistors' open-loop
output within 3 %. What is not met is in signoff/pending.
[docs/design.md](docs/design.md) holds the design notes: blocks and ports, the technique and its timing, the pump core and
its well rule, the design equation and its current ceiling, the benches, budgets, the error
budget and corners.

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
              └──────┬───────┘       └──────────────────┘
                     └──▶ READY
```

| Block | File | What it is |
|---|---|---|
| `pump5v` | cells/pump5v.spice | top: wiring only; ports `VOUT VREF CK1 CK2 EN AMP VDD VSS READY` |
| `pump5v_clkdrv` | cells/pump5v_clkdrv.spice | P1 = CK1 OR HOLD, P2 = CK2 AND NOT HOLD, slew-limited output stages (supplied from VDDP) into the bottom plates; CKC = CK1 delayed about 3 ns, the comparator's clock; CKW = CKC delayed by a res_high_po and MIM RC, the logic's window clock |
| `pump5v_amp` | cells/pump5v_amp.spice | the clock-amplitude regulator: VDDP at the floor, the threshold of a replica of the core's switch pfet plus VREF/3, through a native follower (FULL low), or VDD through a PMOS switch (FULL high); 120 pF of MOS decoupling |
| `pump5v_core` | cells/pump5v_core.spice | four cross-coupled g5v0d10v5 stages, each Cp 2 x 2 units of cap_mim_m3_1, per-stage well selectors, discharge NMOS on DIS; drawn by layout/pump5v_core.py (`make layout`) |
| `pump5v_div` | cells/pump5v_div.spice | 25 unit res_high_po (19 over 6, k = 6/25, 0.83 MΩ) with a MIM speed-up pair; drawn by layout/pump5v_div.py as one common-centroid row |
| `pump5v_cmp` | cells/pump5v_cmp.spice | StrongARM on CKC, NAND SR latch, 2 pF MIM on VREF; drawn by layout/pump5v_cmp.py, the input pair a common-centroid array |
| `pump5v_gate` | rtl/pump5v_gate.sv → cells/pump5v_gate.spice | the logic's regulation path: a two-flop EN synchroniser on CK1; HOLD = NOT en_sync OR SKIP OR hiccup taken at CKW, DIS = NOT en_sync OR hiccup, FULL = NOT AMP OR no SKIP since enable or retry OR no SKIP for 4 periods; synthesised by Yosys onto sky130_fd_sc_hd, its SPICE typed by rtl/ctrl_to_spice.py |
| `pump5v_sup` | rtl/pump5v_sup.sv → cells/pump5v_sup.spice | the overload supervisor: a no-SKIP counter armed at every enable and retry (512 periods before the first SKIP, 64 after), the hiccup (HOLD and DIS forced for 1024 periods, then a retry) and READY (gated by EN); synthesised and typed the same way. rtl/pump5v_ctrl.sv wires the two as the top does |
| model | model/pump5v.sv | the real-number model in Verilator, the logic's RTL inside; its parameters from block runs at each corner (benches/model.py) |

Each cell's sizes are argued in comments beside its devices. Sizing tables (gm/ID, ID/W, fT,
gds against Vgs for the four transistor types at tt, ss_cold and ff_hot; inverter delay against
fan-out) are in sizing/tables/, written by sizing/gmid.py and sizing/delay.py.

## Results

Figures of the loop benches are on the extracted core, comparator and divider (capacitance
extraction of the three drawn blocks) with the other blocks as schematics. Each drawn block's own
configuration (signoff/pump5v_core.toml, signoff/pump5v_cmp.toml, signoff/pump5v_div.toml) judges
it alone: DRC, LVS, extraction, its row and a planted layout fault.

<!-- results:begin -->
Typed by docs/results.py from signoff's tables of the whole CI run of commit 276dfa3 (`taskset -c 2-7 bash .ci/run` on a clean clone, 6 cores beside the 2-core run, 2026-12-26). Worst: the worst figure over the row's corners, loads and samples; Where: the corner (and load) where it was worst; Netlist: what the row's bench simulates (signoff's State says "on the schematic" while any block of a run is a schematic).

| Row | Limit | Worst | Unit | Where | Netlist | State |
|---|---|---|---|---|---|---|
| Regulated output, mean, 0 and 50 uA, typical corner | at least 4.85, at most 5.15 | 5.0277 | V | tt iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Regulated output, mean, 0 and 50 uA, every corner | at least 4.85, at most 5.15 | 5.0377 | V | ff_hot iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Regulated output, mean, 0 and 50 uA, every corner, with mismatch | at least 4.85, at most 5.15 | 5.0366 | V | ff_hot iload=0 sample 4 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Open-loop output at 50 uA, 1.62 V, slow corner | at least 5.6 | 7.0838 | V | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Time from enable to 4.85 V at 50 uA | at most 5 | 3.8226 | us | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Highest output from enable at 50 uA | at most 5.4 | 5.1761 | V | ff_hot iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Lowest output after a 5 to 50 uA step with a 1 ns edge | at least 4.7 | 4.9695 | V | ss_cold | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Time from the load step until the output is back in 4.85 to 5.15 V | at most 1 | 0 | us | tt | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Supply current at 50 uA, 1.8 V, 27 C, typical corner | at most 1.2 | 0.79136 | mA | tt iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Output ripple, peak to peak, at 50 uA | at most 0.2 | 0.061719 | V | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Output ripple, peak to peak, at 50 uA, typical corner (stretch) | at most 0.1 | 0.055759 | V | tt iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic (stretch) |
| Comparator input offset, sigma, fixed-seed mismatch | at most 4 | 2.3611 | mV | tt, sigma of 30 samples | extracted comparator, divider; other blocks schematic | met on the schematic |
| Model against transistors, open-loop output at 50 uA | at most 3 | 1.4529 | % | ss_cold | model, its parameters from block runs on the extracted core, comparator and divider; transistors extracted as the loop's | met on the schematic |
| Self-checking bench of the logic around the model, failures | at most 0 | 0 |  | tt | RTL inside the model | met on the schematic |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | RTL | met on the schematic |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 0.2096 | ns | tt | routed logic | met on the schematic |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2239 | ns | tt | routed logic | met on the schematic |
| Routing and antenna violations of the routed logic | at most 0 | 0 |  | tt | routed logic | met on the schematic |
| Worst well forward bias while regulating, 0 and 50 uA | at most 0.5 | 0.34192 | V | ss_cold iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Worst well forward bias from enable, 50 uA | at most 0.5 | 0.46063 | V | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Worst well forward bias through the 5 to 50 uA load step | at most 0.5 | 0.3465 | V | ss_cold | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Worst well forward bias while AMP toggles, 50 uA | at most 0.5 | 0.39926 | V | ff_hot | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Worst well forward bias after a re-enable 1 us after a disable, 50 uA | at most 0.5 | 0.44706 | V | ff_hot iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Whole limit cycles in each regulation judgement, 0 and 50 uA | at least 2 | 2 |  | tt iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| HOLD edge to the next CK1 fall, near-tie decisions, smallest | at least 2 | 3.082 | ns | ss_cold | extracted comparator, divider; other blocks schematic | met on the schematic |
| HOLD edge to the next CK1 fall while regulating, 0 and 50 uA, smallest | at least 2 | 3.1488 | ns | ss_cold iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Supervisor: periods without a SKIP that start the hiccup, after the first SKIP | at least 64, at most 64 | 64 |  | tt | schematic | met on the schematic |
| Supervisor: READY's rise, CK1 edges after the first SKIP's | at least 0, at most 0 | 0 |  | tt | schematic | met on the schematic |
| Supervisor: READY's fall after the hiccup's start | at most 1 | 0.046 | ns | ss_cold | schematic | met on the schematic |
| Periods from enable to the first SKIP in the start run, 50 uA (hiccup at 512) | at most 511 | 198 |  | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Longest run of periods without a SKIP after the first, start run (hiccup at 64) | at most 63 | 6 |  | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Longest run of periods without a SKIP while regulating, 0 and 50 uA (hiccup at 64) | at most 63 | 7 |  | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Longest run of periods without a SKIP through the load step (hiccup at 64) | at most 63 | 6 |  | ss_cold | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Output ripple, peak to peak, at 50 uA, plates at the regulated swing | at most 0.1 | 0.061719 | V | ss_cold iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Open-loop output at 50 uA with the plates' supply at its floor | at least 5.3 | 5.4316 | V | ss_cold full=0 iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Plate supply's sag when the drivers' draw steps from frozen to every period | at most 0.1 | 0.075243 | V | ff_hot | extracted core; other blocks schematic | met on the schematic |
| Plate supply's floor with the pump frozen, no load | at least 1.15, at most 1.55 | 1.4458 | V | ss_cold | extracted core; other blocks schematic | met on the schematic |
| Phase margin of the regulator's loop, average load 0 to 0.4 mA | at least 60 | 67.525 | deg | ff_hot | schematic | met on the schematic |
| Regulated output, mean, 50 uA, AMP = 0 (full swing) | at least 4.85, at most 5.15 | 5.0503 | V | ff_hot amp=0 iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Output ripple, peak to peak, 50 uA, AMP = 0 (full swing) | at most 0.2 | 0.16351 | V | ff_hot amp=0 iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| AMP toggled while regulating: lowest whole-cycle mean of the three spans | at least 4.85 | 4.9907 | V | ss_cold | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| AMP toggled while regulating: highest whole-cycle mean of the three spans | at most 5.15 | 5.0799 | V | ff_hot | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| AMP toggled while regulating: highest output | at most 5.4 | 5.1609 | V | ff_hot | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| READY's highest level before EN rises, supply ramping from 0, percent of VDD, 5 fF load to ground | at most 10 | 2.8702 | % | ss_cold | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Over-voltage stop's trip point, VOUT ramped slowly, fixed-seed mismatch | at least 5.45, at most 5.8 | 5.6814 | V | ss_cold sample 2 | extracted comparator; other blocks schematic | met on the schematic |
| Highest output with the main divider's top open, 0 and 50 uA | at most 6 | 5.8864 | V | ff_hot iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Highest output with CKC held low at the main comparator, 50 uA | at most 6 | 5.806 | V | ff_hot iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Periods with OVR high while regulating, 0 and 50 uA | at most 0 | 0 |  | tt iload=0 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Periods with OVR high from enable, 50 uA | at most 0 | 0 |  | tt iload=5e-05 | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Periods with OVR high through the 5 to 50 uA load step | at most 0 | 0 |  | tt | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Periods with OVR high while AMP toggles, 50 uA | at most 0 | 0 |  | tt | extracted core, comparator, divider; other blocks schematic | met on the schematic |
| Model, regulated output, lower of the means at 0 and 50 uA | at least 4.85 | 4.9981 | V | ss_cold | model, its parameters from block runs on the extracted core, comparator and divider | met on the schematic |
| Model, regulated output, higher of the means at 0 and 50 uA | at most 5.15 | 5.0354 | V | ff_hot | model, its parameters from block runs on the extracted core, comparator and divider | met on the schematic |
| Open-loop output of the drawn core at 50 uA, 1.62 V, slow corner, extracted | at least 5.6 | 7.1006 | V | ss_cold iload=5e-05 | extracted core; other blocks schematic | met |
| Drift of the drawn core's open-loop output over the last microsecond, 50 uA | at least -5, at most 5 | 0.15285 | mV/us | ss_cold iload=5e-05 | extracted core; other blocks schematic | met |
| Offset sigma of the drawn comparator, extracted, fixed-seed mismatch | at most 4 | 2.3557 | mV | tt, sigma of 30 samples | extracted comparator; other blocks schematic | met |
| Divider ratio, sigma of its error against 6/25, fixed-seed mismatch | at most 0.2 | 0.1331 | % | tt, sigma of 30 samples | extracted divider; other blocks schematic | met |

The model against the transistors open-loop at 50 uA at the regulator's floor (`open_floor_error_pct`, no row, target 3 %; the model bench's `vout_model_floor` beside the `open` bench's run at the floor): 3.06 % at tt (model 6.601 V, transistors 6.405 V); 2.41 % at ss_cold (model 5.562 V, transistors 5.432 V, a side drifting more than 5 mV/us); 2.42 % at ff_hot (model 6.303 V, transistors 6.154 V).

No row of the sign-off is pending; signoff/pending (which every CI run prints) lists what is still not met outside the rows, under the keys `budget:`, `crossings:`, `review:`.
<!-- results:end -->

The error budget of the untrimmed output (the simulated means, which hold every systematic term,
with 3 sigma of the comparator's offset, its input noise and the divider's ratio), in the default
mode: 4.951 to 5.065 V against 4.85 to 5.15 V (docs/design.md, "Error budget", each term with its
run; the offset and ratio sigmas of the drawn comparator and divider, extracted, at tt).

![the drawn core](docs/img/core_layout.png)

The drawn pump core (layout/plot_layout.py from build/layout/pump5v_core.gds): four stages in a
row from the VDD end, each its two 2 x 2 MIM arrays with the switch cluster (deep n-well, p-well
and n-well with their selectors) between them, the P1 and P2 trunks along the bottom plates;
561 x 72 um (40,550 um2).

![the drawn comparator](docs/img/cmp_layout.png) ![the drawn divider](docs/img/div_layout.png)

The drawn comparator (64 x 48 um, 3,085 um2: the input pair's common-centroid rows above the tail,
the mirror-symmetric latch, the VREF MIM as four units on the right) and the drawn divider
(70 x 89 um, 6,241 um2: one row of 25 units and two dummies with the lower units spread among the
upper, the speed-up pair beside it).

![start at each corner](docs/img/start.png)
![reg at tt](docs/img/reg_tt.png)

The plots are of the default mode, drawn by `make plots` (docs/plots.py) from the waveforms of the
whole CI run named below: the output from enable at 50 uA at each corner (the start bench), and
the last 300 ns of `reg` at tt, 50 uA, limit cycles with HOLD and the two bottom-plate clocks at
the regulator's floor. The datasheet (docs/pump5v.md) has the rest: regulation at 0 uA, the load
step, the open-loop output and the ripple against load (the last two still of the full-swing
design).

doc/design_review.rst holds every failure case found in review, its severity, its fix and the
test or run that covers it; docs/failures.md keeps each design failure met on the way, with its cause and fix;
docs/crossings.md holds the crossings' run (`make crossings`, outside CI).

## Set up and run

On a fresh machine of this project's kind (ngspice, Yosys, Magic, netgen, KLayout, the sky130A
kit under `$PDK_ROOT` and the `signoff` command on PATH), from the repository's root:

    bash .ci/install && make          # set up, then the main job: the logic's netlist, the sizing tables, the core's layout
    make check                        # the tests: pytest, then the whole sign-off run

`bash .ci/run` does both on a clean clone; it is what CI runs. `make sim BENCH=reg CORNER=tt`
runs one bench at one corner while designing. `make crossings` runs each block's bench at the
crossing corners, outside CI, and writes docs/crossings.md.

The decks in benches/ are not stand-alone ngspice decks: they need what `signoff` supplies to
each run, the corner's parameters `{vdd}`, `{iload}` (the row's load, where a deck uses it) and
`{vref}`, `$ROOT` (the project's root, for `.include`), the kit's device models of the corner,
the temperature and the cells' netlists. Run them through `signoff sim` (or `make sim`).

## Sign-off

The project needs the `signoff` command (installed on the machine, `signoff help`): it is the
project's sign-off. `make check` runs `signoff run` whole on each configuration in signoff/
(pump5v.toml, the loop on the extracted core, comparator and divider; pump5v_core.toml,
pump5v_cmp.toml and pump5v_div.toml, each drawn block alone); the last line of each is its verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything that
failed is on the pending list (signoff/pending), which holds every row not met yet, with its
best figure and reason, and every part of the specification not built yet.

### The release run

`signoff run --release` (the release bars: nothing may be open) was run once on each
configuration of the full-swing design before the clock-amplitude regulator, on a clean clone of
commit 7b47cc4 with nothing beside it (2026-12-25, 8 cores, the two at once). It has not been run
on the design with the regulator. Its verdicts, as printed:

    SIGNOFF PASS pump5v: 3 passed; not applicable: lock, logic, liberty, arcs, reference, goals
    SIGNOFF PASS pump5v_core: 5 passed; not applicable: lock, lef, rebuilt, goals

Row by row nothing stands in its way: pump5v's spec check passed 33 of 33 items (every row met at
every corner, load and sample it names; the stretch row ripple_tt missed, 123 mV at tt against
100 mV, which a stretch row may), its rebuilt check 7 of 7 and its faults 3 of 3 (the early CKW
tap caught by hold_window, the divider tapped one unit low by model_regulate_high, the swapped
hiccup limits by logic_bench); pump5v_core's DRC, LVS, extraction, its two rows and its layout
fault (caught by LVS) passed. Not applicable there: lock, because no locked limits stood beside
the clone (`signoff lock` in the project beside it printed LOCK PASS, 0 of 2 locked files missing
or changed); logic, liberty, arcs and reference, because the loop is judged by its rows and not by
a timing library; lef (no block is handed over), goals (none set). Outside the rows,
signoff/pending still lists the stretch row, three cases found at the crossings (outside CI) and
the open-divider record's peak on the model: none is a row of the sign-off, and each is named
with its figure there and in the datasheet's known limits.

signoff/pump5v.limits.toml is an unchanged copy of the specification's locked limits;
signoff/pump5v.toml includes it and adds the cells (the core with its layout), benches, the
project's own rows (the well rule, whole limit cycles, the HOLD window, the supervisor, the
regulator, the over-voltage stop, the model's regulated means), the planted faults (a circuit
fault on the HOLD window, a unit slip in the regulator's floor, a divider slip that moves the
model's regulated mean, the over-voltage stop's tap one unit off, a logic fault that the logic
bench catches) and the rebuilt-file checks. signoff/pump5v_core.limits.toml is the unchanged copy of the core's
locked limits; signoff/pump5v_core.toml includes it and adds the drawn core, its bench core_open
and the planted layout fault. signoff/pump5v_cmp.limits.toml is the unchanged copy of the drawn
comparator's locked limits (its offset sigma, extracted); signoff/pump5v_cmp.toml includes it and
adds the drawn comparator, its bench comp and a planted layout fault. signoff/pump5v_div.toml is the
project's own configuration of the drawn divider: its corners, the ratio's sigma (extracted, 30
samples, at most 0.2 %) and a planted layout fault.

## Files

- cells/: one block a file, hand-written SPICE (pump5v_gate.spice and pump5v_sup.spice are
  generated, and say so)
- benches/: one plain ngspice deck a bench (reg, start, step, open, reenable, mode, powerup, comp,
  tie, ovp_trip, ovp_open, ovp_clock, cmp_noise, amp_ac, blk_*), the loop benches' shared stimulus, harness and presets, benches/loopmeas.py,
  which measures the loop figures, the model's command benches (benches/model.py), and the
  logic's (benches/logic/, benches/reset/)
- rtl/: the logic, its synthesis script, and the script that types its SPICE
- model/: the real-number model, its stimulus-file bench and the long records (`make records`,
  docs/records.md)
- flow/: the logic's stock OpenROAD flow (config, constraints, the script that runs it and reads
  its slack and violations)
- layout/: the layout scripts of the core, the comparator and the divider (gdstk), the Magic
  scripts that write the kit's device cells for each, the pictures' script and a deck that
  measures alpha on the extracted core
- sizing/: table generators, their measurement code and the committed tables
- tests/: pytest cases (tests/cases/ holds the project's own inputs; tests/faults/ the planted
  faults, each a patch whose first lines say it is a deliberate test bug)
- docs/: pump5v.md (the datasheet), design.md (the design notes), failures.md (design failures,
  cause and fix), crossings.md
  (the crossings' run, generated), results.py (types the table above), datasheet.py (types the
  datasheet's figures and pending list), modes.py (types the datasheet's table of the two modes),
  budget.py with its inputs budget.toml (types the error budget in design.md), cost.py (sums a
  run's core-seconds by bench, for design.md's CI budget), plots.py and img/ (the plots)
- doc/design_review.rst: every failure case found in review, its severity, fix and covering run
- crossings/: the crossings' configuration (outside signoff/, so CI does not run it), targets,
  notes and the script that runs them and writes docs/crossings.md
- LICENSE: Apache License 2.0

## CI

`.ci/run`: installs what it uses, builds from source, prints signoff/pending, runs pytest and the
whole sign-off of the four configurations (the loop's on every core; the drawn blocks' beside it,
one after another at a lower priority).

The last whole CI run of the code: `taskset -c 2-7 bash .ci/run` on a clean clone of commit
276dfa3 with the specification's lock beside it and an empty HOME (2026-12-26), on 6 cores while
the 2-core run below held the other two: 42 min wall, pytest 192 passed, SIGNOFF PASS on all four
configurations (pump5v: lock 2 of 2, rebuilt 7 of 7, spec 52 of 52, faults 5 of 5; pump5v_core,
pump5v_cmp and pump5v_div: DRC, LVS, extraction, their rows and their layout faults). Its figures
typed the tables above and the datasheet. With the over-voltage stop in every loop run the loop
configuration's runs took 10,810 core-seconds on 8 cores at commit bfe4197 (its rows all run; the
run was stopped in its planted faults, at 28 min, to free the cores for the 2-core run), over the
10,000 budget. The last 8-core run that went to its end, commit 4ba93be, took 33 min and ended in
SIGNOFF FAIL on three rows that the next commits mended (docs/design.md, "CI budget";
signoff/pending, budget:ci_cost).

<!-- ci2:begin -->
The last whole CI run on 2 cores: `taskset -c 0,1 bash .ci/run` on a clean clone of commit 276dfa3
with the specification's lock beside it and an empty HOME (2026-12-26, the same machine, its first
40 min beside the 6-core run above): 129 min wall, past CI's 120 min and the 100 min budget.
pytest 192 passed; SIGNOFF PASS on pump5v (spec 52 of 52, faults 5 of 5), pump5v_cmp and
pump5v_div; SIGNOFF FAIL on pump5v_core, whose core_open at ss_cold, run niced beside the loop's
runs, had not finished after signoff's 30 min. The loop's runs ended at 119 min. On 2 cores this
CI does not fit CI's limit (signoff/pending, budget:ci_cost).
<!-- ci2:end -->
