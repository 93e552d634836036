#!/usr/bin/env tclsh
package require Tcl 8.6

# SETTINGS
set subckt_name ctrl
set subckt_pins {en sel2 sel1 sel0 on0 on1 on2 on3 on4 on_b0 on_b1 on_b2 on_b3 on_b4 pd pd_b vdd vss}
set input_ports {en sel2 sel1 sel0}
set supply_pins {VDD vdd VSS vss}

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh tools/ctrl_spice.tcl NETLIST.v OUTPUT.spice \[--stdcells FILE\]
  NETLIST.v is the routed netlist of flow/run.sh (build/flow/results/ihp-sg13g2/ctrl/base/6_final.v).
  --stdcells defaults to the kit's standard-cell SPICE under PDK_ROOT."
    exit 2
}

proc read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "the $what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT CELLS
# Pin order of every kit cell, from the .subckt lines of the standard-cell SPICE
proc kit_cells {path} {
    set cells [dict create]
    set text [string map {"\n+" " "} [read_text $path "standard-cell SPICE"]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set cells $name [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $cells] == 0} {
        fail "no subcircuit in $path"
    }
    return $cells
}

# VERILOG TOKENS
# The structural subset that OpenROAD's write_verilog emits, and nothing else
proc verilog_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set rest [string range $text $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
            continue
        }
        if {[regexp {^\\(\S+)} $rest whole name]} {
            lappend tokens [list name $name]
            incr position [string length $whole]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} $rest name]} {
            lappend tokens [list name $name]
            incr position [string length $name]
        } elseif {[regexp {^[0-9]+('[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)?} $rest number]} {
            lappend tokens [list number $number]
            incr position [string length $number]
        } elseif {[string first [string index $rest 0] "().,;:\[\]\{\}="] >= 0} {
            lappend tokens [list symbol [string index $rest 0]]
            incr position
        } else {
            fail "netlist: unexpected text near '[string range $rest 0 30]'"
        }
    }
    return $tokens
}

# A net reference: a name, or a name and one bit
proc net_reference {tokens indexVar} {
    upvar $indexVar index
    lassign [lindex $tokens $index] kind value
    if {$kind ne "name"} {
        fail "netlist: expected a net, found '$value'"
    }
    incr index
    if {[lindex $tokens $index 1] eq "\["} {
        lassign [lrange $tokens [expr {$index + 1}] [expr {$index + 2}]] bit close
        if {[lindex $bit 0] ne "number" || [lindex $close 1] ne "\]"} {
            fail "netlist: only single bits of $value can be connected"
        }
        append value "\[[lindex $bit 1]\]"
        incr index 3
    }
    return $value
}

# MODULE
proc parse_module {tokens} {
    set module [dict create name "" ports {} directions {} instances {} aliases {}]
    set index 0
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] kind value
        if {$kind ne "name"} {
            fail "netlist: unexpected '$value'"
        }
        switch -- $value {
            module {
                if {[dict get $module name] ne ""} {
                    fail "netlist: more than one module"
                }
                dict set module name [lindex $tokens [incr index] 1]
                incr index
                if {[lindex $tokens $index 1] eq "("} {
                    incr index
                    while {[lindex $tokens $index 1] ne ")"} {
                        lassign [lindex $tokens $index] kind port
                        if {$kind ne "name"} {
                            fail "netlist: bad port list of [dict get $module name]"
                        }
                        dict lappend module ports $port
                        incr index
                        if {[lindex $tokens $index 1] eq ","} {
                            incr index
                        }
                    }
                    incr index
                }
                if {[lindex $tokens $index 1] ne ";"} {
                    fail "netlist: bad module header"
                }
                incr index
            }
            input - output - inout - wire {
                set direction $value
                incr index
                if {[lindex $tokens $index 1] eq "\["} {
                    fail "netlist: bus declarations are not supported"
                }
                while {[lindex $tokens $index 1] ne ";"} {
                    lassign [lindex $tokens $index] kind name
                    if {$kind ne "name"} {
                        fail "netlist: bad $direction declaration"
                    }
                    if {$direction ne "wire"} {
                        dict set module directions $name $direction
                    }
                    incr index
                    if {[lindex $tokens $index 1] eq ","} {
                        incr index
                    }
                }
                incr index
            }
            endmodule {
                incr index
            }
            assign {
                incr index
                set target [net_reference $tokens index]
                if {[lindex $tokens $index 1] ne "="} {
                    fail "netlist: bad assign to $target"
                }
                incr index
                if {[lindex $tokens $index 0] ne "name"} {
                    fail "netlist: $target is assigned a constant or an expression; the flow ties with cells"
                }
                set source [net_reference $tokens index]
                if {[lindex $tokens $index 1] ne ";"} {
                    fail "netlist: $target is assigned an expression"
                }
                incr index
                dict lappend module aliases [list $target $source]
            }
            default {
                set master $value
                lassign [lindex $tokens [incr index]] kind instance
                if {$kind ne "name" || [lindex $tokens [incr index] 1] ne "("} {
                    fail "netlist: bad instance of $master"
                }
                incr index
                set connections [dict create]
                while {[lindex $tokens $index 1] ne ")"} {
                    if {[lindex $tokens $index 1] ne "."} {
                        fail "netlist: instance $instance connects by order, not by name"
                    }
                    set pin [lindex $tokens [incr index] 1]
                    if {[lindex $tokens [incr index] 1] ne "("} {
                        fail "netlist: bad connection $instance/$pin"
                    }
                    incr index
                    if {[lindex $tokens $index 1] eq ")"} {
                        set net ""
                    } else {
                        lassign [lindex $tokens $index] kind
                        if {$kind eq "number"} {
                            fail "netlist: $instance/$pin is tied to a constant; the flow ties with cells"
                        }
                        set net [net_reference $tokens index]
                    }
                    if {[lindex $tokens $index 1] ne ")"} {
                        fail "netlist: bad connection $instance/$pin"
                    }
                    dict set connections $pin $net
                    incr index
                    if {[lindex $tokens $index 1] eq ","} {
                        incr index
                    }
                }
                if {[lindex $tokens [incr index] 1] ne ";"} {
                    fail "netlist: instance $instance is not closed"
                }
                incr index
                dict lappend module instances [list $instance $master $connections]
            }
        }
    }
    if {[dict get $module name] eq ""} {
        fail "netlist: no module"
    }
    return $module
}

