* pump5v: top cell of the regulated 5.0 V photodiode bias pump (hand-written wiring only).
* Benches .include this file; every block below is a [[cell]] of signoff/pump5v.toml.
*
*   CK1, CK2  two-phase 50 MHz clocks from the chip (bench: through 1 kOhm, 100 ps edges)
*   EN        asynchronous enable; low for two CK1 periods is the logic's reset
*   VREF      1.2 V reference (bench: through 10 kOhm); decoupled inside both comparators
*   VOUT      regulated 5.0 V rail, 50 pF and 0 to 50 uA of photodiode bias load outside
*   READY     1 once the output has reached regulation (the first SKIP after enable or a retry);
*             0 while disabled, through the overload hiccup, and from an over-voltage stop until a
*             later SKIP with OVR low. A report only: nothing reads it.
.subckt pump5v VOUT VREF CK1 CK2 EN AMP VDD VSS READY
* drivers: P1 = CK1 OR HOLD, P2 = CK2 AND NOT HOLD, tapered chains into the bottom plates;
* CKC = CK1 + ~3 ns (the comparator's clock), CKW = CKC + ~2.1 ns by a matched chain (the window)
Xdrv  CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS pump5v_clkdrv
* plate supply of the output stages: the floor, or VDD while FULL
Xamp  FULL VREF VDDP VDD VSS pump5v_amp
* four Pelliconi stages from VDD, discharge NMOS on DIS
Xcore VDD VOUT P1 P2 DIS VSS pump5v_core
* res_high_po divider, VFB = k*VOUT, k = 6/25
Xdiv  VOUT VFB VSS pump5v_div
* StrongARM comparator clocked by CKC: SKIP = 1 when VFB > VREF
Xcmp  CKC VFB VREF SKIP VDD VSS pump5v_cmp
* over-voltage stop: its own string and comparator on its own clock from CK1, OVR above 5.6 V
Xovp  VOUT VREF CK1 OVR VDD VSS pump5v_ovp
* logic (rtl/pump5v_ctrl.sv, synthesised onto sky130_fd_sc_hd as two cells): the regulation path,
* HOLD = NOT en_sync OR SKIP OR HIC taken at CKW's rise, set at CK1's rise by OVR, DIS = NOT en_sync
* OR HIC; and the overload supervisor, HIC (the hiccup) and READY, counting periods without a SKIP
Xgate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS pump5v_gate
Xsup  CK1 EN RUN SKW OVQ HIC READY VDD VSS pump5v_sup
.ends pump5v
