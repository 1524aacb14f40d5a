* ovp_trip: trip point of the over-voltage stop pump5v_ovp, VOUT ramped up through it
* Prints:
*   ovp_trip      VOUT averaged over the 20 ns before the CKO rise that first sets OVR, the period
*                 in which OVR first goes high. VOUT is an ideal source, so this is VOUT at the
*                 decision less half a ramp step
*   ovr_delay_ns  CK1 rise (50 %) to OVR settled (90 % rising, 10 % falling), the worst over every
*                 OVR edge of the run; the first rise, a decision near a tie, is the slow one
*   vref_kick_mv  the VREF pin's largest deviation from {vref} at CK1 + 3 ns, when the main
*                 comparator decides, over every period of the ramp; the OVP's kick alone, the
*                 main comparator sitting idle on VREF
*   offset_pin_mv  VOV - VREF pin at the deciding CKO rise
*   cko_delay_ns  CK1 rise to CKO rise (50 %), and cko_width_ns CKO's high time, in that period
*   ovr_toggles   OVR falls after its first rise (decisions near the tie going both ways)
*   istring_ua    the string's current scaled to VOUT = 6 V, the mean over the two periods
*                 before the ramp
* The ramp, 12 mV of VOUT a period, measures trip points from 5.44 to 5.82 V. One outside them
* (OVR high in the ramp's first period, or not high two periods before its end) prints no
* ovp_trip, and the run fails.
.option klu

* RAMP
* the string's ratio, cells/pump5v_ovp.spice (22 top units VOUT..T21..T1..VOV, 6 bottom
* VOV..B5..B1..VSS)
.param kov = {6/28}
.param vlo = 5.42
.param vhi = 5.86
.param dstep = 12m
.param tbeg = 40n
.param tramp = {(vhi - vlo)/dstep*20n}
.param tend = {tbeg + tramp}
.csparam tbeg = {tbeg}
.csparam tend = {tend}

* SOURCES
Vdd   vdd 0 {vdd}
* CK1 as the loop benches drive it: 50 MHz, 0 to {vdd}, 100 ps edges, through 1 kOhm
Vck1  ck1s 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Rck1  ck1s ck1 1k
Vref  vrefs 0 {vref}
Rref  vrefs vref 10k
Vout  vout 0 pwl(0 {vlo} {tbeg} {vlo} {tend} {vhi})

Xovp  vout vref ck1 ovr vdd 0 pump5v_ovp

* VREF'S NEIGHBOUR
* The loop's comparator, idle (clock low, inputs at VREF), puts the top cell's second 2 pF and
* input gates on VREF, so the kick is read against the load it meets there. It also makes the
* deck reach pump5v_cmp itself, which is how signoff takes the drawn, extracted cell for the
* block's own instance as well.
Xmain 0 vrefs vref skip vdd 0 pump5v_cmp

* OVR LOAD
* one kit flop's D input (1.7 fF in the kit's Liberty, dfxtp_1) and about 20 um of met1; a
* capacitor, so the model bench can run this deck without the kit's cell library
Covrd ovr 0 1.7f
Covrw ovr 0 3f

