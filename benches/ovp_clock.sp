* ovp_clock: pump5v with the main comparator's clock held low (row ovp_clock_peak)
* CKC stuck low leaves the main comparator in its precharge, so its latch holds SKIP at 0 and the
* pump runs every period. Only the over-voltage stop, on its own clock from CK1, holds VOUT. The
* harness is benches/loop_dut.inc's with the comparator's CKC input on VSS.
.subckt pump5v_loop_ckc VOUT VREF CK1 CK2 EN AMP VDD VSS
Xdrv  CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS pump5v_clkdrv
Xamp  FULL VREF VDDP VDD VSS pump5v_amp
Xcore VDD VOUT P1 P2 DIS VSS pump5v_core
Xdiv  VOUT VFB VSS pump5v_div
Xcmp  VSS VFB VREF SKIP VDD VSS pump5v_cmp
* the comparator's clock input left on CKC (its gates and wire, about 18 fF)
Cckc  CKC VSS 18f
Xovp  VOUT VREF CK1 OVR VDD VSS pump5v_ovp
Xgate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS pump5v_gate
* the supervisor's place
Rhic HIC VSS 1k
Crun RUN VSS 10f
Cskw SKW VSS 5f
Covq OVQ VSS 5f
.ends pump5v_loop_ckc
Xdut vout vref ck1 ck2 en amp vdd 0 pump5v_loop_ckc
.include $ROOT/benches/loop_sources.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Iload vout 0 {iload}
.include $ROOT/benches/loop_ic.inc
* VOUT preset 0.1 V under the stop's 5.6 V, the main comparator's latch at SKIP = 0
.param vo0 = 5.5
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd} v(xdut.xcmp.sb)={vdd} v(xdut.skip)=0
.include $ROOT/benches/loop_save.inc
.tran 50p 0.3u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
