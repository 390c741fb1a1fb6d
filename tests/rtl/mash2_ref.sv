// mash2_ref: unpipelined MASH 1-1 with kutani_mash2's dither, clamp, code q and reset values; test-only.
// The textbook form, one sample an edge, no latency: at rising edge m it takes the word (frac, nint)
// and the dither of sample m and registers p and q of sample m. kutani_mash2 must show the same p and q
// 12 enabled edges later. d_used reports the signed dither (-1, 0, +1) of the sample in p, for the
// bench's mean checks.
`timescale 1ns / 1ps

module mash2_ref (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  input  logic [3:0]        nint,
  input  logic [19:0]       frac,
  output logic [2:0]        p,
  output logic signed [5:0] q,
  output logic signed [1:0] d_used
);
  logic [14:0] lfsr;           // x^15 + x^14 + 1, same seed as the RTL
  logic [19:0] s1, s2;         // accumulator states
  logic        c2_prev;        // c2 of the previous sample

  logic signed [22:0] sum1;    // s1 + frac + d, -1 .. 2^21
  logic signed [1:0]  d, c1;
  logic [19:0] s1_next, s2_next;
  logic        c2;
  logic [3:0]  n_clamped;

  // d = 2 lfsr[14] - 1, and 0 in the all-ones state
  assign d = (lfsr == 15'h7FFF) ? 2'sd0 : (lfsr[14] ? 2'sd1 : -2'sd1);

  always_comb begin
    sum1    = $signed({3'b000, s1}) + $signed({3'b000, frac}) + 23'(d);
    s1_next = sum1[19:0];                          // mod 2^20
    c1      = (sum1 < 0) ? -2'sd1 : (sum1 >= 23'sd1048576) ? 2'sd1 : 2'sd0;
    {c2, s2_next} = {1'b0, s2} + {1'b0, s1_next};
    n_clamped = (nint < 4'd10) ? 4'd10 : (nint > 4'd13) ? 4'd13 : nint;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr    <= 15'h2A6D;
      s1      <= '0;
      s2      <= '0;
      c2_prev <= 1'b0;
      p       <= 3'd4;
      q       <= '0;
      d_used  <= '0;
    end else if (en) begin
      lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      s1      <= s1_next;
      s2      <= s2_next;
      c2_prev <= c2;
      // modulus = nint + c1 + c2 - c2(z^-1)
      p       <= 3'(int'(n_clamped) - 8 + int'(c1) + int'(c2) - int'(c2_prev));
      // q = T(s2 before) - T(s2 after), T = s2[19:15]
      q       <= $signed({1'b0, s2[19:15]}) - $signed({1'b0, s2_next[19:15]});
      d_used  <= d;
    end
  end
endmodule
