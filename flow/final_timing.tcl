# Worst setup and hold slack at each corner, on the extracted parasitics
set report_file [open $::env(REPORTS_DIR)/flow_timing.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if { $worst eq "" } {
      error "no $check path at corner $corner"
    }
    puts $report_file "$corner $check [sta::format_time [$worst slack] 4]"
  }
}
close $report_file
