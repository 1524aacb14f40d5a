* record_tr: the transistor record beside the model's (model/records.py, `make records-tr`): the
* loop of the loop benches (benches/loop_dut.inc: the top's blocks less the overload supervisor)
* regulating under 20 us of a random load 0-50 uA (benches/record_load.inc, generated from the
* seed that model/records.py uses for the model's run of the same record), from the regulating
* presets of benches/loop_ic.inc at the load's first level. Outside CI: about 15 min of one core.
* Prints (model/records.py tr-post) VOUT's mean, highest and lowest from 3 us on.
.include $ROOT/benches/loop_dut.inc
.include $ROOT/benches/loop_sources.inc
Vdd vdd 0 {vdd}
* enable through 1 kOhm, high from t = 0
Ven ens 0 {vdd}
Ren ens en 1k
.include $ROOT/benches/record_load.inc
.include $ROOT/benches/loop_ic.inc
.save v(vout) v(vdd) v(en) v(xdut.hold) v(xdut.dis)
.tran 50p 20u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
