# Worst setup and hold slack at each corner, on the extracted parasitics of the final stage.
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $report_file w]
puts $handle "corner check slack_ns endpoint"
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $path_delay -scenes $corner \
      -group_path_count 1 -sort_by_slack]
    if { [llength $paths] == 0 } {
      error "no $check path at corner $corner"
    }
    set worst [lindex $paths 0]
    set endpoint [get_full_name [get_property $worst endpoint]]
    puts $handle [format "%s %s %.4f %s" $corner $check [get_property $worst slack] $endpoint]
  }
}
close $handle

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap input net fanout} >> [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
}
