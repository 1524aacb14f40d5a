* blk_amp: pump5v_amp with the clock drivers and the pump core as its load
* SUPPLIES
* The regulator has its own supply source, so its quiescent current is read apart from the drivers'.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdda vdda 0 pwl(0 0 20n {vdd})
Vss vss 0 0

* STIMULUS
.include $ROOT/benches/loop_sources.inc
* FULL high through power-up, low from 300 ns, high again from 1260 ns
Vfull fulls 0 pwl(0 0 20n {vdd} 300n {vdd} 300.1n 0 1260n 0 1260.1n {vdd})
Rfull fulls full 1k
* HOLD released at 703 ns and set again at 1103 ns, both while CK1 is high
Vhold holds 0 pwl(0 0 20n {vdd} 703n {vdd} 703.1n 0 1103n 0 1103.1n {vdd})
Rhold holds hold 1k
Vdis diss 0 0
Rdis diss dis 1k
* 0.4 mA on the floor with the pump frozen, then 0.5 mA through the FULL switch
Isink vddp 0 pwl(0 0 1110n 0 1111n 0.4m 1290n 0.4m 1291n 0.5m)
* VOUT held near its regulated level, so every release delivers what the plates allow
Vo vos 0 4.9
Ro vos vout 1k

* DEVICES UNDER TEST
Xamp full vref vddp vdda vss pump5v_amp
Xdrv ck1 ck2 hold p1 p2 ckc ckw vddp vdd vss pump5v_clkdrv
Xcore vdd vout p1 p2 dis vss pump5v_core

* CORE PRESET
* The pump frozen in its CK1 state at VOUT = 4.9 V, stage outputs evenly spaced: A nodes have
* delivered and sit low by the plate step still to come, B nodes have refilled.
.param vfl = {vdd < 1.71 ? 1.5 : (vdd > 1.89 ? 1.25 : 1.4)}
.param vst = {(4.9 - vdd)/4}
.ic v(xcore.v1)={vdd + vst} v(xcore.v2)={vdd + 2*vst} v(xcore.v3)={vdd + 3*vst} v(vout)=4.9
+ v(xcore.xs1_a)={vdd + vst - 0.99*vfl} v(xcore.xs1_b)={vdd} v(xcore.xs1_w)={vdd + vst}
+ v(xcore.xs2_a)={vdd + 2*vst - 0.99*vfl} v(xcore.xs2_b)={vdd + vst} v(xcore.xs2_w)={vdd + 2*vst}
+ v(xcore.xs3_a)={vdd + 3*vst - 0.99*vfl} v(xcore.xs3_b)={vdd + 2*vst} v(xcore.xs3_w)={vdd + 3*vst}
+ v(xcore.xs4_a)={4.9 - 0.99*vfl} v(xcore.xs4_b)={vdd + 3*vst} v(xcore.xs4_w)=4.9
+ v(xcore.xs1_pw)={vdd} v(xcore.xs2_pw)={vdd + vst} v(xcore.xs3_pw)={vdd + 2*vst} v(xcore.xs4_pw)={vdd + 3*vst}

.save v(vdd) v(vddp) v(full) v(hold) v(vref) i(vdda) i(vo)
.save v(xamp.xb.t) v(xamp.xb.m)
.tran 50p 1.45u 0 50p uic
.control
run

* FROZEN FLOOR
meas tran floor avg v(vddp) from=640n to=700n
meas tran vt avg v(xamp.xb.t) from=640n to=700n
meas tran vm avg v(xamp.xb.m) from=640n to=700n
meas tran vrf avg v(vref) from=640n to=700n
meas tran iqa avg i(vdda) from=640n to=700n
meas tran vlowfull min v(vddp) from=300n to=700n

* PUMPING EVERY PERIOD
meas tran vmin min v(vddp) from=703n to=1103n
meas tran iout avg i(vo) from=1003n to=1103n
meas tran idda avg i(vdda) from=1003n to=1103n

* FROZEN, 0.4 MA
meas tran floorload avg v(vddp) from=1230n to=1260n

* FULL HIGH, 0.5 MA
meas tran vfull avg v(vddp) from=1400n to=1450n
meas tran vdfull avg v(vdd) from=1400n to=1450n

* FIGURES
* The cell sets VDDP on T = |Vtp| + VREF/3 and leaves out the 1/alpha of the floor's equation
* (alpha 0.992 for the extracted core), about -11 mV of floor_err at tt.
let vtp = vt - vm
let expected = (vtp + vrf/3)/0.992
let err = (floor - expected)*1e3
let dip = floor - vmin
let under = floor - vlowfull
let drop = (vdfull - vfull)*1e3
let iq = -iqa*1e6
let idrv = (iqa - idda)*1e6
let ivout = iout*1e6
echo "vddp_floor = $&floor"
echo "vddp_floor_load = $&floorload"
echo "vddp_floor_expected = $&expected"
echo "vddp_floor_err_mv = $&err"
echo "replica_vtp = $&vtp"
echo "vddp_dip_max = $&dip"
echo "vddp_undershoot = $&under"
echo "full_drop_mv = $&drop"
echo "iq_ua = $&iq"
echo "idrv_ua = $&idrv"
echo "iout_ua = $&ivout"
set floorv = "$&floor"

* END-OF-HALF-PERIOD SAMPLES
* A plate's level at the end of its high half-period sets its packet, so VDDP is sampled 0.3 ns
* before CK1 falls and before CK2 falls (9.25 and 19.25 ns into each period, points 185 and 385 of
* the 50 ps grid). vddp_sag is the floor less the lowest sample after the release.
linearize v(vddp)
let n = floor(time/50p + 0.5)
let phase = n - 400*floor(n/400)
let sample = (phase eq 185) | (phase eq 385)
let pumping = sample & (time gt 703n) & (time lt 1103n)
let vlow = vecmin(v(vddp) + 10*(1 - pumping))
let sag = $floorv - vlow
let npumping = mean(pumping)*length(pumping)
echo "vddp_sag = $&sag"
echo "samples_pumping = $&npumping"
.endc
.end
