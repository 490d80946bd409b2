# Worst setup and hold slack at each corner, on the final extraction
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
        if {$path == ""} {
            error "no $check path at corner $corner"
        }
        puts $report "$corner $check [sta::format_time [$path slack] 4]"
    }
}
close $report
