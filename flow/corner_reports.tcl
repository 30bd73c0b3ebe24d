# Final timing reports of thetasf_sar at each of the flow's corners (POST_FINAL_REPORT_TCL):
# run in the final report's session, after the routed wires are extracted and read (SPEF),
# with the final SDC (6_1_fill.sdc) and its derates applied. One file a corner:
# REPORTS_DIR/6_final_timing_CORNER.rpt, the worst path of each path group, setup (max)
# then hold (min). Then the idle power after done at each corner (below).
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_final_timing_${corner}.rpt
  puts "Final timing report at corner $corner: $rpt"
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -fields {slew cap} -digits 4 > $rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $rpt
}

# The logic's own power after done (the datasheet; design review R18 (d)): after done every
# flop holds (the search's state does not move again until en falls) and only the clock runs,
# at the SDC's 1 MHz. So: the inputs static (en high, cmp at either level), every register
# output static, the clock's activity from its definition (two transitions a period). One
# file a corner: REPORTS_DIR/6_final_power_idle_CORNER.rpt, a header (the corner, and its
# supply: the nom_voltage of the corner's first Liberty file) and the report_power table in
# watts (the clock tree, the flops' clock pins, the leakage). Set last: no report above reads
# these activities.
set_power_activity -input_ports [get_ports en] -activity 0 -duty 1
set_power_activity -input_ports [get_ports cmp] -activity 0 -duty 0.5
set_power_activity -pins [all_registers -output_pins] -activity 0 -duty 0.5
foreach corner $::env(CORNERS) {
  set lib [lindex $::env([string toupper $corner]_LIB_FILES) 0]
  set fh [open $lib r]
  set head [read $fh 65536]
  close $fh
  if {![regexp {nom_voltage\s*:\s*([0-9.]+)\s*;} $head -> volts]} {
    error "no nom_voltage in the first 64 kB of $lib"
  }
  set rpt $::env(REPORTS_DIR)/6_final_power_idle_${corner}.rpt
  puts "Idle power report (after done: inputs and flops static, clk at 1 MHz) at corner $corner: $rpt"
  set fh [open $rpt w]
  puts $fh "Corner: $corner"
  puts $fh "Supply: $volts V (nom_voltage of [file tail $lib])"
  puts $fh "Activity: inputs and register outputs static, clk from its SDC definition"
  close $fh
  report_power -corner $corner -digits 6 >> $rpt
}
