* comp: comparator offset with its real neighbours (one mismatch sample per run)
* pump5v_cmp with VREF = {vref} through 10 kOhm (ideal source, then 10k), VFB from the real divider
* (pump5v_div) whose VOUT ramps slowly through the threshold, 4.9 -> 5.1 V in 1.5 us and back down
* in 1.5 us (0.64 mV of VFB a period), CKC at 50 MHz through a kit inverter pair (the clock driver's
* last stages: CK1-like source through 1 kOhm, inv_1, inv_2), 100 ps source edges.
* Prints:
*   offset_mv    where the comparator trips, as the loop sees it: the average of VFB over the
*                period before the deciding CKC rise, minus {vref} (the ideal reference), mean of the
*                up and the down crossing (cancels the ramp's step). No gate draws DC current, so a
*                period's average of VFB is k*VOUT untouched by kickback, and the divider's ratio
*                mismatch stays out; what the kicks leave at the decision instant on VFB and on the
*                VREF pin (10 kOhm, 2 pF) counts, as does the pair's mismatch
*   offset_pin_mv  VFB - VREF pin at the deciding CKC rise, the comparator's own offset
*   hyst_mv      half the difference of the up and down trip points of offset_mv (ramp step +
*                decision-dependent kickback)
*   vref_dip_mv  worst drop of the VREF pin below {vref} after settling (at the decisions)
*   t_dec_ns     CKC rise (50 %) to SKIP settled (90 % rising / 10 % falling) at the two flips,
*                the worst; the input there is below one ramp step (< 0.64 mV), the slowest case
Vdd   vdd 0 pwl(0 0 200n {vdd})
* CK1-like clock, 50 MHz, 9.4 ns high, inverted at the source so that CKC (two inversions) is CK1's
Vck   cks 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Rck   cks ck 1k
Xi1   ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_1
Xi2   ckb 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_2
* wire-load estimate, from the kit's layer capacitances: ~50 um of met1 on CKC, goes when drawn
Cckw  ckc 0 5f
Vref  vrefs 0 pwl(0 0 200n {vref})
Rref  vrefs vref 10k
Vout  vout 0 pwl(0 0 200n 4.9 400n 4.9 1.9u 5.1 3.4u 4.9)
Xdiv  vout vfb 0 pump5v_div
Xcmp  ckc vfb vref skip vdd 0 pump5v_cmp
* the logic's input on SKIP: one kit gate input plus wire
* (wire-load estimate, from the kit's layer capacitances: ~20 um of met1, goes when drawn)
Xld   skip 0 0 vdd vdd skipb sky130_fd_sc_hd__inv_1
Cskw  skip 0 3f
.save v(vdd) v(ckc) v(vfb) v(vref) v(vrefs) v(skip)
.tran 20p 3.4u uic
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let v9 = 0.9*v(vdd)[length(v(vdd))-1]
let v1 = 0.1*v(vdd)[length(v(vdd))-1]
let vr = v(vrefs)[length(v(vrefs))-1]
* phase of CKC: first rise after 400 ns
meas tran tck when v(ckc)=$&vh rise=1 td=400n
* up crossing: first SKIP rise after 500 ns, and the CKC rise that decided it
meas tran tup when v(skip)=$&vh rise=1 td=500n
let kup = floor((tup - tck)/20n + 1e-3)
let tdu = tck + kup*20n
meas tran vfbu find v(vfb) at=$&tdu
let tau = tdu - 20n
meas tran vfau avg v(vfb) from=$&tau to=$&tdu
meas tran vrpu find v(vref) at=$&tdu
meas tran tsu when v(skip)=$&v9 rise=1 td=$&tdu
* down crossing: first SKIP fall after the top of the ramp (1.9 us)
meas tran tdn when v(skip)=$&vh fall=1 td=1.9u
let kdn = floor((tdn - tck)/20n + 1e-3)
let tdd = tck + kdn*20n
meas tran vfbd find v(vfb) at=$&tdd
let tad = tdd - 20n
meas tran vfad avg v(vfb) from=$&tad to=$&tdd
meas tran vrpd find v(vref) at=$&tdd
meas tran tsd when v(skip)=$&v1 fall=1 td=$&tdd
meas tran vrmin min v(vref) from=400n to=3.4u
let off = ((vfau + vfad)/2 - vr)*1000
let offp = ((vfbu - vrpu + vfbd - vrpd)/2)*1000
let hyst = (vfau - vfad)/2*1000
let dip = (vr - vrmin)*1000
let tdecu = (tsu - tdu)*1e9
let tdecd = (tsd - tdd)*1e9
let tdec = tdecu
if tdecd > tdecu
  let tdec = tdecd
end
echo "offset_mv = $&off"
echo "offset_pin_mv = $&offp"
echo "hyst_mv = $&hyst"
echo "vref_dip_mv = $&dip"
echo "t_dec_ns = $&tdec"
.endc
.end
