# Worst setup and hold slack at each corner, on the extracted final layout
set file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $file [format "%s %s %.4f" $check $corner $slack]
  }
}
close $file
