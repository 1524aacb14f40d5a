// pump5v_ctrl: enable synchroniser and pulse-skip gating of the pump5v charge pump.
//
// First milestone: HOLD and DIS only.
//   - EN is asynchronous. A two-flop synchroniser clocked on CK1 rising takes BOTH of its edges,
//     so HOLD and DIS move only just after a CK1 rising edge, while CK1 is high and CK2 is low:
//     P1 is already high and P2 already low, no phase is cut short, no runt pulse reaches the
//     driver chains (architecture.md, "The technique").
//   - There is NO asynchronous clear. EN low for two CK1 periods is the reset: both flops then
//     hold 0, so HOLD = DIS = 1 (pump frozen in its CK1 state, output discharged). EN stays low
//     through power-up.
//   - HOLD = ~en_sync | SKIP  (SKIP = 1 while VFB > VREF: freeze the pump in its CK1 state)
//   - DIS  = ~en_sync         (turns on the core's output discharge NMOS while disabled)
//
// Third milestone (not here yet): READY (rises at the first SKIP after enable; falls when EN
// falls or after 64 periods in a row without a SKIP) and the overload hiccup (after such a fall,
// HOLD forced for 1024 periods, then a retry). The rule they must keep, from the second review,
// issue 4 case 2: during a hiccup DIS must also be high, DIS = ~en_sync | hiccup, taken from the
// same register that forces HOLD (HOLD = ~en_sync | SKIP | hiccup), so that a frozen pump's output
// is clamped to VSS and the load cannot drag VOUT below ground.
module pump5v_ctrl (
    input  logic CK1,   // pump clock phase 1 (50 MHz); HOLD/DIS move just after its rising edge
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic SKIP,  // comparator latch output, meant to settle >= 2 ns before CK1 falls
                        // (missed at ss_cold, 0 uA: signoff/pending, skip_settle)
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS    // 1: discharge VOUT to VSS
);
  logic en_meta;   // first synchroniser flop (may go metastable; resolves within a period)
  logic en_sync;   // second synchroniser flop

  always_ff @(posedge CK1) begin
    en_meta <= EN;
    en_sync <= en_meta;
  end

  assign HOLD = ~en_sync | SKIP;
  assign DIS  = ~en_sync;
endmodule
