* blk_div: pump5v_div ratio at DC and its flatness to 100 MHz, loaded by the comparator's input
* The divider is loaded as in the loop: VFB on pump5v_cmp's input gate (comparator held in
* precharge, CKC low, the state it rests in half the period), VREF = {vref} through 10 kOhm.
* VOUT is an ideal 5.0 V source (AC 1): the pump's output is stiff (50 pF) at these frequencies.
* Prints: ratio (DC, VFB/VOUT), ratio_err_50m_pct and ratio_err_100m_pct (|H(f)|/ratio - 1, AC),
* ratio_err_max_pct (largest |error| from 1 kHz to 100 MHz), idiv_ua (divider current at 5.0 V).
Vdd  vdd 0 {vdd}
Vout vout 0 dc 5.0 ac 1
Vckc ckc 0 0
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xdiv vout vfb 0 pump5v_div
Xcmp ckc vfb vref skip vdd 0 pump5v_cmp
.save v(vout) v(vfb) i(Vout)
.control
op
let ratio = v(vfb)/v(vout)
let idiv = -i(Vout)*1e6
echo "ratio = $&ratio"
echo "idiv_ua = $&idiv"
set rdc = $&ratio
ac dec 50 1k 100Meg
let h = mag(v(vfb))
let err = (h/$rdc - 1)*100
meas ac e50 find err at=50e6
meas ac e100 find err at=100e6
let aerr = abs(err)
let emax = vecmax(aerr)
echo "ratio_err_50m_pct = $&e50"
echo "ratio_err_100m_pct = $&e100"
echo "ratio_err_max_pct = $&emax"
.endc
.end
