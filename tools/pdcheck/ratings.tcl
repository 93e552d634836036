# RATED DEVICES
# Every MOS device of the top cell with the level it may see between two terminals, standard-cell devices included
proc rated_devices {vdd vdd_bias} {
    global devices cell_devices rated_supplies rating_margin
    set levels [dict create vdd $vdd vdd_bias $vdd_bias]
    set rated {}
    foreach device [concat $devices $cell_devices] {
        set model [dict get $device model]
        if {![dict exists $rated_supplies $model]} {
            fail "[dict get $device path] is a $model, which has no voltage rating"
        }
        set supply [dict get $rated_supplies $model]
        if {[dict get $levels $supply] eq ""} {
            fail "[dict get $device path] is a $model, rated to $supply, and no $supply level is known: give --vdd-bias or set SIGNOFF_VDD_BIAS"
        }
        lappend rated [dict merge $device [dict create supply $supply level [dict get $levels $supply] \
            limit [expr {[dict get $levels $supply] + $rating_margin}] nodes [lmap terminal {d g s b} {
                spice_net [dict get $device $terminal]
            }]]]
    }
    return $rated
}

# Devices on the same nodes with the same limit are rated once, and each pair of nodes is compared once for each
# limit, since the largest voltage across a device is the largest of its node pairs. A pair is named by the first
# device across it.
proc rating_plan {rated} {
    set entries {}
    set order {}
    set pairs {}
    set owners {}
    foreach device $rated {
        set nodes [dict get $device nodes]
        set limit [dict get $device limit]
        set key [list $limit $nodes]
        if {[dict exists $entries $key]} {
            dict set entries $key count [expr {[dict get $entries $key count] + 1}]
            continue
        }
        set distinct [lsort -unique $nodes]
        for {set first 0} {$first < [llength $distinct]} {incr first} {
            for {set second [expr {$first + 1}]} {$second < [llength $distinct]} {incr second} {
                set pair [list $limit [lindex $distinct $first] [lindex $distinct $second]]
                if {![dict exists $pairs $pair]} {
                    dict set pairs $pair [dict size $pairs]
                    lappend owners [llength $order]
                }
            }
        }
        lappend order $key
        dict set entries $key [dict merge $device [dict create count 1]]
    }
    return [dict create entries [lmap key $order {dict get $entries $key}] \
        pairs [lmap pair [dict keys $pairs] {lrange $pair 1 2}] limits [lmap pair [dict keys $pairs] {lindex $pair 0}] \
        owners $owners]
}

# RESULTS FILES
# A binary ngspice raw file of one real plot: its scale and vector names, point count and the offset of its data
proc read_binary_raw {path} {
    if {![file exists $path]} {
        fail "the results file $path is missing"
    }
    set handle [open $path rb]
    set header {}
    set binary 0
    while {[gets $handle line] >= 0} {
        if {$line eq "Binary:"} {
            set binary 1
            break
        }
        lappend header $line
    }
    set data [read $handle]
    close $handle
    if {!$binary} {
        fail "the results file $path is garbled (no binary ngspice raw header)"
    }
    set width ""
    set count ""
    set names {}
    set flags ""
    set listing 0
    foreach line $header {
        if {$listing} {
            if {![regexp {^\s+([0-9]+)\s+(\S+)\s+(\S+)} $line -> index name type] || $index != [llength $names]} {
                fail "the results file $path is garbled at '$line'"
            }
            set name [string tolower $name]
            if {$type eq "voltage"} {
                regexp {^v\((.*)\)$} $name -> name
            }
            lappend names $name
        } elseif {[regexp {^No\. Variables:\s*([0-9]+)\s*$} $line -> width]} {
        } elseif {[regexp {^No\. Points:\s*([0-9]+)\s*$} $line -> count]} {
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
        } elseif {[regexp {^Variables:\s*$} $line]} {
            set listing 1
        }
    }
    if {$width eq "" || $count eq "" || [llength $names] != $width} {
        fail "the results file $path is garbled (its header lists [llength $names] vectors for '$width')"
    }
    if {[lsearch -exact $flags real] < 0 || [lsearch -exact $flags complex] >= 0} {
        fail "the results file $path holds no real plot (flags '$flags')"
    }
    if {$count == 0} {
        fail "the results file $path holds no point"
    }
    if {[string length $data] < 8 * $width * $count} {
        fail "the results file $path is truncated ([string length $data] bytes of data for $count points of $width vectors)"
    }
    return [dict create path $path data $data offset 0 width $width count $count names $names]
}

