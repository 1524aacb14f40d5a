* reg_sweep: reg (benches/reg.sp) run longer, for the datasheet's curves of the mean and the ripple
* against load (docs/plots.py, reg_load.png), outside CI; no row uses it. The same top, stimulus,
* presets, saved nodes and measurement (benches/loopmeas.py reg) as reg; only the run length differs.
.include $ROOT/cells/pump5v.spice
.include $ROOT/benches/loop_sources_on.inc
* enable through 1 kOhm, high from t = 0 (the synchroniser passes it after two CK1 edges)
Ven ens 0 {vdd}
Ren ens en 1k
* photodiode bias load
Iload vout 0 {iload}
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
* run length: 3.5 us at every load, for the datasheet's curves at light loads, where reg's 1.5 us
* holds fewer than two whole cycles (ff_hot, 10 uA: one)
.param tstop = 3.5u
.tran 50p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
