* reg: pump5v regulating at {iload} (rows regulate_tt, regulate, vout_mismatch, supply_current,
* ripple, ripple_tt, well_forward_reg). Stage nodes and VOUT are preset near their working levels
* (.ic, design-review R6), EN is high from the start, and the loop is judged over 1 to 3 us.
* Figures come from benches/loopmeas.py (signoff post): vout_mean over whole limit cycles,
* ripple_pp, idd_ma, well_fwd_max, and the timing margins hold_margin_ns and nonoverlap_ns.
.include $ROOT/cells/pump5v.spice
.include $ROOT/benches/loop_sources.inc
* enable through 1 kOhm, high from the start (the synchroniser passes it after two CK1 edges)
Ven ens 0 pwl(0 0 50n {vdd})
Ren ens en 1k
* photodiode bias load
Iload vout 0 {iload}
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
.tran 50p 3u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
