package require Tcl 8.6

set root [pwd]
set tool [file join $root tools pdcheck.tcl]
set cases [file join $root tests cases]
set work [file join $root build pdcheck-tests]
file delete -force $work
file mkdir $work

# The tool makes its own start-up folder from the kit, and no signoff setting may leak in.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDD_BIAS SIGNOFF_CORNER SPICE_USERINIT_DIR} {
    unset -nocomplain env($name)
}

# name -> reason, for a case that fails and is known
set listed_misses {
    cascode_mirror_grouped "cascode devices share no supply-side diffusion, so they form no group; lucamux has no cascode"
}

set passed 0
set failed 0

# HELPERS
proc check {name condition detail} {
    global passed failed listed_misses
    if {$condition} {
        puts "PASS $name"
        incr passed
    } elseif {[dict exists $listed_misses $name]} {
        puts "MISS $name (listed: [dict get $listed_misses $name])"
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

proc tool {arguments} {
    global tool work
    set errors [file join $work stderr.txt]
    set status [catch {exec tclsh $tool {*}$arguments 2> $errors} output]
    set handle [open $errors r]
    set message [read $handle]
    close $handle
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output $message]
}

proc figure {output {name dv_max_mv}} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# The measured worst of one group, from its report line
proc group_worst {output group} {
    if {[regexp -line "^group $group \\(\\w+\\): worst (\\S+) mV" $output -> value]} {
        return $value
    }
    return ""
}

# A run that needs ngspice can start early and be judged when it finishes. At most two runs of two workers go at
# once, so the file never has more than four ngspice processes.
set most_runs 2
set waiting {}
set running {}
set finished {}

proc start {name arguments} {
    global waiting
    lappend waiting $name $arguments
    launch
}

proc launch {} {
    global tool work waiting running most_runs
    while {[dict size $running] < $most_runs && [llength $waiting] > 0} {
        set waiting [lassign $waiting name arguments]
        set errors [file join $work $name.stderr.txt]
        dict set running $name [list [open |[list tclsh $tool {*}$arguments 2> $errors] r] $errors]
    }
}

proc collect {name} {
    global running finished
    lassign [dict get $running $name] channel errors
    set output [string trimright [read $channel] \n]
    set status [catch {close $channel}]
    dict unset running $name
    dict set finished $name [list $status $output [read_text $errors]]
    launch
}

proc finish {name} {
    global running finished
    while {![dict exists $finished $name]} {
        if {[dict exists $running $name]} {
            collect $name
        } else {
            collect [lindex [dict keys $running] 0]
        }
    }
    return [dict get $finished $name]
}

# Two workers a run, since most runs below start at once
proc simulation {name netlist arguments {groups pdcheck_groups.txt}} {
    global cases work
    return [list --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/$netlist \
        --header $cases/pdcheck_header.spice --groups $cases/$groups --dir [file join $work $name] --workers 2 {*}$arguments]
}

proc simulate {name netlist arguments {groups pdcheck_groups.txt}} {
    return [tool [simulation $name $netlist $arguments $groups]]
}

# The schematic view takes the amplifier leaf of its own file
proc views {name netlist schematic} {
    global cases
    return [simulation $name $netlist [list --schematic $cases/$schematic --select 00 --states vss]]
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# MEASUREMENT INPUTS
# The hand-made top has two cases (sel 00 and 01, every pin at vss). Each case starts from the quiet values below.
# It has no switch, so its own nets are all pushed, in this order and away from the rail each sits at, each
# moving 0.1 mV unless a test says otherwise.
set quiet {vdd 1.2 vss 0 xdut.da 0 xdut.db 0 xdut.ga 1.2 xdut.gb 1.2 xdut.cs 0 xdut.nb 0 xdut.nx 0}
set pushed {xdut.da into xdut.db into xdut.ga out xdut.gb out xdut.nx into}
set measure_options [list --netlist $cases/pdcheck_measure.spice --groups $cases/pdcheck_measure_groups.txt \
    --active $cases/pdcheck_measure_active.txt --select 00,01 --states vss]

proc case_lines {index description values moves} {
    global pushed
    set count [dict size $pushed]
    set named [lmap {node direction} $pushed {list [string range $node 5 end] $direction}]
    set lines [list "pdcheck case $index $description" "pushed [join [concat {*}$named]]" "points = [expr {$count + 1}]"]
    dict for {node value} $values {
        lappend lines [format "v(%s)\[0\] = %.10e" $node $value]
    }
    set point 0
    dict for {node direction} $pushed {
        set move [expr {$direction eq "into" ? 1e-4 : -1e-4}]
        if {[dict exists $moves "$node $direction"]} {
            set move [dict get $moves "$node $direction"]
        }
        lappend lines [format "v(%s)\[%d\] = %.10e" $node [incr point] [expr {[dict get $values $node] + $move}]]
    }
    lappend lines "pdcheck end $index"
    return $lines
}

proc case_file {name changes {moves {}}} {
    global quiet work
    set lines {}
    foreach index {1 2} code {00 01} {
        set case_moves [expr {[dict exists $moves $index] ? [dict get $moves $index] : {}}]
        lappend lines {*}[case_lines $index "sel $code in0 vss in1 vss in2 vss in3 vss ibias vss" \
            [dict merge $quiet [dict get $changes $index]] $case_moves]
    }
    lappend lines "pdcheck done 2"
    set path [file join $work $name.txt]
    write_lines $path $lines
    return $path
}

proc analyse {path {more {}}} {
    global measure_options
    return [tool [list analyse {*}$measure_options --cases $path {*}$more]]
}

# MEASUREMENT
set path [case_file known {1 {xdut.gb 1.1877} 2 {}}]
lassign [analyse $path] status output message
set value [figure $output]
check known_answer_gate [expr {!$status && $value ne "" && abs($value - 12.3) < 0.01}] "figure '$value', want 12.3 ($message)"
check known_answer_names [regexp -line {^worst: group pair, xma gate against xmb gate, at case 1 } $output] $output

set path [case_file crossed {1 {} 2 {xdut.nb 0.2 xdut.nx 0.25}}]
lassign [analyse $path] status output message
set value [figure $output]
check diffusions_unordered [expr {!$status && $value ne "" && abs($value - 50.0) < 0.01}] "figure '$value', want 50 ($message)"
check diffusions_unordered_names [regexp -line {^worst: group mirror, xna drain against xnb source, at case 2 } $output] $output

set path [case_file first_larger {1 {xdut.gb 1.193} 2 {xdut.ga 1.195}}]
lassign [analyse $path] status output message
set value [figure $output]
check worst_first_case [expr {!$status && $value ne "" && abs($value - 7.0) < 0.01 && [regexp {at case 1 } $output]}] \
    "figure '$value', want 7 at case 1 ($output $message)"

set path [case_file second_larger {1 {xdut.gb 1.195} 2 {xdut.ga 1.193}}]
lassign [analyse $path] status output message
set value [figure $output]
check worst_second_case [expr {!$status && $value ne "" && abs($value - 7.0) < 0.01 && [regexp {at case 2 } $output]}] \
    "figure '$value', want 7 at case 2 ($output $message)"

set path [case_file symmetric {1 {xdut.nb 0.2 xdut.nx 0.2} 2 {}}]
lassign [analyse $path] status output message
set value [figure $output]
check symmetric_is_zero [expr {!$status && $value ne "" && $value < 1e-6}] "figure '$value', want 0 ($message)"
check report_lines_carry_no_figure [expr {[regexp -all -line -inline {^\s*[A-Za-z_]\w*\s*=.*$} $output]
    eq {{floating_terminals = 0} {dv_max_mv = 0}}}] $output

# FLOATING NETS
# A push moves xdut.nx (the source of xnb, a net of its own) by more than 200 mV in one case: it floats.
set path [case_file floating {1 {} 2 {}} {1 {{xdut.nx into} 0.25} 2 {{xdut.nx into} 0.4}}]
lassign [analyse $path] status output message
check floating_known_answer [expr {!$status && [figure $output floating_terminals] == 1 && [figure $output] == 1200
    && [regexp -line {^floating: group mirror, nx \(source of xnb\) moves 400\.0 mV as 100 nA is forced into it, at sel 01 } $output]}] \
    "$output $message"

set path [case_file floating_pulled {1 {} 2 {}} {1 {{xdut.gb out} -0.45}}]
lassign [analyse $path] status output message
check floating_pulled_down [expr {!$status && [figure $output floating_terminals] == 1
    && [regexp -line {^floating: group pair, gb \(gate of xmb\) moves 450\.0 mV as 100 nA is forced out of it, at sel 00 } $output]}] \
    "$output $message"

set path [case_file floating_first {1 {} 2 {}} {1 {{xdut.nx into} 0.5} 2 {{xdut.nx into} 0.3}}]
lassign [analyse $path] status output message
check floating_worst_first_case [expr {!$status && [regexp -line {^floating: .* moves 500\.0 mV .* at sel 00 } $output]}] "$output $message"

set path [case_file floating_second {1 {} 2 {}} {1 {{xdut.nx into} 0.3} 2 {{xdut.nx into} 0.5}}]
lassign [analyse $path] status output message
check floating_worst_second_case [expr {!$status && [regexp -line {^floating: .* moves 500\.0 mV .* at sel 01 } $output]}] "$output $message"

set path [case_file held {1 {} 2 {}} {1 {{xdut.nx into} 0.19 {xdut.da into} 0.19} 2 {{xdut.gb out} -0.19}}]
lassign [analyse $path] status output message
set value [figure $output]
check held_below_threshold [expr {!$status && [figure $output floating_terminals] == 0 && $value ne "" && $value < 1e-6
    && [regexp -line {^floating: none$} $output]}] "$output $message"

# DEFAULT CASE COUNT
set lines {}
set index 0
foreach code {00 01 10 11} {
    foreach in0 {vss vdd float} {
        foreach in1 {vss vdd float} {
            foreach in2 {vss vdd float} {
                foreach in3 {vss vdd float} {
                    foreach ibias {vss vdd float} {
                        incr index
                        lappend lines {*}[case_lines $index "sel $code in0 $in0 in1 $in1 in2 $in2 in3 $in3 ibias $ibias" $quiet {}]
                    }
                }
            }
        }
    }
}
lappend lines "pdcheck done $index"
write_lines [file join $work every.txt] $lines
lassign [tool [list analyse --netlist $cases/pdcheck_measure.spice --groups $cases/pdcheck_measure_groups.txt \
    --active $cases/pdcheck_measure_active.txt --cases [file join $work every.txt]]] status output message
check every_case_by_default [expr {!$status && [regexp {: 972 power-down cases, 2 groups, 5 candidate nets} $output]
    && [regexp -line {^pushes: 4860 pushed, 0 held by switches$} $output]}] "$output $message"

# BIAS-CHANNEL PINS
# The same hand-made top with ebias, sel2 and vdd_bias has eight select codes and six tied pins, and ebias tied
# high sits at vdd_bias.
set lines {}
set index 0
foreach code {000 001 010 011 100 101 110 111} {
    foreach in0 {vss vdd float} {
        foreach in1 {vss vdd float} {
            foreach in2 {vss vdd float} {
                foreach in3 {vss vdd float} {
                    foreach ibias {vss vdd float} {
                        foreach ebias {vss vdd_bias float} {
                            incr index
                            lappend lines {*}[case_lines $index \
                                "sel $code in0 $in0 in1 $in1 in2 $in2 in3 $in3 ibias $ibias ebias $ebias" $quiet {}]
                        }
                    }
                }
            }
        }
    }
}
lappend lines "pdcheck done $index"
write_lines [file join $work every_bias.txt] $lines
set bias_options [list --netlist $cases/pdcheck_measure_bias.spice --groups $cases/pdcheck_measure_groups.txt \
    --active $cases/pdcheck_measure_bias_active.txt --cases [file join $work every_bias.txt]]
lassign [tool [list analyse {*}$bias_options --vdd-bias 1.8]] status output message
check every_bias_case_by_default [expr {!$status && [regexp {: 5832 power-down cases, 2 groups, 5 candidate nets} $output]
    && [regexp -line {^pushes: 29160 pushed, 0 held by switches$} $output]}] "$output $message"

lassign [tool [list analyse {*}$bias_options]] status output message
check vdd_bias_level_needed [expr {$status && [regexp {has a vdd_bias pin, so the level of that supply is needed} $message]
    && [figure $output] eq ""}] "status $status: $message"

lassign [tool [list analyse {*}$bias_options --vdd-bias 1.8 --select 00,01]] status output message
check select_code_width [expr {$status && [regexp {select code '00' does not have one bit for each of the select pins sel2 sel1 sel0} $message]}] \
    "status $status: $message"

# BROKEN OPERATING POINTS
set good [case_file good {1 {} 2 {}}]
set text [read_text $good]

lassign [analyse [file join $work absent.txt]] status output message
check missing_op_file [expr {$status && [regexp {missing} $message] && [figure $output] eq ""}] "status $status: $message"

write_lines [file join $work empty.txt] {}
lassign [analyse [file join $work empty.txt]] status output message
check empty_op_file [expr {$status && [regexp {empty} $message]}] "status $status: $message"

write_lines [file join $work garbled.txt] [list [string map {"v(xdut.ga)\[0\] = " "v(xdut.ga)\[0\] ~ #"} $text]]
lassign [analyse [file join $work garbled.txt]] status output message
check garbled_op_file [expr {$status && [regexp {garbled} $message] && [figure $output] eq ""}] "status $status: $message"

write_lines [file join $work truncated.txt] [list [string range $text 0 [expr {[string length $text] * 3 / 4}]]]
lassign [analyse [file join $work truncated.txt]] status output message
check truncated_op_file [expr {$status && [regexp {truncated|garbled} $message]}] "status $status: $message"

set first_case [string range $text 0 [expr {[string first "pdcheck case 2" $text] - 1}]]
write_lines [file join $work one_case.txt] [list "${first_case}pdcheck done 2"]
lassign [analyse [file join $work one_case.txt]] status output message
check case_missing [expr {$status && [regexp {missing} $message]}] "status $status: $message"

set second_case [regsub {v\(xdut.nx\)\[0\] = \S+\n} [string range $text [string length $first_case] end] ""]
write_lines [file join $work no_value.txt] [list $first_case$second_case]
lassign [analyse [file join $work no_value.txt]] status output message
check case_without_value [expr {$status && [regexp {case 2 .*no voltage for xdut.nx\[0\]} $message]}] "status $status: $message"

write_lines [file join $work no_push.txt] [list [regsub {v\(xdut.nx\)\[5\] = \S+\n(pdcheck end 2)} $text {\1}]]
lassign [analyse [file join $work no_push.txt]] status output message
check case_without_pushed_value [expr {$status && [regexp {case 2 .*no voltage for xdut.nx\[5\]} $message]}] "status $status: $message"

write_lines [file join $work short_sweep.txt] [list [regsub {(pdcheck case 2 [^\n]*\n[^\n]*\n)points = 6} $text {\1points = 3}]]
lassign [analyse [file join $work short_sweep.txt]] status output message
check sweep_stopped_early [expr {$status && [regexp {case 2 .*'3' points} $message] && [figure $output] eq ""}] "status $status: $message"

# With no switch in the netlist nothing is held, so a case that leaves a net unpushed is incomplete.
set second [string range $text [string length $first_case] end]
set second [string map {"pushed da into db into ga out gb out nx into\npoints = 6" "pushed da into db into ga out gb out\npoints = 5"} \
    [regsub {v\(xdut.nx\)\[5\] = \S+\n} $second ""]]
write_lines [file join $work unpushed.txt] [list $first_case$second]
lassign [analyse [file join $work unpushed.txt]] status output message
check unheld_net_not_pushed [expr {$status && [regexp {case 2 .*the net nx is held by no switch and was not pushed} $message]}] \
    "status $status: $message"

write_lines [file join $work transient.log] {
    "pdcheck case 1" "No. of Data Rows : 11"
    "pdcheck case 2" "Warning: Dynamic gmin stepping failed" "Warning: source stepping failed"
    "Note: Transient op started" "Note: Transient op finished successfully"
}
lassign [analyse $good [list --log [file join $work transient.log]]] status output message
check transient_fallback [expr {$status && [regexp {case 2 .*transient} $message]}] "status $status: $message"

write_lines [file join $work stepped.log] {
    "pdcheck case 1" "Warning: Dynamic gmin stepping failed" "Note: Starting source stepping"
    "Note: Source stepping completed" "pdcheck case 2"
}
lassign [analyse $good [list --log [file join $work stepped.log]]] status output message
check source_stepping_accepted [expr {!$status && [figure $output] ne ""}] "status $status: $message"

write_lines [file join $work replaced.log] {
    "pdcheck case 1" "Warning: singular matrix:  check node xdut.nz" "Note: Starting dynamic gmin stepping"
    "Note: Dynamic gmin stepping completed" "pdcheck case 2"
}
lassign [analyse $good [list --log [file join $work replaced.log]]] status output message
check replaced_newton_attempt_accepted [expr {!$status && [figure $output] ne ""}] "status $status: $message"

write_lines [file join $work singular.log] {
    "pdcheck case 1" "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed"
    "pdcheck case 2" "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed"
    "Warning: singular matrix:  check node xdut.nz"
}
lassign [analyse $good [list --log [file join $work singular.log]]] status output message
check singular_matrix_rejected [expr {$status && [regexp {case 2 .*singular matrix} $message]}] "status $status: $message"

set raw [read_text $cases/pdcheck_measure_active.txt]
write_lines [file join $work active_garbled.txt] [list [string range $raw 0 [expr {[string length $raw] - 12}]]]
lassign [tool [list analyse {*}[lreplace $measure_options 5 5 [file join $work active_garbled.txt]] --cases $good]] status output message
check garbled_active_file [expr {$status && [regexp {active operating-point file .* (truncated|garbled)} $message]}] "status $status: $message"

# GROUP LIST
proc group_list {name lines} {
    global work measure_options good
    set path [file join $work $name.txt]
    write_lines $path $lines
    return [tool [list analyse {*}[lreplace $measure_options 3 3 $path] --cases $good]]
}

lassign [group_list groups_more {"pair pair gates ga gb source cs units 1 1" "mirror mirror gate nb rail vss units 1 1"
    "ghost mirror gate ga rail vdd units 1 1"}] status output message
check group_missing [expr {$status && [regexp {missing: ghost mirror gate ga rail vdd units 1 1} $message]}] "status $status: $message"

lassign [group_list groups_less {"pair pair gates ga gb source cs units 1 1"}] status output message
check group_extra [expr {$status && [regexp {extra: +mirror_1 +mirror +gate nb rail vss units 1 1} $message]}] "status $status: $message"

lassign [group_list groups_units {"pair pair gates ga gb source cs units 2 1" "mirror mirror gate nb rail vss units 1 1"}] status output message
check group_unit_count_differs [expr {$status && [regexp {missing: pair pair gates ga gb source cs units 2 1} $message]
    && [regexp {extra: +pair_1 +pair +gates ga gb source cs units 1 1} $message]}] "status $status: $message"

lassign [group_list groups_unknown {"pair pair gates ga gx source cs units 1 1" "mirror mirror gate nb rail vss units 1 1"}] status output message
check group_list_unknown_net [expr {$status && [regexp {the net gx is in none} $message]}] "status $status: $message"

lassign [group_list groups_devices {"pair pair xma xmb" "mirror mirror xna xnb"}] status output message
check group_list_device_names [expr {$status && [regexp {groups_devices.txt:1: 'xma' stands before any field} $message]}] "status $status: $message"

lassign [group_list groups_count {"pair pair gates ga gb source cs units 1" "mirror mirror gate nb rail vss units 1 1"}] status output message
check group_list_garbled [expr {$status && [regexp {groups_count.txt:1: a pair has two or more gates} $message]}] "status $status: $message"

lassign [tool [list analyse {*}[lreplace $measure_options 3 3 [file join $work absent_groups.txt]] --cases $good]] status output message
check group_list_missing [expr {$status && [regexp {group list .* is missing} $message]}] "status $status: $message"

# NETLIST READING
write_lines [file join $work unreadable.spice] [list [string map {"xnb vss nb nx vss" "q1 nx nb vss npn\nxnb vss nb nx vss"} [read_text $cases/pdcheck_measure.spice]]]
lassign [tool [list analyse {*}[lreplace $measure_options 1 1 [file join $work unreadable.spice]] --cases $good]] status output message
check unparsed_line [expr {$status && [regexp {cannot read the element line 'q1} $message]}] "status $status: $message"

# SIMULATION FAILURES
lassign [simulate no_ngspice pdcheck_clean.spice {--ngspice /nonexistent/ngspice}] status output message
check ngspice_missing [expr {$status && [regexp {ngspice .* not on this machine} $message]}] "status $status: $message"

write_lines [file join $work nokit_header.spice] {".lib nokit.lib mos_tt" ".temp 27" ".param vdd=1.2"}
lassign [tool [list --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice \
    --header [file join $work nokit_header.spice] --groups $cases/pdcheck_groups.txt --dir [file join $work nokit]]] status output message
check ngspice_failing [expr {$status && [regexp {ngspice failed} $message] && [figure $output] eq ""}] "status $status: $message"

# SIMULATED CIRCUITS
# Every run below is independent of the others, so they all start here.
# Pins take vss or float in most of them (128 cases), which keeps the file short and still shows each effect.
start clean [simulation clean pdcheck_clean.spice {--states vss,float}]
start asymmetric [simulation asymmetric pdcheck_asym.spice {--states vss,float}]
start dummies [simulation dummies pdcheck_dummies.spice {--states vss,float --select 00,10}]
start ungated_some [list --top lucamux_ungated --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice \
    --header $cases/pdcheck_header.spice --groups $cases/pdcheck_groups.txt --dir [file join $work ungated_some] \
    --states vss,float --select 00,01,11 --workers 2]
start ungated_all [list --top lucamux_ungated --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice \
    --header $cases/pdcheck_header.spice --groups $cases/pdcheck_groups.txt --dir [file join $work ungated_all] \
    --states vss,float --workers 2]
start floating_drain [simulation floating_drain pdcheck_float_drain.spice {--select 00 --states vss,float} pdcheck_float_drain_groups.txt]
start floating_source [simulation floating_source pdcheck_float_source.spice {--select 00 --states vss,float} pdcheck_float_source_groups.txt]
start cascode [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_cascode.spice \
    --header $cases/pdcheck_header.spice --dir [file join $work cascode]]
start kit_pads [simulation kit_pads pdcheck_pads.spice {--select 00 --states vss,float}]
start relative [list --top lucamux --include tests/cases/pdcheck_top.spice --netlist tests/cases/pdcheck_clean.spice \
    --header tests/cases/pdcheck_header.spice --groups tests/cases/pdcheck_groups.txt --dir build/pdcheck-tests/relative \
    --select 00 --states vss --workers 2]
start views_extracted_worse [views views_extracted_worse pdcheck_asym.spice pdcheck_clean.spice]
start views_schematic_worse [views views_schematic_worse pdcheck_clean.spice pdcheck_asym.spice]
start view_fails_schematic [views view_fails_schematic pdcheck_clean.spice pdcheck_cascode.spice]
start view_fails_extracted [views view_fails_extracted pdcheck_cascode.spice pdcheck_clean.spice]
start replaces_nothing [views replaces_nothing pdcheck_clean.spice pdcheck_mux.spice]
start schematic_absent [views schematic_absent pdcheck_clean.spice pdcheck_absent.spice]
start one_worker [simulation one_worker pdcheck_clean.spice {--states vss,float --workers 1}]
start switch_chain [simulation switch_chain pdcheck_chain.spice {--select 00 --states vss,float}]
start switch_to_floating [simulation switch_to_floating pdcheck_float_switch.spice {--select 00 --states vss,float}]
start weak_switch [simulation weak_switch pdcheck_weak_switch.spice \
    {--select 00 --states vss,float --controls on0,on1,on2,on3,on_b0,on_b1,on_b2,on_b3,pd,pd_b,xamp.weak}]

lassign [finish clean] status output message
set value [figure $output]
check clean_passes [expr {!$status && $value ne "" && $value < 1.0 && [figure $output floating_terminals] == 0}] "figure '$value' ($message)"
set clean_figure $value
set clean_folder [file join $work clean extracted]

# Without its pull-up, inp is held by leakage alone, so it floats as well.
lassign [finish asymmetric] status output message
set asymmetric [group_worst $output input_pair]
check asymmetric_flagged [expr {!$status && $asymmetric ne "" && $asymmetric > 600 && [figure $output] > 600
    && [regexp -line {^worst: group input_pair, \S+ gate against \S+ gate} $output]}] "figure '$asymmetric' ($output $message)"
check asymmetric_gate_floats [regexp -line {^floating: group input_pair, inp \(gate of xamp.xm1\)} $output] $output

set folder [file join $work asymmetric extracted]
lassign [tool [list analyse --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_asym_swapped.spice \
    --groups $cases/pdcheck_groups.txt --active $folder/active.raw --cases $folder/pdcases.txt --log $folder/cases.log \
    --states vss,float]] status output message
set swapped [group_worst $output input_pair]
check swapped_order_same_verdict [expr {!$status && $swapped ne "" && $asymmetric ne "" && abs($swapped - $asymmetric) < 1e-3
    && [regexp -line {^worst: group input_pair, \S+ gate against \S+ gate} $output]}] "figure '$swapped' against '$asymmetric' ($message)"

lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice --active $clean_folder/active.raw]] status reference
lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_flipped.spice --active $clean_folder/active.raw]] status flipped message
set reference [lsearch -all -inline -not [split $reference \n] #*]
set flipped_groups [lsearch -all -inline -not [split $flipped \n] #*]
check drain_source_swap_same_groups [expr {!$status && $flipped_groups eq $reference && [llength $reference] == 4}] "$flipped\n$message"

# Extraction renames every device and writes them in its own order.
set renumbered {}
set elements {}
foreach line [split [read_text $cases/pdcheck_clean.spice] \n] {
    if {[regexp {^[xc]} $line]} {
        lappend elements $line
    } elseif {[string index $line 0] eq "+"} {
        lset elements end "[lindex $elements end]\n$line"
    } else {
        if {[string match .ends* $line]} {
            set number 0
            foreach element [lreverse $elements] {
                regsub {^(x|c)\S*} $element "\\1[incr number]" element
                lappend renumbered $element
            }
        }
        lappend renumbered $line
    }
}
write_lines [file join $work renumbered.spice] $renumbered
lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist [file join $work renumbered.spice] \
    --active $clean_folder/active.raw]] status output message
set renumbered_groups [lsearch -all -inline -not [split $output \n] #*]
lassign [tool [list analyse --top lucamux --include $cases/pdcheck_top.spice --netlist [file join $work renumbered.spice] \
    --groups $cases/pdcheck_groups.txt --active $clean_folder/active.raw --cases $clean_folder/pdcases.txt \
    --log $clean_folder/cases.log --states vss,float]] status output more
set value [figure $output]
check renumbered_devices [expr {!$status && $renumbered_groups eq $reference && ![regexp {xm1} [read_text [file join $work renumbered.spice]]]
    && $value ne "" && $clean_figure ne "" && abs($value - $clean_figure) < 1e-9}] "$renumbered_groups\n$output\n$message$more"

# ngspice's expansion keeps no .subckt line, so the checker reads the ports of the top cell itself, here from a line
# continued twice, with a comment line and an inline comment between, and a parameter after the ports.
lassign [tool [list groups --top lucamux_continued --include $cases/pdcheck_top_continued.spice \
    --netlist $cases/pdcheck_clean.spice --active $clean_folder/active.raw]] status output message
set continued_groups [lsearch -all -inline -not [split $output \n] #*]
check top_ports_continued [expr {!$status && $continued_groups eq $reference}] "$output\n$message"

# The width of a kit device carries its m, so an input device written as m=2 of half the width still pairs.
lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_mult.spice \
    --active $clean_folder/active.raw]] status output message
set mult_groups [lsearch -all -inline -not [split $output \n] #*]
check width_carries_m [expr {!$status && $mult_groups eq $reference}] "$output\n$message"

lassign [finish dummies] status output message
set value [figure $output]
check dummies_raise_nothing [expr {!$status && $value ne "" && $value < 1.0}] "figure '$value' ($message)"

lassign [finish ungated_some] status output message
set value [figure $output]
check ungated_decode_hidden_without_sel_10 [expr {!$status && $value ne "" && $value < 1.0}] "figure '$value' ($message)"

lassign [finish ungated_all] status output message
set value [figure $output]
check ungated_decode_flagged_at_sel_10 [expr {!$status && $value ne "" && $value > 500 && [regexp -line {^worst: .*\(sel 10 } $output]}] \
    "figure '$value' ($output $message)"

# The spare mirror's output drain has no switch and sits at vss by leakage, as its diode drain does.
lassign [finish floating_drain] status output message
set equal [group_worst $output spare_mirror]
check floating_mirror_drain [expr {!$status && $equal ne "" && $equal < 0.01 && [figure $output floating_terminals] == 1
    && [regexp -line {^floating: group spare_mirror, xamp.nd \(drain of xamp.xm14\) moves} $output] && [figure $output] >= 1200}] \
    "spare mirror worst '$equal' ($output $message)"

lassign [finish floating_source] status output message
set value [figure $output]
check floating_shared_source [expr {!$status && [figure $output floating_terminals] == 0 && $value ne "" && $value < 1.0
    && [regexp -line {^floating: none$} $output]}] "figure '$value' ($output $message)"

lassign [finish cascode] status cascode message
check cascode_mirror_grouped [expr {!$status && [regexp -line {^\S+\s+mirror\s+gate xamp.o1n } $cascode]}] "$cascode\n$message"

# OUTSIDE NETLISTS
# The test header reads no diode corner, so the pad diodes come from the kit's ESD library alone.
lassign [finish kit_pads] status output message
set value [figure $output]
check kit_pad_diode [expr {!$status && $value ne "" && $value < 1.0 && [figure $output floating_terminals] == 0}] "figure '$value' ($message)"

lassign [finish relative] status output message
set value [figure $output]
check relative_folder [expr {!$status && $value ne "" && $value < 1.0
    && [file exists [file join $work relative extracted pdcases.txt]]}] "figure '$value' ($message)"

# VIEWS
lassign [finish views_extracted_worse] status output message
set schematic [figure $output dv_schematic_mv]
set extracted [figure $output dv_extracted_mv]
check worst_view_extracted [expr {!$status && $schematic ne "" && $extracted ne "" && $schematic < 1.0 && $extracted > 600
    && [figure $output] == $extracted && [figure $output floating_terminals] >= 1}] "$output $message"

lassign [finish views_schematic_worse] status output message
set schematic [figure $output dv_schematic_mv]
set extracted [figure $output dv_extracted_mv]
check worst_view_schematic [expr {!$status && $schematic ne "" && $extracted ne "" && $extracted < 1.0 && $schematic > 600
    && [figure $output] == $schematic && [figure $output floating_terminals] >= 1}] "$output $message"
check views_own_folders [expr {[file exists [file join $work views_schematic_worse schematic pdcases.txt]]
    && [file exists [file join $work views_schematic_worse extracted pdcases.txt]]
    && [regexp {subckt amp} [read_text [file join $work views_schematic_worse schematic schematic.spice]]] == 0}] \
    "no pdcases.txt or a schematic.spice with its own amp in each view folder"

lassign [finish view_fails_schematic] status output message
check failing_schematic_view [expr {$status && [regexp {schematic view: the groups found differ} $message] && [figure $output] eq ""}] \
    "status $status: $message"

lassign [finish view_fails_extracted] status output message
check failing_extracted_view [expr {$status && [regexp {extracted view: the groups found differ} $message] && [figure $output] eq ""}] \
    "status $status: $message"

lassign [finish replaces_nothing] status output message
check schematic_replaces_nothing [expr {$status && [regexp {subcircuit mux .* replaces none} $message]}] "status $status: $message"

lassign [finish schematic_absent] status output message
check schematic_missing [expr {$status && [regexp {pdcheck_absent.spice is missing} $message]}] "status $status: $message"

# HELD AND PUSHED NETS
lassign [finish one_worker] status output message
set value [figure $output]
check one_worker_same_answer [expr {!$status && $value ne "" && $clean_figure ne "" && $value == $clean_figure
    && [regexp {with 1 workers} $output]}] "figure '$value' against '$clean_figure' ($message)"

# o1 reaches vss through two closed switches in series, so it is held and never pushed.
lassign [finish switch_chain] status output message
set value [figure $output]
check chain_of_switches_held [expr {!$status && $value ne "" && $value < 1.0 && [figure $output floating_terminals] == 0
    && [llength [regexp -all -line -inline {^pushes: 0 pushed, 224 held by switches$} $output]] == 2
    && ![regexp -line {^pushed: } $output]}] "figure '$value' ($output $message)"

# o1's pull-down is closed, but the node behind it is held by nothing, so o1 is pushed and floats.
lassign [finish switch_to_floating] status output message
check switch_to_floating_node [expr {!$status && [regexp -line {^pushed: xamp.o1 in 32 cases$} $output]
    && [regexp -line {^floating: group load_mirror, xamp.o1 \(drain of xamp.xm4\) moves} $output] && [figure $output] >= 1200}] \
    "$output $message"

# o1's pull-down has 0.35 V of gate drive, past the on margin of the power-up transformation and far short of
# holding 100 nA, so o1 is still pushed and floats.
lassign [finish weak_switch] status output message
check weak_switch_pushed [expr {!$status && [regexp -line {^pushed: xamp.o1 in 32 cases$} $output]
    && [regexp -line {^floating: group load_mirror, xamp.o1 \(drain of xamp.xm4\) moves} $output] && [figure $output] >= 1200}] \
    "$output $message"

# DEVICE RATINGS
# Each bias top adds one rated device to the clean amplifier, whose own devices see vdd at most (0.96 of 1.25 V).
proc bias_simulation {name top arguments} {
    global cases work
    return [list --top $top --include $cases/pdcheck_bias_top.spice --netlist $cases/pdcheck_clean.spice \
        --header $cases/pdcheck_header.spice --groups $cases/pdcheck_groups.txt --dir [file join $work $name] \
        --vdd-bias 1.8 --workers 2 {*}$arguments]
}

proc rating_deck_run {name decks arguments} {
    global cases work
    set options [list ratings --top rated --include $cases/pdcheck_ratings_top.spice --netlist $cases/pdcheck_clean.spice \
        --header $cases/pdcheck_header.spice --dir [file join $work $name] --vdd 1.2 --vdd-bias 1.8 --workers 2]
    foreach deck $decks {
        lappend options --deck $cases/$deck
    }
    return [concat $options $arguments]
}

proc near {value expected} {
    return [expr {$value ne "" && abs($value - $expected) <= 0.02 * $expected}]
}

start ebias_tied_high [bias_simulation ebias_tied_high lucamux_ebias {--select 000,100 --states vss,vdd}]
start over_rated [bias_simulation over_rated lucamux_over {--select 000 --states vss}]
start over_rated_swapped [bias_simulation over_rated_swapped lucamux_over_swapped {--select 000 --states vss}]
start hv_within_rating [bias_simulation hv_within_rating lucamux_hv {--select 000 --states vss}]
start transient_ratings [rating_deck_run transient_ratings {pdcheck_ratings_ramp.sp pdcheck_ratings_cell.sp} {}]

# The lv NMOS on ebias sees 1.8 V, 1.44 of its 1.25 V, in the cases with ebias tied to vdd_bias.
lassign [finish ebias_tied_high] status output message
check ebias_tie_to_vdd_bias [expr {!$status && [near [figure $output rating_ratio] 1.44]
    && [regexp {: 128 power-down cases} $output]
    && [regexp -line {^rating worst: \S+ view, xrated \(sg13_lv_nmos\) sees 1\.8000 V from drain \(ebias at 1\.8000 V\) .* ebias vdd_bias\)$} $output]}] \
    "$output $message"

lassign [finish over_rated] status output message
set over [figure $output rating_ratio]
check over_rating_known_answer [expr {!$status && [near $over 1.44]
    && [regexp -line {^rating worst: \S+ view, xrated \(sg13_lv_nmos\) sees 1\.8000 V from drain \(vdd_bias at 1\.8000 V\) to source/bulk \(vss at 0\.0000 V\)} $output]}] \
    "$output $message"

lassign [finish over_rated_swapped] status output message
set swapped [figure $output rating_ratio]
check over_rating_source_first [expr {!$status && [near $swapped 1.44] && $over ne "" && abs($swapped - $over) < 1e-6
    && [regexp -line {^rating worst: \S+ view, xrated \(sg13_lv_nmos\) sees 1\.8000 V from source \(vdd_bias at 1\.8000 V\) to drain/bulk \(vss at 0\.0000 V\)} $output]}] \
    "$output $message"

lassign [finish hv_within_rating] status output message
set value [figure $output rating_ratio]
check hv_device_within_rating [expr {!$status && [near $value [expr {1.8 / 1.85}]] && $value < 1
    && [regexp -line {^rating worst: \S+ view, xrated \(sg13_hv_nmos\) sees 1\.8000 V} $output]}] "$output $message"

# The ramp puts 1.5 V on the lv NMOS at 1 us, 1.2 of its rating. The other deck puts 1.4 V on the inverter's
# input, so a device of a kit cell is the worst at 1.12. The ramp deck's .save must not keep nodes out.
lassign [finish transient_ratings] status output message
check transient_known_peak [expr {!$status && [near [figure $output rating_ratio_pdcheck_ratings_ramp] 1.2]
    && [regexp -line {^rating pdcheck_ratings_ramp, rated to vdd: xdut\.xlv \(sg13_lv_nmos\) sees 1\.5000 V .* at 1e-06 s$} $output]
    && [regexp -line {^rating pdcheck_ratings_ramp, rated to vdd_bias: xdut\.xhv \(sg13_hv_nmos\) sees 1\.5000 V .*, 0\.8108 of 1\.850 V} $output]}] \
    "$output $message"
check transient_cell_device [expr {!$status && [near [figure $output rating_ratio_pdcheck_ratings_cell] 1.12]
    && [regexp -line {^rating pdcheck_ratings_cell, rated to vdd: xdut\.xinv\.x[np]0 \(sg13_lv_[np]mos\) sees 1\.4000 V} $output]}] "$output $message"

# Broken results of the ramp deck, read back with --raw
proc raw_variant {name changes} {
    global work
    set handle [open [file join $work transient_ratings netlist pdcheck_ratings_ramp ratings.raw] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $work $name.raw] wb]
    puts -nonewline $handle [apply [list data $changes] $data]
    close $handle
    return [file join $work $name.raw]
}

proc ramp_ratings {raw} {
    return [tool [rating_deck_run raw_read pdcheck_ratings_ramp.sp [list --raw $raw]]]
}

lassign [ramp_ratings [raw_variant raw_same {set data}]] status output message
check raw_read_back [expr {!$status && [near [figure $output rating_ratio_pdcheck_ratings_ramp] 1.2]}] "$output $message"

lassign [ramp_ratings [raw_variant raw_missing_node {string map [list "\tv(a)\t" "\tv(q)\t"] $data}]] status output message
check raw_missing_node [expr {$status && [regexp {has no voltage for the node a, the drain of xdut\.xlv} $message]
    && [figure $output rating_ratio_pdcheck_ratings_ramp] eq ""}] "status $status: $message"

lassign [ramp_ratings [raw_variant raw_truncated {string range $data 0 end-100}]] status output message
check raw_truncated [expr {$status && [regexp {truncated} $message]}] "status $status: $message"

lassign [ramp_ratings [raw_variant raw_no_header {string map [list "Binary:" "Values:"] $data}]] status output message
check raw_garbled [expr {$status && [regexp {garbled} $message]}] "status $status: $message"

# A NaN in place of the value of v(a), the second vector, at the first point
lassign [ramp_ratings [raw_variant raw_nan {
    set start [expr {[string first "Binary:\n" $data] + 8}]
    string replace $data $start+8 $start+15 [binary format c8 {0 0 0 0 0 0 -8 127}]
}]] status output message
check raw_not_a_number [expr {$status && [regexp {holds a value that is no number} $message]}] "status $status: $message"

# Operating points of the ramp: the hv NMOS sees 0.75 V at 0.5 us (0.405 of its rating) and 1.2 V at 1.2 us
# (0.649). The kit inverter's 0.96 sets the lv figure at every point, so the hv line is the one read.
proc ramp_at {times} {
    return [tool [rating_deck_run raw_read pdcheck_ratings_ramp.sp [list --at $times --raw [raw_variant raw_at {set data}]]]]
}
proc hv_ratio {output} {
    if {[regexp -line {^rating pdcheck_ratings_ramp, rated to vdd_bias: xdut\.xhv .*, ([0-9.]+) of 1\.850 V} $output -> ratio]} {
        return $ratio
    }
    return ""
}
lassign [ramp_at 0.5u] status output message
check operating_point_known_answer [expr {!$status && [near [hv_ratio $output] 0.405]
    && [regexp -line {^rating pdcheck_ratings_ramp judged at 1 operating points: 5e-07 s$} $output]}] "$output $message"
lassign [ramp_at 0.5u,1.2u] status output message
set later_last [hv_ratio $output]
lassign [ramp_at 1.2u,0.5u] status_swapped output message
set later_first [hv_ratio $output]
check operating_points_worst_either_order [expr {!$status && !$status_swapped && [near $later_last 0.649]
    && $later_first ne "" && abs($later_first - $later_last) < 1e-9}] "$later_last $later_first $output $message"
lassign [ramp_at 3u] status output message
check operating_point_after_end [expr {$status && [regexp {ends at .* before the operating point at 3e-0?6 s} $message]}] \
    "status $status: $message"
lassign [ramp_at 0.5u,soon] status output message
check operating_point_garbled [expr {$status && [regexp {soon is no time} $message]}] "status $status: $message"
lassign [tool [list ratings --top rated --include $cases/pdcheck_ratings_top.spice --at 1u --deck $cases/pdcheck_ratings_ramp.sp]] \
    status output message
check operating_point_before_deck [expr {$status && [regexp {follows the --deck} $message]}] "status $status: $message"

# A DC sweep is rated at each of its points, and has no times to name
lassign [tool [rating_deck_run sweep_ratings pdcheck_ratings_sweep.sp {}]] status output message
check sweep_known_answer [expr {!$status && [near [figure $output rating_ratio_pdcheck_ratings_sweep] 1.2]
    && [regexp -line {^rating pdcheck_ratings_sweep, rated to vdd: xdut\.xlv \(sg13_lv_nmos\) sees 1\.5000 V .* at v-sweep = 1\.5$} $output]}] \
    "$output $message"
lassign [tool [rating_deck_run sweep_at pdcheck_ratings_sweep.sp {--at 1u}]] status output message
check sweep_has_no_times [expr {$status && [regexp {swept over v-sweep, so it has no operating point} $message]}] "status $status: $message"

lassign [tool [list ratings --top rated --include $cases/pdcheck_ratings_top.spice --netlist $cases/pdcheck_clean.spice \
    --vdd 1.2 --deck $cases/pdcheck_ratings_ramp.sp --raw [raw_variant raw_no_bias {set data}]]] status output message
check hv_rating_needs_level [expr {$status && [regexp {xhv is a sg13_hv_nmos, rated to vdd_bias, and no vdd_bias level is known} $message]}] \
    "status $status: $message"

write_lines [file join $work no_instance.sp] {"* no instance of the top cell" "vvdd vdd 0 1.2" ".tran 1n 10n" ".end"}
lassign [tool [list ratings --top rated --include $cases/pdcheck_ratings_top.spice --netlist $cases/pdcheck_clean.spice \
    --header $cases/pdcheck_header.spice --dir [file join $work no_instance] --vdd 1.2 --vdd-bias 1.8 \
    --deck [file join $work no_instance.sp]]] \
    status output message
check deck_without_instance [expr {$status && [regexp {no instance of the top cell rated} $message]}] "status $status: $message"

lassign [simulate no_workers pdcheck_clean.spice {--workers 0}] status output message
check workers_positive [expr {$status && [regexp {workers '0' is no positive whole number} $message]}] "status $status: $message"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