# SPICE NAMES
# ngspice folds case, and some characters of escaped Verilog names end a SPICE token.
proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name "_" name
    return $name
}

# OPTIONS
set arguments $argv
set stdcells ""
if {[set position [lsearch -exact $arguments --stdcells]] >= 0} {
    set stdcells [lindex $arguments [expr {$position + 1}]]
    if {$stdcells eq ""} {
        usage
    }
    set arguments [lreplace $arguments $position [expr {$position + 1}]]
}
if {[llength $arguments] != 2} {
    usage
}
lassign $arguments netlist_path output_path
if {$stdcells eq ""} {
    if {![info exists env(PDK_ROOT)]} {
        fail "no standard-cell SPICE: give --stdcells or set PDK_ROOT"
    }
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

set cells [kit_cells $stdcells]
set module [parse_module [verilog_tokens [read_text $netlist_path "routed netlist"]]]

# PORTS
if {[dict get $module name] ne $subckt_name} {
    fail "netlist: the module is [dict get $module name], not $subckt_name"
}
set signal_pins [lrange $subckt_pins 0 end-2]
if {[lsort [dict get $module ports]] ne [lsort $signal_pins]} {
    fail "netlist: ports [lsort [dict get $module ports]] differ from [lsort $signal_pins]"
}
foreach port $signal_pins {
    set expected [expr {$port in $input_ports ? "input" : "output"}]
    if {![dict exists $module directions $port] || [dict get $module directions $port] ne $expected} {
        fail "netlist: $port must be an $expected"
    }
}

# ALIASES
# An assign joins two nets into one, which takes the name of the port among them.
set alias [dict create]
proc net_of {net} {
    global alias
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}
foreach pair [dict get $module aliases] {
    lassign [lmap net $pair {net_of $net}] target source
    if {$target eq $source} {
        continue
    }
    if {$target in $signal_pins && $source in $signal_pins} {
        fail "netlist: ports $target and $source are one net, which a SPICE subcircuit cannot hold"
    }
    if {$source in $signal_pins} {
        dict set alias $target $source
    } else {
        dict set alias $source $target
    }
}

# INSTANCES
set lines {}
set dropped [dict create]
set instance_names [dict create]
set net_names [dict create]
set connected [dict create]
foreach port $subckt_pins {
    dict set net_names [string tolower $port] $port
}
foreach entry [dict get $module instances] {
    lassign $entry instance master connections
    if {![dict exists $cells $master]} {
        fail "netlist: $instance is a $master, which the kit SPICE does not hold"
    }
    set pins [dict get $cells $master]

    # Fill, decap and tap cells have supply pins alone, and carry no logic.
    set logic_pins {}
    foreach pin $pins {
        if {![dict exists $supply_pins $pin]} {
            lappend logic_pins $pin
        }
    }
    if {[llength $logic_pins] == 0} {
        dict incr dropped $master
        continue
    }

    set name x[spice_name $instance]
    if {[dict exists $instance_names [string tolower $name]]} {
        fail "netlist: instance $instance clashes with [dict get $instance_names [string tolower $name]] in SPICE"
    }
    dict set instance_names [string tolower $name] $instance

    foreach pin [dict keys $connections] {
        if {$pin ni $logic_pins} {
            fail "netlist: $instance connects $pin, which $master does not have"
        }
    }
    set nodes {}
    foreach pin $pins {
        if {[dict exists $supply_pins $pin]} {
            lappend nodes [dict get $supply_pins $pin]
            continue
        }
        set net [expr {[dict exists $connections $pin] ? [dict get $connections $pin] : ""}]
        if {$net eq ""} {
            fail "netlist: $instance/$pin is not connected"
        }
        set net [net_of $net]
        set node [spice_name $net]
        set key [string tolower $node]
        if {[dict exists $net_names $key] && [dict get $net_names $key] ne $net} {
            fail "netlist: net $net clashes with [dict get $net_names $key] in SPICE"
        }
        dict set net_names $key $net
        dict set connected $net 1
        lappend nodes $node
    }
    lappend lines "$name [join $nodes] $master"
}
if {[llength $lines] == 0} {
    fail "netlist: no logic cell"
}
foreach port $signal_pins {
    if {![dict exists $connected $port]} {
        fail "netlist: port $port reaches no cell"
    }
}

# OUTPUT
set channel [open $output_path w]
puts $channel "* Generated by tools/ctrl_spice.tcl from the routed netlist of flow/run.sh. Do not edit."
puts $channel ".subckt $subckt_name [join $subckt_pins]"
puts $channel [join $lines \n]
puts $channel ".ends $subckt_name"
close $channel

set summary "[llength $lines] logic cells written to $output_path"
if {[dict size $dropped] > 0} {
    append summary ", dropped:"
    dict for {master count} $dropped {
        append summary " $count $master"
    }
}
puts $summary
