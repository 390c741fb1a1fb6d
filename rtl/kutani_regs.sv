// kutani_regs: Kutani's register block, on clk_ref (always running, DR-4).
//
// Register map (addr[3:0], 8-bit data; reads are combinational from registers of this domain):
//   addr  access  name     bits
//   0x0   R/W     FRAC0    shadow frac[7:0]
//   0x1   R/W     FRAC1    shadow frac[15:8]
//   0x2   R/W     WORD2    shadow {nint[3:0], frac[19:16]}
//   0x3   W       CMD      bit 0: commit (moves the whole shadow word to the active word); bit 1: clear
//                          the sticky flags of STATUS and the count LOSSES. Reads 0.
//   0x4   R       STATUS   {lock_lost (sticky), div_lost (sticky), ref_lost (sticky), xfer_pending,
//                           standby_state, closed, cal_fail, lock}
//   0x5   R       BAND     {4'b0, band}        as published by the divided side after each calibration
//   0x6   R       TRIM     {3'b0, trim}        as band
//   0x7   R       RESTART  {4'b0, div_restarts} restarts of the divided side after its clock stopped
//   0x8   R       ACT0     active frac[7:0]
//   0x9   R       ACT1     active frac[15:8]
//   0xA   R       ACT2     active {nint, frac[19:16]}
//   0xB   R       LOSSES   {4'b0, losses}      losses of lock since reset or the last clear, saturating
//                                              at 15
//   others        0
// The bus is taken on rising edges of clk_ref once this domain's reset has released, two reference
// cycles after rst_n rises (kutani_rstsync): writes in those two cycles are ignored.
// Defaults: every word register holds 12.0 (nint 12, frac 0), 2.4 GHz from 100 MHz, so the IP locks
// there with no write.
//
// Commit (DR-4, second review case 3): writing CMD bit 0 copies the shadow word into the active word at
// once. The active word reaches the divided side as a quasi-static word behind a toggle: xfer_word is
// loaded from the active word and xfer_tgl flips only when the previous transfer has been taken
// (xfer_ack, the divided side's copy of the toggle brought back through two flip-flops, equals xfer_tgl),
// so xfer_word never moves while the other side may be sampling it. A commit while a transfer is pending
// (in standby, where the divided clock is stopped) updates the active word and is sent when the pending
// one is taken: the last word committed always arrives, whole.
//
// Loss of lock (lock_lost, LOSSES): a fall of lock (lock_s, through two flip-flops) that nothing else
// explains. lock also falls at standby entry (standby_state is already 1), on a commit of a changed word
// (the transfer is in flight: xfer_pending), when the divided side finds the reference stopped
// (ref_lost_s) and when this side finds the divided clock stopped and resets that side (div_lost_ev).
// Each of these arrives through its own synchroniser, one reference cycle before or after the fall at
// worst, so a fall is judged over G_LOSS cycles on either side: any of them in that span excuses it.
// What is left is the lock detector's loss of lock (kutani_lockdet), each counted once, whether or not
// the retries that follow end in cal_fail (kutani_seq). A first window after a wake that fails finds lock
// already 0 (kutani_seq): it is not counted here; it recalibrates, and the retries count it.
`timescale 1ns / 1ps

module kutani_regs (
  input  logic        clk,          // clk_ref
  input  logic        rst_n,        // synchronised reset of this domain
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  // to the divided side: the word behind a toggle, and the acknowledgement brought back
  output logic [3:0]  xfer_nint,
  output logic [19:0] xfer_frac,
  output logic        xfer_tgl,
  input  logic        xfer_ack,     // synchronised
  output logic        commit,       // one-cycle pulse on a commit (the ref side leaves a failure on it)
  // status, all of this domain
  input  logic        lock_s,
  input  logic        cal_fail,
  input  logic        closed,
  input  logic        standby_state,
  input  logic        div_lost_ev,  // one-cycle pulse: the divided clock was found stopped
  input  logic        ref_lost_s,   // synchronised level: the divided side found the reference stopped
  input  logic [3:0]  band_s,
  input  logic [4:0]  trim_s,
  input  logic [3:0]  div_restarts
);
  localparam logic [3:0]  NINT_DEF = 4'd12;   // 2 x 12.0 x 100 MHz = 2.4 GHz
  localparam logic [19:0] FRAC_DEF = 20'd0;
  localparam int          G_LOSS   = 4;       // reference cycles a fall of lock is judged on either side

  logic [3:0]  sh_nint, act_nint;
  logic [19:0] sh_frac, act_frac;
  logic        pend;
  logic        div_lost_st, ref_lost_st;
  logic        lock_q, lock_lost_st, excuse_now, excused;
  logic [2:0]  exc_cnt, judge;
  logic [3:0]  losses;

  assign commit = we && (addr == 4'h3) && wdata[0];

  // ---- loss of lock: a fall of lock_s with no other cause within G_LOSS cycles ----------------------
  assign excuse_now = standby_state | pend | (xfer_ack != xfer_tgl) | commit | div_lost_ev | ref_lost_s;
  assign excused    = excuse_now | (exc_cnt != '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_q       <= 1'b0;
      exc_cnt      <= '0;
      judge        <= '0;
      losses       <= '0;
      lock_lost_st <= 1'b0;
    end else begin
      lock_q <= lock_s;
      if (excuse_now)           exc_cnt <= 3'(G_LOSS);
      else if (exc_cnt != '0)   exc_cnt <= exc_cnt - 3'd1;
      if (judge != '0) begin                         // a fall under judgement
        if (excuse_now)         judge <= '0;         // explained after it
        else                    judge <= judge - 3'd1;
      end else if (lock_q && !lock_s && !excused) begin
        judge <= 3'(G_LOSS);
      end
      if (we && (addr == 4'h3) && wdata[1]) begin
        losses       <= '0;
        lock_lost_st <= 1'b0;
      end else if (judge == 3'd1 && !excuse_now) begin
        losses       <= (losses == 4'hF) ? losses : losses + 4'd1;
        lock_lost_st <= 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sh_nint     <= NINT_DEF;
      sh_frac     <= FRAC_DEF;
      act_nint    <= NINT_DEF;
      act_frac    <= FRAC_DEF;
      xfer_nint   <= NINT_DEF;
      xfer_frac   <= FRAC_DEF;
      xfer_tgl    <= 1'b0;
      pend        <= 1'b0;
      div_lost_st <= 1'b0;
      ref_lost_st <= 1'b0;
    end else begin
      if (we) begin
        case (addr)
          4'h0: sh_frac[7:0]   <= wdata;
          4'h1: sh_frac[15:8]  <= wdata;
          4'h2: {sh_nint, sh_frac[19:16]} <= wdata;
          default: ;
        endcase
      end
      if (commit) begin
        act_nint <= sh_nint;
        act_frac <= sh_frac;
        pend     <= 1'b1;
      end else if (pend && (xfer_ack == xfer_tgl)) begin
        xfer_nint <= act_nint;       // the other side holds its last capture: safe to move
        xfer_frac <= act_frac;
        xfer_tgl  <= ~xfer_tgl;
        pend      <= 1'b0;
      end
      if (we && (addr == 4'h3) && wdata[1]) begin
        div_lost_st <= 1'b0;
        ref_lost_st <= 1'b0;
      end else begin
        if (div_lost_ev) div_lost_st <= 1'b1;
        if (ref_lost_s)  ref_lost_st <= 1'b1;
      end
    end
  end

  always_comb begin
    case (addr)
      4'h0:    rdata = sh_frac[7:0];
      4'h1:    rdata = sh_frac[15:8];
      4'h2:    rdata = {sh_nint, sh_frac[19:16]};
      4'h4:    rdata = {lock_lost_st, div_lost_st, ref_lost_st, pend | (xfer_ack != xfer_tgl), standby_state,
                        closed, cal_fail, lock_s};
      4'h5:    rdata = {4'b0, band_s};
      4'h6:    rdata = {3'b0, trim_s};
      4'h7:    rdata = {4'b0, div_restarts};
      4'h8:    rdata = act_frac[7:0];
      4'h9:    rdata = act_frac[15:8];
      4'hA:    rdata = {act_nint, act_frac[19:16]};
      4'hB:    rdata = {4'b0, losses};
      default: rdata = 8'h00;
    endcase
  end
endmodule
