* The body of the comparator's offset benches: benches/comp.sp (the comparator with the
* over-voltage stop beside it, as in the top cell) and benches/comp_cell.sp (the comparator cell
* alone with its divider). centre is where the ramp is centred about VREF at VFB; comp.sp moves it.
* Each deck holds the divider's and the comparator's instance lines itself (Xdiv vout vfb, Xcmp
* ckc vfb vref skip), so that the sign-off runs the drawn cells in it.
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
*   vref_dip_mv  worst drop of the VREF pin below {vref} over the ramp (at the decisions)
*   t_dec_ns     CKC rise (50 %) to SKIP settled (90 % rising / 10 % falling) at the two flips,
*                the worst; the input there is below one ramp step (< 1.2 mV), the slowest case
* A trip point within two periods of either end of the ramp is outside what the ramp can
* measure: the run then prints no figure and fails.
.option klu

* RAMP
* the divider's ratio, cells/pump5v_div.spice (19 top units VOUT..T1..VFB, 6 bottom VFB..B5..VSS)
.param kdiv = {6/25}
.param centre = 0
.param span = 14m
.param dstep = 1.2m
.param tbeg = 100n
.param tramp = {2*span/dstep*20n}
.param vlo = {(vref + centre - span)/kdiv}
.param vhi = {(vref + centre + span)/kdiv}
.param ttop = {tbeg + tramp}
.param tend = {tbeg + 2*tramp}
.csparam tbeg = {tbeg}
.csparam ttop = {ttop}
.csparam tend = {tend}

Vdd   vdd 0 {vdd}
* CK1-like clock, 50 MHz, 9.4 ns high, inverted at the source so that CKC (two inversions) is CK1's
Vck   cks 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Rck   cks ck 1k
Xi1   ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_1
Xi2   ckb 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_2
* wire-load estimate, from the kit's layer capacitances: ~50 um of met1 on CKC
Cckw  ckc 0 5f
Vref  vrefs 0 {vref}
Rref  vrefs vref 10k
Vout  vout 0 pwl(0 {vlo} {tbeg} {vlo} {ttop} {vhi} {tend} {vlo})
* the divider's own netlist, where the configuration does not list the cell
.include $ROOT/cells/pump5v_div.spice
* the logic's input on SKIP: one kit gate input plus wire
* (wire-load estimate, from the kit's layer capacitances: ~20 um of met1)
Xld   skip 0 0 vdd vdd skipb sky130_fd_sc_hd__inv_1
Cskw  skip 0 3f
* Every node starts where it stands in the precharge, so the ramp can start after a few periods:
* the reference and the divider at their DC levels (from 0 V the speed-up pair holds the tap at
* the capacitive ratio, tens of mV off, for about 0.3 us), VFB 3 mV low because the decisions'
* kicks lift its period average by about that much until the string has settled, the comparator
* precharged with SKIP low, CKC low.
.ic v(vdd)={vdd} v(vref)={vref} v(vout)={vlo} v(vfb)={vlo*kdiv - 3m} v(ckb)={vdd}
.ic v(xcmp.xp)={vdd} v(xcmp.xm)={vdd} v(xcmp.om)={vdd} v(xcmp.op)={vdd} v(xcmp.sn)={vdd}
+ v(xcmp.rn)={vdd} v(xcmp.qb)={vdd} v(xcmp.sb)={vdd}
.ic v(xdiv.t1)={vlo*(6 + 1)/25} v(xdiv.t2)={vlo*(6 + 2)/25} v(xdiv.t3)={vlo*(6 + 3)/25}
+ v(xdiv.t4)={vlo*(6 + 4)/25} v(xdiv.t5)={vlo*(6 + 5)/25} v(xdiv.t6)={vlo*(6 + 6)/25}
+ v(xdiv.t7)={vlo*(6 + 7)/25} v(xdiv.t8)={vlo*(6 + 8)/25} v(xdiv.t9)={vlo*(6 + 9)/25}
+ v(xdiv.t10)={vlo*(6 + 10)/25} v(xdiv.t11)={vlo*(6 + 11)/25} v(xdiv.t12)={vlo*(6 + 12)/25}
+ v(xdiv.t13)={vlo*(6 + 13)/25} v(xdiv.t14)={vlo*(6 + 14)/25} v(xdiv.t15)={vlo*(6 + 15)/25}
+ v(xdiv.t16)={vlo*(6 + 16)/25} v(xdiv.t17)={vlo*(6 + 17)/25} v(xdiv.t18)={vlo*(6 + 18)/25}
+ v(xdiv.b1)={vlo*1/25} v(xdiv.b2)={vlo*2/25} v(xdiv.b3)={vlo*3/25} v(xdiv.b4)={vlo*4/25}
+ v(xdiv.b5)={vlo*5/25}
.save v(vdd) v(ckc) v(vfb) v(vref) v(vrefs) v(skip)
.tran 20p {tend} uic
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let v9 = 0.9*v(vdd)[length(v(vdd))-1]
let v1 = 0.1*v(vdd)[length(v(vdd))-1]
let vr = v(vrefs)[length(v(vrefs))-1]
let tlo = tbeg + 40n
let tmid = ttop
* phase of CKC: first rise after the ramp's start
meas tran tck when v(ckc)=$&vh rise=1 td=$&tbeg
* SKIP low at the ramp's start, high at its top
meas tran sk0 find v(skip) at=$&tlo
meas tran sk1 find v(skip) at=$&tmid
* up crossing: first SKIP rise after the ramp's start, and the CKC rise that decided it
meas tran tup when v(skip)=$&vh rise=1 td=$&tbeg
let kup = floor((tup - tck)/20n + 1e-3)
let tdu = tck + kup*20n
meas tran vfbu find v(vfb) at=$&tdu
let tau = tdu - 20n
meas tran vfau avg v(vfb) from=$&tau to=$&tdu
meas tran vrpu find v(vref) at=$&tdu
meas tran tsu when v(skip)=$&v9 rise=1 td=$&tdu
* down crossing: first SKIP fall after the top of the ramp
meas tran tdn when v(skip)=$&vh fall=1 td=$&tmid
let kdn = floor((tdn - tck)/20n + 1e-3)
let tdd = tck + kdn*20n
meas tran vfbd find v(vfb) at=$&tdd
let tad = tdd - 20n
meas tran vfad avg v(vfb) from=$&tad to=$&tdd
meas tran vrpd find v(vref) at=$&tdd
meas tran tsd when v(skip)=$&v1 fall=1 td=$&tdd
meas tran vrmin min v(vref) from=$&tbeg to=$&tend
let inside = (sk0 lt vh) and (sk1 gt vh) and (tup gt tbeg + 40n) and (tup lt ttop - 40n)
let inside = inside and (tdn gt ttop + 40n) and (tdn lt tend - 40n)
if inside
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
else
  echo "comp: the trip point lies outside the ramp, no figure"
end
.endc
