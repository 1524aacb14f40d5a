* blk_sup: the synthesised overload supervisor pump5v_sup (kit cells as transistors), alone
* (rows supervisor_limit and supervisor_ready). Its inputs stand in for pump5v_gate's flops, each
* through 1 kOhm with 100 ps edges; HIC and READY are loaded by a kit-cell input and wire each.
* CK1 rises (50 %) at 20.05 ns + k*20 ns. The EN pin (it gates READY) rises at 35 ns, two CK1
* edges before RUN, as the synchroniser in pump5v_gate delays it. RUN is low through the supply
* ramp and the first three CK1 edges (the reset: two edges with RUN low clear every register),
* high from 75 ns. SKW (SKIP taken at CKW, about 5 ns into CK1-high) is low at the edges of 80,
* 100 and 120 ns, high at the 140.05 ns edge (the first SKIP: READY rises just after it), and low
* from 145 ns on: every edge from 160.05 ns is a period without a SKIP, and the 64th of them, at
* 1420.05 ns, starts the hiccup: HIC rises and READY falls just after it (docs/design.md, "The
* logic").
* Figures: hic_periods, the edges without a SKIP up to and including the one that started the
* hiccup (64); ready_rise_periods, the edge at which READY rose counted from the first SKIP's (0);
* ready_fall_lag_ns, READY's fall after HIC's rise (both move at the same CK1 edge). Edges are
* looked for after the reset (from 100 ns; READY's fall from 150 ns): the flops power up in any state.
* Not run here: the 512-period limit before the first SKIP and the 1024 periods of the hiccup
* (10 and 20 us of simulated time); the logic's bench runs them on the RTL.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vss vss 0 0
Vck1 ck1s 0 pulse(0 {vdd} 19.95n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Ven ens 0 pwl(0 0 34.95n 0 35.05n {vdd})
Ren ens en 1k
Vrun runs 0 pwl(0 0 74.95n 0 75.05n {vdd})
Rrun runs run 1k
Vskw skws 0 pwl(0 0 124.95n 0 125.05n {vdd} 144.95n {vdd} 145.05n 0)
Rskw skws skw 1k
* OVQ (OVR taken at CK1) held low: the figures are the no-SKIP count's and READY's at a SKIP
Vovq ovqs 0 0
Rovq ovqs ovq 1k
Xsup ck1 en run skw ovq hic ready vdd vss pump5v_sup
Chic hic vss 5f
Cready ready vss 5f
.save v(vdd) v(ck1) v(run) v(skw) v(hic) v(ready)
* a maximum time step of 0.5 ns: the figures are counts of clock edges and the order of two edges
* (the loop benches' 50 ps is for their analog figures)
.tran 0.5n 1.5u uic
.control
run
meas tran vd find v(vdd) at=50n
let v50 = 0.5*vd
meas tran t_hic when v(hic)=$&v50 rise=1 td=100n
meas tran t_rdy_up when v(ready)=$&v50 rise=1 td=100n
meas tran t_rdy_dn when v(ready)=$&v50 fall=1 td=150n
let hic_p = floor((t_hic - 160.05e-9)/20e-9 + 0.5) + 1
let rdy_p = floor((t_rdy_up - 140.05e-9)/20e-9 + 0.5)
let lag = abs(t_rdy_dn - t_hic)*1e9
echo "hic_periods = $&hic_p"
echo "ready_rise_periods = $&rdy_p"
echo "ready_fall_lag_ns = $&lag"
quit
.endc
.end
