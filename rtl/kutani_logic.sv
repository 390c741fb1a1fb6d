// kutani_logic: Kutani's logic, top. Two clock domains (DR-6):
//   clk_ref (100 MHz, always running): kutani_regs and kutani_refside: reset, registers, bias_en,
//     vco_en, cp_en, pre, psel, div_rst_n, pfd_rst_n, cal_fail, the counting time base, the wake.
//   clk_div (the divided clock, 7 ns or more, only while the divider runs): kutani_seq (with
//     kutani_bandcal, kutani_trim, kutani_lockdet) and kutani_mash2: band, trim, p, lock.
// Reset: rst_n asserts both domains at once; each releases in step with its own clock (kutani_rstsync).
// The divided side is also held in reset by the reference side (d_run = 0) until the divider runs and
// whenever the reference side finds clk_div stopped; its outputs then sit at their reset values.
// Crossings, all here: single bits through two flip-flops (kutani_sync2); words (the frequency word,
// the mode word, the published band and trim) as quasi-static values behind a toggle that crosses in two
// flip-flops. thaw (reference side) acts asynchronously on the divided side only while the divider is
// held, when no divided edge can come (kutani_refside).
// dac_row, dac_col, dac_en: the MASH-error cancellation DAC's code as the cdac takes it, two 7-bit
// thermometers of u = q + 32 = 8 m + l (dac_row[i] = m > i, dac_col[j] = l > j), each bit a flip-flop of
// kutani_mash2 registered with p for the same sample, with no logic between it and the port (the cdac has
// no register or decode of its own; flow/kutani_logic.sdc has them settled 1.2 ns after clk_div's rising
// edge); and the enable (cp_en: the DAC pulses only while the pump runs). q itself stays inside.
// p: the MASH's modulus - 8, less one step for each of the first two divided periods after a wake (wake_step, see
// kutani_refside); changes right after a rising edge of clk_div (the p contract, docs/architecture.md).
// Parameters: see kutani_refside (timing constants in reference cycles) and kutani_seq.
`timescale 1ns / 1ps

module kutani_logic #(
  parameter int T_BIAS    = 100,   // reference cycles: bias start-up
  parameter int T_VCO     = 20,    // reference cycles: the VCO's (re)start time
  parameter int T_CP      = 10,    // reference cycles: the pump's ready time after cp_en
  parameter int T_PRE     = 32,    // ticks (64 reference cycles): preset settling
  parameter int N_RETRY   = 3      // recalibrations before cal_fail
) (
  input  logic       clk_div,
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [2:0] p,
  output logic [6:0] dac_row,   // the cdac's row segments: m = (q + 32) / 8 as a thermometer, with p
  output logic [6:0] dac_col,   // the cdac's column units: l = (q + 32) % 8 as a thermometer, with p
  output logic       dac_en,    // the cdac's enable: the pump's, so the DAC is off while the pump is off
  output logic       cp_en,
  output logic       pre,
  output logic [1:0] psel,
  output logic       bias_en,
  output logic       vco_en,
  output logic       div_rst_n,
  output logic       pfd_rst_n,
  output logic       lock,
  output logic       cal_fail
);
  // ---- resets -------------------------------------------------------------------------------------
  logic rst_r_n, rst_d_n, d_run, d_arst_n;

  kutani_rstsync u_rst_ref (.clk(clk_ref), .arst_n(rst_n), .rst_n(rst_r_n));
  assign d_arst_n = rst_n & d_run;
  kutani_rstsync u_rst_div (.clk(clk_div), .arst_n(d_arst_n), .rst_n(rst_d_n));

  // ---- signals between the domains ----------------------------------------------------------------
  logic        standby_s;
  logic        tick_tgl, tick_tgl_s;
  logic        stby_req, stby_req_s, stby_ack, stby_ack_s;
  logic        dalive, dalive_s;
  logic        thaw;
  logic [3:0]  xfer_nint;
  logic [19:0] xfer_frac;
  logic        xfer_tgl, xfer_tgl_s, xfer_ack, xfer_ack_s;
  logic        mode_close, mode_tgl, mode_tgl_s;
  logic [1:0]  mode_psel;
  logic [3:0]  st_band, band_s;
  logic [4:0]  st_trim, trim_s;
  logic        st_tgl, st_tgl_s, st_seen;
  logic        lock_s, cal_fail_d, cal_fail_s, ref_lost, ref_lost_s;
  logic        commit, fail_ref, div_lost_ev, standby_state, closed;
  logic [3:0]  div_restarts;

  // into the reference domain
  kutani_sync2 u_s_stby   (.clk(clk_ref), .rst_n(rst_r_n), .d(standby),    .q(standby_s));
  kutani_sync2 u_s_ack    (.clk(clk_ref), .rst_n(rst_r_n), .d(stby_ack),   .q(stby_ack_s));
  kutani_sync2 u_s_alive  (.clk(clk_ref), .rst_n(rst_r_n), .d(dalive),     .q(dalive_s));
  kutani_sync2 u_s_xack   (.clk(clk_ref), .rst_n(rst_r_n), .d(xfer_ack),   .q(xfer_ack_s));
  kutani_sync2 u_s_mode   (.clk(clk_ref), .rst_n(rst_r_n), .d(mode_tgl),   .q(mode_tgl_s));
  kutani_sync2 u_s_st     (.clk(clk_ref), .rst_n(rst_r_n), .d(st_tgl),     .q(st_tgl_s));
  kutani_sync2 u_s_lock   (.clk(clk_ref), .rst_n(rst_r_n), .d(lock),       .q(lock_s));
  kutani_sync2 u_s_cfail  (.clk(clk_ref), .rst_n(rst_r_n), .d(cal_fail_d), .q(cal_fail_s));
  kutani_sync2 u_s_rlost  (.clk(clk_ref), .rst_n(rst_r_n), .d(ref_lost),   .q(ref_lost_s));
  // into the divided domain
  kutani_sync2 u_s_tick   (.clk(clk_div), .rst_n(rst_d_n), .d(tick_tgl),   .q(tick_tgl_s));
  kutani_sync2 u_s_sreq   (.clk(clk_div), .rst_n(rst_d_n), .d(stby_req),   .q(stby_req_s));
  kutani_sync2 u_s_xtgl   (.clk(clk_div), .rst_n(rst_d_n), .d(xfer_tgl),   .q(xfer_tgl_s));

  // published band and trim: captured on their toggle
  always_ff @(posedge clk_ref or negedge rst_r_n) begin
    if (!rst_r_n) begin
      st_seen <= 1'b0;
      band_s  <= 4'b1000;
      trim_s  <= 5'd16;
    end else if (st_tgl_s != st_seen) begin
      st_seen <= st_tgl_s;
      band_s  <= st_band;
      trim_s  <= st_trim;
    end
  end

  // cal_fail: the divided side's, or the reference side's (clk_div could not be restarted)
  always_ff @(posedge clk_ref or negedge rst_r_n) begin
    if (!rst_r_n) cal_fail <= 1'b0;
    else          cal_fail <= fail_ref | (cal_fail_s & d_run);
  end

  // ---- reference side -----------------------------------------------------------------------------
  kutani_regs u_regs (
    .clk(clk_ref), .rst_n(rst_r_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .xfer_nint(xfer_nint), .xfer_frac(xfer_frac), .xfer_tgl(xfer_tgl), .xfer_ack(xfer_ack_s),
    .commit(commit), .lock_s(lock_s), .cal_fail(cal_fail), .closed(closed),
    .standby_state(standby_state), .div_lost_ev(div_lost_ev), .ref_lost_s(ref_lost_s),
    .band_s(band_s), .trim_s(trim_s), .div_restarts(div_restarts));

  kutani_refside #(.T_BIAS(T_BIAS), .T_VCO(T_VCO), .T_CP(T_CP), .N_RETRY(N_RETRY)) u_ref (
    .clk(clk_ref), .rst_n(rst_r_n), .standby_s(standby_s), .commit(commit),
    .mode_tgl_s(mode_tgl_s), .mode_close(mode_close), .mode_psel(mode_psel),
    .stby_ack_s(stby_ack_s), .dalive_s(dalive_s),
    .bias_en(bias_en), .vco_en(vco_en), .div_rst_n(div_rst_n), .pfd_rst_n(pfd_rst_n),
    .cp_en(cp_en), .pre(pre), .psel(psel), .d_run(d_run), .thaw(thaw), .stby_req(stby_req),
    .tick_tgl(tick_tgl), .fail_ref(fail_ref), .div_lost_ev(div_lost_ev),
    .div_restarts(div_restarts), .standby_state(standby_state), .closed(closed));

  // ---- divided side -------------------------------------------------------------------------------
  logic        mash_en, mash_ok, wake_step;
  logic [3:0]  nint;
  logic [19:0] frac;
  logic [2:0]  p_mash;
  logic [5:0]  q;              // the code; its thermometers go out (the q register is left unloaded)

  kutani_seq #(.N_RETRY(N_RETRY), .T_PRE(T_PRE)) u_seq (
    .clk(clk_div), .rst_n(rst_d_n), .thaw(thaw), .tick_tgl_s(tick_tgl_s), .stby_req_s(stby_req_s),
    .xfer_tgl_s(xfer_tgl_s), .xfer_nint(xfer_nint), .xfer_frac(xfer_frac), .mash_ok(mash_ok),
    .mash_en(mash_en), .wake_step(wake_step), .nint(nint), .frac(frac), .band(band), .trim(trim),
    .lock(lock), .cal_fail(cal_fail_d), .mode_close(mode_close), .mode_psel(mode_psel),
    .mode_tgl(mode_tgl), .stby_ack(stby_ack), .dalive(dalive), .xfer_ack(xfer_ack),
    .st_band(st_band), .st_trim(st_trim), .st_tgl(st_tgl), .ref_lost(ref_lost));

  kutani_mash2 u_mash (
    .clk(clk_div), .rst_n(rst_d_n), .en(mash_en), .nint(nint), .frac(frac), .p(p_mash), .q(q),
    .dac_row(dac_row), .dac_col(dac_col), .ok(mash_ok));
  assign dac_en = cp_en;

  assign p = (wake_step && p_mash != 3'd0) ? p_mash - 3'd1 : p_mash;
endmodule
