* a made-up two-flop pump5v_ctrl for tests/test_logic_benches.py
.subckt pump5v_ctrl CK1 CKW EN SKIP HOLD DIS
+ READY VDD VSS
X_1_ CK1 EN VSS VSS VDD VDD en_meta sky130_fd_sc_hd__dfxtp_1
X_2_ CK1 en_meta VSS VSS VDD VDD en_sync sky130_fd_sc_hd__dfxtp_1
* X_3_ CK1 a VSS VSS VDD VDD b sky130_fd_sc_hd__dfxtp_1
X_4_ en_sync VSS VSS VDD VDD DIS sky130_fd_sc_hd__clkinv_1
.ends pump5v_ctrl
