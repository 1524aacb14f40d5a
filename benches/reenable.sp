* reenable: pump5v disabled for 1 us while regulating at {iload}, then enabled again (project row
* well_forward_reenable). The stage nodes and VOUT start at the regulating levels (.ic, the same
* presets and the supply on from t = 0 as benches/reg.sp); EN is high from t = 0, falls at 0.3 us and rises again at
* 1.3 us. While EN is low, DIS discharges VOUT to ground against the sink and the frozen stages keep
* their charge, so after the re-enable stage 4's input sits about 4 V above its output: the case
* where a well that follows the wrong node forward-biases (docs/design.md, "The pump core").
* The run stops 0.3 us after the re-enable. In 1 us tails (this deck with .tran 50p 2.3u, 50 uA,
* tt, ss_cold and ff_hot, 2026-12-25) the worst well bias after the re-enable came 51 ns after EN
* rose, in the first periods after DIS fell, and in each later 0.1 us it stayed under 0.30 V until
* the output reached its window (ff_hot: 0.45 V at the first release, 0.93 us after the re-enable,
* which the reg bench covers). Figures from benches/loopmeas.py (signoff post): well_fwd_max (after
* the re-enable only), well_fwd_t_us (when, after the re-enable), vout_dis_end (VOUT at the
* re-enable), well_fwd_dis (while disabled, printed only).
.include $ROOT/benches/loop_dut.inc
.include $ROOT/benches/loop_sources.inc
* Supply: at its full value from t = 0 (decks run with uic: the pump's floating nodes have no DC
* solution, and the logic's nodes start at 0 V and settle within the first clock edge). A supply
* ramping from 0 undoes the presets of benches/loop_ic.inc: for the 50 ns of a ramp the plates
* stay low and VOUT flowed back into the last stage (4.94 to 4.58 V at ff_hot, 0 uA), so the loop
* started with a recovery and an overshoot instead of its limit cycle.
Vdd vdd 0 {vdd}
Ven ens 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 1.3u 0 1.3001u {vdd})
Ren ens en 1k
Iload vout 0 {iload}
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
.tran 50p 1.6u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
