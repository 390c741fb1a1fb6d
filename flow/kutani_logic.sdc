# kutani_logic: constraints for the kit's OpenROAD flow (sky130hd) and for flow/run's own timing.
# Two clocks (docs/architecture.md): clk_ref, the 100 MHz reference, always running; clk_div, the divided
# clock, which exists only while the divider runs. Times in ns, capacitance in pF (the kit's Liberty).

# ---- clocks ---------------------------------------------------------------------------------------
# clk_div: the shortest divided period, 7.0 ns: the top band at the fast corner (2.85 GHz with vctl at
# vdd) through the /2 prescaler at the smallest instantaneous modulus, 10 (row flow_period). Created
# first: the flow's synthesis maps for the first clock's period.
create_clock -name clk_div -period 7.0 [get_ports clk_div]
# clk_ref: the 100 MHz reference through a kit inverter.
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]

# Setup uncertainty for the reference's and the divided clock's jitter plus margin; hold keeps a little.
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets, early and late, over the slow and fast corners' own Liberty.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ---- port groups ----------------------------------------------------------------------------------
# Ports by their bus names, bit index stripped (get_ports stops on a bus pattern that matches no port).
proc kutani_ports {names {optional {}}} {
  set found {}
  set seen {}
  foreach port [concat [all_inputs] [all_outputs]] {
    set base [regsub {\[[0-9]+\]$} [get_full_name $port] {}]
    if { [lsearch -exact [concat $names $optional] $base] >= 0 } {
      lappend found $port
      lappend seen $base
    }
  }
  foreach name $names {
    if { [lsearch -exact $seen $name] < 0 } { error "kutani_logic.sdc: no port $name" }
  }
  return $found
}
set bus_in     [kutani_ports {we addr wdata}]
set async_in   [kutani_ports {rst_n standby}]
# Outputs launched on the divided clock: the codes and lock.
set div_ctrl   [kutani_ports {band trim lock}]
set p_out      [kutani_ports {p}]
# The cancellation DAC's code: its row and column thermometers (flip-flop outputs of kutani_mash2), and q
# too if the RTL brings it out.
set dac_out    [kutani_ports {dac_row dac_col} {q}]
# Outputs launched on the reference clock: the enables and releases to the analog blocks, cal_fail;
# dac_en (the cancellation DAC's enable, a copy of cp_en) when the RTL has it.
set ref_ctrl   [kutani_ports {cp_en pre psel bias_en vco_en div_rst_n pfd_rst_n cal_fail} {dac_en}]
set bus_out    [kutani_ports {rdata}]
# Every port has its budget below: a port in none of these groups stops the flow here.
set kutani_grouped [concat [get_ports {clk_div clk_ref}] $bus_in $async_in $div_ctrl $p_out $dac_out \
                      $ref_ctrl $bus_out]
foreach port [concat [all_inputs] [all_outputs]] {
  if { [lsearch -exact $kutani_grouped $port] < 0 } {
    error "kutani_logic.sdc: port [get_full_name $port] has no group and no budget"
  }
}

# The drivers outside: kit cells (clocks and the bus); the loads: a kit inverter or flip-flop and wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]
set_max_transition 1.0 [current_design]
set_max_fanout 16 [current_design]

# ---- the bus on clk_ref ---------------------------------------------------------------------------
# The bus master's flip-flops run on clk_ref: their data arrive 0.5 to 3.0 ns after its edge at the port;
# rdata is read by the same kind of register, 3.0 ns of the cycle kept for its wires and setup.
set_input_delay  -clock clk_ref -max 3.0 $bus_in
set_input_delay  -clock clk_ref -min 0.5 $bus_in
set_output_delay -clock clk_ref -max 3.0 $bus_out
set_output_delay -clock clk_ref -min 0.0 $bus_out

# ---- the analog controls ----------------------------------------------------------------------------
# Each goes through a kit inverter into its block and acts no earlier than the next edge of its clock;
# 2.0 ns of the cycle is kept for the inverter, the wire and the block's own input.
set_output_delay -clock clk_ref -max 2.0 $ref_ctrl
set_output_delay -clock clk_ref -min 0.0 $ref_ctrl
set_output_delay -clock clk_div -max 2.0 $div_ctrl
set_output_delay -clock clk_div -min 0.0 $div_ctrl

# ---- p[2:0] against the divider's sampling (the p contract, DR-15) ----------------------------------
# The MASH changes p right after a rising edge of div; the divider may take p until one period of its
# input plus 0.35 ns before the next rising edge (1.2 ns at 2.4 GHz). p must settle 2.0 ns before that
# edge: an output delay of 2.0 ns on clk_div, whose port is the divider's own edge. p may change from the
# launching edge on, so the hold side asks nothing beyond the edge itself (min 0).
set_output_delay -clock clk_div -max 2.0 $p_out
set_output_delay -clock clk_div -min 0.0 $p_out

# ---- dac_row[6:0], dac_col[6:0] against the cdac's window ------------------------------------------------
# The cdac has no register of its own: its row and column gates take these bits straight, and the code
# set after div's rising edge k must be settled 1.2 ns after that edge (blocks/cdac.spice's window, ahead
# of its pulse from F3 on) and held until after edge k+1. So each bit must settle 1.2 ns after the rising
# edge of clk_div at the port, that port being the cdac's own div: an output delay of (period - 1.2 ns),
# 5.8 ns at 7.0 ns, on clk_div. The bits may change from the launching edge on (min 0): the cdac ignores
# them until its pulse, which begins after the settling window.
set dac_settle 1.2
set_output_delay -clock clk_div -max [expr {[get_property [get_clocks clk_div] period] - $dac_settle}] $dac_out
set_output_delay -clock clk_div -min 0.0 $dac_out

# ---- asynchronous inputs --------------------------------------------------------------------------------
# rst_n asserts both domains at once and is released through kutani_rstsync in each; standby enters
# through kutani_sync2. Neither has a clock outside (the input delay on clk_ref only anchors the path);
# each keeps a bound of half a divided period so the synchroniser's first stage sees it within one
# cycle, and no hold check (a synchroniser samples at any phase).
set_input_delay -clock clk_ref 0.0 $async_in
set_max_delay 3.5 -from $async_in
set_false_path -hold -from $async_in

# ---- crossings between clk_ref and clk_div --------------------------------------------------------------
# Single bits cross through kutani_sync2 (two flip-flops); words (the frequency word, the mode word, the
# published band and trim) stay quasi-static behind a toggle that crosses in two flip-flops, so they are
# read at least two edges of the receiving clock after they settle; thaw and d_run act on the divided side
# only while the divider is held, when no divided edge comes. So no crossing has a setup or hold
# relation between the clocks; each keeps a bound of one period of the faster clock (7.0 ns), data path
# alone, so that a word's bits settle within one receiving cycle of each other.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
# No hold relation across the crossings (the receiving register samples at any phase of the sender).
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
