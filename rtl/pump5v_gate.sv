// Regulation path of pump5v's logic: synchroniser, HOLD, DIS, FULL and the over-voltage stop.
module pump5v_gate (
    input  logic CK1,   // pump clock phase 1 (50 MHz); the synchroniser's clock
    input  logic CKW,   // window clock from pump5v_clkdrv: CK1 delayed 4.8 ns at tt
    input  logic EN,    // asynchronous enable, low through power-up
    input  logic AMP,   // asynchronous, static: 1 regulates the clock amplitude, 0 full swing
    input  logic SKIP,  // comparator latch output, held from one CKC decision to the next
    input  logic OVR,   // over-voltage latch output (pump5v_ovp), settles 6 to 8 ns after CK1 rises
    input  logic HIC,   // overload hiccup from pump5v_sup
    output logic HOLD,  // 1: freeze the pump in its CK1 state
    output logic DIS,   // 1: discharge VOUT to VSS
    output logic FULL,  // 1: full clock swing, 0: the regulator's floor
    output logic RUN,   // to pump5v_sup: enabled (en_meta & en_sync)
    output logic SKW,   // to pump5v_sup: SKIP taken at CKW
    output logic OVQ    // to pump5v_sup: OVR taken at CK1
);
  localparam int unsigned FULL_PERIODS = 4;  // periods without a SKIP before full swing
  localparam int unsigned WIDTH = FULL_PERIODS / 2;  // twisted-ring counter, 2 WIDTH states

  logic en_meta;            // may go metastable
  logic en_sync;
  logic hold_w;             // HOLD, taken at CKW, set by ovr_q
  logic ovr_q;              // OVR, taken at CK1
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
    ovr_q   <= OVR;
    quiet   <= (!RUN || skip_w) ? '0 : {quiet[WIDTH-2:0], !quiet[WIDTH-1]};
    full_q  <= !RUN || HIC || !AMP ||
               (!skip_w && (full_q || quiet == {1'b1, (WIDTH-1)'(0)}));
  end

  // WINDOW CLOCK
  // HOLD must be a flop's output with no gate after it, and that flop drives the HOLD port alone.
  // A gate after the SKIP flop, or the counters' gates on the same net, left HOLD short of its 2 ns
  // window at the slow Liberty. The counters read skip_w instead, so a decision landing exactly
  // at CKW can shift a count by one period.
  // The over-voltage stop needs neither CKW nor CKC: ovr_q sets hold_w asynchronously, so HOLD
  // rises just after the CK1 edge that takes OVR, and it falls only at a CKW edge after ovr_q has
  // fallen. ovr_q moves only at CK1 rising, so the set is glitch-free and is released about 5 ns
  // ahead of CKW (recovery).
  always_ff @(posedge CKW or posedge ovr_q) begin
    if (ovr_q) hold_w <= 1'b1;
    else       hold_w <= ~en_sync | SKIP | HIC;
  end

  always_ff @(posedge CKW) skip_w <= SKIP;

  // OUTPUTS
  assign HOLD = hold_w;
  assign DIS  = ~en_sync | HIC;
  assign FULL = full_q;
  assign RUN  = en_meta & en_sync;
  assign SKW  = skip_w;
  assign OVQ  = ovr_q;
endmodule
