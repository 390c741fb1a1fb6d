// mash2_tb: self-checking bench of kutani_mash2 against the unpipelined model mash2_ref.
//
// At the falling edge after every rising edge:
//   (e) p is never x or z once reset has been applied (checked too between edges on each asynchronous
//       reset, before any clock edge), and in reset every register of the RTL holds its reset value;
//   (c) after the k-th enabled edge since reset, p equals the model's p after its edge k - 12 (latency
//       12 edges), and 4 (modulus 12) for k < 12;
//   (b) y = modulus - nint of that sample lies in -1..+2, or -2..+2 at frac = 0 (acc1 borrows);
//   E1(n) = sum(y) - sum(frac + d)/2^20 lies in (-1, 1] and E2(n) = sum(E1) in (-1, 0], from reset:
//       E1 = c2 - s1/2^20 and E2 = -s2/2^20 for a true second-order MASH 1-1, whatever the words, so
//       these bounds hold the modulator to its equations without the model;
//   (f) ok, registered with p, is 1 exactly when |E1| <= 1/2 for the sample at p (the standby freeze
//       rule), and 1 before the first sample;
//   (q) q equals the model's q 12 edges late (0 before the first sample), lies in -31..+31, and
//       |E1 - q/32| < 1/32: the code follows the accumulated error within one of its steps, sign
//       included, without the model;
//   (t) dac_row and dac_col are the thermometers of u = q + 32 = 8 m + l: dac_row[i] = (m > i),
//       dac_col[j] = (l > j), on every cycle (in reset, before the first sample, with en = 0 and between
//       edges on an asynchronous reset): 7'b0001111 and 0 for q = 0; and each is a register that moves
//       only with q (held with en = 0 by (d));
//   (d) on an edge with en = 0, p, the model's p and every register of the RTL keep their values; the
//       resumed sequence is checked by (c), which counts enabled edges only.
// Over a window of M samples of one word:
//   (a) mean modulus = nint + (frac + D/M)/2^20, D being the sum of the signed dither in the window,
//       within 1/M for a window from reset (within 2/M from mid-run): sum(y) differs from the sum of the
//       input by E1 at the window's ends only. 2^16 samples give 1.5e-5; the one-LSB word runs 2^21
//       samples, two periods of its 2^20-sample cycle, where a word off by one LSB would be off by 2/M
//       and fails. For M >= 2^16 |D| must be at most 4 (the zero-mean dither sums to 0 a period of 32767
//       and to -2..2 over any 2^16 samples; a dither of mean 1/2 would give D near M/2).
// The short cases with word changes, en and reset run first, the long fixed-word runs last; the bench
// stops at 1000 failures. The last line is "mash2: N checks, F failures".
`timescale 1ns / 1ps

module mash2_tb;
  localparam int     LAT     = 12;                 // edges from the word's capture to p
  localparam longint ONE     = 64'd1 << 20;        // one modulus step in LSBs of frac
  localparam int     STATE_W = 180 + 15 + 2 + 36 + 2 + 1 + 3 + 2 + 2 + 5 + 6 + 14;  // every register: 268

  logic        clk = 1'b0;
  logic        rst_n, en;
  logic [3:0]  nint;
  logic [19:0] frac;
  logic [2:0]  p, p_ref;
  logic [5:0]  q;
  logic signed [5:0] q_ref;
  logic        ok;
  logic [6:0]  dac_row, dac_col;
  logic signed [1:0] d_ref;

  always #5 clk = ~clk;                            // 100 MHz divided clock (the logic's period >= 7 ns)

  kutani_mash2 dut (.clk(clk), .rst_n(rst_n), .en(en), .nint(nint), .frac(frac), .p(p), .q(q),
                    .dac_row(dac_row), .dac_col(dac_col), .ok(ok));
  mash2_ref    u_ref (.clk(clk), .rst_n(rst_n), .en(en), .nint(nint), .frac(frac), .p(p_ref), .q(q_ref),
                      .d_used(d_ref));

  // ---- every register of the RTL, for (d) and the reset checks ----------------------------------------
  `define SLICE_ST(k) dut.g_slice[k].x_q, dut.g_slice[k].s1_q, dut.g_slice[k].s2_q, \
                      dut.g_slice[k].c1p_q, dut.g_slice[k].c1n_q, dut.g_slice[k].c2_q

  function automatic logic [STATE_W-1:0] dut_state();
    return {`SLICE_ST(0), `SLICE_ST(1), `SLICE_ST(2), `SLICE_ST(3), `SLICE_ST(4),
            `SLICE_ST(5), `SLICE_ST(6), `SLICE_ST(7), `SLICE_ST(8), `SLICE_ST(9),
            dut.lfsr_q, dut.dp_q, dut.dn_q, dut.nd_q, dut.c1pd_q, dut.c1nd_q, dut.c2d_q, dut.p,
            dut.s2h8_q, dut.s2h7_q, dut.tp_q, dut.q, dut.dac_row, dut.dac_col};
  endfunction

  function automatic logic [STATE_W-1:0] reset_state();
    return {180'd0, 15'h2A6D, 2'b00, {12{3'd4}}, 2'b00, 1'b0, 3'd4, 2'b00, 2'b00, 5'd0, 6'd0, 7'b0001111,
            7'b0000000};
  endfunction

  // (t): the thermometers of q, written from the interface's definition (u = q + 32 = 8 m + l), not
  // from the RTL's bit trick: {row, col}
  function automatic logic [13:0] therm(input logic signed [5:0] qv);
    int u, m, l;
    logic [6:0] r, c;
    u = int'(qv) + 32; m = u / 8; l = u % 8;
    for (int i = 0; i < 7; i++) begin
      r[i] = (m > i);
      c[i] = (l > i);
    end
    return {r, c};
  endfunction


  function automatic logic [3:0] clampn(input logic [3:0] n);
    return (n < 4'd10) ? 4'd10 : (n > 4'd13) ? 4'd13 : n;
  endfunction

  // ---- bookkeeping ------------------------------------------------------------------------------------
  longint      n_checks = 0, n_fail = 0;
  longint      nedge = 0;                          // enabled edges since reset = samples taken
  logic [2:0]  h_p [16];                           // ring, by sample: the model's p,
  logic signed [5:0] h_q [16];                     //   the model's q,
  logic [19:0] h_f [16];                           //   frac,
  longint      h_x [16];                           //   frac + dither bit,
  int          h_d [16];                           //   the dither bit,
  logic [3:0]  h_n [16];                           //   the clamped nint
  longint      tot_y = 0, tot_x = 0, tot_d = 0;    // sums since reset over the samples checked: y, frac + d, d
  longint      resid;                              // 2^20 x (E1 - q/32)
  longint      acc_e1, acc_e2 = 0;                 // 2^20 x E1, 2^20 x E2
  longint      hist [5] = '{0, 0, 0, 0, 0};        // samples with y = -2, -1, 0, 1, 2
  string       phase = "start";

  `define CHECK(cond, msg) begin n_checks++; if (!(cond)) fail(msg); end

  function automatic void fail(input string msg);
    n_fail++;
    if (n_fail <= 20) $display("FAIL [%s] t=%0t, edge %0d since reset: %s", phase, $realtime, nedge, msg);
    if (n_fail == 1000) begin                      // a broken design: no need to run on
      $display("mash2: stopped after %0d failures", n_fail);
      $display("mash2: %0d checks, %0d failures", n_checks, n_fail);
      $finish;
    end
  endfunction

  // (t) on the current outputs; q_seen marks the codes met, for the coverage check at the end
  logic [63:0] q_seen = '0;
  function automatic void check_therm(input string when);
    logic [13:0] e;
    e = therm($signed(q));
    if (!$isunknown(q)) q_seen[int'($signed(q)) + 32] = 1'b1;
    n_checks++;
    if ($isunknown({dac_row, dac_col}) || $isunknown(q) || {dac_row, dac_col} !== e
        || $countones(dac_row) * 8 + $countones(dac_col) != int'($signed(q)) + 32)
      fail($sformatf("(t) %s: q = %0d, dac_row = %b, dac_col = %b, expected %b %b", when, $signed(q),
                     dac_row, dac_col, e[13:7], e[6:0]));
  endfunction

  // ---- at the rising edge: the inputs it samples, and the state before its updates ------------------
  logic               e_en, e_rst;
  logic [3:0]         e_nint;                      // clamped
  logic [19:0]        e_frac;
  logic [2:0]         p_before, pref_before;
  logic [STATE_W-1:0] st_before;
  logic [3:0]         nint_c;                      // clampn(nint), kept up to date

  always @(nint) nint_c = clampn(nint);

  always @(posedge clk) begin
    e_en = en; e_rst = rst_n; e_nint = nint_c; e_frac = frac;
    if (!en) begin                                 // the NBA updates of this edge come later
      p_before = p; pref_before = p_ref; st_before = dut_state();
    end
  end

  // ---- at the falling edge: the checks --------------------------------------------------------------
  logic [3:0] wi = 4'd0, ri;                       // ring slots of samples nedge and nedge - LAT
  int         y;

  always @(negedge clk) begin
    check_therm(!e_rst || !rst_n ? "in reset" : !e_en ? "en = 0" : "after an enabled edge");
    if (e_en && e_rst && rst_n) begin              // an enabled edge: sample nedge taken
      h_p[wi] = p_ref; h_x[wi] = longint'(e_frac) + longint'(d_ref); h_d[wi] = int'(d_ref); h_n[wi] = e_nint;
      h_q[wi] = q_ref; h_f[wi] = e_frac;
      if (nedge >= LAT) begin
        ri = wi - 4'(LAT);
        y  = int'(p) + 8 - int'(h_n[ri]);
        tot_y  += y;
        tot_x  += h_x[ri];
        tot_d  += h_d[ri];
        acc_e1  = tot_y * ONE - tot_x;
        acc_e2 += acc_e1;
        if (y >= -2 && y <= 2) hist[y + 2]++;
        n_checks += 4;
        if (p !== h_p[ri] || $isunknown(p)) fail($sformatf("(c)/(e) p = %b, model %0d", p, h_p[ri]));
        if (y < ((h_f[ri] == 20'd0) ? -2 : -1) || y > 2) fail($sformatf("(b) y = %0d", y));
        n_checks += 2;
        resid = acc_e1 - longint'($signed(q)) * (ONE / 32);
        if (q !== h_q[ri] || $isunknown(q)) fail($sformatf("(q) q = %0d, model %0d", $signed(q), h_q[ri]));
        if ($signed(q) < -31 || resid <= -ONE / 32 || resid >= ONE / 32)
          fail($sformatf("(q) q = %0d with E1 = %0d/2^20", $signed(q), acc_e1));
        if (acc_e1 <= -ONE || acc_e1 > ONE) fail($sformatf("E1 = %0d/2^20 outside (-1, 1]", acc_e1));
        if (acc_e2 <= -ONE || acc_e2 > 0) fail($sformatf("E2 = %0d/2^20 outside (-1, 0]", acc_e2));
        n_checks += 1;
        if (ok !== (acc_e1 >= -ONE / 2 && acc_e1 <= ONE / 2))
          fail($sformatf("(f) ok = %b with E1 = %0d/2^20", ok, acc_e1));
      end else begin
        n_checks += 3;
        if (p !== 3'd4) fail($sformatf("(c)/(e) p = %b before the first sample, expected 4", p));
        if (q !== 6'd0) fail($sformatf("(q) q = %b before the first sample, expected 0", q));
        if (ok !== 1'b1) fail($sformatf("(f) ok = %b before the first sample", ok));
      end
      wi = wi + 4'd1;
      nedge++;
    end else if (!e_rst || !rst_n) begin           // in reset
      `CHECK(p === 3'd4 && p_ref === 3'd4, $sformatf("(e) in reset p = %b, model %b", p, p_ref))
      `CHECK(dut_state() === reset_state(), "in reset, a register is not at its reset value")
      nedge = 0; wi = 4'd0; acc_e2 = 0; tot_y = 0; tot_x = 0; tot_d = 0;
    end else begin                                 // en = 0 at this edge
      `CHECK(p === p_before && p_ref === pref_before && !$isunknown(p), "(d) p moved with en = 0")
      `CHECK(dut_state() === st_before, "(d) a register moved with en = 0")
    end
  end

  // ---- drivers: inputs change 1 ns after a falling edge, after the checks ----------------------------
  task automatic ticks(input longint n);
    repeat (n) @(negedge clk);
    #1;
  endtask

  // (a): the window holds the M samples from the next one taken; the sums since reset are read when
  // the first and the last of them have been checked at the output. The word stays put meanwhile.
  task automatic mean_window(input string name, input longint m, input bit from_reset);
    real         mean, word, nominal, ones;
    longint      first, y0, x0, d0, err, tol, h0 [5];
    logic [3:0]  wn;
    logic [19:0] wf;
    first = nedge; wn = clampn(nint); wf = frac;
    while (nedge - LAT < first) ticks(1);
    y0 = tot_y; x0 = tot_x; d0 = tot_d;
    for (int i = 0; i < 5; i++) h0[i] = hist[i];
    while (nedge - LAT < first + m) ticks(1);
    err     = (tot_y - y0) * ONE - (tot_x - x0);   // 2^20 x (sum of y - sum of the input)
    tol     = from_reset ? ONE : 2 * ONE;
    mean    = real'(wn) + real'(tot_y - y0) / real'(m);
    word    = real'(wn) + real'(tot_x - x0) / real'(m) / real'(ONE);
    nominal = real'(wn) + real'(wf) / real'(ONE);
    ones    = real'(tot_d - d0);
    $display("%-14s M=2^%0d  mean %.9f  word %.9f  nominal %.9f  error %+.2e (tol %.2e)  D %0.0f  y=-2/-1/0/1/2: %0d/%0d/%0d/%0d/%0d",
             name, $clog2(m), mean, word, nominal, mean - word, real'(tol) / real'(ONE) / real'(m), ones,
             hist[0] - h0[0], hist[1] - h0[1], hist[2] - h0[2], hist[3] - h0[3], hist[4] - h0[4]);
    `CHECK(err > -tol && (from_reset ? err <= tol : err < tol),
           $sformatf("(a) %s: mean %.9f, word %.9f, beyond %0d/M", name, mean, word, tol / ONE))
    if (m >= 64'd1 << 16) `CHECK(ones >= -4.0 && ones <= 4.0, $sformatf("(a) %s: dither sum %.0f", name, ones))
  endtask

  // Asynchronous reset between edges: p and every register take their reset values at once.
  task automatic async_reset();
    #2 rst_n = 1'b0;
    #0.5;
    `CHECK(!$isunknown(p), $sformatf("(e) p = %b right after reset", p))
    `CHECK(p == 3'd4, $sformatf("p = %0d right after an asynchronous reset", p))
    `CHECK(dut_state() === reset_state(), "a register missed the asynchronous reset")
    check_therm("right after an asynchronous reset");
  endtask

  // Reset, set the word, release after a falling edge (a synchronised release), run a mean window.
  task automatic run_word(input string name, input logic [3:0] n, input logic [19:0] f, input longint m);
    phase = name;
    async_reset();
    en = 1'b1; nint = n; frac = f;
    ticks(2);
    rst_n = 1'b1;
    mean_window(name, m, 1'b1);
  endtask

  integer     seed = 32'h4B55_5441;                // fixed: every run repeats
  logic [3:0] nl [6] = '{4'd0, 4'd8, 4'd9, 4'd13, 4'd14, 4'd15};

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("mash2: latency %0d edges from the word's capture to p; model's p compared %0d enabled edges late",
             LAT, LAT);
    rst_n = 1'b1; en = 1'b1; nint = 4'd12; frac = 20'd0;
    #1 rst_n = 1'b0;                               // asynchronous reset before any clock edge
    #1;
    `CHECK(!$isunknown(p) && p == 3'd4, $sformatf("(e) p = %b at reset, before any clock", p))
    `CHECK(dut_state() === reset_state(), "a register is not at its reset value before any clock")
    check_therm("at reset, before any clock");
    ticks(3);

    // ---- word changes mid-run: 11.7 to 12.3, 12.3 to 11.3 (nint alone), then carry-chain extremes
    //      (all ones against one LSB, nint toggling): (c) holds through each, (a) on the new words --
    run_word("11.7 first",     4'd11, 20'd734003, 64'd1 << 14);
    phase = "11.7 -> 12.3"; nint = 4'd12; frac = 20'd314573;
    mean_window("12.3 after",  64'd1 << 16, 1'b0);
    phase = "12.3 -> 11.3"; nint = 4'd11;
    mean_window("11.3 after",  64'd1 << 14, 1'b0);
    phase = "carry extremes";
    for (int i = 0; i < 64; i++) begin
      frac = (i % 2) ? 20'hFFFFF : 20'h00001;
      nint = (i % 4 < 2) ? 4'd11 : 4'd12;
      ticks(1 + i % 13);
    end

    // ---- words changing every 1 to 8 cycles: the pipe shift keeps (c) -------------------------------
    phase = "word walk";
    for (int i = 0; i < 4000; i++) begin
      frac = $random(seed);
      nint = ($random(seed) & 1) ? 4'd12 : 4'd11;
      ticks(1 + ($random(seed) & 7));
    end

    // ---- en: single-cycle and long freezes, words changed while frozen -------------------------------
    phase = "en pattern";
    nint = 4'd11; frac = 20'd734003;
    for (int i = 0; i < 3000; i++) begin
      en = 1'b0;
      if (($random(seed) & 3) == 0) begin
        frac = $random(seed);
        nint = ($random(seed) & 1) ? 4'd12 : 4'd11;
      end
      ticks(((i % 10) == 0) ? 1 + ($random(seed) & 63) : 1 + ($random(seed) & 1));
      en = 1'b1;
      ticks(1 + ($random(seed) & 7));
    end
    phase = "standby";
    en = 1'b0; ticks(200);
    en = 1'b1; mean_window("after standby", 64'd1 << 14, 1'b0);

    // ---- reset during standby, released with en = 0, then run ------------------------------------
    phase = "reset in standby";
    en = 1'b0;
    async_reset();
    ticks(2);
    rst_n = 1'b1;
    ticks(5);
    en = 1'b1;
    ticks(100);

    // ---- nint outside 11..12: clamped to 10..13; p follows the model, (b) on the clamped nint ------
    for (int i = 0; i < 6; i++) run_word($sformatf("nint %0d", nl[i]), nl[i], $random(seed), 64'd1 << 12);

    // ---- fixed words from reset, long runs last: (a) to (e) ---------------------------------------
    run_word("11.7",           4'd11, 20'd734003, 64'd1 << 16);  // frac = round(0.7 x 2^20)
    run_word("12 + 2^-14",     4'd12, 20'd64,     64'd1 << 16);
    run_word("12.3",           4'd12, 20'd314573, 64'd1 << 16);  // round(0.3 x 2^20)
    run_word("11.5",           4'd11, 20'd524288, 64'd1 << 16);
    run_word("12.0",           4'd12, 20'd0,      64'd1 << 16);  // the dither alone moves the states
    run_word("12.0 + 1 LSB",   4'd12, 20'd1,      64'd1 << 21);  // two periods of 2^20

    // (t) coverage: every code of q's range -31..+31 met (each row and column pattern with it)
    $display("mash2: (t) codes of q met: %0d of 63 (-31..+31)", $countones(q_seen[63:1]));
    `CHECK(q_seen[63:1] === {63{1'b1}}, $sformatf("(t) codes of q not met: %b (bit k: q = k - 32)", ~q_seen))
    $display("mash2: %0d checks, %0d failures", n_checks, n_fail);
    $finish;
  end
endmodule
