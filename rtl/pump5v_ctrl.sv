// pump5v_ctrl: enable synchroniser, pulse-skip gating, READY and the overload hiccup of the
// pump5v charge pump (docs/design.md, "The logic").
//
//   - EN is asynchronous. A two-flop synchroniser clocked on CK1 rising takes BOTH of its edges,
//     so HOLD and DIS move only just after a CK1 rising edge, while CK1 is high and CK2 is low:
//     P1 is already high and P2 already low, no phase is cut short, no runt pulse reaches the
//     driver chains (docs/design.md, "The technique").
//   - There is NO asynchronous clear. EN low for two CK1 periods is the reset: after the second
//     CK1 edge en_meta and en_sync hold 0, and every other register of the CK1 domain is cleared
//     at that edge (the clear reads en_meta, already 0 after the first edge). EN stays low
//     through power-up.
//   - SKIP (the comparator's latch, decided at CKC, about 3 ns into CK1-high) is taken by a flop
//     on CKW's rising edge (skip_w). CKW is CKC delayed by an inverter chain in pump5v_clkdrv
//     matched to CKC's own, so it tracks the corners: 5.2 ns after CK1 rises at tt, 6.6 ns at
//     ss_cold, 4.5 ns at ff_hot (blk_clkdrv). HOLD then moves at CKW plus a flop and a gate
//     delay, at least 2 ns before CK1 falls at every corner, however late a near-tie decision
//     resolves: a decision that misses CKW acts one period later, and never cuts a phase.
//     hold_w has no reset: after EN has been low for two CK1 periods it is 1 from the next CKW.
//   - The overload hiccup. A counter of CK1 periods without a SKIP (skip_w = 0 at the CK1 edge)
//     is armed at every enable and every retry, whatever READY says. Its limit is 512 periods
//     (10.2 us) until the first SKIP, longer than any legal start (188 periods at ss_cold, 250
//     allowed), and 64 periods after it. Reaching the limit (overload, a shorted output, an open
//     divider, VREF too high) starts the hiccup: HOLD and DIS forced for 1024 periods, then a
//     retry as from enable (limit 512 again), again and again while the fault lasts. DIS during
//     the hiccup clamps the frozen output to VSS, so the load can't drag it below ground.
//     One 10-bit counter serves both: the no-SKIP count, and the hiccup's length.
//   - READY rises at the first SKIP after enable (or after a retry) and falls when EN falls
//     (with en_sync) or when the hiccup starts. It only reports: nothing inside reads it.
//   - HOLD = ~en_sync | skip_w | hiccup   (freeze the pump in its CK1 state), registered: the
//     flop hold_w takes ~en_sync | SKIP | hiccup at CKW, so HOLD is a flop's output with no gate
//     after it (a gate after skip_w left HOLD 1.4 ns before CK1 fell at the kit's slow Liberty,
//     short of the 2 ns window: docs/failures.md). en_sync and hiccup move at CK1 rising, before
//     CKW, so HOLD follows them at CKW of the same period, still while CK1 is high. skip_w is
//     hold_w read where en_sync was 1 and hiccup 0 (one flop takes SKIP, so a decision landing
//     at CKW can't be read two ways).
//   - DIS  = ~en_sync | hiccup            (turn on the core's output discharge NMOS)
//   hiccup, ready and the counter change only on CK1 rising, HOLD only on CKW rising, so HOLD
//   and DIS stay inside the window that the synchroniser already uses.
module pump5v_ctrl (
    input  logic CK1,   // pump clock phase 1 (50 MHz); the synchroniser's and counter's clock
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 5.2 ns at tt
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic SKIP,  // comparator latch output, held from one CKC decision to the next
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS,   // 1: discharge VOUT to VSS
    output logic READY  // 1: the output has reached regulation (a SKIP since enable or retry)
);
  localparam int unsigned LIMIT_START = 512;   // periods without a SKIP before the first SKIP
  localparam int unsigned LIMIT_RUN   = 64;    // periods without a SKIP after it
  localparam int unsigned HICCUP      = 1024;  // periods of HOLD and DIS forced

  logic       en_meta;   // first synchroniser flop (may go metastable; resolves within a period)
  logic       en_sync;   // second synchroniser flop
  logic       hold_w;    // HOLD, taken at CKW: ~en_sync | SKIP | hiccup
  logic       skip_w;    // SKIP taken at CKW, where the counter reads it (en_sync 1, hiccup 0)
  logic [9:0] count;     // periods without a SKIP, or periods of the hiccup so far
  logic       hiccup;    // 1: HOLD and DIS forced
  logic       seen;      // a SKIP since enable or retry: the limit is LIMIT_RUN, and READY is 1

  always_ff @(posedge CK1) begin
    en_meta <= EN;
    en_sync <= en_meta;
  end

  always_ff @(posedge CKW) begin
    hold_w <= ~en_sync | SKIP | hiccup;
  end
  // The counter reads skip_w only at a CK1 edge with en_meta, en_sync 1 and hiccup 0 (its third
  // branch), and then en_sync was 1 and hiccup 0 at the CKW before it too (en_sync rises at an
  // edge where the counter is armed from zero; hiccup falls at an edge taken by the hiccup
  // branch): there hold_w is SKIP as taken at CKW.
  assign skip_w = hold_w;

  always_ff @(posedge CK1) begin
    if (!(en_meta && en_sync)) begin
      // disabled, or the period in which en_sync rises: armed from zero
      count  <= '0;
      hiccup <= 1'b0;
      seen   <= 1'b0;
    end else if (hiccup) begin
      if (count == 10'(HICCUP - 1)) begin
        // the 1024th forced period: retry as from enable
        count  <= '0;
        hiccup <= 1'b0;
      end else begin
        count <= count + 10'd1;
      end
    end else if (skip_w) begin
      count <= '0;
      seen  <= 1'b1;
    end else if (count == (seen ? 10'(LIMIT_RUN - 1) : 10'(LIMIT_START - 1))) begin
      // the limit's period without a SKIP: start the hiccup
      count  <= '0;
      hiccup <= 1'b1;
      seen   <= 1'b0;
    end else begin
      count <= count + 10'd1;
    end
  end

  assign HOLD  = hold_w;
  assign DIS   = ~en_sync | hiccup;
  assign READY = seen;
endmodule
