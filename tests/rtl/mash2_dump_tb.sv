// Prints the reference MASH's modulus and code q for N cycles at a word given by plusargs, one sample a
// line ("modulus q"), for tests/test_mash_model.py (which holds the Python equations of model/mash.py
// against it).
`timescale 1ns / 1ps
module mash2_dump_tb;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [3:0] nint;
  logic [19:0] frac;
  logic [2:0] p;
  logic signed [5:0] q;
  logic signed [1:0] d_used;
  integer n, f, cycles, k;
  mash2_ref u_ref (.clk(clk), .rst_n(rst_n), .en(1'b1), .nint(nint), .frac(frac), .p(p), .q(q),
                   .d_used(d_used));
  always #5 clk = ~clk;
  initial begin
    if (!$value$plusargs("nint=%d", n) || !$value$plusargs("frac=%d", f) || !$value$plusargs("cycles=%d", cycles)) begin
      $display("error: give +nint= +frac= +cycles=");
      $finish;
    end
    nint = n[3:0];
    frac = f[19:0];
    #12 rst_n = 1'b1;
    for (k = 0; k < cycles; k++) begin
      @(posedge clk);
      #1 $display("%0d %0d", 8 + p, q);
    end
    $finish;
  end
endmodule
