# worst slack at each corner, read by flow/report.py
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach name [sta::scenes] {
  set scene [sta::find_scene $name]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $min_max]]
    puts $report "$check $name [format %.4f $slack]"
  }
}
close $report
