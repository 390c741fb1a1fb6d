// Bench wrapper for the closed-loop decks: the MASH under ngspice's d_cosim (Icarus).
// The fractional word comes from the deck's d_cosim line as +nint=N +frac=F, so the deck alone states the
// word that its post script judges. The outputs are the modulus bits and the cancellation DAC's two
// thermometers (kutani_mash2's dac_row, dac_col: registered with p, no logic after the flip-flops), all
// inverted: the deck drives each through a kit inverter (sky130_fd_sc_hd__inv_2), which restores p at the
// divider's p0..p2 and the thermometers at the IP's dr0..dr6 and dc0..dc6.
// d_cosim maps the ports in their order here, each vector most significant bit first:
//   inputs  [clk rst_n]
//   outputs [pn2 pn1 pn0 rn6 rn5 rn4 rn3 rn2 rn1 rn0 cn6 cn5 cn4 cn3 cn2 cn1 cn0]   (17 nodes)
// so output k of the list is: pn2..pn0 = ~p[2:0]; rn6..rn0 = ~dac_row[6:0] (to dr6..dr0 through the
// inverters); cn6..cn0 = ~dac_col[6:0] (to dc6..dc0). After reset (q = 0) rn = 1110000, cn = 1111111.
`timescale 1ps/1ps
module loop_mash (
  input  logic       clk,    // divided clock from the transistor mmd, through the bench's bridge
  input  logic       rst_n,  // bench reset, released before the first divided edge
  output logic [2:0] pn,     // ~p
  output logic [6:0] rn,     // ~dac_row: the cdac's row segments, inverted
  output logic [6:0] cn      // ~dac_col: the cdac's column units, inverted
);
  logic [3:0]  nint;
  logic [19:0] frac;
  logic [2:0]  p;
  logic [6:0]  dac_row, dac_col;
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
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (1'b1),
    .nint   (nint),
    .frac   (frac),
    .p      (p),
    .dac_row(dac_row),
    .dac_col(dac_col)
  );

  assign pn = ~p;
  assign rn = ~dac_row;
  assign cn = ~dac_col;

  // Progress in the run's log: a line every 50 divided edges (0.5 us of simulated time).
  integer edges = 0;
  always @(posedge clk) begin
    edges = edges + 1;
    if (edges % 50 == 0) $display("loop_mash: %0d divided edges at %0t ps", edges, $time);
  end
endmodule
