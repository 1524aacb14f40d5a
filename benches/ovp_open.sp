* ovp_open: pump5v with the main divider's top open (row ovp_open_peak)
* The divider's top is cut from VOUT, so its tap falls to VSS through the string's lower part,
* the comparator never asks for a SKIP, and FULL stays high. Only the over-voltage stop holds
* VOUT. The harness is benches/loop_dut.inc's with the divider's VOUT port on a node of its own.
.subckt pump5v_loop_open VOUT VREF CK1 CK2 EN AMP VDD VSS
Xdrv  CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS pump5v_clkdrv
Xamp  FULL VREF VDDP VDD VSS pump5v_amp
Xcore VDD VOUT P1 P2 DIS VSS pump5v_core
Xdiv  DTOP VFB VSS pump5v_div
Xcmp  CKC VFB VREF SKIP VDD VSS pump5v_cmp
Xovp  VOUT VREF CK1 OVR VDD VSS pump5v_ovp
Xgate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS pump5v_gate
* the supervisor's place
Rhic HIC VSS 1k
Crun RUN VSS 10f
Cskw SKW VSS 5f
Covq OVQ VSS 5f
.ends pump5v_loop_open
Xdut vout vref ck1 ck2 en amp vdd 0 pump5v_loop_open
.include $ROOT/benches/loop_sources.inc
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Iload vout 0 {iload}
.include $ROOT/benches/loop_ic.inc
* VOUT preset 0.1 V under the stop's 5.6 V, so the first trip comes within a few periods; the cut
* string preset at 0 V
.param vo0 = 5.5
.param vdiv0 = 0
.include $ROOT/benches/loop_save.inc
* 0.3 us holds the climb, the first trip and its overshoot (its peak by 0.15 us at tt), and at
* 50 uA a second trip
.tran 50p 0.3u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.dat all
quit
.endc
.end
