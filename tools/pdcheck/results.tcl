# OPERATING POINTS
proc read_raw {path} {
    set text [read_text $path "active operating-point file"]
    if {[string trim $text] eq ""} {
        fail "the active operating-point file $path is empty"
    }
    # string searches, since a regular expression that spans the file takes seconds on a large one
    set listing [string first "\nVariables:" $text]
    set table [string first "\nValues:" $text]
    if {![regexp -line {^No\. Variables:\s*([0-9]+)\s*$} $text -> count]
        || ![regexp -line {^No\. Points:\s*1\s*$} $text]
        || $listing < 0 || $table < $listing
        || ![regexp {^\nVariables:[ \t\r]*\n} [string range $text $listing $table] heading]
        || ![regexp {^\nValues:[ \t\r]*\n} [string range $text $table end] values_heading]} {
        fail "the active operating-point file $path is garbled (no single-point ascii raw header)"
    }
    set names [string range $text [expr {$listing + [string length $heading]}] $table-1]
    set numbers [string range $text [expr {$table + [string length $values_heading]}] end]
    set variables {}
    foreach line [split [string trim $names] \n] {
        if {![regexp {^\s*[0-9]+\s+(\S+)\s+\S+\s*$} $line -> name]} {
            fail "the active operating-point file $path is garbled at '$line'"
        }
        lappend variables [string tolower $name]
    }
    set values [regexp -all -inline {\S+} $numbers]
    if {[llength $variables] != $count || [llength $values] != $count + 1 || [lindex $values 0] ne "0"} {
        fail "the active operating-point file $path is truncated or garbled ([llength $variables] names and [expr {[llength $values] - 1}] values for $count)"
    }
    set voltages {}
    foreach name $variables value [lrange $values 1 end] {
        if {![string is double -strict $value] || [string match *nan* [string tolower $value]] || [string match *inf* [string tolower $value]]} {
            fail "the active operating-point file $path has the value '$value' for $name"
        }
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            dict set voltages $node $value
        } elseif {![regexp {^i\(} $name] && [string first # $name] < 0} {
            dict set voltages $name $value
        }
    }
    return $voltages
}

proc active_voltage {voltages net} {
    set name [spice_net $net]
    if {![dict exists $voltages $name]} {
        fail "the active operating point has no voltage for the node $name"
    }
    return [dict get $voltages $name]
}

# A case whose operating point needed the transient fallback (or whose stepping all failed) is rejected.
# Dynamic gmin stepping that fails before a converged source stepping is accepted, since that point is a true one.
# A singular matrix or an iteration limit before a stepping that completes belongs to the plain Newton attempt
# that the stepping replaced, so it is accepted too.
proc log_problems {text} {
    set patterns {
        {transient op} {reached only by the transient fallback}
        {source stepping failed} {source stepping failed}
        {aborted} {aborted}
        {singular matrix} {singular matrix}
        {timestep too small} {timestep too small}
        {iteration limit reached} {iteration limit reached}
        {no such vector} {a node was not found}
        {^\s*error} {ngspice error}
        {^\s*fatal} {ngspice error}
    }
    set found {}
    set abandoned {}
    foreach line [split $text \n] {
        if {[regexp -nocase {stepping completed} $line]} {
            set abandoned {}
            continue
        }
        foreach {pattern reason} $patterns {
            if {[regexp -nocase $pattern $line]} {
                if {$reason in {{singular matrix} {iteration limit reached}}} {
                    lappend abandoned "$reason: [string trim $line]"
                } else {
                    lappend found "$reason: [string trim $line]"
                }
                break
            }
        }
    }
    return [concat $found $abandoned]
}

proc check_active_log {path} {
    set text [read_text $path "ngspice log"]
    set problems [log_problems $text]
    if {[llength $problems] > 0} {
        fail "the active operating point failed: [lindex $problems 0]; see $path"
    }
}

# A log may hold a case twice (its operating point, then its pushes) or the logs of several workers one after the
# other, so each stretch of text is judged alone.
proc check_cases_log {path cases} {
    set text [read_text $path "ngspice log"]
    set by_index {}
    foreach case $cases {
        dict set by_index [dict get $case index] $case
    }
    set current 0
    set section {}
    set sections {}
    foreach line [split $text \n] {
        if {[regexp {^pdcheck case ([0-9]+)\s*$} $line -> index]} {
            lappend sections $current [join $section \n]
            set current $index
            set section {}
        } else {
            lappend section $line
        }
    }
    lappend sections $current [join $section \n]
    foreach {index body} $sections {
        set problems [log_problems $body]
        if {[llength $problems] == 0} {
            continue
        }
        if {$index == 0} {
            fail "ngspice failed before the first case: [lindex $problems 0]; see $path"
        }
        set where "case $index"
        if {[dict exists $by_index $index]} {
            append where " ([case_text [dict get $by_index $index]])"
        }
        fail "$where has no valid operating point, [lindex $problems 0]; see $path"
    }
}

# SWEEP TABLES
# wrdata writes the swept point and then every printed node, one row a point that converged. Returns the rows.
proc read_sweep {path names} {
    if {![file exists $path]} {
        return {}
    }
    set lines [split [string trim [read_text $path "sweep table"]] \n]
    set header [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {$header ne [concat v-sweep $names]} {
        fail "the sweep table $path is garbled: its columns are not the nodes asked for"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            fail "the sweep table $path is garbled at row [expr {[llength $rows] + 1}]"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "the sweep table $path has the value '$value' at row [expr {[llength $rows] + 1}]"
            }
        }
        if {abs([lindex $values 0] - ([llength $rows] + 1)) > 1e-6} {
            fail "the sweep table $path is garbled: row [expr {[llength $rows] + 1}] is point [lindex $values 0]"
        }
        lappend rows [lrange $values 1 end]
    }
    return $rows
}

