# PER-CORNER SLACK
# The stock report gives the worst over both corners. The last line marks a complete report.
set slack_file $::env(REPORTS_DIR)/6_corner_slack.rpt
report_checks -scenes [lindex $::env(CORNERS) 0] -path_delay min_max -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 > $slack_file
foreach corner [lrange $::env(CORNERS) 1 end] {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap input net fanout} -digits 3 >> $slack_file
}

set stream [open $slack_file a]
puts $stream "\nworst slack by corner, ns"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $stream [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $min_max]]
  }
}
puts $stream "end of report"
close $stream

# CONSTRAINTS AS TIMED
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_constraints.sdc