# Scanning a table point by point in plain Tcl costs a few microseconds a device, which over thousands of points
# is seconds, so each layout of columns and node pairs gets a procedure of its own with every column a variable.
# Pairs are scanned by limit, and a point whose nodes of that limit span no more than the worst so far skips them.
# Returns the worst ratio, pair and point of each limit.
proc pair_scanner {pairs limits columns} {
    global scanners
    set key [list $pairs $limits $columns]
    if {[info exists scanners] && [dict exists $scanners $key]} {
        return [dict get $scanners $key]
    }
    set classes {}
    set used {}
    set variables {}
    set index -1
    foreach pair $pairs limit $limits {
        incr index
        set terms [lmap node $pair {expr {$node eq "0" ? "0.0" : "\$n[dict get $columns $node]"}}]
        dict lappend classes $limit [list $index {*}$terms]
        foreach node $pair {
            if {$node ne "0"} {
                lappend used [dict get $columns $node]
            }
        }
    }
    set fields ""
    set position 0
    foreach column [lsort -unique -integer $used] {
        if {$column > $position} {
            append fields x[expr {8 * ($column - $position)}]
        }
        append fields q
        set position [expr {$column + 1}]
        lappend variables n$column
    }
    set start ""
    set body ""
    set result {}
    set class 0
    dict for {limit members} $classes {
        incr class
        set terms [join [lsort -unique [concat {*}[lmap member $members {lrange $member 1 end}]]] ,]
        set weight [expr {1.0 / $limit}]
        append start "set worst$class -1.0\nset pair$class -1\nset at$class 0\n"
        append body "if {(max($terms) - min($terms)) * $weight > \$worst$class} {\n"
        foreach member $members {
            lassign $member index first second
            append body "if {\[set v \[expr {($first > $second ? $first - $second : $second - $first) * $weight}\]\] > \$worst$class} {\n"
            append body "set worst$class \$v\nset pair$class $index\nset at$class \$point\n}\n"
        }
        append body "}\n"
        lappend result "\[list $limit \$pair$class \$at$class\]"
    }
    set name pair_scanner[expr {[info exists scanners] ? [dict size $scanners] : 0}]
    proc $name {data offset stride count} "$start
    for {set point 0} {\$point < \$count} {incr point} {
        binary scan \$data @\[expr {\$offset + \$point * \$stride}\]$fields $variables
        $body}
    return \[list [join $result]\]"
    dict set scanners $key $name
    return $name
}

# The first point of a transient at or after the given time
proc point_at {raw time path} {
    if {[lindex [dict get $raw names] 0] ne "time"} {
        fail "the results file $path is swept over [lindex [dict get $raw names] 0], so it has no operating point at $time s"
    }
    set data [dict get $raw data]
    set stride [expr {8 * [dict get $raw width]}]
    set offset [dict get $raw offset]
    for {set point 0} {$point < [dict get $raw count]} {incr point} {
        binary scan $data @[expr {$offset + $stride * $point}]q scale
        if {$scale >= $time * (1 - 1e-9)} {
            return $point
        }
    }
    fail "the results file $path ends at $scale s, before the operating point at $time s"
}

