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
    if {[string first "\{" $text] < 0 && [string first ' $text] < 0} {
        return [regexp -all -inline {\S+} $text]
    }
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
# Devices of the kit's standard cells go to cell_devices, which only the ratings read, since the power-up
# transformation treats each standard cell as one logic gate.
proc flatten {top} {
    global subckts global_params devices cell_devices logic_cells ground
    if {![dict exists $subckts $top]} {
        fail "the top cell $top is defined in none of the netlists read"
    }
    set ports [dict get $subckts $top ports]
    set ground [expr {"vss" in $ports ? "vss" : "0"}]
    set scope {}
    dict for {name text} $global_params {
        dict set scope $name [evaluate $text $scope "global parameter $name"]
    }
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    set devices {}
    set cell_devices {}
    set logic_cells {}
    expand $top "" $map $scope {} [list $top] devices
}

proc net_of {name prefix map} {
    global ground global_nets
    if {$name in {0 gnd!}} {
        return $ground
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

proc expand {cell prefix map scope overrides stack sink} {
    global subckts mos_models passive_models logic_cells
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
                    lappend ::$sink [dict create path $path model $model polarity [dict get $mos_models $model] \
                        {*}$terminals w [expr {[dict get $values w] * [dict get $values m]}] l [dict get $values l]]
                } elseif {$letter eq "x" && [dict exists $subckts $model] && [dict get $subckts $model origin] eq "stdcell"} {
                    set pins [port_nets $where $name $model [dict get $subckts $model ports] $nodes $prefix $map]
                    lappend logic_cells [dict create path $path cell $model pins $pins]
                    expand $model $path. $pins $scope {} [linsert $stack end $model] cell_devices
                } elseif {$letter eq "x" && [dict exists $subckts $model]} {
                    if {$model in $stack} {
                        fail "$where: $model instantiates itself"
                    }
                    set child [port_nets $where $name $model [dict get $subckts $model ports] $nodes $prefix $map]
                    set given {}
                    foreach {key text} $parameters {
                        dict set given $key [evaluate $text $local "$where $name $key"]
                    }
                    expand $model $path. $child $scope $given [linsert $stack end $model] $sink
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
# A port of the top cell is the node that the deck connects to it, and ground is node 0.
proc spice_net {net} {
    global port_nodes
    if {[dict exists $port_nodes $net]} {
        return [dict get $port_nodes $net]
    }
    if {$net eq "0"} {
        return 0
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
    global devices logic_cells logic_outputs rails on_margin switch_volts parent switches switch_devices
    array unset parent
    set control_nets $controls
    foreach cell $logic_cells {
        dict for {port net} [dict get $cell pins] {
            if {$port in $logic_outputs} {
                lappend control_nets $net
            }
        }
    }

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
