.subckt pump5v_ctrl CK1 EN SKIP HOLD DIS VDD VSS
Xff CK1 EN VSS VSS VDD VDD q sky130_fd_sc_hd__dfxtp_1
Xinv q VSS VSS VDD VDD DIS sky130_fd_sc_hd__inv_2
Xg DIS SKIP VSS VSS VDD VDD HOLD sky130_fd_sc_hd__or2_1
.ends pump5v_ctrl
