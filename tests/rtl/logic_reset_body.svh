// logic_reset_body.svh: the stimulus, sampling and summary of Kutani's reset tests, included by
// logic_reset_tb.sv (RTL) and logic_reset_gl_tb.sv (the routed netlist). The including module declares
// the inputs clk_ref, clk_div, rst_n, standby, we, addr, wdata, the instance, NB (output bits), outs,
// ever_unknown and OUT_ORDER (the outputs' names, most significant first), and dac_row, dac_col.
// The DAC's thermometers are also held to a known answer: q = 0 (u = 32: dac_row 0001111, dac_col
// 0000000) in reset and until the MASH's first sample reaches q, at least 12 divided edges after its
// release (kutani_mash2), so at every sample up to the 12th divided edge after div_rst_n rises. A
// thermometer flip-flop that takes or gives its bit inverted (the reset-to-1 rows are a kit flip-flop
// read at Q_N after the flow) changes on the first divided edge and stops the test ($fatal).
  integer samples_unknown = 0;
  real    t_rel = -1.0;

  always #5 clk_ref = ~clk_ref;
  always @(posedge clk_ref) addr <= addr + 4'h1;

  // clk_div: silent until div_rst_n rises, then 98 MHz
  initial begin
    wait (div_rst_n === 1'b1);
    t_rel = $realtime;
    forever begin
      #5.1 clk_div = 1'b1;
      #5.1 clk_div = 1'b0;
    end
  end

  integer div_edges = 0;
  always @(posedge clk_div) div_edges++;

  task automatic sample();
    for (int i = 0; i < NB; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) ever_unknown[i] = 1'b1;
    if ((^outs) === 1'bx) samples_unknown++;
    if (div_edges <= 12 && (dac_row !== 7'b0001111 || dac_col !== 7'b0000000)) begin
      $display("reset: error: at %0.1f ns (divided edge %0d) dac_row %b dac_col %b, not q = 0's 0001111 0000000",
               $realtime, div_edges, dac_row, dac_col);
      $fatal(1);
    end
  endtask

  initial begin
    #1 sample();
    forever @(clk_ref or clk_div) begin
      #1 sample();
    end
  end

  initial begin
    rst_n = 1'b0;
    #50 rst_n = 1'b1;
    fork
      wait (div_rst_n === 1'b1);
      #20000;
    join_any
    if (div_rst_n !== 1'b1) begin
      $display("reset: error: div_rst_n never rose within 20 us");
      $fatal(1);
    end
    $display("reset: div_rst_n rose at %0.1f ns", t_rel);
    #3000;
    $display("reset: %0d samples with an unknown output; unknown bits %b (%s)",
             samples_unknown, ever_unknown, OUT_ORDER);
    $display("reset_unknowns = %0d", $countones(ever_unknown));
    $finish;
  end
