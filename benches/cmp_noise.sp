* cmp_noise: an estimate of pump5v_cmp's input-referred noise, one decision's sigma
* ngspice has no periodic (clocked) noise analysis, so this is an estimate from a .noise run on a
* linear snapshot, made in two parts:
*  1. Integration time (transient, the real pump5v_cmp): both inputs at {vref} from one ideal
*     source, so the StrongARM stays balanced; CKC from a CK1-like source through 1 kOhm and the
*     kit inverter pair, as in benches/comp.sp. tint = CKC's rise (50 %) to the moment the
*     StrongARM's outputs OM/OP (their common mode) have fallen to 0.9 VDD: the pair's drains have
*     discharged by a threshold, the latch's NMOS are on, and regeneration takes over from
*     integration.
*  2. Noise (.noise, a replica of the cell's input pair and tail): the tail on (gate at VDD), both
*     pair drains held at VDD through 0 V sources, as at the start of evaluation; the VFB gate fed
*     from the real pump5v_div at VOUT = 5.0 V (its tap at the trip point, with its speed-up pair),
*     the VREF gate from {vref} through 10 kOhm and a 2.0 pF MIM as in the cell. The output is the
*     pair's drain-current difference (noiseless current-controlled sources, 1 V/mA); the input is a
*     0 V source in series with the VFB gate, so inoise is referred to VFB - VREF at the gates.
*     A StrongARM integrates that current difference on its drain nodes for tint: a window of
*     length tint, |H(f)|^2 = sinc^2(pi f tint), whose noise bandwidth is 1/(2 tint). The
*     input-referred noise of one decision is then
*         sigma^2 = integral of inoise^2(f) sinc^2(pi f tint) df,  1 kHz to 100 GHz
*     (flicker below 1 kHz acts as a slow offset drift, not decision noise).
* Left out (so an estimate): the latch's own noise during regeneration (referred to the input
* divided by the integration gain), the pair's bias moving as its drains fall, and the VREF
* source's own noise beyond its 10 kOhm.
* The replica's sizes are those of cells/pump5v_cmp.spice (XMT 3/0.15, XMIP/XMIM four 5.25/0.5
* fingers a side, XCREF four 15.8 x 15.8 um units): keep them equal.
* Known traps: KLU breaks .noise (the deck selects Sparse before it); the kit gives a fully-on
* nfet_g5v0d10v5 negative thermal noise (none here: 1.8 V devices only; a copy of this deck's run at
* tt with every device's integrated contribution printed, 2026-12-25, showed no negative one, the
* tail's 0.18 uV of the 3.2 mV output total, common to both sides); poly resistors must make
* noise: the same copy showed each res_high_po unit's head and body with thermal noise, and the
* deck prints the divider's own noise at VFB (vfb_noise_uv, 1 kHz to 100 GHz), which should come
* near sqrt(kT/C) of the 2.0 pF on VFB (45 uV at 27 C).
* Prints: tint_ps, ibias_ua (each pair device's current), gm_us (the pair's transconductance to the
*   drain-current difference), ni_white_nv (input-referred density at 1 GHz, nV/rtHz), noise_uv
*   (sigma of one decision, uV), noise_hf_uv (its part above 1 MHz), vfb_noise_uv
Vdd   vdd 0 {vdd}

* --- part 1: the real comparator, balanced inputs, for tint ---
Vck   cks 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Rck   cks ck 1k
Xi1   ck 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_1
Xi2   ckb 0 0 vdd vdd ckc sky130_fd_sc_hd__inv_2
* wire-load estimate on CKC, as in benches/comp.sp
Cckw  ckc 0 5f
Vcm   cm 0 {vref}
Xc    ckc cm cm skip vdd 0 pump5v_cmp

* --- part 2: the replica of the input pair and tail at the start of evaluation ---
Vout  vout 0 dc 5.0 ac 1
Xdiv  vout vfb 0 pump5v_div
Vin   gp vfb dc 0 ac 1
Vref  vrefs 0 {vref}
Rref  vrefs vref 10k
XCREF1 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCREF2 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCREF3 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XCREF4 vref 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
XMT   tail vdd 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIP1 dp gp tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIP2 dp gp tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIP3 dp gp tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIP4 dp gp tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM1 dm vref tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM2 dm vref tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM3 dm vref tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
XMIM4 dm vref tail 0 sky130_fd_pr__nfet_01v8 W=5.25 L=0.5 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
Vdp   vdd dp 0
Vdm   vdd dm 0
Hp    outp 0 Vdp 1k
Hm    outm 0 Vdm 1k

.save v(vdd) v(ckc) v(xc.om) v(xc.op) i(Vdp) i(Vdm) onoise_spectrum inoise_spectrum onoise_total inoise_total
.tran 10p 40n
.control
option sparse
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = 0.5*vd
let v9 = 0.9*vd
let ocm = (v(xc.om) + v(xc.op))/2
meas tran tck when v(ckc)=$&vh rise=1 td=15n
meas tran tend when ocm=$&v9 fall=1 td=$&tck
let tint_ps = (tend - tck)*1e12
echo "tint_ps = $&tint_ps"
set tintv = $&tint_ps
op
let ibias_ua = i(Vdp)*1e6
echo "ibias_ua = $&ibias_ua"
noise v(outp,outm) Vin dec 40 1k 100G
setplot noise1
let tint = $tintv*1e-12
let f = frequency
let si = inoise_spectrum^2
* window weight sinc^2(pi f tint); past the first null its lobes are replaced by their mean
* 1/(2 x^2), which 40 points a decade can't resolve
let n = length(f)
let tot = 0
let hf = 0
let wprev = 1
let k = 1
while k < n
  let x = pi*f[k]*tint
  if x < pi
    let wk = (sin(x)/x)^2
  else
    let wk = 0.5/x^2
  end
  let seg = 0.5*(si[k]*wk + si[k-1]*wprev)*(f[k] - f[k-1])
  let tot = tot + seg
  if f[k-1] >= 1e6
    let hf = hf + seg
  end
  let wprev = wk
  let k = k + 1
end
let noise_uv = sqrt(tot)*1e6
let noise_hf_uv = sqrt(hf)*1e6
* points: 40 a decade from 1 kHz, so 1 MHz is point 120 and 1 GHz point 240
let ni_white_nv = si[240]^0.5*1e9
* gain: output 1 V/mA of drain-current difference per volt at the gate
let gm_us = onoise_spectrum[120]/inoise_spectrum[120]*1e3
echo "gm_us = $&gm_us"
echo "ni_white_nv = $&ni_white_nv"
echo "noise_uv = $&noise_uv"
echo "noise_hf_uv = $&noise_hf_uv"
* the divider's own noise at VFB, with the comparator's gate on it: its total from 1 kHz to 100 GHz
noise v(vfb) Vout dec 40 1k 100G
setplot noise4
let vfb_noise_uv = onoise_total*1e6
echo "vfb_noise_uv = $&vfb_noise_uv"
.endc
.end
