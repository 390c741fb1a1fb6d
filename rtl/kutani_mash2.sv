// kutani_mash2: second-order (1-1) MASH sigma-delta modulator for Kutani's 8..15 multi-modulus divider.
//
//   acc1:  {c1, s1} = s1 + frac + d          d: LSB dither, one LFSR bit a sample
//   acc2:  {c2, s2} = s2 + s1                 fed with acc1's new sum
//   y     = c1 + c2 - c2(z^-1)                in -1..+2
//   p     = nint + y - 8                      modulus - 8, registered
//
//   Y = (frac + d)/2^20 - (1 - z^-1)^2 S2/2^20: the quantization error is shaped by (1 - z^-1)^2, and
//   the sum of y over any run equals the sum of (frac + d)/2^20 to within the end states (c2 - s1/2^20,
//   inside (-1, 1] from reset).
//
// Dither: a 15-bit maximal-length LFSR (x^15 + x^14 + 1, seed LFSR_SEED, nonzero) gives one bit a sample,
// added as the carry-in of acc1's LSB. It ends the limit cycles of rational words (frac = 0 included).
// Over its period of 32767 samples it holds 16384 ones, so the mean word is
//   nint + (frac + 16384/32767)/2^20  =  nint + (frac + 1/2)/2^20  within 1.5e-5 LSB.
//
// Pipelining, after M. H. Perrott, T. L. Tewksbury III and C. G. Sodini, "A 27-mW CMOS fractional-N
// synthesizer using digital compensation for 2.5-Mb/s GFSK modulation", IEEE J. Solid-State Circuits,
// vol. 32, no. 12, Dec. 1997, Section IV-C: each accumulator's carry chain is cut by a register every
// 2 bits (K = 10 slices), and every signal lives in one of three time domains. Sample m is the word
// (frac, nint) at rising edge m.
//   input domain    edge m captures sample m: frac's bits into each slice's x_q, the dither bit into
//                   d_q, clamp(nint) - 8 into nd_q;
//   skewed domain   slice k (bits 2k+1:2k) of acc1 adds sample m in cycle m+k, its carry-in being slice
//                   k-1's registered carry (slice 0: the dither). Pipe shift: slice k's frac bits pass
//                   k more registers (x_q), so they meet their carry. acc2 is fed in this domain from
//                   acc1's registered slices, so its slice k adds sample m in cycle m+k+1;
//   output domain   slice K-1 registers c1 of sample m at edge m+10; one more register (c1d_q, the
//                   paper's delay D) holds it in cycle m+11, where it meets c2 of sample m (registered
//                   out of acc2's slice K-1 at edge m+11) and c2 of sample m-1 (c2d_q); nd_q carries
//                   nint 12 registers to meet them; p = nint - 8 + y is registered at edge m+12.
// The align shift of the paper's pipelined adders has no sum to realign here: only carries leave the
// accumulators, and both leave from the top slice in one time; what stays of it is c1d_q and nd_q.
// Latency: the word at rising edge m sets p from rising edge m+12 on (12 clock periods). A word change
// (frac, nint or both) reaches p whole on one edge, since every bit of sample m travels with sample m:
// the output equals the unpipelined MASH's output 12 edges later, word changes included.
//
// Reset (asynchronous, rst_n low): every register is cleared, except the LFSR (LFSR_SEED), and p and the
// nint delay line (4: modulus 12). After the release, p stays 4 until the first sample arrives at edge 12,
// then follows the sequence that the unpipelined MASH starts from zero state.
// en = 0 holds every register, the LFSR included; en = 1 resumes the same sequence.
// Freeze flag ok (the standby rule): ok is registered with p and is 1 when the accumulated error of the
// sample at p, E = c2 - s1/2^20 in modulus steps, lies within half a step: |E| <= 1/2, which is
//   c2 = 0:  s1 <= 2^19   (E = -s1/2^20 >= -1/2)    i.e.  s1[19] = 0, or s1[19] = 1 with s1[18:0] = 0
//   c2 = 1:  s1 >= 2^19   (E = 1 - s1/2^20 <= 1/2)  i.e.  s1[19] = 1
// s1[18:0] = 0 is found by a zero flag that rides the carry pipeline (zf: one register a slice, beside
// c1), so s1[19], the zero flag and c2 of one sample meet in cycle m+11 and ok is registered with p at
// edge m+12. A caller that sets en = 0 on the edge after ok = 1 holds p at the next sample, whose period
// then follows an accumulated error within half a step (kutani_seq's standby rule). Reset: ok = 1 (E = 0).
// nint outside 9..13 is clamped to 9 or 13, so the modulus stays within the divider's 8..15 and p never
// wraps; the product words use nint 11 and 12 (modulus 10..14).
//
// Longest combinational path: nd_q, c1d_q, c2_q of the top slice or c2d_q through a 3-bit add-subtract
// into p, or a slice's 2-bit add with carry-in (two full adders); either is a few gates deep.
`timescale 1ns / 1ps

module kutani_mash2 (
  input  logic        clk,     // the divided clock; p changes right after its rising edge
  input  logic        rst_n,   // asynchronous assert, the caller synchronises release
  input  logic        en,      // 1: run; 0: freeze every register (standby)
  input  logic [3:0]  nint,    // integer part of the modulus: 11 or 12 (9..13 usable, others clamped)
  input  logic [19:0] frac,    // fractional word, 20 bits
  output logic [2:0]  p,       // modulus - 8, registered
  output logic        ok       // |E| <= 1/2 for the sample at p, registered with p
);
  localparam int          W         = 20;          // accumulator width
  localparam int          S         = 2;           // bits a pipeline slice
  localparam int          K         = W / S;       // slices: 10
  localparam int          LAT       = K + 2;       // edges from capture to p: 12
  localparam logic [14:0] LFSR_SEED = 15'h2A6D;    // any nonzero value; fixed so runs repeat
  localparam logic [2:0]  P_RESET   = 3'd4;        // modulus 12 until the first sample arrives

  logic [14:0]          lfsr_q;                    // dither LFSR, x^15 + x^14 + 1
  logic                 d_q;                       // dither bit, captured with the word
  logic [2:0]           nint_m8;                   // clamp(nint) - 8, 1..5
  logic [LAT-1:0][2:0]  nd_q;                      // nint_m8 delayed to meet its y (nd_q[LAT-1])
  logic [K:0]           c1, c2;                    // c*[k]: carry into slice k (c1[0] the dither);
                                                   // c*[K]: carry out of the top slice
  logic [K:0]           zf;                        // zf[k]: acc1's bits below slice k all zero
  logic                 s1b19_d, zlow_d;           // s1[19] and s1[18:0] == 0, aligned with c2[K]
  logic                 c1d_q;                     // c1 delayed to meet c2 (the paper's delay D)
  logic                 c2d_q;                     // c2 of the previous sample: the 1 - z^-1
  logic [2:0]           p_n;

  always_comb begin
    if (nint < 4'd9)        nint_m8 = 3'd1;
    else if (nint > 4'd13)  nint_m8 = 3'd5;
    else                    nint_m8 = 3'(nint - 4'd8);
  end

  assign c1[0] = d_q;
  assign c2[0] = 1'b0;
  assign zf[0] = 1'b1;

  // ---- skewed domain: slice k holds bits 2k+1:2k of both accumulators ------------------------------
  for (genvar k = 0; k < K; k++) begin : g_slice
    localparam int      XW = S*(k+1);
    logic [XW-1:0]      x_q;      // pipe shift: frac's 2 bits, 1 (capture) + k registers deep
    logic [S-1:0]       s1_q;     // acc1 bits of sample c-k-1 in cycle c
    logic [S-1:0]       s2_q;     // acc2 bits of sample c-k-2 in cycle c
    logic               c1_q;     // acc1 carry out of this slice, one register in the carry path
    logic               c2_q;     // acc2 carry out of this slice
    logic [S:0]         sum1;     // acc1's 2-bit add with carry
    logic               zf_q;     // this slice's acc1 bits and all below are zero (the top slice:
                                  // its lower bit only, so zf[K] means s1[18:0] == 0)

    assign sum1 = s1_q + x_q[S*k +: S] + c1[k];

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        x_q  <= '0;
        s1_q <= '0;
        s2_q <= '0;
        c1_q <= 1'b0;
        c2_q <= 1'b0;
        zf_q <= 1'b1;
      end else if (en) begin
        x_q          <= XW'({x_q, frac[S*k +: S]});   // shift in at the bottom
        {c1_q, s1_q} <= sum1;                          // acc1: sample c-k, carry from slice k-1
        zf_q         <= zf[k] & ((k == K-1) ? ~sum1[0] : (sum1[S-1:0] == '0));
        {c2_q, s2_q} <= s2_q + s1_q + c2[k];           // acc2: fed acc1's registered sum, sample c-k-1
      end
    end

    assign c1[k+1] = c1_q;
    assign c2[k+1] = c2_q;
    assign zf[k+1] = zf_q;
  end

  // ---- output domain: y = c1 + c2 - c2(z^-1) in -1..+2; nd_q is 1..5, so p_n lies in 0..7 ---------
  assign p_n = nd_q[LAT-1] + {2'b00, c1d_q} + {2'b00, c2[K]} - {2'b00, c2d_q};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr_q <= LFSR_SEED;
      d_q    <= 1'b0;
      nd_q   <= {LAT{P_RESET}};
      c1d_q  <= 1'b0;
      c2d_q  <= 1'b0;
      p      <= P_RESET;
      s1b19_d <= 1'b0;
      zlow_d  <= 1'b1;
      ok      <= 1'b1;
    end else if (en) begin
      s1b19_d <= g_slice[K-1].s1_q[S-1];            // s1[19] of sample m, in cycle m+11
      zlow_d  <= zf[K];                             // s1[18:0] == 0 of sample m, in cycle m+11
      ok      <= c2[K] ? s1b19_d : (~s1b19_d | zlow_d);
      lfsr_q <= {lfsr_q[13:0], lfsr_q[14] ^ lfsr_q[13]};
      d_q    <= lfsr_q[14];
      nd_q   <= {nd_q[LAT-2:0], nint_m8};
      c1d_q  <= c1[K];
      c2d_q  <= c2[K];
      p      <= p_n;
    end
  end
endmodule
