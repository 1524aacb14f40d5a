* a made-up pump5v_gate (two flops) and pump5v_sup (one flop) for tests/test_logic_benches.py
.subckt pump5v_gate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW
+ OVQ VDD VSS
X_1_ CK1 EN VSS VSS VDD VDD en_meta sky130_fd_sc_hd__dfxtp_1
X_2_ CK1 en_meta VSS VSS VDD VDD en_sync sky130_fd_sc_hd__dfxtp_1
* X_3_ CK1 a VSS VSS VDD VDD b sky130_fd_sc_hd__dfxtp_1
X_4_ en_sync VSS VSS VDD VDD DIS sky130_fd_sc_hd__clkinv_1
.ends pump5v_gate
.subckt pump5v_sup CK1 EN RUN SKW OVQ HIC
+ READY VDD VSS
X_1_ CK1 RUN VSS VSS VDD VDD HIC sky130_fd_sc_hd__dfxtp_1
.ends pump5v_sup
