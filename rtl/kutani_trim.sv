// kutani_trim: the pump-current trim (divided clock), holding Icp x Kvco at its nominal product
// 100 uA x 60 MHz/V (DR-2, DR-9).
//
// Counts at the two presets that bracket the target, after each preset settles (T_PRE ticks), over
// W_T = 16384 reference cycles (256 ticks) each, the 0.9 V count last so that the close starts there:
//   hi = 1 (count at 0.9 V below W_B: the loop will lock above 0.9 V):  1.1 V, then 0.9 V
//   hi = 0:                                                              0.7 V, then 0.9 V
// D = count(high preset) - count(low preset) = W_T Kvco x 0.2 V / (2 M f_ref): the chord's gain.
// With Icp = 3.125 uA x (16 + code):
//   code = clamp(round(32 C_K / (D M)) - 16, 0, 31),   C_K = 60e6 x 0.2 x W_T / (2 f_ref) = 983.04
// in integers, with M taken to 8 fractional bits (M_q = nint x 256 + frac[19:12], truncated; the
// truncation moves the result by under 3e-4 of itself):
//   N_K  = round(32 C_K x 256) = 8053064
//   q2   = floor(2 N_K / (D x M_q)), saturated at 255
//   code = clamp(floor((q2 + 1) / 2) - 16, 0, 31)          (round half up)
// The model computes the code with exactly these integers.
// Failures (fail with done): D <= 0; a code that lands pinned at 0 or 31 (the trim's reach is
// codes 1 to 30 take chord gains of about 41 to 116 MHz/V); a target
// beyond the bracket by more than one chord (W_T - c(high) > D with hi = 1, c(low) - W_T > D with
// hi = 0): the lock voltage would lie outside 0.5 to 1.3 V.
// D and the bracket's excess are registered in T_EVAL and judged in T_CHK; D x M_q takes 12 cycles
// (add, then the addend register shifts by one) and the division 9 (restoring), so no path carries
// more than one subtract, add or compare in the divided clock's 7 ns. Each of these runs once in a
// 16384-cycle window: the extra cycle moves done by one divided edge.
`timescale 1ns / 1ps

module kutani_trim #(
  parameter int W_TICKS = 256,     // W_T = 256 x 64 = 16384 reference cycles
  parameter int T_PRE   = 32       // ticks for a preset to settle (see kutani_seq)
) (
  input  logic        clk,         // clk_div
  input  logic        rst_n,
  input  logic        start,       // one-cycle pulse
  input  logic        hi,          // bracket: 1 for 0.9..1.1 V, 0 for 0.7..0.9 V
  input  logic [3:0]  nint,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [19:0] frac,        // frac[11:0] unused: M is taken to 8 fractional bits
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        tick,
  input  logic [15:0] snap,
  output logic [1:0]  psel_req,    // the preset this module needs (bias cell coding)
  output logic [4:0]  trim,
  output logic        done,
  output logic        fail
);
  localparam logic [1:0]  PS_07 = 2'd0, PS_09 = 2'd1, PS_11 = 2'd2;
  localparam logic [16:0] WT    = 17'(W_TICKS * 64);
  localparam logic [24:0] NK2   = 25'd16106128;       // 2 N_K

  typedef enum logic [2:0] {T_IDLE, T_WAIT, T_COUNT, T_EVAL, T_CHK, T_MUL, T_DIV, T_END} tstate_t;

  tstate_t      st;
  logic         second;            // 0: first preset (1.1 or 0.7 V), 1: 0.9 V
  logic [8:0]   tcnt;
  logic [15:0]  snap0, c_hi, c_lo;  // each count stored by its preset's place in the bracket
  logic [11:0]  mq;
  logic [3:0]   k;
  logic [27:0]  den;               // D x M_q
  logic [27:0]  addend;            // D x 2^k for bit k of M_q
  logic [35:0]  dsh;               // den shifted for the division
  logic [24:0]  rem;
  logic [8:0]   q2;
  logic         hi_q;
  logic signed [16:0] d_q, beyond_q; // D and the excess, registered: the check is a cycle of its own

  // D and the bracket checks, 17-bit signed: one subtract each from registers, the bracket's choice
  // made on the counts' enables and after the excess's two subtracts (a mux in front of the subtract
  // left -0.35 ns at the slow corner after global routing)
  logic signed [16:0] d, beyond;
  assign d      = $signed({1'b0, c_hi}) - $signed({1'b0, c_lo});
  assign beyond = hi_q ? ($signed(WT) - $signed({1'b0, c_hi})) : ($signed({1'b0, c_lo}) - $signed(WT));

  logic [7:0]        q;                            // rounded quotient, 0..128
  logic signed [8:0] code_raw;
  assign q        = 8'((q2 + 9'd1) >> 1);
  assign code_raw = $signed({1'b0, q}) - 9'sd16;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= T_IDLE;
      second   <= 1'b0;
      tcnt     <= '0;
      snap0    <= '0;
      c_hi     <= '0;
      c_lo     <= '0;
      mq       <= '0;
      k        <= '0;
      den      <= '0;
      addend   <= '0;
      d_q      <= '0;
      beyond_q <= '0;
      dsh      <= '0;
      rem      <= '0;
      q2       <= '0;
      hi_q     <= 1'b0;
      psel_req <= PS_09;
      trim     <= 5'd16;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      if (start) begin
        hi_q     <= hi;
        second   <= 1'b0;
        psel_req <= hi ? PS_11 : PS_07;
        tcnt     <= 9'(T_PRE);
        st       <= T_WAIT;
      end else begin
        case (st)
          T_IDLE: ;
          T_WAIT: if (tick) begin
            if (tcnt == '0) begin
              snap0 <= snap;
              tcnt  <= 9'(W_TICKS - 1);
              st    <= T_COUNT;
            end else begin
              tcnt <= tcnt - 9'd1;
            end
          end
          T_COUNT: if (tick) begin
            if (tcnt == '0) begin
              if (second == hi_q) c_lo <= snap - snap0;   // 0.7 V first, or 0.9 V after 1.1 V
              else                c_hi <= snap - snap0;   // 1.1 V first, or 0.9 V after 0.7 V
              st <= T_EVAL;
            end else begin
              tcnt <= tcnt - 9'd1;
            end
          end
          T_EVAL: begin
            if (!second) begin                    // now the 0.9 V count
              second   <= 1'b1;
              psel_req <= PS_09;
              tcnt     <= 9'(T_PRE);
              st       <= T_WAIT;
            end else begin                        // both counts in: register D and the excess
              d_q      <= d;
              beyond_q <= beyond;
              st       <= T_CHK;
            end
          end
          T_CHK: begin
            if (d_q <= 0 || beyond_q > d_q) begin
              fail <= 1'b1;
              done <= 1'b1;
              st   <= T_IDLE;
            end else begin
              mq     <= {nint, frac[19:12]};
              den    <= '0;
              addend <= 28'(d_q[15:0]);
              k      <= '0;
              st     <= T_MUL;
            end
          end
          T_MUL: begin                            // den = D x M_q, LSB of M_q first, one bit a cycle
            if (mq[0]) den <= den + addend;
            mq     <= mq >> 1;
            addend <= addend << 1;
            if (k == 4'd11) begin
              k  <= 4'd8;
              st <= T_DIV;
            end else begin
              k <= k + 4'd1;
            end
          end
          T_DIV: begin                            // restoring division, quotient bit k a cycle
            if (k == 4'd8) begin
              rem <= NK2;
              q2  <= '0;
              if ({11'b0, NK2} >= (36'(den) << 8)) begin
                q2 <= 9'd255;                     // saturated: code pinned at 31
                st <= T_END;
              end else begin
                dsh <= 36'(den) << 7;
                k   <= 4'd7;
              end
            end else begin
              if ({11'b0, rem} >= dsh) begin
                rem   <= rem - 25'(dsh);
                q2[k] <= 1'b1;
              end
              dsh <= dsh >> 1;
              if (k == 4'd0) st <= T_END;
              else           k  <= k - 4'd1;
            end
          end
          T_END: begin
            if (code_raw <= 0)       trim <= 5'd0;
            else if (code_raw >= 31) trim <= 5'd31;
            else                     trim <= 5'(code_raw);
            fail <= (code_raw <= 0) || (code_raw >= 31);
            done <= 1'b1;
            st   <= T_IDLE;
          end
          default: st <= T_IDLE;
        endcase
      end
    end
  end
endmodule