# A case in the form of the case file, from its operating-point row and the row of each pushed net
proc case_record {case pushed names rows} {
    set index [dict get $case index]
    set lines [list "pdcheck case $index [case_text $case]"]
    lappend lines "pushed [expr {[llength $pushed] == 0 ? "none" : $pushed}]" "points = [expr {[llength $pushed] / 2 + 1}]"
    foreach name $names value [dict get $rows [list $index ""]] {
        lappend lines "$name\[0\] = $value"
    }
    set point 0
    foreach {net direction} $pushed {
        set name [format v(%s) [spice_net $net]]
        lappend lines "$name\[[incr point]\] = [lindex [dict get $rows [list $index $net]] [lsearch -exact $names $name]]"
    }
    lappend lines "pdcheck end $index"
    return [join $lines \n]
}

# CASE FILE
# Each case names the nets it pushed with their directions, then holds the point count, point 0 of every printed
# net and each pushed net at its own point.
proc read_cases {path cases printed candidates} {
    set text [read_text $path "power-down operating-point file"]
    if {[string trim $text] eq ""} {
        fail "the power-down operating-point file $path is empty"
    }
    set expected {}
    foreach case $cases {
        dict set expected [dict get $case index] [case_text $case]
    }
    set base {}
    foreach net $printed {
        dict set base [spice_net $net]\[0\] $net
    }
    set results {}
    set current ""
    set done ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$done ne ""} {
            fail "$path:$number: the power-down operating-point file is garbled (text after its last line)"
        }
        # scan reads a voltage line several times faster than a regular expression
        if {[scan [string tolower $line] {v(%[^)])[%d] = %s%s} name point value extra] == 3} {
            set key $name\[$point\]
            if {$current eq "" || !$named} {
                fail "$path:$number: a voltage outside any case or before its pushed nets: the file is garbled"
            }
            if {![string is double -strict $value] || [string match *n* $value]} {
                fail "$path:$number: case $current has the value '$value' for $key"
            }
            if {![dict exists $wanted $key]} {
                fail "$path:$number: case $current has $key, which this run did not ask for"
            }
            dict set values $key $value
            continue
        }
        set where "$path:$number"
        if {[regexp {^pdcheck case ([0-9]+) (.*)$} $line -> index description]} {
            if {$current ne ""} {
                fail "$where: case $current has no end, so the file is truncated or garbled"
            }
            if {![dict exists $expected $index] || [dict get $expected $index] ne $description} {
                fail "$where: case $index ($description) is not one that this run asked for"
            }
            if {[dict exists $results $index]} {
                fail "$where: case $index appears twice"
            }
            set current $index
            set values {}
            set points ""
            set pushed {}
            set named 0
            set wanted $base
        } elseif {[regexp {^pushed (.*)$} $line -> words]} {
            if {$current eq "" || $named} {
                fail "$where: the power-down operating-point file is garbled at '$line'"
            }
            set named 1
            if {$words ne "none"} {
                set point 0
                foreach {net direction} [split $words] {
                    if {$net ni $candidates || $direction ni {into out} || [dict exists $pushed $net]} {
                        fail "$where: case $current pushes '$net $direction', which is no candidate net and direction of this run"
                    }
                    dict set pushed $net [dict create direction $direction point [incr point]]
                    dict set wanted [spice_net $net]\[$point\] $net
                }
            }
        } elseif {[regexp {^pdcheck end ([0-9]+)$} $line -> index]} {
            if {$index ne $current} {
                fail "$where: an end for case $index where case '$current' is open: the file is garbled"
            }
            if {!$named} {
                fail "case $index ([dict get $expected $index]) names no pushed nets in $path: the file is garbled"
            }
            set sweep [expr {[dict size $pushed] + 1}]
            if {$points eq "" || $points != $sweep} {
                fail "case $index ([dict get $expected $index]) has '$points' points in $path, and its sweep has $sweep: its operating point failed"
            }
            set case [dict create values {} pushed {}]
            dict for {name net} $wanted {
                if {![dict exists $values $name]} {
                    fail "case $index ([dict get $expected $index]) has no voltage for $name in $path: its operating point failed"
                }
                if {[string match {*\[0\]} $name]} {
                    dict set case values [string range $name 0 end-3] [dict get $values $name]
                }
            }
            dict for {net push} $pushed {
                set name [spice_net $net]\[[dict get $push point]\]
                dict set case pushed $net [dict create direction [dict get $push direction] value [dict get $values $name]]
            }
            dict set results $index $case
            set current ""
        } elseif {[regexp {^pdcheck done ([0-9]+)$} $line -> done]} {
            if {$current ne ""} {
                fail "$where: case $current has no end, so the file is truncated or garbled"
            }
        } elseif {[regexp {^points\s*=\s*(\S+)$} $line -> value]} {
            if {$current eq "" || ![string is double -strict $value]} {
                fail "$where: the power-down operating-point file is garbled at '$line'"
            }
            set points $value
        } else {
            fail "$where: the power-down operating-point file is garbled at '[string range $line 0 60]'"
        }
    }
    if {$current ne "" || $done eq ""} {
        fail "the power-down operating-point file $path is truncated (no closing line)"
    }
    set missing {}
    dict for {index description} $expected {
        if {![dict exists $results $index]} {
            lappend missing "$index ($description)"
        }
    }
    if {[llength $missing] > 0} {
        fail "[llength $missing] of [dict size $expected] cases are missing from $path, first: [lindex $missing 0]"
    }
    if {$done != [dict size $expected]} {
        fail "$path closes with $done cases, and this run asked for [dict size $expected]"
    }
    return $results
}

