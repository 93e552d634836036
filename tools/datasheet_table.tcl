#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet_table.tcl OUT.rst CONFIG...   (after signoff run on each CONFIG)
package require Tcl 8.6

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 2
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# LIMITS
# Reads the [[spec]] tables of a limits file or a configuration: name, min, max, unit, about, stretch
proc read_limits {path {required 1}} {
    set rows {}
    set row {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [dict create min "" max "" unit "" stretch 0]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            continue
        }
        if {![dict size $row] || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim [regsub {\s+#.*$} $value ""] {"}]
        switch -- $key {
            name - min - max - unit - about { dict set row $key $value }
            stretch { dict set row stretch [expr {$value eq "true"}] }
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    if {![llength $rows] && $required} {
        fail "$path holds no \[\[spec\]\] row"
    }
    return $rows
}

# VALUES
# Splits one line of signoff's values.csv, where a field may be quoted
proc csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[string index $line 0] eq "\""} {
            set end [string first "\"" $line 1]
            if {$end < 0} {
                fail "unterminated quote in: $line"
            }
            lappend fields [string range $line 1 $end-1]
            set line [string range $line $end+2 end]
        } else {
            set comma [string first , $line]
            if {$comma < 0} {
                lappend fields $line
                set line ""
            } else {
                lappend fields [string range $line 0 $comma-1]
                set line [string range $line $comma+1 end]
            }
        }
    }
    return $fields
}

proc read_values {path} {
    set values {}
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header of signoff's values.csv"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path: cannot read the line: $line"
        }
        lassign $fields row where value
        dict lappend values $row [list [lindex [split $where ,] 0] $value]
    }
    return $values
}

proc figure {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

# DRAWN CELLS
# The cells of a configuration that have a layout key, in [library] for all its cells or in a [[cell]] table
proc drawn_cells {path} {
    set section ""
    set cells {}
    set library_layout ""
    set own {}
    set name ""
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {[regexp {^\[\[?([a-z_.]+)\]?\]$} $line -> section]} {
            set name ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$section eq "library" && $key eq "cells"} {
            set cells [regexp -all -inline {[A-Za-z0-9_]+} $value]
        } elseif {$section eq "library" && $key eq "layout"} {
            set library_layout [string trim $value {"}]
        } elseif {$section eq "cell" && $key eq "name"} {
            set name [string trim $value {"}]
        } elseif {$section eq "cell" && $key eq "layout" && $name ne ""} {
            dict set own $name [string trim $value {"}]
        }
    }
    set drawn {}
    foreach cell $cells {
        set layout [expr {[dict exists $own $cell] ? [dict get $own $cell] : $library_layout}]
        if {$layout ne ""} {
            lappend drawn $cell
        }
    }
    return $drawn
}

proc view_text {drawn} {
    if {[llength $drawn] == 0} {
        return "schematic"
    }
    if {[llength $drawn] == 1} {
        return "[lindex $drawn 0] extracted"
    }
    return "[join [lrange $drawn 0 end-1] {, }] and [lindex $drawn end] extracted"
}

# Every row simulates the configuration's drawn cells extracted and the other leaves as schematics, except
# these, whose view names the extracted cells where it has them
set views {
    pd_pairs "schematic, and EXTRACTED"
    device_ratings_powerdown "schematic, and EXTRACTED"
    model_settling "model, and EXTRACTED"
    logic_bench "RTL and model"
    logic_reset "RTL"
    flow_setup "routed netlist"
    flow_hold "routed netlist"
    flow_violations "routed layout"
    esd_network_peak "tester alone"
    esd_network_rise "tester alone"
    esd_network_decay "tester alone"
}

# TABLE
if {[llength $argv] < 2} {
    fail "usage: tclsh tools/datasheet_table.tcl OUT.rst CONFIG..."
}
set configs [lassign $argv out]
set lines [list \
    ".. Generated by tools/datasheet_table.tcl from the limits files and signoff's values.csv; do not edit." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "   :widths: 30 10 8 8 8 6 14 16" \
    "" \
    "   * - Row" "     - Limit" "     - Min" "     - Typ (tt)" "     - Max" "     - Unit" "     - View" "     - Run"]
foreach config $configs {
    set name [file rootname [file tail $config]]
    set values [read_values [file join build signoff $name spec values.csv]]
    set extracted [view_text [drawn_cells $config]]

    # the included limits' rows first, then the configuration's own
    set included {}
    if {[regexp -line {^\s*include\s*=\s*"([^"]+)"} [read_text $config] -> limits]} {
        set included [read_limits $limits]
    }
    foreach row [concat $included [read_limits $config 0]] {
        set row_name [dict get $row name]
        if {![dict exists $values $row_name]} {
            fail "no value of $row_name in build/signoff/$name/spec/values.csv: run signoff run $config first"
        }
        set numbers {}
        set typical ""
        foreach pair [dict get $values $row_name] {
            lassign $pair corner value
            lappend numbers $value
            if {$corner eq "tt"} {
                set typical $value
            }
        }
        if {[dict get $row min] ne "" && [dict get $row max] ne ""} {
            set limit "[dict get $row min] to [dict get $row max]"
        } elseif {[dict get $row max] ne ""} {
            set limit "at most [dict get $row max]"
        } else {
            set limit "at least [dict get $row min]"
        }
        set about [dict get $row about]
        if {[dict get $row stretch]} {
            append about " (stretch)"
        }
        lappend lines "   * - $about" "     - $limit" \
            "     - [figure [tcl::mathfunc::min {*}$numbers]]" \
            "     - [expr {$typical eq "" ? "" : [figure $typical]}]" \
            "     - [figure [tcl::mathfunc::max {*}$numbers]]" \
            "     - [dict get $row unit]" \
            "     - [string map [list EXTRACTED $extracted] [expr {[dict exists $views $row_name] ? [dict get $views $row_name] : $extracted}]]" \
            "     - ``signoff run $config``"
    }
}
set handle [open $out w]
puts $handle [join $lines \n]
close $handle
