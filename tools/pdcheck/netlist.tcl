# TOP CELL PORTS
# The bench connects the top cell by name, so its ports are needed before ngspice can expand it. The expansion
# keeps no .subckt line and ngspice's error for a wrong node count names no port, so the .subckt line of the top
# cell is read here, from the first netlist that defines it in the order of the deck.
proc read_ports {options netlists} {
    global top_ports ground
    set visited {}
    foreach path [concat $netlists [dict get $options include]] {
        lassign [subckt_ports $path [string tolower [dict get $options top]] visited] found ports
        if {$found} {
            set top_ports $ports
            set ground [expr {"vss" in $ports ? "vss" : "0"}]
            return
        }
    }
    fail "the top cell [dict get $options top] is defined in none of the netlists read"
}

proc subckt_ports {path top visited_name} {
    upvar $visited_name visited
    set path [file normalize $path]
    if {[dict exists $visited $path]} {
        return {0 {}}
    }
    dict set visited $path 1
    set lines {}
    foreach line [split [read_text $path netlist] \n] {
        if {![regexp -nocase {^\s*\.inc} $line]} {
            regsub {\s\$\s.*$|;.*$} $line "" line
        }
        lappend lines $line
    }
    set text [regsub -all -line {^\s*\*.*$} [join $lines \n] ""]
    foreach line [split [regsub -all {\n\s*\+} $text " "] \n] {
        set line [string trim $line]
        set keyword [string tolower [lindex [regexp -inline {^\S+} $line] 0]]
        if {$keyword in {.inc .include}} {
            set result [subckt_ports [resolve_path [regsub {^\S+\s+} $line ""] [file dirname $path]] $top visited]
            if {[lindex $result 0]} {
                return $result
            }
        } elseif {$keyword eq ".subckt"} {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string tolower $line] =]]
            if {[lindex $words 1] eq $top} {
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                return [list 1 $ports]
            }
        }
    }
    return {0 {}}
}

proc resolve_path {name folder} {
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

# EXPANSION
# ngspice lists the expanded deck (listing e) one card a line, in the deck of the active operating point or, for
# stored results, in a deck of its own. Every element is named LETTER.PATH and every kit MOS device is an OSDI
# instance with its sizes evaluated, such as n.xdut.xsw.nsg13_lv_nmos d g s b xdut.xsw:sg13g2_lv_nmos_psp w=...
# l=... nf=... mult=... Each device brings .model cards of its own as well, which ngspice cuts short and which
# are skipped.
proc design_job {options netlists folder} {
    global top_ports
    file mkdir $folder
    file delete [file join $folder expansion.txt]
    set lines [deck_head $options $netlists "pdcheck expansion of [dict get $options top]" [marked_cells $options $folder]]
    lappend lines "xdut [join $top_ports] [dict get $options top]" ".control" "listing e > expansion.txt" "quit" ".endc" ".end"
    write_file [file join $folder expansion.sp] $lines
    return [dict create folder $folder deck expansion.sp log expansion.log]
}

# Nothing in the expansion tells the devices of a standard cell apart, so the decks that list it read a copy of
# the kit's cell library with a marker in every cell: a source of 0 A from node 0 to node 0, which changes no
# solution and which the listing shows under the path of each cell instance.
proc marked_cells {options folder} {
    set text [read_text [dict get $options stdcells] "standard-cell netlist"]
    regsub -all -line -nocase {^(\s*\.ends\M.*)$} $text "ipdcheck_cell 0 0 0\n\\1" text
    set path [file join $folder cells.spice]
    write_file $path [list $text]
    return $path
}

proc expansion_cards {path} {
    set cards {}
    foreach line [split [read_text $path "netlist expansion"] \n] {
        if {[regexp {^\s*[0-9]+ : ([a-z].*)$} $line -> card]} {
            lappend cards [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]]
        }
    }
    return $cards
}

# A card of the expansion, or a line of ngspice's, in the names of the top cell
proc relative_card {text} {
    return [join [lmap word [regexp -all -inline {\S+} $text] {regsub {^(?:[a-z]\.)?xdut\.} $word ""}]]
}

# ngspice's reason for an expansion that failed, in the names of the top cell where it gives them. A log in the
# temporary folder is gone when the checker exits, so it is not named.
proc expansion_failure {job what} {
    global scratch
    set log [file join [dict get $job folder] [dict get $job log]]
    set text [read_text $log "ngspice log"]
    set detail "no expansion was written"
    if {[regexp {Error on line [0-9]+ or its substitute:\s*\n\s*([^\n]+)\n\s*([^\n]*)} $text -> card reason]} {
        set detail "cannot read the element line '[relative_card $card]' ([string trim $reason])"
    } elseif {[regexp {unknown subckt: ([^\n]*)\n\s*in line no\. ([0-9]+) from file "?([^"\n]*)} $text -> card line file]} {
        set detail "'[relative_card $card]' on line $line of $file names an unknown subcircuit or has too few nodes for it"
    } elseif {[regexp {Too (many|few) parameters for subcircuit type "([^"]*)" \(instance: x([^)]*)\)} $text -> which type instance]} {
        set detail "[relative_card $instance] has too $which nodes for the ports of $type"
    } elseif {[regexp -nocase -line {^.*(?:error|undefined parameter).*$} [regsub -all -line {^.*interrupted due to error.*$} $text ""] line]} {
        set detail [string trim $line]
    }
    if {![info exists scratch] || [string first $scratch $log] != 0} {
        append detail "; see $log"
    }
    fail "ngspice failed to expand $what: $detail"
}

