# ==============================================================================
# corners.tcl : worst slack of each corner after extraction
# ==============================================================================

# One line a corner and check, in ns, with the SDC's 5 % derate
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# corner check slack_ns"
foreach corner $::env(CORNERS) {
    foreach {check bound} {setup -max hold -min} {
        set slack [sta::worst_slack $bound -corner $corner]
        puts $report [format "%-6s %-5s %.4f" $corner $check $slack]
    }
}
close $report
