# -----------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner into the final report
# -----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        puts $report "corner $corner worst $check slack [format %.4f $slack]"
    }
}
close $report
