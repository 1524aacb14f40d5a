# Design failures met on the way

Each entry: what failed, its cause, its fix. Newest at the bottom of each block's list.

## Logic (pump5v_ctrl) and its synthesis
- Yosys's `check -assert` reported HOLD and DIS undriven. Cause: the kit cells were read as
  blackboxes without port directions. Fix: `read_liberty -lib` of the tt Liberty before the RTL
  (rtl/synth.tcl).
- A `.ys` script cannot read PDK_ROOT. Fix: the synthesis script is Tcl (rtl/synth.tcl).
- The ss_cold run of benches/blk_ctrl.sp saw HOLD move during the supply ramp. Cause: the flops
  power up in either state; EN low for two CK1 periods is the reset, by design. Fix: the bench
  judges HOLD and DIS only after that reset (architecture.md, "The logic").

## Clock drivers (pump5v_clkdrv)
- First plate drivers too slow: 2.44 ns rise and 1.87 ns fall at tt against the 1 to 2 ns the
  well rule needs (design-review R3). Cause: last inverter N 20 / P 50 um for about 10.9 pF a
  phase. Fix: N 28 / P 90 um, P/N 3.2 for equal edges (1.26 to 1.80 ns over the three corners,
  benches/blk_clkdrv.sp).
- A runt check with a fixed P2 width tripped at ss_cold. Cause: the rising-edge skew of the long-L
  pull-up makes ss_cold's pulses narrower; the check, not the circuit, was wrong. Fix: compare with
  a normal P2 pulse of the same run.
- ngspice parsed `<` and `|` in a `let` as redirection. Fix: `lt` and `or`.
