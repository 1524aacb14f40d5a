// pump5v_model: real-number model of the pump5v regulated charge pump (docs/design.md, "The model").
//
// It reads like the circuit's own equations, block by block, with the logic's RTL itself inside
// (rtl/pump5v_ctrl.sv with rtl/pump5v_gate.sv and rtl/pump5v_sup.sv, compiled as they are):
//
//  Drivers (pump5v_clkdrv) and their plate supply VDDP (pump5v_amp). P1 = CK1 | HOLD,
//    P2 = CK2 & ~HOLD. VDDP is vdd while the logic's FULL is high (and in the open-loop run,
//    unless +open_floor), else the regulator's floor vddp_floor (never above vdd), and follows
//    FULL at once. Each
//    plate line moves between 0 and Vclk = vclk_ratio * VDDP as a straight ramp: its 50 % point
//    t_p?r (rise) or t_p?f (fall)
//    after the logic edge, its whole ramp tr_plate or tf_plate long (the 10-90 % edge / 0.8).
//    The non-overlap is not a parameter: it is what the clocks' 0.5 ns gap, these delays and
//    ramps leave. CKC = CK1 delayed by t_ckc (the comparator's clock); CKW = CK1 delayed by
//    t_ckw (the logic's window clock).
//
//  Core (pump5v_core), stage k = 1..4 with input v[k-1] (v[0] = VIN = vdd) and output v[k]
//    (v[4] = VOUT). Each pumped node (a on P1, b on P2) has Cp to its plate, Cs to ground and Cab
//    to the stage's other node (wiring, the cross-coupled gates' overlaps), C = Cp + Cs + Cab:
//      C dVa = Cp dVp1 + Cab dVb + (sum of its switch currents) dt, and so for b,
//    so a plate's move alone shifts its node by alpha dVplate, alpha = C Cp/(C^2 - Cab^2), and the
//    two plates' opposite moves at a phase change by Cp/(C + Cab) dVplate. Four switches a
//    stage: MN1 a-VI (gate b), MN2 b-VI (gate a), MP1 a-VO (gate b), MP2 b-VO (gate a). A switch
//    carries the square-law current of its gate drive over Vth (beta (Vov Vds - Vds^2/2) in
//    triode, beta Vov^2 / 2 beyond), and none when the drive is under Vth: the current ceiling of
//    docs/design.md. The wells follow the pumped nodes (selectors), so no body effect is taken.
//    Between stages v[k] holds only its junctions and wiring (cv), so in each half-period stage
//    k's boosted node and stage k+1's refilling node are joined through MP(k) and MN(k+1) and
//    share charge with tau = (R_p + R_n) C / 2, over the half-period less the plate edge and the
//    non-overlap; the edges themselves (both plates moving, switches conducting part-way, the
//    pfets' backward conduction while both plates are low) come out of the same equations. In
//    steady state with complete transfers each half-period moves Q = C (alpha' Vclk - s) a stage
//    (alpha' = Cp/(C + Cab), s the stage's step), the design equation:
//      Vo = VDD + N (alpha' Vclk - Io / (2 f C)).
//    Output node: Cout dVOUT = (MP1 + MP2 of stage 4) dt - (iload + VOUT/Rdiv + VOUT/Rovp
//    + gshort VOUT + I_dis) dt; the discharge NMOS is the same square law with its own beta and Vth, gate at
//    vdd while DIS is high. Below ground VOUT is held at -vj by that NMOS's drain junction.
//
//  Divider (pump5v_div): VFB = k VOUT (the speed-up pair keeps the ratio flat to 100 MHz), current
//    VOUT/Rdiv. div_open: the top is open, VFB = 0 (pulled down by the bottom string), no current.
//
//  Comparator (pump5v_cmp): decides at CKC's rise on vin = VFB - VREF - vos; its latch output SKIP
//    moves t_dec = t0_cmp + tau_cmp ln(v1_cmp / |vin|) later (regeneration from the input's size);
//    a decision that has not landed before CKC falls (t_eval) is lost and the latch holds the
//    last one. A decision landing after CKW is taken by the logic a period later, as in the
//    circuit (the RTL samples SKIP at CKW). ckc_low: CKC held low at the comparator, which then
//    never decides, and its latch holds SKIP at 0 (CKW still runs).
//
//  Over-voltage stop (pump5v_ovp): CKO = CK1 delayed by t_cko. At CKO's rise it decides
//    OVR = (VOUT > v_ov), on VOUT itself, so it holds with the divider's top open; OVR moves t0_cmp
//    later (the same StrongARM, at a 10 mV input) and is latched to the next decision. The RTL
//    takes OVR at the next CK1 rise and sets HOLD at once. Its string draws VOUT/r_ovp always.
//
// Numerics: explicit steps of dt_ps for the pumped nodes and VOUT (tau of a node is about a ns);
// v[1..3] each solved implicitly with its small cv (three fixed-point passes of the conductance
// mean a step), so the short RC of those nodes cannot go unstable.
//
// Parameters enter at run time as plusargs (+cp=4.3e-12 ...), seconds, farads, volts, amps;
// times in ps. The defaults are tt's, from the model bench's block runs at tt (benches/model.py,
// `signoff sim signoff/pump5v.toml model --corner tt --samples 0`, 2026-12-25, the benches of
// commit dd07c84 on the extracted core), except those marked as hand estimates; the over-voltage
// stop's (v_ov, t_cko, r_ovp) are from the same bench at tt on 2026-12-26.
`timescale 1ps/1ps
module pump5v_model (
  input  logic ck1, ck2,    // two-phase clock from the bench (50 MHz, 0.5 ns non-overlap)
  input  logic en,          // EN (asynchronous, into the RTL's synchroniser)
  input  logic amp,         // AMP (asynchronous): 1 regulates the plates' swing, 0 full swing
  input  real  vdd,         // supply (V): VIN of the core and the drivers' swing follow it
  input  real  vref,        // VREF (V)
  input  real  iload,       // constant-current load on VOUT (A)
  input  real  gshort,      // conductance from VOUT to VSS (S), 0 = none (a short: e.g. 0.01)
  input  logic div_open,    // 1: the divider's top is open (VFB pulled to VSS by the bottom string)
  input  logic open_loop,   // 1: HOLD tied low and DIS low (the open-loop run), RTL outputs ignored
  input  logic ckc_low,     // 1: CKC held low at the comparator (SKIP held at 0)
  output real  vout,        // VOUT (V)
  output real  vfb,         // VFB (V)
  output logic skip, ckc, ckw, hold, dis, full, ready,  // the comparator's latch, the two clocks, the RTL's outputs
  output logic ovr, cko     // the over-voltage latch and its clock
);
  localparam int N = 4;     // stages

  // ---- parameters (tt defaults; see the header) -------------------------------------------
  // core (cnode, cp, cab: the cap run on the extracted core; beta, vth: the switches' DC run)
  real cp       = 4.638e-12;  // a pumped node's coupling to its plate: MIM and its straps (F)
  real cnode    = 4.676e-12;  // a pumped node's whole capacitance C, to its plate, its partner
                              // and ground (the charge step, with its pfet on) (F)
  real cab      = 57.2e-15;   // between a stage's a and b: wiring and the cross-coupled gates (F)
  real cv       = 0.10e-12;   // v1..v3: about 48 fF of extracted wiring and about 50 fF of the four
                              // switches' junctions (hand estimate from their ad/as/pd/ps) (F)
  real cout     = 50.4e-12;   // VOUT: the 50 pF load and the divider's speed-up pair in series,
                              // 0.5 pF over 1.5 pF (hand estimate from the MIM sizes) (F)
  real beta_n   = 2.893e-3;   // switch nfet (W 14, L 0.5): square-law factor (A/V^2)
  real vth_n    = 0.568;      // its threshold, extrapolated from the triode line (V)
  real beta_p   = 2.121e-3;   // switch pfet (W 30, L 0.5) (A/V^2)
  real vth_p    = 0.817;      // (V)
  real beta_dis = 4.058e-3;   // discharge nfet (W 20, L 0.5) (A/V^2)
  real vth_dis  = 0.562;      // (V)
  real vj       = 0.6;        // VOUT's floor below ground: the discharge NMOS's drain junction
                              // (hand estimate of a forward junction) (V)
  // drivers (the drv run: the drivers into the extracted core, open-loop presets)
  real vclk_ratio = 0.9978;   // plate swing / VDDP
  real vddp_floor = 1.395;    // VDDP while FULL is low (blk_amp's vddp_floor_load at tt) (V)
  real t_p1r = 992.5, t_p1f = 1264.1;   // CK1 edge (50 %) to P1's 50 % point, rise / fall (ps)
  real t_p2r = 976.4, t_p2f = 1264.9;   // CK2 to P2 (ps)
  real tr_plate = 998.1;      // a plate's whole rising ramp (its 10-90 % edge / 0.8) (ps)
  real tf_plate = 1229.4;     // falling ramp (ps)
  real t_ckc = 3033.6;        // CK1 rise to CKC rise (ps)
  real t_ckw = 5158.9;        // CK1 rise to CKW rise (ps)
  // comparator (the cmp run: CKC to SKIP at 2, 5 and 50 mV)
  real t0_cmp  = 476.7;       // decision delay at |vin| = v1_cmp (ps)
  real tau_cmp = 37.7;        // regeneration time constant (ps)
  real v1_cmp  = 0.01;        // (V)
  real vos     = 0.0;         // input offset: SKIP = 1 when VFB > VREF + vos; 0 here, though the
                              // comp bench's mean is +3.3 mV at tt with the over-voltage stop
                              // beside the comparator (docs/design.md, "Error budget") (V)
  real t_eval  = 9500.0;      // CKC's high time (CK1's): a decision later than this is lost (ps)
  // over-voltage stop (the ovp run: benches/ovp_trip.sp; the string's resistance from the div run)
  real v_ov    = 5.621;       // trip point on VOUT (V)
  real t_cko   = 5107.0;      // CK1 rise to CKO rise (ps)
  // divider (the div run: DC at VOUT = 5 V)
  real k_div = 0.24;          // VFB / VOUT
  real r_div = 0.8255e6;      // VOUT to VSS through the string (Ohm)
  real r_ovp = 6.081e6;       // VOUT to VSS through the over-voltage stop's string (Ohm)
  // numerics
  int  dt_ps = 20;            // integration step (ps)

  // ---- state ---------------------------------------------------------------------------
  real a [1:N];               // pumped nodes on P1
  real b [1:N];               // pumped nodes on P2
  real v [0:N];               // v[0] = VIN (vdd), v[1..3] between stages, v[N] = VOUT
  real vp1, vp2;              // plate voltages
  // plate ramps: fraction of Vclk from u_from to u_to, 50 % at t_mid, dur long
  real u1_from = 0.0, u1_to = 0.0, t1_mid = 0.0, dur1 = 1.0;
  real u2_from = 0.0, u2_to = 0.0, t2_mid = 0.0, dur2 = 1.0;
  bit  started = 1'b0;
  // charge bookkeeping: into VOUT from the core since time 0 (C), for benches
  real q_out = 0.0;

  // ---- the logic's RTL, as it is ----------------------------------------------------------
  logic hold_rtl, dis_rtl, full_rtl, ready_rtl;
  pump5v_ctrl u_ctrl (.CK1(ck1), .CKW(ckw), .EN(en), .AMP(amp), .SKIP(skip), .OVR(ovr),
                      .HOLD(hold_rtl), .DIS(dis_rtl), .FULL(full_rtl), .READY(ready_rtl));
  assign hold  = hold_rtl;
  assign dis   = dis_rtl;
  assign full  = full_rtl;
  assign ready = ready_rtl;
  // what drives the circuit: the open-loop run ties HOLD and DIS low and VDDP to vdd
  logic hold_eff, dis_eff, full_eff;
  assign hold_eff = open_loop ? 1'b0 : hold_rtl;
  assign dis_eff  = open_loop ? 1'b0 : dis_rtl;
  logic open_floor = 1'b0;   // +open_floor: the open-loop run at the floor
  initial if ($test$plusargs("open_floor")) open_floor = 1'b1;
  assign full_eff = open_loop ? !open_floor : full_rtl;

  assign vfb = div_open ? 0.0 : k_div * vout;

  // ---- plusargs ---------------------------------------------------------------------------
  initial begin
    real x;
    if ($value$plusargs("cp=%f", x)) cp = x;
    if ($value$plusargs("cnode=%f", x)) cnode = x;
    if ($value$plusargs("cab=%f", x)) cab = x;
    if ($value$plusargs("cv=%f", x)) cv = x;
    if ($value$plusargs("cout=%f", x)) cout = x;
    if ($value$plusargs("beta_n=%f", x)) beta_n = x;
    if ($value$plusargs("vth_n=%f", x)) vth_n = x;
    if ($value$plusargs("beta_p=%f", x)) beta_p = x;
    if ($value$plusargs("vth_p=%f", x)) vth_p = x;
    if ($value$plusargs("beta_dis=%f", x)) beta_dis = x;
    if ($value$plusargs("vth_dis=%f", x)) vth_dis = x;
    if ($value$plusargs("vj=%f", x)) vj = x;
    if ($value$plusargs("vclk_ratio=%f", x)) vclk_ratio = x;
    if ($value$plusargs("vddp_floor=%f", x)) vddp_floor = x;
    if ($value$plusargs("t_p1r=%f", x)) t_p1r = x;
    if ($value$plusargs("t_p1f=%f", x)) t_p1f = x;
    if ($value$plusargs("t_p2r=%f", x)) t_p2r = x;
    if ($value$plusargs("t_p2f=%f", x)) t_p2f = x;
    if ($value$plusargs("tr_plate=%f", x)) tr_plate = x;
    if ($value$plusargs("tf_plate=%f", x)) tf_plate = x;
    if ($value$plusargs("t_ckc=%f", x)) t_ckc = x;
    if ($value$plusargs("t_ckw=%f", x)) t_ckw = x;
    if ($value$plusargs("t0_cmp=%f", x)) t0_cmp = x;
    if ($value$plusargs("tau_cmp=%f", x)) tau_cmp = x;
    if ($value$plusargs("v1_cmp=%f", x)) v1_cmp = x;
    if ($value$plusargs("vos=%f", x)) vos = x;
    if ($value$plusargs("t_eval=%f", x)) t_eval = x;
    if ($value$plusargs("v_ov=%f", x)) v_ov = x;
    if ($value$plusargs("t_cko=%f", x)) t_cko = x;
    if ($value$plusargs("k_div=%f", x)) k_div = x;
    if ($value$plusargs("r_div=%f", x)) r_div = x;
    if ($value$plusargs("r_ovp=%f", x)) r_ovp = x;
    if ($value$plusargs("dt_ps=%d", dt_ps)) ;
  end

  // ---- switches: square law, current from terminal x to terminal y (A) -------------------
  // nfet: the source is the lower terminal; pfet: the higher. No current under Vth.
  function automatic real i_nfet(real vg, real x, real y, real beta, real vth);
    real vs, vov, vds, i;
    vs  = (x < y) ? x : y;
    vov = vg - vs - vth;
    if (vov <= 0.0) return 0.0;
    vds = (x > y) ? x - y : y - x;
    i = (vds < vov) ? beta * (vov * vds - 0.5 * vds * vds) : 0.5 * beta * vov * vov;
    return (x > y) ? i : -i;
  endfunction

  function automatic real i_pfet(real vg, real x, real y, real beta, real vth);
    real vs, vov, vds, i;
    vs  = (x > y) ? x : y;
    vov = vs - vg - vth;
    if (vov <= 0.0) return 0.0;
    vds = (x > y) ? x - y : y - x;
    i = (vds < vov) ? beta * (vov * vds - 0.5 * vds * vds) : 0.5 * beta * vov * vov;
    return (x > y) ? i : -i;
  endfunction

  // conductance of a switch between x and node voltage vn (chord; at vds = 0 its triode limit)
  function automatic real g_sw(bit is_p, real vg, real x, real vn, real beta, real vth);
    real i, vds, vov;
    vds = (x > vn) ? x - vn : vn - x;
    if (vds > 1e-9) begin
      i = is_p ? i_pfet(vg, x, vn, beta, vth) : i_nfet(vg, x, vn, beta, vth);
      return (i < 0.0 ? -i : i) / vds;
    end
    vov = is_p ? (x - vg - vth) : (vg - x - vth);
    return (vov > 0.0) ? beta * vov : 0.0;
  endfunction

  // ---- drivers: plate ramps -------------------------------------------------------------
  function automatic real ramp(real u_from, real u_to, real t_mid, real dur, real t);
    real s;
    s = (t - (t_mid - 0.5 * dur)) / dur;
    if (s <= 0.0) return u_from;
    if (s >= 1.0) return u_to;
    return u_from + (u_to - u_from) * s;
  endfunction

  logic p1_logic, p2_logic;
  assign p1_logic = ck1 | hold_eff;
  assign p2_logic = ck2 & ~hold_eff;

  always @(p1_logic) begin
    u1_from = u1_to;
    u1_to   = p1_logic ? 1.0 : 0.0;
    t1_mid  = $realtime + (p1_logic ? t_p1r : t_p1f);
    dur1    = p1_logic ? tr_plate : tf_plate;
  end
  always @(p2_logic) begin
    u2_from = u2_to;
    u2_to   = p2_logic ? 1.0 : 0.0;
    t2_mid  = $realtime + (p2_logic ? t_p2r : t_p2f);
    dur2    = p2_logic ? tr_plate : tf_plate;
  end

  // CKC, CKW and CKO: CK1 delayed (both edges); CKC held low by ckc_low
  initial begin ckc = 1'b0; ckw = 1'b0; cko = 1'b0; skip = 1'b0; ovr = 1'b0; end
  always @(posedge ck1) begin #(t_ckc) ckc = !ckc_low; end
  always @(negedge ck1) begin #(t_ckc) ckc = 1'b0; end
  always @(posedge ckc_low) ckc = 1'b0;
  always @(posedge ck1) begin #(t_cko) cko = 1'b1; end
  always @(negedge ck1) begin #(t_cko) cko = 1'b0; end
  always @(posedge ck1) begin #(t_ckw) ckw = 1'b1; end
  always @(negedge ck1) begin #(t_ckw) ckw = 1'b0; end

  // ---- comparator: decision at CKC, delay from the input's size, SR latch ----------------
  always @(posedge ckc) begin
    real vin, mag, tdec;
    logic d;
    vin  = vfb - vref - vos;
    d    = (vin > 0.0);
    mag  = (vin < 0.0) ? -vin : vin;
    if (mag < 1e-9) mag = 1e-9;
    tdec = t0_cmp + tau_cmp * $ln(v1_cmp / mag);
    if (tdec < 1.0) tdec = 1.0;
    if (tdec < t_eval) begin
      #(tdec) if (!ckc_low) skip = d;
    end
  end
  always @(posedge ckc_low) skip = 1'b0;

  // ---- over-voltage stop: decision at CKO on VOUT, latched to the next ---------------------
  always @(posedge cko) begin
    logic d;
    d = (vout > v_ov);
    #(t0_cmp) ovr = d;
  end

  // ---- a stage's two pumped nodes take charges qa and qb (C) ---------------------------
  // c dVa - cab dVb = qa, c dVb - cab dVa = qb, c = cnode (= Cp + Cs + Cab)
  task automatic share(int k, real qa, real qb);
    real c, d;
    c = cnode;
    d = c * c - cab * cab;
    a[k] += (c * qa + cab * qb) / d;
    b[k] += (c * qb + cab * qa) / d;
  endtask

  // ---- core and output: one integration step ---------------------------------------------
  task automatic step(real h);     // h: step (s)
    real t, up1, up2, np1, np2, dp1, dp2, cvh, gs, gx, g, vddp;
    real iout, idiv, idis, vgdis;
    t   = $realtime;
    if (!started) begin
      for (int k = 1; k <= N; k++) begin a[k] = vdd; b[k] = vdd; end
      for (int k = 0; k <= N; k++) v[k] = vdd;
      vp1 = 0.0; vp2 = 0.0;
      started = 1'b1;
    end
    // plates, and each pumped node's share of its plate's move (alpha of it with the other plate
    // still; with both moving in opposite senses, (cp - cab)/c)
    up1 = ramp(u1_from, u1_to, t1_mid, dur1, t);
    up2 = ramp(u2_from, u2_to, t2_mid, dur2, t);
    vddp = (full_eff || vdd < vddp_floor) ? vdd : vddp_floor;
    np1 = up1 * vclk_ratio * vddp;
    np2 = up2 * vclk_ratio * vddp;
    dp1 = np1 - vp1;  dp2 = np2 - vp2;
    vp1 = np1;  vp2 = np2;
    for (int k = 1; k <= N; k++) share(k, cp * dp1, cp * dp2);
    v[0] = vdd;
    // inter-stage nodes: implicit, cv v_new = cv v_old + sum g (x - v_new) h
    cvh = cv / h;
    for (int k = 1; k < N; k++) begin
      real vo;
      vo = v[k];
      for (int it = 0; it < 3; it++) begin
        gs = cvh;  gx = cvh * vo;
        g = g_sw(1'b1, b[k],   a[k],   v[k], beta_p, vth_p);  gs += g;  gx += g * a[k];     // MP1 of stage k
        g = g_sw(1'b1, a[k],   b[k],   v[k], beta_p, vth_p);  gs += g;  gx += g * b[k];     // MP2 of stage k
        g = g_sw(1'b0, b[k+1], a[k+1], v[k], beta_n, vth_n);  gs += g;  gx += g * a[k+1];   // MN1 of stage k+1
        g = g_sw(1'b0, a[k+1], b[k+1], v[k], beta_n, vth_n);  gs += g;  gx += g * b[k+1];   // MN2 of stage k+1
        v[k] = gx / gs;
      end
    end
    // pumped nodes: their four switches' currents
    iout = 0.0;
    for (int k = 1; k <= N; k++) begin
      real ia, ib, imp1, imp2;
      ia = 0.0; ib = 0.0;
      ia -= i_nfet(b[k], a[k], v[k-1], beta_n, vth_n);        // MN1: a to VI
      ib -= i_nfet(a[k], b[k], v[k-1], beta_n, vth_n);        // MN2: b to VI
      imp1 = i_pfet(b[k], a[k], v[k], beta_p, vth_p);         // MP1: a to VO
      imp2 = i_pfet(a[k], b[k], v[k], beta_p, vth_p);         // MP2: b to VO
      ia -= imp1;  ib -= imp2;
      if (k == N) iout = imp1 + imp2;
      share(k, ia * h, ib * h);
    end
    // output node
    idiv  = (div_open ? 0.0 : v[N] / r_div) + v[N] / r_ovp;
    vgdis = dis_eff ? vdd : 0.0;
    idis  = i_nfet(vgdis, v[N], 0.0, beta_dis, vth_dis);
    v[N] += (iout - iload - idiv - gshort * v[N] - idis) * h / cout;
    if (v[N] < -vj) v[N] = -vj;
    q_out += iout * h;
    vout = v[N];
  endtask

  initial begin
    vout = 0.0;
    forever begin
      #(dt_ps);
      step(dt_ps * 1e-12);
    end
  end
endmodule
