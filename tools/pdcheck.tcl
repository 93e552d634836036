#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] common.tcl]

# SETTINGS
set mos_models {sg13_lv_nmos n sg13_lv_pmos p sg13_hv_nmos n sg13_hv_pmos p}
set passive_models {rppd rsil rhigh cap_cmim cap_rfcmim dantenna dpantenna}
set logic_outputs {x y q q_n qn gclk}
set bench_pins {in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss}
set tied_pins {in0 in1 in2 in3 ibias}
set tie_ohms 1
set float_ohms 1e9
set on_margin 0.3   ;# gate drive past the diffusion that counts as a closed switch
set source_tolerance 1e-3
set push_amps 100e-9   ;# forced into and then out of each own net of a matched terminal
set float_volts 0.2    ;# movement under push_amps that marks a net as floating (2 MOhm)
set push_reach 0.5     ;# the forced current fades out this far beyond either rail
set view_names {schematic extracted}
set view ""

proc fail {message} {
    global view
    if {$view ne ""} {
        set message "$view view: $message"
    }
    puts stderr "pdcheck: $message"
    exit 1
}

proc usage {} {
    global push_amps float_volts
    puts stderr "usage: tclsh tools/pdcheck.tcl \[run|groups|analyse\] --top CELL --include FILE --groups FILE \[options\]
  --header FILE --netlist FILE --dir DIR --vdd VOLTS --corner NAME   (default: the SIGNOFF_* environment)
  --schematic FILE   (run, repeatable) its subcircuits replace those of the same name in the schematic view
  --stdcells FILE --esd FILE --controls NETS --select CODES --states STATES --bias-current AMPS --ngspice PATH
  analyse only: --active RAWFILE --cases FILE \[--log FILE\]

run checks two views, each in its own folder under DIR: extracted, the netlist as given, and schematic, the
same netlist with the --schematic subcircuits in place. Each view prints its worst terminal difference of any
matched pair as dv_schematic_mv and dv_extracted_mv, and dv_max_mv is the worse of the two.

A matched terminal on a net that the other member does not share floats when the net moves more than
[format %.0f [expr {$float_volts * 1e3}]] mV as [format %.0f [expr {$push_amps * 1e9}]] nA is forced into it or out of it in power-down. A closed switch or a tied pin holds
its net to within a few mV, and leakage does not. Floating terminals are listed and counted in
floating_terminals, and any of them sets its view's figure to the supply in mV, since leakage alone can
hold such a node anywhere between the rails."
    exit 2
}

# OPTIONS
proc parse_options {arguments} {
    global env
    set options [dict create command run top lucamux include {} netlist {} schematic {} groups "" header "" dir "" \
        vdd "" corner "" stdcells "" esd "" controls {on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b} \
        select {00 01 10 11} states {vss vdd float} bias_current 2u active_level 0.3 ngspice ngspice active "" \
        cases "" log ""]
    if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
        set arguments [lassign $arguments command]
        if {$command ni {run groups analyse}} {
            usage
        }
        dict set options command $command
    }
    set netlists {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {[llength $arguments] == 0} {
            usage
        }
        set arguments [lassign $arguments value]
        switch -- $flag {
            --include - --schematic { dict lappend options [string range $flag 2 end] $value }
            --netlist { lappend netlists $value }
            --controls - --select - --states {
                dict set options [string range $flag 2 end] [split [string map {, " "} $value]]
            }
            --bias-current { dict set options bias_current $value }
            --active-level { dict set options active_level $value }
            --top - --groups - --header - --dir - --vdd - --corner - --stdcells - --esd - --ngspice - --active - --cases - --log {
                dict set options [string range $flag 2 end] $value
            }
            default { usage }
        }
    }

    # environment defaults
    foreach {key name} {header SIGNOFF_HEADER dir SIGNOFF_DIR vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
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
    foreach key {include netlist schematic} {
        dict set options $key [lmap path [dict get $options $key] {file normalize $path}]
    }

    if {[llength $netlists] == 0} {
        fail "no leaf netlist: give --netlist or set SIGNOFF_NETLIST"
    }
    if {[dict get $options stdcells] eq ""} {
        fail "no standard-cell netlist: give --stdcells or set PDK_ROOT"
    }
    if {[dict get $options esd] eq ""} {
        fail "no ESD library: give --esd or set PDK_ROOT"
    }
    foreach code [dict get $options select] {
        if {$code ni {00 01 10 11}} {
            fail "select code '$code' is not one of 00 01 10 11"
        }
    }
    foreach state [dict get $options states] {
        if {$state ni {vss vdd float}} {
            fail "pin state '$state' is not one of vss vdd float"
        }
    }
    if {[dict get $options command] ne "run" && [llength [dict get $options schematic]] > 0} {
        fail "--schematic applies to run only"
    }
    if {[dict get $options command] ne "groups" && [dict get $options groups] eq ""} {
        fail "no group list: give --groups"
    }
    if {[dict get $options command] eq "analyse"} {
        foreach key {active cases} {
            if {[dict get $options $key] eq ""} {
                fail "analyse needs --$key"
            }
        }
    } elseif {[dict get $options command] eq "run" || [dict get $options active] eq ""} {
        if {[dict get $options header] eq ""} {
            fail "no model header: give --header or set SIGNOFF_HEADER"
        }
        if {[dict get $options dir] eq ""} {
            fail "no work folder: give --dir or set SIGNOFF_DIR"
        }
    }
    return $options
}

# NUMBERS AND EXPRESSIONS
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

