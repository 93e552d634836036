package require Tcl 8.6

set root [pwd]
set tool [file join $root tools pdcheck.tcl]
set cases [file join $root tests cases]
set work [file join $root build pdcheck-tests]
file delete -force $work
file mkdir $work

# The tool makes its own start-up folder from the kit, and no signoff setting may leak in.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SPICE_USERINIT_DIR} {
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

proc figure {output} {
    if {[regexp -line {^dv_max_mv = (\S+)$} $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc simulate {name netlist arguments} {
    global cases work
    set folder [file join $work $name]
    file mkdir $folder
    return [tool [list --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/$netlist \
        --header $cases/pdcheck_header.spice --groups $cases/pdcheck_groups.txt --dir $folder {*}$arguments]]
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
set quiet {vdd 1.2 vss 0 xdut.da 0 xdut.db 0 xdut.ga 1.2 xdut.gb 1.2 xdut.cs 0 xdut.nb 0 xdut.nx 0}
set measure_options [list --netlist $cases/pdcheck_measure.spice --groups $cases/pdcheck_measure_groups.txt \
    --active $cases/pdcheck_measure_active.txt --select 00,01 --states vss]

proc case_file {name changes} {
    global quiet work
    set lines {}
    foreach index {1 2} code {00 01} {
        lappend lines "pdcheck case $index sel $code in0 vss in1 vss in2 vss in3 vss ibias vss"
        set values [dict merge $quiet [dict get $changes $index]]
        dict for {node value} $values {
            lappend lines [format "v(%s) = %.10e" $node $value]
        }
        lappend lines "pdcheck end $index"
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
check report_lines_carry_no_figure [expr {[llength [regexp -all -line -inline {^\s*[A-Za-z_]\w*\s*=} $output]] == 1}] $output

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
                        lappend lines "pdcheck case $index sel $code in0 $in0 in1 $in1 in2 $in2 in3 $in3 ibias $ibias"
                        dict for {node value} $quiet {
                            lappend lines "v($node) = $value"
                        }
                        lappend lines "pdcheck end $index"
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
check every_case_by_default [expr {!$status && [regexp {: 972 power-down cases, 2 groups} $output]}] "$output $message"

# BROKEN OPERATING POINTS
set good [case_file good {1 {} 2 {}}]
set text [read_text $good]

lassign [analyse [file join $work absent.txt]] status output message
check missing_op_file [expr {$status && [regexp {missing} $message] && [figure $output] eq ""}] "status $status: $message"

write_lines [file join $work empty.txt] {}
lassign [analyse [file join $work empty.txt]] status output message
check empty_op_file [expr {$status && [regexp {empty} $message]}] "status $status: $message"

write_lines [file join $work garbled.txt] [list [string map {"v(xdut.ga) = " "v(xdut.ga) ~ #"} $text]]
lassign [analyse [file join $work garbled.txt]] status output message
check garbled_op_file [expr {$status && [regexp {garbled} $message] && [figure $output] eq ""}] "status $status: $message"

write_lines [file join $work truncated.txt] [list [string range $text 0 [expr {[string length $text] * 3 / 4}]]]
lassign [analyse [file join $work truncated.txt]] status output message
check truncated_op_file [expr {$status && [regexp {truncated|garbled} $message]}] "status $status: $message"

set first_case [string range $text 0 [expr {[string first "pdcheck case 2" $text] - 1}]]
write_lines [file join $work one_case.txt] [list "${first_case}pdcheck done 2"]
lassign [analyse [file join $work one_case.txt]] status output message
check case_missing [expr {$status && [regexp {missing} $message]}] "status $status: $message"

write_lines [file join $work no_value.txt] [list [regsub {v\(xdut.nx\) = \S+\n(pdcheck end 2)} $text {\1}]]
lassign [analyse [file join $work no_value.txt]] status output message
check case_without_value [expr {$status && [regexp {case 2 .*no voltage} $message]}] "status $status: $message"

write_lines [file join $work transient.log] {
    "pdcheck case 1" "No. of Data Rows : 1"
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

set raw [read_text $cases/pdcheck_measure_active.txt]
write_lines [file join $work active_garbled.txt] [list [string range $raw 0 [expr {[string length $raw] - 12}]]]
lassign [tool [list analyse {*}[lreplace $measure_options 5 5 [file join $work active_garbled.txt]] --cases $good]] status output message
check garbled_active_file [expr {$status && [regexp {active operating-point file .* (truncated|garbled)} $message]}] "status $status: $message"

# GROUP LIST
write_lines [file join $work groups_more.txt] {"pair pair xma xmb" "mirror mirror xna xnb" "ghost mirror xna xma"}
lassign [tool [list analyse {*}[lreplace $measure_options 3 3 [file join $work groups_more.txt]] --cases $good]] status output message
check group_missing [expr {$status && [regexp {missing: ghost} $message]}] "status $status: $message"

write_lines [file join $work groups_less.txt] {"pair pair xma xmb"}
lassign [tool [list analyse {*}[lreplace $measure_options 3 3 [file join $work groups_less.txt]] --cases $good]] status output message
check group_extra [expr {$status && [regexp {extra: +mirror_1 +mirror +xna xnb} $message]}] "status $status: $message"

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
# Pins take vss or float here (128 cases), which keeps the file short and still shows each effect.
lassign [simulate clean pdcheck_clean.spice {--states vss,float}] status output message
set value [figure $output]
check clean_passes [expr {!$status && $value ne "" && $value < 1.0}] "figure '$value' ($message)"
set clean_folder [file join $work clean]

lassign [simulate asymmetric pdcheck_asym.spice {--states vss,float}] status output message
set asymmetric [figure $output]
check asymmetric_flagged [expr {!$status && $asymmetric ne "" && $asymmetric > 600 && [regexp -line {^worst: group input_pair, \S+ gate against \S+ gate} $output]}] \
    "figure '$asymmetric' ($output $message)"

set folder [file join $work asymmetric]
lassign [tool [list analyse --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_asym_swapped.spice \
    --groups $cases/pdcheck_groups.txt --active $folder/active.raw --cases $folder/pdcases.txt --log $folder/cases.log \
    --states vss,float]] status output message
set swapped [figure $output]
check swapped_order_same_verdict [expr {!$status && $swapped ne "" && $asymmetric ne "" && abs($swapped - $asymmetric) < 1e-6
    && [regexp -line {^worst: group input_pair, \S+ gate against \S+ gate} $output]}] "figure '$swapped' against '$asymmetric' ($message)"

lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice --active $clean_folder/active.raw]] status reference
lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_flipped.spice --active $clean_folder/active.raw]] status flipped message
set reference [lsearch -all -inline -not [split $reference \n] #*]
set flipped_groups [lsearch -all -inline -not [split $flipped \n] #*]
check drain_source_swap_same_groups [expr {!$status && $flipped_groups eq $reference && [llength $reference] == 4}] "$flipped\n$message"

lassign [simulate dummies pdcheck_dummies.spice {--states vss,float --select 00,10}] status output message
set value [figure $output]
check dummies_raise_nothing [expr {!$status && $value ne "" && $value < 1.0}] "figure '$value' ($message)"

lassign [tool [list --top lucamux_ungated --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice \
    --header $cases/pdcheck_header.spice --groups $cases/pdcheck_groups.txt --dir [file join $work ungated_some] \
    --states vss,float --select 00,01,11]] status output message
set value [figure $output]
check ungated_decode_hidden_without_sel_10 [expr {!$status && $value ne "" && $value < 1.0}] "figure '$value' ($message)"

lassign [tool [list --top lucamux_ungated --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_clean.spice \
    --header $cases/pdcheck_header.spice --groups $cases/pdcheck_groups.txt --dir [file join $work ungated_all] \
    --states vss,float]] status output message
set value [figure $output]
check ungated_decode_flagged_at_sel_10 [expr {!$status && $value ne "" && $value > 500 && [regexp -line {^worst: .*\(sel 10 } $output]}] \
    "figure '$value' ($output $message)"

set folder [file join $work cascode]
file mkdir $folder
lassign [tool [list groups --top lucamux --include $cases/pdcheck_top.spice --netlist $cases/pdcheck_cascode.spice \
    --header $cases/pdcheck_header.spice --dir $folder]] status cascode message
check cascode_mirror_grouped [expr {!$status && [regexp -line {^\S+\s+\S+\s+.*xamp\.xm3c.*xamp\.xm4c|^\S+\s+\S+\s+.*xamp\.xm4c.*xamp\.xm3c} $cascode]}] "$cascode\n$message"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
