* powerup: READY of the whole top cell while the supply ramps up with EN low
* Every block runs as transistors, the supervisor too. The supply ramps from 0 in 50 ns with EN
* held low and AMP high (benches/loop_sources.inc), and the clocks run from t = 0. READY must stay
* low from the first instant, before the CK1 edges of the logic's reset clear the supervisor. The
* run ends 160 ns after the ramp, eight CK1 edges after the supply is up; the figures are read
* to 200 ns, short of the run's last point.
.include $ROOT/cells/pump5v.spice
.include $ROOT/benches/loop_sources.inc

Vdd vdd 0 pwl(0 0 50n {vdd})
Ven ens 0 0
Ren ens en 1k
Xtop vout vref ck1 ck2 en amp vdd 0 ready pump5v
* READY load: 5 fF to ground
Cready ready 0 5f

.save v(vdd) v(ready) v(vout) v(en)
.tran 50p 210n uic
.control
run
meas tran supply find v(vdd) at=200n
meas tran ready_max max v(ready) from=0 to=200n
let ready_max_pct = 100*ready_max/supply
echo "ready_max_pct = $&ready_max_pct"
quit
.endc
.end
