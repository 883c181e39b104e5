# Worst setup and hold slack at each corner, one line each in seconds, into a report: after the
# clock tree (post_cts.tcl names the file) and on the routed and extracted logic in the final step
# (6_corner_slack.rpt). The stock final report gives only the worst over both corners. The worst
# covers every path end that the SDC times: registers, latches, clock gates, ports, recovery and
# removal.
if {![info exists ::corner_slack_file]} {
    set ::corner_slack_file $::env(REPORTS_DIR)/6_corner_slack.rpt
}
set report [open $::corner_slack_file w]
puts $report "# corner check worst_slack_s"
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
        puts $report "$corner $check $slack"
    }
}
close $report
unset ::corner_slack_file
