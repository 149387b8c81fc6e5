# WORST SLACK AT EACH CORNER
# The stock report gives only the worst over both corners.
set corner_report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack] 0]
    puts $corner_report "$check $corner [format %.4f [sta::time_sta_ui [$path slack]]]"
  }
}
close $corner_report
