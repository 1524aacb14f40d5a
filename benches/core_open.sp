* core_open: the drawn core's open-loop output at {iload} (row core_open). The extracted core
* (signoff simulates the layout's netlist of the [[cell]] pump5v_core) is driven by the schematic
* clock drivers with HOLD and DIS low through 1 kOhm, so the pump runs every period, and loaded as
* in the loop: the divider, the comparator's input and clock, 50 pF and the sink.
* benches/open.sp is its schematic twin. The stage nodes are preset near their open-loop levels at
* ss_cold, 50 uA (7.16 V on the schematic, about 1.39 V a stage above 1.62 V); the run lasts 5 us
* and benches/loopmeas.py prints vout (mean of the last 0.5 us) and vout_drift_mv_us (its change
* against the 0.5 us before, to show that the figure is settled).
* The blocks around the core are not drawn: their schematics, included here (the configuration
* signoff/pump5v_core.toml lists the core alone, so the row judges the core's layout).
.include $ROOT/cells/pump5v_clkdrv.spice
.include $ROOT/cells/pump5v_div.spice
.include $ROOT/cells/pump5v_cmp.spice
.include $ROOT/cells/pump5v_amp.spice
* KLU: the same figures as the default solver with about 16 % less CPU time
.option klu
Vdd vdd 0 pwl(0 0 50n {vdd})
Vck1 ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Vck2 ck2s 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Rck2 ck2s ck2 1k
Rhold hold 0 1k
Rdis dis 0 1k
* the plates' supply at full swing, as the logic sets it while the pump runs every period
Rfull vdd full 1k
Xamp full vref vddp vdd 0 pump5v_amp
Xdrv ck1 ck2 hold p1 p2 ckc ckw vddp vdd 0 pump5v_clkdrv
Xcore vdd vout p1 p2 dis 0 pump5v_core
Xdiv vout vfb 0 pump5v_div
Rvref vrefs vref 10k
Vref vrefs 0 {vref}
Xcmp ckc vfb vref skip vdd 0 pump5v_cmp
Cload vout 0 50p
Iload vout 0 {iload}
* presets: each pumped node and p-well at its stage input, each n-well at its stage output
.ic v(vout)=7.1 v(xcore.v1)=3.0 v(xcore.v2)=4.4 v(xcore.v3)=5.75
+ v(xcore.xs1_a)=1.62 v(xcore.xs1_b)=1.62 v(xcore.xs1_w)=3.0 v(xcore.xs1_pw)=1.62
+ v(xcore.xs2_a)=3.0 v(xcore.xs2_b)=3.0 v(xcore.xs2_w)=4.4 v(xcore.xs2_pw)=3.0
+ v(xcore.xs3_a)=4.4 v(xcore.xs3_b)=4.4 v(xcore.xs3_w)=5.75 v(xcore.xs3_pw)=4.4
+ v(xcore.xs4_a)=5.75 v(xcore.xs4_b)=5.75 v(xcore.xs4_w)=7.1 v(xcore.xs4_pw)=5.75
.save v(vout) v(vdd) i(vdd)
.tran 50p 5u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