# HELD NETS
# A net is held in a case when closed switches tie it to a rail or to a tied pin in that case's own operating
# point. A switch holds only with the drive and size to keep its net within a quarter of float_volts under
# push_amps. Chains are followed without adding up their resistance, since they are two switches long at most.
# Returns the switches big enough to hold, each with its nodes and the drive it needs.
proc holding_switches {switch_devices} {
    global hold_drive hold_square_ohms push_amps float_volts
    set holders {}
    foreach device $switch_devices {
        set model [dict get $device model]
        set ohms [expr {[dict get $hold_square_ohms $model] * [dict get $device l] / [dict get $device w]}]
        if {$ohms * $push_amps <= $float_volts / 4} {
            lappend holders [list [dict get $device polarity] [dict get $hold_drive $model] \
                {*}[lmap terminal {g d s} {spice_net [dict get $device $terminal]}] [dict get $device d] [dict get $device s]]
        }
    }
    return $holders
}

proc held_nets {case values holders} {
    global rails
    set links {}
    foreach holder $holders {
        lassign $holder polarity drive g d s drain source
        set g [dict get $values $g]
        set d [dict get $values $d]
        set s [dict get $values $s]
        if {$polarity eq "n" ? $g - ($d < $s ? $d : $s) >= $drive : ($d > $s ? $d : $s) - $g >= $drive} {
            dict lappend links $drain $source
            dict lappend links $source $drain
        }
    }
    set queue $rails
    dict for {pin state} [dict get $case pins] {
        if {$state ne "float"} {
            lappend queue $pin
        }
    }
    set held {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {[dict exists $held $net]} {
            continue
        }
        dict set held $net 1
        if {[dict exists $links $net]} {
            lappend queue {*}[dict get $links $net]
        }
    }
    return $held
}

