# SLACK AT EACH CORNER
# The stock report gives the worst corner alone, so each corner is reported here on its own.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
    set channel [open $corner_report a]
    puts $channel "corner $corner"
    close $channel
    report_checks -path_delay min_max -scenes $corner -format end >> $corner_report
}
