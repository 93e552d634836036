# CASES
# A pin tied high sits at its own supply, which the case names
proc case_list {select states} {
    global tied_pins tie_levels
    set cases {}
    set index 0
    set combinations {{}}
    foreach pin $tied_pins {
        set next {}
        foreach combination $combinations {
            foreach state $states {
                lappend next [concat $combination [list $pin [expr {$state eq "vdd" ? [dict get $tie_levels $pin] : $state}]]]
            }
        }
        set combinations $next
    }
    foreach code $select {
        foreach combination $combinations {
            incr index
            lappend cases [dict create index $index sel $code pins $combination]
        }
    }
    return $cases
}

proc case_text {case} {
    set words [list sel [dict get $case sel]]
    dict for {pin state} [dict get $case pins] {
        lappend words $pin $state
    }
    return [join $words " "]
}

# DECKS
proc supply_lines {options} {
    global bench_pins
    set lines [list "vsupply vdd 0 {vdd}" "vground vss 0 0"]
    if {"vdd_bias" in $bench_pins} {
        lappend lines "vsupply_bias vdd_bias 0 [dict get $options vdd_bias]"
    }
    lappend lines "xdut [join $bench_pins " "] [dict get $options top]" "cload out vss 2p"
    return $lines
}

proc active_lines {options} {
    global tied_pins select_pins tie_ohms float_ohms
    set lines [supply_lines $options]
    foreach pin [concat en $select_pins] {
        set level [expr {$pin eq "en" ? "{vdd}" : 0}]
        lappend lines "v$pin ${pin}_drive vss dc $level" "xbuffer_$pin $pin ${pin}_drive vdd vss sg13g2_buf_1"
    }
    foreach pin $tied_pins {
        if {$pin eq "ibias"} {
            lappend lines "vtie_$pin tie_$pin vss dc 0" "rtie_$pin tie_$pin $pin $float_ohms" \
                "iactive vdd ibias dc [dict get $options bias_current]"
        } else {
            lappend lines "vtie_$pin tie_$pin vss dc [dict get $options active_level]" "rtie_$pin tie_$pin $pin $tie_ohms"
        }
    }
    return $lines
}

# Every deck reads the files in the same order, since ngspice keeps the first definition of a subcircuit. With no
# model header the deck is only expanded, so the kit's typical sections serve, as sizes do not depend on the
# corner.
proc deck_head {options netlists title {cells ""}} {
    global env
    set lines [list "* $title"]
    if {[dict get $options header] ne ""} {
        lappend lines ".include \"[dict get $options header]\""
    } elseif {[info exists env(PDK_ROOT)]} {
        foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ
                cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
            lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/$file $section"
        }
    } else {
        fail "no model header: give --header, or set SIGNOFF_HEADER or PDK_ROOT"
    }
    if {$cells eq ""} {
        set cells [dict get $options stdcells]
    }
    foreach path [concat $netlists [list $cells [dict get $options esd]] [dict get $options include]] {
        lappend lines ".include \"$path\""
    }
    return $lines
}

# A value a sweep point, held flat around each point and ramped between runs of equal values
proc sweep_table {values} {
    if {[llength [lsort -unique $values]] == 1} {
        return [lindex $values 0]
    }
    set pairs {}
    set count [llength $values]
    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $values $index]
        set point [expr {$index + 1}]
        if {$index == 0 || $value != [lindex $values $index-1]} {
            lappend pairs [expr {$point - 0.4}] $value
        }
        if {$index == $count - 1 || $value != [lindex $values $index+1]} {
            lappend pairs [expr {$point + 0.4}] $value
        }
    }
    return "pwl(v(pdcheck_point), [join $pairs ", "])"
}

# Every power-down case and push is one point of a single DC sweep, and each point starts from the solution of
# the point before, which costs a few Newton steps where a fresh operating point needs gmin stepping. Point
# values come from tables of the swept point number: select levels, pin ties, and the current forced into or out
# of each candidate net. The forced current fades out push_reach beyond a rail, so a floating node stops there
# instead of running away.
proc sweep_lines {points candidates vdd vdd_bias} {
    global tied_pins select_pins tie_ohms float_ohms push_amps push_reach
    set volts [dict create vss 0 float 0 vdd $vdd vdd_bias $vdd_bias]
    set lines [list "vpoint pdcheck_point 0 dc 1"]
    lappend lines "ven en_drive vss dc 0" "xbuffer_en en en_drive vdd vss sg13g2_buf_1"
    set bit 0
    foreach pin $select_pins {
        set levels [lmap point $points {expr {[string index [dict get $point case sel] $bit] ? $vdd : 0}}]
        lappend lines "b$pin ${pin}_drive vss v = [sweep_table $levels]" "xbuffer_$pin $pin ${pin}_drive vdd vss sg13g2_buf_1"
        incr bit
    }
    foreach pin $tied_pins {
        set levels [lmap point $points {dict get $volts [dict get $point case pins $pin]}]
        set conductances [lmap point $points {expr {1.0 / ([dict get $point case pins $pin] eq "float" ? $float_ohms : $tie_ohms)}}]
        lappend lines "btie_$pin tie_$pin vss v = [sweep_table $levels]" \
            "bties_$pin tie_$pin $pin i = (v(tie_$pin) - v($pin)) * [sweep_table $conductances]"
    }
    set index 0
    foreach net $candidates {
        set currents [lmap point $points {
            expr {[dict get $point net] ne $net ? 0 : [dict get $point direction] eq "into" ? $push_amps : -$push_amps}
        }]
        if {[lsort -unique $currents] eq "0"} {
            continue
        }
        set node [spice_net $net]
        set amps [sweep_table $currents]
        set into "0.5 * (1 - tanh((v($node) - [expr {$vdd + $push_reach}]) / 0.05))"
        set out "0.5 * (1 + tanh((v($node) + $push_reach) / 0.05))"
        lappend lines "bpush[incr index] 0 $node i = max($amps, 0) * $into + min($amps, 0) * $out"
    }
    return $lines
}

