# Worst slack at each corner

# The flow's own final report gives one worst slack over both corners, so list each corner apart, on the
# same extracted parasitics and constraints.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

proc corner_heading { file title } {
  set stream [open $file a]
  puts $stream "\n=========================================================================="
  puts $stream $title
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

# list the worst endpoint of each path group
foreach corner $::env(CORNERS) {
  corner_heading $corner_report "corner $corner setup"
  report_checks -path_delay max -corner $corner -group_path_count 1 -format end -digits 4 >> $corner_report
  corner_heading $corner_report "corner $corner hold"
  report_checks -path_delay min -corner $corner -group_path_count 1 -format end -digits 4 >> $corner_report
}

# give each corner's worst paths in full
foreach corner $::env(CORNERS) {
  corner_heading $corner_report "corner $corner setup paths"
  report_checks -path_delay max -corner $corner -fields {slew cap input net fanout} \
    -format full_clock_expanded >> $corner_report
  corner_heading $corner_report "corner $corner hold paths"
  report_checks -path_delay min -corner $corner -fields {slew cap input net fanout} \
    -format full_clock_expanded >> $corner_report
}

# list unconstrained endpoints and other gaps in the constraints
corner_heading $corner_report "check_setup"
check_setup -verbose >> $corner_report
