// kutani_refside: the reference-clock side of Kutani's logic (clk_ref, 100 MHz, always running).
//
// Owns the analog enables and releases, all changed on rising edges of clk_ref (DR-1, DR-6):
//   bias_en, vco_en, div_rst_n (the divider), pfd_rst_n (the PFD), cp_en (the pump), pre and psel (the
//   vctl presets); the divided side's reset (d_run) and its thaw (below); the counting time base (tick);
//   the watchdog of clk_div; standby entry and wake.
//
// Counting time base: tick_tgl flips every TICK = 64 reference cycles. The divided side counts divided
// edges between ticks, so every window it measures is a whole number of ticks: W_B = W_L = 1024 = 16
// ticks, W_T = 16384 = 256 ticks, exactly, whatever the divided clock does.
//
// Cold start (after reset): bias_en; T_BIAS cycles; vco_en; T_VCO cycles; divider released together with
// the divided side's reset (d_run), with pre = 1 at psel = 0.9 V and the pump off. The divided side then
// runs band search and trim and asks for each preset and for the close through its mode word
// {close, psel}, a quasi-static word behind mode_tgl:
//   close = 0:  pre = 1 at psel, cp_en = 0, PFD held in reset (at once);
//   close = 1:  cp_en = 1 first (pre still 1: the preset holds vctl and the offset current is off);
//               T_CP cycles later (the pump's ready time) pre = 0, and pfd_rst_n = 1 a cycle and a
//               half later (15 ns; R_CREL, then the falling edge): the drawn pump (extracted, bench
//               cpen, trim 16, out 0.9 V) is ready (Iup and Idn within 2 %) 5.29 / 7.37 / 3.46 ns
//               after a preset release at typical / slow / fast against 3.47 / 4.73 / 2.89 ns after
//               cp_en, so half a cycle (5 ns) after pre = 0 let the PFD's first pair reach a pump not
//               yet settled at typical and slow. The wake releases no preset (pre stays 0 through
//               standby when the loop was closed, 1 when it was not): its order is unchanged.
//
// Standby (the pin, synchronised): cp_en = 0 and the PFD held in reset at once (half a cycle later), then stby_req to the
// divided side, which freezes the MASH at a cycle within half a step and answers stby_ack; then
// div_rst_n = 0, and one cycle later vco_en = 0 and thaw = 1. Band, trim and the MASH keep their values
// (their clock has stopped). Bias stays on.
// Wake: vco_en = 1, and cp_en = 1 on the same edge if the loop was closed (the pump's ready time does not
// depend on the VCO: its output stays off while the PFD is held, and its offset current waits for the
// PFD's first up pulse); T_WAKE = max(T_VCO, T_CP) cycles (the VCO's restart and the pump's ready time, run
// side by side: in series they cost T_VCO more of the relock time); div_rst_n = 1 with thaw = 0 and
// stby_req = 0 on reference edge k; pfd_rst_n = 1 on the falling edge a cycle and a half later (below).
// The divider (blocks/mmd.spice) takes its release on a falling edge of ck2 (flip-flop F0), passes it to
// its reset flip-flop on the next rising one and gives its first divided edge 2 ck2 periods after the
// falling edge that took it, plus its retiming: the first edge lands t_d + (2 to 3) x 0.83 ns + the
// mmd's delay after edge k (t_d: this flip-flop's clock-to-q and the buffer to the pin, 0.44 / 0.31 /
// 0.23 ns after the reference pin at slow / typical / fast in the wake run), while the locked lag is
// 1.14 to 1.20 ns. The divided side
// therefore shortens the first two periods after a wake by one modulus step each (two VCO periods,
// 0.83 ns: kutani_seq's wake_step, p = MASH - 1), and the PFD, released after the second divided edge,
// pairs the third with reference edge k+2 (the first two unpaired, so pairs never skip a cycle: DR-1):
// that edge's error from the lag spans one ck2 period (the VCO's phase at the release), from -0.51 to
// +0.32 ns at slow, -0.71 to +0.12 at typical and -0.84 to -0.01 at fast, before the frozen MASH's error
// (benches/char_wake.py wake run at each corner, schematic, less two 0.83 ns steps): t_d and the mmd's
// delays shrink toward fast while the lag grows (model.params.Wake).
// thaw clears, asynchronously, the divided side's freeze and sets its wake step while the divider is
// held (no divided edge can occur then); it is released on the same edge as the divider, 2 ck2
// periods or more before the first divided edge.
//
// Watchdog of clk_div (DR-6): dalive (a bit of the divided side's edge counter, toggling every 4 divided
// edges) arrives through two flip-flops; if it has not changed for T_WD cycles while the divider runs,
// the divided clock has stopped: the divided side is reset (its outputs to their reset values, lock = 0),
// the divider stopped and the presets reapplied; after T_RESTART cycles it is started again, up to
// N_RETRY times, then cal_fail. A commit leaves the failure and starts again.
//
// Timing constants, in reference cycles (10 ns), with the budgets they come from:
//   T_BIAS    = 100  bias start-up: the beta multiplier and the preset ladder, about 0.3 us (bias bench),
//                    with margin
//   T_VCO     = 20   the VCO's (re)start: 12 to 30 ns measured at typical (design notes: vco start-up);
//                    a parameter while the restart time is being measured at every corner
//   T_CP      = 10   the pump's ready time after cp_en (R-2): cp_en to the first PFD pair from which every
//                    pair's charge stays within 2 % of settled, the PFD held clear until half a cycle
//                    after cp_en as on a wake (benches/char_pump.py pump_ready, schematic; bench model
//                    at slow, code 11 at 1.02 V): 19.7 ns, the second pair; T_CP is five times that.
//                    The first pair carries 3 to 4 % (up) and 5 to 6 % (dn) more charge however long
//                    the wait (the same with the PFD released 10 cycles later): the pulses' own
//                    history, not the enable. At the wake T_VCO (20) sets the wait (T_WAKE). At the
//                    close the PFD waits a further 1.5 cycles after pre = 0 (the preset release's own
//                    settling, above).
//   T_WD      = 64   no change of dalive (4 divided edges, 30 to 60 ns) for 0.64 us: clk_div stopped
//   T_RESTART = 64   divider held this long before a restart
//   T_ACK     = 1024 longest wait for the divided side's standby acknowledgement (the half-step rule
//                    takes a few divided cycles); past it, standby goes on
`timescale 1ns / 1ps

module kutani_refside #(
  parameter int T_BIAS    = 100,
  parameter int T_VCO     = 20,
  parameter int T_CP      = 10,
  parameter int T_WD      = 64,
  parameter int T_RESTART = 64,
  parameter int T_ACK     = 1024,
  parameter int N_RETRY   = 3
) (
  input  logic       clk,            // clk_ref
  input  logic       rst_n,          // synchronised reset of this domain
  input  logic       standby_s,      // the standby pin, synchronised
  input  logic       commit,         // a register commit (leaves a failure)
  // from the divided side, synchronised where marked _s; mode_close/mode_psel are quasi-static
  input  logic       mode_tgl_s,
  input  logic       mode_close,
  input  logic [1:0] mode_psel,
  input  logic       stby_ack_s,
  input  logic       dalive_s,
  // to the analog blocks
  output logic       bias_en,
  output logic       vco_en,
  output logic       div_rst_n,
  output logic       pfd_rst_n,
  output logic       cp_en,
  output logic       pre,
  output logic [1:0] psel,
  // to the divided side
  output logic       d_run,          // 0 resets the divided side (asynchronous assert)
  output logic       thaw,           // clears the MASH freeze, sets the wake step (asynchronous)
  output logic       stby_req,
  output logic       tick_tgl,
  // status
  output logic       fail_ref,       // the divided clock could not be restarted
  output logic       div_lost_ev,    // one-cycle pulse when the watchdog fires
  output logic [3:0] div_restarts,
  output logic       standby_state,  // 1 from standby entry to the end of the wake
  output logic       closed          // the loop is closed (pump on, pre = 0, PFD running)
);
  localparam logic [1:0] PS_07 = 2'd0, PS_09 = 2'd1, PS_11 = 2'd2;  // bias cell: 7/18, 9/18, 11/18 vdd
  localparam int         CW    = 11;                                // cycle counter width (T_ACK)
  localparam int         T_WAKE = (T_CP > T_VCO) ? T_CP : T_VCO;    // wake: VCO restart and pump ready

  typedef enum logic [3:0] {
    R_BIAS, R_VCO, R_REL, R_RUN, R_CLOSE, R_CREL, R_SACK, R_SSTOP, R_STBY,
    R_WAKE, R_WDIV, R_WPFD, R_LOST, R_FAIL
  } rstate_t;

  rstate_t        st;
  logic [CW-1:0]  cnt;
  logic [5:0]     tick_cnt;
  logic           mode_seen;
  logic           dalive_q;
  logic [6:0]     wd_cnt;
  logic           was_closed;
  logic [2:0]     retries;
  logic           pfd_en;          // the PFD's release as decided on rising edges

  // pfd_rst_n follows pfd_en on the falling edge of clk_ref. At a wake: a cycle and a half after the
  // divider's release (rising edge k), after the mmd's second divided edge (at most about 4 ns after
  // edge k+1: the first 2.3 to 3.1 ns after edge k at slow, then a held modulus of up to 14, less a
  // step) and before reference edge k+2, so the PFD's first event is reference edge k+2 and its
  // first pair (k+2, the third divided edge) never skips a cycle (DR-1). At the close a cycle and a
  // half after pre = 0 (pfd_en rises on the rising edge after the one that clears pre: R_CREL), so the
  // pump has settled from the preset's release (7.37 ns at slow, extracted) before the PFD's first
  // event; half a cycle after cp_en = 0 at standby.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) pfd_rst_n <= 1'b0;
    else        pfd_rst_n <= pfd_en;
  end

  // ---- counting time base: a tick every 64 reference cycles ------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_cnt <= '0;
      tick_tgl <= 1'b0;
    end else begin
      tick_cnt <= tick_cnt + 6'd1;
      if (tick_cnt == 6'd63) tick_tgl <= ~tick_tgl;
    end
  end

  // ---- watchdog of clk_div: cycles since dalive last changed -----------------------------------------
  logic wd_fire;
  assign wd_fire = (wd_cnt >= 7'(T_WD));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dalive_q <= 1'b0;
      wd_cnt   <= '0;
    end else begin
      dalive_q <= dalive_s;
      if ((dalive_s != dalive_q) || !(st == R_RUN || st == R_CLOSE || st == R_CREL)) wd_cnt <= '0;
      else if (!wd_fire)                                              wd_cnt <= wd_cnt + 7'd1;
    end
  end

  // ---- sequence ---------------------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st            <= R_BIAS;
      cnt           <= '0;
      bias_en       <= 1'b0;
      vco_en        <= 1'b0;
      div_rst_n     <= 1'b0;
      pfd_en        <= 1'b0;
      cp_en         <= 1'b0;
      pre           <= 1'b1;
      psel          <= PS_09;
      d_run         <= 1'b0;
      thaw          <= 1'b1;
      stby_req      <= 1'b0;
      mode_seen     <= 1'b0;
      was_closed    <= 1'b0;
      retries       <= '0;
      fail_ref      <= 1'b0;
      div_lost_ev   <= 1'b0;
      div_restarts  <= '0;
      standby_state <= 1'b0;
      closed        <= 1'b0;
    end else begin
      div_lost_ev <= 1'b0;
      cnt         <= cnt + CW'(1);
      case (st)
        R_BIAS: begin
          bias_en <= 1'b1;
          if (cnt >= CW'(T_BIAS - 1)) begin
            vco_en <= 1'b1;
            cnt    <= '0;
            st     <= R_VCO;
          end
        end
        R_VCO: if (cnt >= CW'(T_VCO - 1)) st <= R_REL;
        R_REL: begin                              // divider and divided side released on this edge
          div_rst_n <= 1'b1;
          d_run     <= 1'b1;
          thaw      <= 1'b0;
          mode_seen <= 1'b0;                      // the divided side starts with its toggle at 0
          st        <= R_RUN;
        end
        R_RUN: begin
          if (wd_fire) begin
            st <= R_LOST;
          end else if (standby_s) begin          // standby: pump off and PFD held at once
            cp_en         <= 1'b0;
            pfd_en        <= 1'b0;
            stby_req      <= 1'b1;
            was_closed    <= closed;
            closed        <= 1'b0;
            standby_state <= 1'b1;
            cnt           <= '0;
            st            <= R_SACK;
          end else if (mode_tgl_s != mode_seen) begin
            mode_seen <= mode_tgl_s;
            if (mode_close) begin                 // close: pump first, pre and PFD after T_CP
              cp_en <= 1'b1;
              cnt   <= '0;
              st    <= R_CLOSE;
            end else begin                        // a preset: at once
              pre       <= 1'b1;
              psel      <= mode_psel;
              cp_en     <= 1'b0;
              pfd_en <= 1'b0;
              closed    <= 1'b0;
            end
          end
        end
        R_CLOSE: begin
          if (wd_fire) begin
            st <= R_LOST;
          end else if (cnt >= CW'(T_CP - 1)) begin
            pre     <= 1'b0;                      // the preset released; the PFD a cycle later (R_CREL)
            retries <= '0;                        // the divided clock ran through a calibration
            st      <= R_CREL;
          end
        end
        R_CREL: begin                             // a cycle after pre = 0: pfd_rst_n = 1 on the falling
          if (wd_fire) begin                      // edge half a cycle later, 1.5 cycles after pre = 0
            st <= R_LOST;
          end else begin
            pfd_en <= 1'b1;
            closed <= 1'b1;
            st     <= R_RUN;
          end
        end
        R_SACK: begin                             // wait for the MASH to freeze
          if (stby_ack_s || cnt >= CW'(T_ACK - 1)) begin
            div_rst_n <= 1'b0;
            st        <= R_SSTOP;
          end
        end
        R_SSTOP: begin                            // divider stopped one cycle ago: no edge can come
          vco_en <= 1'b0;
          thaw   <= 1'b1;
          st     <= R_STBY;
        end
        R_STBY: begin
          if (!standby_s) begin                  // VCO and pump together: their waits overlap
            vco_en <= 1'b1;
            cp_en  <= was_closed;
            cnt    <= '0;
            st     <= R_WAKE;
          end
        end
        R_WAKE: begin                             // the VCO's restart (T_VCO) and, if closed, the pump's
          if (cnt >= (was_closed ? CW'(T_WAKE - 1) : CW'(T_VCO - 1))) st <= R_WDIV;   // ready time (T_CP)
        end
        R_WDIV: begin                             // reference edge k: divider released, and the PFD
          div_rst_n <= 1'b1;                      // a cycle and a half later (R_WPFD, then
          thaw      <= 1'b0;                      // pfd_rst_n on the falling edge)
          stby_req  <= 1'b0;
          st        <= R_WPFD;
        end
        R_WPFD: begin                             // reference edge k+1
          pfd_en        <= was_closed;
          closed        <= was_closed;
          standby_state <= 1'b0;
          st            <= R_RUN;
        end
        R_LOST: begin                             // divided clock stopped: reset that side, stop, preset
          d_run        <= 1'b0;
          div_rst_n    <= 1'b0;
          pfd_en       <= 1'b0;
          cp_en        <= 1'b0;
          pre          <= 1'b1;
          psel         <= PS_09;
          thaw         <= 1'b1;
          closed       <= 1'b0;
          div_lost_ev  <= 1'b1;
          div_restarts <= (div_restarts == 4'hF) ? div_restarts : div_restarts + 4'd1;
          cnt          <= '0;
          if (retries >= 3'(N_RETRY)) begin
            fail_ref <= 1'b1;
            st       <= R_FAIL;
          end else begin
            retries  <= retries + 3'd1;
            st       <= R_FAIL;                   // R_FAIL doubles as the restart wait
          end
        end
        R_FAIL: begin
          if (fail_ref) vco_en <= ~standby_s;    // failed: standby still stops the VCO
          if (commit) begin
            vco_en   <= 1'b1;
            fail_ref <= 1'b0;
            retries  <= '0;
            cnt      <= '0;
            st       <= R_VCO;                    // the VCO's (re)start time, then the release
          end else if (!fail_ref && cnt >= CW'(T_RESTART - 1)) begin
            st <= R_REL;
          end
        end
        default: st <= R_BIAS;
      endcase
    end
  end
endmodule
