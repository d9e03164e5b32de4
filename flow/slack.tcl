# ============================================================================
# slack.tcl                 worst setup and hold slack at each corner
# ============================================================================

# The stock report takes the worst over all corners at once, so each
# corner is reported here on its own, on the final database and parasitics.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set stream [open $report a]
        puts $stream "corner $corner $check"
        close $stream
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
            -digits 3 >> $report
    }
}