# The worst device of each rating in a results file: its ratio to the rating, its node pair and the point where
# it occurs, worst first
proc rate_raw {plan path sweep {times {}}} {
    set raw [read_binary_raw $path]
    if {$sweep ne "" && [lindex [dict get $raw names] 0] ne $sweep} {
        fail "the results file $path is swept over [lindex [dict get $raw names] 0], not over $sweep"
    }
    set columns {}
    set column -1
    foreach name [dict get $raw names] {
        incr column
        if {![dict exists $columns $name]} {
            dict set columns $name $column
        }
    }
    foreach entry [dict get $plan entries] {
        foreach node [dict get $entry nodes] terminal {drain gate source bulk} {
            if {$node ne "0" && ![dict exists $columns $node]} {
                fail "the results file $path has no voltage for the node $node, the $terminal of [dict get $entry path]"
            }
        }
    }

    set pairs [dict get $plan pairs]
    set owners [dict get $plan owners]
    set scanner [pair_scanner $pairs [dict get $plan limits] $columns]
    set data [dict get $raw data]
    set stride [expr {8 * [dict get $raw width]}]
    set spans [list [list 0 [dict get $raw count]]]
    if {[llength $times] > 0} {
        set spans [lmap time $times {list [point_at $raw $time $path] 1}]
    }
    set found {}
    foreach span $spans {
        lassign $span first count
        if {[catch {$scanner $data [expr {[dict get $raw offset] + $stride * $first}] $stride $count} worst]} {
            fail "the results file $path holds a value that is no number ($worst)"
        }
        foreach class $worst {
            lassign $class limit index point
            if {$index >= 0} {
                lappend found [list $limit $index [expr {$first + $point}]]
            }
        }
    }

    set results {}
    set best {}
    foreach class $found {
        lassign $class limit index point
        set entry [lindex [dict get $plan entries] [lindex $owners $index]]
        set base [expr {[dict get $raw offset] + $stride * $point}]
        binary scan $data @${base}q scale
        set levels [lmap node [lindex $pairs $index] {
            if {$node eq "0"} {
                set level 0.0
            } else {
                binary scan $data @[expr {$base + 8 * [dict get $columns $node]}]q level
            }
            set level
        }]
        set volts [expr {abs([lindex $levels 0] - [lindex $levels 1])}]
        if {$volts > 1e6} {
            fail "the results file $path holds $volts V across [dict get $entry path], which is no solution"
        }
        if {[dict exists $best $limit] && [dict get $best $limit ratio] >= $volts / $limit} {
            continue
        }
        dict set best $limit [dict merge $entry [dict create ratio [expr {$volts / $limit}] volts $volts \
            pair [lindex $pairs $index] levels $levels point $point scale $scale axis [lindex [dict get $raw names] 0] count_points [dict get $raw count]]]
    }
    set results [dict values $best]
    if {[llength $results] == 0} {
        binary scan $data @[dict get $raw offset]q scale
        lappend results [dict merge [lindex [dict get $plan entries] 0] [dict create ratio 0.0 volts 0.0 pair {} \
            levels {} point 0 scale $scale axis [lindex [dict get $raw names] 0] count_points [dict get $raw count]]]
    }
    return [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a ratio] < [dict get $b ratio] ? -1 : [dict get $a ratio] > [dict get $b ratio]}
    }}} $results]
}

proc rating_text {entry} {
    set alike [expr {[dict get $entry count] > 1 ? ", [expr {[dict get $entry count] - 1}] more alike" : ""}]
    if {[llength [dict get $entry pair]] == 0} {
        return [format "%s (%s%s) has every terminal on one node, ratio 0" [dict get $entry path] [dict get $entry model] $alike]
    }
    set sides {}
    foreach node [dict get $entry pair] level [dict get $entry levels] {
        set names {}
        foreach terminal {d g s b} name {drain gate source bulk} {
            if {[spice_node_of $entry $terminal] eq $node} {
                lappend names $name
            }
        }
        lappend sides [list $level [format "%s (%s at %.4f V)" [join $names /] [expr {$node eq "0" ? "ground" : $node}] $level]]
    }
    set sides [lmap side [lsort -real -decreasing -index 0 $sides] {lindex $side 1}]
    return [format "%s (%s%s) sees %.4f V from %s to %s, %.4f of %.3f V (%s %.3g V and the margin)" \
        [dict get $entry path] [dict get $entry model] $alike [dict get $entry volts] {*}$sides \
        [dict get $entry ratio] [dict get $entry limit] [dict get $entry supply] [dict get $entry level]]
}

