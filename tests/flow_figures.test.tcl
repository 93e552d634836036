package require Tcl 8.6

set root [pwd]
set tool [file join $root flow figures.tcl]
set cases [file join $root tests cases]
set work [file join $root build flow-figures-tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0

# HELPERS
proc check {name condition detail} {
    global passed failed
    if {$condition} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

# A reports folder holding the given cases under the flow's own names; an empty name leaves that report out.
proc figures {name corners drc} {
    global tool cases work
    set reports [file join $work $name]
    file mkdir $reports
    if {$corners ne ""} {
        file copy [file join $cases $corners] [file join $reports 6_finish_corners.rpt]
    }
    if {$drc ne ""} {
        file copy [file join $cases $drc] [file join $reports 5_route_drc.rpt]
    }
    set status [catch {exec tclsh $tool $reports 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# KNOWN ANSWERS
# Worst setup at slow and worst hold at fast, then the other way round
lassign [figures setup_slow flow_corners_setup_slow.rpt flow_drc_clean.rpt] status output
check worst_setup_slow_hold_fast [expr {!$status && [figure $output setup_slack_ns] == 59.14
    && [figure $output hold_slack_ns] == 40.15 && [figure $output route_violations] == 0}] $output

lassign [figures setup_fast flow_corners_setup_fast.rpt flow_drc_clean.rpt] status output
check worst_setup_fast_hold_slow [expr {!$status && [figure $output setup_slack_ns] == 58.75
    && [figure $output hold_slack_ns] == -0.30 && [figure $output route_violations] == 0}] $output

lassign [figures one_violation flow_corners_setup_slow.rpt flow_drc_short.rpt] status output
check one_violation [expr {!$status && [figure $output route_violations] == 1}] $output

lassign [figures two_violations flow_corners_setup_slow.rpt flow_drc_two.rpt] status output
check two_violations [expr {!$status && [figure $output route_violations] == 2}] $output

# MISSING REPORTS
lassign [figures no_corner_report "" flow_drc_clean.rpt] status output
check missing_corner_report [expr {$status && [regexp {no report .*6_finish_corners.rpt} $output]
    && [figure $output setup_slack_ns] eq ""}] "status $status: $output"

lassign [figures no_drc_report flow_corners_setup_slow.rpt ""] status output
check missing_drc_report [expr {$status && [regexp {no report .*5_route_drc.rpt} $output]
    && [figure $output route_violations] eq ""}] "status $status: $output"

lassign [figures one_corner flow_corners_one_corner.rpt flow_drc_clean.rpt] status output
check missing_corner [expr {$status && [regexp {no setup slack at corner fast} $output]}] "status $status: $output"

lassign [figures no_setup flow_corners_no_setup.rpt flow_drc_clean.rpt] status output
check missing_setup_group [expr {$status && [regexp {no setup slack at corner fast} $output]}] "status $status: $output"

# GARBLED REPORTS
lassign [figures garbled_corners flow_corners_garbled.rpt flow_drc_clean.rpt] status output
check garbled_corner_report [expr {$status && [regexp {unparsed line} $output]
    && [figure $output setup_slack_ns] eq ""}] "status $status: $output"

lassign [figures garbled_drc flow_corners_setup_slow.rpt flow_drc_garbled.rpt] status output
check garbled_drc_report [expr {$status && [regexp {unparsed line} $output]
    && [figure $output route_violations] eq ""}] "status $status: $output"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
