#!/usr/bin/env tclsh
package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
foreach part {netlist cases results ratings} {
    source [file join $here pdcheck $part.tcl]
}

# SETTINGS
set mos_models {sg13_lv_nmos n sg13_lv_pmos p sg13_hv_nmos n sg13_hv_pmos p}
set passive_models {res_rppd rmod_rsil rmod_rhigh}   ;# OSDI models of the kit resistors
set known_pins {in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias vss}
set optional_pins {ebias sel2 vdd_bias}
set tie_supplies {in0 vdd in1 vdd in2 vdd in3 vdd ibias vdd ebias vdd_bias}   ;# tied pins, each with the supply of its high tie
set select_bits {sel2 sel1 sel0}
set supply_pins {vdd vdd_bias}
set tie_ohms 1
set float_ohms 1e9
set on_margin 0.3   ;# gate drive past the diffusion that counts as a closed switch
set switch_volts 0.1   ;# most across a closed switch in the active point
set source_tolerance 1e-3
set push_amps 100e-9   ;# forced into or out of each own net of a matched terminal that no switch holds
set float_volts 0.2    ;# movement under push_amps that marks a net as floating (2 MOhm)
set push_reach 0.5     ;# the forced current fades out this far beyond either rail
set view_names {schematic extracted}
set rated_supplies {sg13_lv_nmos vdd sg13_lv_pmos vdd sg13_hv_nmos vdd_bias sg13_hv_pmos vdd_bias}
set rating_margin 0.05   ;# allowed above the supply between any two terminals of a device

# A switch holds its net from this gate drive on. The per-square resistances are the worst measured at the ss
# corner and 0 C at that drive (lv 19 and 44 kOhm, hv 26 and 92 kOhm for NMOS and PMOS), rounded up.
set hold_drive {sg13_lv_nmos 0.8 sg13_lv_pmos 0.8 sg13_hv_nmos 1.0 sg13_hv_pmos 1.0}
set hold_square_ohms {sg13_lv_nmos 50e3 sg13_lv_pmos 50e3 sg13_hv_nmos 100e3 sg13_hv_pmos 100e3}
set view ""

proc fail {message} {
    global view
    if {$view ne ""} {
        set message "$view view: $message"
    }
    puts stderr "pdcheck: $message"
    remove_scratch
    exit 1
}

proc remove_scratch {} {
    global scratch
    if {[info exists scratch]} {
        file delete -force $scratch
    }
}

