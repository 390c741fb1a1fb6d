// kutani_seq: the divided-clock side's sequencer (clk_div, runs only while the divider runs).
//
// States: START -> BAND (kutani_bandcal) -> TRIM (kutani_trim) -> CLOSE -> ACQ -> LOCK (kutani_lockdet);
// a failure in BAND or TRIM, an acquisition time-out or a loss of lock goes to RETRY, which starts again
// (recalibration: band search and trim) up to N_RETRY times, then FAIL with cal_fail = 1 (DR-7). Only
// lock held for N_HOLD windows in a row (164 us) clears the retry count: a loop that locks and loses
// lock again sooner (a residual of 3/16 edge a window, 183 ppm, or more: (ACC_MAX + 1) / N_HOLD) uses
// its retries up and ends in cal_fail instead of recalibrating for ever. Each loss of lock is counted
// in the register side (kutani_regs: LOSSES, STATUS lock_lost). A changed word (second review, case 3)
// drops lock, clears the retries and cal_fail and starts again; in FAIL any commit starts again.
//
// The counting service: dcnt counts every divided edge; on each tick of the reference side's time base
// (tick_tgl, through two flip-flops) snap takes dcnt and tick pulses. Every count below is a difference
// of two snaps W ticks apart.
//
// The preset requests: the mode word {close, psel} goes to the reference side as a quasi-static word
// behind mode_tgl; the word is registered first and the toggle flips on the next edge, and a new word
// waits MODE_HOLD edges after the last, so the reference side never samples it moving. Preset settling:
// T_PRE ticks (2048 reference cycles, 20.5 us) after each preset change. The bias cell's ladder and mux
// feed C1 = 120 pF through about 9 kOhm and R1 = 13.4 kOhm (tau 2.7 us); vctl follows the pump's output,
// whose error is the C1 step x 9 / 22.4, e^-7.6 of it after T_PRE: under 0.2 mV from a 0.9 V cold start,
// 0.04 mV from a 0.2 V trim step (one count of W_T is 2.5 mV at 60 MHz/V). After a band change T_BAND
// tick (the VCO settles in tens of ns).
//
// Standby (stby_req from the reference side, which has already tri-stated the pump and holds the PFD):
// the MASH keeps running until its freeze flag mash_ok shows the sample at p within half a step
// (|E| <= 1/2, kutani_mash2), then freezes on the next edge: that edge still advances it, so p holds the
// sample after the one checked, and the divided edges after a wake continue from an accumulated error
// within half a step (second review, case 2: a quarter-step rule can wait 5 ms at 12.0). stby_ack then
// lets the reference side stop the divider; band, trim, the MASH and this state hold with the
// clock. The reference side's thaw (asserted only while the divider is held) clears the freeze and sets
// the wake step, so the MASH runs from the first divided edge after the wake and the first two periods
// are one step short each (kutani_refside, kutani_logic). On the wake the lock window restarts and the
// detector is blank until the first full window (DR-8).
// lock in standby: it falls when the request arrives (the divided clock still runs; the pump is already
// off), stays 0 through standby and the wake, whose clock is stopped and then relocking, and rises again
// only at the end of the first full lock window after the wake that the detector passes (|acc| <= 2 over
// its 1024 reference cycles, ticks of the reference side's time base): an ADC that qualifies its clock
// with lock never samples a stopped or relocking one. A first window that fails is a loss of lock.
//
// Watchdog of clk_ref (DR-6): no tick for RWD_MAX divided edges (ticks come every 46 to 91 edges) means
// the reference has stopped: lock = 0, ref_lost = 1, and the sequencer waits for a tick, then
// recalibrates. The pump and PFD keep the state the reference side left them in.
`timescale 1ns / 1ps

module kutani_seq #(
  parameter int N_RETRY = 3,
  parameter int N_HOLD  = 16,      // windows of lock in a row that clear the retries
  parameter int T_PRE   = 32,      // ticks for a preset to settle
  parameter int T_BAND  = 1,       // ticks after a band change
  parameter int RWD_MAX = 255      // divided edges without a tick: the reference has stopped
) (
  input  logic        clk,         // clk_div
  input  logic        rst_n,       // the divided side's reset (asserted by the reference side)
  input  logic        thaw,        // from the reference side, asynchronous (see above)
  input  logic        tick_tgl_s,  // synchronised
  input  logic        stby_req_s,  // synchronised
  input  logic        xfer_tgl_s,  // synchronised
  input  logic [3:0]  xfer_nint,   // quasi-static
  input  logic [19:0] xfer_frac,   // quasi-static
  input  logic        mash_ok,
  output logic        mash_en,
  output logic        wake_step,   // 1 for the first two divided periods after a wake
  output logic [3:0]  nint,        // the word in use
  output logic [19:0] frac,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        lock,
  output logic        cal_fail,
  output logic        mode_close,  // quasi-static, behind mode_tgl
  output logic [1:0]  mode_psel,
  output logic        mode_tgl,
  output logic        stby_ack,
  output logic        dalive,
  output logic        xfer_ack,
  output logic [3:0]  st_band,     // quasi-static, behind st_tgl
  output logic [4:0]  st_trim,
  output logic        st_tgl,
  output logic        ref_lost
);
  localparam logic [1:0]  PS_09     = 2'd1;
  localparam logic [15:0] W_B       = 16'd1024;
  localparam int          MODE_HOLD = 8;

  typedef enum logic [3:0] {
    S_START, S_BAND, S_TRIM, S_CLOSE, S_ACQ, S_LOCK, S_RETRY, S_FAIL, S_SWAIT, S_SHOLD, S_REFWAIT
  } sstate_t;

  sstate_t      st, resume;
  logic [15:0]  dcnt, snap;
  logic         tick_q, tick;
  logic [7:0]   rwd;
  logic [2:0]   retries;
  logic [4:0]   held;              // windows held since lock, saturating at N_HOLD
  logic         rx_init;
  logic         frz;
  logic         mode_c_want;
  logic [1:0]   mode_p_want;
  logic         mode_pend;
  logic [3:0]   mode_hold;

  // ---- sub-blocks ------------------------------------------------------------------------------------
  logic         bc_start, bc_done, bc_fail;
  logic [15:0]  bc_ckeep;
  logic         tr_start, tr_done, tr_fail;
  logic [1:0]   tr_psel;
  logic         ld_run, ld_restart, ld_lock, ld_loss, ld_held, ld_timeout;

  kutani_bandcal #(.T_FIRST(T_PRE), .T_SETTLE(T_BAND)) u_bandcal (
    .clk(clk), .rst_n(rst_n), .start(bc_start), .tick(tick), .snap(snap),
    .band(band), .c_keep(bc_ckeep), .done(bc_done), .fail(bc_fail));

  kutani_trim #(.T_PRE(T_PRE)) u_trim (
    .clk(clk), .rst_n(rst_n), .start(tr_start), .hi(bc_ckeep < W_B), .nint(nint), .frac(frac),
    .tick(tick), .snap(snap), .psel_req(tr_psel), .trim(trim), .done(tr_done), .fail(tr_fail));

  kutani_lockdet u_lockdet (
    .clk(clk), .rst_n(rst_n), .run(ld_run), .locked(st == S_LOCK), .restart(ld_restart),
    .tick(tick), .snap(snap), .lock_ev(ld_lock), .loss_ev(ld_loss), .held_ev(ld_held),
    .timeout_ev(ld_timeout));

  assign ld_run = (st == S_ACQ) || (st == S_LOCK);

  // ---- counting service and the reference watchdog ---------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dcnt   <= '0;
      snap   <= '0;
      tick_q <= 1'b0;
      tick   <= 1'b0;
      rwd    <= '0;
    end else begin
      dcnt   <= dcnt + 16'd1;
      tick_q <= tick_tgl_s;
      tick   <= (tick_tgl_s != tick_q);
      if (tick_tgl_s != tick_q) begin
        snap <= dcnt;
        rwd  <= '0;
      end else if (rwd != 8'(RWD_MAX)) begin
        rwd  <= rwd + 8'd1;
      end
    end
  end
  assign dalive = dcnt[2];

  // ---- the MASH freeze and the wake step (cleared and set by thaw while the divider is held) ---------
  logic frz_clr_n;
  assign frz_clr_n = rst_n & ~thaw;

  always_ff @(posedge clk or negedge frz_clr_n) begin
    if (!frz_clr_n)                        frz <= 1'b0;
    else if (st == S_SWAIT && mash_ok)     frz <= 1'b1;
  end
  assign mash_en = ~frz;

  // Two short periods: mmd's first edge comes 2 ck2 periods after the falling ck2 edge that takes its
  // release (blocks/mmd.spice), and the PFD pairs from the third divided edge (kutani_refside), so the
  // two steps centre the first pair's window of one ck2 period on the locked lag.
  logic wake_2nd;
  always_ff @(posedge clk or posedge thaw) begin
    if (thaw) begin
      wake_step <= 1'b1;
      wake_2nd  <= 1'b1;
    end else begin
      wake_step <= wake_2nd;                 // the second divided edge ends the short periods
      wake_2nd  <= 1'b0;
    end
  end

  // ---- mode word to the reference side ---------------------------------------------------------------
  always_comb begin
    mode_c_want = 1'b0;
    mode_p_want = PS_09;
    case (st)
      S_TRIM:                  mode_p_want = tr_psel;
      S_CLOSE, S_ACQ, S_LOCK:  mode_c_want = 1'b1;
      S_SWAIT, S_SHOLD, S_REFWAIT: begin     // hold the word in force
        mode_c_want = mode_close;
        mode_p_want = mode_psel;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_close <= 1'b0;
      mode_psel  <= PS_09;
      mode_tgl   <= 1'b0;
      mode_pend  <= 1'b0;
      mode_hold  <= '0;
    end else begin
      if (mode_hold != '0) mode_hold <= mode_hold - 4'd1;
      if (mode_pend) begin                   // the word was registered last edge: flip now
        mode_tgl  <= ~mode_tgl;
        mode_pend <= 1'b0;
      end else if (mode_hold == '0 &&
                   (mode_c_want != mode_close || mode_p_want != mode_psel)) begin
        mode_close <= mode_c_want;
        mode_psel  <= mode_p_want;
        mode_pend  <= 1'b1;
        mode_hold  <= 4'(MODE_HOLD);
      end
    end
  end

  // ---- sequence ---------------------------------------------------------------------------------------
  logic word_new, word_diff;
  assign word_new  = (xfer_tgl_s != xfer_ack) || rx_init;
  assign word_diff = (xfer_nint != nint) || (xfer_frac != frac);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st         <= S_START;
      resume     <= S_START;
      nint       <= 4'd12;                   // 12.0 until the first word is fetched
      frac       <= '0;
      xfer_ack   <= 1'b0;
      rx_init    <= 1'b1;
      retries    <= '0;
      held       <= '0;
      lock       <= 1'b0;
      cal_fail   <= 1'b0;
      stby_ack   <= 1'b0;
      st_band    <= 4'b1000;
      st_trim    <= 5'd16;
      st_tgl     <= 1'b0;
      ref_lost   <= 1'b0;
      bc_start   <= 1'b0;
      tr_start   <= 1'b0;
      ld_restart <= 1'b0;
    end else begin
      bc_start   <= 1'b0;
      tr_start   <= 1'b0;
      ld_restart <= 1'b0;

      // the word: fetched after reset, and on every toggle from the register side
      if (word_new) begin
        xfer_ack <= xfer_tgl_s;
        rx_init  <= 1'b0;
        nint     <= xfer_nint;
        frac     <= xfer_frac;
      end

      if (word_new && (word_diff || st == S_FAIL) && !rx_init) begin
        lock     <= 1'b0;
        retries  <= '0;
        cal_fail <= 1'b0;
        if (st == S_SWAIT || st == S_SHOLD) resume <= S_START;
        else                                st     <= S_START;
      end else if (rwd == 8'(RWD_MAX) && st != S_SHOLD && st != S_REFWAIT) begin
        lock     <= 1'b0;
        ref_lost <= 1'b1;
        if (st == S_SWAIT) stby_ack <= 1'b0;
        st       <= S_REFWAIT;
      end else if (stby_req_s && st != S_SWAIT && st != S_SHOLD) begin
        case (st)
          S_LOCK, S_ACQ, S_FAIL: resume <= st;
          default:               resume <= S_START;
        endcase
        lock <= 1'b0;                        // the clock stops: lock again after the wake's first window
        st   <= S_SWAIT;
      end else begin
        case (st)
          S_START: begin
            lock     <= 1'b0;
            bc_start <= 1'b1;
            st       <= S_BAND;
          end
          S_BAND: if (bc_done) begin
            if (bc_fail) st <= S_RETRY;
            else begin
              tr_start <= 1'b1;
              st       <= S_TRIM;
            end
          end
          S_TRIM: if (tr_done) begin
            if (tr_fail) st <= S_RETRY;
            else         st <= S_CLOSE;
          end
          S_CLOSE: begin                     // the reference side closes: pump, then pre and PFD
            st_band    <= band;
            st_trim    <= trim;
            st_tgl     <= ~st_tgl;
            ld_restart <= 1'b1;
            st         <= S_ACQ;
          end
          S_ACQ: begin
            if (ld_lock) begin
              lock     <= 1'b1;
              held     <= '0;                // the retries stay until lock has held N_HOLD windows
              ref_lost <= 1'b0;
              st       <= S_LOCK;
            end else if (ld_timeout) begin
              st <= S_RETRY;
            end
          end
          S_LOCK: if (ld_loss) begin
            lock <= 1'b0;
            st   <= S_RETRY;
          end else if (ld_held) begin        // a window held: lock (again, the first after a wake)
            lock <= 1'b1;
            if (held != 5'(N_HOLD))     held    <= held + 5'd1;
            if (held == 5'(N_HOLD - 1)) retries <= '0;    // N_HOLD windows: the calibration holds
          end
          S_RETRY: begin
            lock <= 1'b0;
            if (retries >= 3'(N_RETRY)) begin
              cal_fail <= 1'b1;
              st       <= S_FAIL;
            end else begin
              retries <= retries + 3'd1;
              st      <= S_START;
            end
          end
          S_FAIL: ;
          S_SWAIT: if (mash_ok) begin        // frz is set on this edge: the MASH freezes after it
            stby_ack <= 1'b1;
            st       <= S_SHOLD;
          end
          S_SHOLD: if (!stby_req_s) begin    // awake: the divider runs again
            stby_ack   <= 1'b0;
            ld_restart <= 1'b1;
            st         <= resume;
          end
          S_REFWAIT: if (tick) st <= S_START;
          default: st <= S_START;
        endcase
      end
    end
  end
endmodule
