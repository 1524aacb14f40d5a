* step: pump5v regulating at 5 uA, stepped to 50 uA with a 1 ns edge at 1.0 us (rows step_min,
* step_back, well_forward_step). Preset at the measured working levels (benches/loop_ic.inc); 2.5 us in
* all. Figures from benches/loopmeas.py (signoff post): vout_min, t_back_us, well_fwd_max.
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
* the load step of the specification: 5 uA, then 50 uA from 1.0 us with a 1 ns edge
Iload vout 0 pwl(0 5u 1u 5u 1.001u 50u)
* the load the presets of benches/loop_ic.inc are taken at
.param iload = 5u
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
.tran 50p 2.5u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
