* Common stimulus of the loop benches (docs/design.md, "Benches"): the chip's clocks and reference,
* each through its source impedance, and the output's 50 pF. The supply, the enable and the load
* sink are each deck's own: start ramps the supply from 0; reg, step and reenable, which start
* from presets (benches/loop_ic.inc), have it on from t = 0.
* Two-phase 50 MHz clocks, 0 to {vdd}, 100 ps edges, 0.5 ns non-overlap between 50 % points:
* CK1 high 0 to 9.55 ns, CK2 high 10.05 to 19.55 ns (docs/design.md, "Timing in one period").
* KLU: the same figures as the default solver with about 16 % less CPU time
.option klu
Vck1 ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Vck2 ck2s 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Rck2 ck2s ck2 1k
* Reference 1.2 V through 10 kOhm (the comparator's own MIM decouples it)
Vref vrefs 0 {vref}
Rref vrefs vref 10k
* Output load capacitor of the specification (every row holds with 50 pF)
Cload vout 0 50p
* AMP pin through 1 kOhm: 1 regulates the plates' swing (the default mode), 0 is the full-swing
* bypass. benches/mode.sp sets t_amp_off and t_amp_on inside its run; elsewhere they lie past its end.
.param amp = 1
.param t_amp_off = 1
.param t_amp_on = 2
Vamp amps 0 pwl(0 {amp*vdd} {t_amp_off} {amp*vdd} {t_amp_off + 100p} 0 {t_amp_on} 0 {t_amp_on + 100p} {amp*vdd})
Ramp amps amp 1k