# A point is a case, with the net it pushes and its direction, or no net for the case's operating point. The
# sweeps of operating points also write every node, in binary, for the device ratings.
proc sweep_deck {options plan points output rated} {
    set lines [deck_head $options [dict get $plan netlists] "pdcheck power-down cases of [dict get $options top]"]
    lappend lines {*}[supply_lines $options]
    # The first point tries plain Newton, which fails on nearly every power-down case and costs about as much as
    # the gmin stepping after it, so noopiter skips it. A node held only by leakage, once released from a push,
    # can defeat every stepping. A 10 GOhm shunt on each node lets it converge, and a node that passes as held
    # (under 2 MOhm) moves by 0.26 mV at most.
    lappend lines {*}[sweep_lines $points [dict get $plan candidates] [dict get $plan vdd] [dict get $plan vdd_bias]] \
        ".option noopiter rshunt=1e10" ".control" \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "dc vpoint 1 [llength $points] 1"
    set vectors [lmap net [dict get $plan printed] {format v(%s) [spice_net $net]}]
    lappend lines "wrdata $output.txt [join $vectors " "]"
    if {$rated} {
        lappend lines "set filetype=binary" "write $output.raw"
    }
    lappend lines ".endc" ".end"
    return $lines
}

proc active_deck {options netlists cells} {
    set lines [deck_head $options $netlists "pdcheck active operating point of [dict get $options top]" $cells]
    lappend lines {*}[active_lines $options] ".control" "set num_threads=1" "listing e > expansion.txt" "op" \
        "set filetype=ascii" "write active.raw" ".endc" ".end"
    return $lines
}

# SCHEMATIC VIEW
proc subckt_names {path} {
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [read_text $path netlist]] {
        lappend names [string tolower $name]
    }
    return $names
}

# The schematic netlists are included ahead of the netlist as given, and ngspice keeps the first definition of a
# subcircuit, so each of theirs replaces the one of the same name.
proc write_schematic_view {options folder} {
    set replaced {}
    foreach path [dict get $options schematic] {
        set names [subckt_names $path]
        if {[llength $names] == 0} {
            fail "the schematic netlist $path defines no subcircuit"
        }
        foreach name $names {
            if {[dict exists $replaced $name]} {
                fail "the subcircuit $name is defined in [dict get $replaced $name] and again in $path"
            }
            dict set replaced $name $path
        }
    }
    set given {}
    foreach path [dict get $options netlist] {
        lappend given {*}[subckt_names $path]
    }
    dict for {name path} $replaced {
        if {$name ni $given} {
            fail "the subcircuit $name of $path replaces none of the netlist [join [dict get $options netlist]]"
        }
    }
    set lines [list "* schematic view: [join [dict keys $replaced]] from the schematic netlists"]
    foreach path [concat [dict get $options schematic] [dict get $options netlist]] {
        lappend lines ".include \"$path\""
    }
    set target [file join $folder schematic.spice]
    write_file $target $lines
    return $target
}

# NGSPICE
proc ngspice_command {options deck} {
    set program [dict get $options ngspice]
    if {[auto_execok $program] eq ""} {
        fail "ngspice ('$program') is not on this machine"
    }
    # Line buffering keeps ngspice's output in step with its convergence notes on stderr in the log.
    set command [list $program -b $deck]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    return $command
}

# Runs every job (a folder, a deck and a log) with at most workers ngspice processes at once, each in its own
# folder, and returns one problem text a job, empty where ngspice ran and exited 0.
proc run_jobs {options jobs workers} {
    global pool
    array unset pool
    set pool(running) 0
    set queue {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend queue $index
    }
    while {[llength $queue] > 0 || $pool(running) > 0} {
        while {[llength $queue] > 0 && $pool(running) < $workers} {
            set queue [lassign $queue index]
            start_job $options $index [lindex $jobs $index]
        }
        vwait pool(running)
    }
    set problems {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend problems $pool(problem,$index)
    }
    return $problems
}

