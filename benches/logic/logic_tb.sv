// Self-checking bench of pump5v's logic inside the real-number model, one case a run (+case=NAME).
`timescale 1ps/1ps
module logic_tb;
  localparam int  T      = 20000;    // period (ps)
  localparam int  T_HIGH = 9500;     // CK1 high (ps)
  localparam real WINDOW = 2000.0;   // HOLD and DIS settle at least this long before CK1 falls (ps)

  logic ck1 = 1'b0, ck2 = 1'b0, en = 1'b0, amp = 1'b1, div_open = 1'b0, open_loop = 1'b0;
  logic ckc_low = 1'b0;
  real  vdd = 1.8, vref = 1.2, iload = 0.0, gshort = 0.0;
  real  vout, vfb;
  logic skip, ckc, ckw, hold, dis, full, ready_port, ovr, cko;
  logic ready, ovq;
  int   full_periods;   // the RTL's periods without a SKIP before full swing
  real  v_ov;           // the over-voltage trip point (V)
  // VOUT's overshoot past v_ov. A release starts at CKW, after that period's OVR decision at CKO,
  // so its first two packets land unseen, and the two after the decision that sees them land
  // before the next CK1 edge takes OVR: at most four packets at full swing, about 60 mV each at
  // 5.6 V and tt ((8.1 V - 5.6 V) C / N over Cout, hand estimate)
  localparam real OVERSHOOT = 0.25;

  pump5v_model dut (.ck1, .ck2, .en, .amp, .vdd, .vref, .iload, .gshort, .div_open, .open_loop,
                    .ckc_low, .vout, .vfb, .skip, .ckc, .ckw, .hold, .dis, .full,
                    .ready(ready_port), .ovr, .cko);
  assign ready = dut.u_ctrl.READY;   // the logic is what this bench judges
  assign ovq   = dut.u_ctrl.u_gate.ovr_q;
  initial full_periods = dut.u_ctrl.u_gate.FULL_PERIODS;
  initial begin #1; v_ov = dut.v_ov; end

  // ---- clocks, the period count and the window watch ------------------------------------
  // Clocks as the transistor benches' at their 50 % points. HOLD, DIS and FULL must never move
  // while CK1 is low or within 2 ns of its fall, in every case.
  int  period = 0;          // CK1 rising edges so far
  real t_rise = -1.0e9;     // the last CK1 rising edge (ps)
  int  window_misses = 0;
  string window_first = "";

  initial begin
    #50;
    forever begin
      t_rise = $realtime; period++; ck1 = 1'b1;
      #(T_HIGH); ck1 = 1'b0; #500; ck2 = 1'b1; #(T_HIGH); ck2 = 1'b0; #500;
    end
  end

  always @(hold or dis or full) begin
    if ($realtime > 0.0 && !(ck1 === 1'b1 && $realtime - t_rise <= T_HIGH - WINDOW)) begin
      window_misses++;
      if (window_first == "")
        window_first = $sformatf("HOLD %b DIS %b FULL %b moved %.2f ns after CK1 rose (CK1 %b)",
                                 hold, dis, full, ($realtime - t_rise) / 1000.0, ck1);
    end
  end

  // ---- events: the first SKIP taken, hiccup starts and ends, READY's edges --------------
  // A hiccup start is DIS rising while EN is high and en_sync has been high.
  int  skips = 0;               // CKW edges at which SKIP was 1, since the last enable
  int  first_skip_period = -1;  // the period of the first SKIP taken at CKW since enable
  int  last_skip_period = -1;
  int  hic_start [$];           // periods at which DIS rose with EN high
  int  hic_end [$];             // periods at which DIS fell
  int  ready_rise [$], ready_fall [$];
  real vout_max = -1.0e9;

  int  skip_taken [$];          // periods of every SKIP taken at CKW with EN high
  int  skip_ovr_low [$];        // those taken in a period whose CK1 edge took OVR low
  always @(posedge ckw) if (en && skip === 1'b1) begin
    skips++; last_skip_period = period; skip_taken.push_back(period);
    if (ovq === 1'b0) skip_ovr_low.push_back(period);
    if (first_skip_period < 0) first_skip_period = period;
  end
  // OVR taken at CK1 (ovr_q's rises), and HOLD set with it: high at once, and at every CK1 fall
  // while ovr_q is high
  int  ovq_rise [$];
  int  ovr_hold_misses = 0;
  always @(posedge ovq) if (period > 0) begin
    ovq_rise.push_back(period);
    #1 if (hold !== 1'b1) ovr_hold_misses++;
  end
  always @(negedge ck1) if (ovq === 1'b1 && hold !== 1'b1) ovr_hold_misses++;
  always @(posedge dis) if (en && period > 0) hic_start.push_back(period);
  always @(negedge dis) if (period > 0) hic_end.push_back(period);
  always @(posedge ready) ready_rise.push_back(period);
  always @(negedge ready) if (period > 0) ready_fall.push_back(period);
  always #100 if (vout > vout_max) vout_max = vout;
  // FULL's edges, each with the periods since the last SKIP taken (a SKIP taken at CKW in period
  // q reaches FULL at edge q + 1)
  int  full_rise [$], full_fall [$], full_rise_gap [$], full_fall_gap [$];
  always @(posedge full) if (period > 0) begin
    full_rise.push_back(period); full_rise_gap.push_back(period - last_skip_period);
  end
  always @(negedge full) if (period > 0) begin
    full_fall.push_back(period); full_fall_gap.push_back(period - last_skip_period);
  end
  // periods whose CK1 fall saw FULL low
  int  full_low_periods = 0;
  always @(negedge ck1) if (full === 1'b0) full_low_periods++;
  // decisions that landed after CKW in CK1-high (SKIP moving then): they wait a period
  int  late_moves = 0;
  always @(skip) if (ck1 === 1'b1 && ckw === 1'b1) late_moves++;
  // HOLD with DIS: the pump never pumps into its own discharge (CK1 falling is where it would)
  int  dis_without_hold = 0;
  always @(negedge ck1) if (dis === 1'b1 && hold !== 1'b1) dis_without_hold++;

  // ---- helpers -----------------------------------------------------------------------------
  int fails = 0;

  task automatic check(string name, bit ok, string seen);
    string verdict;
    verdict = "ok";
    if (!ok) begin fails++; verdict = "FAIL"; end
    $display("check %s: %s %s", name, verdict, seen);
  endtask

  task automatic periods(int n);
    repeat (n) @(posedge ck1);
  endtask

  // EN moves 0.1 ns after a CK1 rising edge, the latest phase for the synchroniser
  task automatic set_en(logic v);
    @(posedge ck1); #100; en = v;
    if (v) begin skips = 0; first_skip_period = -1; end
  endtask

  // the mean of VOUT over n periods, sampled every 100 ps
  task automatic mean_vout(int n, output real m);
    real s; int k;
    s = 0.0; k = 0;
    repeat (n * T / 100) begin #100; s += vout; k++; end
    m = s / k;
  endtask

  // wait (at most n periods) for VOUT to reach v; returns the periods taken, -1 if not reached
  task automatic reach(real v, int n, output int took);
    int p0;
    p0 = period; took = -1;
    while (period - p0 < n) begin
      #100;
      if (vout >= v) begin took = period - p0; return; end
    end
  endtask

  // enable, reach 4.85 V and regulate 4.85 to 5.15 V (mean over 60 periods)
  task automatic up_and_regulate(string tag, int limit);
    int took; real m;
    set_en(1'b1);
    reach(4.85, limit, took);
    check({tag, "_reaches_4v85"}, took >= 0, $sformatf("in %0d periods (at most %0d)", took, limit));
    periods(40);
    mean_vout(60, m);
    check({tag, "_regulates"}, m >= 4.85 && m <= 5.15, $sformatf("mean %.3f V", m));
  endtask

  // EN falls: DIS high by the second CK1 edge after, HOLD high before that period's CK1 falls
  // (HOLD is taken at CKW: docs/design.md, "The logic"; the pump is frozen from that CK1 fall
  // in either order)
  task automatic disable_and_check(string tag);
    int p0;
    set_en(1'b0);
    p0 = period;
    periods(2);
    #1;
    check({tag, "_dis_2_periods"}, dis === 1'b1, $sformatf("DIS %b at the 2nd CK1 edge", dis));
    #(T_HIGH - WINDOW - 1);
    check({tag, "_hold_2_periods"}, hold === 1'b1,
          $sformatf("HOLD %b 2 ns before that period's CK1 fall", hold));
  endtask

  // ---- cases ---------------------------------------------------------------------------------
  // FULL's edges from index fr0 / ff0 on all follow the rule: a rise full_periods + 1 periods
  // after the last SKIP taken, a fall 1 period after one
  task automatic full_rule(string tag, int fr0, int ff0);
    int bad;
    bad = 0;
    for (int i = fr0; i < full_rise.size(); i++) if (full_rise_gap[i] != full_periods + 1) bad++;
    for (int i = ff0; i < full_fall.size(); i++) if (full_fall_gap[i] != 1) bad++;
    check({tag, "_full_rule"}, bad == 0,
          $sformatf("%0d of %0d rises and %0d falls off the rule", bad,
                    full_rise.size() - fr0, full_fall.size() - ff0));
  endtask

  // the first SKIP taken after period p, -1 if none
  function automatic int skip_after(int p);
    foreach (skip_taken[i]) if (skip_taken[i] > p) return skip_taken[i];
    return -1;
  endfunction

  // the first SKIP taken with OVR low after period p, -1 if none
  function automatic int skip_ovr_low_after(int p);
    foreach (skip_ovr_low[i]) if (skip_ovr_low[i] > p) return skip_ovr_low[i];
    return -1;
  endfunction

  // the first of q's entries at or after period p, -1 if none
  function automatic int first_from(int q [$], int p);
    foreach (q[i]) if (q[i] >= p) return q[i];
    return -1;
  endfunction

  string name;
  int hs0, he0, rr0, rf0, fr0, ff0;

  initial begin
    int took, p_en, p_short, n, q, low0;
    real m, v0, v1, vmax, il;
    if (!$value$plusargs("case=%s", name)) begin $display("logic_tb: no +case"); $fatal(1); end
    periods(5);

    case (name)
      // enable, disable and re-enable at 50 uA
      "enable": begin
        iload = 50e-6;
        up_and_regulate("enable", 400);
        disable_and_check("disable");
        periods(50);                                         // 1 us
        check("disable_discharges", vout < 0.1, $sformatf("VOUT %.3f V 1 us after", vout));
        up_and_regulate("reenable", 400);
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // near ties: a slow regeneration (tau_cmp by plusarg) spreads decisions across CKW, and
      // late ones wait a period; the window watch judges HOLD
      "near_tie": begin
        iload = 50e-6;
        up_and_regulate("tie", 400);
        periods(300);
        check("late_decisions_seen", late_moves > 0, $sformatf("%0d SKIP moves after CKW", late_moves));
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // every decision lands after CKW (t0_cmp by plusarg): each acts a period late
      "late_decision": begin
        iload = 50e-6;
        up_and_regulate("late", 400);
        periods(300);
        check("late_decisions_seen", late_moves > 0, $sformatf("%0d SKIP moves after CKW", late_moves));
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // a slow start by load: the first SKIP after at least 188 periods, no hiccup, READY rises
      "slow_start": begin
        iload = 0.0;
        void'($value$plusargs("start_iload=%f", iload));
        set_en(1'b1);
        p_en = period;
        periods(600);
        check("start_is_slow", first_skip_period - p_en >= 188,
              first_skip_period < 0 ? "no SKIP"
                : $sformatf("first SKIP %0d periods after enable", first_skip_period - p_en));
        check("ready_rises", ready_rise.size() == 1, $sformatf("%0d READY rises", ready_rise.size()));
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // a short at enable: hiccup after 512 periods, HOLD and DIS high for 1024, then a retry;
      // held through three hiccups, DIS high all through each and a retry between them. Counted
      // from the edge where en_sync rises (or the retry's edge), where the count is armed from 0:
      // the hiccup starts 512 edges later and lasts 1024.
      "short_enable", "short_three": begin
        gshort = 0.01;
        set_en(1'b1);
        p_en = period + 2;                                     // en_sync rises at the 2nd edge
        n = (name == "short_enable") ? 1 : 3;
        periods(n * (512 + 1024) + 20);
        check("hiccups", hic_start.size() >= n, $sformatf("%0d hiccups", hic_start.size()));
        if (hic_start.size() >= 1)
          check("first_after_512", hic_start[0] - p_en == 512,
                $sformatf("hiccup %0d periods after en_sync rose", hic_start[0] - p_en));
        for (int i = 0; i < n && i < hic_start.size(); i++) begin
          int len;
          // hic_end[0] is DIS falling at the enable; hic_end[i + 1] ends hiccup i
          len = (hic_end.size() > i + 1) ? hic_end[i + 1] - hic_start[i] : -1;
          check($sformatf("hiccup%0d_1024", i + 1), len == 1024,
                $sformatf("DIS high %0d periods", len));
          if (i + 1 < hic_start.size())
            check($sformatf("retry%0d_512", i + 1),
                  hic_start[i + 1] - hic_end[i + 1] == 512,
                  $sformatf("retry of %0d periods", hic_start[i + 1] - hic_end[i + 1]));
        end
        check("ready_stays_low", ready_rise.size() == 0, $sformatf("%0d READY rises", ready_rise.size()));
      end

      // the divider's top open at enable: VFB 0, no SKIP, so a hiccup 512 periods after enable
      // and again 512 after the retry; OVR holds VOUT near v_ov meanwhile and READY stays low
      "open_divider": begin
        div_open = 1'b1;
        iload = 0.0;
        set_en(1'b1);
        p_en = period + 2;
        periods(600);
        check("hiccup", hic_start.size() >= 1 && hic_start[0] - p_en == 512,
              hic_start.size() ? $sformatf("hiccup %0d periods after enable", hic_start[0] - p_en) : "none");
        check("ovr_seen", ovq_rise.size() >= 1 && ovq_rise[0] < hic_start[0],
              $sformatf("%0d rises of OVR taken", ovq_rise.size()));
        check("vout_held", vout_max <= v_ov + OVERSHOOT && vout_max >= v_ov,
              $sformatf("VOUT max %.3f V, v_ov %.2f V", vout_max, v_ov));
        periods(100);
        check("hiccup_discharges", vout < 0.1, $sformatf("VOUT %.3f V in the hiccup", vout));
        periods(1024 + 512);
        check("retry_512", hic_start.size() >= 2 && hic_end.size() >= 2
              && hic_start[1] - hic_end[1] == 512,
              hic_start.size() >= 2 ? $sformatf("retry of %0d periods", hic_start[1] - hic_end[1]) : "no second hiccup");
        check("vout_held_retry", vout_max <= v_ov + OVERSHOOT, $sformatf("VOUT max %.3f V", vout_max));
        check("ready_stays_low", ready_rise.size() == 0, $sformatf("%0d READY rises", ready_rise.size()));
      end

      // the divider's top opens while regulating at 50 uA: OVR holds VOUT near v_ov, READY falls at
      // the CK1 edge after the one that took the first OVR (the supervisor reads ovr_q there), and
      // the hiccup comes 64 periods after the last SKIP (edge q + 65), not 512
      "divider_opens": begin
        iload = 50e-6;
        up_and_regulate("opens_before", 400);
        periods(20);
        rf0 = ready_fall.size(); hs0 = hic_start.size(); n = ovq_rise.size();
        vout_max = vout;
        div_open = 1'b1;
        periods(120);
        check("ovr_seen", ovq_rise.size() > n, $sformatf("%0d rises of OVR taken", ovq_rise.size() - n));
        check("ready_falls_at_ovr", ovq_rise.size() > n && ready_fall.size() == rf0 + 1
              && ready_fall[rf0] == ovq_rise[n] + 1,
              ready_fall.size() > rf0 && ovq_rise.size() > n
                ? $sformatf("READY fell at period %0d, OVR taken at %0d", ready_fall[rf0], ovq_rise[n])
                : $sformatf("%0d READY falls", ready_fall.size() - rf0));
        check("hiccup_64_after_last_skip", hic_start.size() == hs0 + 1
              && hic_start[hs0] - last_skip_period == 65,
              hic_start.size() > hs0 ? $sformatf("hiccup %0d periods after the last SKIP",
                                                 hic_start[hs0] - last_skip_period) : "none");
        check("vout_held", vout_max <= v_ov + OVERSHOOT, $sformatf("VOUT max %.3f V", vout_max));
        check("ready_low", ready === 1'b0, $sformatf("READY %b", ready));
      end

      // VOUT raised past v_ov while regulating (VREF stepped to 1.4 V, a target of 5.83 V, for 40
      // periods, under the 64-period limit): READY falls at the edge after the first OVR taken,
      // and rises again only at the edge after the first SKIP taken with OVR low once VREF is back
      "ovr_ready": begin
        iload = 50e-6;
        up_and_regulate("ovr_before", 400);
        periods(20);
        rr0 = ready_rise.size(); rf0 = ready_fall.size(); n = ovq_rise.size();
        vout_max = vout;
        vref = 1.4;
        periods(40);
        check("ovr_seen", ovq_rise.size() > n, $sformatf("%0d rises of OVR taken", ovq_rise.size() - n));
        check("ready_falls_at_ovr", ovq_rise.size() > n && ready_fall.size() == rf0 + 1
              && ready_fall[rf0] == ovq_rise[n] + 1,
              ready_fall.size() > rf0 && ovq_rise.size() > n
                ? $sformatf("READY fell at period %0d, OVR taken at %0d", ready_fall[rf0], ovq_rise[n])
                : $sformatf("%0d READY falls", ready_fall.size() - rf0));
        check("vout_held", vout_max <= v_ov + OVERSHOOT, $sformatf("VOUT max %.3f V", vout_max));
        vref = 1.2;
        p_short = period;
        periods(100);
        q = skip_ovr_low_after(p_short);
        check("ready_rises_at_skip_with_ovr_low", ready_rise.size() == rr0 + 1 && q >= 0
              && ready_rise[rr0] == q + 1,
              ready_rise.size() > rr0 ? $sformatf("READY rose at period %0d, first SKIP with OVR low in %0d",
                                                  ready_rise[rr0], q) : "no READY rise");
        q = first_from(skip_taken, p_short);
        check("skips_with_ovr_high_first", q >= 0 && q < skip_ovr_low_after(p_short),
              $sformatf("first SKIP after VREF fell in period %0d, first with OVR low in %0d", q,
                        skip_ovr_low_after(p_short)));
        mean_vout(60, m);
        check("ovr_regulates_again", m >= 4.85 && m <= 5.15, $sformatf("mean %.3f V", m));
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // CKC held low at the comparator while regulating at 50 uA: SKIP stays 0, OVR holds VOUT
      // near v_ov, the hiccup comes 64 periods after the last SKIP, and the retry (no SKIP since)
      // ends in a hiccup 512 periods later; READY low from the first OVR on
      "ckc_stuck": begin
        iload = 50e-6;
        up_and_regulate("stuck_before", 400);
        periods(20);
        rf0 = ready_fall.size(); hs0 = hic_start.size(); he0 = hic_end.size(); n = ovq_rise.size();
        vout_max = vout;
        ckc_low = 1'b1;
        periods(65 + 1024 + 512 + 20);
        check("ovr_seen", ovq_rise.size() > n, $sformatf("%0d rises of OVR taken", ovq_rise.size() - n));
        check("hiccup_64_after_last_skip", hic_start.size() >= hs0 + 1
              && hic_start[hs0] - last_skip_period == 65,
              hic_start.size() > hs0 ? $sformatf("hiccup %0d periods after the last SKIP",
                                                 hic_start[hs0] - last_skip_period) : "none");
        check("ready_falls_at_ovr", ovq_rise.size() > n && ready_fall.size() == rf0 + 1
              && ready_fall[rf0] == ovq_rise[n] + 1,
              ready_fall.size() > rf0 && ovq_rise.size() > n
                ? $sformatf("READY fell at period %0d, OVR taken at %0d", ready_fall[rf0], ovq_rise[n])
                : $sformatf("%0d READY falls", ready_fall.size() - rf0));
        check("retry_512", hic_start.size() >= hs0 + 2 && hic_end.size() >= he0 + 1
              && hic_start[hs0 + 1] - hic_end[he0] == 512,
              hic_start.size() >= hs0 + 2 ? $sformatf("retry of %0d periods", hic_start[hs0 + 1] - hic_end[he0])
                                          : "no second hiccup");
        check("vout_held", vout_max <= v_ov + OVERSHOOT, $sformatf("VOUT max %.3f V", vout_max));
        check("ready_stays_low", ready === 1'b0 && ready_fall.size() == rf0 + 1,
              $sformatf("READY %b, %0d falls", ready, ready_fall.size() - rf0));
      end

      // VREF lost while regulating: at 0 V every decision is SKIP, the pump freezes and VOUT falls
      // by its load, with no over-voltage and no hiccup
      "vref_zero": begin
        iload = 50e-6;
        up_and_regulate("vref0", 400);
        vref = 0.0;
        periods(2);
        v0 = vout; vout_max = vout;
        n = 0;
        for (int i = 0; i < 100; i++) begin @(negedge ck1); if (!hold) n++; end
        check("pump_frozen", n == 0, $sformatf("%0d periods pumped after VREF fell", n));
        check("vout_falls", vout < v0 - 1.0, $sformatf("VOUT %.3f V from %.3f V in 2 us", vout, v0));
        check("no_overvoltage", vout_max <= 5.15, $sformatf("VOUT max %.3f V", vout_max));
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // VREF too high (2.5 V: VFB can't reach it): no SKIP, a hiccup after 512 periods, VOUT
      // held near v_ov by OVR
      "vref_high": begin
        vref = 2.5;
        set_en(1'b1);
        p_en = period + 2;
        periods(600);
        check("hiccup", hic_start.size() >= 1 && hic_start[0] - p_en == 512,
              hic_start.size() ? $sformatf("hiccup %0d periods after enable", hic_start[0] - p_en) : "none");
        check("vout_held", vout_max <= v_ov + OVERSHOOT, $sformatf("VOUT max %.3f V", vout_max));
        check("ready_stays_low", ready_rise.size() == 0, $sformatf("%0d READY rises", ready_rise.size()));
      end

      // READY: rises at the first SKIP after enable, falls when EN falls; then, regulating again,
      // a short: 64 periods without a SKIP start the hiccup (the last SKIP, taken at CKW in period
      // q, clears the count at edge q + 1; the hiccup starts at edge q + 65), and READY falls
      // with it
      "ready": begin
        iload = 50e-6;
        set_en(1'b1);
        p_en = period;
        reach(4.85, 400, took);
        periods(20);
        check("ready_rise_once", ready_rise.size() == 1, $sformatf("%0d READY rises", ready_rise.size()));
        if (ready_rise.size() >= 1)
          check("ready_at_first_skip", first_skip_period >= 0 && ready_rise[0] == first_skip_period + 1,
                $sformatf("READY rose at period %0d, first SKIP taken in period %0d",
                          ready_rise[0], first_skip_period));
        disable_and_check("ready_disable");
        check("ready_falls_with_en", ready_fall.size() == 1 && ready === 1'b0,
              $sformatf("%0d READY falls, READY %b", ready_fall.size(), ready));
        rr0 = ready_rise.size(); rf0 = ready_fall.size();
        periods(10);
        up_and_regulate("ready_again", 400);
        check("ready_rises_again", ready_rise.size() == rr0 + 1 && ready === 1'b1,
              $sformatf("READY %b", ready));
        hs0 = hic_start.size();
        gshort = 0.01;
        p_short = period;
        periods(120);
        check("hiccup_64_after_last_skip", hic_start.size() == hs0 + 1
              && hic_start[hs0] - last_skip_period == 65,
              hic_start.size() > hs0 ? $sformatf("hiccup %0d periods after the last SKIP",
                                                 hic_start[hs0] - last_skip_period) : "none");
        check("ready_falls_with_hiccup", ready_fall.size() == rf0 + 1 && hic_start.size() > hs0
              && ready_fall[rf0] == hic_start[hs0],
              ready_fall.size() > rf0 && hic_start.size() > hs0
                ? $sformatf("READY fell at period %0d, hiccup at %0d", ready_fall[rf0], hic_start[hs0])
                : $sformatf("%0d READY falls", ready_fall.size() - rf0));
      end

      // FULL at enable: high from enable until the first SKIP, which it follows by one period;
      // then the floor regulates
      "full_enable": begin
        iload = 50e-6;
        check("full_while_disabled", full === 1'b1, $sformatf("FULL %b", full));
        fr0 = full_rise.size(); ff0 = full_fall.size();
        set_en(1'b1);
        reach(4.85, 400, took);
        periods(20);
        check("full_until_first_skip", first_skip_period >= 0 && full_fall.size() > ff0
              && full_fall[ff0] == first_skip_period + 1,
              full_fall.size() > ff0 ? $sformatf("FULL fell at period %0d, first SKIP in %0d",
                                                 full_fall[ff0], first_skip_period) : "no fall");
        low0 = full_low_periods;
        periods(40);
        mean_vout(60, m);
        check("floor_regulates", m >= 4.85 && m <= 5.15 && full_low_periods > low0,
              $sformatf("mean %.3f V, FULL low in %0d periods", m, full_low_periods - low0));
        full_rule("enable", fr0, ff0);
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // a load step at the floor (+step_iload): full_periods periods without a SKIP raise FULL,
      // the next SKIP lowers it; the output returns to regulation
      "full_step": begin
        iload = 5e-6;
        up_and_regulate("step_before", 400);
        periods(40);
        fr0 = full_rise.size(); ff0 = full_fall.size();
        il = 150e-6;
        void'($value$plusargs("step_iload=%f", il));
        iload = il;
        periods(100);
        check("full_rises", full_rise.size() > fr0, $sformatf("%0d FULL rises", full_rise.size() - fr0));
        check("full_falls", full_fall.size() > ff0, $sformatf("%0d FULL falls", full_fall.size() - ff0));
        mean_vout(100, m);
        check("step_regulates", m >= 4.85 && m <= 5.15, $sformatf("mean %.3f V", m));
        full_rule("step", fr0, ff0);
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      // a short while regulating at the floor: FULL rises full_periods + 1 periods after the last
      // SKIP, stays high through the hiccup (the short cleared during it) and the retry, and
      // falls one period after the first SKIP after the retry
      "full_hiccup": begin
        iload = 50e-6;
        up_and_regulate("hiccup_before", 400);
        periods(20);
        fr0 = full_rise.size(); ff0 = full_fall.size(); hs0 = hic_start.size();
        he0 = hic_end.size();
        gshort = 0.01;
        periods(100);
        check("hiccup_starts", hic_start.size() == hs0 + 1, $sformatf("%0d hiccups", hic_start.size() - hs0));
        check("full_before_hiccup", full_rise.size() == fr0 + 1 && full_rise_gap[fr0] == full_periods + 1,
              full_rise.size() > fr0 ? $sformatf("%0d rises, the first %0d periods after the last SKIP",
                                                 full_rise.size() - fr0, full_rise_gap[fr0]) : "no rise");
        gshort = 0.0;
        periods(1024);
        check("retry", hic_end.size() == he0 + 1, $sformatf("%0d hiccup ends", hic_end.size() - he0));
        reach(4.85, 400, took);
        periods(20);
        q = (hic_end.size() > he0) ? skip_after(hic_end[he0]) : -1;
        check("full_until_first_skip_after_retry", q >= 0 && full_fall.size() == ff0 + 1
              && full_fall[ff0] == q + 1,
              full_fall.size() > ff0 ? $sformatf("%0d falls, the first at period %0d, first SKIP after the retry in %0d",
                                                 full_fall.size() - ff0, full_fall[ff0], q) : "no fall");
        mean_vout(60, m);
        check("retry_regulates", m >= 4.85 && m <= 5.15, $sformatf("mean %.3f V", m));
        check("ready_after_retry", ready === 1'b1, $sformatf("READY %b", ready));
      end

      // AMP toggled while regulating at 50 uA, at phases unrelated to the clocks: low, FULL high
      // from the next CK1 edge and all through; back high, FULL follows the rule. The output's
      // mean stays in 4.85 to 5.15 V and its peak under 5.4 V
      "amp_toggle": begin
        iload = 50e-6;
        up_and_regulate("amp_before", 400);
        periods(20);
        vout_max = vout;
        @(negedge ck1); #3300; amp = 1'b0;
        ff0 = full_fall.size();
        periods(1);
        #1;
        check("amp_low_full", full === 1'b1, $sformatf("FULL %b at the next CK1 edge", full));
        periods(40);
        mean_vout(100, m);
        check("amp_low_regulates", m >= 4.85 && m <= 5.15, $sformatf("mean %.3f V", m));
        check("amp_low_full_stays", full_fall.size() == ff0 && full === 1'b1,
              $sformatf("%0d FULL falls", full_fall.size() - ff0));
        @(posedge ck1); #7300; amp = 1'b1;
        fr0 = full_rise.size(); ff0 = full_fall.size();
        periods(60);
        mean_vout(100, m);
        check("amp_high_regulates", m >= 4.85 && m <= 5.15, $sformatf("mean %.3f V", m));
        check("amp_high_full_falls", full_fall.size() > ff0, $sformatf("%0d FULL falls", full_fall.size() - ff0));
        full_rule("amp_high", fr0, ff0);
        check("amp_peak", vout_max < 5.4, $sformatf("VOUT max %.3f V", vout_max));
        check("no_hiccup", hic_start.size() == 0, $sformatf("%0d hiccups", hic_start.size()));
      end

      default: begin $display("logic_tb: unknown case %s", name); $fatal(1); end
    endcase

    check("ovr_holds", ovr_hold_misses == 0,
          $sformatf("%0d times OVR taken with HOLD low", ovr_hold_misses));
    check("hold_with_dis", dis_without_hold == 0,
          $sformatf("%0d CK1 falls with DIS high and HOLD low", dis_without_hold));
    check("window", window_misses == 0,
          window_misses ? $sformatf("%0d moves, first: %s", window_misses, window_first) : "");
    if (fails) $display("case %s: FAIL", name);
    else $display("case %s: pass", name);
    $finish;
  end
endmodule
