// kutani_sync2: two-flip-flop synchroniser for one level crossing into clk's domain.
// The only way a single bit enters a clock domain in Kutani's logic; words cross as quasi-static values
// behind a toggle that passes through one of these. RST_VAL is the value held in reset.
`timescale 1ns / 1ps

module kutani_sync2 #(
  parameter logic RST_VAL = 1'b0
) (
  input  logic clk,
  input  logic rst_n,   // asynchronous, of the receiving domain
  input  logic d,       // from another domain (or a pin)
  output logic q
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RST_VAL;
      q    <= RST_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
