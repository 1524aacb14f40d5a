* reg: pump5v regulating at {iload} (rows regulate_tt, regulate, vout_mismatch, supply_current,
* ripple, ripple_tt, well_forward_reg, reg_cycles, hold_window_reg). Stage nodes and VOUT are
* preset at their measured working levels (benches/loop_ic.inc), VOUT just under the trip point, EN
* is high from the start, and the loop is judged from its first release on.
* Figures come from benches/loopmeas.py (signoff post): cycles, and over whole limit cycles only
* (at least two) vout_mean, ripple_pp, idd_ma; well_fwd_max, and the timing margins
* hold_margin_ns and nonoverlap_ns.
.include $ROOT/benches/loop_dut.inc
.include $ROOT/benches/loop_sources.inc
* Supply: at its full value from t = 0 (decks run with uic: the pump's floating nodes have no DC
* solution, and the logic's nodes start at 0 V and settle within the first clock edge). A supply
* ramping from 0 undoes the presets of benches/loop_ic.inc: for the 50 ns of a ramp the plates
* stay low and VOUT flowed back into the last stage (4.94 to 4.58 V at ff_hot, 0 uA), so the loop
* started with a recovery and an overshoot instead of its limit cycle.
Vdd vdd 0 {vdd}
* enable through 1 kOhm, high from t = 0 (the synchroniser passes it after two CK1 edges)
Ven ens 0 {vdd}
Ren ens en 1k
* photodiode bias load
Iload vout 0 {iload}
.include $ROOT/benches/loop_ic.inc
.include $ROOT/benches/loop_save.inc
* run length: three releases (two whole cycles) at every corner and mismatch sample, and no longer.
* At 0 uA only the divider (5 to 7.4 uA) discharges 50 pF: a cycle lasts about 0.45 us at ss_cold,
* 1.1 us at tt, 2.1 us at ff_hot, and the first release comes 0.4 to 1.0 us in (benches/loop_ic.inc;
* a 3-sigma offset sample moves it about 0.45 us later): releases at 0.43, 0.85, 1.31 us (ss_cold),
* 0.51, 1.59, 2.71 us (tt), 0.61, 2.65, 4.71 us (ff_hot) at 0 uA on the schematic core without
* mismatch. The extracted core's cycles are a little longer (two whole cycles spanned 2.34 us at tt
* and 4.3 us at ff_hot, `signoff sim signoff/pump5v.toml reg --samples 0`, 2026-12-25), so 2.5, 4.5
* and 6.0 us by the corner's supply. At 50 uA a cycle is about 0.1 to 0.2 us: 1.5 us. Run time on
* one core: about 330 s for 5.5 us of the extracted core at ff_hot, 55 to 90 s for 1.5 us.
* tlong > 0 sets a longer run (benches/reg_sweep.sp, for the datasheet's light-load curves)
.param tlong = 0
.param tstop = {tlong > 0 ? tlong : (iload < 1u ? (vdd < 1.71 ? 2.5u : (vdd > 1.89 ? 6.0u : 4.5u)) : 1.5u)}
.tran 50p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
