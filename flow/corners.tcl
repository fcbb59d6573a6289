# worst slack of each corner on the extracted parasitics, one line each for the flow bench
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $report "corner $name setup_slack_ns $setup hold_slack_ns $hold"
}
close $report
