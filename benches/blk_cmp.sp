* blk_cmp: pump5v_cmp decision time against input size, and its supply current
* Three copies, each with its own divider, VREF = {vref} through 10 kOhm and its own CKC driver
* (CK1-like source through 1 kOhm, kit inv_1 then inv_2, as in benches/comp.sp). Each copy's VOUT
* alternates every period between 5.0 V + d and 5.0 V - d (the trip point VREF/k with k = 6/25;
* steps placed mid-precharge, 1 ns edges), d = 2, 5 and 50 mV at VFB (times 25/6 at VOUT), so SKIP
* toggles every period (below ~1 mV the systematic offset and the divider's slow kick recovery can
* hold SKIP; comp measures that region).
* Prints t_dec_<d>_ns: CKC rise (50 %) to SKIP settled (90 % rising, 10 % falling), the worst over
* 8 decisions after settling; idd_ua: average supply current of the 5 mV copy (comparator alone).
Vdd   vdd 0 pwl(0 0 200n {vdd})
Vdd5  vdd5 0 pwl(0 0 200n {vdd})
Vck   cks 0 pulse(0 {vdd} 0 100p 100p 9.4n 20n)
Rck1  cks ck1 1k
Rck2  cks ck2 1k
Rck3  cks ck3 1k
Vref  vrefs 0 pwl(0 0 200n {vref})
Rref1 vrefs vref1 10k
Rref2 vrefs vref2 10k
Rref3 vrefs vref3 10k
* copy 1: d = 2 mV at VFB (8.333 mV at VOUT)
Xi11  ck1 0 0 vdd vdd ckb1 sky130_fd_sc_hd__inv_1
Xi12  ckb1 0 0 vdd vdd ckc1 sky130_fd_sc_hd__inv_2
Vo1   vo1 0 pulse(4.991667 5.008333 14n 1n 1n 19n 40n)
Xd1   vo1 vfb1 0 pump5v_div
Xc1   ckc1 vfb1 vref1 skip1 vdd 0 pump5v_cmp
Xl1   skip1 0 0 vdd vdd sb1 sky130_fd_sc_hd__inv_1
* copy 2: d = 5 mV (20.833 mV at VOUT); own supply for idd_ua
Xi21  ck2 0 0 vdd vdd ckb2 sky130_fd_sc_hd__inv_1
Xi22  ckb2 0 0 vdd vdd ckc2 sky130_fd_sc_hd__inv_2
Vo2   vo2 0 pulse(4.979167 5.020833 14n 1n 1n 19n 40n)
Xd2   vo2 vfb2 0 pump5v_div
Xc2   ckc2 vfb2 vref2 skip2 vdd5 0 pump5v_cmp
Xl2   skip2 0 0 vdd vdd sb2 sky130_fd_sc_hd__inv_1
* copy 3: d = 50 mV (208.333 mV at VOUT)
Xi31  ck3 0 0 vdd vdd ckb3 sky130_fd_sc_hd__inv_1
Xi32  ckb3 0 0 vdd vdd ckc3 sky130_fd_sc_hd__inv_2
Vo3   vo3 0 pulse(4.791667 5.208333 14n 1n 1n 19n 40n)
Xd3   vo3 vfb3 0 pump5v_div
Xc3   ckc3 vfb3 vref3 skip3 vdd 0 pump5v_cmp
Xl3   skip3 0 0 vdd vdd sb3 sky130_fd_sc_hd__inv_1
.save v(vdd) v(ckc1) v(ckc2) v(ckc3) v(skip1) v(skip2) v(skip3) i(Vdd5)
.tran 10p 1.2u uic
.control
run
let vd = v(vdd)[length(v(vdd))-1]
let vh = 0.5*vd
let v9 = 0.9*vd
let v1 = 0.1*vd
foreach c 1 2 3
  let worst = 0
  foreach k 0 1 2 3 4 5 6 7
    let td = 1000n + $k*20n
    meas tran tr when v(ckc$c)=$&vh rise=1 td=$&td
    if $k % 2 = 0
      meas tran ts when v(skip$c)=$&v1 fall=1 td=$&tr
    else
      meas tran ts when v(skip$c)=$&v9 rise=1 td=$&tr
    end
    let dt = (ts - tr)*1e9
    if dt > worst
      let worst = dt
    end
  end
  set w$c = $&worst
end
echo "t_dec_2mv_ns = $w1"
echo "t_dec_5mv_ns = $w2"
echo "t_dec_50mv_ns = $w3"
meas tran iavg avg i(Vdd5) from=1000n to=1160n
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
