// pump5v_gate: the regulation path of pump5v's logic: the enable synchroniser, SKIP taken at the
// window clock, the gating outputs HOLD and DIS, and FULL for the clock-amplitude regulator
// (docs/design.md, "The logic").
//
//   - EN is asynchronous. A two-flop synchroniser clocked on CK1 rising takes BOTH of its edges,
//     so HOLD and DIS move only just after a CK1 rising edge, while CK1 is high and CK2 is low:
//     P1 is already high and P2 already low, no phase is cut short, no runt pulse reaches the
//     driver chains (docs/design.md, "The technique").
//   - There is NO asynchronous clear. EN low for two CK1 periods is the reset: both flops then
//     hold 0, so HOLD = DIS = 1 (pump frozen in its CK1 state, output discharged). EN stays low
//     through power-up.
//   - SKIP (the comparator's latch, decided at CKC, about 3 ns into CK1-high) is taken by a flop
//     on CKW's rising edge (skip_w). CKW is CKC delayed by an inverter chain in pump5v_clkdrv
//     matched to CKC's own, so it tracks the corners: 5.2 ns after CK1 rises at tt, 6.6 ns at
//     ss_cold, 4.5 ns at ff_hot (blk_clkdrv). HOLD then moves at CKW plus a flop and a gate
//     delay, at least 2 ns before CK1 falls at every corner, however late a near-tie decision
//     resolves: a decision that misses CKW acts one period later, and never cuts a phase.
//   - HIC, the overload hiccup from pump5v_sup, forces HOLD and DIS; it changes only on CK1
//     rising, inside the same window as en_sync.
//       HOLD = ~en_sync | skip_w | HIC   (freeze the pump in its CK1 state)
//       DIS  = ~en_sync | HIC            (turn on the core's output discharge NMOS)
//     HOLD is registered: the flop hold_w takes ~en_sync | SKIP | HIC at CKW, so HOLD is a
//     flop's output with no gate after it (a gate after the SKIP flop left HOLD 1.4 ns before CK1
//     fell at the kit's slow Liberty in the flow, short of the 2 ns window: docs/failures.md).
//     en_sync and HIC move at CK1 rising, before CKW, so HOLD follows them at CKW of the same
//     period, still while CK1 is high (P1 is high and P2 low then whatever HOLD is). hold_w has
//     no reset: after EN has been low for two CK1 periods it is 1 from the next CKW.
//   - RUN and SKW are what pump5v_sup counts with: RUN = en_meta & en_sync (enabled, and not in
//     the period in which en_sync rises or falls, so the supervisor's registers clear at the
//     same CK1 edge as en_sync moves, and after the second CK1 edge of the reset), SKW = skip_w.
//     The supervisor reads SKW only at a CK1 edge with RUN high and its hiccup low, and then
//     en_sync was 1 and HIC 0 at the CKW before it too, so there skip_w equals hold_w.
//   - skip_w, SKIP taken at the same CKW edge as hold_w, feeds both counters (the supervisor's
//     and quiet below), so hold_w drives the HOLD port alone: with the counters' gates on it too,
//     CKW to HOLD left no slack at the kit's slow Liberty in the flow (docs/failures.md). A
//     decision landing exactly at CKW can then be read one way by HOLD and the other by the
//     counters, which shifts a count by one period.
//   - FULL asks the clock-amplitude regulator for full swing (VDD on the drivers' output stages)
//     instead of its floor:
//       FULL = ~AMP | (no SKIP since enable or retry) | (no SKIP for FULL_PERIODS periods)
//     FULL is a flop on CK1, set while RUN is low, during the hiccup and while AMP is low,
//     cleared by a SKIP (skip_w read at CK1, as the supervisor reads it), and set again at the
//     CK1 edge that ends the FULL_PERIODS-th period without one, counted by quiet. The flag "no
//     SKIP since enable or retry" is FULL itself: only a SKIP clears it. FULL moves only just
//     after CK1 rises, with no gate after the flop. AMP is static but asynchronous, so it passes
//     two synchroniser flops on CK1 first. quiet wraps freely while FULL is set (a SKIP clears
//     both), so FULL_PERIODS need not be a power of two.
module pump5v_gate (
    input  logic CK1,   // pump clock phase 1 (50 MHz); the synchroniser's clock
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 5.2 ns at tt
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic AMP,   // asynchronous, static: 1 regulates the clock amplitude, 0 full swing
    input  logic SKIP,  // comparator latch output, held from one CKC decision to the next
    input  logic HIC,   // overload hiccup from pump5v_sup
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS,   // 1: discharge VOUT to VSS
    output logic FULL,  // 1: full clock swing, 0: the regulator's floor
    output logic RUN,   // to pump5v_sup: enabled (en_meta & en_sync)
    output logic SKW    // to pump5v_sup: SKIP taken at CKW
);
  localparam int unsigned FULL_PERIODS = 8;  // periods without a SKIP before full swing
  localparam int unsigned WIDTH = $clog2(FULL_PERIODS);

  logic en_meta;   // first synchroniser flop (may go metastable; resolves within a period)
  logic en_sync;   // second synchroniser flop
  logic hold_w;    // HOLD, taken at CKW: ~en_sync | SKIP | HIC
  logic skip_w;    // SKIP, taken at CKW: for the counters
  logic amp_meta;  // AMP synchroniser
  logic amp_sync;
  logic full_q;    // FULL
  logic [WIDTH-1:0] quiet;  // periods without a SKIP since the last, modulo 2^WIDTH

  always_ff @(posedge CK1) begin
    en_meta  <= EN;
    en_sync  <= en_meta;
    amp_meta <= AMP;
    amp_sync <= amp_meta;
    quiet    <= (!RUN || skip_w) ? '0 : quiet + 1'b1;
    full_q   <= !RUN || HIC || !amp_sync ||
                (!skip_w && (full_q || quiet == WIDTH'(FULL_PERIODS - 1)));
  end

  always_ff @(posedge CKW) begin
    hold_w <= ~en_sync | SKIP | HIC;
    skip_w <= SKIP;
  end

  assign HOLD = hold_w;
  assign DIS  = ~en_sync | HIC;
  assign FULL = full_q;
  assign RUN  = en_meta & en_sync;
  assign SKW  = skip_w;
endmodule