proc evaluate {text scope where} {
    set text [string trim $text]
    if {[regexp {^\{(.*)\}$} $text -> inner] || [regexp {^'(.*)'$} $text -> inner]} {
        set text $inner
    }
    set number [spice_number $text]
    if {$number ne ""} {
        return $number
    }
    set result ""
    set position 0
    set pattern {[A-Za-z_][A-Za-z0-9_]*|(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?[A-Za-z]*|\*\*|\S}
    foreach token [regexp -all -inline $pattern $text] {
        if {[string is alpha [string index $token 0]] || [string index $token 0] eq "_"} {
            set name [string tolower $token]
            if {[dict exists $scope $name]} {
                append result "([dict get $scope $name])"
            } elseif {$name in {sqrt exp log abs min max pow sin cos tan}} {
                append result $name
            } else {
                fail "$where: unknown parameter '$token' in '$text'"
            }
        } elseif {[string is digit [string index $token 0]] || [string index $token 0] eq "."} {
            set number [spice_number $token]
            if {$number eq ""} {
                fail "$where: cannot read the number '$token'"
            }
            append result $number
        } else {
            append result $token
        }
    }
    if {[catch {expr $result} value] || ![string is double -strict $value]} {
        fail "$where: cannot evaluate '$text'"
    }
    return $value
}

# NETLIST READING
proc split_words {text} {
    regsub -all {\s*=\s*} $text = text
    set words {}
    set word ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
        } elseif {$char eq "'"} {
            set quoted [expr {!$quoted}]
        }
        if {[string is space $char] && $depth <= 0 && !$quoted} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

proc logical_lines {path} {
    set text [read_text $path netlist]
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [string map {\r ""} $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^\.inc} $line]} {
            regsub {\s\$\s.*$} $line "" line
            regsub {;.*$} $line "" line
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path:$number: continuation line with nothing to continue"
            }
            lset lines end 0 "[lindex $lines end 0] [string range $line 1 end]"
            continue
        }
        lappend lines [list $line $path $number]
    }
    return $lines
}

proc resolve_path {name folder} {
    global env
    set name [string trim $name {"'}]
    regsub -all {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $name {[expand_variable \1]} name
    set name [subst -nobackslashes -novariables $name]
    if {[file pathtype $name] ne "absolute" && [file exists [file join $folder $name]]} {
        return [file normalize [file join $folder $name]]
    }
    return [file normalize $name]
}

proc expand_variable {name} {
    global env
    if {![info exists env($name)]} {
        fail "the environment variable $name, used in an include path, is not set"
    }
    return $env($name)
}

proc load_netlist {path origin} {
    global subckts global_params global_nets loaded
    set path [file normalize $path]
    if {[info exists loaded($path)]} {
        return
    }
    set loaded($path) 1
    set current ""
    foreach entry [logical_lines $path] {
        lassign $entry line file number
        set where "$file:$number"
        if {$origin eq "stdcell" && [string index $line 0] ne "."} {
            continue
        }
        set words [split_words [string tolower $line]]
        set first [lindex $words 0]
        switch -glob -- $first {
            .inc - .include {
                set original [lindex [regexp -inline {^\S+\s+(.*)$} $line] 1]
                load_netlist [resolve_path [string trim $original] [file dirname $file]] $origin
            }
            .subckt {
                if {$current ne ""} {
                    fail "$where: nested .subckt definitions are not supported"
                }
                set name [lindex $words 1]
                set ports {}
                set defaults {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:"} {
                        continue
                    }
                    if {[string first = $word] >= 0} {
                        lappend defaults {*}[split_parameter $word]
                    } else {
                        lappend ports $word
                    }
                }
                # ngspice keeps the first definition of a subcircuit, so a later one is skipped
                if {[dict exists $subckts $name]} {
                    set current "-skip-"
                    continue
                }
                set current $name
                dict set subckts $name [dict create ports $ports defaults $defaults elements {} origin $origin where $where]
            }
            .ends {
                set current ""
            }
            .param {
                foreach word [lrange $words 1 end] {
                    set pair [split_parameter $word]
                    if {$current eq ""} {
                        dict set global_params {*}$pair
                    } elseif {$current ne "-skip-"} {
                        dict set subckts $current defaults [dict merge [dict get $subckts $current defaults] [dict create {*}$pair]]
                    }
                }
            }
            .global {
                lappend global_nets {*}[lrange $words 1 end]
            }
            .end {
                break
            }
            .* {
            }
            default {
                if {$current ne "" && $current ne "-skip-"} {
                    set elements [dict get $subckts $current elements]
                    lappend elements [list $words $where]
                    dict set subckts $current elements $elements
                }
            }
        }
    }
}

proc split_parameter {word} {
    set index [string first = $word]
    return [list [string range $word 0 $index-1] [string range $word $index+1 end]]
}

# FLATTENING
proc flatten {top} {
    global subckts global_params devices logic_cells net_names rails
    if {![dict exists $subckts $top]} {
        fail "the top cell $top is defined in none of the netlists read"
    }
    set ports [dict get $subckts $top ports]
    if {[llength $ports] != 11} {
        fail "the top cell $top has [llength $ports] ports, and the bench connects 11 (in0 in1 in2 in3 out ibias en sel1 sel0 vdd vss)"
    }
    set scope {}
    dict for {name text} $global_params {
        dict set scope $name [evaluate $text $scope "global parameter $name"]
    }
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    set rails [list [lindex $ports 9] [lindex $ports 10]]
    set devices {}
    set logic_cells {}
    expand $top "" $map $scope {} [list $top]
}

proc net_of {name prefix map} {
    global rails global_nets
    if {$name in {0 gnd!}} {
        return [lindex $rails 1]
    }
    if {[dict exists $map $name]} {
        return [dict get $map $name]
    }
    if {$name in $global_nets} {
        return $name
    }
    return $prefix$name
}

# A subcircuit instance's ports, each on the flat net of its node
proc port_nets {where name model ports nodes prefix map} {
    if {[llength $ports] != [llength $nodes]} {
        fail "$where: $name connects [llength $nodes] nodes to $model, which has [llength $ports] ports"
    }
    set nets {}
    foreach port $ports node $nodes {
        dict set nets $port [net_of $node $prefix $map]
    }
    return $nets
}

proc expand {cell prefix map scope overrides stack} {
    global subckts mos_models passive_models devices logic_cells
    set definition [dict get $subckts $cell]
    set local $scope
    dict for {name text} [dict get $definition defaults] {
        dict set local $name [evaluate $text $local "[dict get $definition where] parameter $name"]
    }
    dict for {name value} $overrides {
        dict set local $name $value
    }
    foreach element [dict get $definition elements] {
        lassign $element words where
        set name [lindex $words 0]
        set path $prefix$name
        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lappend parameters {*}[split_parameter $word]
            } elseif {$word ne "params:"} {
                lappend nodes $word
            }
        }
        set letter [string index $name 0]
        switch -- $letter {
            x - m {
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[dict exists $mos_models $model]} {
                    if {[llength $nodes] != 4} {
                        fail "$where: $name has [llength $nodes] nodes, and $model takes d g s b"
                    }
                    set values [dict create w "" l "" m 1 ng 1]
                    foreach {key text} $parameters {
                        if {$key in {w l m ng}} {
                            dict set values $key [evaluate $text $local "$where $name $key"]
                        }
                    }
                    if {[dict get $values w] eq "" || [dict get $values l] eq ""} {
                        fail "$where: $name has no w or no l"
                    }
                    set terminals {}
                    foreach terminal {d g s b} node $nodes {
                        lappend terminals $terminal [net_of $node $prefix $map]
                    }
                    lappend devices [dict create path $path model $model polarity [dict get $mos_models $model] \
                        {*}$terminals w [expr {[dict get $values w] * [dict get $values m]}] l [dict get $values l]]
                } elseif {$letter eq "x" && [dict exists $subckts $model] && [dict get $subckts $model origin] eq "stdcell"} {
                    set pins [port_nets $where $name $model [dict get $subckts $model ports] $nodes $prefix $map]
                    lappend logic_cells [dict create path $path cell $model pins $pins]
                } elseif {$letter eq "x" && [dict exists $subckts $model]} {
                    if {$model in $stack} {
                        fail "$where: $model instantiates itself"
                    }
                    set child [port_nets $where $name $model [dict get $subckts $model ports] $nodes $prefix $map]
                    set given {}
                    foreach {key text} $parameters {
                        dict set given $key [evaluate $text $local "$where $name $key"]
                    }
                    expand $model $path. $child $scope $given [linsert $stack end $model]
                } elseif {$letter eq "x" && $model in $passive_models} {
                    continue
                } else {
                    fail "$where: $name uses '$model', which is neither a kit device nor a subcircuit read"
                }
            }
            r - c - l - d - v {
                continue
            }
            default {
                fail "$where: cannot read the element line '$name ...' (only X, M, R, C, L, D and V are supported)"
            }
        }
    }
}