# The candidate nets that a case must push, each away from the rail it sits at
proc case_pushes {case values plan} {
    set held [held_nets $case $values [dict get $plan holders]]
    set vdd [dict get $plan vdd]
    set pushes {}
    foreach net [dict get $plan candidates] {
        if {![dict exists $held $net]} {
            lappend pushes $net [expr {[dict get $values [spice_net $net]] < $vdd / 2 ? "into" : "out"}]
        }
    }
    return $pushes
}

# MEASUREMENT
# Drain and source are an unordered pair, so the diffusions are compared in the pairing that matches best. Each
# member is given as its voltages at g d s b.
proc compare_devices {first second} {
    lassign $first a_g a_d a_s a_b
    lassign $second b_g b_d b_s b_b
    set straight [expr {max(abs($a_d - $b_d), abs($a_s - $b_s))}]
    set crossed [expr {max(abs($a_d - $b_s), abs($a_s - $b_d))}]
    if {$crossed < $straight} {
        set diffusions [list [list drain source [expr {abs($a_d - $b_s)}]] [list source drain [expr {abs($a_s - $b_d)}]]]
    } else {
        set diffusions [list [list drain drain [expr {abs($a_d - $b_d)}]] [list source source [expr {abs($a_s - $b_s)}]]]
    }
    set worst [list gate gate [expr {abs($a_g - $b_g)}]]
    foreach candidate [concat $diffusions [list [list bulk bulk [expr {abs($a_b - $b_b)}]]]] {
        if {[lindex $candidate 2] > [lindex $worst 2]} {
            set worst $candidate
        }
    }
    return $worst
}

proc group_devices {group} {
    set result {}
    foreach unit [dict get $group units] {
        lappend result {*}[dict get $unit members]
    }
    return $result
}

proc measure {groups cases results} {
    set report {}
    foreach group $groups {
        set members [group_devices $group]
        set nodes [lmap device $members {lmap terminal {g d s b} {spice_net [dict get $device $terminal]}}]
        set count [llength $members]
        set worst [dict create dv -1.0]
        foreach case $cases {
            set values [dict get $results [dict get $case index] values]
            set levels [lmap four $nodes {lmap node $four {dict get $values $node}}]
            # the largest difference first, and its terminals only where it is a new worst
            for {set i 0} {$i < $count} {incr i} {
                lassign [lindex $levels $i] a_g a_d a_s a_b
                for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                    lassign [lindex $levels $j] b_g b_d b_s b_b
                    set dd [expr {$a_d > $b_d ? $a_d - $b_d : $b_d - $a_d}]
                    set ss [expr {$a_s > $b_s ? $a_s - $b_s : $b_s - $a_s}]
                    set ds [expr {$a_d > $b_s ? $a_d - $b_s : $b_s - $a_d}]
                    set sd [expr {$a_s > $b_d ? $a_s - $b_d : $b_d - $a_s}]
                    set straight [expr {$dd > $ss ? $dd : $ss}]
                    set crossed [expr {$ds > $sd ? $ds : $sd}]
                    set dv [expr {$crossed < $straight ? $crossed : $straight}]
                    set gg [expr {$a_g > $b_g ? $a_g - $b_g : $b_g - $a_g}]
                    set bb [expr {$a_b > $b_b ? $a_b - $b_b : $b_b - $a_b}]
                    set dv [expr {$gg > $dv ? ($gg > $bb ? $gg : $bb) : ($dv > $bb ? $dv : $bb)}]
                    if {$dv > [dict get $worst dv]} {
                        lassign [compare_devices [lindex $levels $i] [lindex $levels $j]] first_terminal second_terminal dv
                        set worst [dict create dv $dv case $case first $i second $j \
                            terminals [list $first_terminal $second_terminal]]
                    }
                }
            }
        }
        if {[dict exists $worst case]} {
            lassign [dict get $worst terminals] first_terminal second_terminal
            dict set worst terminal "[dict get [lindex $members [dict get $worst first]] path] $first_terminal against\
                [dict get [lindex $members [dict get $worst second]] path] $second_terminal"
        }
        dict set report [dict get $group name] $worst
    }
    return $report
}

