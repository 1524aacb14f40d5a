.subckt pump5v_gate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS
Xfo CK1 OVR VSS VSS VDD VDD OVQ sky130_fd_sc_hd__dfxtp_1
Xff CK1 EN VSS VSS VDD VDD q sky130_fd_sc_hd__dfxtp_1
Xfs CKW SKIP VSS VSS VDD VDD s sky130_fd_sc_hd__dfxtp_1
Xinv q VSS VSS VDD VDD DIS sky130_fd_sc_hd__inv_2
Xg DIS s VSS VSS VDD VDD HOLD sky130_fd_sc_hd__or2_1
Xcnt_reg_0 CK1 q VSS VSS VDD VDD cnt_0 sky130_fd_sc_hd__dfxtp_1
Xrb cnt_0 VSS VSS VDD VDD RUN sky130_fd_sc_hd__buf_1
Xsb HIC VSS VSS VDD VDD SKW sky130_fd_sc_hd__buf_1
Xfa CK1 AMP VSS VSS VDD VDD FULL sky130_fd_sc_hd__dfxtp_1
.ends pump5v_gate
