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

# CROSSINGS
# Every endpoint of each crossing between the clocks, worst first
set crossing_file $::env(REPORTS_DIR)/6_crossings.rpt
set stream [open $crossing_file w]
close $stream
foreach corner $::env(CORNERS) {
  foreach {from to} {refclk tick tick refclk count_msb refclk refclk count_msb} {
    set stream [open $crossing_file a]
    puts $stream "\n$corner, $from to $to"
    close $stream
    report_checks -scenes $corner -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
      -group_path_count 100 -endpoint_path_count 1 -format end -digits 3 >> $crossing_file
  }
}
