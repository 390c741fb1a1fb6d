// kutani_mash2: second-order (1-1) MASH sigma-delta modulator for Kutani's 8..15 multi-modulus divider,
// with the code q of the MASH-error cancellation DAC (cdac, beside the pump) and its thermometers.
//
//   acc1:  {c1, s1} = s1 + frac + d           d in {-1, 0, +1}: zero-mean dither; c1 in -1..+1
//   acc2:  {c2, s2} = s2 + s1                 fed with acc1's new sum
//   y     = c1 + c2 - c2(z^-1)                in -2..+2 (-2 and a c1 of -1 only at frac = 0)
//   p     = nint + y - 8                      modulus - 8, registered
//   q     = T(z^-1) - T,  T = s2[19:15]       the cancellation code, registered with p
//
//   Y = (frac + d)/2^20 - (1 - z^-1)^2 S2/2^20: the quantization error is shaped by (1 - z^-1)^2, and
//   the sum of y over any run equals the sum of (frac + d)/2^20 to within the end states (c2 - s1/2^20,
//   inside (-1, 1] from reset).
//
// Dither: a 15-bit maximal-length LFSR (x^15 + x^14 + 1, seed LFSR_SEED, nonzero) gives one bit b a
// sample; d = 2b - 1, except d = 0 in the LFSR's all-ones state (once a period). Over the period of 32767
// samples d holds 16383 of +1, 16383 of -1 and one 0: it sums to zero, so the mean word is exactly
// nint + frac/2^20 (a dither of mean 1/2 LSB made 12.0 run at 12 + 2^-21, whose slow acc2 carry pattern
// swept through the loop's band). It ends the limit cycles of rational words, frac = 0 included, where
// s1 walks around zero and y reaches -2 when acc1 borrows. d enters acc1's bottom slice as a signed
// carry: a carry in acc1's pipeline is a pair (cp, cn) = +1, 0 or -1, and a slice's sum
// s1 + x + cp - cn lies in -1..7: carry +1 out at 4..7, -1 out at -1 (bits 11, a borrow).
//
// Cancellation code q[5:0], two's complement, -31..+31 (never -32), unit 1/32 modulus step (1/32 of a
// ck2 period of phase, ck2 being the VCO over 2). The accumulated error of the divided edge that ends the
// period of modulus 8 + p, in steps, is E = sum(y - (frac + d)/2^20) = c2 - s1/2^20 = (s2(z^-1) - s2)/2^20,
// so q/32 equals E within 1/32 step, and E - q/32 = eps(z^-1) - eps with eps = s2[14:0]/2^20: the first
// difference of a truncation error, shaped out of the loop's band (plain truncation of E would leave a
// 1/32-step sawtooth in band: a -24 dBc line at 12 + 2^-14, second review of the plan, case 1).
// Sign: q > 0 when the divided edge is late (the pump has given q/32 step of extra up charge); the DAC
// then removes q/32 x Icp x T_ck2 from the filter (sinks). Timing: q is registered with p on the same
// edge, so the pair (p, q) belongs to one sample: q is the correction for the divided edge that ends the
// period whose modulus is 8 + p, and the DAC's pulse must follow that edge. The cdac takes q as the two
// thermometers below, registered on the same edge and settled 1.2 ns after it (flow/kutani_logic.sdc), for
// its pulse from F3 to F7 after that edge (blocks/cdac.spice's timing).
//
// Pipelining, after M. H. Perrott, T. L. Tewksbury III and C. G. Sodini, "A 27-mW CMOS fractional-N
// synthesizer using digital compensation for 2.5-Mb/s GFSK modulation", IEEE J. Solid-State Circuits,
// vol. 32, no. 12, Dec. 1997, Section IV-C: each accumulator's carry chain is cut by a register every
// 2 bits (K = 10 slices), and every signal lives in one of three time domains. Sample m is the word
// (frac, nint) at rising edge m.
//   input domain    edge m captures sample m: frac's bits into each slice's x_q, the dither into
//                   (dp_q, dn_q), clamp(nint) - 8 into nd_q;
//   skewed domain   slice k (bits 2k+1:2k) of acc1 adds sample m in cycle m+k, its carry-in being slice
//                   k-1's registered signed carry (slice 0: the dither). Pipe shift: slice k's frac bits
//                   pass k more registers (x_q), so they meet their carry. acc2 is fed in this domain from
//                   acc1's registered slices, so its slice k adds sample m in cycle m+k+1 and holds s2's
//                   bits of sample m in cycle m+k+2;
//   output domain   slice K-1 registers c1 of sample m at edge m+10; one more register (c1pd_q, c1nd_q,
//                   the paper's delay D) holds it in cycle m+11, where it meets c2 of sample m (registered
//                   out of acc2's slice K-1 at edge m+11) and c2 of sample m-1 (c2d_q); nd_q carries
//                   nint 12 registers to meet them; p = nint - 8 + y is registered at edge m+12. s2[19:15]
//                   of sample m meets there too: slice 9's bits directly, slice 8's through one register
//                   (s2h8_q), bit 15 of slice 7 through two (s2h7_q); tp_q holds T of sample m-1, and q is
//                   registered with p.
// The align shift of the paper's pipelined adders has no sum to realign here except the code's five
// bits; what stays of it is c1pd_q, c1nd_q, nd_q, s2h8_q and s2h7_q.
// Latency: the word at rising edge m sets p and q from rising edge m+12 on (12 clock periods). A word
// change (frac, nint or both) reaches p whole on one edge, since every bit of sample m travels with sample
// m: the output equals the unpipelined MASH's output 12 edges later, word changes included.
//
// Reset (asynchronous, rst_n low): every register is cleared, except the LFSR (LFSR_SEED), and p and the
// nint delay line (4: modulus 12). After the release, p stays 4 and q 0 until the first sample arrives at
// edge 12, then both follow the sequence that the unpipelined MASH starts from zero state.
// en = 0 holds every register, the LFSR included; en = 1 resumes the same sequence.
// Freeze flag ok (the standby rule): ok is registered with p and is 1 when the accumulated error of the
// sample at p, E = c2 - s1/2^20 in modulus steps, lies within half a step: |E| <= 1/2, which is
//   c2 = 0:  s1 <= 2^19   (E = -s1/2^20 >= -1/2)    i.e.  s1[19] = 0, or s1[19] = 1 with s1[18:0] = 0
//   c2 = 1:  s1 >= 2^19   (E = 1 - s1/2^20 <= 1/2)  i.e.  s1[19] = 1
// s1[18:0] = 0 is found by a zero flag that rides the carry pipeline (zf: one register a slice, beside
// c1), so s1[19], the zero flag and c2 of one sample meet in cycle m+11 and ok is registered with p at
// edge m+12. A caller that sets en = 0 on the edge after ok = 1 holds p at the next sample, whose period
// then follows an accumulated error within half a step (kutani_seq's standby rule). Reset: ok = 1 (E = 0).
// nint outside 10..13 is clamped to 10 or 13, so the modulus stays within the divider's 8..15 with y in
// -2..+2 and p never wraps; the product words use nint 11 and 12 (modulus 9..14).
//
// DAC thermometers (the cdac's segmented code, no decode between these registers and the cell): with
// u = q + 32 = 8 m + l (1..63; u's bits are q's with the sign bit inverted), m = u[5:3] full row segments
// and l = u[2:0] column units, dac_row[i] = (m > i) and dac_col[j] = (l > j), i, j = 0..6, so that
// sum(dac_row) = m and sum(dac_col) = l. Each bit is a flip-flop registered on the same edge as p and q
// from q's next value (q_n), so the pair of thermometers always equals the decode of q on the same
// cycle. Reset: q = 0, u = 32: dac_row = 7'b0001111, dac_col = 0.
//
// Longest combinational path: nd_q, c1pd_q/c1nd_q, c2_q of the top slice or c2d_q through a 3-bit add
// into p, a slice's 2-bit add with signed carry-in, or the code's 6-bit subtract (with the thermometers'
// 3-bit compares after it); each is a few gates deep.
`timescale 1ns / 1ps

module kutani_mash2 (
  input  logic        clk,     // the divided clock; p and q change right after its rising edge
  input  logic        rst_n,   // asynchronous assert, the caller synchronises release
  input  logic        en,      // 1: run; 0: freeze every register (standby)
  input  logic [3:0]  nint,    // integer part of the modulus: 11 or 12 (10..13 usable, others clamped)
  input  logic [19:0] frac,    // fractional word, 20 bits
  output logic [2:0]  p,       // modulus - 8, registered
  output logic [5:0]  q,       // cancellation code, two's complement, 1/32 step, registered with p
  output logic [6:0]  dac_row, // (q + 32) / 8 as a thermometer: dac_row[i] = (m > i), registered with q
  output logic [6:0]  dac_col, // (q + 32) % 8 as a thermometer: dac_col[j] = (l > j), registered with q
  output logic        ok       // |E| <= 1/2 for the sample at p, registered with p
);
  localparam int          W         = 20;          // accumulator width
  localparam int          S         = 2;           // bits a pipeline slice
  localparam int          K         = W / S;       // slices: 10
  localparam int          LAT       = K + 2;       // edges from capture to p: 12
  localparam logic [14:0] LFSR_SEED = 15'h2A6D;    // any nonzero value; fixed so runs repeat
  localparam logic [14:0] LFSR_ZERO = 15'h7FFF;    // the state whose +1 becomes 0: zero sum a period
  localparam logic [2:0]  P_RESET   = 3'd4;        // modulus 12 until the first sample arrives
  localparam logic [6:0]  ROW_RESET = 7'b0001111;  // q = 0: u = 32, m = 4
  localparam logic [6:0]  COL_RESET = 7'b0000000;  // q = 0: l = 0

  logic [14:0]          lfsr_q;                    // dither LFSR, x^15 + x^14 + 1
  logic                 dp_q, dn_q;                // dither +1 / -1, captured with the word
  logic [2:0]           nint_m8;                   // clamp(nint) - 8, 2..5
  logic [LAT-1:0][2:0]  nd_q;                      // nint_m8 delayed to meet its y (nd_q[LAT-1])
  logic [K:0]           c1p, c1n;                  // acc1's signed carry into slice k (+1: c1p, -1: c1n;
                                                   // [0] the dither), [K] out of the top slice
  logic [K:0]           c2;                        // acc2's carry into slice k, [K] out of the top
  logic [K:0]           zf;                        // zf[k]: acc1's bits below slice k all zero
  logic                 s1b19_d, zlow_d;           // s1[19] and s1[18:0] == 0, aligned with c2[K]
  logic                 c1pd_q, c1nd_q;            // c1 delayed to meet c2 (the paper's delay D)
  logic                 c2d_q;                     // c2 of the previous sample: the 1 - z^-1
  logic [1:0]           s2h8_q;                    // s2[17:16], one register to meet slice 9's bits
  logic [1:0]           s2h7_q;                    // s2[15], two registers (a 2-stage shift)
  logic [4:0]           t_now, tp_q;               // T = s2[19:15] of sample m, and of sample m-1
  logic [5:0]           q_n;
  logic [5:0]           u_n;                       // q_n + 32 = 8 m + l
  logic [6:0]           row_n, col_n;              // thermometers of m = u_n[5:3] and l = u_n[2:0]
  logic [2:0]           p_n;

  always_comb begin
    if (nint < 4'd10)       nint_m8 = 3'd2;
    else if (nint > 4'd13)  nint_m8 = 3'd5;
    else                    nint_m8 = 3'(nint - 4'd8);
  end

  assign c1p[0] = dp_q;
  assign c1n[0] = dn_q;
  assign c2[0]  = 1'b0;
  assign zf[0]  = 1'b1;

  // ---- skewed domain: slice k holds bits 2k+1:2k of both accumulators ------------------------------
  for (genvar k = 0; k < K; k++) begin : g_slice
    localparam int      XW = S*(k+1);
    logic [XW-1:0]      x_q;      // pipe shift: frac's 2 bits, 1 (capture) + k registers deep
    logic [S-1:0]       s1_q;     // acc1 bits of sample c-k-1 in cycle c
    logic [S-1:0]       s2_q;     // acc2 bits of sample c-k-2 in cycle c
    logic               c1p_q;    // acc1 carry +1 out of this slice, one register in the carry path
    logic               c1n_q;    // acc1 carry -1 (borrow) out of this slice
    logic               c2_q;     // acc2 carry out of this slice
    logic [3:0]         sum1;     // acc1's 2-bit add with signed carry, two's complement: -1..7
    logic               zf_q;     // this slice's acc1 bits and all below are zero (the top slice:
                                  // its lower bit only, so zf[K] means s1[18:0] == 0)

    assign sum1 = {2'b00, s1_q} + {2'b00, x_q[S*k +: S]} + {3'b000, c1p[k]} - {3'b000, c1n[k]};

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        x_q   <= '0;
        s1_q  <= '0;
        s2_q  <= '0;
        c1p_q <= 1'b0;
        c1n_q <= 1'b0;
        c2_q  <= 1'b0;
        zf_q  <= 1'b1;
      end else if (en) begin
        x_q          <= XW'({x_q, frac[S*k +: S]});   // shift in at the bottom
        s1_q         <= sum1[S-1:0];                   // acc1: sample c-k, carry from slice k-1
        c1p_q        <= sum1[2] & ~sum1[3];            // 4..7
        c1n_q        <= sum1[3];                       // -1
        zf_q         <= zf[k] & ((k == K-1) ? ~sum1[0] : (sum1[S-1:0] == '0));
        {c2_q, s2_q} <= s2_q + s1_q + c2[k];           // acc2: fed acc1's registered sum, sample c-k-1
      end
    end

    assign c1p[k+1] = c1p_q;
    assign c1n[k+1] = c1n_q;
    assign c2[k+1]  = c2_q;
    assign zf[k+1]  = zf_q;
  end

  // ---- output domain: y = c1 + c2 - c2(z^-1) in -2..+2; nd_q is 2..5, so p_n lies in 0..7 ---------
  assign p_n   = nd_q[LAT-1] + {2'b00, c1pd_q} - {2'b00, c1nd_q} + {2'b00, c2[K]} - {2'b00, c2d_q};
  assign t_now = {g_slice[K-1].s2_q, s2h8_q, s2h7_q[1]};
  assign q_n   = {1'b0, tp_q} - {1'b0, t_now};
  assign u_n   = {~q_n[5], q_n[4:0]};             // q_n + 32 mod 64: q_n in -31..31, u_n in 1..63
  for (genvar i = 0; i < 7; i++) begin : g_therm
    assign row_n[i] = (u_n[5:3] > 3'(i));
    assign col_n[i] = (u_n[2:0] > 3'(i));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr_q  <= LFSR_SEED;
      dp_q    <= 1'b0;
      dn_q    <= 1'b0;
      nd_q    <= {LAT{P_RESET}};
      c1pd_q  <= 1'b0;
      c1nd_q  <= 1'b0;
      c2d_q   <= 1'b0;
      p       <= P_RESET;
      s2h8_q  <= '0;
      s2h7_q  <= '0;
      tp_q    <= '0;
      q       <= '0;
      dac_row <= ROW_RESET;
      dac_col <= COL_RESET;
      s1b19_d <= 1'b0;
      zlow_d  <= 1'b1;
      ok      <= 1'b1;
    end else if (en) begin
      s1b19_d <= g_slice[K-1].s1_q[S-1];            // s1[19] of sample m, in cycle m+11
      zlow_d  <= zf[K];                             // s1[18:0] == 0 of sample m, in cycle m+11
      ok      <= c2[K] ? s1b19_d : (~s1b19_d | zlow_d);
      lfsr_q  <= {lfsr_q[13:0], lfsr_q[14] ^ lfsr_q[13]};
      dp_q    <= lfsr_q[14] & (lfsr_q != LFSR_ZERO);
      dn_q    <= ~lfsr_q[14];
      nd_q    <= {nd_q[LAT-2:0], nint_m8};
      c1pd_q  <= c1p[K];
      c1nd_q  <= c1n[K];
      c2d_q   <= c2[K];
      p       <= p_n;
      s2h8_q  <= g_slice[K-2].s2_q;                 // s2[17:16] of sample m, held in cycle m+10
      s2h7_q  <= {s2h7_q[0], g_slice[K-3].s2_q[1]}; // s2[15] of sample m, held in cycle m+9
      tp_q    <= t_now;
      q       <= q_n;
      dac_row <= row_n;
      dac_col <= col_n;
    end
  end
endmodule
