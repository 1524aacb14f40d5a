* blk_core: the pump core alone (pump5v_core), open loop, four copies in one run
*
* Stimulus: two non-overlapping 50 MHz clocks 0..{vdd}, 1.5 ns edges, 0.5 ns both-low gap,
* each through 20 Ohm (stand-in for the output impedance of the driver chains).  Supply ramp and
* uic; stage nodes preset near working levels (.ic) so that the figures settle within the run.
*   xcore   50 pF + {iload} (50 uA) sink       -> vout, well_fwd_max
*   xcore0  50 pF, no sink                      -> vout_0ua
*   xceil   VOUT held at 4.85 V by a source     -> iceil_ua, the current ceiling at 4.85 V
*   xdis    50 pF + 50 uA, regulated levels preset; frozen (P1 high, P2 low) with DIS high
*           from 502 to 1502 ns, then DIS low and pumping again from 1508 ns
*                                               -> t_dis_ns, vout_dis_min, well_fwd_dis, and the
*                                                  re-enable part inside well_fwd_max
* well_fwd_max: worst forward bias, every stage of every copy, t > 0.3 us (after the supply ramp
* and the preset start), outside xdis's disabled window, of a-w, b-w (p+ drains to n-well),
* VO-w (p+ source), VI-w and pw-w (p-well to deep n-well), pw-a, pw-b, pw-VI (the p-well pw, held
* at the lower pumped node by its selector, to the n+ drains and sources), -w (substrate
* to deep n-well) and -VOUT (substrate to the discharge NMOS's n+ drain).
.param iload=50u
.param pre={0.75*vdd}
.param pre0={0.95*vdd}

Vdd vdd 0 pwl(0 0 100n {vdd})

* clocks for xcore, xcore0, xceil: P1 rises at 0, 20, ... ns; P2 at 10, 30, ... ns
Vp1 p1s 0 pulse(0 {vdd} 0 1.5n 1.5n 6.5n 20n)
Vp2 p2s 0 pulse(0 {vdd} 10n 1.5n 1.5n 6.5n 20n)
Rp1 p1s p1 20
Rp2 p2s p2 20
Rdis dis0 0 1k

Xcore vdd vo_core p1 p2 dis0 0 pump5v_core
Cl vo_core 0 50p
Il vo_core 0 {iload}

Xcore0 vdd vo_core0 p1 p2 dis0 0 pump5v_core
Cl0 vo_core0 0 50p

Xceil vdd vo_ceil p1 p2 dis0 0 pump5v_core
Vceil vo_ceil 0 4.85

* disable case: the frozen state of the loop (HOLD: P1 high, P2 low) while DIS is high, HOLD and
* DIS moving just after a CK1 rising edge (500 ns in, 1500 ns out) as the logic moves them.
* P1d = 25 pulses (0..480 ns) + hold level (500..1508 ns) + pulses again from 1520 ns.
Vp1da p1d1 0 pulse(0 {vdd} 0 1.5n 1.5n 6.5n 20n 25)
Vp1db p1d2 p1d1 pwl(0 0 500n 0 501.5n {vdd} 1508n {vdd} 1509.5n 0)
Vp1dc p1d3 p1d2 pulse(0 {vdd} 1520n 1.5n 1.5n 6.5n 20n)
Rp1d p1d3 p1d 20
* P2d = 25 pulses (10..490 ns), low while frozen, pulses again from 1510 ns
Vp2da p2d1 0 pulse(0 {vdd} 10n 1.5n 1.5n 6.5n 20n 25)
Vp2dc p2d2 p2d1 pulse(0 {vdd} 1510n 1.5n 1.5n 6.5n 20n)
Rp2d p2d2 p2d 20
Vdisd disds 0 pwl(0 0 502n 0 503n {vdd} 1502n {vdd} 1503n 0)
Rdisd disds disd 1k
Xdis vdd vo_dis p1d p2d disd 0 pump5v_core
Cld vo_dis 0 50p
Ild vo_dis 0 50u

* presets: loaded copies step {pre} a stage, the unloaded one {pre0}; xceil and xdis at the
* regulated levels 2.6 / 3.4 / 4.2 (/ 5.0) V.  Pumped nodes midway, wells at the stage output.
.ic v(xcore.v1)={vdd+pre} v(xcore.v2)={vdd+2*pre} v(xcore.v3)={vdd+3*pre} v(vo_core)={vdd+4*pre}
.ic v(xcore.xs1_a)={vdd+0.5*pre} v(xcore.xs1_b)={vdd+0.5*pre} v(xcore.xs1_w)={vdd+pre}
.ic v(xcore.xs2_a)={vdd+1.5*pre} v(xcore.xs2_b)={vdd+1.5*pre} v(xcore.xs2_w)={vdd+2*pre}
.ic v(xcore.xs3_a)={vdd+2.5*pre} v(xcore.xs3_b)={vdd+2.5*pre} v(xcore.xs3_w)={vdd+3*pre}
.ic v(xcore.xs4_a)={vdd+3.5*pre} v(xcore.xs4_b)={vdd+3.5*pre} v(xcore.xs4_w)={vdd+4*pre}
.ic v(xcore0.v1)={vdd+pre0} v(xcore0.v2)={vdd+2*pre0} v(xcore0.v3)={vdd+3*pre0} v(vo_core0)={vdd+4*pre0}
.ic v(xcore0.xs1_a)={vdd+0.5*pre0} v(xcore0.xs1_b)={vdd+0.5*pre0} v(xcore0.xs1_w)={vdd+pre0}
.ic v(xcore0.xs2_a)={vdd+1.5*pre0} v(xcore0.xs2_b)={vdd+1.5*pre0} v(xcore0.xs2_w)={vdd+2*pre0}
.ic v(xcore0.xs3_a)={vdd+2.5*pre0} v(xcore0.xs3_b)={vdd+2.5*pre0} v(xcore0.xs3_w)={vdd+3*pre0}
.ic v(xcore0.xs4_a)={vdd+3.5*pre0} v(xcore0.xs4_b)={vdd+3.5*pre0} v(xcore0.xs4_w)={vdd+4*pre0}
.ic v(xceil.v1)=2.6 v(xceil.v2)=3.4 v(xceil.v3)=4.2
.ic v(xceil.xs1_a)=2.2 v(xceil.xs1_b)=2.2 v(xceil.xs1_w)=2.6
.ic v(xceil.xs2_a)=3.0 v(xceil.xs2_b)=3.0 v(xceil.xs2_w)=3.4
.ic v(xceil.xs3_a)=3.8 v(xceil.xs3_b)=3.8 v(xceil.xs3_w)=4.2
.ic v(xceil.xs4_a)=4.5 v(xceil.xs4_b)=4.5 v(xceil.xs4_w)=4.85
.ic v(xdis.v1)=2.6 v(xdis.v2)=3.4 v(xdis.v3)=4.2 v(vo_dis)=5.0
.ic v(xdis.xs1_a)=2.2 v(xdis.xs1_b)=2.2 v(xdis.xs1_w)=2.6
.ic v(xdis.xs2_a)=3.0 v(xdis.xs2_b)=3.0 v(xdis.xs2_w)=3.4
.ic v(xdis.xs3_a)=3.8 v(xdis.xs3_b)=3.8 v(xdis.xs3_w)=4.2
.ic v(xdis.xs4_a)=4.6 v(xdis.xs4_b)=4.6 v(xdis.xs4_w)=5.0

* p-wells preset at their stage inputs
.ic v(xcore.xs1_pw)={vdd} v(xcore.xs2_pw)={vdd+pre} v(xcore.xs3_pw)={vdd+2*pre} v(xcore.xs4_pw)={vdd+3*pre}
.ic v(xcore0.xs1_pw)={vdd} v(xcore0.xs2_pw)={vdd+pre0} v(xcore0.xs3_pw)={vdd+2*pre0} v(xcore0.xs4_pw)={vdd+3*pre0}
.ic v(xceil.xs1_pw)={vdd} v(xceil.xs2_pw)=2.6 v(xceil.xs3_pw)=3.4 v(xceil.xs4_pw)=4.2
.ic v(xdis.xs1_pw)={vdd} v(xdis.xs2_pw)=2.6 v(xdis.xs3_pw)=3.4 v(xdis.xs4_pw)=4.2

.save v(vdd) v(vo_core) v(vo_core0) v(vo_ceil) v(vo_dis) v(disd) i(vceil)
.save v(xcore.v1) v(xcore.v2) v(xcore.v3) v(xcore0.v1) v(xcore0.v2) v(xcore0.v3)
.save v(xceil.v1) v(xceil.v2) v(xceil.v3) v(xdis.v1) v(xdis.v2) v(xdis.v3)
.save v(xcore.xs1_a) v(xcore.xs1_b) v(xcore.xs1_w) v(xcore.xs2_a) v(xcore.xs2_b) v(xcore.xs2_w)
.save v(xcore.xs3_a) v(xcore.xs3_b) v(xcore.xs3_w) v(xcore.xs4_a) v(xcore.xs4_b) v(xcore.xs4_w)
.save v(xcore0.xs1_a) v(xcore0.xs1_b) v(xcore0.xs1_w) v(xcore0.xs2_a) v(xcore0.xs2_b) v(xcore0.xs2_w)
.save v(xcore0.xs3_a) v(xcore0.xs3_b) v(xcore0.xs3_w) v(xcore0.xs4_a) v(xcore0.xs4_b) v(xcore0.xs4_w)
.save v(xceil.xs1_a) v(xceil.xs1_b) v(xceil.xs1_w) v(xceil.xs2_a) v(xceil.xs2_b) v(xceil.xs2_w)
.save v(xceil.xs3_a) v(xceil.xs3_b) v(xceil.xs3_w) v(xceil.xs4_a) v(xceil.xs4_b) v(xceil.xs4_w)
.save v(xdis.xs1_a) v(xdis.xs1_b) v(xdis.xs1_w) v(xdis.xs2_a) v(xdis.xs2_b) v(xdis.xs2_w)
.save v(xdis.xs3_a) v(xdis.xs3_b) v(xdis.xs3_w) v(xdis.xs4_a) v(xdis.xs4_b) v(xdis.xs4_w)

.save v(xcore.xs1_pw) v(xcore.xs2_pw) v(xcore.xs3_pw) v(xcore.xs4_pw) v(xcore0.xs1_pw) v(xcore0.xs2_pw) v(xcore0.xs3_pw) v(xcore0.xs4_pw)
.save v(xceil.xs1_pw) v(xceil.xs2_pw) v(xceil.xs3_pw) v(xceil.xs4_pw) v(xdis.xs1_pw) v(xdis.xs2_pw) v(xdis.xs3_pw) v(xdis.xs4_pw)

.tran 50p 3.5u uic

.control
run
* worst forward bias of one stage's junctions (elementwise max as (x+y+|x-y|)/2)
define mx(x, y) 0.5*(x + y + mag(x - y))
define stf(vi, vo, a, b, w, pw) mx(mx(mx(a - w, b - w), mx(vo - w, vi - w)), mx(mx(mx(pw - a, pw - b), mx(pw - vi, pw - w)), -w))
let t = time
let enw = t gt 300n
* xdis: enabled before 502 ns and from 1502 ns; the disabled window itself is reported apart
let enwd = (t gt 300n)*(t lt 502n) + (t gt 1502n)
let diw = (t ge 502n)*(t le 1502n)
let en_core = enw
let en_core0 = enw
let en_ceil = enw
let en_dis = enwd
let worst = -10
foreach c core core0 ceil dis
  let f1 = stf(v(vdd), v(x{$c}.v1), v(x{$c}.xs1_a), v(x{$c}.xs1_b), v(x{$c}.xs1_w), v(x{$c}.xs1_pw))
  let f2 = stf(v(x{$c}.v1), v(x{$c}.v2), v(x{$c}.xs2_a), v(x{$c}.xs2_b), v(x{$c}.xs2_w), v(x{$c}.xs2_pw))
  let f3 = stf(v(x{$c}.v2), v(x{$c}.v3), v(x{$c}.xs3_a), v(x{$c}.xs3_b), v(x{$c}.xs3_w), v(x{$c}.xs3_pw))
  let f4 = stf(v(x{$c}.v3), v(vo_{$c}), v(x{$c}.xs4_a), v(x{$c}.xs4_b), v(x{$c}.xs4_w), v(x{$c}.xs4_pw))
  let fc = mx(mx(mx(f1, f2), mx(f3, f4)), -v(vo_{$c}))
  let m = vecmax(fc*en_{$c} - 10*(1 - en_{$c}))
  echo "wf_{$c} = $&m"
  let worst = mx(worst, m)
end
* fc is xdis's (the last copy of the loop): the disabled window, and re-enable alone
let well_fwd_dis = vecmax(fc*diw - 10*(1 - diw))
let wf_reen = vecmax(fc*(t gt 1502n) - 10*(t le 1502n))
meas tran vout avg v(vo_core) from=3.0u to=3.5u
meas tran vout_0ua avg v(vo_core0) from=3.0u to=3.5u
meas tran iceil avg i(vceil) from=3.0u to=3.5u
meas tran v1 avg v(xcore.v1) from=3.0u to=3.5u
meas tran v2 avg v(xcore.v2) from=3.0u to=3.5u
meas tran v3 avg v(xcore.v3) from=3.0u to=3.5u
let vh = 0.5*v(vdd)[length(t) - 1]
meas tran t_dis trig v(disd) val=$&vh rise=1 targ v(vo_dis) val=0.1 fall=1
meas tran vout_dis_min min v(vo_dis) from=502n to=1502n
meas tran vout_reen avg v(vo_dis) from=3.0u to=3.5u
let iceil_ua = iceil*1e6
let t_dis_ns = t_dis*1e9
echo "vout = $&vout"
echo "vout_0ua = $&vout_0ua"
echo "v1 = $&v1"
echo "v2 = $&v2"
echo "v3 = $&v3"
echo "iceil_ua = $&iceil_ua"
echo "well_fwd_max = $&worst"
echo "well_fwd_reenable = $&wf_reen"
echo "well_fwd_dis = $&well_fwd_dis"
echo "t_dis_ns = $&t_dis_ns"
echo "vout_dis_min = $&vout_dis_min"
echo "vout_reen = $&vout_reen"
.endc
.end
