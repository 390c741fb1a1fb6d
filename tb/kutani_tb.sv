// kutani_tb: the cocotb bench's top: kutani_logic with its outputs packed into one vector, obs, that the
// plant reads once after each rising edge, with one internal bit that the standby cases observe: mash_en,
// 1 when the MASH takes a sample on the next divided edge (enabled and out of reset).
// Field order, least significant first (tb/driver.py FIELDS):
//   lock cal_fail cp_en pre psel[1:0] bias_en vco_en div_rst_n pfd_rst_n p[2:0] band[3:0] trim[4:0] mash_en
`timescale 1ns / 1ps

module kutani_tb #(
  parameter int T_CP  = 10,
  parameter int T_VCO = 20
) (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        standby,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  output logic [22:0] obs
);
  logic [3:0] band;
  logic [4:0] trim;
  logic [2:0] p;
  logic [1:0] psel;
  logic cp_en, pre, bias_en, vco_en, div_rst_n, pfd_rst_n, lock, cal_fail;
  logic [6:0] dac_row, dac_col;   // the cdac's thermometers: not among the plant's fields
  logic dac_en;

  kutani_logic #(.T_CP(T_CP), .T_VCO(T_VCO)) u_logic (
    .clk_div(clk_div), .clk_dac(clk_div), .clk_ref(clk_ref), .rst_n(rst_n), .standby(standby),
    .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .band(band), .trim(trim), .p(p), .dac_row(dac_row), .dac_col(dac_col), .dac_en(dac_en), .cp_en(cp_en), .pre(pre), .psel(psel),
    .bias_en(bias_en), .vco_en(vco_en), .div_rst_n(div_rst_n), .pfd_rst_n(pfd_rst_n),
    .lock(lock), .cal_fail(cal_fail));

  assign obs = {u_logic.mash_en & u_logic.rst_d_n, trim, band, p, pfd_rst_n, div_rst_n, vco_en, bias_en, psel, pre, cp_en,
                cal_fail, lock};
endmodule
