// pump5v_ctrl: the logic of pump5v, as the top cell cells/pump5v.spice wires it: the regulation
// path pump5v_gate (synchroniser, SKIP at the window clock, HOLD, DIS and FULL) and the overload
// supervisor pump5v_sup (READY and the hiccup). docs/design.md, "The logic".
//
//   HOLD  = ~en_sync | skip_w | hiccup   (registered at CKW)
//   DIS   = ~en_sync | hiccup
//   FULL  = ~AMP | no SKIP since enable or retry | no SKIP for 8 periods   (registered at CK1)
//   READY = EN & a SKIP since enable or retry (falls with EN and when the hiccup starts)
//
// The two are synthesised as two cells (rtl/synth.tcl), so that the loop benches that regulate
// can hold the gating path with the supervisor's output held low (docs/design.md, "Benches");
// this module is what the logic's own checks (the model's bench, the reset test, the flow) take.
module pump5v_ctrl (
    input  logic CK1,   // pump clock phase 1 (50 MHz)
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 5.2 ns at tt
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic AMP,   // asynchronous, static: 1 regulates the clock amplitude, 0 full swing
    input  logic SKIP,  // comparator latch output
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS,   // 1: discharge VOUT to VSS
    output logic FULL,  // 1: full clock swing, 0: the amplitude regulator's floor
    output logic READY  // 1: the output has reached regulation
);
  logic hic, run, skw;

  pump5v_gate u_gate (.CK1, .CKW, .EN, .AMP, .SKIP, .HIC(hic), .HOLD, .DIS, .FULL, .RUN(run),
                      .SKW(skw));
  pump5v_sup  u_sup  (.CK1, .EN, .RUN(run), .SKW(skw), .HIC(hic), .READY);
endmodule
