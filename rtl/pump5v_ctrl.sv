// pump5v_ctrl: enable synchroniser and pulse-skip gating of the pump5v charge pump.
//
// HOLD and DIS only (READY and the overload hiccup come later).
//   - EN is asynchronous. A two-flop synchroniser clocked on CK1 rising takes BOTH of its edges,
//     so DIS and the enable part of HOLD move only just after a CK1 rising edge, while CK1 is
//     high and CK2 is low: P1 is already high and P2 already low, no phase is cut short, no runt
//     pulse reaches the driver chains (docs/design.md, "The technique").
//   - There is NO asynchronous clear. EN low for two CK1 periods is the reset: both flops then
//     hold 0, so HOLD = DIS = 1 (pump frozen in its CK1 state, output discharged). EN stays low
//     through power-up.
//   - SKIP (the comparator's latch, decided at CKC, about 3 ns into CK1-high) is taken by a flop
//     on CKW's rising edge (skip_w). CKW is CKC delayed by an inverter chain in pump5v_clkdrv
//     matched to CKC's own, so it tracks the corners: 5.2 ns after CK1 rises at tt, 6.6 ns at
//     ss_cold, 4.5 ns at ff_hot (blk_clkdrv). HOLD then moves at CKW plus a flop and a gate delay, at least
//     2 ns before CK1 falls at every corner, however late a near-tie decision resolves: a
//     decision that misses CKW acts one period later, and never cuts a phase.
//   - HOLD = ~en_sync | skip_w  (skip_w = 1: VFB > VREF, freeze the pump in its CK1 state)
//   - DIS  = ~en_sync          (turns on the core's output discharge NMOS while disabled)
//   skip_w has no reset: before the first CKW edge it is unknown, but HOLD is 1 then anyway
//   (en_sync is 0 through the two-period reset, and CKW runs whenever CK1 does).
//
// To come with READY and the hiccup: during a hiccup DIS must also be high,
// DIS = ~en_sync | hiccup, taken from the same register that forces HOLD
// (HOLD = ~en_sync | skip_w | hiccup), so that a frozen pump's output is clamped to VSS and the
// load cannot drag VOUT below ground.
module pump5v_ctrl (
    input  logic CK1,   // pump clock phase 1 (50 MHz); the synchroniser's clock
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 5.2 ns at tt
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic SKIP,  // comparator latch output, held from one CKC decision to the next
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS    // 1: discharge VOUT to VSS
);
  logic en_meta;   // first synchroniser flop (may go metastable; resolves within a period)
  logic en_sync;   // second synchroniser flop
  logic skip_w;    // SKIP taken at CKW

  always_ff @(posedge CK1) begin
    en_meta <= EN;
    en_sync <= en_meta;
  end

  always_ff @(posedge CKW) begin
    skip_w <= SKIP;
  end

  assign HOLD = ~en_sync | skip_w;
  assign DIS  = ~en_sync;
endmodule
