div_ratio: pump5v_div's ratio at DC against its nominal k = 6/25, VOUT held at 5.0 V
Vout vout 0 dc 5.0
Xdiv vout vfb 0 pump5v_div
.save v(vout) v(vfb) i(Vout)
.control
op
let knom = 6/25
let ratio = v(vfb)/v(vout)
let err = (ratio/knom - 1)*100
let idiv = -i(Vout)*1e6
echo "ratio = $&ratio"
echo "ratio_err_pct = $&err"
echo "idiv_ua = $&idiv"
.endc
.end
