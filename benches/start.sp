* start: pump5v from a discharged output (rows start_time, start_peak, well_forward_start).
* The supply ramps with EN low and the 50 uA load already on (design-review R2: DIS must hold the
* output at ground, printed as vout_before_en); EN rises at 0.3 us; at 5.8 us EN falls for 1 us
* (DIS discharges VOUT while stage 3 keeps its charge) and rises again at 6.8 us: the re-enable
* case of the second review (issue 4, case 1), whose well bias is in well_fwd_max.
* Figures from benches/loopmeas.py (signoff post): t_reach_us, vout_peak, well_fwd_max,
* vout_before_en, vout_dis_end, t_reach2_us, well_fwd_dis.
.include $ROOT/cells/pump5v.spice
.include $ROOT/benches/loop_sources.inc
Ven ens 0 pwl(0 0 300n 0 300.1n {vdd} 5.8u {vdd} 5.8001u 0 6.8u 0 6.8001u {vdd})
Ren ens en 1k
Iload vout 0 {iload}
.include $ROOT/benches/loop_save.inc
.tran 50p 7.8u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
