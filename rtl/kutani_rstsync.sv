// kutani_rstsync: reset that asserts at once and releases in step with clk (two flip-flops).
// arst_n low clears both flip-flops asynchronously; its release reaches rst_n on the second rising edge
// of clk. With clk stopped the reset stays asserted, which is how the divided-clock domain stays in
// reset until the divider runs.
`timescale 1ns / 1ps

module kutani_rstsync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);
  logic meta;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
  end
endmodule
