# ============================================================================
# corner_slack.tcl    worst paths of each corner after extraction
# ============================================================================

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
            -fields {slew capacitance fanout} -digits 4 > $::env(REPORTS_DIR)/6_${check}_${corner}.rpt
    }
}
