package require Tcl 8.6

set root [pwd]
set bench [file join $root tools model_bench.tcl]
set model_source [file join $root model lucamux_model.sv]
set settle_bench [file join $root model settle_tb.sv]
set powerdown_bench [file join $root model powerdown_tb.sv]
set terms_bench [file join $root model terms_tb.sv]
set cases [file join $root tests cases]
set work [file join $root build model-tests]
file delete -force $work
file mkdir $work

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SPICE_USERINIT_DIR} {
    unset -nocomplain env($name)
}

# name -> reason, for a case that fails and is known
set listed_misses {}

set passed 0
set failed 0

# HELPERS
# A note is printed with a pass too
proc check {name condition detail {note ""}} {
    global passed failed listed_misses
    if {$condition} {
        puts [string trimright "PASS $name $note"]
        incr passed
    } elseif {[dict exists $listed_misses $name]} {
        puts "MISS $name (listed: [dict get $listed_misses $name])"
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc relative_error {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

# No division, so a zero reference is met by zero only
proc within {value reference tolerance} {
    return [expr {abs($value - $reference) <= $tolerance * abs($reference)}]
}

# Returns exit status, stdout and stderr
proc run {command} {
    global work
    set errors [file join $work stderr.txt]
    set status [catch {exec {*}$command 2> $errors} output]
    set message [read_text $errors]
    if {$status} {
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output $message]
}

foreach program {iverilog vvp} {
    if {[auto_execok $program] eq ""} {
        check tools_present 0 "$program is not on this machine"
        puts "$passed passed, $failed failed"
        exit 1
    }
}

# COMPLEX NUMBERS, each a list of real and imaginary part
proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc c_sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc c_exp {a} {
    lassign $a ar ai
    set magnitude [expr {exp($ar)}]
    return [list [expr {$magnitude * cos($ai)}] [expr {$magnitude * sin($ai)}]]
}

# ANALYTIC RESPONSES
# Closed loop of the model without slewing: K p2 / ((1 + s tau)(s^2 + p2 s + K p2)), tau being the input node's
proc closed_loop_poles {k p2 tau} {
    set discriminant [expr {$p2 * $p2 - 4.0 * $k * $p2}]
    if {$discriminant >= 0.0} {
        set root [expr {sqrt($discriminant)}]
        set poles [list [list [expr {(-$p2 + $root) / 2.0}] 0.0] [list [expr {(-$p2 - $root) / 2.0}] 0.0]]
    } else {
        set root [expr {sqrt(-$discriminant)}]
        set poles [list [list [expr {-$p2 / 2.0}] [expr {$root / 2.0}]] [list [expr {-$p2 / 2.0}] [expr {-$root / 2.0}]]]
    }
    if {$tau > 0.0} {
        lappend poles [list [expr {-1.0 / $tau}] 0.0]
    }
    return $poles
}

# Residues of the unit step response of a unity-gain all-pole system with distinct poles
proc step_residues {poles} {
    set gain {1.0 0.0}
    foreach pole $poles {
        set gain [c_mul $gain [list [expr {-[lindex $pole 0]}] [expr {-[lindex $pole 1]}]]]
    }
    set residues {}
    foreach pole $poles {
        set denominator $pole
        foreach other $poles {
            if {$other ne $pole} {
                set denominator [c_mul $denominator [c_sub $pole $other]]
            }
        }
        lappend residues [c_div $gain $denominator]
    }
    return $residues
}

# Distance of out from its final value at time t after the switch, for a step of the given size
proc linear_error {poles residues step t} {
    set response 1.0
    foreach pole $poles residue $residues {
        set response [expr {$response + [lindex [c_mul $residue [c_exp [list [expr {[lindex $pole 0] * $t}] [expr {[lindex $pole 1] * $t}]]]] 0]}]
    }
    return [expr {abs($step * (1.0 - $response))}]
}

# Slewing at rate until K e falls to the rate, then the linear loop from that state. The second pole is far
# enough (p2 > 4K) for two real poles, so the linear part is monotonic and the clamp does not act again.
proc slewing_error {k p2 rate step t} {
    set release [expr {($step - $rate / $k) / $rate + 1.0 / $p2}]
    if {$t < $release} {
        return [expr {$step - $rate * $t + $rate / $p2 * (1.0 - exp(-$p2 * $t))}]
    }
    set error_start [expr {$step - $rate * $release + $rate / $p2 * (1.0 - exp(-$p2 * $release))}]
    set slope_start [expr {-$rate * (1.0 - exp(-$p2 * $release))}]
    set root [expr {sqrt($p2 * $p2 - 4.0 * $k * $p2)}]
    set slow [expr {(-$p2 + $root) / 2.0}]
    set fast [expr {(-$p2 - $root) / 2.0}]
    set fast_part [expr {($slope_start - $slow * $error_start) / ($fast - $slow)}]
    set slow_part [expr {$error_start - $fast_part}]
    set elapsed [expr {$t - $release}]
    return [expr {abs($slow_part * exp($slow * $elapsed) + $fast_part * exp($fast * $elapsed))}]
}

# The last time the error leaves the band: a 0.5 ns scan and then bisection
proc settling_time {error_command band horizon} {
    set grid 0.5e-9
    set count [expr {int($horizon / $grid)}]
    set last -1
    for {set index 0} {$index <= $count} {incr index} {
        if {[{*}$error_command [expr {$index * $grid}]] > $band} {
            set last $index
        }
    }
    if {$last < 0 || $last == $count} {
        return ""
    }
    set inside [expr {($last + 1) * $grid}]
    set outside [expr {$last * $grid}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {0.5 * ($inside + $outside)}]
        if {[{*}$error_command $middle] > $band} {
            set outside $middle
        } else {
            set inside $middle
        }
    }
    return [expr {0.5 * ($inside + $outside)}]
}

# The bias channel: the input node jumps to tap's shared charge, excess above its final value, and then decays
# with tau. Out is the loop's step response plus excess tau times the impulse response of the loop behind that
# pole, whose unit-gain step response has the residues given.
proc bias_error {loop_poles loop_residues poles residues step excess tau t} {
    set error 0.0
    foreach pole $loop_poles residue $loop_residues {
        set term [c_mul $residue [c_exp [list [expr {[lindex $pole 0] * $t}] [expr {[lindex $pole 1] * $t}]]]]
        set error [expr {$error + $step * [lindex $term 0]}]
    }
    foreach pole $poles residue $residues {
        set term [c_mul [c_mul $residue $pole] [c_exp [list [expr {[lindex $pole 0] * $t}] [expr {[lindex $pole 1] * $t}]]]]
        set error [expr {$error + $excess * $tau * [lindex $term 0]}]
    }
    return [expr {abs($error)}]
}

proc expected_settling {kind parameters step} {
    set band [expr {1e-3 * $step}]
    set horizon 4.9e-6
    if {$kind eq "linear"} {
        lassign $parameters k p2 tau
        set poles [closed_loop_poles $k $p2 $tau]
        set time [settling_time [list linear_error $poles [step_residues $poles] $step] $band $horizon]
    } elseif {$kind eq "bias"} {
        lassign $parameters k p2 excess tau
        set loop_poles [closed_loop_poles $k $p2 0.0]
        set poles [closed_loop_poles $k $p2 $tau]
        set time [settling_time [list bias_error $loop_poles [step_residues $loop_poles] $poles [step_residues $poles] \
            $step $excess $tau] $band $horizon]
    } else {
        lassign $parameters k p2 rate
        set time [settling_time [list slewing_error $k $p2 $rate $step] $band $horizon]
    }
    return $time
}

# CASES
# The model takes a switch into the update half a step (0.5 ns) after it, and integrates that update from
# half a step before it, so its output is the analytic one shifted 0.5 ns early.
set half_step 0.5e-9
set tolerance 0.01
set final_tolerance 1e-6

# name, plusargs, levels, and the analytic kind and parameters of the up and down steps. In bias_channel the line
# at 1.8 V and a ratio of 0.2 give 0.36 V, tap's 0.1 pF of the 0.25 pF lifts the input node from 0.15 V to 0.81 V
# at the switch, 0.45 V above that, and R_BIAS C_BIAS is 50 ns. The pair's push and the mirror's sag are off,
# since the analytic responses have neither.
set settle_cases {
    linear {
        plusargs {+model_vos=0 +model_k_up=1.3e7 +model_p2_up=3.5e7 +model_k_down=1.0e7 +model_p2_down=6.0e7
            +model_sr=1e9 +model_c_input=0 +model_c_push=0 +model_sag_rate=0}
        levels {0.15 0.40} vos 0
        up {linear {1.3e7 3.5e7 0}} down {linear {1.0e7 6.0e7 0}}
    }
    linear_small_step {
        plusargs {+model_vos=0 +model_k_up=1.3e7 +model_p2_up=3.5e7 +model_k_down=1.0e7 +model_p2_down=6.0e7
            +model_sr=0.88e6 +model_c_input=0 +low_v=0.26 +high_v=0.29 +model_c_push=0 +model_sag_rate=0}
        levels {0.26 0.29} vos 0
        up {linear {1.3e7 3.5e7 0}} down {linear {1.0e7 6.0e7 0}}
    }
    linear_input_node {
        plusargs {+model_vos=0 +model_k_up=1.3e7 +model_p2_up=3.5e7 +model_k_down=1.0e7 +model_p2_down=6.0e7
            +model_sr=1e9 +model_r_source=10e3 +model_r_switch=16e3 +model_c_input=0.3e-12 +model_c_push=0 +model_sag_rate=0}
        levels {0.15 0.40} vos 0
        up {linear {1.3e7 3.5e7 7.8e-9}} down {linear {1.0e7 6.0e7 7.8e-9}}
    }
    slewing {
        plusargs {+model_vos=1e-3 +model_k_up=1.3e7 +model_p2_up=4e8 +model_k_down=0.8e7 +model_p2_down=4e8
            +model_sr=2e5 +model_c_input=0 +model_c_push=0 +model_sag_rate=0}
        levels {0.15 0.40} vos 1e-3
        up {slewing {1.3e7 4e8 2e5}} down {slewing {0.8e7 4e8 2e5}}
    }
    bias_channel {
        plusargs {+model_vos=0 +model_k_up=1.3e7 +model_p2_up=3.5e7 +model_k_down=1.0e7 +model_p2_down=6.0e7
            +model_sr=1e9 +model_c_input=0 +bias_line_v=1.8 +model_g_bias=0.2 +model_r_bias=200e3
            +model_c_bias=0.25e-12 +model_c_tap=0.1e-12 +model_c_push=0 +model_sag_rate=0}
        levels {0.15 0.36} vos 0
        up {bias {1.3e7 3.5e7 0.45 50e-9}} down {linear {1.0e7 6.0e7 0}}
    }
}

proc compile {folder source testbench} {
    file mkdir $folder
    set target [file join $folder [file rootname [file tail $testbench]].vvp]
    lassign [run [list iverilog -g2012 -Wall -o $target $source $testbench]] status output message
    if {$status} {
        return [list "" "$output $message"]
    }
    return [list $target ""]
}

# Each check of one model build, as a list of name, condition, detail and note
proc settle_checks {folder source} {
    global settle_bench settle_cases half_step tolerance final_tolerance
    lassign [compile $folder $source $settle_bench] program problem
    if {$program eq ""} {
        return [list [list settle_compiles 0 $problem]]
    }
    set results {}
    dict for {name case} $settle_cases {
        lassign [run [list vvp -n $program {*}[dict get $case plusargs]]] status output message
        lassign [dict get $case levels] low high
        set step [expr {$high - $low}]
        set vos [dict get $case vos]
        foreach direction {up down} final [list [expr {$high + $vos}] [expr {$low + $vos}]] {
            lassign [dict get $case $direction] kind parameters
            set expected [expected_settling $kind $parameters $step]
            set measured [figure $output t_${direction}_us]
            if {$status || $measured eq "" || $expected eq ""} {
                lappend results [list ${name}_$direction 0 "no settling time (exit $status, analytic '$expected'): $output $message"]
                continue
            }
            set expected_us [expr {($expected - $half_step) * 1e6}]
            set error [relative_error $measured $expected_us]
            set comparison [format "model %.6f us, analytic %.6f us (%.3f%%)" $measured $expected_us [expr {100.0 * $error}]]
            lappend results [list ${name}_$direction [expr {$error <= $tolerance}] $comparison "($comparison)"]
            set value [figure $output final_${direction}_v]
            lappend results [list ${name}_${direction}_final [expr {$value ne "" && abs($value - $final) <= $final_tolerance}] \
                "final value '$value' V, expected $final V"]
        }
    }
    return $results
}

proc powerdown_checks {folder source} {
    global powerdown_bench final_tolerance
    lassign [compile $folder $source $powerdown_bench] program problem
    if {$program eq ""} {
        return [list [list powerdown_compiles 0 $problem]]
    }
    set vos 1e-3
    lassign [run [list vvp -n $program +model_vos=$vos]] status output message
    if {$status} {
        return [list [list powerdown_runs 0 "exit $status: $output $message"]]
    }
    set results {}
    foreach {name expected} [list out_active_v [expr {0.40 + $vos}] out_wake_v [expr {0.20 + $vos}] \
            out_after_unknown_pd_v [expr {0.20 + $vos}] out_end_v [expr {0.20 + $vos}]] {
        set value [figure $output $name]
        lappend results [list powerdown_$name [expr {$value ne "" && abs($value - $expected) <= $final_tolerance}] \
            "'$value' V, expected $expected V"]
    }
    foreach name {out_pd_first_v out_pd_max_abs_v} {
        set value [figure $output $name]
        lappend results [list powerdown_$name [expr {$value ne "" && $value == 0.0}] "'$value' V, expected exactly 0 V (vss)"]
    }
    foreach name {unknown_pd_nan unknown_on_nan} {
        set value [figure $output $name]
        lappend results [list powerdown_$name [expr {$value eq "1"}] "'$value', expected 1 (NaN on out)"]
    }
    return $results
}

# PUSH AND SAG
# Slow slews (SR 0.2 V/us) between channels at 0.15 V and 0.40 V, with K 1e7 rad/s and p2 4e8 rad/s. With a flat
# window (E_PUSH 1 kV) the pair pushes C_PUSH SR onto the input node while out slews up, which holds the node
# C_PUSH SR (R_SOURCE + R_SWITCH) above its pin, 0.52 mV here. The sag grows by SAG_RATE a step while out is
# more than SR / K above the input on the way down, for the release time of the slewing case, and then decays
# with TAU_SAG. A sag held by a TAU_SAG of 1 s moves the settled output by its own value.
set terms_loop {+model_vos=0 +model_k_up=1e7 +model_p2_up=4e8 +model_k_down=1e7 +model_p2_down=4e8 +model_sr=2e5}
set terms_cases {
    push_flat {+model_c_push=100e-15 +model_e_push=1e3 +model_sag_rate=0 +model_r_source=10e3 +model_r_switch=16e3
        +model_c_input=0.3e-12}
    push_window {+model_c_push=100e-15 +model_e_push=0.1 +model_sag_rate=0 +model_r_source=10e3 +model_r_switch=16e3
        +model_c_input=0.3e-12}
    sag {+model_c_push=0 +model_sag_rate=1e5 +model_tau_sag=50e-9 +model_c_input=0}
    sag_held {+model_c_push=0 +model_sag_rate=1e4 +model_tau_sag=1 +model_c_input=0}
}

proc terms_checks {folder source} {
    global terms_bench terms_loop terms_cases
    lassign [compile $folder $source $terms_bench] program problem
    if {$program eq ""} {
        return [list [list terms_compile 0 $problem]]
    }
    set outputs {}
    dict for {name plusargs} $terms_cases {
        lassign [run [list vvp -n $program {*}$terms_loop {*}$plusargs]] status output message
        if {$status} {
            return [list [list terms_$name 0 "exit $status: $output $message"]]
        }
        set values {}
        foreach figure {push_a vin_before_v out_before_v rate_before_v_per_s vin_slewing_up_v sag_up_max_v sag_peak_v
                sag_later_v sag_end_v out_end_v} {
            set value [figure $output $figure]
            if {$value eq ""} {
                return [list [list terms_$name 0 "no value of $figure: $output $message"]]
            }
            dict set values $figure $value
        }
        dict set outputs $name $values
    }
    set results {}

    set rise [expr {[dict get $outputs push_flat vin_slewing_up_v] - 0.40}]
    set expected [expr {100e-15 * 2e5 * 26e3}]
    lappend results [list push_plateau [expr {[within $rise $expected 1e-4]}] \
        "the input node stands $rise V above its pin while out slews up, expected $expected V"]

    set values [dict get $outputs push_window]
    set window [expr {1.0 / cosh(([dict get $values vin_before_v] - [dict get $values out_before_v]) / 0.1) ** 2}]
    set expected [expr {100e-15 * $window * [dict get $values rate_before_v_per_s]}]
    lappend results [list push_window [expr {[within [dict get $values push_a] $expected 1e-9]}] \
        "the pair pushes [dict get $values push_a] A, expected $expected A from the state before"]

    set values [dict get $outputs sag]
    set release [expr {(0.25 - 2e5 / 1e7) / 2e5 + 1.0 / 4e8}]
    set expected [expr {1e5 * $release}]
    lappend results [list sag_rising [expr {[dict get $values sag_up_max_v] == 0.0}] \
        "the mirror sags by [dict get $values sag_up_max_v] V while out rises"]
    lappend results [list sag_growth [expr {[within [dict get $values sag_peak_v] $expected 5e-3]}] \
        "the sag peaks at [dict get $values sag_peak_v] V, expected $expected V"]
    set expected [expr {[dict get $values sag_peak_v] * exp(-100e-9 / 50e-9)}]
    lappend results [list sag_decay [expr {[within [dict get $values sag_later_v] $expected 1e-9]}] \
        "the sag is [dict get $values sag_later_v] V 100 ns after its peak, expected $expected V"]

    set values [dict get $outputs sag_held]
    set expected [expr {0.15 - [dict get $values sag_end_v]}]
    lappend results [list sag_in_loop [expr {[dict get $values sag_end_v] > 0.0
        && abs([dict get $values out_end_v] - $expected) <= 1e-7}] \
        "out settles at [dict get $values out_end_v] V under a sag of [dict get $values sag_end_v] V, expected $expected V"]
    return $results
}

# THE MODEL
foreach result [concat [settle_checks [file join $work model] $model_source] [powerdown_checks [file join $work model] $model_source] \
        [terms_checks [file join $work model] $model_source]] {
    check {*}$result
}

# A pole too fast for the fixed step stops the run
lassign [run [list vvp -n [file join $work model settle_tb.vvp] +model_p2_down=1e9]] status output message
check fast_pole_refused [expr {$status && [regexp {too fast for the 1.0 ns step} "$output $message"]
    && [figure $output t_up_us] eq ""}] "exit $status: $output $message"

# So does a term out of its range
foreach {name plusarg} {negative_push +model_c_push=-1e-15 zero_window +model_e_push=0 negative_sag +model_sag_rate=-1
        zero_recovery +model_tau_sag=0} {
    lassign [run [list vvp -n [file join $work model settle_tb.vvp] $plusarg]] status output message
    check ${name}_refused [expr {$status && [regexp {C_PUSH and SAG_RATE must not be negative} "$output $message"]
        && [figure $output t_up_us] eq ""}] "exit $status: $output $message"
}

# MUTANTS
# Each is the model with one slip written in, and at least one check above must fail on it.
set mutants {
    doubled_k {{slew_limit(k * (} {slew_limit(2.0 * k * (}}
    doubled_p2 {{return p2 * (} {return 2.0 * p2 * (}}
    halved_sr {{return drive > slew_rate ? slew_rate : (drive < -slew_rate ? -slew_rate : drive);}
        {return drive > 0.5 * slew_rate ? 0.5 * slew_rate : (drive < -0.5 * slew_rate ? -0.5 * slew_rate : drive);}}
    offset_sign {{input_node + vos - sag - output_node} {input_node - vos - sag - output_node}}
    loop_sign {{input_node + vos - sag - output_node} {output_node + sag - input_node - vos}}
    swapped_sets {{target > MID_RANGE} {target < MID_RANGE}}
    no_powerdown {{end else if (pd) begin} {end else if (1'b0) begin}}
    no_charge_share {{vin = vin + c_tap / c_bias * (tap - vin);} {vin = vin;}}
    ratio_dropped {{target += g_bias * ebias / r_bias;} {target += ebias / r_bias;}}
    tap_frozen {{tap = on[4] ? vin : ebias + (tap - ebias) * tap_decay;} {tap = on[4] ? vin : tap;}}
    bias_node_input {{capacitance = c_bias;} {capacitance = c_input;}}
    push_sign {{return c_push * window * window * rate_now;} {return -c_push * window * window * rate_now;}}
    push_flat {{return c_push * window * window * rate_now;} {return c_push * rate_now;}}
    push_dropped {{target = (target + push) / conductance;} {target = target / conductance;}}
    sag_rising {{k * (input_node + vos - output_node) < -slew_rate ?} {k * (input_node + vos - output_node) > slew_rate ?}}
    sag_held {{: sag * sag_decay;} {: sag;}}
    sag_outside_loop {{input_node + vos - sag - output_node} {input_node + vos - output_node}}
}
set original [read_text $model_source]
dict for {name change} $mutants {
    lassign $change before after
    if {[string first $before $original] < 0} {
        check mutant_$name 0 "the model no longer contains '$before'"
        continue
    }
    set folder [file join $work mutant_$name]
    file mkdir $folder
    set source [file join $folder lucamux_model.sv]
    write_text $source [string map [list $before $after] $original]
    set caught {}
    foreach result [concat [settle_checks $folder $source] [powerdown_checks $folder $source] [terms_checks $folder $source]] {
        lassign $result check_name condition
        if {!$condition} {
            lappend caught $check_name
        }
    }
    check mutant_${name}_caught [expr {[llength $caught] > 0}] "every check passes on the model with '$after'"
    if {[llength $caught] > 0} {
        puts "  caught by [join $caught {, }]"
    }
}

# BENCH FIGURES FROM LOGS
# The canned logs are one ss_cold run. Variants are written to the work folder.
set loop_log [file join $cases model_loop.log]
set settle_log [file join $cases model_settle.log]
set step_log [file join $cases model_step.log]
set model_log [file join $cases model_model.log]
set bias_log [file join $cases model_bias.log]
set bias_model_log [file join $cases model_bias_model.log]

proc judge {loop settle step model bias bias_model} {
    global bench
    return [run [list tclsh $bench judge --loop $loop --settle $settle --step $step --model $model --bias $bias \
        --bias-model $bias_model]]
}

proc variant {name source pattern replacement} {
    global work
    set text [read_text $source]
    set count [regsub -line -all $pattern $text $replacement text]
    set path [file join $work $name]
    write_text $path $text
    return [list $path $count]
}

proc printed_misses {output expected tolerance} {
    set misses {}
    dict for {name value} $expected {
        set printed [figure $output $name]
        if {$printed eq "" || [relative_error $printed $value] > $tolerance} {
            lappend misses "$name '$printed', expected $value"
        }
    }
    return $misses
}

# KNOWN DIVIDER
# A bias log written from chosen parameters: a 2/9 ratio on a 1.8 V line, 200 kOhm, 250 fF and 100 fF of it on tap,
# which lifts inp from 0.15 V to 0.81 V at the switch. The bias model log repeats the transistors' times.
set ratio [expr {2.0 / 9.0}]
set line 1.8
set before 0.15
set final [expr {$ratio * $line}]
set tau [expr {200e3 * 250e-15}]
set start [expr {$before + 100e-15 / 250e-15 * ($line - $before)}]
set current_ua [expr {$line * $ratio * (1.0 - $ratio) / 200e3 * 1e6}]
set known_bias_log [file join $work known_bias.log]
write_text $known_bias_log [join [list \
    "t_up_us = 0.6" "t_down_us = 0.55" "line_v = 1.8" [format "inp_final_v = %.12g" $final] \
    [format "line_ua = %.12g" $current_ua] "inp_before_v = 0.15" "tap_before_v = 1.8" \
    "tail_first_mv = 100" [format "tail_first_us = %.12g" [expr {$tau * log(($start - $final) / 0.1) * 1e6}]] \
    "tail_second_mv = 25" [format "tail_second_us = %.12g" [expr {$tau * log(($start - $final) / 0.025) * 1e6}]] \
    ""] \n]
set known_bias_model_log [file join $work known_bias_model.log]
write_text $known_bias_model_log "t_up_us = 0.6\nt_down_us = 0.55\n"

lassign [judge $loop_log $settle_log $step_log $model_log $known_bias_log $known_bias_model_log] status output message
set misses [printed_misses $output [dict create g_bias $ratio r_bias_kohm 200.0 c_bias_ff 250.0 c_tap_ff 100.0 \
    tau_bias_ns 50.0] 1e-5]
check bias_fit_known_answer [expr {!$status && [llength $misses] == 0 && [figure $output bias_settle_err_pct] == 0.0}] \
    "exit $status: [join $misses {; }] $message"

# KNOWN PUSH AND SAG
# A step log written from chosen parameters: 40 fF of push at balance falling off with sech^2(e / 80 mV), read at
# 5 and 60 mV, a closed channel of 12.5 kOhm, and a sag of d2 recovering with 40 ns from 20 mV at 0.3 us. The
# model log says that the model ran with a sag rate of 50 mV/us.
proc sech2 {value} {
    return [expr {1.0 / cosh($value) ** 2}]
}
set known_step_log [file join $work known_step.log]
write_text $known_step_log [join [list \
    "r_switch_kohm = 12.5" \
    [format "push_near_ff = %.12g" [expr {40.0 * [sech2 [expr {5.0 / 80.0}]]}]] \
    [format "push_far_ff = %.12g" [expr {40.0 * [sech2 [expr {60.0 / 80.0}]]}]] \
    "mirror_first_mv = 20" "mirror_first_us = 0.3" \
    "mirror_second_mv = 5" [format "mirror_second_us = %.12g" [expr {0.3 + 0.04 * log(4.0)}]] \
    ""] \n]
lassign [variant known_sag_model.log $model_log {^sag_rate = .*$} {sag_rate = 5e4}] known_model_log count
lassign [judge $loop_log $settle_log $known_step_log $known_model_log $bias_log $bias_model_log] status output message
set misses [printed_misses $output [dict create r_switch_kohm 12.5 c_push_ff 40.0 e_push_mv 80.0 tau_sag_ns 40.0 \
    sag_rate_mv_per_us 50.0] 1e-5]
check step_fit_known_answer [expr {$count == 1 && !$status && [llength $misses] == 0}] \
    "exit $status: [join $misses {; }] $message"

# CANNED RUN
lassign [judge $loop_log $settle_log $step_log $model_log $bias_log $bias_model_log] status output message
set canned_output $output
set pi [expr {acos(-1.0)}]
set wc_up [expr {2.0 * $pi * 1.831231e6}]
set margin_up [expr {73.4293 * $pi / 180.0}]
set wc_down [expr {2.0 * $pi * 1.83418e6}]
set margin_down [expr {74.0242 * $pi / 180.0}]
set channel_error [expr {100.0 * max(abs(0.48400347 - 0.508576) / 0.508576, abs(0.597782899 - 0.59495) / 0.59495)}]
set bias_error [expr {100.0 * max(abs(0.61761289 - 0.649705) / 0.649705, abs(0.547222737 - 0.55746) / 0.55746)}]
set bias_ratio [expr {0.3600309 / 1.62}]
set bias_resistance [expr {$bias_ratio * (1.0 - $bias_ratio) * 1.62 / 1.30292e-6}]
set bias_tau [expr {(0.158725 - 0.084214) * 1e-6 / log(79.89655 / 19.9741375)}]
set bias_start [expr {0.3600309 + 0.07989655 * exp(0.084214e-6 / $bias_tau)}]
set expected [dict create wc_up $wc_up k_up [expr {$wc_up / sin($margin_up)}] p2_up [expr {$wc_up * tan($margin_up)}] \
    wc_down $wc_down k_down [expr {$wc_down / sin($margin_down)}] p2_down [expr {$wc_down * tan($margin_down)}] \
    vos_mv 0.25998066702 sr_v_per_us 0.73734893564 t_up_transistors_us 0.508576 t_down_transistors_us 0.59495 \
    g_bias $bias_ratio r_bias_kohm [expr {$bias_resistance * 1e-3}] tau_bias_ns [expr {$bias_tau * 1e9}] \
    c_bias_ff [expr {$bias_tau / $bias_resistance * 1e15}] \
    c_tap_ff [expr {$bias_tau / $bias_resistance * ($bias_start - 0.1500001) / (1.62 - 0.1500001) * 1e15}] \
    t_bias_up_transistors_us 0.649705 t_bias_down_model_us 0.547222737 \
    r_switch_kohm 16.77284579 tau_sag_ns [expr {(0.419338 - 0.358315) * 1e3 / log(27.905325 / 6.97633125)}] \
    sag_rate_mv_per_us 39.0204468 undershoot_down_model_mv 0.669851027 undershoot_down_transistors_mv 0.6699 \
    bias_settle_err_pct $bias_error settle_err_pct [expr {max($channel_error, $bias_error)}]]
set misses [printed_misses $output $expected 1e-5]
check judge_figures [expr {!$status && [llength $misses] == 0}] "exit $status: [join $misses {; }] $message"

# the printed push parameters give back both readings of the canned step log
set push [figure $output c_push_ff]
set width [figure $output e_push_mv]
check push_readings [expr {$push ne "" && $width ne ""
    && [relative_error [expr {$push * [sech2 [expr {5.0 / $width}]]}] 41.998811254] < 1e-5
    && [relative_error [expr {$push * [sech2 [expr {60.0 / $width}]]}] 27.670483524] < 1e-5}] \
    "c_push_ff '$push', e_push_mv '$width'"

# the worst step sets the figure, in either order and either sign, among the channels' and the bias channel's
set t_up 0.508576
set t_down 0.59495
foreach {name up down bias_up bias_down worst bias_worst} {
    up_worse_slow 1.10 0.95 1.0 1.0 10.0 0.0
    down_worse_slow 1.05 1.10 1.0 1.0 10.0 0.0
    up_worse_fast 0.90 1.05 1.0 1.0 10.0 0.0
    down_worse_fast 0.95 0.90 1.0 1.0 10.0 0.0
    bias_up_worse_slow 1.05 0.95 1.12 1.0 12.0 12.0
    bias_down_worse_fast 0.95 1.05 1.0 0.88 12.0 12.0
    bias_better 1.05 0.90 0.95 1.04 10.0 5.0
} {
    set path [file join $work model_$name.log]
    write_text $path [format "t_up_us = %.9g\nt_down_us = %.9g\novershoot_down_v = 0.00067\nsag_rate = 39020\n" \
        [expr {$t_up * $up}] [expr {$t_down * $down}]]
    set bias_path [file join $work bias_model_$name.log]
    write_text $bias_path [format "t_up_us = %.9g\nt_down_us = %.9g\n" [expr {0.6 * $bias_up}] [expr {0.55 * $bias_down}]]
    lassign [judge $loop_log $settle_log $step_log $path $known_bias_log $bias_path] status output message
    set value [figure $output settle_err_pct]
    set bias_value [figure $output bias_settle_err_pct]
    check worst_step_$name [expr {!$status && $value ne "" && abs($value - $worst) < 1e-3 && $bias_value ne ""
        && abs($bias_value - $bias_worst) < 1e-3}] "settle_err_pct '$value', expected $worst, bias_settle_err_pct '$bias_value', expected $bias_worst: $message"
}

# the slower slope sets SR, in either order
lassign [variant settle_up_faster.log $settle_log {^sr_up_v_per_us = .*$} {sr_up_v_per_us = 8.0e-01}] path count
lassign [judge $loop_log $path $step_log $model_log $bias_log $bias_model_log] status output message
set value [figure $output sr_v_per_us]
check sr_slower_down [expr {$count == 1 && !$status && $value ne "" && abs($value - 0.756487) < 1e-5}] "sr_v_per_us '$value': $message"
lassign [variant settle_down_slower.log $settle_log {^sr_down_v_per_us = .*$} {sr_down_v_per_us = 6.5e-01}] path count
lassign [judge $loop_log $path $step_log $model_log $bias_log $bias_model_log] status output message
set value [figure $output sr_v_per_us]
check sr_slower_down_lowered [expr {$count == 1 && !$status && $value ne "" && abs($value - 0.65) < 1e-5}] "sr_v_per_us '$value': $message"
check sr_slower_up [expr {[figure $canned_output sr_v_per_us] == 0.737349}] "the canned slopes give another SR"

# a margin past the fit limit is fitted at the limit, and said so
lassign [variant margin_past_limit.log $loop_log {^pm_low_deg = .*$} {pm_low_deg = 95.0}] path count
lassign [judge $path $settle_log $step_log $model_log $bias_log $bias_model_log] status output message
set limit [expr {85.0 * $pi / 180.0}]
check margin_past_fit_limit [expr {$count == 1 && !$status && [figure $output pm_down_deg] == 95.0
    && [relative_error [figure $output k_down] [expr {$wc_down / sin($limit)}]] < 1e-5
    && [relative_error [figure $output p2_down] [expr {$wc_down * tan($limit)}]] < 1e-5
    && [regexp -line {^note: the down margin of 95.0 deg is past the two-pole fit} $output]
    && ![regexp {note: the up margin} $output]}] "exit $status: $output $message"

# BROKEN INPUTS
# Each must end the bench with an error and no figure.
set canned [dict create loop $loop_log settle $settle_log step $step_log model $model_log bias $bias_log \
    bias_model $bias_model_log]
set broken {}
foreach {name source reason} {
    missing_loop loop {loop log .* is missing}
    missing_step step {step log .* is missing}
    missing_model model {model log .* is missing}
    missing_bias bias {bias log .* is missing}
    missing_bias_model bias_model {bias model log .* is missing}
} {
    lappend broken $name [dict values [dict replace $canned $source [file join $work absent.log]]] $reason
}
foreach {name source pattern replacement reason} {
    garbled_crossover loop {^fu_low_hz = .*$} {fu_low_hz = 1.83x4e+06} {not a number}
    nan_margin loop {^pm_high_deg = .*$} {pm_high_deg = nan} {not a number}
    no_margin loop {^pm_low_deg = .*$} {} {no value of pm_low_deg}
    negative_margin loop {^pm_low_deg = .*$} {pm_low_deg = -5.0} {not stable}
    no_offset loop {^vos_mv = .*$} {} {no value of vos_mv}
    failed_measure settle {^t_down_us = .*$} "meas tran tin_down when err_down=0.00025 cross=last failed!\nt_down_us = 0.5" {reports a failure}
    spice_error settle {^t_up_us = .*$} "Error: measure  tin_up  when(WHEN) : out of interval\nt_up_us = 0.5" {reports a failure}
    lost_vector settle {^sr_up_v_per_us = .*$} "Warning from checkvalid: vector tslew2_up is not available or has zero length." {reports a failure}
    no_transistor_time settle {^t_up_us = .*$} {} {no value of t_up_us}
    zero_transistor_time settle {^t_down_us = .*$} {t_down_us = 0} {settle in 0}
    reversed_slope settle {^sr_down_v_per_us = .*$} {sr_down_v_per_us = -7.5e-01} {wrong order}
    no_undershoot settle {^undershoot_down_mv = .*$} {} {no value of undershoot_down_mv}
    garbled_push step {^push_near_ff = .*$} {push_near_ff = 4.19O8e+01} {not a number}
    failed_push step {^push_far_ff = .*$} "meas tran tpush_far when v(out)=0.34 rise=1 failed!\npush_far_ff = 27.7" {reports a failure}
    no_switch step {^r_switch_kohm = .*$} {} {no value of r_switch_kohm}
    zero_switch step {^r_switch_kohm = .*$} {r_switch_kohm = 0} {closed channel measures 0}
    push_without_window step {^push_far_ff = .*$} {push_far_ff = 4.5e+01} {no window about balance}
    negative_push step {^push_near_ff = .*$} {push_near_ff = -4.2e+01} {no window about balance}
    reversed_mirror step {^mirror_second_us = .*$} {mirror_second_us = 3.0e-01} {no recovering sag}
    no_model_time model {^t_down_us = .*$} {} {no value of t_down_us}
    garbled_model_time model {^t_up_us = .*$} {t_up_us = 0.49.5} {not a number}
    no_sag_rate model {^sag_rate = .*$} {} {no value of sag_rate}
    garbled_sag_rate model {^sag_rate = .*$} {sag_rate = 3.9e4.1} {not a number}
    negative_sag_rate model {^sag_rate = .*$} {sag_rate = -1} {ran with a sag rate of -1}
    no_line_current bias {^line_ua = .*$} {} {no value of line_ua}
    zero_line_current bias {^line_ua = .*$} {line_ua = 0} {gives 0\.0 uA}
    garbled_tail_time bias {^tail_first_us = .*$} {tail_first_us = 8.4O18e-02} {not a number}
    failed_tail bias {^tail_second_us = .*$} "meas tran ttail_second when excess=tail_second_v fall=1 failed!\ntail_second_us = 0.16" {reports a failure}
    reversed_tail bias {^tail_second_us = .*$} {tail_second_us = 5.0e-02} {no falling tail}
    inp_above_line bias {^inp_final_v .*$} {inp_final_v = 1.7} {no divider}
    tap_below_start bias {^tap_before_v .*$} {tap_before_v = 0.4} {outside inp}
    zero_bias_time bias {^t_up_us = .*$} {t_up_us = 0} {settle in 0\.0 us on the up step between channel 0 and the bias channel}
    no_bias_model_time bias_model {^t_up_us = .*$} {} {no value of t_up_us}
    garbled_bias_model_time bias_model {^t_down_us = .*$} {t_down_us = nan} {not a number}
} {
    lassign [variant $name.log [dict get $canned $source] $pattern $replacement] path count
    if {$count != 1} {
        check broken_$name 0 "the canned $source log has $count lines matching $pattern"
        continue
    }
    lappend broken $name [dict values [dict replace $canned $source $path]] $reason
}
write_text [file join $work empty.log] ""
lappend broken empty_settle [dict values [dict replace $canned settle [file join $work empty.log]]] {no value of t_up_us}
foreach {name logs reason} $broken {
    lassign [judge {*}$logs] status output message
    check broken_$name [expr {$status && [string trim $output] eq "" && [regexp -- $reason $message]}] \
        "exit $status, output '$output', message '$message'"
}

# judge needs all six logs
lassign [run [list tclsh $bench judge --loop $loop_log --settle $settle_log --step $step_log --model $model_log \
    --bias $bias_log]] status output message
check judge_without_bias_model [expr {$status && [regexp {judge needs --bias-model} $message]}] "exit $status: $message"
lassign [run [list tclsh $bench judge --loop $loop_log --settle $settle_log --model $model_log --bias $bias_log \
    --bias-model $bias_model_log]] status output message
check judge_without_step [expr {$status && [regexp {judge needs --step} $message]}] "exit $status: $message"

# REFIT
# The model fitted again to the canned transistor logs gives the canned figures, its undershoot after the falling
# channel switch within the fit's tolerance of the transistors'.
proc refit {name settle} {
    global bench work loop_log step_log bias_log
    return [run [list tclsh $bench refit --loop $loop_log --settle $settle --step $step_log --bias $bias_log \
        --dir [file join $work $name]]]
}
lassign [refit refit_canned $settle_log] status output message
set misses {}
foreach line [split $canned_output \n] {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value] && ([figure $output $name] eq ""
            || [relative_error [figure $output $name] $value] > 1e-5 && abs([figure $output $name] - $value) > 1e-9)} {
        lappend misses "$name '[figure $output $name]', canned $value"
    }
}
set undershoot [figure $output undershoot_down_model_mv]
check refit_canned [expr {!$status && [llength $misses] == 0 && $undershoot ne ""
    && [relative_error $undershoot 0.6699] <= 1e-3}] "exit $status: [join $misses {; }] $message"

# a transistor undershoot short of the model's own needs no sag
lassign [variant settle_small_undershoot.log $settle_log {^undershoot_down_mv = .*$} {undershoot_down_mv = 0.05}] path count
lassign [refit refit_no_sag $path] status output message
check refit_no_sag [expr {$count == 1 && !$status && [figure $output sag_rate_mv_per_us] == 0.0
    && [regexp -line {^note: the model undershoots by .* without sag} $output]}] "exit $status: $output $message"

lassign [run [list tclsh $bench refit --loop $loop_log --settle $settle_log --step $step_log --bias $bias_log]] status output message
check refit_without_dir [expr {$status && [regexp {refit needs --dir} $message]}] "exit $status: $message"

# A run without its tools or files ends before any simulation
set present [file join $cases model_loop.log]
lassign [run [list tclsh $bench run --header $present --netlist $present --stdcells $present --dir [file join $work no_ngspice] \
    --ngspice [file join $work absent ngspice]]] status output message
check run_without_ngspice [expr {$status && [regexp {ngspice is not on this machine} $message]}] "exit $status: $message"
lassign [run [list tclsh $bench run --header [file join $work absent.spice] --netlist $present --stdcells $present \
    --dir [file join $work no_header]]] status output message
check run_without_header [expr {$status && [regexp {header file .* is missing} $message]}] "exit $status: $message"
lassign [run [list tclsh $bench run --netlist $present --stdcells $present --dir [file join $work no_header]]] status output message
check run_without_any_header [expr {$status && [regexp {no model header} $message]}] "exit $status: $message"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
