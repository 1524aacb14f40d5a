* core_alpha: the drawn core's coupling ratio alpha = dV(pumped node)/dV(plate) per pumped node,
* the measure of Cs (alpha = Cp/(Cp+Cs)), on the extracted core at one corner.
* Every node is preset (.ic, uic) to a state where no switch conducts: pumped nodes and p-wells at
* their stage input, stage steps of 0.5 V (under every |Vth|, so the pfets stay off too), n-wells
* 1.5 V above their stage input (reverse-biased as while pumping). Two copies: in xca P1 rises by
* 0.1 V in 1 ns, in xcb P2, the other plate still; alpha is the step of each node over its plate's
* step (one step a copy: a second step in the same copy read 1 % lower, whichever node came second).
* Cs holds the gates and junctions at that bias (switches off: their gate capacitance is the off
* one, lower than while a switch conducts), the wiring and the wells.
Vvin vin 0 {vdd}
Vstep ps 0 pwl(0 0 2n 0 3n 0.1)
Vdis dis 0 0
Xca vin vouta ps 0 dis 0 pump5v_core
Xcb vin voutb 0 ps dis 0 pump5v_core
Cla vouta 0 50p
Clb voutb 0 50p
.ic v(vouta)={vdd+2.0} v(xca.v1)={vdd+0.5} v(xca.v2)={vdd+1.0} v(xca.v3)={vdd+1.5}
+ v(xca.xs1_a)={vdd+0.0} v(xca.xs1_b)={vdd+0.0} v(xca.xs1_pw)={vdd+0.0} v(xca.xs1_w)={vdd+1.5}
+ v(xca.xs2_a)={vdd+0.5} v(xca.xs2_b)={vdd+0.5} v(xca.xs2_pw)={vdd+0.5} v(xca.xs2_w)={vdd+2.0}
+ v(xca.xs3_a)={vdd+1.0} v(xca.xs3_b)={vdd+1.0} v(xca.xs3_pw)={vdd+1.0} v(xca.xs3_w)={vdd+2.5}
+ v(xca.xs4_a)={vdd+1.5} v(xca.xs4_b)={vdd+1.5} v(xca.xs4_pw)={vdd+1.5} v(xca.xs4_w)={vdd+3.0}
.ic v(voutb)={vdd+2.0} v(xcb.v1)={vdd+0.5} v(xcb.v2)={vdd+1.0} v(xcb.v3)={vdd+1.5}
+ v(xcb.xs1_a)={vdd+0.0} v(xcb.xs1_b)={vdd+0.0} v(xcb.xs1_pw)={vdd+0.0} v(xcb.xs1_w)={vdd+1.5}
+ v(xcb.xs2_a)={vdd+0.5} v(xcb.xs2_b)={vdd+0.5} v(xcb.xs2_pw)={vdd+0.5} v(xcb.xs2_w)={vdd+2.0}
+ v(xcb.xs3_a)={vdd+1.0} v(xcb.xs3_b)={vdd+1.0} v(xcb.xs3_pw)={vdd+1.0} v(xcb.xs3_w)={vdd+2.5}
+ v(xcb.xs4_a)={vdd+1.5} v(xcb.xs4_b)={vdd+1.5} v(xcb.xs4_pw)={vdd+1.5} v(xcb.xs4_w)={vdd+3.0}
.save v(xca.xs1_a) v(xcb.xs1_b) v(xca.xs2_a) v(xcb.xs2_b) v(xca.xs3_a) v(xcb.xs3_b) v(xca.xs4_a) v(xcb.xs4_b)
.tran 10p 5n uic
.control
run
meas tran v0 find v(xca.xs1_a) at=1.9n
meas tran v1 find v(xca.xs1_a) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s1a = $&alpha"
meas tran v0 find v(xcb.xs1_b) at=1.9n
meas tran v1 find v(xcb.xs1_b) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s1b = $&alpha"
meas tran v0 find v(xca.xs2_a) at=1.9n
meas tran v1 find v(xca.xs2_a) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s2a = $&alpha"
meas tran v0 find v(xcb.xs2_b) at=1.9n
meas tran v1 find v(xcb.xs2_b) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s2b = $&alpha"
meas tran v0 find v(xca.xs3_a) at=1.9n
meas tran v1 find v(xca.xs3_a) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s3a = $&alpha"
meas tran v0 find v(xcb.xs3_b) at=1.9n
meas tran v1 find v(xcb.xs3_b) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s3b = $&alpha"
meas tran v0 find v(xca.xs4_a) at=1.9n
meas tran v1 find v(xca.xs4_a) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s4a = $&alpha"
meas tran v0 find v(xcb.xs4_b) at=1.9n
meas tran v1 find v(xcb.xs4_b) at=4n
let alpha = (v1 - v0)/0.1
echo "alpha_s4b = $&alpha"
.endc
.end
