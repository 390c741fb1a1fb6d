// logic_reset_gl_tb: Kutani's logic after reset at gate level (the routed netlist with the kit's cell
// models, in Icarus): no output may be unknown (x or z). The stimulus and the sampling are those of
// logic_reset_tb.sv: rst_n low from time 0 for 50 ns, clk_ref at 100 MHz from time 0, standby and the
// bus inputs at 0, clk_div silent (0) until div_rst_n rises and 98 MHz from then on; every output bit is
// sampled 1 ns after each edge of clk_ref and of clk_div, to 3 us after the divider's release.
// The netlist's outputs are whatever it declares: run_logic_reset_gl.sh writes gl_ports.svh from the
// netlist's port list (the output declarations, the instance, NB, outs and OUT_ORDER).
// Last lines: "reset: div_rst_n rose at T ns" (or "reset: error: ..." and $fatal when it never does)
// and "reset_unknowns = N", N being the number of output bits that were ever unknown.
`timescale 1ns / 1ps

module logic_reset_gl_tb;
  logic       clk_ref = 1'b0, clk_div = 1'b0, rst_n;  // rst_n: x until the 0 at time 0 (a falling edge)
  logic       standby = 1'b0, we = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       clk_dac;
  assign clk_dac = clk_div;                          // one net outside the logic
  `include "gl_ports.svh"
  logic [NB-1:0] ever_unknown = '0;

  `include "logic_reset_body.svh"
endmodule
