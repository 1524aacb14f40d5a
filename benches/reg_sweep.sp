* reg_sweep: reg (benches/reg.sp) run for 3.5 us at every load, for the datasheet's curves of the
* mean and the ripple against load (docs/plots.py, reg_load.png), outside CI; no row uses it. The
* same loop, stimulus, presets, saved nodes and measurement (benches/loopmeas.py reg) as reg; only
* the run length differs: reg's 1.5 us holds fewer than two whole cycles at light loads (ff_hot,
* 10 uA: one).
.include $ROOT/benches/reg.sp
.param tlong = 3.5u
.end
