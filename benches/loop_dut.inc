* The loop under test in the loop benches start, reg, step and reenable (docs/design.md,
* "Benches"): the blocks of the top cell, wired as cells/pump5v.spice wires them, less the
* overload supervisor pump5v_sup, whose hiccup output HIC is held low here through 1 kOhm, and
* whose inputs load RUN, SKW and OVQ as estimates (4, 2 and 2 kit-cell inputs with their wire). The
* supervisor is 51 kit cells (about 550 transistors against about 290 in all the other blocks):
* with it, each loop run took 2.9 times as long (a 0.3 us reg run at tt: 34.0 s against 11.7 s,
* the same 6,400 time points; ngspice's device load time grew with the transistor count), which
* the 30 min CI can't hold. It does not act in a loop run: each bench prints the longest run of
* periods without a SKIP (noskip_max, against the supervisor's limits of 64 and 512), and
* pump5v_sup runs as transistors in its own bench, blk_sup. tests/test_loop_dut.py holds the
* wiring below equal to the top cell's.
.subckt pump5v_loop VOUT VREF CK1 CK2 EN AMP VDD VSS
Xdrv  CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS pump5v_clkdrv
Xamp  FULL VREF VDDP VDD VSS pump5v_amp
Xcore VDD VOUT P1 P2 DIS VSS pump5v_core
Xdiv  VOUT VFB VSS pump5v_div
Xcmp  CKC VFB VREF SKIP VDD VSS pump5v_cmp
Xovp  VOUT VREF CK1 OVR VDD VSS pump5v_ovp
Xgate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS pump5v_gate
* the supervisor's place
Rhic HIC VSS 1k
Crun RUN VSS 10f
Cskw SKW VSS 5f
Covq OVQ VSS 5f
.ends pump5v_loop
Xdut vout vref ck1 ck2 en amp vdd 0 pump5v_loop