# NGSPICE NAMES
proc spice_net {net} {
    global top_ports bench_pins
    set index [lsearch -exact $top_ports $net]
    if {$index >= 0} {
        return [lindex $bench_pins $index]
    }
    return xdut.$net
}

# OPERATING POINTS
proc read_raw {path} {
    set text [read_text $path "active operating-point file"]
    if {[string trim $text] eq ""} {
        fail "the active operating-point file $path is empty"
    }
    if {![regexp -line {^No\. Variables:\s*([0-9]+)\s*$} $text -> count]
        || ![regexp -line {^No\. Points:\s*1\s*$} $text]
        || ![regexp {\nVariables:\s*\n(.*)\nValues:\s*\n(.*)$} $text -> names numbers]} {
        fail "the active operating-point file $path is garbled (no single-point ascii raw header)"
    }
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

# POWER-UP TRANSFORMATION
proc find {net} {
    global parent
    while {[info exists parent($net)] && $parent($net) ne $net} {
        set net $parent($net)
    }
    return $net
}

proc union {first second} {
    global parent
    set first [find $first]
    set second [find $second]
    if {$first ne $second} {
        set parent($second) $first
    }
}

proc power_up {voltages controls} {
    global devices logic_cells logic_outputs rails on_margin parent switches
    array unset parent
    set control_nets $controls
    foreach cell $logic_cells {
        dict for {port net} [dict get $cell pins] {
            if {$port in $logic_outputs} {
                lappend control_nets $net
            }
        }
    }

    # switches: closed ones merge their diffusions, open ones go
    # A switch is closed when its gate is on_margin past its lower (NMOS) or higher (PMOS) diffusion in the active
    # point. The margin lies below every kit threshold, so a switch that conducts only weakly still counts as closed.
    set switches {}
    set kept {}
    foreach device $devices {
        set g [dict get $device g]
        set d [dict get $device d]
        set s [dict get $device s]
        if {$g ni $control_nets && $g ni $rails} {
            lappend kept $device
            continue
        }
        set gate [active_voltage $voltages $g]
        set drain [active_voltage $voltages $d]
        set source [active_voltage $voltages $s]
        if {[dict get $device polarity] eq "n"} {
            set drive [expr {$gate - min($drain, $source)}]
        } else {
            set drive [expr {max($drain, $source) - $gate}]
        }
        if {$drive > $on_margin} {
            union $d $s
            lappend switches [list [dict get $device path] closed $drive]
        } else {
            lappend switches [list [dict get $device path] open $drive]
        }
    }
    if {[find [lindex $rails 0]] eq [find [lindex $rails 1]]} {
        fail "the closed switches of the active operating point join vdd and vss"
    }

    # dummies and parallel units
    # A gate tied to one diffusion makes a diode, not a dummy: only a device whose two diffusions share a net goes.
    set units {}
    set order {}
    foreach device $kept {
        set drain [find [dict get $device d]]
        set source [find [dict get $device s]]
        if {$drain eq $source} {
            continue
        }
        set gate [find [dict get $device g]]
        set diffusions [lsort [list $drain $source]]
        set key [list [dict get $device model] [format %.6g [dict get $device l]] $gate $diffusions]
        if {![dict exists $units $key]} {
            lappend order $key
            dict set units $key [dict create model [dict get $device model] polarity [dict get $device polarity] \
                l [dict get $device l] w 0.0 g $gate diffusions $diffusions members {} \
                diode [expr {$gate eq $drain || $gate eq $source}]]
        }
        set unit [dict get $units $key]
        dict set unit w [expr {[dict get $unit w] + [dict get $device w]}]
        dict lappend unit members $device
        dict set units $key $unit
    }
    set result {}
    foreach key $order {
        set unit [dict get $units $key]
        set paths [lsort [lmap device [dict get $unit members] {dict get $device path}]]
        dict set unit name [join $paths +]
        lappend result $unit
    }
    return $result
}

# GROUP RECOGNITION
proc source_nets {unit voltages} {
    global source_tolerance
    set device [lindex [dict get $unit members] 0]
    set drain [active_voltage $voltages [dict get $device d]]
    set source [active_voltage $voltages [dict get $device s]]
    if {abs($drain - $source) < $source_tolerance} {
        return [dict get $unit diffusions]
    }
    set lower [expr {$drain < $source ? [dict get $device d] : [dict get $device s]}]
    set higher [expr {$drain < $source ? [dict get $device s] : [dict get $device d]}]
    return [list [find [expr {[dict get $unit polarity] eq "n" ? $lower : $higher}]]]
}

# A pair shares its source, which the active point tells (lower diffusion of an NMOS, higher of a PMOS), so two
# equal devices stacked in series are no pair.
proc recognise {units voltages} {
    global rails
    set supplies [lmap rail $rails {find $rail}]
    set mirrors {}
    set pairs {}
    foreach unit $units {
        foreach net [dict get $unit diffusions] {
            if {$net in $supplies} {
                dict lappend mirrors [list [dict get $unit model] [format %.6g [dict get $unit l]] [dict get $unit g] $net] $unit
            }
        }
        foreach net [source_nets $unit $voltages] {
            if {$net ni $supplies} {
                dict lappend pairs [list [dict get $unit model] [format %.6g [dict get $unit w]] [format %.6g [dict get $unit l]] $net] $unit
            }
        }
    }
    set groups {}
    dict for {key members} $mirrors {
        set diodes [llength [lsearch -all -exact [lmap unit $members {dict get $unit diode}] 1]]
        if {[llength $members] >= 2 && $diodes > 0} {
            lappend groups [dict create kind mirror units $members gate [lindex $key 2] rail [lindex $key 3]]
        }
    }
    dict for {key members} $pairs {
        set gates [lsort -unique [lmap unit $members {dict get $unit g}]]
        if {[llength $members] >= 2 && [llength $gates] >= 2} {
            lappend groups [dict create kind pair units $members source [lindex $key 3]]
        }
    }
    return $groups
}

# GROUP NAMES
# A group is named by the nets of its role and by the devices merged into each member, never by device names,
# which extraction renumbers. Nets are compared after the power-up transformation, so a listed net may be any
# net that a closed switch joins to the one found.
proc unit_count {unit} {
    return [llength [dict get $unit members]]
}

proc found_key {group} {
    set units [dict get $group units]
    if {[dict get $group kind] eq "pair"} {
        return [list pair [dict get $group source] [lsort [lmap unit $units {format %s:%d [dict get $unit g] [unit_count $unit]}]]]
    }
    return [list mirror [dict get $group gate] [dict get $group rail] [lsort -integer -decreasing [lmap unit $units {unit_count $unit}]]]
}

# The shortest flat name of a node: the fewest levels, then the fewest characters
proc best_name {nets} {
    set ranked [lmap net [lsort -unique $nets] {list [regexp -all {\.} $net] [string length $net] $net}]
    return [lindex [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 $ranked]]] 0 2]
}

