* step: pump5v regulating at 5 uA, stepped to 50 uA with a 1 ns edge at 0.7 us (rows step_min,
* step_back, well_forward_step). Preset at the measured working levels (benches/loop_ic.inc); 1.9 us in
* all, 1.2 us after the step (the row's 1 us and the output seen staying in the window). Figures
* from benches/loopmeas.py (signoff post): vout_min, t_back_us, well_fwd_max.
.include $ROOT/benches/loop_dut.inc
.include $ROOT/benches/loop_sources.inc
* Supply: at its full value from t = 0 (decks run with uic: the pump's floating nodes have no DC
* solution, and the logic's nodes start at 0 V and settle within the first clock edge). A supply
* ramping from 0 undoes the presets of benches/loop_ic.inc: for the 50 ns of a ramp the plates
* stay low and VOUT flowed back into the last stage (4.94 to 4.58 V at ff_hot, 0 uA), so the loop
* started with a recovery and an overshoot instead of its limit cycle.
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
* the load step of the specification: 5 uA, then 50 uA from 0.7 us with a 1 ns edge
Iload vout 0 pwl(0 5u 0.7u 5u 0.701u 50u)
* the load the presets of benches/loop_ic.inc are taken at
.param iload = 5u
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
.tran 50p 1.9u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
