// Bench wrapper for the closed-loop decks: the MASH under ngspice's d_cosim (Icarus).
// The fractional word comes from the deck's d_cosim line as +nint=N +frac=F, so the deck alone states the
// word that its post script judges. The outputs are the modulus bits inverted: the deck drives each through
// a kit inverter (sky130_fd_sc_hd__inv_2), which restores p at the divider's p0..p2.
// d_cosim maps vector ports most significant bit first: inputs [clk rst_n], outputs [pn2 pn1 pn0].
`timescale 1ps/1ps
module loop_mash (
  input  logic       clk,    // divided clock from the transistor mmd, through the bench's bridge
  input  logic       rst_n,  // bench reset, released before the first divided edge
  output logic [2:0] pn      // ~p
);
  logic [3:0]  nint;
  logic [19:0] frac;
  logic [2:0]  p;
  integer n_arg, f_arg;

  initial begin
    if (!$value$plusargs("nint=%d", n_arg)) begin
      $display("loop_mash: error: no +nint= argument");
      $finish;
    end
    if (!$value$plusargs("frac=%d", f_arg)) begin
      $display("loop_mash: error: no +frac= argument");
      $finish;
    end
    nint = n_arg[3:0];
    frac = f_arg[19:0];
    $display("loop_mash: nint=%0d frac=%0d", nint, frac);
  end

  kutani_mash2 u_mash (
    .clk  (clk),
    .rst_n(rst_n),
    .en   (1'b1),
    .nint (nint),
    .frac (frac),
    .p    (p)
  );

  assign pn = ~p;

  // Progress in the run's log: a line every 50 divided edges (0.5 us of simulated time).
  integer edges = 0;
  always @(posedge clk) begin
    edges = edges + 1;
    if (edges % 50 == 0) $display("loop_mash: %0d divided edges at %0t ps", edges, $time);
  end
endmodule