proc diffusion_names {unit representative} {
    set names {}
    foreach device [dict get $unit members] {
        foreach terminal {d s} {
            if {[find [dict get $device $terminal]] eq $representative} {
                lappend names [dict get $device $terminal]
            }
        }
    }
    return $names
}

proc group_text {group} {
    set units [dict get $group units]
    if {[dict get $group kind] eq "pair"} {
        set members [lsort -index 0 [lmap unit $units {
            list [best_name [lmap device [dict get $unit members] {dict get $device g}]] [unit_count $unit]
        }]]
        set sources {}
        foreach unit $units {
            lappend sources {*}[diffusion_names $unit [dict get $group source]]
        }
        return "gates [join [lmap member $members {lindex $member 0}]] source [best_name $sources] units [join [lmap member $members {lindex $member 1}]]"
    }
    set gates {}
    set rails {}
    foreach unit $units {
        lappend gates {*}[lmap device [dict get $unit members] {dict get $device g}]
        lappend rails {*}[diffusion_names $unit [dict get $group rail]]
    }
    return "gate [best_name $gates] rail [best_name $rails] units [join [lsort -integer -decreasing [lmap unit $units {unit_count $unit}]]]"
}

proc group_lines {groups} {
    set lines {}
    set counts {}
    foreach entry [lsort -index 0 [lsort -index 1 [lmap group $groups {list [dict get $group kind] [group_text $group]}]]] {
        lassign $entry kind text
        dict incr counts $kind
        lappend lines [format "%-14s %-7s %s" ${kind}_[dict get $counts $kind] $kind $text]
    }
    return $lines
}