# The node of an expansion card as a net of the top cell
proc expansion_net {node} {
    global ground top_ports global_nets
    if {$node eq "0"} {
        return $ground
    }
    if {[string match xdut.* $node]} {
        return [string range $node 5 end]
    }
    if {$node ni $top_ports} {
        dict set global_nets $node 1
    }
    return $node
}

proc mos_device {card path model} {
    global mos_models
    set values {}
    foreach word [lrange $card 6 end] {
        if {[regexp {^(w|l|mult)=(.+)$} $word -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    if {[dict size $values] < 3} {
        fail "the expansion gives no w, l or mult for $path, so its line may be cut short"
    }
    set device [dict create path $path model $model polarity [dict get $mos_models $model]]
    foreach terminal {d g s b} node [lrange $card 1 4] {
        dict set device $terminal [expansion_net $node]
    }
    return [dict merge $device [dict create w [expr {[dict get $values w] * [dict get $values mult]}] l [dict get $values l]]]
}

# Devices of the kit's standard cells go to cell_devices, which only the ratings read, since the power-up
# transformation treats each standard cell as one logic gate. Capacitors, resistors, inductors, diodes and
# voltage sources are skipped, and so are the kit resistors, which expand to OSDI instances of their own.
proc load_design {options job} {
    global devices cell_devices cell_outputs known_nets global_nets top_ports mos_models passive_models
    set path [file join [dict get $job folder] expansion.txt]
    if {![file exists $path]} {
        expansion_failure $job "the top cell [dict get $options top]"
    }
    set global_nets {}
    set found {}
    set cells {}
    foreach card [expansion_cards $path] {
        if {![regexp {^([a-z])\.xdut\.(.+)$} [lindex $card 0] -> letter name]} {
            continue
        }
        set owner [join [lrange [split $name .] 0 end-1] .]
        set inner [lindex [split $name .] end]
        if {$letter eq "n" && [dict exists $mos_models [string range $inner 1 end]]} {
            lappend found [mos_device $card $owner [string range $inner 1 end]]
        } elseif {$letter eq "n"} {
            set model [lindex [split [lsearch -inline -regexp $card {^[^=]*:[^=]*$}] :] end]
            if {$model ni $passive_models} {
                fail "the device $owner has the model '$model', which is neither a kit MOS device nor a kit resistor"
            }
        } elseif {$letter eq "i" && $inner eq "ipdcheck_cell"} {
            dict set cells $owner {}
        } elseif {$letter ni {c r l d v}} {
            fail "cannot read the element line '[relative_card $card]' of the expansion (only kit MOS devices, R, C, L, D and V are read)"
        }
    }

    # standard cells
    set devices {}
    set cell_devices {}
    foreach device $found {
        set cell [join [lrange [split [dict get $device path] .] 0 end-1] .]
        if {[dict exists $cells $cell]} {
            lappend cell_devices $device
            dict lappend cells $cell $device
        } else {
            lappend devices $device
        }
    }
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

    # A pin of a cell is a net outside its instance. A pin that a cell device drives through its drain or source,
    # and that is no device's bulk, is an output.
    set cell_outputs {}
    dict for {cell members} $cells {
        set pins {}
        foreach device $members {
            foreach terminal {d g s b} {
                if {[string first $cell. [dict get $device $terminal]] != 0} {
                    dict lappend pins [dict get $device $terminal] $terminal
                }
            }
        }
        dict for {net terminals} $pins {
            dict set known_nets $net 1
            if {("d" in $terminals || "s" in $terminals) && "b" ni $terminals} {
                lappend cell_outputs $net
            }
        }
    }
}

# NGSPICE NAMES
# A port of the top cell is the node that the deck connects to it, and so is a global net. Ground is node 0.
proc spice_net {net} {
    global top_ports global_nets
    if {$net eq "0" || $net in $top_ports || [dict exists $global_nets $net]} {
        return $net
    }
    return xdut.$net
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

# How far the gate is past the diffusion that turns the device on: the lower one of an NMOS, the higher of a PMOS
proc gate_drive {polarity gate drain source} {
    if {$polarity eq "n"} {
        return [expr {$gate - min($drain, $source)}]
    }
    return [expr {max($drain, $source) - $gate}]
}

proc power_up {voltages controls} {
    global devices cell_outputs rails on_margin switch_volts parent switches switch_devices
    array unset parent
    set control_nets [concat $controls $cell_outputs]

    # switches: closed ones merge their diffusions, open ones and loads go
    # A switch is closed when its gate is on_margin past its lower (NMOS) or higher (PMOS) diffusion in the active
    # point. The margin lies below every kit threshold, so a switch that conducts only weakly still counts as closed.
    # A device driven that far with more than switch_volts across it is a load, such as the long devices of a
    # ratioed detector gated by a supply, and joins nothing.
    set switches {}
    set switch_devices {}
    set kept {}
    foreach device $devices {
        set g [dict get $device g]
        set d [dict get $device d]
        set s [dict get $device s]
        if {$g ni $control_nets && $g ni $rails} {
            lappend kept $device
            continue
        }
        lappend switch_devices $device
        set drain [active_voltage $voltages $d]
        set source [active_voltage $voltages $s]
        set drive [gate_drive [dict get $device polarity] [active_voltage $voltages $g] $drain $source]
        if {$drive > $on_margin && abs($drain - $source) > $switch_volts} {
            lappend switches [list [dict get $device path] load $drive]
        } elseif {$drive > $on_margin} {
            union $d $s
            lappend switches [list [dict get $device path] closed $drive]
        } else {
            lappend switches [list [dict get $device path] open $drive]
        }
    }
    set roots [lmap rail $rails {find $rail}]
    if {[llength [lsort -unique $roots]] < [llength $roots]} {
        fail "the closed switches of the active operating point join two of the supplies [join $rails {, }]"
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
