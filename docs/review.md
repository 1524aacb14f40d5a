# pump5v review table

Each failure case found in review, named by what it is, with the test or run that guards it and
what that run showed. Three reviews: the design review of the first written design (before any
circuit), a review of the updated design after the first cut, and the review of the first cut's
files and figures. The fixes are written into docs/design.md, in the section each row names.

"The first cut's whole run" is the sign-off run whose table README.md, "Results", held at commit
d16f495 (`signoff run signoff/pump5v.toml -v`, 2026-12-25, 11 min on 8 cores); its per-run logs were read from
build/signoff/pump5v/spec/. Block figures name their own runs. All figures are on the schematic
with estimated wire loads; no block was drawn then. Rows of the later reviews name the whole CI run of 2026-12-25
(`bash .ci/run` on a clean clone of commit ef1dddd), whose loop benches simulate the extracted
core.

## Design review of the first written design

| Finding | Guarding test or run | What it showed |
|---|---|---|
| The VREF kickback case: VREF's 10 kOhm source lets the StrongARM's kick dip it at each decision, a mean offset the sigma row can't see (docs/design.md, "Blocks and ports") | `comp` (row comparator_offset; VREF through 10 kOhm, VFB through the real divider) and `regulate_tt`, both in the first cut's whole run; the fix is a 2.0 pF MIM on VREF inside pump5v_cmp, inputs symmetric | Offset sigma 3.01 mV over 30 samples at tt (limit 4 mV met; the 2.5 mV target missed), mean -1.48 mV (read from the 30 run logs' `offset_mv`), worst VREF dip at a decision 7.8 mV. regulate_tt met: 5.026 V (50 uA) and 5.058 V (0 uA). Not run: offset samples at ss_cold and ff_hot (the row samples tt only). |
| The undefined off state: a disabled pump floats and its load drags VOUT below ground (docs/design.md, "The pump core") | `start`: the 50 uA load on from the supply ramp, EN low until 0.3 us, `vout_before_en`; `reenable`: a 1 us disable while regulating, `vout_dis_end` | First cut's whole run: VOUT before EN -9.3 to -9.6 mV, and at the end of the 1 us disable (then inside `start`) -9.5 to -9.6 mV, at all three corners: the discharge NMOS holds the output against the sink; start_time met from 0 V, worst 3.76 us at ss_cold. The `reenable` bench's own figures: see "The re-enable case" below. |
| Well junctions forward-bias: fixed well ties at start-up, boosted nodes at every packet (docs/design.md, "The pump core", the well rule) | `well_fwd_max` of reg, start, step and reenable at every corner (project rows well_forward_reg, _start, _step, _reenable) | First cut's whole run: met in reg (worst 0.43 V, ff_hot), step (0.47 V, ff_hot) and after a re-enable (0.49 V, ff_hot); missed in start at ss_cold, 0.555 V (stage 1 b - w in the first enabled period), pending. Fixes that got there: per-stage n-well selector following the boosted node, a p-well following the lower pumped node, slew-limited plate drivers with resistor-set slew (docs/failures.md). Plate edges (10-90 %) 0.98 to 1.77 ns in the loop (`plate_edge_min_ns`/`_max_ns` of reg; 0.98 ns at ss_cold is just inside the 1 to 2 ns). The release run (`signoff run --release` on a clean clone of commit 7b47cc4, 2026-12-25, HOLD registered at CKW): every well row met, worst 0.438 V from enable and 0.438 V after a re-enable (ff_hot), 0.437 V regulating (ff_hot, 0 uA), 0.429 V through the step; from enable at ss_cold 0.30 V (0.49 V in the whole CI run of commit ef1dddd, HOLD then behind a gate). |
| Overload and a lost feedback path are flagged by nothing that acts (docs/design.md, "The logic") | the overload supervisor pump5v_sup (rtl/pump5v_sup.sv) and the logic's bench around the model, `logic` (benches/logic/, row logic_bench); the supervisor's transistors in `blk_sup` (rows supervisor_limit, supervisor_ready_rise, supervisor_ready_fall) | `logic` (`signoff sim signoff/pump5v.toml logic --corner tt --samples 0` on the two-cell logic, 2026-12-25): failures = 0; a short at enable starts the hiccup 512 periods after en_sync rises, DIS high for 1024 periods; the open divider starts it after 512 periods, VOUT at most 8.632 V before and 0.000 V in the hiccup; VREF at 2.5 V starts it; VREF at 0 V freezes the pump, VOUT falls with no hiccup. `blk_sup` at tt (`signoff sim signoff/pump5v.toml blk_sup --corner tt`, 2026-12-25): the hiccup at the 64th period without a SKIP, READY falling 0.05 ns after it. The planted fault tests/faults/hiccup_limits_swapped.patch fails six cases of `logic` (`signoff sim` on a patched copy, 2026-12-25). |
| Cp sized from the wrong equation: start-up and ripple pull Cp opposite ways (docs/design.md, "The design equation and its current ceiling") | cells/pump5v_core.spice shows the strength-line arithmetic at ss_cold; `start` and `reg` at ss_cold and ff_hot; the ceiling in benches/blk_core.sp | Cp = MIM 46 x 46 um (3.77 pF at ss_cold, the pfet's threshold binds); the core's block run measured a 108 uA ceiling at ss_cold (short of the 120 uA target; `blk_core` at ss_cold). start_time 3.76 us at ss_cold (target 4 us, limit 5 us); ripple at ff_hot 182 mV (row met; the 150 mV target missed), first cut's whole run. |
| Loop runs too long for CI (docs/design.md, "CI budget") | `reg`, `step`, `open`, `reenable` preset the stage nodes, VOUT, VFB and VREF; the whole run's time | A 3 us `reg` run took 81 s on one core at tt in the first whole-loop run (`signoff sim ... reg --corner tt`); the first cut's whole run, 22 rows with 30 reg samples and 30 comp samples, took 11 min on 8 cores. The open-loop figure and the start bench's length: see "The open-loop drift" and "Start's length" below. |

Lesser findings of the same review:

| Finding | Guarding test or run | What it showed |
|---|---|---|
| Asynchronous disable: a synchroniser's clear moved HOLD at any phase (docs/design.md, "The logic") | rtl/pump5v_ctrl.sv (both EN edges through the two-flop synchroniser, no asynchronous clear); `blk_ctrl` and the disable in `reenable` | HOLD and DIS move 0.2 to 0.5 ns after the second CK1 rise after an EN edge, inside CK1-high, at all three corners (`blk_ctrl`). The reset test in Icarus is not built (pending `reset_test`). |
| CK1 drawn into the core | the block diagram and cells/pump5v.spice | The core has no CK1 port. |
| The MIM models no bottom-plate parasitic | wire-load estimates from PA and PB to VSS in pump5v_stage (37 fF a plate), to go when drawn (docs/design.md, "Drawn core") | In every loop run. |
| Both-low transient of the 0.5 ns non-overlap | `reg` prints `nonoverlap_ns` at the plates | 0.15 to 0.29 ns at 50 % over the three corners and both loads, positive (first cut's whole run). The first drivers had a 0.17 ns overlap at ss_cold (docs/failures.md). |
| The comparator sampled at the noisy edge that launches a packet (docs/design.md, "The technique") | CKC = CK1 + about 3 ns by inverters; `reg` prints `hold_margin_ns` (HOLD's last move before CK1 falls) and `hold_edges_outside` | CK1 to CKC 3.01 ns at tt in the loop (a copy of reg saving CKC). First cut's whole run: every HOLD edge inside CK1-high (`hold_edges_outside` 0 everywhere) and the margin 4.0 to 6.3 ns at 50 uA, but only 0.36 ns at ss_cold, 0 uA: a near-tie decision resolves late. The fix is CKW: see "HOLD window without a closing edge". |
| The 0 uA limit cycle is long: a mean over a window that is not whole cycles | `vout_mean` over whole limit cycles (benches/loopmeas.py); divider 0.8 MOhm (at least 5.2 uA, `blk_div` at ff_hot) | First cut's whole run: at 0 uA fewer than two releases fell in the 2 us window at tt and ff_hot (`cycles = 0`), and the mean was taken over the window; at ff_hot, 0 uA, the window held no release at all. See "0 uA means over whole cycles". |
| Open-loop runs past the MIM model's 5 V | none in CI; noted (docs/design.md, "The model") | The core's open-loop runs reach 7.7 V (tt) and 8.3 V (ff_hot) at 50 uA (`blk_core`); simulation only, to be stated in the datasheet. |
| The 100 mV ripple stretch at risk | `ripple_tt` (stretch) | 119 mV at tt, missed (stretch, gates nothing), first cut's whole run. |

## Review of the updated design, after the first cut

| Case | Guarding test or run | What it showed |
|---|---|---|
| The re-enable case: re-enabling 1 us after a disable forward-biases stage 4's well (docs/design.md, "The pump core") | `reenable` (benches/reenable.sp, row well_forward_reenable, figure reenable.well_fwd_max): regulating from the presets, EN low from 0.3 to 1.3 us, the run ending 0.3 us after the re-enable; the shortest run of the case: `blk_core` at tt, whose disable copy holds the output at 0 V for 1 us with the stages charged, once on the committed core and once on a copy patched with the cross-coupled selector from the stage's input and output (tests/cases/well_selector_from_input_output.patch, applied to the core of commit 433b93e) | With the selector from input and output: 1.03 V after the re-enable (`blk_core`, tt); with the selectors from a and b: 0.62 V in the same bench with ideal 1.5 ns plates. The `reenable` bench on the first cut's blocks (`signoff sim signoff/pump5v.toml reenable --corner C --samples 0 --at iload=5e-5`, 2026-12-25): 0.499 V at tt, 0.364 V at ss_cold, 0.496 V at ff_hot. In the whole CI run (`bash .ci/run` on a clean clone of commit ef1dddd, 2026-12-25, extracted core): 0.407 V at tt, 0.390 V at ss_cold, 0.438 V at ff_hot (row met), each 51 ns after EN rose, at the first P2 rise after DIS fell; VOUT at the re-enable -9.4 to -9.6 mV. In 1 us tails (the same deck run to 2.3 us, first cut's blocks) nothing later after the re-enable came near. At the crossings (docs/crossings.md): 0.509 V at ff, 1.98 V, 85 C with low res and cap, listed in signoff/pending (crossings:reenable_well); 0.31 to 0.39 V at the other crossings. |
| The overload hiccup leaves VOUT unclamped (DIS during the hiccup) | DIS = NOT en_sync OR hiccup (rtl/pump5v_gate.sv, from the supervisor's register that forces HOLD); the `logic` cases short_enable, short_three and open_divider check DIS through each hiccup and that no CK1 fall comes with DIS high and HOLD low | `logic` (`signoff sim signoff/pump5v.toml logic --corner tt --samples 0` on the two-cell logic, 2026-12-25): DIS high for 1024 periods in each of three hiccups under a held short, VOUT 0.000 V in the open divider's hiccup, 0 CK1 falls with DIS high and HOLD low in every case. The release run (`signoff run --release` on a clean clone of commit 7b47cc4, 2026-12-25): logic_bench 0 failures, the planted fault of swapped limits caught by it, supervisor_limit 64 at every corner, supervisor_start 174 periods at most (ss_cold), supervisor_quiet_* 1 period at most. |
| The hiccup fired at most once, or on every slow start: READY fell after 64 periods without a SKIP and a retry left READY low; a counter armed from enable instead trips a 188-period start (docs/design.md, "The logic") | a no-SKIP counter armed at every enable and retry, 512 periods before the first SKIP and 64 after (rtl/pump5v_sup.sv); logic-bench cases: a short at enable, a short held through three hiccups, an open divider, a slow start that must not trip; on transistors, the loop benches print what the supervisor would count (rows supervisor_start and supervisor_quiet_*), and `blk_sup` runs its limit of 64 | `logic` (`signoff sim signoff/pump5v.toml logic --corner tt --samples 0` on the two-cell logic, 2026-12-25): three hiccups under a held short, each 1024 periods, with retries of exactly 512 periods between them and READY never rising; a slow start by a 280 uA load (first SKIP 258 periods after enable, beyond the 188 of the slowest legal start) raises READY and no hiccup. `start` at ss_cold, 50 uA (`signoff sim signoff/pump5v.toml start --corner ss_cold --samples 0 --at iload=5e-5`, 2026-12-25): 174 periods from enable to the first SKIP (limit 511), at most 1 period without a SKIP after it. `blk_sup` at tt: the hiccup at the 64th period. The release run (`signoff run --release` on a clean clone of commit 7b47cc4, 2026-12-25): logic_bench 0 failures, the planted fault of swapped limits caught by it, supervisor_limit 64 at every corner, supervisor_start 174 periods at most (ss_cold), supervisor_quiet_* 1 period at most. |
| HOLD window without a closing edge: the logic sees only CK1, and an inverter-made delay spreads like CKC, so HOLD could move 0.1 ns before CK1 falls at ss_cold (docs/design.md, "The technique") | CKW from the drivers, SKIP taken at CKW; the near-tie bench `tie` at ss_cold (VFB within 0.1 mV of VREF), the hold-window row (HOLD edge to the next CK1 fall at least 2 ns, every corner), and the crossings | In the whole CI run (`bash .ci/run` on a clean clone of commit ef1dddd, 2026-12-25, extracted core): `tie` hold_margin_ns 3.97 ns at tt, 2.34 ns at ss_cold, 4.77 ns at ff_hot (row hold_window met), `reg` 2.42 to 4.79 ns at both loads (row hold_window_reg met), no HOLD edge outside CK1-high; CKW 5.2, 6.6 and 4.5 ns after CK1. The planted fault tests/faults/ckw_early_tap.patch (CKW tapped one inverter early) failed hold_window in the same run (faults 1 of 1). At the crossings (docs/crossings.md, merged blocks): 0.80 ns at ss, 1.62 V, 85 C, where the chains are slowest, every HOLD edge still inside CK1-high: listed in signoff/pending (crossings:hold_window); 2.3 ns and more at the other crossings. |
| A 46 x 46 um MIM the generator does not draw, and probes lost under a layout fault: the kit's generator clamps a MIM at 30 x 30 um (43 % of Cp, a ceiling of about 46 uA against 55 uA of load, hand estimate); inner nets not labelled in the top cell can't be preset or probed under a layout fault, so a fault would be "caught" by a lost probe (docs/design.md, "Drawn core") | each Cp a 2 x 2 array of identical units in layout and schematic; every preset or probed net labelled in the top cell; netgen LVS, the core_open row on the extracted core, and the planted layout fault | In the whole CI run (`bash .ci/run` on a clean clone of commit ef1dddd, 2026-12-25, extracted core) (signoff/pump5v_core.toml): DRC clean in Magic and KLayout, LVS match (65 devices, each Cp four 23 x 23 um units in layout and schematic), extraction; core_open 7.197 V at ss_cold, 50 uA (limit 5.6 V), drift 0.34 mV/us; the planted layout fault tests/faults/cb_strap_short.patch (the CB straps stop short of the P2 trunk) failed LVS. Every preset or probed inner net (v1 to v3, each stage's a, b, w, pw as xsK_a ...) is labelled on metal in the top cell and is a port of pump5v_stage, so the loop benches preset and probe the extracted core by the schematic's names. Not run: a layout fault that removes a label (no entry plants one). |
| Two whole limit cycles in a 0 uA reg: 5.2 uA discharges 50 pF at 0.10 V/us against a 0.2 V release, a 2 us cycle at ff_hot, so two cycles need about 4 us after the first release (docs/design.md, "Budgets") | `cycles` counts whole cycles (three releases for two) and the mean is not printed below two; the project row `reg_cycles`; CI's time | In the whole CI run (`bash .ci/run` on a clean clone of commit ef1dddd, 2026-12-25, extracted core): reg_cycles met everywhere, 2 whole cycles at ff_hot, 0 uA (6.0 us run), 3 at tt, 0 uA (4.5 us), 4 at ss_cold, 0 uA (2.5 us), 7 to 24 at 50 uA (1.5 us); every mismatch sample printed a mean (vout_mismatch met on 30 of 30). The 0 uA runs of ff_hot are the CI's critical path, about 370 s each. |

## Review of the first cut

| Finding | Guarding test or run | What it showed |
|---|---|---|
| 0 uA means over whole cycles: a `reg` window of 2 us held no whole cycle at 0 uA, and the ff_hot, 0 uA figure was one droop; the `reg_cycles` row was missing | `vout_mean` only over two or more whole cycles, `cycles` always printed, the project row `reg_cycles` (figure reg.cycles at least 2, both loads, every corner), with known-answer cases in tests/test_loopmeas.py | In the whole CI run (`bash .ci/run` on a clean clone of commit ef1dddd, 2026-12-25, extracted core): as the row above; regulate_tt 4.974 V (50 uA) and 5.007 V (0 uA), means over 11 and 3 whole cycles. |
| The packet at ff_hot and centring: the big ff_hot packets leave the 0 uA limit cycle about 0.2 V above the trip point (5.171 V, regulate missed), and k = 6/25 was not centred on the simulated ripple shift | the rows regulate and vout_mismatch at every corner and both loads; the divider's ratio centred on the simulated means (docs/design.md, "Error budget") | k = 8/33 (cells/pump5v_div.spice), centred on the schematic means (docs/design.md, "Error budget"); no packet cut was needed. In the whole CI run (`bash .ci/run` on a clean clone of commit ef1dddd, 2026-12-25, extracted core): regulate met, means 4.944 V (ss_cold, 50 uA) to 5.043 V (ff_hot, 0 uA); vout_mismatch met, 4.914 to 5.065 V over 30 samples; ripple at ff_hot 171 mV (limit 200, target 150 missed); with 3 sigma of offset and ratio the total is 4.897 to 5.091 V (5.092 V with the comparator's input-noise estimate as well; docs/design.md, "Error budget", typed from the release run of commit 7b47cc4). |
| HOLD's window and CKW, with a near-tie bench | as "HOLD window without a closing edge" above | As "HOLD window without a closing edge" above. |
| The standalone files: files cited design documents outside the project, reviews by number and issues | a `git grep` over the project for those citations (outside documents by file name, review and issue numbers, paths outside the repository); docs/design.md holds the project's own design notes; LICENSE (Apache-2.0) | On the merged tree (2026-12-25, before the whole CI run) `git grep -nIE 'architecture\.md|design-review|\bissue [0-9]|\bthe plan\b|\.\./shared|\bR[1-6]\b|\bS[1-4]\b|second review'` lists no line; the considered well selector's patch is named by what it is (tests/cases/well_selector_from_input_output.patch); docs/design.md holds the design notes, LICENSE the Apache-2.0 text. |
| Start's length and the re-enable bench: `start` ran 7.8 us because it carried the re-enable case | `start` cut to 6 us (EN at 0.3 us, no disable); the re-enable case in its own short bench `reenable` (see "The re-enable case") | `signoff sim signoff/pump5v.toml start --corner C --samples 0 --at iload=5e-5` (2026-12-25, 6 us runs): start_time 3.764 us at ss_cold, 1.412 at tt, 0.856 at ff_hot (the same 3.764 us as the 7.8 us run at ss_cold); start_peak 5.022, 5.086 and 5.134 V; well_fwd_max 0.555 V at ss_cold (still missed, pending: stage 1 in the first enabled period), 0.405 at tt, 0.463 at ff_hot; VOUT before EN -9.3 to -9.6 mV; 160 to 163 s of one core a run. With the re-enable now in `reenable` (43 to 44 s a run), the two benches together cost about 205 s a corner, about what the 7.8 us start cost (about 210 s, scaled from these runs by its length; not rerun). |
| CI's time | the whole run's time on 8 cores against 30 min (docs/design.md, "CI budget") | The whole CI run on a clean clone of commit ef1dddd took 26 min on 8 cores (2026-12-25): the loop configuration 23 min (9,370 core-seconds of benches: `reg` 5,775, `comp` 1,419, `start` 1,014, `step` 408, `tie` 366, `reenable` 243, `open` 145), the core's configuration 3 min (docs/design.md, "CI budget"). |
| The open-loop drift: `open` still rose by about 25 mV/us in its last microsecond (7.16 V at ss_cold), so it was no settled reference | `open` prints `vout_drift_mv_us` over the last 1 us (known-answer cases in tests/test_loopmeas.py); presets at the settled open-loop levels | `signoff sim signoff/pump5v.toml open --corner C --samples 0 --at iload=5e-5` (2026-12-25), the presets from 14 us runs of the same deck: vout 7.1704 V at ss_cold, 8.0450 V at tt, 8.8497 V at ff_hot, drift over the last 1 us 0.44, 0.27 and 0.10 mV/us (target 5), in the same 4 us as before, 73 to 76 s of one core a run. The 14 us runs settled at 7.1706, 8.0451 and 8.8497 V; with the first cut's presets they drifted 21.9, 7.7 and 4.3 mV/us over the 1 us before 4 us. Not run: the open-loop figure on the merged blocks (new divider ratio, CKW drivers, drawn core). |
