// Test input for tests/test_ctrl_to_spice.py (written for this project): a tiny netlist in the
// form rtl/synth.tcl writes, with kit cells whose SPICE port order differs from the Verilog order
// and one bit of a bus that Yosys split into an escaped name. It is not the logic of the cell.
module pump5v_gate(EN, CK1, CKW, SKIP, HIC, HOLD, DIS, RUN, SKW, FULL, AMP, OVR, OVQ);
  input EN;
  wire EN;
  input CK1;
  wire CK1;
  input CKW;
  wire CKW;
  input SKIP;
  wire SKIP;
  input HIC;
  wire HIC;
  output HOLD;
  wire HOLD;
  output DIS;
  wire DIS;
  output RUN;
  wire RUN;
  output SKW;
  wire SKW;
  output FULL;
  wire FULL;
  input AMP;
  wire AMP;
  input OVR;
  wire OVR;
  output OVQ;
  wire OVQ;
  sky130_fd_sc_hd__dfxtp_1 fo (
    .Q(OVQ),
    .D(OVR),
    .CLK(CK1)
  );
  wire q;
  sky130_fd_sc_hd__dfxtp_1 ff (
    .Q(q),
    .D(EN),
    .CLK(CK1)
  );
  wire s;
  sky130_fd_sc_hd__dfxtp_1 fs (
    .Q(s),
    .D(SKIP),
    .CLK(CKW)
  );
  sky130_fd_sc_hd__inv_2 inv (
    .Y(DIS),
    .A(q)
  );
  sky130_fd_sc_hd__or2_1 g (
    .X(HOLD),
    .B(s),
    .A(DIS)
  );
  wire \cnt[0] ;
  sky130_fd_sc_hd__dfxtp_1 \cnt_reg[0]  (
    .Q(\cnt[0] ),
    .D(q),
    .CLK(CK1)
  );
  sky130_fd_sc_hd__buf_1 rb (
    .X(RUN),
    .A(\cnt[0] )
  );
  sky130_fd_sc_hd__buf_1 sb (
    .X(SKW),
    .A(HIC)
  );
  sky130_fd_sc_hd__dfxtp_1 fa (
    .Q(FULL),
    .D(AMP),
    .CLK(CK1)
  );
endmodule
