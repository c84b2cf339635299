# worst slack of each corner on its own, which the stock metrics merge into one
set slack_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set out [open $slack_report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path_end [lindex [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack] 0]
    if { $path_end eq "" } {
      close $out
      error "no $check path at the $corner corner"
    }
    puts $out "$corner $check [sta::format_time [$path_end slack] 4]"
  }
}
close $out

set path_report [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -fields {slew cap input net fanout} \
    -format full_clock_expanded >> $path_report
}
