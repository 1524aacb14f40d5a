* mode: pump5v regulating at 50 uA while AMP is toggled, 1 to 0 at 0.9 us and back to 1 at 1.6 us
* (project rows mode_change_low, mode_change_high and mode_change_peak). Preset at the working
* levels of benches/loop_ic.inc, supply on from t = 0 as in benches/reg.sp.
.include $ROOT/benches/loop_dut.inc
.include $ROOT/benches/loop_sources.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
.param iload = 50u
Iload vout 0 {iload}
* AMP low from 0.9 to 1.6 us (the pin source of benches/loop_sources.inc): each span holds at least
* two whole limit cycles at ss_cold, where the floor alone hardly climbs and a cycle lasts up to 0.3 us
.param amp = 1
.param t_amp_off = 0.9u
.param t_amp_on = 1.6u
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
.tran 50p 2.3u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
