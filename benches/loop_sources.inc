* Common stimulus of the loop benches (docs/design.md, "Benches"): the chip's clocks, reference
* and supply, each through its source impedance, and the output's 50 pF. The enable and the load
* sink are each deck's own. Included by benches/start.sp; benches/reg.sp and step.sp, which start
* from presets, include loop_sources_on.inc, the same with the supply on from t = 0.
*
* Supply: ramps from 0 in 50 ns (decks run with uic: the pump's floating nodes have no DC solution).
Vdd vdd 0 pwl(0 0 50n {vdd})
* Two-phase 50 MHz clocks, 0 to {vdd}, 100 ps edges, 0.5 ns non-overlap between 50 % points:
* CK1 high 0 to 9.55 ns, CK2 high 10.05 to 19.55 ns (docs/design.md, "Timing in one period").
Vck1 ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Vck2 ck2s 0 pulse(0 {vdd} 10n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Rck2 ck2s ck2 1k
* Reference 1.2 V through 10 kOhm (the comparator's own MIM decouples it)
Vref vrefs 0 {vref}
Rref vrefs vref 10k
* Output load capacitor of the specification (every row holds with 50 pF)
Cload vout 0 50p
* The IP
Xdut vout vref ck1 ck2 en vdd 0 ready pump5v
* READY's load: one logic input of the chip (about 5 fF with its wire)
Cready ready 0 5f