proc spice_node_of {entry terminal} {
    return [lindex [dict get $entry nodes] [lsearch -exact {d g s b} $terminal]]
}

# TESTBENCHES
# The deck's lines after its title
proc read_deck {path} {
    set lines [lrange [split [read_text $path testbench] \n] 1 end]
    set number [lsearch -regexp $lines {(?i)^\s*\.control\M}]
    if {$number >= 0} {
        fail "$path:[expr {$number + 2}]: the testbench has a .control block, which ratings replaces with its own"
    }
    return [dict create path $path lines $lines]
}

# Every instance of the top cell in a testbench, at any depth: a path under which the testbench's expansion holds
# each rated device of the top cell with the same model. Each device is rated on the testbench's own nodes.
proc instance_devices {path cards rated top} {
    global mos_models
    set found {}
    foreach card $cards {
        if {[regexp {^n\.(.+)\.n(sg13_\w+)$} [lindex $card 0] -> owner model] && [dict exists $mos_models $model]} {
            dict set found $owner [list $model [lrange $card 1 4]]
        }
    }
    set first [dict get [lindex $rated 0] path]
    set devices {}
    dict for {owner entry} $found {
        if {[string range $owner end-[string length $first] end] ne ".$first"} {
            continue
        }
        set prefix [string range $owner 0 end-[string length $first]]
        set instance {}
        foreach device $rated {
            set name $prefix[dict get $device path]
            if {![dict exists $found $name] || [lindex [dict get $found $name] 0] ne [dict get $device model]} {
                set instance {}
                break
            }
            lappend instance [dict merge $device [dict create path $name nodes [lindex [dict get $found $name] 1]]]
        }
        lappend devices {*}$instance
    }
    if {[llength $devices] == 0} {
        fail "$path: no instance of the top cell $top"
    }
    return $devices
}

# The deck with the corner's header and netlists, its own includes made absolute, its expansion listed and, when
# it is run, every node voltage written. Its .lib lines go, since the header loads the models, and so do its .save
# lines, which would keep nodes out.
# The control block ends in quit, since ngspice in batch mode would otherwise run the analysis a second time.
proc rating_deck {options netlists bench run} {
    set folder [file dirname [dict get $bench path]]
    set given [concat $netlists [dict get $options include]]
    set lines [deck_head $options $netlists "pdcheck ratings of [file tail [dict get $bench path]]"]
    set dropping 0
    foreach raw [dict get $bench lines] {
        set line [string trim $raw]
        set first [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
        if {[string index $line 0] eq "+"} {
            if {!$dropping} {
                lappend lines $raw
            }
            continue
        }
        set dropping 0
        if {$first eq ".end"} {
            break
        } elseif {$first in {.lib .save}} {
            set dropping 1
        } elseif {$first in {.inc .include} && [regexp {^\S+\s+("[^"]*"|'[^']*'|\S+)} $line -> target]} {
            set path [resolve_path $target $folder]
            if {$path ni $given} {
                lappend lines ".include \"$path\""
            }
        } else {
            lappend lines $raw
        }
    }
    lappend lines ".control" "set num_threads=1" "listing e > expansion.txt"
    if {$run} {
        lappend lines "run" "set filetype=binary" "write ratings.raw"
    }
    lappend lines "quit" ".endc" ".end"
    return $lines
}

# A failed measure belongs to the deck's own figures, not to the ratings, so it is let through.
proc rating_log_problems {text} {
    set patterns {
        {aborted} {aborted}
        {timestep too small} {timestep too small}
        {no such vector} {a node was not found}
        {^\s*error} {ngspice error}
        {^\s*fatal} {ngspice error}
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {measure|\.meas} $line]} {
            continue
        }
        foreach {pattern reason} $patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found "$reason: [string trim $line]"
                break
            }
        }
    }
    return $found
}