# GROUP LIST
proc read_groups {path} {
    set text [read_text $path "group list"]
    set groups {}
    set number 0
    set form "a group line is 'NAME pair gates NET NET... source NET units N N...' or 'NAME mirror gate NET rail NET units N N...'"
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        set line [string trim $line]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        set where "$path:$number"
        lassign $words name kind
        set fields [dict create pair {gates source units} mirror {gate rail units}]
        if {![dict exists $fields $kind]} {
            fail "$where: '$kind' is no group kind in '$line'; $form"
        }
        set keywords [dict get $fields $kind]
        set values {}
        set field ""
        foreach word [lrange $words 2 end] {
            if {$word in $keywords} {
                if {[dict exists $values $word]} {
                    fail "$where: '$word' appears twice in '$line'; $form"
                }
                set field $word
                dict set values $field {}
            } elseif {$field eq ""} {
                fail "$where: '$word' stands before any field in '$line'; $form"
            } else {
                dict lappend values $field $word
            }
        }
        foreach keyword $keywords {
            if {![dict exists $values $keyword] || [llength [dict get $values $keyword]] == 0} {
                fail "$where: '$keyword' is missing or empty in '$line'; $form"
            }
        }
        foreach count [dict get $values units] {
            if {![string is integer -strict $count] || $count < 1} {
                fail "$where: the unit count '$count' is no positive whole number in '$line'"
            }
        }
        if {$kind eq "pair"} {
            if {[llength [dict get $values gates]] < 2 || [llength [dict get $values source]] != 1
                    || [llength [dict get $values units]] != [llength [dict get $values gates]]} {
                fail "$where: a pair has two or more gates, one source and a unit count for each gate, not '$line'"
            }
        } elseif {[llength [dict get $values gate]] != 1 || [llength [dict get $values rail]] != 1
                || [llength [dict get $values units]] < 2} {
            fail "$where: a mirror has one gate, one rail and two or more unit counts, not '$line'"
        }
        if {[dict exists $groups $name]} {
            fail "$where: the group $name is listed twice"
        }
        dict set groups $name [dict merge $values [dict create kind $kind line $line where $where]]
    }
    if {[dict size $groups] == 0} {
        fail "the group list $path holds no group"
    }
    return $groups
}

proc listed_key {entry} {
    global known_nets
    set nets {}
    foreach field {gates source gate rail} {
        if {[dict exists $entry $field]} {
            lappend nets {*}[dict get $entry $field]
        }
    }
    foreach net $nets {
        if {![dict exists $known_nets $net]} {
            fail "[dict get $entry where]: the net $net is in none of the devices read"
        }
    }
    if {[dict get $entry kind] eq "pair"} {
        set members [lmap gate [dict get $entry gates] count [dict get $entry units] {format %s:%d [find $gate] $count}]
        return [list pair [find [dict get $entry source]] [lsort $members]]
    }
    return [list mirror [find [dict get $entry gate]] [find [dict get $entry rail]] [lsort -integer -decreasing [dict get $entry units]]]
}

proc match_groups {found listed path} {
    set keys {}
    dict for {name entry} $listed {
        dict set keys $name [listed_key $entry]
    }
    set named {}
    set extra {}
    set matched {}
    foreach group $found {
        set key [found_key $group]
        set name ""
        dict for {listed_name listed_key} $keys {
            if {$listed_key eq $key && $listed_name ni $matched} {
                set name $listed_name
                break
            }
        }
        if {$name eq ""} {
            lappend extra $group
        } else {
            dict set group name $name
            lappend named $group
            lappend matched $name
        }
    }
    set missing {}
    dict for {name entry} $listed {
        if {$name ni $matched} {
            lappend missing "[dict get $entry line] ([dict get $entry where])"
        }
    }
    if {[llength $missing] > 0 || [llength $extra] > 0} {
        set message "the groups found differ from $path"
        foreach item $missing {
            append message "\n  missing: $item"
        }
        foreach line [group_lines $extra] {
            append message "\n  extra:   $line"
        }
        append message "\n  every group found:"
        foreach line [group_lines $found] {
            append message "\n    $line"
        }
        fail $message
    }
    return [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} $named]
}

# FLOATING CANDIDATES
# A terminal's net is its own unless every member of the group has it, so a common source or a shared gate
# is never pushed. Rails are held by the bench.
proc own_terminals {group} {
    global rails
    set unit_nets {}
    foreach unit [dict get $group units] {
        set nets {}
        foreach device [dict get $unit members] {
            foreach terminal {g d s b} {
                lappend nets [dict get $device $terminal]
            }
        }
        lappend unit_nets [lsort -unique $nets]
    }
    set terminals {}
    foreach unit [dict get $group units] nets $unit_nets {
        foreach net $nets {
            if {$net in $rails} {
                continue
            }
            set shared 1
            foreach other $unit_nets {
                if {$net ni $other} {
                    set shared 0
                }
            }
            if {!$shared} {
                lappend terminals [dict create unit [dict get $unit name] net $net role [terminal_role $unit $net]]
            }
        }
    }
    return $terminals
}

proc terminal_role {unit net} {
    set roles {}
    foreach device [dict get $unit members] {
        foreach terminal {g d s b} name {gate drain source bulk} {
            if {[dict get $device $terminal] eq $net} {
                lappend roles $name
            }
        }
    }
    return [join [lsort -unique $roles] /]
}

