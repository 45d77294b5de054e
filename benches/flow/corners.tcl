# Worst slack at each corner

# The stock report holds only the worst setup and hold over both corners.
# Each corner's own worst is written here, in the final session on the
# extracted parasitics.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $stream [format "%s %s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
close $stream
