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
* run length: three releases (two whole cycles) after 0.25 us at every corner and mismatch
* sample, and no longer. At 0 uA only the divider (5 to 7.4 uA) discharges 50 pF; at the floor
* (AMP = 1) a cycle lasts about 0.27 us at ss_cold, 0.5 us at tt and 0.65 us at ff_hot, and the
* releases came at 0.43, 0.69, 0.95 us (ss_cold), 0.51, 1.07, 1.57 us (tt) and 0.59, 1.45,
* 2.11 us (ff_hot) on the extracted core without mismatch (`signoff sim signoff/pump5v.toml reg
* --corner C --samples 0 --at iload=0 --at amp=1`, 2026-12-25). A 3-sigma offset sample moves
* them up to about 0.45 us later, so 1.6, 2.4 and 2.9 us by the corner's supply. At 50 uA a cycle
* is 0.05 to 0.25 us (ss_cold, where FULL takes over every 8 periods): 1.0 us.
* tlong > 0 sets a longer run (benches/reg_sweep.sp, for the datasheet's light-load curves)
.param tlong = 0
.param tstop = {tlong > 0 ? tlong : (iload < 1u ? (vdd < 1.71 ? 1.6u : (vdd > 1.89 ? 2.9u : 2.4u)) : 1.0u)}
.tran 50p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
