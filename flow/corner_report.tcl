# ------------------------------------------------------------------------------
# corner_report.tcl  Worst slack and power at each corner
# ------------------------------------------------------------------------------

set report_file $::env(REPORTS_DIR)/6_corners.rpt
close [open $report_file w]

# Slack
# report_worst_slack has no scene option here, so the slack is read per scene
# and written in the session's time unit
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set stream [open $report_file a]
    puts $stream "corner $corner"
    puts $stream "setup_slack [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts $stream "hold_slack [sta::format_time [sta::worst_slack_scene $scene min] 4]"
    close $stream
}

# Power
# The divider clock is timed at its fastest band, but in lock it runs at the
# reference's 50 MHz, so it is set to that period once the slack is written.
# Nothing is timed or written by the flow after this hook.
set reference_period [get_property [get_clocks reference] period]
create_clock -name divider -period $reference_period [get_ports div_vdd]
set_propagated_clock [get_clocks divider]

foreach corner $::env(CORNERS) {
    set stream [open $report_file a]
    puts $stream "power $corner"
    close $stream
    report_power -scene $corner -digits 4 >> $report_file
}
