#!/usr/bin/env tclsh
package require Tcl 8.6

set corners {slow fast}

proc fail {message} {
    puts stderr "flow figures: $message"
    exit 1
}

proc read_report {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# CORNER SLACKS
# Reads report_checks -format end for each corner, as written by corner_slack.tcl.
proc corner_slacks {path} {
    global corners
    set slacks [dict create]
    set corner ""
    set check ""
    set number 0
    foreach line [split [read_report $path] \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^corner (\S+)$} $line -> name]} {
            if {$name ni $corners} {
                fail "$path:$number: unknown corner $name"
            }
            if {[dict exists $slacks $name]} {
                fail "$path:$number: corner $name is reported twice"
            }
            set corner $name
            set check ""
            dict set slacks $corner [dict create]
        } elseif {[regexp {^(min_delay/hold|max_delay/setup) group \S+$} $line -> kind]} {
            if {$corner eq ""} {
                fail "$path:$number: a path group comes before any corner"
            }
            set check [expr {$kind eq "max_delay/setup" ? "setup" : "hold"}]
        } elseif {[regexp {^\S+ \([^)]*\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> required actual slack]} {
            if {$check eq ""} {
                fail "$path:$number: an endpoint comes before any path group"
            }
            if {![string is double -strict $slack]} {
                fail "$path:$number: slack $slack is no number"
            }
            if {![dict exists $slacks $corner $check] || $slack < [dict get $slacks $corner $check]} {
                dict set slacks $corner $check $slack
            }
        } elseif {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^\s*Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        } else {
            fail "$path:$number: unparsed line: $line"
        }
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                fail "$path: no $check slack at corner $corner"
            }
        }
    }
    return $slacks
}

# ROUTING VIOLATIONS
# An empty report is a clean route. Every violation has a type, its sources and one box.
proc route_violations {path} {
    set count 0
    set boxes 0
    set number 0
    foreach line [split [read_report $path] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^violation type: \S} $line]} {
            if {$count != $boxes} {
                fail "$path:$number: violation $count has no box"
            }
            incr count
        } elseif {$count > 0 && [regexp {^srcs:} $line]} {
            continue
        } elseif {$count > 0 && [regexp {^bbox = \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) - \(\s*[-0-9.]+,\s*[-0-9.]+\s*\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {$line ne ""} {
            fail "$path:$number: unparsed line: $line"
        }
    }
    if {$count != $boxes} {
        fail "$path: $count violations with $boxes boxes"
    }
    return $count
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/figures.tcl REPORTS_DIR"
    exit 2
}
set reports [lindex $argv 0]

set slacks [corner_slacks [file join $reports 6_finish_corners.rpt]]
set violations [route_violations [file join $reports 5_route_drc.rpt]]

# WORST OVER CORNERS
foreach check {setup hold} {
    set worst ""
    foreach corner $corners {
        set slack [dict get $slacks $corner $check]
        puts "$check slack at $corner: $slack ns"
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    set worst_slack($check) $worst
}
puts "setup_slack_ns = $worst_slack(setup)"
puts "hold_slack_ns = $worst_slack(hold)"
puts "route_violations = $violations"
