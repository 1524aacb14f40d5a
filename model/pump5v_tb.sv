// pump5v_tb: drives pump5v_model (model/pump5v.sv) from a stimulus file and writes a trace.
//
//   +stim=FILE    stimulus: lines "t_ns vdd iload gshort en div_open open_loop" ('#' comments);
//                 vdd and iload move linearly from one line to the next, the logic values step
//                 at their line's time; the last line holds to the end
//   +trace=FILE   trace: "t_ns vout vfb hold dis skip ready en iload" every +sample_ps (1000)
//   +t_end_ns=N   run length (ns)   +vref=V (1.2)   +amp=0|1 (0, full swing)
//   +ckc_low_ns=N CKC held low at the comparator from N ns on (SKIP held at 0)
// Clocks as the transistor benches' (benches/loop_sources.inc), at their 50 % points: CK1 high
// from 0.05 to 9.55 ns, CK2 from 10.05 to 19.55 ns, period 20 ns.
// Model parameters pass through as plusargs (model/pump5v.sv).
`timescale 1ps/1ps
module pump5v_tb;
  logic ck1 = 1'b0, ck2 = 1'b0, en = 1'b0, amp = 1'b0, div_open = 1'b0, open_loop = 1'b0;
  logic ckc_low = 1'b0;
  real  vdd = 0.0, vref = 1.2, iload = 0.0, gshort = 0.0;
  real  vout, vfb;
  logic skip, ckc, ckw, hold, dis, full, ready, ovr, cko;

  pump5v_model dut (.ck1, .ck2, .en, .amp, .vdd, .vref, .iload, .gshort, .div_open, .open_loop,
                    .ckc_low, .vout, .vfb, .skip, .ckc, .ckw, .hold, .dis, .full, .ready, .ovr,
                    .cko);

  // ---- stimulus table ----
  localparam int MAXP = 100000;
  real  st_t [0:MAXP-1];
  real  st_vdd [0:MAXP-1];
  real  st_il [0:MAXP-1];
  real  st_gs [0:MAXP-1];
  bit   st_en [0:MAXP-1];
  bit   st_do [0:MAXP-1];
  bit   st_ol [0:MAXP-1];
  int   np = 0;
  real  t_end_ns = 1000.0;
  int   sample_ps = 1000;
  int   fd_trace;

  initial begin
    string stim, trace, line;
    int fd, n;
    real t, vd, il, gs;
    int e, d, o, a;
    if (!$value$plusargs("stim=%s", stim)) begin $display("pump5v_tb: no +stim"); $fatal(1); end
    if (!$value$plusargs("trace=%s", trace)) begin $display("pump5v_tb: no +trace"); $fatal(1); end
    void'($value$plusargs("t_end_ns=%f", t_end_ns));
    void'($value$plusargs("vref=%f", vref));
    if ($value$plusargs("amp=%d", a)) amp = a[0];
    void'($value$plusargs("sample_ps=%d", sample_ps));
    fd = $fopen(stim, "r");
    if (fd == 0) begin $display("pump5v_tb: cannot open %s", stim); $fatal(1); end
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%f %f %f %f %d %d %d", t, vd, il, gs, e, d, o);
      if (n != 7) begin $display("pump5v_tb: bad stimulus line: %s", line); $fatal(1); end
      if (np >= MAXP) begin $display("pump5v_tb: stimulus too long"); $fatal(1); end
      if (np > 0 && t * 1000.0 < st_t[np-1]) begin $display("pump5v_tb: stimulus times go back: %s", line); $fatal(1); end
      st_t[np] = t * 1000.0; st_vdd[np] = vd; st_il[np] = il; st_gs[np] = gs;
      st_en[np] = e[0]; st_do[np] = d[0]; st_ol[np] = o[0];
      np++;
    end
    $fclose(fd);
    if (np == 0) begin $display("pump5v_tb: empty stimulus"); $fatal(1); end
    fd_trace = $fopen(trace, "w");
    if (fd_trace == 0) begin $display("pump5v_tb: cannot write %s", trace); $fatal(1); end
    $fwrite(fd_trace, "t_ns vout vfb hold dis skip ready en iload\n");
    apply(0.0);
  end

  // the stimulus at time t (ps): vdd and iload interpolated, the rest from the last line passed
  int ip = 0;
  task automatic apply(real t);
    real s;
    while (ip + 1 < np && st_t[ip+1] <= t) ip++;
    if (t < st_t[0]) begin
      vdd = st_vdd[0]; iload = st_il[0];
    end else if (ip + 1 < np) begin
      s = (t - st_t[ip]) / (st_t[ip+1] - st_t[ip]);
      vdd = st_vdd[ip] + s * (st_vdd[ip+1] - st_vdd[ip]);
      iload = st_il[ip] + s * (st_il[ip+1] - st_il[ip]);
    end else begin
      vdd = st_vdd[ip]; iload = st_il[ip];
    end
    gshort = st_gs[ip]; en = st_en[ip]; div_open = st_do[ip]; open_loop = st_ol[ip];
  endtask

  // stimulus every 100 ps (iload's 1 ns edges and vdd's ramps are resolved)
  initial begin
    forever begin #100; apply($realtime); end
  end

  initial begin
    real t;
    if ($value$plusargs("ckc_low_ns=%f", t)) begin #(t * 1000.0) ckc_low = 1'b1; end
  end

  // clocks
  initial begin
    #50;
    forever begin
      ck1 = 1'b1; #9500; ck1 = 1'b0; #500; ck2 = 1'b1; #9500; ck2 = 1'b0; #500;
    end
  end

  // trace and end
  initial begin
    #1;
    forever begin
      $fwrite(fd_trace, "%.3f %.6f %.6f %0d %0d %0d %0d %0d %.6e\n", $realtime / 1000.0, vout, vfb,
              hold, dis, skip, ready, en, iload);
      #(sample_ps);
    end
  end
  // +nodes=FILE: the core's nodes every 100 ps for two periods from +nodes_from_ns (for comparing
  // waveforms with a transistor run)
  initial begin
    string nodes;
    int fdn;
    real t0;
    t0 = 0.0;
    if ($value$plusargs("nodes=%s", nodes)) begin
      void'($value$plusargs("nodes_from_ns=%f", t0));
      fdn = $fopen(nodes, "w");
      $fwrite(fdn, "t_ns p1 p2 a1 b1 a2 b2 a3 b3 a4 b4 v1 v2 v3 vout\n");
      #(t0 * 1000.0);
      repeat (400) begin
        $fwrite(fdn, "%.3f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f\n",
                $realtime / 1000.0, dut.vp1, dut.vp2, dut.a[1], dut.b[1], dut.a[2], dut.b[2],
                dut.a[3], dut.b[3], dut.a[4], dut.b[4], dut.v[1], dut.v[2], dut.v[3], dut.v[4]);
        #100;
      end
      $fclose(fdn);
    end
  end
  initial begin
    #1;
    #(t_end_ns * 1000.0);
    $fclose(fd_trace);
    $finish;
  end
endmodule
