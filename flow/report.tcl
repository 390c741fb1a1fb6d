# Timing and power of the routed kutani_logic, one corner a session (flow/run runs it in openroad).
# Environment: KUTANI_MODE (sta or power), KUTANI_LIB (the corner's Liberty), KUTANI_ODB (6_final.odb),
# KUTANI_SPEF (its extracted parasitics), KUTANI_SDC (flow/kutani_logic.sdc).
# Prints sections headed "== NAME" that flow/figures.py reads; any error exits non-zero.
foreach v {KUTANI_MODE KUTANI_LIB KUTANI_ODB KUTANI_SPEF KUTANI_SDC} {
  if { ![info exists ::env($v)] || ![file exists $::env($v)] && $v ne "KUTANI_MODE" } {
    puts "report: $v is not set or names no file"
    exit 1
  }
}

read_liberty $::env(KUTANI_LIB)
read_db $::env(KUTANI_ODB)
read_sdc $::env(KUTANI_SDC)

if { $::env(KUTANI_MODE) eq "power" } {
  # In lock the divided clock runs at the reference's rate (2.4 GHz / 24 = 100 MHz): both clocks at
  # 10 ns for the power figure; OpenSTA's default activity (0.1 per cycle at the inputs, propagated).
  create_clock -name clk_div -period 10.0 [get_ports clk_div]
}
set_propagated_clock [all_clocks]
read_spef $::env(KUTANI_SPEF)

if { $::env(KUTANI_MODE) eq "sta" } {
  puts "== period"
  puts "clk_div [get_property [get_clocks clk_div] period]"
  puts "clk_ref [get_property [get_clocks clk_ref] period]"
  puts "== setup"
  report_worst_slack -max -digits 4
  puts "== hold"
  report_worst_slack -min -digits 4
  puts "== tns"
  report_tns -digits 4
  puts "== antenna"
  check_antennas
  puts "== unconstrained"
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
  puts "== paths"
  report_checks -path_delay max -group_path_count 4 -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -group_path_count 4 -fields {slew cap fanout} -digits 3
  report_checks -path_delay max -to [get_ports {p[*]}] -digits 3
  report_checks -path_delay max -to [get_ports {dac_row[*] dac_col[*]}] -group_path_count 14 -format end -digits 3
  report_checks -path_delay max -to [get_ports {dac_row[0]}] -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -to [get_ports {dac_row[*] dac_col[*]}] -group_path_count 14 -format end -digits 3
} elseif { $::env(KUTANI_MODE) eq "power" } {
  puts "== power"
  report_power -digits 6
} else {
  puts "report: KUTANI_MODE must be sta or power"
  exit 1
}
puts "== end"
exit 0
