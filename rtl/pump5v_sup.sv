// Overload supervisor of pump5v's logic: READY and the hiccup.
module pump5v_sup (
    input  logic CK1,    // pump clock phase 1 (50 MHz)
    input  logic EN,     // the enable pin, asynchronous: gates READY only
    input  logic RUN,    // from pump5v_gate: enabled (en_meta & en_sync)
    input  logic SKW,    // from pump5v_gate: SKIP taken at CKW in this period
    input  logic OVQ,    // from pump5v_gate: OVR taken at CK1
    output logic HIC,    // 1: the hiccup, HOLD and DIS forced
    output logic READY   // 1: a SKIP with OVR low since enable, retry or the last OVR, and EN high
);
  localparam int unsigned LIMIT_START = 512;   // periods without a SKIP before the first SKIP
  localparam int unsigned LIMIT_RUN   = 64;    // periods without a SKIP after it
  localparam int unsigned HICCUP      = 1024;  // periods of HOLD and DIS forced

  logic [9:0] count;     // periods without a SKIP, or of the hiccup
  logic       hiccup;
  logic       seen;      // a SKIP since enable or retry: picks the limit
  logic       ready_q;   // a SKIP with OVR low, and no OVR since

  // NO-SKIP COUNT, HICCUP AND READY
  // No asynchronous clear: RUN low clears every register at a CK1 edge. OVR is not a SKIP: it
  // clears READY's flag but neither the count nor seen, so with the divider's top open the hiccup
  // still comes 64 periods after the last SKIP (512 with none since enable).
  always_ff @(posedge CK1) begin
    if (!RUN) begin
      // disabled, or en_sync rising
      count   <= '0;
      hiccup  <= 1'b0;
      seen    <= 1'b0;
      ready_q <= 1'b0;
    end else if (hiccup) begin
      if (count == 10'(HICCUP - 1)) begin
        // retry as from enable
        count  <= '0;
        hiccup <= 1'b0;
      end else begin
        count <= count + 10'd1;
      end
    end else if (SKW) begin
      count   <= '0;
      seen    <= 1'b1;
      ready_q <= !OVQ;
    end else if (count == (seen ? 10'(LIMIT_RUN - 1) : 10'(LIMIT_START - 1))) begin
      // limit reached
      count   <= '0;
      hiccup  <= 1'b1;
      seen    <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      count <= count + 10'd1;
      if (OVQ) ready_q <= 1'b0;
    end
  end

  // OUTPUTS
  // READY is gated by the EN pin itself, because the registers power up in any state and only the
  // reset's CK1 edges clear them. It only reports, so the asynchronous gate cuts no phase. OVQ
  // gates no output: ovr_q and ready_q both move at a CK1 edge, and a gate on both would let READY
  // glitch when OVR lasts one period, so READY falls at the edge that reads OVQ.
  assign HIC   = hiccup;
  assign READY = ready_q & EN;
endmodule
