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
* run length: three releases (two whole cycles) after VDDP has settled at every corner and
* mismatch sample, and a little more. At 0 uA only the divider and the over-voltage stop's string
* (about 7 uA together) discharge 50 pF: from the preset the first release comes at 0.37 to
* 0.69 us, after VDDP has settled, and a cycle at the floor lasts about 0.2 us at ss_cold,
* 0.44 us at tt and 0.66 us at ff_hot. In the whole CI run of commit 4ba93be the third release
* came at 0.71 to 0.87 us (ss_cold), 1.23 to 1.37 us (tt) and 1.69 to 1.87 us (ff_hot) over the
* nominal run and the samples that reached it; the others, whose first release came last, need
* about 0.89, 1.43 and 2.0 us, so 1.0, 1.55 and 2.15 us by the corner's supply. At 50 uA the third
* release came by 0.77, 0.51 and 0.59 us: 0.9, 0.65 and 0.72 us.
* tlong > 0 sets a longer run (benches/reg_sweep.sp, for the datasheet's light-load curves)
.param tlong = 0
.param tstop = {tlong > 0 ? tlong : (iload < 1u ? (vdd < 1.71 ? 1.0u : (vdd > 1.89 ? 2.15u : 1.55u)) : (vdd < 1.71 ? 0.9u : (vdd > 1.89 ? 0.72u : 0.65u)))}
.tran 50p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