# CASES
proc case_list {select states} {
    global tied_pins
    set cases {}
    set index 0
    set combinations {{}}
    foreach pin $tied_pins {
        set next {}
        foreach combination $combinations {
            foreach state $states {
                lappend next [concat $combination [list $pin $state]]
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
proc bench_lines {options mode} {
    global bench_pins tied_pins tie_ohms float_ohms
    set lines [list "vsupply vdd 0 {vdd}" "vground vss 0 0" \
        "xdut [join $bench_pins " "] [dict get $options top]" "cload out vss 2p"]
    set en [expr {$mode eq "active" ? "{vdd}" : 0}]
    foreach pin {en sel1 sel0} level [list $en 0 0] {
        lappend lines "v$pin ${pin}_drive vss dc $level" "xbuffer_$pin $pin ${pin}_drive vdd vss sg13g2_buf_1"
    }
    foreach pin $tied_pins {
        if {$mode eq "active" && $pin eq "ibias"} {
            lappend lines "vtie_$pin tie_$pin vss dc 0" "rtie_$pin tie_$pin $pin $float_ohms" \
                "iactive vdd ibias dc [dict get $options bias_current]"
        } elseif {$mode eq "active"} {
            lappend lines "vtie_$pin tie_$pin vss dc [dict get $options active_level]" "rtie_$pin tie_$pin $pin $tie_ohms"
        } else {
            lappend lines "vtie_$pin tie_$pin vss dc 0" "rtie_$pin tie_$pin $pin $tie_ohms"
        }
    }
    return $lines
}

# The same order as the netlist reading, since both keep the first definition of a subcircuit
proc deck_head {options netlists title} {
    set lines [list "* $title" ".include \"[dict get $options header]\""]
    foreach path [concat $netlists [list [dict get $options stdcells] [dict get $options esd]] [dict get $options include]] {
        lappend lines ".include \"$path\""
    }
    return $lines
}

# Each case is a sweep of vpush. Point 0 is the power-down operating point, point k forces push_amps into the
# k-th candidate net and point count+k pulls it out, each continuing from the point before. The current fades
# out push_reach beyond a rail, so a floating node stops there instead of running away.
proc push_lines {candidates vdd} {
    global push_amps push_reach
    set count [llength $candidates]
    set lines [list "vpush pdcheck_push 0 dc 0"]
    set index 0
    foreach net $candidates {
        incr index
        set node [spice_net $net]
        set into "(abs(v(pdcheck_push) - $index) < 0.5 ? $push_amps : 0) * 0.5 * (1 - tanh((v($node) - [expr {$vdd + $push_reach}]) / 0.05))"
        set out "(abs(v(pdcheck_push) - [expr {$index + $count}]) < 0.5 ? $push_amps : 0) * 0.5 * (1 + tanh((v($node) + $push_reach) / 0.05))"
        lappend lines "bpush$index 0 $node i = $into - $out"
    }
    return $lines
}

proc cases_deck {options netlists cases nets candidates vdd} {
    global float_ohms tie_ohms
    set lines [deck_head $options $netlists "pdcheck power-down cases of [dict get $options top]"]
    # A sweep always tries plain Newton at its first point, which fails on nearly every power-down case and costs
    # about as much as the gmin stepping after it. noopiter keeps the fallback from trying it a second time.
    # A node held only by leakage, once released from a push, can defeat every stepping. A 10 GOhm shunt on
    # each node lets it converge. A node that passes as held (under 2 MOhm) moves by 0.26 mV at most.
    lappend lines {*}[bench_lines $options powerdown] {*}[push_lines $candidates $vdd] \
        ".option noopiter rshunt=1e10" ".control" "set num_threads=1" "set numdgt=10"
    set count [llength $candidates]
    set vectors [lmap net $nets {format v(%s)\[0\] [spice_net $net]}]
    set index 0
    foreach net $candidates {
        incr index
        lappend vectors [format v(%s)\[%d\] [spice_net $net] $index] [format v(%s)\[%d\] [spice_net $net] [expr {$index + $count}]]
    }
    set previous {}
    foreach case $cases {
        set index [dict get $case index]
        set wanted {}
        lassign [split [dict get $case sel] ""] high low
        dict set wanted "vsel1 dc" [expr {$high ? $vdd : 0}]
        dict set wanted "vsel0 dc" [expr {$low ? $vdd : 0}]
        dict for {pin state} [dict get $case pins] {
            dict set wanted "vtie_$pin dc" [expr {$state eq "vdd" ? $vdd : 0}]
            dict set wanted "rtie_$pin" [expr {$state eq "float" ? $float_ohms : $tie_ohms}]
        }
        dict for {target value} $wanted {
            if {![dict exists $previous $target] || [dict get $previous $target] != $value} {
                lappend lines "alter $target = $value"
            }
        }
        set previous $wanted
        lappend lines "destroy all" "echo pdcheck case $index" "dc vpush 0 [expr {2 * $count}] 1" \
            "echo pdcheck case $index [case_text $case] >> pdcases.txt" \
            "let points = length(v(pdcheck_push))" "print points >> pdcases.txt"
        for {set first 0} {$first < [llength $vectors]} {incr first 8} {
            lappend lines "print [join [lrange $vectors $first $first+7] " "] >> pdcases.txt"
        }
        lappend lines "echo pdcheck end $index >> pdcases.txt"
    }
    lappend lines "echo pdcheck done [llength $cases] >> pdcases.txt" ".endc" ".end"
    return $lines
}

proc active_deck {options netlists} {
    set lines [deck_head $options $netlists "pdcheck active operating point of [dict get $options top]"]
    lappend lines {*}[bench_lines $options active] ".control" "set num_threads=1" "op" \
        "set filetype=ascii" "write active.raw" ".endc" ".end"
    return $lines
}

# SCHEMATIC VIEW
proc subckt_names {path} {
    set names {}
    foreach entry [logical_lines $path] {
        set words [split_words [string tolower [lindex $entry 0]]]
        if {[lindex $words 0] eq ".subckt"} {
            lappend names [lindex $words 1]
        }
    }
    return $names
}

# The netlist as given, less every subcircuit that a schematic netlist defines, which is included instead.
# Include and library paths are made absolute, since the copy lives in another folder.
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
    set lines [list "* schematic view: [join [dict keys $replaced]] from the schematic netlists"]
    foreach path [dict get $options schematic] {
        lappend lines ".include \"$path\""
    }
    set dropped {}
    foreach path [dict get $options netlist] {
        set skipping 0
        set number 0
        foreach raw [split [read_text $path netlist] \n] {
            incr number
            set line [string trim [string map {\r ""} $raw]]
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set first [lindex $words 0]
            if {$first eq ".subckt" && [dict exists $replaced [lindex $words 1]]} {
                set skipping 1
                lappend dropped [lindex $words 1]
            } elseif {$skipping} {
                if {$first eq ".ends"} {
                    set skipping 0
                }
            } elseif {$first in {.inc .include .lib} && [regexp {^(\S+)\s+("[^"]*"|'[^']*'|\S+)(.*)$} $line -> keyword target rest]} {
                lappend lines "$keyword \"[resolve_path $target [file dirname $path]]\"$rest"
            } else {
                lappend lines $raw
            }
        }
        if {$skipping} {
            fail "$path: a .subckt has no .ends"
        }
    }
    dict for {name path} $replaced {
        if {$name ni $dropped} {
            fail "the subcircuit $name of $path replaces none of the netlist [join [dict get $options netlist]]"
        }
    }
    set target [file join $folder schematic.spice]
    write_file $target $lines
    return $target
}

# NGSPICE
# Returns the running ngspice, which finish_ngspice waits for
proc start_ngspice {options folder deck log} {
    set program [dict get $options ngspice]
    if {[auto_execok $program] eq ""} {
        fail "ngspice ('$program') is not on this machine"
    }
    # Line buffering keeps the case markers on stdout in step with the convergence notes on stderr.
    set command [list $program -b $deck]
    if {[auto_execok stdbuf] ne ""} {
        set command [list stdbuf -oL {*}$command]
    }
    set here [pwd]
    cd $folder
    set status [catch {open |[list {*}$command >& $log] w} channel]
    cd $here
    if {$status} {
        fail "ngspice could not run: $channel"
    }
    return [dict create channel $channel folder $folder deck $deck log $log]
}

proc finish_ngspice {run} {
    set status [catch {close [dict get $run channel]} message details]
    set deck [file join [dict get $run folder] [dict get $run deck]]
    set log [file join [dict get $run folder] [dict get $run log]]
    if {$status && [lindex [dict get $details -errorcode] 0] ne "CHILDSTATUS"} {
        return "ngspice could not run on $deck: $message"
    }
    if {$status} {
        return "ngspice failed on $deck (exit [lindex [dict get $details -errorcode] 2]); see $log"
    }
    return ""
}

proc run_ngspice {options folder deck log} {
    set problem [finish_ngspice [start_ngspice $options $folder $deck $log]]
    if {$problem ne ""} {
        fail $problem
    }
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
            dict set sections $current [join $section \n]
            set current $index
            set section {}
        } else {
            lappend section $line
        }
    }
    dict set sections $current [join $section \n]
    dict for {index body} $sections {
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

# CASE FILE
# Each case holds point 0 of every net, the pushed points of every candidate net and the point count, which
# shows a sweep that stopped early: ngspice prints zero for a point it does not have.
proc read_cases {path cases nets candidates} {
    set text [read_text $path "power-down operating-point file"]
    if {[string trim $text] eq ""} {
        fail "the power-down operating-point file $path is empty"
    }
    set expected {}
    foreach case $cases {
        dict set expected [dict get $case index] [case_text $case]
    }
    set names [lmap net $nets {spice_net $net}]
    set count [llength $candidates]
    set wanted {}
    foreach name $names {
        dict set wanted $name\[0\] {}
    }
    set index 0
    foreach net $candidates {
        incr index
        dict set wanted [spice_net $net]\[$index\] [list $net into]
        dict set wanted [spice_net $net]\[[expr {$index + $count}]\] [list $net out]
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
        set where "$path:$number"
        if {$done ne ""} {
            fail "$where: the power-down operating-point file is garbled (text after its last line)"
        }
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
        } elseif {[regexp {^pdcheck end ([0-9]+)$} $line -> index]} {
            if {$index ne $current} {
                fail "$where: an end for case $index where case '$current' is open: the file is garbled"
            }
            if {$points eq "" || $points != 2 * $count + 1} {
                fail "case $index ([dict get $expected $index]) has '$points' points in $path, and its sweep has [expr {2 * $count + 1}]: its operating point failed"
            }
            set case [dict create values {} into {} out {}]
            dict for {name meaning} $wanted {
                if {![dict exists $values $name]} {
                    fail "case $index ([dict get $expected $index]) has no voltage for $name in $path: its operating point failed"
                }
                if {$meaning eq ""} {
                    dict set case values [string range $name 0 end-3] [dict get $values $name]
                } else {
                    dict set case {*}[lreverse $meaning] [dict get $values $name]
                }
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
        } elseif {[regexp {^v\(([^)]+)\)(\[[0-9]+\])\s*=\s*(\S+)$} [string tolower $line] -> name point value]} {
            if {$current eq ""} {
                fail "$where: a voltage outside any case: the file is garbled"
            }
            if {![string is double -strict $value] || [regexp {nan|inf} $value]} {
                fail "$where: case $current has the value '$value' for $name$point"
            }
            if {![dict exists $wanted $name$point]} {
                fail "$where: case $current has $name$point, which this run did not ask for"
            }
            dict set values $name$point $value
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

# MEASUREMENT
# Drain and source are an unordered pair, so the diffusions are compared in the pairing that matches best.
proc compare_devices {first second values} {
    foreach device [list $first $second] prefix {a b} {
        foreach terminal {g d s b} {
            set ${prefix}_$terminal [dict get $values [spice_net [dict get $device $terminal]]]
        }
    }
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
        set worst [dict create dv -1.0]
        foreach case $cases {
            set values [dict get $results [dict get $case index] values]
            for {set i 0} {$i < [llength $members]} {incr i} {
                for {set j [expr {$i + 1}]} {$j < [llength $members]} {incr j} {
                    set first [lindex $members $i]
                    set second [lindex $members $j]
                    lassign [compare_devices $first $second $values] first_terminal second_terminal dv
                    if {$dv > [dict get $worst dv]} {
                        set worst [dict create dv $dv case $case \
                            terminal "[dict get $first path] $first_terminal against [dict get $second path] $second_terminal"]
                    }
                }
            }
        }
        dict set report [dict get $group name] $worst
    }
    return $report
}

proc floating_nets {candidates cases results} {
    global float_volts
    set found {}
    foreach case $cases {
        set result [dict get $results [dict get $case index]]
        foreach net $candidates {
            set base [dict get $result values [spice_net $net]]
            foreach direction {into out} {
                set moved [expr {abs([dict get $result $direction $net] - $base)}]
                if {$moved > $float_volts && (![dict exists $found $net] || $moved > [dict get $found $net moved])} {
                    dict set found $net [dict create moved $moved direction $direction case $case]
                }
            }
        }
    }
    return $found
}

proc summarise {plan cases results} {
    set floating [floating_nets [dict get $plan candidates] $cases $results]
    set terminals {}
    foreach terminal [dict get $plan terminals] {
        set net [dict get $terminal net]
        if {[dict exists $floating $net]} {
            lappend terminals [dict merge $terminal [dict get $floating $net]]
        }
    }
    return [dict create report [measure [dict get $plan groups] $cases $results] terminals $terminals]
}

# Prints one view and returns its figure in mV
proc print_view {options label plan cases summary} {
    global push_amps
    set corner [dict get $options corner]
    set groups [dict get $plan groups]
    set title "pdcheck [dict get $options top][expr {$corner eq "" ? "" : " at corner $corner"}][expr {$label eq "" ? "" : ", $label view"}]"
    puts "$title: [llength $cases] power-down cases, [llength $groups] groups, [llength [dict get $plan candidates]] nets pushed"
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

# VIEWS
proc read_design {options netlists} {
    global subckts global_params global_nets loaded top_ports devices logic_cells known_nets
    set subckts {}
    set global_params {}
    set global_nets {}
    array unset loaded
    foreach path $netlists {
        load_netlist $path design
    }
    load_netlist [dict get $options stdcells] stdcell
    load_netlist [dict get $options esd] kit
    foreach path [dict get $options include] {
        load_netlist $path design
    }
    flatten [dict get $options top]
    set top_ports [dict get $subckts [dict get $options top] ports]
    if {[llength $devices] == 0} {
        fail "the top cell [dict get $options top] holds no transistor"
    }
    set known_nets {}
    foreach net $top_ports {
        dict set known_nets $net 1
    }
    foreach device $devices {
        foreach terminal {g d s b} {
            dict set known_nets [dict get $device $terminal] 1
        }
    }
    foreach cell $logic_cells {
        foreach net [dict values [dict get $cell pins]] {
            dict set known_nets $net 1
        }
    }
}

# The netlist read, its active operating point and the groups found after the power-up transformation
proc study_view {options netlists folder} {
    global top_ports
    read_design $options $netlists
    if {[dict get $options active] ne ""} {
        set voltages [read_raw [dict get $options active]]
    } else {
        file mkdir $folder
        file delete [file join $folder active.raw]
        write_file [file join $folder active.sp] [active_deck $options $netlists]
        run_ngspice $options $folder active.sp active.log
        check_active_log [file join $folder active.log]
        set voltages [read_raw [file join $folder active.raw]]
    }
    set vdd [dict get $options vdd]
    set measured [active_voltage $voltages [lindex $top_ports 9]]
    if {$vdd eq ""} {
        set vdd $measured
    } elseif {abs($vdd - $measured) > 1e-3} {
        fail "the supply is $measured V in the active operating point, and $vdd V was given"
    }
    set units [power_up $voltages [dict get $options controls]]
    return [dict create vdd $vdd found [recognise $units $voltages] top_ports $top_ports]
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
    return [dict merge $study [dict create groups $groups nets [lsort -unique $nets] terminals $terminals candidates $candidates]]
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
    set plan [plan_view $options [study_view $options [dict get $options netlist] ""]]
    set cases [case_list [dict get $options select] [dict get $options states]]
    if {[dict get $options log] ne ""} {
        check_cases_log [dict get $options log] $cases
    }
    set results [read_cases [dict get $options cases] $cases [dict get $plan nets] [dict get $plan candidates]]
    set summary [summarise $plan $cases $results]
    set figure [print_view $options "" $plan $cases $summary]
    puts "floating_terminals = [llength [dict get $summary terminals]]"
    puts [format "dv_max_mv = %.6g" $figure]
}

proc command_run {options} {
    global view view_names top_ports
    file mkdir [dict get $options dir]
    spice_environment $options
    set cases [case_list [dict get $options select] [dict get $options states]]

    # netlists, groups and decks, one view after the other
    set plans {}
    foreach name $view_names {
        set view $name
        set folder [file join [dict get $options dir] $name]
        file mkdir $folder
        set netlists [dict get $options netlist]
        if {$name eq "schematic" && [llength [dict get $options schematic]] > 0} {
            set netlists [list [write_schematic_view $options $folder]]
        }
        set plan [plan_view $options [study_view $options $netlists $folder]]
        file delete [file join $folder pdcases.txt]
        write_file [file join $folder cases.sp] [cases_deck $options $netlists $cases [dict get $plan nets] \
            [dict get $plan candidates] [dict get $plan vdd]]
        dict set plans $name [dict merge $plan [dict create folder $folder]]
    }

    # both views at once, one ngspice each, and both waited for before either is judged
    set runs {}
    foreach name $view_names {
        set view $name
        dict set runs $name [start_ngspice $options [dict get $plans $name folder] cases.sp cases.log]
    }
    set failures {}
    foreach name $view_names {
        set view $name
        set problem [finish_ngspice [dict get $runs $name]]
        if {$problem ne ""} {
            lappend failures "$name view: $problem"
        }
    }
    set view ""
    if {[llength $failures] > 0} {
        fail [join $failures "\n  "]
    }

    # figures
    set figures {}
    set floating {}
    foreach name $view_names {
        set view $name
        set plan [dict get $plans $name]
        set top_ports [dict get $plan top_ports]
        set folder [dict get $plan folder]
        check_cases_log [file join $folder cases.log] $cases
        set results [read_cases [file join $folder pdcases.txt] $cases [dict get $plan nets] [dict get $plan candidates]]
        set summary [summarise $plan $cases $results]
        set view ""
        dict set figures $name [print_view $options $name $plan $cases $summary]
        dict set floating $name [llength [dict get $summary terminals]]
    }
    foreach name $view_names {
        puts [format "dv_%s_mv = %.6g" $name [dict get $figures $name]]
    }
    puts "floating_terminals = [tcl::mathfunc::max {*}[dict values $floating]]"
    puts [format "dv_max_mv = %.6g" [tcl::mathfunc::max {*}[dict values $figures]]]
}

proc main {arguments} {
    set options [parse_options $arguments]
    switch -- [dict get $options command] {
        groups {
            if {[dict get $options active] eq ""} {
                file mkdir [dict get $options dir]
                spice_environment $options
            }
            command_groups $options
        }
        analyse { command_analyse $options }
        run { command_run $options }
    }
}

main $argv
