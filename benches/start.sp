* start: pump5v from a discharged output (rows start_time, start_peak, well_forward_start).
* The supply ramps with EN low and the 50 uA load already on: DIS must hold the output at ground
* (printed as vout_before_en; docs/design.md, "The pump core", the off state); EN rises at 0.3 us.
* The re-enable case has its own short bench (benches/reenable.sp).
* Figures from benches/loopmeas.py (signoff post): t_reach_us, vout_peak, well_fwd_max,
* vout_before_en, well_fwd_dis (before EN, printed only).
.include $ROOT/benches/loop_dut.inc
.include $ROOT/benches/loop_sources.inc
* Supply: ramps from 0 in 50 ns (decks run with uic: the pump's floating nodes have no DC solution).
Vdd vdd 0 pwl(0 0 50n {vdd})
Ven ens 0 pwl(0 0 300n 0 300.1n {vdd})
Ren ens en 1k
Iload vout 0 {iload}
.include $ROOT/benches/loop_save.inc
* run length by the corner's supply: about 0.6 us past the climb to 4.85 V, which took 3.82 us at
* ss_cold, 1.40 us at tt and 0.84 us at ff_hot from EN, the peak coming 0.07 to 0.43 us after it
* (the whole CI run of commit 4ba93be), so the first releases and the peak fall inside. A start
* that has not reached 4.85 V by the end prints no t_reach_us, and its row fails.
.param tstop = {vdd < 1.71 ? 4.7u : (vdd > 1.89 ? 1.7u : 2.3u)}
.tran 50p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
