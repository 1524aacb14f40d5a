// Regulation path of pump5v's logic: synchroniser, HOLD, DIS and FULL.
module pump5v_gate (
    input  logic CK1,   // pump clock phase 1 (50 MHz); the synchroniser's clock
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 4.8 ns at tt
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
  localparam int unsigned FULL_PERIODS = 4;  // periods without a SKIP before full swing
  localparam int unsigned WIDTH = FULL_PERIODS / 2;  // twisted-ring counter, 2 WIDTH states

  logic en_meta;            // may go metastable
  logic en_sync;
  logic hold_w;             // HOLD, taken at CKW
  logic skip_w;             // SKIP, taken at CKW, for the counters
  logic full_q;             // also AMP's synchroniser: may go metastable
  logic [WIDTH-1:0] quiet;  // periods without a SKIP, counted 00, 01, 11, 10

  // SYNCHRONISER, FULL
  // There is no asynchronous clear. EN low for two CK1 periods is the reset, and EN stays low
  // through power-up. full_q doubles as the flag "no SKIP since enable or retry", and quiet wraps
  // freely while it is set. quiet is a twisted-ring counter because it needs no XOR, so
  // FULL_PERIODS must be even.
  // AMP, static but asynchronous, goes straight into full_q, with no synchroniser of its own. A
  // metastable full_q only drives the amplitude regulator's supply switch behind its 120 pF, and
  // either way it resolves is a legal FULL for that period.
  always_ff @(posedge CK1) begin
    en_meta <= EN;
    en_sync <= en_meta;
    quiet   <= (!RUN || skip_w) ? '0 : {quiet[WIDTH-2:0], !quiet[WIDTH-1]};
    full_q  <= !RUN || HIC || !AMP ||
               (!skip_w && (full_q || quiet == {1'b1, (WIDTH-1)'(0)}));
  end

  // WINDOW CLOCK
  // HOLD must be a flop's output with no gate after it, and that flop drives the HOLD port alone.
  // A gate after the SKIP flop, or the counters' gates on the same net, left HOLD short of its 2 ns
  // window at the slow Liberty. The counters read skip_w instead, so a decision landing exactly
  // at CKW can shift a count by one period.
  always_ff @(posedge CKW) begin
    hold_w <= ~en_sync | SKIP | HIC;
    skip_w <= SKIP;
  end

  // OUTPUTS
  assign HOLD = hold_w;
  assign DIS  = ~en_sync | HIC;
  assign FULL = full_q;
  assign RUN  = en_meta & en_sync;
  assign SKW  = skip_w;
endmodule
