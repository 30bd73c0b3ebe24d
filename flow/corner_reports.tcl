# Final timing reports of thetasf_sar at each of the flow's corners (POST_FINAL_REPORT_TCL):
# run in the final report's session, after the routed wires are extracted and read (SPEF),
# with the final SDC (6_1_fill.sdc) and its derates applied. One file a corner:
# REPORTS_DIR/6_final_timing_CORNER.rpt, the worst path of each path group, setup (max)
# then hold (min).
foreach corner $::env(CORNERS) {
  set rpt $::env(REPORTS_DIR)/6_final_timing_${corner}.rpt
  puts "Final timing report at corner $corner: $rpt"
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    -fields {slew cap} -digits 4 > $rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $rpt
}
