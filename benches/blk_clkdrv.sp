* blk_clkdrv: pump5v_clkdrv alone, into four MIM bottom plates a phase, with one HOLD pulse
* HOLD rises at 124 ns and falls at 204 ns, both while CK1 is high, so the supply-current window
* from 60 to 220 ns is whole periods with the pump running half of them.
* Slews are 80 % of each plate's own swing over its 10-90 % time, in period 3. runt_pulses is 1 if
* P1 dips or P2 lifts while HOLD is high, or if the first P2 pulse after HOLD is short.
.param vddp = {vdd}
Vdd vdd 0 pwl(0 0 10n {vdd})
Vss vss 0 0
* CLOCKS AND HOLD
* CK1 rises (50 %) at 20.05 ns + k*20 ns, CK2 10 ns later
Vck1 ck1s 0 pulse(0 {vdd} 19.95n 100p 100p 9.4n 20n)
Rck1 ck1s ck1 1k
Vck2 ck2s 0 pulse(0 {vdd} 29.95n 100p 100p 9.4n 20n)
Rck2 ck2s ck2 1k
Vhold holds 0 pwl(0 0 123.95n 0 124.05n {vdd} 203.95n {vdd} 204.05n 0)
Rhold holds hold 1k

* VDDP
* pump5v_amp's output stands in as {vddp} (VDD by default; the floor is run with --at vddp=V)
Vddp vddps 0 pwl(0 0 10n {vddp})
Rddp vddps vddp 10
Cddp vddp 0 40p

Xdut ck1 ck2 hold p1 p2 ckc ckw vddp vdd vss pump5v_clkdrv

* PLATE LOADS
* The MIMs are less than the drawn Cp that a plate sees once the switches conduct (4 x 4.24 pF at
* tt) and more than Cp in series with a pumped node's Cs (about 35 fF). The bottom-plate parasitics
* are the drawn core's extraction (docs/design.md, "Drawn core").
Vtop vtop 0 {vdd}
Vm1 p1 p1c 0
XC1a vtop p1c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1b vtop p1c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1c vtop p1c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC1d vtop p1c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Cbp1 p1 0 214f
Vm2 p2 p2c 0
XC2a vtop p2c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2b vtop p2c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2c vtop p2c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2d vtop p2c sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Cbp2 p2 0 217f
Cp12 p1 p2 7.1f

* CKC LOAD
* the StrongARM's tail and reset gates, about 20 fF
XLn1 vss ckc vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLp1 vdd ckc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp2 vdd ckc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire-load estimate, from the kit's layer capacitances: CKC route to the comparator, about 10 fF; goes when drawn
Cwc ckc 0 10f
* CKW LOAD
* the logic's two window flops, HOLD's and SKW's
Xffw vss ckw vss vss vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Xffs vss ckw vss vss vdd vdd ffs sky130_fd_sc_hd__dfxtp_1
* wire-load estimate, from the kit's layer capacitances: CKW route to the logic, about 10 fF; goes when drawn
Cww ckw 0 10f

