// mash2_ref: unpipelined MASH 1-1 with kutani_mash2's dither, clamp and reset values; test-only.
// The textbook form, one sample an edge, no latency: at rising edge m it takes the word (frac, nint)
// and the dither bit of sample m and registers p of sample m. kutani_mash2 must show the same p 12
// enabled edges later. d_used reports the dither bit of the sample in p, for the bench's mean checks.
`timescale 1ns / 1ps

module mash2_ref (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  nint,
  input  logic [19:0] frac,
  output logic [2:0]  p,
  output logic        d_used
);
  logic [14:0] lfsr;           // x^15 + x^14 + 1, same seed as the RTL
  logic [19:0] s1, s2;         // accumulator states
  logic        c2_prev;        // c2 of the previous sample

  logic [19:0] s1_next, s2_next;
  logic        c1, c2, d;
  logic [3:0]  n_clamped;

  assign d = lfsr[14];

  always_comb begin
    {c1, s1_next} = {1'b0, s1} + {1'b0, frac} + {20'd0, d};
    {c2, s2_next} = {1'b0, s2} + {1'b0, s1_next};
    n_clamped = (nint < 4'd9) ? 4'd9 : (nint > 4'd13) ? 4'd13 : nint;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr    <= 15'h2A6D;
      s1      <= '0;
      s2      <= '0;
      c2_prev <= 1'b0;
      p       <= 3'd4;
      d_used  <= 1'b0;
    end else if (en) begin
      lfsr    <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      s1      <= s1_next;
      s2      <= s2_next;
      c2_prev <= c2;
      // modulus = nint + c1 + c2 - c2(z^-1)
      p       <= 3'(n_clamped - 4'd8 + {3'd0, c1} + {3'd0, c2} - {3'd0, c2_prev});
      d_used  <= d;
    end
  end
endmodule
