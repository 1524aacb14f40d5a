# pump5v review table

Each finding of the plan's design review ("Design review of the pump5v plan", serious findings R1
to R6 and the lesser findings) and of a second review of the plan (issue 4), with the test or run
that guards it and what that run showed. "The whole run" is the sign-off run whose table is in
README.md, "Results" (`signoff run signoff/pump5v.toml -v`, 2026-12-25, 11 min on 8 cores); its
per-run logs were read from build/signoff/pump5v/spec/. Block figures name their own runs. All
figures are on the schematic with estimated wire loads; no block is drawn yet.

## Serious findings

| Finding | Guarding test or run | What it showed |
|---|---|---|
| R1. VREF's source impedance turns kickback into a mean offset | `comp` (rows comparator_offset; VREF through 10 kΩ, VFB through the real divider) and `regulate_tt`, both in the whole run; the fix is a 2.0 pF MIM on VREF inside pump5v_cmp, inputs symmetric | Offset sigma 3.01 mV over 30 samples at tt (limit 4 mV met; the 2.5 mV target missed), mean -1.48 mV (read from the 30 run logs' `offset_mv`), worst VREF dip at a decision 7.8 mV. regulate_tt met: 5.026 V (50 uA) and 5.058 V (0 uA). Not run: offset samples at ss_cold and ff_hot (the row samples tt only). |
| R2. Undefined off state: the load drags a disabled output below ground | `start` in the whole run: the 50 uA load on from the supply ramp, EN low until 0.3 us, and a 1 us disable at 5.8 us; it prints `vout_before_en` and `vout_dis_end` | VOUT before EN -9.3 to -9.6 mV and at the end of the disable -9.5 to -9.6 mV at all three corners (the discharge NMOS holds the output against the sink); start_time met from 0 V, worst 3.76 us at ss_cold. |
| R3. Well junctions forward-bias (fixed ties at start-up; boosted nodes every packet) | `well_fwd_max` of reg, start and step at every corner (project rows well_forward_reg, _start, _step, _reenable), in the whole run | Met in reg (worst 0.43 V, ff_hot), step (0.47 V, ff_hot) and after a re-enable (0.49 V, ff_hot); missed in start at ss_cold, 0.555 V (stage 1 b - w in the first enabled period), pending. Fixes that got there: per-stage n-well selector following the boosted node, a p-well following the lower pumped node, slew-limited plate drivers with resistor-set slew (docs/failures.md). Plate edges (10-90 %) 0.98 to 1.77 ns in the loop (`plate_edge_min_ns`/`_max_ns` of reg in the whole run; 0.98 ns at ss_cold is just inside the 1 to 2 ns). |
| R4. Overload and a lost feedback path act on nothing | the logic's overload hiccup and its bench, the shorted-output model run | Not built (third milestone): signoff/pending rows `ready`, `logic_bench`, `model`. |
| R5. Cp sized from the wrong equation | cells/pump5v_core.spice shows the strength-line arithmetic at ss_cold; `start` and `reg` at ss_cold and ff_hot in the whole run; the ceiling in benches/blk_core.sp | Cp = MIM 46 x 46 um (3.8 pF at ss_cold, the pfet's threshold binds); the core's block run measured a 108 uA ceiling at ss_cold (short of the 120 uA target; core report, `blk_core` at ss_cold). start_time 3.76 us at ss_cold (target 4 us, limit 5 us); ripple at ff_hot 182 mV (row met; the 150 mV target missed). |
| R6. Loop runs too long for CI | `reg`, `step`, `open` preset the stage nodes, VOUT, VFB and VREF (benches/loop_ic.inc); the whole run's time | A 3 us `reg` run took 81 s on one core at tt in the first whole-loop run (`signoff sim ... reg --corner tt`); the whole sign-off, 22 rows with 30 reg samples and 30 comp samples, took 11 min on 8 cores. The open-loop figure is near settled: 7.16 V at ss_cold, still rising by about 25 mV/us in its last microsecond (`vout_drift_mv_us`). |

## Lesser findings

| Finding | Guarding test or run | What it showed |
|---|---|---|
| Asynchronous disable | rtl/pump5v_ctrl.sv (both EN edges through the two-flop synchroniser, no asynchronous clear); `blk_ctrl` (drivers' report) and the disable in `start` | HOLD and DIS move 0.2 to 0.5 ns after the second CK1 rise after an EN edge, inside CK1-high, at all three corners (`blk_ctrl`). The reset test in Icarus is not built (pending `reset_test`). |
| CK1 drawn into the core | the block diagram and cells/pump5v.spice | The core has no CK1 port. |
| MIM has no bottom-plate parasitic | wire-load estimates from PA and PB to VSS in pump5v_stage (37 fF a plate), marked to go when drawn | In every loop run. |
| Both-low transient of the 0.5 ns non-overlap | `reg` prints `nonoverlap_ns` at the plates | 0.15 to 0.29 ns at 50 % over the three corners and both loads, positive (whole run). The first drivers had a 0.17 ns overlap at ss_cold (docs/failures.md). |
| Comparator sampled at the noisy edge | CKC = CK1 + about 3 ns by inverters; `reg` prints `hold_margin_ns` (HOLD's last move before CK1 falls) and `hold_edges_outside` | CK1 to CKC 3.01 ns at tt in the loop (drivers' report, a copy of reg saving CKC). Whole run: every HOLD edge inside CK1-high (`hold_edges_outside` 0 everywhere) and the margin 4.0 to 6.3 ns at 50 uA, but only 0.36 ns at ss_cold, 0 uA: there the input crosses slowly and a near-tie decision of the comparator resolves late. Still open: the 2 ns settling target is missed at ss_cold (pending `skip_settle`). At ff_hot, 0 uA, no HOLD edge fell in the window. |
| 0 uA limit cycle about 1 us long | `vout_mean` is averaged over whole limit cycles (benches/loopmeas.py), divider 0.8 MOhm (at least 5.2 uA, `blk_div` at ff_hot) | At 0 uA fewer than two releases fell in the 2 us window at tt and ff_hot (`cycles = 0`); the mean is then taken over the window. At ff_hot, 0 uA, the window held no release at all: the regulate row's 5.171 V there is the mean of one droop after the first packets, not of whole cycles (pending `regulate`). |
| Open-loop runs past the MIM model's 5 V | none in CI; noted | The core's open-loop runs reach 7.7 V (tt) and 8.3 V (ff_hot) at 50 uA (`blk_core`); simulation only, to be stated in the datasheet. |
| 100 mV ripple stretch at risk | `ripple_tt` (stretch) | 119 mV at tt, missed (stretch, gates nothing). |

## Second review (issue 4)

| Case | Guarding test or run | What it showed |
|---|---|---|
| 1. Re-enabling 1 us after a disable forward-biases stage 4's well | `start` now disables for 1 us and re-enables (project row `well_forward_reenable`, whole run); the shortest run of the case: `blk_core` at tt, whose disable copy holds the output at 0 V for 1 us with the stages charged, run once on the committed core and once on a copy patched with the plan's selector (tests/cases/review_case1_plan_selector.patch, applied to the core of commit 433b93e) | The case held for the plan: the plan's selector gave 1.03 V after the re-enable (`blk_core`, tt), the repaired core 0.62 V in the same bench with ideal 1.5 ns plates. With the repair (n-well selectors from a and b, each gated by the other node) and the loop's slew-limited drivers, the re-enable row is met at all corners: worst 0.49 V at ff_hot (whole run). |
| 2. The overload hiccup leaves VOUT unclamped | the logic bench's hiccup case | The hiccup is not built (third milestone). The rule is in rtl/pump5v_ctrl.sv's description (DIS = NOT en_sync OR hiccup, from the register that forces HOLD) and on the pending list (`ready`). The case holds for the plan as written (DIS = NOT en_sync). |