proc floating_nets {cases results} {
    global float_volts
    set found {}
    foreach case $cases {
        set result [dict get $results [dict get $case index]]
        dict for {net push} [dict get $result pushed] {
            set moved [expr {abs([dict get $push value] - [dict get $result values [spice_net $net]])}]
            if {$moved > $float_volts && (![dict exists $found $net] || $moved > [dict get $found $net moved])} {
                dict set found $net [dict create moved $moved direction [dict get $push direction] case $case]
            }
        }
    }
    return $found
}

# Every candidate net that no switch holds in a case must have been pushed there
proc count_pushes {plan cases results} {
    set pushed 0
    set held 0
    set nets {}
    foreach case $cases {
        set result [dict get $results [dict get $case index]]
        set needed [case_pushes $case [dict get $result values] $plan]
        foreach {net direction} $needed {
            if {![dict exists $result pushed $net]} {
                fail "case [dict get $case index] ([case_text $case]): the net $net is held by no switch and was not pushed"
            }
        }
        incr held [expr {[llength [dict get $plan candidates]] - [llength $needed] / 2}]
        dict for {net push} [dict get $result pushed] {
            incr pushed
            dict incr nets $net
        }
    }
    return [dict create pushed $pushed held $held nets $nets]
}

proc summarise {plan cases results} {
    set floating [floating_nets $cases $results]
    set terminals {}
    foreach terminal [dict get $plan terminals] {
        set net [dict get $terminal net]
        if {[dict exists $floating $net]} {
            lappend terminals [dict merge $terminal [dict get $floating $net]]
        }
    }
    return [dict create report [measure [dict get $plan groups] $cases $results] terminals $terminals \
        pushes [count_pushes $plan $cases $results]]
}

# Prints one view and returns its figure in mV
proc print_view {options label plan cases summary} {
    global push_amps
    set corner [dict get $options corner]
    set groups [dict get $plan groups]
    set title "pdcheck [dict get $options top][expr {$corner eq "" ? "" : " at corner $corner"}][expr {$label eq "" ? "" : ", $label view"}]"
    set pushes [dict get $summary pushes]
    puts "$title: [llength $cases] power-down cases, [llength $groups] groups, [llength [dict get $plan candidates]] candidate nets"
    puts "pushes: [dict get $pushes pushed] pushed, [dict get $pushes held] held by switches"
    dict for {net count} [dict get $pushes nets] {
        puts "pushed: $net in $count cases"
    }
    set report [dict get $summary report]
    set worst_name ""
    foreach group $groups {
        set name [dict get $group name]
        set entry [dict get $report $name]
        puts [format "group %s (%s): worst %.4f mV, %s, at %s" $name [dict get $group kind] \
            [expr {[dict get $entry dv] * 1e3}] [dict get $entry terminal] [case_text [dict get $entry case]]]
        if {$worst_name eq "" || [dict get $entry dv] > [dict get $report $worst_name dv]} {
            set worst_name $name
        }
    }
    set terminals [dict get $summary terminals]
    foreach terminal $terminals {
        puts [format "floating: group %s, %s (%s of %s) moves %.1f mV as %.0f nA is forced %s it, at %s" \
            [dict get $terminal group] [dict get $terminal net] [dict get $terminal role] [dict get $terminal unit] \
            [expr {[dict get $terminal moved] * 1e3}] [expr {$push_amps * 1e9}] \
            [expr {[dict get $terminal direction] eq "into" ? "into" : "out of"}] [case_text [dict get $terminal case]]]
    }
    if {[llength $terminals] == 0} {
        puts "floating: none"
    }
    set entry [dict get $report $worst_name]
    puts [format "worst: group %s, %s, at case %d (%s)" $worst_name [dict get $entry terminal] \
        [dict get $entry case index] [case_text [dict get $entry case]]]
    set figure [expr {[dict get $entry dv] * 1e3}]
    if {[llength $terminals] > 0} {
        set figure [expr {max($figure, [dict get $plan vdd] * 1e3)}]
        puts [format "floating terminals: %d, so the figure is the supply, %.6g mV" [llength $terminals] $figure]
    }
    return $figure
}
