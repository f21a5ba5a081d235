# ============================================================================
# corner_slack.tcl  --  worst setup and hold path at each corner
# ============================================================================

# The stock final report gives the worst slack over all corners only.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "\n== corner $corner $check"
        close $handle
        report_checks -corner $corner -path_delay $delay -digits 3 \
            -format full_clock_expanded >> $report
    }
}
