// reset_tb: pump5v_ctrl (rtl/pump5v_ctrl.sv) from power-up in Icarus, every register X, EN low.
// EN stays low for two CK1 periods (the reset: docs/design.md, "The logic") with CKW running, SKIP
// and OVR driven (0 in the first period, 1 in the second) and AMP high, then the outputs and every
// register bit, read hierarchically, are checked for X or Z. Prints one line per bit and
//   unknown_outputs = N
// which benches/reset/reset.py reads. Clocks as the transistor benches' (50 % points): CK1 high
// from 0.05 to 9.55 ns each 20 ns, CKW 5.2 ns after CK1 (tt).
`timescale 1ps/1ps
module reset_tb;
  logic CK1 = 1'b0, CKW = 1'b0, EN = 1'b0, AMP = 1'b1, SKIP = 1'b0, OVR = 1'b0;
  wire  HOLD, DIS, FULL, READY;
  int   unknown = 0, checked = 0;

  pump5v_ctrl dut (.CK1, .CKW, .EN, .AMP, .SKIP, .OVR, .HOLD, .DIS, .FULL, .READY);

  always begin #50;   CK1 = 1'b1; #9500; CK1 = 1'b0; #10450; end
  always begin #5250; CKW = 1'b1; #9500; CKW = 1'b0; #5250;  end

  task automatic check(string name, logic value);
    checked++;
    if ($isunknown(value)) unknown++;
    $display("bit %s = %b", name, value);
  endtask

  initial begin
    #20000;                   // SKIP and OVR driven both ways during the reset
    SKIP = 1'b1;
    OVR  = 1'b1;
    #20000;                   // t = 40 ns: two CK1 periods (edges at 0.05 and 20.05 ns)
    check("HOLD", HOLD);
    check("DIS", DIS);
    check("FULL", FULL);
    check("READY", READY);
    check("en_meta", dut.u_gate.en_meta);
    check("en_sync", dut.u_gate.en_sync);
    check("hold_w", dut.u_gate.hold_w);
    check("ovr_q", dut.u_gate.ovr_q);
    check("skip_w", dut.u_gate.skip_w);
    check("full_q", dut.u_gate.full_q);
    for (int i = 0; i < $bits(dut.u_gate.quiet); i++) check($sformatf("quiet[%0d]", i), dut.u_gate.quiet[i]);
    check("hiccup", dut.u_sup.hiccup);
    check("seen", dut.u_sup.seen);
    check("ready_q", dut.u_sup.ready_q);
    for (int i = 0; i < $bits(dut.u_sup.count); i++) check($sformatf("count[%0d]", i), dut.u_sup.count[i]);
    $display("register bits checked: %0d", checked - 4);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
