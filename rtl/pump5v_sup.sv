// pump5v_sup: the overload supervisor of pump5v's logic: READY and the hiccup
// (docs/design.md, "The logic").
//
//   - A counter of CK1 periods without a SKIP (SKW = 0 at the CK1 edge) is armed at every enable
//     and every retry, whatever READY says. Its limit is 512 periods (10.2 us) until the first
//     SKIP, longer than any legal start (188 periods at ss_cold, 250 allowed), and 64 periods
//     after it. Reaching the limit (overload, a shorted output, an open divider, VREF too high)
//     starts the hiccup: HIC forces HOLD and DIS in pump5v_gate for 1024 periods, then a retry
//     as from enable (limit 512 again), again and again while the fault lasts. DIS during the
//     hiccup clamps the frozen output to VSS, so the load can't drag it below ground.
//     One 10-bit counter serves both: the no-SKIP count, and the hiccup's length.
//   - READY rises at the first SKIP after enable or a retry, and falls when the hiccup starts.
//     It only reports: nothing inside reads it. It is gated by the EN pin itself, so it is low
//     whenever EN is low, from the first instant of power-up: the registers power up in any
//     state and only the CK1 edges of the reset clear them (without the gate READY rose to VDD
//     for tens of ns of a power-up with EN low: docs/failures.md). HOLD and DIS keep their
//     synchronous path.
//   - No asynchronous clear: RUN = 0 clears every register at a CK1 edge. RUN is en_meta &
//     en_sync of pump5v_gate, so after EN has been low for two CK1 periods (the logic's reset)
//     every register here is 0, and on a disable they clear at the edge at which en_sync falls.
//   - Everything changes on CK1 rising only, so HIC moves inside the window that en_sync uses.
module pump5v_sup (
    input  logic CK1,    // pump clock phase 1 (50 MHz)
    input  logic EN,     // the enable pin, asynchronous: gates READY only
    input  logic RUN,    // from pump5v_gate: enabled (en_meta & en_sync)
    input  logic SKW,    // from pump5v_gate: SKIP taken at CKW in this period
    output logic HIC,    // 1: the hiccup, HOLD and DIS forced
    output logic READY   // 1: a SKIP since enable or retry, and EN high
);
  localparam int unsigned LIMIT_START = 512;   // periods without a SKIP before the first SKIP
  localparam int unsigned LIMIT_RUN   = 64;    // periods without a SKIP after it
  localparam int unsigned HICCUP      = 1024;  // periods of HOLD and DIS forced

  logic [9:0] count;     // periods without a SKIP, or periods of the hiccup so far
  logic       hiccup;    // 1: HOLD and DIS forced
  logic       seen;      // a SKIP since enable or retry: the limit is LIMIT_RUN, and READY is 1

  always_ff @(posedge CK1) begin
    if (!RUN) begin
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
    end else if (SKW) begin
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

  assign HIC   = hiccup;
  assign READY = seen & EN;
endmodule