.save v(p1) v(p2) v(ck1) v(ck2) v(ckc) v(ckw) v(hold) v(vdd) v(vddp) i(vdd) i(vddp) i(vm1) i(vm2)
.tran 10p 240n 0 20p uic
.control
run
meas tran vd find v(vdd) at=50n
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
* plate levels, period 3 (CK1 rises at 80.05 ns): each plate's own high and low
meas tran hi1 find v(p1) at=88n
meas tran lo1 find v(p1) at=98n
meas tran hi2 find v(p2) at=98n
meas tran lo2 find v(p2) at=88n
let a10 = lo1 + 0.1*(hi1 - lo1)
let a50 = lo1 + 0.5*(hi1 - lo1)
let a90 = lo1 + 0.9*(hi1 - lo1)
let b10 = lo2 + 0.1*(hi2 - lo2)
let b50 = lo2 + 0.5*(hi2 - lo2)
let b90 = lo2 + 0.9*(hi2 - lo2)
meas tran tr1 trig v(p1) val=$&a10 rise=1 td=78n targ v(p1) val=$&a90 rise=1 td=78n
meas tran tf1 trig v(p1) val=$&a90 fall=1 td=78n targ v(p1) val=$&a10 fall=1 td=78n
meas tran tr2 trig v(p2) val=$&b10 rise=1 td=78n targ v(p2) val=$&b90 rise=1 td=78n
meas tran tf2 trig v(p2) val=$&b90 fall=1 td=78n targ v(p2) val=$&b10 fall=1 td=78n
* non-overlap: P1 falls (~90 ns) then P2 rises; P2 falls (~100 ns) then P1 rises (~100 ns)
meas tran noa trig v(p1) val=$&a50 fall=1 td=85n targ v(p2) val=$&b50 rise=1 td=85n
meas tran nob trig v(p2) val=$&b50 fall=1 td=95n targ v(p1) val=$&a50 rise=1 td=95n
meas tran noa10 trig v(p1) val=$&a10 fall=1 td=85n targ v(p2) val=$&b10 rise=1 td=85n
meas tran nob10 trig v(p2) val=$&b10 fall=1 td=95n targ v(p1) val=$&a10 rise=1 td=95n
meas tran tckc trig v(ck1) val=$&v50 rise=1 td=78n targ v(ckc) val=$&v50 rise=1 td=78n
meas tran tckw trig v(ck1) val=$&v50 rise=1 td=78n targ v(ckw) val=$&v50 rise=1 td=78n
* CKW's rise to CK1's fall (50 %): what is left of CK1-high after the window clock
meas tran tckwf trig v(ckw) val=$&v50 rise=1 td=78n targ v(ck1) val=$&v50 fall=1 td=78n
* P1 at 90 % to CKC's rise: the comparator decides on a landed plate edge
meas tran tp1c trig v(p1) val=$&a90 rise=1 td=78n targ v(ckc) val=$&v50 rise=1 td=78n
* CK1 rise to P1 rise and CK2 rise to P2 rise (50 %), for matching
meas tran dp1 trig v(ck1) val=$&v50 rise=1 td=78n targ v(p1) val=$&a50 rise=1 td=78n
meas tran dp2 trig v(ck2) val=$&v50 rise=1 td=88n targ v(p2) val=$&b50 rise=1 td=88n
* supply current over 8 whole periods (60.05 to 220.05 ns), 4 pumping, 4 frozen
meas tran iddavg avg i(vdd) from=60.05n to=220.05n
meas tran idpavg avg i(vddp) from=60.05n to=220.05n
let iam = abs(i(vm1)) + abs(i(vm2))
meas tran iplavg avg iam from=60.05n to=220.05n
* VDDP before P1 rises and its dip while P1 rises
meas tran vpre find v(vddp) at=79n
meas tran vdip min v(vddp) from=79n to=88n
* runt check: while HOLD is high P1 stays high and P2 low; the first P2 pulse after is whole
meas tran p1min min v(p1) from=126n to=209n
meas tran p2max max v(p2) from=124n to=209.9n
meas tran p2after max v(p2) from=210n to=229n
meas tran p2w0 trig v(p2) val=$&b50 rise=1 td=85n targ v(p2) val=$&b50 fall=1 td=85n
meas tran p2w trig v(p2) val=$&b50 rise=1 td=205n targ v(p2) val=$&b50 fall=1 td=205n
let runt = (p1min lt a90) or (p2max gt b10) or (p2after lt b90) or (abs(p2w - p2w0) gt 0.2e-9)
let p1r = tr1*1e9
let p1f = tf1*1e9
let p2r = tr2*1e9
let p2f = tf2*1e9
let s1r = 0.8*(hi1 - lo1)/p1r
let s1f = 0.8*(hi1 - lo1)/p1f
let s2r = 0.8*(hi2 - lo2)/p2r
let s2f = 0.8*(hi2 - lo2)/p2f
let smin = s1r
let smax = s1r
if s1f < smin
  let smin = s1f
end
if s2r < smin
  let smin = s2r
end
if s2f < smin
  let smin = s2f
end
if s1f > smax
  let smax = s1f
end
if s2r > smax
  let smax = s2r
end
if s2f > smax
  let smax = s2f
end
let na = noa*1e9
let nb = nob*1e9
let nw = na
if nb < na
  let nw = nb
end
let na10 = noa10*1e9
let nb10 = nob10*1e9
let nw10 = na10
if nb10 < na10
  let nw10 = nb10
end
let ckd = tckc*1e9
let ckwd = tckw*1e9
let ckwc = (tckw - tckc)*1e9
let ckwf = tckwf*1e9
let p1c = tp1c*1e9
let d1 = dp1*1e9
let d2 = dp2*1e9
let idp = -idpavg*1e3
let idd = -iddavg*1e3 + idp
let ipl = 0.5*iplavg*1e3
let iown = idd - ipl
let sag = (vpre - vdip)*1e3
let p2wn = p2w*1e9
echo "p1_rise_ns = $&p1r"
echo "p1_fall_ns = $&p1f"
echo "p2_rise_ns = $&p2r"
echo "p2_fall_ns = $&p2f"
echo "p1_rise_vns = $&s1r"
echo "p1_fall_vns = $&s1f"
echo "p2_rise_vns = $&s2r"
echo "p2_fall_vns = $&s2f"
echo "slew_min_vns = $&smin"
echo "slew_max_vns = $&smax"
echo "plate_high_v = $&hi1"
echo "no_50a_ns = $&na"
echo "no_50b_ns = $&nb"
echo "nonoverlap_ns = $&nw"
echo "no_10a_ns = $&na10"
echo "no_10b_ns = $&nb10"
echo "nonoverlap10_ns = $&nw10"
echo "ckc_delay_ns = $&ckd"
echo "ckw_delay_ns = $&ckwd"
echo "ckw_after_ckc_ns = $&ckwc"
echo "ckw_to_ck1_fall_ns = $&ckwf"
echo "p1_90_before_ckc_ns = $&p1c"
echo "p1_delay_ns = $&d1"
echo "p2_delay_ns = $&d2"
echo "idd_ma = $&idd"
echo "idd_vddp_ma = $&idp"
echo "idd_plates_ma = $&ipl"
echo "idd_own_ma = $&iown"
echo "vddp_v = $&vpre"
echo "vddp_sag_mv = $&sag"
echo "hold_p1_min_v = $&p1min"
echo "hold_p2_max_v = $&p2max"
echo "p2_first_width_ns = $&p2wn"
echo "runt_pulses = $&runt"
.endc
.end