proc start_job {options index job} {
    global pool
    set folder [dict get $job folder]
    set deck [dict get $job deck]
    set command [ngspice_command $options $deck]
    set here [pwd]
    cd $folder
    set status [catch {open |[list {*}$command 2>@1] r} channel]
    cd $here
    if {$status} {
        fail "ngspice could not run: $channel"
    }
    set pool(log,$index) [open [file join $folder [dict get $job log]] w]
    set pool(job,$index) $job
    fconfigure $channel -blocking 0 -translation binary
    fileevent $channel readable [list job_output $channel $index]
    incr pool(running)
}

# Copies ngspice's output into the job's log, and at its end records how ngspice exited
proc job_output {channel index} {
    global pool
    puts -nonewline $pool(log,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $pool(log,$index)
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message details]
    set job $pool(job,$index)
    set deck [file join [dict get $job folder] [dict get $job deck]]
    set log [file join [dict get $job folder] [dict get $job log]]
    if {$status && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        set pool(problem,$index) "ngspice could not run on $deck: $message"
    } elseif {$status} {
        set pool(problem,$index) "ngspice failed on $deck (exit [lindex [dict get $details -errorcode] 2]); see $log"
    } else {
        set pool(problem,$index) ""
    }
    incr pool(running) -1
}

# SWEEPS
# Runs each sweep (a view and its points) in a worker folder of its own. A sweep that stops at a point that does
# not converge keeps the points it finished and goes on from that point, which is then solved afresh. Returns, by
# view, the row of every point under its case index and pushed net, the logs and, for rated sweeps, the worst
# device of each supply rating with its case.
proc run_sweeps {options plans sweeps name rated} {
    global view
    set rows {}
    set logs {}
    set ratings {}
    set pending {}
    set worker 0
    foreach sweep $sweeps {
        if {[llength [dict get $sweep points]] > 0} {
            lappend pending [dict merge $sweep [dict create worker [incr worker] attempt 1]]
        }
    }
    while {[llength $pending] > 0} {
        set jobs {}
        foreach sweep $pending {
            set plan [dict get $plans [dict get $sweep view]]
            set folder [file join [dict get $plan folder] worker[dict get $sweep worker]]
            set stem $name[dict get $sweep attempt]
            file mkdir $folder
            file delete [file join $folder $stem.txt] [file join $folder $stem.raw]
            write_file [file join $folder $stem.sp] [sweep_deck $options $plan [dict get $sweep points] $stem $rated]
            lappend jobs [dict merge $sweep [dict create folder $folder deck $stem.sp log $stem.log \
                table [file join $folder $stem.txt] raw [file join $folder $stem.raw]]]
        }
        set pending {}
        foreach job $jobs problem [run_jobs $options $jobs [dict get $options workers]] {
            set view [dict get $job view]
            set plan [dict get $plans $view]
            set points [dict get $job points]
            set table [read_sweep [dict get $job table] [dict get $plan names]]
            set log [file join [dict get $job folder] [dict get $job log]]
            foreach point $points row $table {
                if {$row ne ""} {
                    dict set rows $view [list [dict get $point case index] [dict get $point net]] $row
                }
            }
            if {$rated && [llength $table] > 0} {
                foreach rating [rate_raw [dict get $plan rating] [dict get $job raw] v-sweep] {
                    if {[dict get $rating count_points] != [llength $table]} {
                        fail "the results file [dict get $job raw] has [dict get $rating count_points] points,\
                            and its sweep table [llength $table]"
                    }
                    dict set rating case [dict get [lindex $points [dict get $rating point]] case]
                    set supply [dict get $rating supply]
                    if {![dict exists $ratings $view $supply]
                            || [dict get $rating ratio] > [dict get $ratings $view $supply ratio]} {
                        dict set ratings $view $supply $rating
                    }
                }
            }
            set text [read_text $log "ngspice log"]
            set first [lindex $points 0]
            if {[llength $table] == [llength $points]} {
                set problems [log_problems $text]
                if {$problem ne ""} {
                    fail "$problem"
                }
                if {[llength $problems] > 0} {
                    fail "the sweep from case [dict get $first case index] ([case_text [dict get $first case]]) has a point that failed, [lindex $problems 0]; see $log"
                }
                dict lappend logs $view "pdcheck case [dict get $first case index]" $text
                continue
            }
            set stopped [lindex $points [llength $table]]
            if {[llength $table] == 0} {
                set problems [concat [log_problems $text] [list $problem]]
                fail "case [dict get $stopped case index] ([case_text [dict get $stopped case]]) has no valid operating point\
                    [expr {[dict get $stopped net] eq "" ? "" : "with [dict get $stopped net] pushed"}], [lindex $problems 0]; see $log"
            }
            dict lappend logs $view "pdcheck case [dict get $first case index]" \
                "this sweep stopped in case [dict get $stopped case index], which the next attempt of its worker solves afresh"
            lappend pending [dict merge $job [dict create points [lrange $points [llength $table] end] \
                attempt [expr {[dict get $job attempt] + 1}]]]
        }
        set view ""
    }
    return [dict create rows $rows logs $logs ratings $ratings]
}