proc usage {} {
    global push_amps float_volts rating_margin
    puts stderr "usage: tclsh tools/pdcheck.tcl \[run|groups|analyse\] --top CELL --include FILE --groups FILE \[options\]
       tclsh tools/pdcheck.tcl ratings --top CELL --include FILE --deck DECK \[--deck DECK ...\] \[options\]
  --header FILE --netlist FILE --dir DIR --vdd VOLTS --vdd-bias VOLTS --corner NAME   (default: the SIGNOFF_* environment)
  --schematic FILE   (run and ratings, repeatable) its subcircuits replace those of the same name in the schematic view
  --stdcells FILE --esd FILE --controls NETS --select CODES --states STATES --bias-current AMPS --ngspice PATH
  --workers N   (run and ratings, default: the processors this process may use) ngspice processes at once
  analyse only: --active RAWFILE --cases FILE \[--log FILE\]
  ratings only: --raw FILE   (repeatable, one a deck) the deck's binary results, read instead of running it
  ratings only: --at TIMES   after a --deck, its operating points (2.9u,5.9u,...); by default every time point

The bench connects the ports of the top cell by name. It needs in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss,
and drives ebias, sel2 and vdd_bias where the top cell has them. In power-down, in0 to in3, ibias and ebias are
each tied to vss, to their own supply (vdd_bias for ebias, vdd for the others) or to 1 GOhm, under every select
code of the select pins by default. A top cell with a vdd_bias pin never runs without the level of that supply.

ngspice expands the netlist for the checker, which reads only the ports of the top cell from its .subckt line
itself. A kit standard cell is one logic gate, and each pin that its devices drive through a drain or source, and
that is no bulk, is a control net like those of --controls. Without a model header (analyse, groups and ratings
of stored results) the netlist is expanded with the kit's typical sections, in a temporary folder unless DIR is
given.

run checks two views, each in its own folders under DIR: extracted, the netlist as given, and schematic, the
same netlist with the --schematic subcircuits in place. Each view prints its worst terminal difference of any
matched pair as dv_schematic_mv and dv_extracted_mv, and dv_max_mv is the worse of the two.

A matched terminal on a net that the other member does not share floats when the net moves more than
[format %.0f [expr {$float_volts * 1e3}]] mV as [format %.0f [expr {$push_amps * 1e9}]] nA is forced into it or drawn out of it in power-down, away from the rail it sits at. A net that
closed switches tie to a rail or to a tied pin in the case's own operating point is held and is not pushed.
Floating terminals are listed and counted in floating_terminals, and any of them sets its view's figure to the
supply in mV, since leakage alone can hold such a node anywhere between the rails.

Every MOS device of the top cell is rated, those inside the kit's standard cells included: an lv device may see
vdd and an hv device vdd_bias between any two of its terminals, plus [format %.0f [expr {$rating_margin * 1e3}]] mV. run prints rating_ratio, the largest
such voltage over that allowance, of any device in any power-down case of either view. ratings runs each DECK,
a transient or DC-sweep testbench with one or more instances of the top cell and no .control block, with the
corner's header and netlists, drops its .save and .lib lines, and prints rating_ratio_NAME for DECK NAME.sp over
every instance and every point of its analysis, or only at the times that --at names. It rates the netlist as
given, and with --schematic both views, as run does."
    exit 2
}

