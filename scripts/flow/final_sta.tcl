# ==============================================================================
# final_sta.tcl  One-corner timing of the routed seslog_ctrl
# ==============================================================================

foreach name {SESLOG_LIBERTY SESLOG_RESULTS} {
    if {![info exists ::env($name)]} {
        puts stderr "final_sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(SESLOG_RESULTS)

# Design
# One Liberty is loaded per run, so the worst paths of one corner are never
# mixed with the other corner's delays.
read_liberty $::env(SESLOG_LIBERTY)
read_db   [file join $results 6_final.odb]
read_sdc  [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

# Slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
