# worst setup and hold slack at each corner, after extraction, for benches/flow.py
set report [open $::env(REPORTS_DIR)/6_corner_slacks.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at the $corner corner"
    }
    set slack [sta::format_time [[lindex $paths 0] slack] 4]
    puts $report "corner $corner $check slack $slack"
  }
}
close $report