# OPTIONS
proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        return ""
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# nproc counts only the processors that this process may run on, so a run pinned to two cores uses two workers.
# signoff sets OMP_NUM_THREADS to 1 for its simulators, which nproc would report instead.
proc processors {} {
    if {[auto_execok nproc] ne "" && ![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc parse_options {arguments} {
    global env
    set options [dict create command run top lucamux include {} netlist {} schematic {} groups "" header "" dir "" \
        vdd "" vdd_bias "" corner "" stdcells "" esd "" \
        controls {on0 on1 on2 on3 on4 on_b0 on_b1 on_b2 on_b3 on_b4 pd pd_b g4 g4_b} \
        select {} states {vss vdd float} bias_current 2u active_level 0.3 ngspice ngspice active "" \
        cases "" log "" workers "" deck {} raw {} at {}]
    if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
        set arguments [lassign $arguments command]
        if {$command ni {run groups analyse ratings}} {
            usage
        }
        dict set options command $command
    }
    set command [dict get $options command]
    set netlists {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {[llength $arguments] == 0} {
            usage
        }
        set arguments [lassign $arguments value]
        switch -- $flag {
            --include - --schematic - --deck - --raw { dict lappend options [string range $flag 2 end] $value }
            --at {
                set deck [expr {[llength [dict get $options deck]] - 1}]
                if {$deck < 0 || [dict exists $options at $deck]} {
                    fail "--at follows the --deck whose operating points it names, once"
                }
                set times {}
                foreach word [split $value ,] {
                    set time [spice_number $word]
                    if {$time eq "" || $time < 0} {
                        fail "--at $value: $word is no time"
                    }
                    lappend times $time
                }
                dict set options at $deck $times
            }
            --netlist { lappend netlists $value }
            --controls - --select - --states {
                dict set options [string range $flag 2 end] [split [string map {, " "} $value]]
            }
            --bias-current { dict set options bias_current $value }
            --active-level { dict set options active_level $value }
            --vdd-bias { dict set options vdd_bias $value }
            --top - --groups - --header - --dir - --vdd - --corner - --stdcells - --esd - --ngspice - --active - --cases - --log - --workers {
                dict set options [string range $flag 2 end] $value
            }
            default { usage }
        }
    }

    # environment defaults
    foreach {key name} {header SIGNOFF_HEADER dir SIGNOFF_DIR vdd SIGNOFF_VDD vdd_bias SIGNOFF_VDD_BIAS corner SIGNOFF_CORNER} {
        if {[dict get $options $key] eq "" && [info exists env($name)]} {
            dict set options $key $env($name)
        }
    }
    if {[llength $netlists] == 0 && [info exists env(SIGNOFF_NETLIST)]} {
        set netlists [list $env(SIGNOFF_NETLIST)]
    }
    dict set options netlist $netlists
    if {[info exists env(PDK_ROOT)]} {
        set kit $env(PDK_ROOT)/ihp-sg13g2
        foreach {key path} [list stdcells $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
                esd $kit/libs.tech/ngspice/models/sg13g2_esd.lib] {
            if {[dict get $options $key] eq ""} {
                dict set options $key $path
            }
        }
    }

    # ngspice runs in the work folder, so every path it is given must be absolute
    foreach key {groups header dir stdcells esd active cases log} {
        if {[dict get $options $key] ne ""} {
            dict set options $key [file normalize [dict get $options $key]]
        }
    }
    foreach key {include netlist schematic deck raw} {
        dict set options $key [lmap path [dict get $options $key] {file normalize $path}]
    }

    if {[llength $netlists] == 0} {
        fail "no leaf netlist: give --netlist or set SIGNOFF_NETLIST"
    }
    if {[dict get $options workers] eq ""} {
        dict set options workers [processors]
    } elseif {![string is integer -strict [dict get $options workers]] || [dict get $options workers] < 1} {
        fail "--workers '[dict get $options workers]' is no positive whole number"
    }
    foreach {key flag} {vdd --vdd vdd_bias --vdd-bias} {
        set volts [dict get $options $key]
        if {$volts ne "" && (![string is double -strict $volts] || $volts <= 0)} {
            fail "$flag '$volts' is no positive number of volts"
        }
    }
    if {[dict get $options stdcells] eq ""} {
        fail "no standard-cell netlist: give --stdcells or set PDK_ROOT"
    }
    if {[dict get $options esd] eq ""} {
        fail "no ESD library: give --esd or set PDK_ROOT"
    }
    foreach code [dict get $options select] {
        if {![regexp {^[01]+$} $code]} {
            fail "select code '$code' is not a string of 0 and 1"
        }
    }
    foreach state [dict get $options states] {
        if {$state ni {vss vdd float}} {
            fail "pin state '$state' is not one of vss vdd float"
        }
    }
    if {$command ni {run ratings} && [llength [dict get $options schematic]] > 0} {
        fail "--schematic applies to run and ratings only"
    }
    if {$command ne "ratings" && [llength [dict get $options deck]] + [llength [dict get $options raw]] > 0} {
        fail "--deck and --raw apply to ratings only"
    }
    if {$command ni {groups ratings} && [dict get $options groups] eq ""} {
        fail "no group list: give --groups"
    }
    if {$command eq "analyse"} {
        foreach key {active cases} {
            if {[dict get $options $key] eq ""} {
                fail "analyse needs --$key"
            }
        }
    } elseif {$command eq "ratings"} {
        set decks [llength [dict get $options deck]]
        if {$decks == 0} {
            fail "ratings needs a --deck"
        }
        if {[llength [dict get $options raw]] > 0 && [llength [dict get $options raw]] != $decks} {
            fail "ratings has [llength [dict get $options raw]] --raw files for $decks decks"
        }
        if {[dict get $options vdd] eq ""} {
            fail "ratings needs the corner's supply: give --vdd or set SIGNOFF_VDD"
        }
        if {[llength [dict get $options raw]] == 0} {
            foreach {key text} {header "no model header: give --header or set SIGNOFF_HEADER" dir "no work folder: give --dir or set SIGNOFF_DIR"} {
                if {[dict get $options $key] eq ""} {
                    fail $text
                }
            }
        }
    } elseif {$command eq "run" || [dict get $options active] eq ""} {
        if {[dict get $options header] eq ""} {
            fail "no model header: give --header or set SIGNOFF_HEADER"
        }
        if {[dict get $options dir] eq ""} {
            fail "no work folder: give --dir or set SIGNOFF_DIR"
        }
    }
    return $options
}

# VIEWS
# The ports of the top cell, and its devices from an expansion of their own in the folder given
proc read_design {options netlists folder} {
    read_ports $options $netlists
    run_and_load $options [design_job $options $netlists $folder]
}

# The expansion of a job that has run is read first, since its failure names ngspice's own reason, and then the
# job's problem fails the check
proc load_job {options job problem} {
    load_design $options $job
    if {$problem ne ""} {
        fail $problem
    }
}

proc run_and_load {options job} {
    load_job $options $job [lindex [run_jobs $options [list $job] 1] 0]
}

# The bench pins of the top cell: its tied pins, select bits and supplies, and the level of each tie
proc bench_setup {options} {
    global top_ports known_pins optional_pins tie_supplies select_bits supply_pins bench_pins tied_pins select_pins \
        rails tie_levels
    set top [dict get $options top]
    set needed [lmap pin $known_pins {if {$pin in $optional_pins} continue; set pin}]
    set unknown [lmap port $top_ports {if {$port in $known_pins} continue; set port}]
    set absent [lmap pin $needed {if {$pin in $top_ports} continue; set pin}]
    if {[llength $unknown] > 0 || [llength $absent] > 0 || [llength [lsort -unique $top_ports]] < [llength $top_ports]} {
        fail "the top cell $top has the ports [join $top_ports], and the bench connects [join $needed] by name,\
            with [join $optional_pins] where the top cell has them"
    }
    set bench_pins $top_ports
    set tied_pins [lmap {pin supply} $tie_supplies {if {$pin ni $top_ports} continue; set pin}]
    set select_pins [lmap pin $select_bits {if {$pin ni $top_ports} continue; set pin}]
    set rails [lmap pin [concat $supply_pins vss] {if {$pin ni $top_ports} continue; set pin}]
    foreach pin $tied_pins {
        if {[dict get $tie_supplies $pin] ni $top_ports} {
            fail "the top cell $top has $pin, which is tied to [dict get $tie_supplies $pin], and no [dict get $tie_supplies $pin] pin"
        }
    }
    check_bias_level $options
    set width [llength $select_pins]
    foreach code [dict get $options select] {
        if {[string length $code] != $width} {
            fail "select code '$code' does not have one bit for each of the select pins [join $select_pins]"
        }
    }
    set tie_levels {}
    foreach pin $tied_pins {
        dict set tie_levels $pin [dict get $tie_supplies $pin]
    }
}

proc check_bias_level {options} {
    global top_ports
    if {"vdd_bias" in $top_ports && [dict get $options vdd_bias] eq ""} {
        fail "the top cell [dict get $options top] has a vdd_bias pin, so the level of that supply is needed:\
            give --vdd-bias or set SIGNOFF_VDD_BIAS"
    }
}

# Every code of the select pins, or those given
proc select_codes {options} {
    global select_pins
    if {[llength [dict get $options select]] > 0} {
        return [dict get $options select]
    }
    set codes {{}}
    foreach pin $select_pins {
        set codes [concat {*}[lmap code $codes {list ${code}0 ${code}1}]]
    }
    return $codes
}

# The deck of the active operating point, in the view's folder, as a job to run. It lists the expansion as well,
# from which the view's devices are read.
proc active_job {options netlists folder} {
    file mkdir $folder
    file delete [file join $folder active.raw] [file join $folder expansion.txt]
    write_file [file join $folder active.sp] [active_deck $options $netlists [marked_cells $options $folder]]
    return [dict create folder $folder deck active.sp log active.log]
}

# The netlist read, its active operating point and the groups found after the power-up transformation. Stored
# results need an expansion of their own, and otherwise the operating point is run here unless it was run already.
proc study_view {options netlists folder {done 0}} {
    global top_ports
    if {[dict get $options active] ne ""} {
        read_design $options $netlists $folder
    } elseif {!$done} {
        read_ports $options $netlists
        bench_setup $options
        run_and_load $options [active_job $options $netlists $folder]
    }
    bench_setup $options
    if {[dict get $options active] ne ""} {
        set voltages [read_raw [dict get $options active]]
    } else {
        check_active_log [file join $folder active.log]
        set voltages [read_raw [file join $folder active.raw]]
    }
    set vdd [dict get $options vdd]
    set measured [active_voltage $voltages vdd]
    if {$vdd eq ""} {
        set vdd $measured
    } elseif {abs($vdd - $measured) > 1e-3} {
        fail "the supply is $measured V in the active operating point, and $vdd V was given"
    }
    set vdd_bias [dict get $options vdd_bias]
    if {"vdd_bias" in $top_ports} {
        set measured [active_voltage $voltages vdd_bias]
        if {abs($vdd_bias - $measured) > 1e-3} {
            fail "vdd_bias is $measured V in the active operating point, and $vdd_bias V was given"
        }
    }
    set units [power_up $voltages [dict get $options controls]]
    global switch_devices
    return [dict create vdd $vdd vdd_bias $vdd_bias found [recognise $units $voltages] top_ports $top_ports \
        switch_devices $switch_devices]
}

# The listed groups, the nets to print and the own nets to push
proc plan_view {options study} {
    set groups [match_groups [dict get $study found] [read_groups [dict get $options groups]] [dict get $options groups]]
    set nets {}
    set terminals {}
    foreach group $groups {
        foreach device [group_devices $group] {
            foreach terminal {g d s b} {
                lappend nets [dict get $device $terminal]
            }
        }
        foreach terminal [own_terminals $group] {
            lappend terminals [dict merge $terminal [dict create group [dict get $group name]]]
        }
    }
    set candidates [lsort -unique [lmap terminal $terminals {dict get $terminal net}]]
    set printed [concat $nets $candidates]
    foreach device [dict get $study switch_devices] {
        foreach terminal {g d s} {
            lappend printed [dict get $device $terminal]
        }
    }
    return [dict merge $study [dict create groups $groups nets [lsort -unique $nets] terminals $terminals \
        candidates $candidates printed [lsort -unique $printed] holders [holding_switches [dict get $study switch_devices]]]]
}

# MAIN
proc command_groups {options} {
    global switches
    set study [study_view $options [dict get $options netlist] [dict get $options dir]]
    foreach switch $switches {
        lassign $switch path state drive
        puts [format "# switch %s %s in the active operating point (gate drive %.3f V)" $path $state $drive]
    }
    puts "# group        kind    nets of its role, and the devices merged into each member"
    foreach line [group_lines [dict get $study found]] {
        puts $line
    }
}

proc command_analyse {options} {
    set plan [plan_view $options [study_view $options [dict get $options netlist] [dict get $options dir]]]
    set cases [case_list [select_codes $options] [dict get $options states]]
    if {[dict get $options log] ne ""} {
        check_cases_log [dict get $options log] $cases
    }
    set results [read_cases [dict get $options cases] $cases [dict get $plan printed] [dict get $plan candidates]]
    set summary [summarise $plan $cases $results]
    set figure [print_view $options "" $plan $cases $summary]
    puts "floating_terminals = [llength [dict get $summary terminals]]"
    puts [format "dv_max_mv = %.6g" $figure]
}

# Contiguous runs of points, one a worker, so that each sweep changes little from one point to the next
proc split_cases {cases workers} {
    set size [expr {max(1, ([llength $cases] + $workers - 1) / $workers)}]
    set chunks {}
    for {set first 0} {$first < [llength $cases]} {incr first $size} {
        lappend chunks [lrange $cases $first [expr {$first + $size - 1}]]
    }
    return $chunks
}

# Both views' points, each view split over the workers
proc view_sweeps {options points_by_view} {
    global view_names
    set sweeps {}
    foreach name $view_names {
        foreach chunk [split_cases [dict get $points_by_view $name] [dict get $options workers]] {
            lappend sweeps [dict create view $name points $chunk]
        }
    }
    return $sweeps
}

# The case file of one view, for the report and for analyse
proc write_cases {path cases names rows pushes} {
    set lines {}
    foreach case $cases {
        set pushed [expr {[dict exists $pushes [dict get $case index]] ? [dict get $pushes [dict get $case index]] : {}}]
        lappend lines [case_record $case $pushed $names $rows]
    }
    lappend lines "pdcheck done [llength $cases]"
    write_file $path $lines
}

proc command_run {options} {
    global view view_names top_ports
    set started [clock milliseconds]

    # active operating points of both views at once
    set jobs {}
    set views {}
    foreach name $view_names {
        set view $name
        set folder [file join [dict get $options dir] $name]
        file mkdir $folder
        set netlists [dict get $options netlist]
        if {$name eq "schematic" && [llength [dict get $options schematic]] > 0} {
            set netlists [list [write_schematic_view $options $folder]]
        }
        read_ports $options $netlists
        bench_setup $options
        lappend jobs [active_job $options $netlists $folder]
        dict set views $name [dict create folder $folder netlists $netlists]
    }
    foreach name $view_names job $jobs problem [run_jobs $options $jobs [dict get $options workers]] {
        dict set views $name job $job
        dict set views $name problem $problem
    }

    # netlists, groups and rated devices, one view after the other
    set plans {}
    foreach name $view_names {
        set view $name
        set folder [dict get $views $name folder]
        set netlists [dict get $views $name netlists]
        read_ports $options $netlists
        load_job $options [dict get $views $name job] [dict get $views $name problem]
        set plan [plan_view $options [study_view $options $netlists $folder 1]]
        set nodes [lmap net [dict get $plan printed] {spice_net $net}]
        set names [lmap node $nodes {format v(%s) $node}]
        set rating [rating_plan [rated_devices [dict get $plan vdd] [dict get $plan vdd_bias]]]
        dict set plans $name [dict merge $plan [dict create folder $folder netlists $netlists nodes $nodes names $names \
            rating $rating]]
        if {$top_ports ne [dict get $plans [lindex $view_names 0] top_ports]} {
            fail "the top cell has the ports [join $top_ports] here and [join [dict get $plans [lindex $view_names 0] top_ports]] in the [lindex $view_names 0] view"
        }
    }
    set view ""
    set cases [case_list [select_codes $options] [dict get $options states]]

    # operating point of every case
    set points {}
    foreach name $view_names {
        dict set points $name [lmap case $cases {dict create case $case net "" direction ""}]
    }
    set operating [run_sweeps $options $plans [view_sweeps $options $points] points 1]
    set first_pass [clock milliseconds]

    # The nets that no switch holds are pushed net by net across the cases, since releasing a floating net costs
    # a fresh solution and a change of case while a net is held up by a push costs a few Newton steps.
    set pushes {}
    foreach name $view_names {
        set view $name
        set plan [dict get $plans $name]
        dict set pushes $name {}
        set by_net {}
        foreach case $cases {
            set values {}
            foreach node [dict get $plan nodes] value [dict get $operating rows $name [list [dict get $case index] ""]] {
                dict set values $node $value
            }
            set needed [case_pushes $case $values $plan]
            if {[llength $needed] > 0} {
                dict set pushes $name [dict get $case index] $needed
            }
            foreach {net direction} $needed {
                dict lappend by_net $net [dict create case $case net $net direction $direction]
            }
        }
        dict set points $name [concat {*}[dict values $by_net]]
    }
    set view ""
    set pushing [run_sweeps $options $plans [view_sweeps $options $points] pushes 0]
    set second_pass [clock milliseconds]

    # one case file and one log a view
    foreach name $view_names {
        set plan [dict get $plans $name]
        set rows [dict get $operating rows $name]
        set logs [dict get $operating logs $name]
        if {[dict exists $pushing rows $name]} {
            set rows [dict merge $rows [dict get $pushing rows $name]]
            lappend logs {*}[dict get $pushing logs $name]
        }
        write_cases [file join [dict get $plan folder] pdcases.txt] $cases [dict get $plan names] $rows [dict get $pushes $name]
        write_file [file join [dict get $plan folder] cases.log] $logs
    }

    # figures
    set figures {}
    set floating {}
    foreach name $view_names {
        set view $name
        set plan [dict get $plans $name]
        set folder [dict get $plan folder]
        set results [read_cases [file join $folder pdcases.txt] $cases [dict get $plan printed] [dict get $plan candidates]]
        set summary [summarise $plan $cases $results]
        set view ""
        dict set figures $name [print_view $options $name $plan $cases $summary]
        dict set floating $name [llength [dict get $summary terminals]]
    }
    puts [format "pdcheck time: %.1f s for %d cases on both views with %d workers, %.1f s of it for operating points, %.1f s for pushes" \
        [expr {([clock milliseconds] - $started) / 1e3}] [llength $cases] [dict get $options workers] \
        [expr {($first_pass - $started) / 1e3}] [expr {($second_pass - $first_pass) / 1e3}]]
    foreach name $view_names {
        puts [format "dv_%s_mv = %.6g" $name [dict get $figures $name]]
    }
    puts "floating_terminals = [tcl::mathfunc::max {*}[dict values $floating]]"
    puts [format "dv_max_mv = %.6g" [tcl::mathfunc::max {*}[dict values $figures]]]

    # device ratings
    set worst {}
    foreach name $view_names {
        dict for {supply entry} [dict get $operating ratings $name] {
            set case [dict get $entry case]
            puts "rating, $name view, rated to $supply: [rating_text $entry] at case [dict get $case index] ([case_text $case])"
            if {$worst eq "" || [dict get $entry ratio] > [dict get $worst ratio]} {
                set worst [dict merge $entry [dict create view $name]]
            }
        }
    }
    puts "rating worst: [dict get $worst view] view, [rating_text $worst] at case [dict get $worst case index] ([case_text [dict get $worst case]])"
    puts [format "rating_ratio = %.6g" [dict get $worst ratio]]
}

# RATINGS COMMAND
# Each deck a job in each view, in folders of its own. A deck whose results are given is only expanded.
proc command_ratings {options} {
    global view view_names
    set started [clock milliseconds]
    set raws [dict get $options raw]
    set names {}
    foreach deck [dict get $options deck] {
        set name [regsub -all {[^A-Za-z0-9_]} [file rootname [file tail $deck]] _]
        if {$name in $names} {
            fail "two decks are named $name"
        }
        lappend names $name
    }
    set views [list netlist]
    if {[llength [dict get $options schematic]] > 0} {
        if {[llength $raws] > 0} {
            fail "--raw reads the results of one view, so it takes no --schematic"
        }
        set views $view_names
    }

    # decks, one view after the other
    set jobs {}
    set plans {}
    foreach name $views {
        set view [expr {$name eq "netlist" ? "" : $name}]
        set netlists [dict get $options netlist]
        set folder [file join [dict get $options dir] $name]
        file mkdir $folder
        if {$name eq "schematic"} {
            set netlists [list [write_schematic_view $options $folder]]
        }
        read_design $options $netlists $folder
        check_bias_level $options
        set rated [rated_devices [dict get $options vdd] [dict get $options vdd_bias]]
        set deck_index -1
        foreach deck [dict get $options deck] deck_name $names raw [expr {[llength $raws] > 0 ? $raws : [lrepeat [llength $names] ""]}] {
            incr deck_index
            set times [expr {[dict exists $options at $deck_index] ? [dict get $options at $deck_index] : {}}]
            set bench [read_deck $deck]
            set work [file join $folder $deck_name]
            file mkdir $work
            file delete [file join $work expansion.txt] [file join $work ratings.raw]
            set run [expr {$raw eq ""}]
            set stem [expr {$run ? "ratings" : "expansion"}]
            write_file [file join $work $stem.sp] [rating_deck $options $netlists $bench $run]
            if {$run} {
                set raw [file join $work ratings.raw]
            }
            lappend jobs [dict create folder $work deck $stem.sp log $stem.log name $deck_name run $run]
            dict set plans $name $deck_name [dict create rated $rated raw $raw deck $deck times $times work $work]
        }
    }
    set view ""
    foreach job $jobs problem [run_jobs $options $jobs [dict get $options workers]] {
        set log [file join [dict get $job folder] [dict get $job log]]
        if {![file exists [file join [dict get $job folder] expansion.txt]]} {
            expansion_failure $job "the testbench [dict get $job name]"
        }
        if {$problem ne ""} {
            fail $problem
        }
        set problems [rating_log_problems [read_text $log "ngspice log"]]
        if {[dict get $job run] && [llength $problems] > 0} {
            fail "the testbench [dict get $job folder] failed, [lindex $problems 0]; see $log"
        }
    }

    # worst of each deck over its views
    foreach deck_name $names {
        set worst {}
        foreach name $views {
            set view [expr {$name eq "netlist" ? "" : $name}]
            set entry [dict get $plans $name $deck_name]
            set label [expr {$view eq "" ? "" : ", $view view"}]
            set plan [rating_plan [instance_devices [dict get $entry deck] \
                [expansion_cards [file join [dict get $entry work] expansion.txt]] [dict get $entry rated] [dict get $options top]]]
            foreach rating [rate_raw $plan [dict get $entry raw] "" [dict get $entry times]] {
                puts [format "rating %s%s, rated to %s: %s at %s" $deck_name $label [dict get $rating supply] \
                    [rating_text $rating] [expr {[dict get $rating axis] eq "time" ? [format "%.6g s" [dict get $rating scale]] : \
                    [format "%s = %.6g" [dict get $rating axis] [dict get $rating scale]]}]]
                if {$worst eq "" || [dict get $rating ratio] > [dict get $worst ratio]} {
                    set worst $rating
                }
            }
        }
        set view ""
        set points [dict get $plans [lindex $views 0] $deck_name times]
        puts [format "rating %s judged %s" $deck_name [expr {[llength $points] == 0 ? "at every point of its analysis" : \
            "at [llength $points] operating points: [join [lmap time $points {format %.6g $time}] {, }] s"}]]
        puts [format "rating_ratio_%s = %.6g" $deck_name [dict get $worst ratio]]
    }
    puts [format "pdcheck ratings time: %.1f s for %d decks on %s" [expr {([clock milliseconds] - $started) / 1e3}] \
        [llength $names] [expr {[llength $views] > 1 ? "both views" : "the netlist as given"}]]
}

proc main {arguments} {
    global scratch env
    set options [parse_options $arguments]

    # Stored results are read with an expansion of their own, which needs a folder when DIR is not given.
    if {[dict get $options dir] eq ""} {
        set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pdcheck-[pid]]
        dict set options dir $scratch
    }
    file mkdir [dict get $options dir]
    spice_environment $options

    switch -- [dict get $options command] {
        groups { command_groups $options }
        analyse { command_analyse $options }
        run { command_run $options }
        ratings { command_ratings $options }
    }
    remove_scratch
}

main $argv
