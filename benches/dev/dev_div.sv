// Development deck only: a behavioural /2 and multi-modulus divider around the MASH, counting the
// behavioural VCO's rising edges. The divided output is high for the first half of each divided period.
// The MASH is clocked by the divided edge and its p sets the modulus of the next divided period.
`timescale 1ps/1ps
module dev_div (
  input  logic vco,
  input  logic rst_n,
  output logic div
);
  logic [3:0]  nint;
  logic [19:0] frac;
  logic [2:0]  p;
  integer n_arg, f_arg, count, period;

  initial begin
    if (!$value$plusargs("nint=%d", n_arg)) n_arg = 12;
    if (!$value$plusargs("frac=%d", f_arg)) f_arg = 0;
    nint = n_arg[3:0];
    frac = f_arg[19:0];
    count = 0;
    period = 2 * n_arg;
    div = 1'b0;
  end

  kutani_mash2 u_mash (.clk(div), .rst_n(rst_n), .en(1'b1), .nint(nint), .frac(frac), .p(p));

  always @(posedge vco) begin
    if (!rst_n) begin
      count <= 0;
      div <= 1'b0;
    end else begin
      if (count + 1 >= period) begin
        count <= 0;
        div <= 1'b1;
        period <= 2 * (8 + p);
      end else begin
        count <= count + 1;
        if (count + 1 == period / 2) div <= 1'b0;
      end
    end
  end
endmodule
