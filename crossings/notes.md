The blocks in this run are those of the commit above: the first cut's drivers (no CKW window
clock), logic (SKIP straight to HOLD), divider (k = 6/25) and comparator, and the schematic core
with estimated wire loads. The blocks changed in parallel work (a new divider ratio, CKW in the
drivers and the logic, the drawn core) were not in this run; the crossings are to be run again on
the merged blocks. The targets are in crossings/targets.toml, each with its reason. The CI corners
(ci_*) are run too, so that a figure off there as well reads as the block bench's, not the
crossing's.

Reading of what is off (written beside the generated tables; the figures are the tables'):
- Plate edges (`blk_clkdrv`): 2.0 to 3.4 ns against 1 to 2 ns, off at ci_tt (2.03 ns) and
  ci_ss_cold (2.48 ns) as well: this bench's plate load (top plates on a stiff node) is heavier
  than the loop's, where the same drivers gave 0.98 to 1.77 ns (`reg`, the first cut's whole run).
  Beyond the CI corners: rising edges 2.95 ns at sf, 1.62 V, -40 C (slow PMOS) and 3.37 ns at ss
  with high res and cap (the slew resistors high), 0.47 and 0.89 ns past ci_ss_cold. The loop was
  not run at these corners.
- CKC's delay (`blk_clkdrv`, printed only) spans 1.85 ns (ff, 1.98 V, -40 C) to 4.76 ns (ss,
  1.62 V, 85 C), against 3.83 ns at ci_ss_cold: the slowest corner of the inverter chains is ss
  at 1.62 V and 85 C, not ss_cold. A CKW chain matched to CKC (7.0 ns at ss_cold) scales to about
  8.7 ns there (hand estimate, by the CKC ratio), which would leave HOLD under 1 ns before CK1
  falls at 9.5 ns: the HOLD window's 2 ns is at risk at this crossing; to be run with CKW.
- Current ceiling (`blk_core` iceil_ua): 100.3 uA at sf, 1.62 V, -40 C, 6.6 uA under ci_ss_cold's
  106.9 uA (the pfet's threshold binds the strength line) and 19.7 uA under the 120 uA target;
  still above the 55 uA of load and divider. The start bench was not run at this corner.
- Well bias (`blk_core` well_fwd_max, ideal 1.5 ns plates through 20 Ohm): off at ci_tt (0.61 V)
  and ci_ff_hot (0.75 V) as well; the largest is 0.885 V at ff, 1.98 V, -40 C, from the bench's
  re-enable copy. So the loop's `reenable` bench was run at the two fast, high-supply crossings
  (outside `make crossings`: `signoff sim` with a scratch configuration that includes
  crossings/crossings.toml and adds the `reenable` bench of signoff/pump5v.toml, `--corner C
  --samples 0 --at iload=5e-5`, 2026-12-25 10:27 UTC, the same commit): well_fwd_max after the
  re-enable 0.573 V at ff, 1.98 V, -40 C and 0.545 V at ff, 1.98 V, 85 C with low res and cap,
  each 51 ns after EN rose; the row well_forward_reenable (0.5 V, met at the CI corners with 0.499
  and 0.496 V) is missed there by 73 and 45 mV. The other loop benches were not run at the
  crossings.
- `blk_ctrl` ctrl_failures 1 or 2 at most corners, ci_* included: its after-disable window opens
  at 262 ns (P2) and 264 ns (P1), while the slow plate edges of the last P2 pulse (ending at
  259.5 ns) and of P1 rising at 260 ns are still moving (p2_max_after_disable_v 0.04 to 0.93 V,
  p1_post down to 1.20 V at ss with high res and cap). A window of the bench set for the earlier
  drivers' faster edges, not a fault of the logic: HOLD and DIS move 0.18 to 0.46 ns after the
  CK1 rise at every corner.
- Met at every corner: the comparator's decision at 2 mV (0.39 to 1.02 ns against 2.7 ns), the
  divider's ratio (6/25 within 0.2 %) and current (at least 5.2 uA), the discharge (103 to 214 ns),
  the non-overlap at 50 % (0.28 to 0.87 ns), no runt pulse, the open-loop output with ideal plates
  (at least 6.80 V).
