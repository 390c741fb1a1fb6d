// kutani_bandcal: the VCO band search (divided clock), at vctl preset to 0.9 V (DR-2, DR-7).
//
// A count is the number of divided edges in W_B = 1024 reference cycles (16 ticks of the reference
// side's time base) while the MASH runs at the programmed word M; at the target, f = 2 M f_ref, the
// count is W_B. Each count waits T_SETTLE ticks after the band or the preset changes (the first one
// T_FIRST ticks: the preset has just been applied).
//   1. Binary search, MSB first: set the bit, count; keep it if count < W_B (VCO still too slow), clear
//      it otherwise. Band b results.
//   2. Count b (c_b), then the neighbour on the target's side, n = b + 1 if c_b < W_B else b - 1 (c_n);
//      at the end of the bank, where that neighbour does not exist, the neighbour on the other side, for
//      the step alone.
//   3. Keep whichever of b and n (n only if on the target's side) has |count - W_B| smaller (b on a tie).
//   4. Fail when the kept band's miss exceeds half the count step between the two bands measured,
//      2 |c_keep - W_B| > |c_b - c_n|: the lock voltage would lie outside the trim's presets.
// Outputs: band (held until the next start), c_keep (the kept band's count, at 0.9 V), done and fail
// (one-cycle pulses).
// Counts are differences of snap, the divided side's edge counter captured at each tick, so the
// synchronisation of the ticks costs at most one edge at each end of a window, the same at both ends.
// The last count's misses and step are registered in B_DIFF before step 3's compares, so no path
// carries a subtract and its compares in one period of the divided clock (7 ns); done comes one
// divided edge later than the search's band changes.
`timescale 1ns / 1ps

module kutani_bandcal #(
  parameter int W_TICKS  = 16,     // W_B = 16 x 64 = 1024 reference cycles
  parameter int T_FIRST  = 32,     // ticks after the preset is applied (see kutani_seq)
  parameter int T_SETTLE = 1       // ticks after a band change: the VCO settles in tens of ns
) (
  input  logic        clk,         // clk_div
  input  logic        rst_n,
  input  logic        start,       // one-cycle pulse: begin (the preset is being applied)
  input  logic        tick,        // one-cycle pulse: snap has just been captured
  input  logic [15:0] snap,        // divided edges counted up to the last tick
  output logic [3:0]  band,
  output logic [15:0] c_keep,
  output logic        done,
  output logic        fail
);
  localparam logic [15:0] W = 16'(W_TICKS * 64);

  typedef enum logic [2:0] {B_IDLE, B_WAIT, B_COUNT, B_DIFF, B_EVAL} bstate_t;
  typedef enum logic [1:0] {P_SEARCH, P_FINAL, P_NBR} phase_t;

  bstate_t      st;
  phase_t       ph;
  logic [1:0]   bit_i;
  logic [8:0]   tcnt;              // ticks waited or counted
  logic [15:0]  snap0, cnt;
  logic [3:0]   b, n;
  logic [15:0]  c_b;
  logic         n_side;            // n is on the target's side

  // misses and step as magnitudes: both orders subtracted side by side and the positive one selected by
  // a compare, one carry chain deep (a subtract and then its negation, two chains, left -1.12 ns at the
  // slow corner after global routing)
  logic        [16:0] amiss_b, amiss_n, astep;
  logic        [16:0] amiss_b_q, amiss_n_q, astep_q;   // registered in B_DIFF
  assign amiss_b = (c_b >= W)   ? 17'(c_b - W)   : 17'(W - c_b);
  assign amiss_n = (cnt >= W)   ? 17'(cnt - W)   : 17'(W - cnt);
  assign astep   = (c_b >= cnt) ? 17'(c_b - cnt) : 17'(cnt - c_b);

  // the search's next band: clear the trial bit if the VCO was too fast, set the next one
  logic [3:0] nb;
  always_comb begin
    nb = band;
    if (cnt >= W) nb[bit_i] = 1'b0;
    if (bit_i != 2'd0) nb[bit_i - 2'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st     <= B_IDLE;
      ph     <= P_SEARCH;
      bit_i  <= 2'd3;
      tcnt   <= '0;
      snap0  <= '0;
      cnt    <= '0;
      band   <= 4'b1000;
      b      <= '0;
      n      <= '0;
      c_b    <= '0;
      n_side <= 1'b0;
      c_keep <= '0;
      amiss_b_q <= '0;
      amiss_n_q <= '0;
      astep_q   <= '0;
      done   <= 1'b0;
      fail   <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      if (start) begin
        band  <= 4'b1000;                  // first trial: the MSB set
        bit_i <= 2'd3;
        ph    <= P_SEARCH;
        tcnt  <= 9'(T_FIRST);
        st    <= B_WAIT;
      end else begin
        case (st)
          B_IDLE: ;
          B_WAIT: if (tick) begin           // settle, then open the window on a tick
            if (tcnt == '0) begin
              snap0 <= snap;
              tcnt  <= 9'(W_TICKS - 1);
              st    <= B_COUNT;
            end else begin
              tcnt <= tcnt - 9'd1;
            end
          end
          B_COUNT: if (tick) begin
            if (tcnt == '0) begin
              cnt <= snap - snap0;
              if (ph == P_NBR) st <= B_DIFF;
              else             st <= B_EVAL;
            end else begin
              tcnt <= tcnt - 9'd1;
            end
          end
          B_DIFF: begin                     // the last count: register its misses and the step
            amiss_b_q <= amiss_b;
            amiss_n_q <= amiss_n;
            astep_q   <= astep;
            st        <= B_EVAL;
          end
          B_EVAL: begin
            tcnt <= 9'(T_SETTLE);
            st   <= B_WAIT;
            case (ph)
              P_SEARCH: begin
                if (bit_i != 2'd0) begin
                  bit_i <= bit_i - 2'd1;
                end else begin
                  ph <= P_FINAL;                         // band b found: count it
                  b  <= nb;
                end
                band <= nb;
              end
              P_FINAL: begin
                c_b <= cnt;
                if (cnt < W) begin                       // too slow: the target lies above
                  n_side <= (band != 4'd15);
                  n      <= (band != 4'd15) ? band + 4'd1 : band - 4'd1;
                  band   <= (band != 4'd15) ? band + 4'd1 : band - 4'd1;
                end else begin
                  n_side <= (band != 4'd0);
                  n      <= (band != 4'd0) ? band - 4'd1 : band + 4'd1;
                  band   <= (band != 4'd0) ? band - 4'd1 : band + 4'd1;
                end
                ph <= P_NBR;
              end
              default: begin                             // P_NBR: cnt is c_n
                st <= B_IDLE;
                if (n_side && (amiss_n_q < amiss_b_q)) begin
                  band   <= n;
                  c_keep <= cnt;
                  fail   <= ({amiss_n_q, 1'b0} > {1'b0, astep_q});
                end else begin
                  band   <= b;
                  c_keep <= c_b;
                  fail   <= ({amiss_b_q, 1'b0} > {1'b0, astep_q});
                end
                done <= 1'b1;
              end
            endcase
          end
          default: st <= B_IDLE;
        endcase
      end
    end
  end
endmodule
