// kutani_lockdet: lock and loss-of-lock detection (divided clock), in windows of W_L = 1024 reference
// cycles (16 ticks).
//   Acquire (locked = 0): a window is good when its count of divided edges is within +-1 of W_L; four
//     good windows in a row give lock_ev. ACQ_WINDOWS windows without it give timeout_ev.
//   Locked (locked = 1): acc, the sum of (count - W_L) over the windows since lock (divided edges minus
//     reference edges), trips loss_ev when it moves by more than 2 (second review, case 5: a per-window
//     +-1 would read a divided clock 830 ppm slow, 0.85 edges a window, as lock forever). A locked
//     window that ends without loss_ev gives held_ev: the sequencer sets lock again on the first after
//     a wake, and counts them before it forgets its retries.
//   restart (a pulse; on entering acquisition and on every wake, DR-8): the window in progress is
//     dropped, acc and the good-window run cleared, and the first window evaluated is the first full
//     one, opened on the next tick.
// Counts are differences of snap (the divided-edge counter at each tick), so consecutive windows share
// their ends and acc is exact to one edge whatever the synchronisation of the ticks.
// A window's count is registered at its closing tick (cnt_q), its difference (count - W_L, saturated at
// +-63) and good flag on the next cycle (ev1), and the window is judged on the one after (ev): the
// subtract, the saturation's compares and the accumulate with its compare are three cycles of the divided
// clock's 7 ns (the subtract and the compares in one left -0.27 ns at the slow corner after global
// routing); the events come two divided edges after the close.
`timescale 1ns / 1ps

module kutani_lockdet #(
  parameter int W_TICKS     = 16,   // W_L = 16 x 64 = 1024 reference cycles
  parameter int N_GOOD      = 4,    // good windows in a row for lock
  parameter int ACC_MAX     = 2,    // |acc| above this is loss of lock
  parameter int ACQ_WINDOWS = 16    // acquisition time-out, windows
) (
  input  logic        clk,          // clk_div
  input  logic        rst_n,
  input  logic        run,          // acquiring or locked
  input  logic        locked,       // 1: watch for loss; 0: acquire
  input  logic        restart,      // one-cycle pulse
  input  logic        tick,
  input  logic [15:0] snap,
  output logic        lock_ev,      // one-cycle pulses
  output logic        loss_ev,
  output logic        held_ev,      // a window ended in lock without loss
  output logic        timeout_ev
);
  localparam logic [15:0] W = 16'(W_TICKS * 64);

  logic               armed;
  logic [4:0]         tcnt;
  logic [15:0]        snap0;
  logic [2:0]         good;
  logic [4:0]         nwin;
  logic signed [7:0]  acc;
  logic        [15:0] cnt_q;        // the window's count of divided edges, registered at its close
  logic               ev1;          // a window closed on the last cycle: saturate its difference
  logic signed [7:0]  diff_sat, acc_next;
  logic               ev;           // a window closed on the last cycle: judge it now
  logic               ev_locked;    // locked, as it was at the close
  logic               win_good;     // that window's count within +-1 of W_L
  logic signed [7:0]  diff_q;       // that window's difference, saturated

  // count - W_L saturated at +-63, from compares of the registered count with constants
  assign diff_sat = (cnt_q > W + 16'd63) ? 8'sd63 : (cnt_q < W - 16'd63) ? -8'sd63 : 8'(cnt_q - W);
  assign acc_next = acc + diff_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed      <= 1'b0;
      tcnt       <= '0;
      snap0      <= '0;
      good       <= '0;
      nwin       <= '0;
      acc        <= '0;
      cnt_q      <= '0;
      ev1        <= 1'b0;
      ev         <= 1'b0;
      ev_locked  <= 1'b0;
      win_good   <= 1'b0;
      diff_q     <= '0;
      lock_ev    <= 1'b0;
      loss_ev    <= 1'b0;
      held_ev    <= 1'b0;
      timeout_ev <= 1'b0;
    end else begin
      lock_ev    <= 1'b0;
      loss_ev    <= 1'b0;
      held_ev    <= 1'b0;
      timeout_ev <= 1'b0;
      ev1        <= 1'b0;
      ev         <= 1'b0;
      if (restart || !run) begin
        armed <= 1'b0;
        good  <= '0;
        nwin  <= '0;
        acc   <= '0;
      end else begin
        if (tick) begin
          if (!armed) begin                       // the first full window opens here
            armed <= 1'b1;
            snap0 <= snap;
            tcnt  <= 5'(W_TICKS - 1);
          end else if (tcnt != '0) begin
            tcnt <= tcnt - 5'd1;
          end else begin                          // a window ends (and the next opens) on this tick
            snap0     <= snap;
            tcnt      <= 5'(W_TICKS - 1);
            cnt_q     <= snap - snap0;
            ev1       <= 1'b1;
            ev_locked <= locked;
          end
        end
        if (ev1) begin                            // the window closed on the last cycle: its difference
          ev       <= 1'b1;
          win_good <= (cnt_q >= W - 16'd1 && cnt_q <= W + 16'd1);
          diff_q   <= diff_sat;
        end
        if (ev) begin                             // judge the window
          if (!ev_locked) begin
            if (win_good) begin
              if (good == 3'(N_GOOD - 1)) begin
                lock_ev <= 1'b1;
                good    <= '0;
                acc     <= '0;
              end else begin
                good <= good + 3'd1;
              end
            end else begin
              good <= '0;
            end
            if (nwin == 5'(ACQ_WINDOWS - 1)) timeout_ev <= 1'b1;
            else                             nwin       <= nwin + 5'd1;
          end else begin
            acc <= acc_next;
            if (acc_next > $signed(8'(ACC_MAX)) || acc_next < -$signed(8'(ACC_MAX))) loss_ev <= 1'b1;
            else                                                                    held_ev <= 1'b1;
          end
        end
      end
    end
  end
endmodule
