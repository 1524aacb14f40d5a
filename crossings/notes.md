The blocks in this run are the merged ones: drivers with the CKW window clock, the logic as two
cells (the regulation path pump5v_gate, with HOLD registered at CKW, and the overload supervisor
pump5v_sup, which has its own bench, blk_sup), the divider of k = 8/33, the comparator, and the
drawn pump core, extracted with capacitance (crossings/crossings.toml names its layout, as
signoff/pump5v.toml does). Every bench ran in one run, the one above. The loop bench `reenable`
holds the loop less the supervisor (benches/loop_dut.inc). The CI corners (ci_*) are run too, so
that a figure off there as well reads as the block bench's, not the crossing's.

Reading of what is off (written beside the generated tables; the figures are the tables'):
- HOLD window (`tie` hold_margin_ns): 0.86 ns at ss, 1.62 V, 85 C against 2 ns; 2.41 ns at
  ci_ss_cold, 2.96 ns and more elsewhere (0.80 and 2.34 ns with HOLD behind a gate, before it was
  registered). The slowest corner of the inverter chains is ss at 1.62 V
  and 85 C, not ss_cold: CKC comes 4.76 ns after CK1 there and CKW 3.41 ns after CKC, so HOLD moves
  about 8.6 ns into the 9.5 ns CK1-high half. Every HOLD edge still fell inside CK1-high
  (hold_edges_outside 0): no phase is cut, the margin is short. Listed in signoff/pending
  (crossings:hold_window); the mend is a CKW chain that spreads less than CKC's over the corners.
- Comparator decision at 1 mV against CKW - CKC - 0.5 ns (`tie` skip_1mv_slack_ns): -0.53 ns at
  sf, 1.62 V, -40 C, -0.23 ns at fs, 1.62 V, -40 C and -2.19 ns at ss with high res and cap, where
  the latch and buffers took 2.0, 1.6 and 3.9 ns after the StrongARM's decision (latch_ns). A
  decision later than CKW waits a period (late_decisions 1 at two of these): a period of latency,
  never a cut phase. A design target, not a row; listed (crossings:decision_time).
- Re-enable well bias (`reenable` well_fwd_max): 0.509 V at ff, 1.98 V, 85 C with low res and cap
  against 0.5 V, 51 ns after EN rose; 0.31 to 0.44 V everywhere else. Listed
  (crossings:reenable_well).
- Current ceiling (`blk_core` iceil_ua): 106.5 uA at sf, 1.62 V, -40 C, under the 120 uA target
  (113.4 uA at ci_ss_cold), still above the 55 uA of load and divider; the start bench was not run
  at this corner.
- Well bias in `blk_core` (ideal 1.5 ns plates through 20 Ohm): off at ci_tt (0.67 V) and
  ci_ff_hot (0.75 V) as well, the largest 0.86 V at ff, 1.98 V, -40 C, from the bench's re-enable
  copy: the bench's ideal plates, not the loop's slew-limited ones (the loop's `reenable` gives
  0.38 V at that crossing).
- Plate edges (`blk_clkdrv`): 2.0 to 3.4 ns against 1 to 2 ns, off at ci_tt and ci_ss_cold as
  well: this bench's plate load (top plates on a stiff node) is heavier than the loop's, where the
  same drivers give 1.0 to 1.8 ns (`reg`). The loop was not run at these corners.
- Met at every corner: the logic's regulation path (`blk_ctrl` ctrl_failures 0; HOLD moves 3.3 to
  8.6 ns after the CK1 rise at CKW, the late one at ss, 1.62 V, 85 C, where the `blk_ctrl` targets
  of 7.5 ns are off as `tie`'s margin is), the supervisor (`blk_sup`: the hiccup at the 64th period
  without a SKIP, READY rising at the first SKIP and falling 0.04 to 0.15 ns after the hiccup's
  start, every corner), the comparator's decision at 2 mV in `blk_cmp` (0.38 to 1.01 ns against
  2.7 ns), the divider's ratio (8/33 within 0.2 %) and current, the discharge, the non-overlap at
  50 %, no runt pulse, the open-loop output with ideal plates.
