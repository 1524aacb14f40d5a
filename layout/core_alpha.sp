* core_alpha: the drawn core's coupling ratio alpha = dV(pumped node)/dV(plate) per pumped node,
* the measure of Cs (alpha = Cp/(Cp+Cs)), on the extracted core at one corner.
* Every node is preset (.ic, uic) to a state where no switch conducts: pumped nodes and p-wells at
* their stage input, stage steps of 0.5 V (under every |Vth|, so the pfets stay off too), n-wells
* 1.5 V above their stage input (reverse-biased as while pumping). Then P1 and P2 rise by 0.1 V in
* 1 ns, one after the other, each while the other plate is still; alpha is the step of each node
* over the plate's step. Cs holds the gates and junctions at that bias (switches off: their gate
* capacitance is the off one, lower than while a switch conducts), the wiring and the wells.
Vvin vin 0 {vdd}
Vp1 p1 0 pwl(0 0 2n 0 3n 0.1)
Vp2 p2 0 pwl(0 0 6n 0 7n 0.1)
Vdis dis 0 0
Xcore vin vout p1 p2 dis 0 pump5v_core
Cload vout 0 50p
.ic v(vout)={vdd+2.0} v(xcore.v1)={vdd+0.5} v(xcore.v2)={vdd+1.0} v(xcore.v3)={vdd+1.5}
+ v(xcore.xs1.a)={vdd} v(xcore.xs1.b)={vdd} v(xcore.xs1.pw)={vdd} v(xcore.xs1.w)={vdd+1.5}
+ v(xcore.xs2.a)={vdd+0.5} v(xcore.xs2.b)={vdd+0.5} v(xcore.xs2.pw)={vdd+0.5} v(xcore.xs2.w)={vdd+2.0}
+ v(xcore.xs3.a)={vdd+1.0} v(xcore.xs3.b)={vdd+1.0} v(xcore.xs3.pw)={vdd+1.0} v(xcore.xs3.w)={vdd+2.5}
+ v(xcore.xs4.a)={vdd+1.5} v(xcore.xs4.b)={vdd+1.5} v(xcore.xs4.pw)={vdd+1.5} v(xcore.xs4.w)={vdd+3.0}
.save v(p1) v(p2) v(xcore.xs1.a) v(xcore.xs1.b) v(xcore.xs2.a) v(xcore.xs2.b)
+ v(xcore.xs3.a) v(xcore.xs3.b) v(xcore.xs4.a) v(xcore.xs4.b)
.tran 10p 8n uic
.control
run
foreach k 1 2 3 4
  meas tran a0 find v(xcore.xs{$k}.a) at=1.9n
  meas tran a1 find v(xcore.xs{$k}.a) at=4n
  meas tran b0 find v(xcore.xs{$k}.b) at=5.9n
  meas tran b1 find v(xcore.xs{$k}.b) at=8n
  let alpha_a = (a1 - a0)/0.1
  let alpha_b = (b1 - b0)/0.1
  echo "alpha_s{$k}a = $&alpha_a"
  echo "alpha_s{$k}b = $&alpha_b"
end
.endc
.end