* PRESETS
* The run starts from an operating point at VOUT = 5.42 V with CK1 low, so the string and its
* tap stand at their true DC levels (a string preset by hand would hide a slip in its ratio: the
* tap sits about 1 MOhm behind 4 pF and would keep a wrong preset through the whole ramp). The
* comparators are held precharged with OVR low; the stop's tail at the level it floats to under
* VREF, 0.71, 0.64 and 0.57 V at ss_cold, tt and ff_hot, set here by the corner's supply (from
* 0 V its first rise lifts both inputs by about 15 mV through the pair's gates). The clock chain
* stands as with CK1 low.
.param vtail = {0.64 - 0.375*(vdd - 1.8)}
.ic v(xovp.xcmp.tail)={vtail} v(xmain.tail)={vtail + 0.1}
.ic v(xmain.xp)={vdd} v(xmain.xm)={vdd} v(xmain.om)={vdd} v(xmain.op)={vdd}
+ v(xmain.sn)={vdd} v(xmain.rn)={vdd} v(xmain.qb)={vdd} v(xmain.sb)={vdd}
.ic v(xovp.xcmp.xp)={vdd} v(xovp.xcmp.xm)={vdd} v(xovp.xcmp.om)={vdd} v(xovp.xcmp.op)={vdd}
+ v(xovp.xcmp.sn)={vdd} v(xovp.xcmp.rn)={vdd} v(xovp.xcmp.qb)={vdd} v(xovp.xcmp.sb)={vdd}
.ic v(xovp.d1)={vdd} v(xovp.dr)={vdd} v(xovp.d5)={vdd}
.save v(vdd) v(ck1) v(vout) v(vref) v(vrefs) v(ovr) v(xovp.cko) v(xovp.vov) i(vout)
.tran 50p {tend}
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let v9 = 0.9*v(vdd)[length(v(vdd))-1]
let v1 = 0.1*v(vdd)[length(v(vdd))-1]
let vr = v(vrefs)[length(v(vrefs))-1]
meas tran tck when v(ck1)=$&vh rise=1

* OVR STATE A PERIOD
* read 1 ns before the next CK1 rise; the first period judged is the ramp's first
let nper = floor((tend - tck)/20n)
let k0 = floor((tbeg - tck)/20n) + 1
let state = vector(nper)
let k = 0
while k < nper
  let tk = tck + k*20n + 19n
  meas tran sk find v(ovr) at=$&tk
  let state[k] = sk gt vh
  let k = k + 1
end

* FIRST PERIOD WITH OVR HIGH
let kt = -1
let k = k0
while k < nper
  if (kt lt 0) and (state[k] gt 0)
    let kt = k
  end
  let k = k + 1
end

* OVR EDGES AND VREF AT THE MAIN DECISION
let dmax = 0
let falls = 0
let kick = 0
let k = k0
while k < nper
  let tk = tck + k*20n
  if (state[k] gt 0) and (state[k-1] lt 1)
    meas tran tr when v(ovr)=$&v9 rise=1 td=$&tk
    if tr - tk > dmax
      let dmax = tr - tk
    end
  end
  if (state[k] lt 1) and (state[k-1] gt 0)
    meas tran tf when v(ovr)=$&v1 fall=1 td=$&tk
    if tf - tk > dmax
      let dmax = tf - tk
    end
    let falls = falls + 1
  end
  let tm = tk + 3n
  meas tran vm find v(vref) at=$&tm
  if abs(vm - vr) > kick
    let kick = abs(vm - vr)
  end
  let k = k + 1
end

* STRING CURRENT
* over the first two whole periods, before the ramp, so Ctop carries no ramp current
let tc0 = tck
let tc1 = tck + 40n
meas tran iout avg i(vout) from=$&tc0 to=$&tc1
let istr = -iout*6/v(vout)[0]*1e6

let inside = (kt ge k0 + 1) and (kt le nper - 3) and (state[nper-1] gt 0)
if inside
  let tdk = tck + kt*20n
  meas tran tcko when v(xovp.cko)=$&vh rise=1 td=$&tdk
  let tpre = tcko - 20n
  meas tran trip avg v(vout) from=$&tpre to=$&tcko
  meas tran tckf when v(xovp.cko)=$&vh fall=1 td=$&tcko
  let ckod = (tcko - tdk)*1e9
  let ckow = (tckf - tcko)*1e9
  meas tran vovd find v(xovp.vov) at=$&tcko
  meas tran vrefd find v(vref) at=$&tcko
  let offp = (vovd - vrefd)*1000
  let dns = dmax*1e9
  let kmv = kick*1000
  echo "ovp_trip = $&trip"
  echo "ovr_delay_ns = $&dns"
  echo "vref_kick_mv = $&kmv"
  echo "offset_pin_mv = $&offp"
  echo "cko_delay_ns = $&ckod"
  echo "cko_width_ns = $&ckow"
  echo "ovr_toggles = $&falls"
  echo "istring_ua = $&istr"
else
  echo "ovp_trip: the trip point lies outside the ramp, no figure"
end
.endc
.end
