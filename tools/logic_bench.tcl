#!/usr/bin/env tclsh
package require Tcl 8.6

set sources {rtl/ctrl.sv model/lucamux_model.sv tb/logic_tb.sv}
set top logic_tb
set figures {failures unknown_outputs}

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# OPTIONS
# --netlist puts a gate-level ctrl, such as the routed one, with the kit's cell models in place of the RTL.
if {[llength $argv] == 2 && [lindex $argv 0] eq "--netlist"} {
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's cell models cannot be found"
    }
    set cell_models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
    set sources [lreplace $sources 0 0 $cell_models [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh tools/logic_bench.tcl \[--netlist ROUTED.v\]"
    exit 2
}

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join build logic]
}
file mkdir $work

# TOOLS AND SOURCES
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach source $sources {
    if {![file isfile $source]} {
        fail "no source $source"
    }
}

# COMPILE
set image [file join $work $top.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} message]} {
    puts stderr $message
    fail "iverilog failed"
}

# SIMULATE
# -n turns a $stop into the end of the run, so a stopped bench never waits for input.
set status [catch {exec vvp -n $image 2>@1} log]
set channel [open [file join $work logic.log] w]
puts $channel $log
close $channel
puts $log
if {$status} {
    fail "vvp failed"
}

# FIGURES
# Each figure must appear exactly once, as a whole number, or the bench did not reach its end.
foreach name $figures {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $values] != 2} {
        fail "[expr {[llength $values] / 2}] lines of $name, one expected"
    }
    set value [lindex $values 1]
    if {![string is entier -strict $value] || $value < 0} {
        fail "$name is $value, no count"
    }
}
if {[regexp -line {^(ERROR|FATAL|Error|Fatal)\M.*$} $log line]} {
    fail "the simulator reported: $line"
}
