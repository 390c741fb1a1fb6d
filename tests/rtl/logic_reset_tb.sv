// logic_reset_tb: Kutani's logic after reset, in Icarus: no output may be unknown (x or z).
//
// rst_n is low from time 0 (the asynchronous reset takes the 0 at once) for 50 ns, clk_ref runs at
// 100 MHz from time 0, standby and the bus inputs are 0, and clk_div stays at 0 (silent) until
// div_rst_n rises; from then on it runs at 98 MHz. The read address walks over all 16 addresses, one a
// reference cycle, so every read path is seen. Every output bit is sampled 1 ns after each edge of
// clk_ref and of clk_div, from 1 ns after time 0 to 3 us after the divider's release.
// Last lines: "reset: div_rst_n rose at T ns" (or "reset: error: ..." and $fatal when it never does)
// and "reset_unknowns = N", N being the number of output bits that were ever unknown.
`timescale 1ns / 1ps

module logic_reset_tb;
  logic       clk_ref = 1'b0, clk_div = 1'b0, rst_n;  // rst_n: x until the 0 at time 0 (a falling edge)
  logic       standby = 1'b0, we = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [2:0] p;
  logic [1:0] psel;
  logic       cp_en, pre, bias_en, vco_en, div_rst_n, pfd_rst_n, lock, cal_fail;
  logic [6:0] dac_row, dac_col;
  logic       dac_en;

  kutani_logic dut (
    .clk_div(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .standby(standby),
    .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .band(band), .trim(trim), .p(p), .dac_row(dac_row), .dac_col(dac_col), .dac_en(dac_en),
    .cp_en(cp_en), .pre(pre), .psel(psel),
    .bias_en(bias_en), .vco_en(vco_en), .div_rst_n(div_rst_n), .pfd_rst_n(pfd_rst_n),
    .lock(lock), .cal_fail(cal_fail));

  localparam int NB = 8 + 4 + 5 + 3 + 7 + 7 + 1 + 2 + 8;     // output bits: 45
  logic [NB-1:0] outs, ever_unknown = '0;
  assign outs = {rdata, band, trim, p, dac_row, dac_col, dac_en, psel, cp_en, pre, bias_en, vco_en,
                 div_rst_n, pfd_rst_n, lock, cal_fail};
  localparam string OUT_ORDER = "rdata band trim p dac_row dac_col dac_en psel cp_en pre bias_en vco_en div_rst_n pfd_rst_n lock cal_fail";

  `include "logic_reset_body.svh"
endmodule
