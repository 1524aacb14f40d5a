// Logic of pump5v as the top cell wires it: pump5v_gate and pump5v_sup.
module pump5v_ctrl (
    input  logic CK1,   // pump clock phase 1 (50 MHz)
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 4.8 ns at tt
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic AMP,   // asynchronous, static: 1 regulates the clock amplitude, 0 full swing
    input  logic SKIP,  // comparator latch output
    input  logic OVR,   // over-voltage latch output (pump5v_ovp), settles 6 to 8 ns after CK1 rises
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS,   // 1: discharge VOUT to VSS
    output logic FULL,  // 1: full clock swing, 0: the amplitude regulator's floor
    output logic READY  // 1: the output has reached regulation
);
  logic hic, run, skw, ovq;

  // The two are synthesised as separate cells, so that the loop benches can run the gating path
  // with the supervisor's output held low.
  pump5v_gate u_gate (.CK1, .CKW, .EN, .AMP, .SKIP, .OVR, .HIC(hic), .HOLD, .DIS, .FULL,
                      .RUN(run), .SKW(skw), .OVQ(ovq));
  pump5v_sup  u_sup  (.CK1, .EN, .RUN(run), .SKW(skw), .OVQ(ovq), .HIC(hic), .READY);
endmodule
