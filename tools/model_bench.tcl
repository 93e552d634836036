#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] common.tcl]

# SETTINGS
set range_low 0.15
set range_high 0.40
set range_middle 0.275
set source_ohms 10k
set load 2p
set switch_up_us 5
set switch_down_us 10
set stop_us 15
set final_before_us 0.02   ;# final value read this long before the next switch, as in benches/settle.sp
set band_fraction 1e-3
set slew_from 0.3          ;# SR is the mean slope between these fractions of the step, clear of the switch glitch
set slew_to 0.7
set fit_margin_limit 85.0  ;# deg; a larger margin has no two-pole equivalent and is fitted as this one
set bias_line_idle 0.9     ;# V, the bias line while another channel is selected
set bias_line_top {min(1.8, vdd_bias)}   ;# the line's top input, never above its own supply
set tail_first 0.5         ;# the tail of inp is timed where its excess falls to these fractions of its peak,
set tail_second 0.125      ;# after tap_sw has shared tap's charge and before the buffer kicks inp at the end of its slew
set push_near 0.005        ;# V, differential inputs at which the pair's push is read on the rising step
set push_far 0.06
set mirror_first 0.25      ;# the mirror's recovery is timed where the sag of d2 falls to these fractions of its peak,
set mirror_second 0.0625   ;# late enough that the pair is back in balance
set step_up_us 0.1         ;# ideal steps of the lone buffer
set step_down_us 1.1
set step_stop_us 2.1
set sag_fit_tolerance 1e-3 ;# relative, on the undershoot of the falling channel switch
set sag_fit_runs 30
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh tools/model_bench.tcl \[run\] \[--header FILE --netlist FILE --dir DIR --stdcells FILE\]
       tclsh tools/model_bench.tcl refit --loop LOG --settle LOG --step LOG --bias LOG --dir DIR
       tclsh tools/model_bench.tcl judge --loop LOG --settle LOG --step LOG --model LOG --bias LOG --bias-model LOG

run measures the path at this corner in ngspice (the buffer's loop and offset, a channel-switch step, a step
to the bias channel and back, and the lone buffer stepped from an ideal source with a closed channel beside
it), fits the model to it, runs the model through both steps in Icarus and prints the parameters and the
settling times. The mirror's sag rate is fitted in Icarus until the model's undershoot after the falling
channel switch matches the transistors'. settle_err_pct is the worst of |t_model - t_transistors| /
t_transistors over the four up and down steps, and bias_settle_err_pct that of the bias channel's two.
refit takes the four transistor logs of a run and fits and runs the model again, in DIR/model. judge reads
the six logs of a run and prints the same figures."
    exit 2
}

# OPTIONS
proc parse_options {arguments} {
    global env
    set options [dict create command run header "" netlist "" dir "" stdcells "" ngspice ngspice iverilog iverilog \
        vvp vvp loop "" settle "" step "" model "" bias "" bias-model ""]
    if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
        set arguments [lassign $arguments command]
        if {$command ni {run refit judge}} {
            usage
        }
        dict set options command $command
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        if {[llength $arguments] == 0} {
            usage
        }
        set arguments [lassign $arguments value]
        switch -- $flag {
            --header - --netlist - --dir - --stdcells - --ngspice - --iverilog - --vvp - --loop - --settle - --step -
            --model - --bias - --bias-model {
                dict set options [string range $flag 2 end] $value
            }
            default { usage }
        }
    }

    set needs [dict create judge {loop settle step model bias bias-model} refit {loop settle step bias dir}]
    if {[dict exists $needs [dict get $options command]]} {
        foreach key [dict get $needs [dict get $options command]] {
            if {[dict get $options $key] eq ""} {
                fail "[dict get $options command] needs --$key"
            }
        }
        if {[dict get $options dir] ne ""} {
            dict set options dir [file normalize [dict get $options dir]]
        }
        return $options
    }

    # environment defaults
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {[dict get $options $key] eq "" && [info exists env($name)]} {
            dict set options $key $env($name)
        }
    }
    if {[dict get $options stdcells] eq "" && [info exists env(PDK_ROOT)]} {
        dict set options stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    }
    foreach {key what} {header "model header (--header or SIGNOFF_HEADER)" netlist "leaf netlist (--netlist or SIGNOFF_NETLIST)"
            dir "work folder (--dir or SIGNOFF_DIR)" stdcells "standard-cell netlist (--stdcells or PDK_ROOT)"} {
        if {[dict get $options $key] eq ""} {
            fail "no $what"
        }
    }

    # ngspice runs in its own folder, so every path it is given must be absolute
    foreach key {header netlist dir stdcells} {
        dict set options $key [file normalize [dict get $options $key]]
    }
    foreach key {header netlist stdcells} {
        if {![file readable [dict get $options $key]]} {
            fail "the $key file [dict get $options $key] is missing"
        }
    }
    return $options
}

# DECKS
proc deck_head {options title} {
    global root
    return [list "* $title" \
        ".include \"[dict get $options header]\"" \
        ".include \"[dict get $options netlist]\"" \
        ".include \"[dict get $options stdcells]\"" \
        ".include \"$root/spice/lucamux.spice\""]
}

# The buffer in unity gain at both range ends, each loop opened at fb by a Middlebrook probe (voltage and
# current injection on equal copies, as in benches/stability.sp), and a plain copy at mid-range for the offset
proc loop_deck {options} {
    global range_low range_high range_middle source_ohms load
    set lines [deck_head $options "lucamux model bench: buffer loop at both range ends, offset at mid-range"]
    lappend lines "" "* SUPPLY, REFERENCE AND MODE" \
        "vvdd vdd 0 {vdd}" \
        "ibias vdd ibias 10u" \
        "vpd pd 0 0" \
        "vpdb pd_b 0 {vdd}"
    lappend lines "" "* BIAS, five equal copies of 2 uA from one 10 uA reference"
    foreach copy {1 2 3 4 5} {
        lappend lines "xbias$copy ibias iref$copy pd pd_b vdd 0 bias"
    }
    set copy 0
    foreach {end level} [list low $range_low high $range_high] {
        lappend lines "" "* [string toupper $end] END, voltage (v) and current (i) injection"
        lappend lines "vsrc$end src$end 0 $level"
        foreach injection {v i} {
            incr copy
            set tag $end$injection
            lappend lines "rsrc$tag src$end inp$tag $source_ohms" \
                "xbuf$tag inp$tag fbs$tag out$tag iref$copy pd pd_b vdd 0 buffer" \
                "cload$tag out$tag 0 $load"
            if {$injection eq "v"} {
                lappend lines "vz$tag fbs$tag out$tag dc 0 ac 1"
            } else {
                lappend lines "vz$tag fbs$tag out$tag dc 0" "iz$tag 0 fbs$tag dc 0 ac 1"
            }
        }
    }
    lappend lines "" "* MID-RANGE" \
        "vsrcmid srcmid 0 $range_middle" \
        "rsrcmid srcmid inpmid $source_ohms" \
        "xbufmid inpmid outmid outmid iref5 pd pd_b vdd 0 buffer" \
        "cloadmid outmid 0 $load"
    lappend lines "" ".control" "set num_threads=1" "op" \
        "let vos_mv = (v(outmid) - v(srcmid)) * 1e3" \
        "print vos_mv" \
        "ac dec 40 1k 10g"
    foreach end {low high} {
        # Tv = -v(out)/v(fbs) and Ti = i_out/i_in, where i(vz) flows from fbs into out
        lappend lines "let tv$end = -v(out${end}v)/v(fbs${end}v)" \
            "let ti$end = i(vz${end}i)/(1 - i(vz${end}i))" \
            "let t$end = (tv$end*ti$end - 1)/(tv$end + ti$end + 2)" \
            "let db$end = db(t$end)" \
            "let ph$end = 180/pi*cph(t$end)" \
            "meas ac fu_$end when db$end=0" \
            "meas ac phu_$end find ph$end at=fu_$end" \
            "let fu_${end}_hz = fu_$end" \
            "let pm_${end}_deg = 180 + phu_$end" \
            "print fu_${end}_hz pm_${end}_deg"
    }
    lappend lines ".endc" ".end"
    return $lines
}

# The whole chip with out into the ADC's load, the select pin TOGGLED up at switch_up_us and down at
# switch_down_us, and the settling time of both steps to a band given as an ngspice expression. PARAMETERS are
# deck lines put after the includes.
proc switch_deck {options title parameters pin_levels line_level toggled band} {
    global source_ohms load switch_up_us switch_down_us stop_us final_before_us
    set final_up [expr {$switch_down_us - $final_before_us}]u
    set final_down [expr {$stop_us - $final_before_us}]u
    set lines [deck_head $options $title]
    lappend lines {*}$parameters
    lappend lines "" "* SUPPLIES AND REFERENCE" \
        "vvdd vdd 0 {vdd}" \
        "vdrv vdd_drv 0 {vdd}" \
        "vvdd_bias vdd_bias 0 {vdd_bias}" \
        "ibias vdd ibias 2u"
    lappend lines "" "* CHANNEL SOURCES AND THE BIAS LINE"
    foreach pin {0 1 2 3} level $pin_levels {
        lappend lines "vs$pin s$pin 0 $level" "rs$pin s$pin in$pin $source_ohms"
    }
    lappend lines "vline line 0 $line_level" "rline line ebias $source_ohms"
    lappend lines "" "* DIGITAL PINS: $toggled up at ${switch_up_us} us, down at ${switch_down_us} us" "ven en_src 0 {vdd}"
    foreach pin {sel2 sel1 sel0} {
        if {$pin eq $toggled} {
            lappend lines "v$pin ${pin}_src 0 pwl(0 0 ${switch_up_us}u 0 [expr {$switch_up_us + 0.001}]u {vdd} ${switch_down_us}u {vdd} [expr {$switch_down_us + 0.001}]u 0)"
        } else {
            lappend lines "v$pin ${pin}_src 0 0"
        }
    }
    lappend lines "xben en en_src vdd_drv 0 sg13g2_buf_1"
    foreach pin {sel2 sel1 sel0} {
        lappend lines "xb$pin $pin ${pin}_src vdd_drv 0 sg13g2_buf_1"
    }
    lappend lines "" "xdut in0 in1 in2 in3 ebias out ibias en sel2 sel1 sel0 vdd vdd_bias 0 lucamux" "cadc out 0 $load" \
        "" ".tran 2n ${stop_us}u"
    lappend lines "" ".control" "set num_threads=1" "run" \
        "meas tran vfinal_up find v(out) at=$final_up" \
        "meas tran vfinal_down find v(out) at=$final_down" \
        "let band = $band" \
        "let err_up = abs(v(out) - vfinal_up)" \
        "let err_down = abs(v(out) - vfinal_down)" \
        "meas tran tin_up when err_up=band cross=last from=${switch_up_us}u to=$final_up" \
        "meas tran tin_down when err_down=band cross=last from=${switch_down_us}u to=$final_down" \
        "let t_up_us = (tin_up - ${switch_up_us}u) * 1e6" \
        "let t_down_us = (tin_down - ${switch_down_us}u) * 1e6" \
        "print t_up_us t_down_us"
    return $lines
}

# A copy of benches/settle.sp with the slope of out added
proc settle_deck {options} {
    global range_low range_high range_middle switch_up_us switch_down_us stop_us final_before_us
    global band_fraction slew_from slew_to bias_line_idle
    set step [expr {$range_high - $range_low}]
    set final_up [expr {$switch_down_us - $final_before_us}]u
    set final_down [expr {$stop_us - $final_before_us}]u
    set up_first [expr {$range_low + $slew_from * $step}]
    set up_second [expr {$range_low + $slew_to * $step}]
    set down_first [expr {$range_high - $slew_from * $step}]
    set down_second [expr {$range_high - $slew_to * $step}]
    set slope_swing [expr {($slew_to - $slew_from) * $step}]
    set lines [switch_deck $options "lucamux model bench: settling after a channel switch, 0.15 V to 0.40 V and back" {} \
        [list $range_low $range_high $range_middle $range_middle] $bias_line_idle sel0 [expr {$band_fraction * $step}]]
    lappend lines "meas tran out_min_down min v(out) from=${switch_down_us}u to=$final_down" \
        "let undershoot_down_mv = (vfinal_down - out_min_down) * 1e3" \
        "print undershoot_down_mv" \
        "meas tran tslew1_up when v(out)=$up_first rise=1 from=${switch_up_us}u to=$final_up" \
        "meas tran tslew2_up when v(out)=$up_second rise=1 from=${switch_up_us}u to=$final_up" \
        "meas tran tslew1_down when v(out)=$down_first fall=1 from=${switch_down_us}u to=$final_down" \
        "meas tran tslew2_down when v(out)=$down_second fall=1 from=${switch_down_us}u to=$final_down" \
        "let sr_up_v_per_us = $slope_swing / (tslew2_up - tslew1_up) * 1e-6" \
        "let sr_down_v_per_us = $slope_swing / (tslew2_down - tslew1_down) * 1e-6" \
        "print sr_up_v_per_us sr_down_v_per_us" \
        ".endc" ".end"
    return $lines
}

# Channel 0 at the bottom of the range to the bias channel with its line at the top input and back, as in
# benches/bias_settle.sp, with the divider's figures added. The band is 0.1% of the step between the finals.
proc bias_deck {options} {
    global range_low range_middle switch_up_us switch_down_us stop_us final_before_us
    global band_fraction bias_line_top tail_first tail_second
    set final_up [expr {$switch_down_us - $final_before_us}]u
    set before [expr {$switch_up_us - $final_before_us}]u
    set lines [switch_deck $options "lucamux model bench: settling between channel 0 and the bias channel at its top input" \
        [list ".param vtop='$bias_line_top'"] [list $range_low $range_middle $range_middle $range_middle] {{vtop}} sel2 \
        "abs(vfinal_up - vfinal_down) * $band_fraction"]
    lappend lines "" "* DIVIDER" \
        "meas tran line_v find v(line) at=$final_up" \
        "meas tran inp_final_v find v(xdut.inp) at=$final_up" \
        "meas tran line_current find i(vline) at=$final_up" \
        "let line_ua = -line_current * 1e6" \
        "meas tran inp_before_v find v(xdut.inp) at=$before" \
        "meas tran tap_before_v find v(xdut.xdiv.tap) at=$before" \
        "print line_ua"
    lappend lines "" "* TAIL OF INP" \
        "let excess = v(xdut.inp) - inp_final_v" \
        "meas tran excess_peak max excess from=${switch_up_us}u to=$final_up" \
        "let tail_first_v = excess_peak * $tail_first" \
        "let tail_second_v = excess_peak * $tail_second" \
        "meas tran ttail_first when excess=tail_first_v fall=1 from=${switch_up_us}u to=$final_up" \
        "meas tran ttail_second when excess=tail_second_v fall=1 from=${switch_up_us}u to=$final_up" \
        "let tail_first_mv = tail_first_v * 1e3" \
        "let tail_second_mv = tail_second_v * 1e3" \
        "let tail_first_us = (ttail_first - ${switch_up_us}u) * 1e6" \
        "let tail_second_us = (ttail_second - ${switch_up_us}u) * 1e6" \
        "print tail_first_mv tail_first_us tail_second_mv tail_second_us" \
        ".endc" ".end"
    return $lines
}

# The buffer alone in unity gain, stepped from an ideal source. Its input current is then the pair's push onto
# the input node, and d2 shows the load mirror's sag. Beside it, channel 0's path is closed at the top of the
# range with its input node held 1 mV above the pin.
proc step_deck {options} {
    global range_low range_high load push_near push_far mirror_first mirror_second step_up_us step_down_us step_stop_us
    set final [expr {$step_stop_us - 0.01}]u
    set lines [deck_head $options "lucamux model bench: buffer stepped from an ideal source, and a closed channel"]
    lappend lines "" "* SUPPLY, REFERENCE AND MODE" \
        "vvdd vdd 0 {vdd}" \
        "ibias vdd ibias 2u" \
        "vpd pd 0 0" \
        "vpdb pd_b 0 {vdd}" \
        "xbias ibias iref pd pd_b vdd 0 bias"
    lappend lines "" "* BUFFER, up at ${step_up_us} us and down at ${step_down_us} us" \
        "vstep inp 0 pwl(0 $range_low ${step_up_us}u $range_low [expr {$step_up_us + 0.001}]u $range_high ${step_down_us}u $range_high [expr {$step_down_us + 0.001}]u $range_low)" \
        "xbuf inp out out iref pd pd_b vdd 0 buffer" \
        "cload out 0 $load"
    lappend lines "" "* CHANNEL" \
        "vpin pin 0 $range_high" \
        "xesd pin core vdd 0 esd_in" \
        "xsw core node shunt vdd 0 vdd 0 tsw" \
        "vnode node 0 [expr {$range_high + 0.001}]" \
        "vshunt shunt 0 $range_high" \
        "" ".tran 1n ${step_stop_us}u"
    lappend lines "" ".control" "set num_threads=1" "op" \
        "let r_switch_kohm = -1e-3 / i(vnode) * 1e-3" \
        "print r_switch_kohm" \
        "run"
    lappend lines "" "* PUSH, i(vstep) being the current that the buffer's input drives into the source" \
        "let slope = deriv(v(out))"
    foreach {name difference} [list near $push_near far $push_far] {
        lappend lines "meas tran tpush_$name when v(out)=[expr {$range_high - $difference}] rise=1 from=${step_up_us}u to=${step_down_us}u" \
            "meas tran ipush_$name find i(vstep) at=tpush_$name" \
            "meas tran slope_$name find slope at=tpush_$name" \
            "let push_${name}_ff = ipush_$name / slope_$name * 1e15"
    }
    lappend lines "print push_near_ff push_far_ff"
    lappend lines "" "* LOAD MIRROR" \
        "meas tran d2_final find v(xbuf.xcore.d2) at=$final" \
        "let sag = d2_final - v(xbuf.xcore.d2)" \
        "meas tran sag_peak max sag from=${step_down_us}u to=$final" \
        "let mirror_first_v = sag_peak * $mirror_first" \
        "let mirror_second_v = sag_peak * $mirror_second" \
        "meas tran tmirror_first when sag=mirror_first_v fall=1 from=${step_down_us}u to=$final" \
        "meas tran tmirror_second when sag=mirror_second_v fall=1 from=${step_down_us}u to=$final" \
        "let mirror_first_mv = mirror_first_v * 1e3" \
        "let mirror_second_mv = mirror_second_v * 1e3" \
        "let mirror_first_us = (tmirror_first - ${step_down_us}u) * 1e6" \
        "let mirror_second_us = (tmirror_second - ${step_down_us}u) * 1e6" \
        "print mirror_first_mv mirror_first_us mirror_second_mv mirror_second_us" \
        ".endc" ".end"
    return $lines
}

# NGSPICE
proc require_program {program} {
    if {[auto_execok $program] eq ""} {
        fail "$program is not on this machine"
    }
}

# Runs a program in a folder with its output in a log, and fails on a non-zero exit
proc run_in {folder log command} {
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command >& $log} message details]
    cd $here
    if {$status} {
        if {[lindex [dict get $details -errorcode] 0] eq "CHILDSTATUS"} {
            fail "[lindex $command 0] failed (exit [lindex [dict get $details -errorcode] 2]); see [file join $folder $log]"
        }
        fail "[lindex $command 0] could not run: $message"
    }
}

# ngspice exits 0 after a failed measure or a lost vector, so its log is searched for them
proc spice_problems {text} {
    set patterns {
        {^\s*error} {^\s*fatal} {failed!} {is not available} {no such vector} {timestep too small} {aborted}
    }
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# LOG READING
# Each name must be printed as "name = number" with a finite number, and the last one printed counts.
proc figures {path what names} {
    set text [read_text $path $what]
    set problems [spice_problems $text]
    if {[llength $problems] > 0} {
        fail "the $what $path reports a failure: [lindex $problems 0]"
    }
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            fail "the $what $path has no value of $name"
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "the $what $path gives '$value' for $name, which is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# MODEL FIT
# K / (s (1 + s/p2)) crosses unity at wc with margin PM only for K = wc / sin(PM) and p2 = wc tan(PM).
# Its margin stays under 90 deg, while a zero can lift the buffer's past it (a large Miller capacitor does),
# so a margin over fit_margin_limit is fitted at that limit, with a note.
proc loop_parameters {loop} {
    global fit_margin_limit
    set pi [expr {acos(-1.0)}]
    set parameters {}
    foreach {direction end} {up high down low} {
        set wc [expr {2.0 * $pi * [dict get $loop fu_${end}_hz]}]
        set margin_deg [dict get $loop pm_${end}_deg]
        if {$wc <= 0.0 || $margin_deg <= 0.0} {
            fail "the loop at the $end end (crossover $wc rad/s, margin $margin_deg deg) is not stable"
        }
        set fitted_deg [expr {min($margin_deg, $fit_margin_limit)}]
        set margin [expr {$fitted_deg * $pi / 180.0}]
        dict set parameters wc_$direction $wc
        dict set parameters pm_${direction}_deg $margin_deg
        dict set parameters pm_fit_${direction}_deg $fitted_deg
        dict set parameters k_$direction [expr {$wc / sin($margin)}]
        dict set parameters p2_$direction [expr {$wc * tan($margin)}]
    }
    return $parameters
}

# The model has one SR, so the slower of the two measured slopes is taken.
proc slew_rate {settle} {
    set rates [list [dict get $settle sr_up_v_per_us] [dict get $settle sr_down_v_per_us]]
    foreach rate $rates direction {up down} {
        if {$rate <= 0.0} {
            fail "out crosses the slope levels of the $direction step in the wrong order ($rate V/us)"
        }
    }
    return [tcl::mathfunc::min {*}$rates]
}

proc plusargs {parameters vos_mv sr_v_per_us} {
    set arguments [list +model_vos=[expr {$vos_mv * 1e-3}] +model_sr=[expr {$sr_v_per_us * 1e6}]]
    foreach name {k_up p2_up k_down p2_down} {
        lappend arguments +model_$name=[dict get $parameters $name]
    }
    return $arguments
}

# The divider is a Thevenin source G ebias behind R_BIAS, with G the settled ratio of inp to the line and
# R_BIAS = G (1 - G) line / I from the line's current. Its tail on inp decays with R_BIAS C_BIAS, and traced back
# to the switch it gives the level at which tap's charge, C_TAP at the line's level, has joined the input node.
# An exponential tail read at two points: its amplitude at the first and its time constant. The names are
# PREFIX_first_mv, PREFIX_second_mv, PREFIX_first_us and PREFIX_second_us.
proc exponential_tail {figures prefix what} {
    set first [expr {[dict get $figures ${prefix}_first_mv] * 1e-3}]
    set second [expr {[dict get $figures ${prefix}_second_mv] * 1e-3}]
    set first_s [expr {[dict get $figures ${prefix}_first_us] * 1e-6}]
    set second_s [expr {[dict get $figures ${prefix}_second_us] * 1e-6}]
    if {$first <= $second || $second <= 0.0 || $first_s <= 0.0 || $second_s <= $first_s} {
        fail "$what ($first V at $first_s s, $second V at $second_s s)"
    }
    return [list $first $first_s [expr {($second_s - $first_s) / log($first / $second)}]]
}

proc bias_parameters {bias} {
    set line [dict get $bias line_v]
    set ratio [expr {[dict get $bias inp_final_v] / $line}]
    if {$line <= 0.0 || $ratio <= 0.0 || $ratio >= 1.0} {
        fail "inp settles at [dict get $bias inp_final_v] V on a line at $line V, which is no divider"
    }
    set current [expr {[dict get $bias line_ua] * 1e-6}]
    if {$current <= 0.0} {
        fail "the line gives [dict get $bias line_ua] uA to the closed divider"
    }
    set resistance [expr {$ratio * (1.0 - $ratio) * $line / $current}]

    lassign [exponential_tail $bias tail "inp has no falling tail after the switch"] first first_s time_constant
    set start [expr {[dict get $bias inp_final_v] + $first * exp($first_s / $time_constant)}]
    set before [dict get $bias inp_before_v]
    set tap [dict get $bias tap_before_v]
    if {!($before < $start && $start < $tap)} {
        fail "the tail of inp starts at $start V, outside inp ($before V) and tap ($tap V) before the switch"
    }
    set capacitance [expr {$time_constant / $resistance}]
    return [dict create g_bias $ratio r_bias $resistance c_bias $capacitance \
        c_tap [expr {$capacitance * ($start - $before) / ($tap - $before)}] tau_bias $time_constant]
}

proc bias_plusargs {parameters line_v} {
    set arguments [list +bias_line_v=$line_v]
    foreach name {g_bias r_bias c_bias c_tap} {
        lappend arguments +model_$name=[dict get $parameters $name]
    }
    return $arguments
}

# The pair's push is C_PUSH sech^2(e / E_PUSH) d(out)/dt, read as a capacitance at two differential inputs.
# Their ratio rises steadily with E_PUSH, which is found by bisection, and the near one then gives C_PUSH.
# The sag of d2 recovers with TAU_SAG, and the channel's resistance is that of the closed path less the pin's source.
proc push_ratio {width} {
    global push_near push_far
    return [expr {(cosh($push_near / $width) / cosh($push_far / $width)) ** 2}]
}

proc step_parameters {step} {
    global push_near push_far
    set resistance [expr {[dict get $step r_switch_kohm] * 1e3}]
    if {$resistance <= 0.0} {
        fail "the closed channel measures [dict get $step r_switch_kohm] kOhm"
    }

    set near [expr {[dict get $step push_near_ff] * 1e-15}]
    set far [expr {[dict get $step push_far_ff] * 1e-15}]
    set low [expr {$push_far / 100.0}]
    set high [expr {$push_far * 100.0}]
    if {!($near > 0.0 && $far > 0.0 && [push_ratio $low] < $far / $near && $far / $near < [push_ratio $high])} {
        fail "the pair pushes $near F at $push_near V and $far F at $push_far V, which is no window about balance"
    }
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[push_ratio $middle] < $far / $near} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set width [expr {sqrt($low * $high)}]

    set tau_sag [lindex [exponential_tail $step mirror "d2 has no recovering sag after the falling step"] 2]
    return [dict create r_switch $resistance c_push [expr {$near * cosh($push_near / $width) ** 2}] e_push $width \
        tau_sag $tau_sag]
}

proc step_plusargs {parameters} {
    set arguments {}
    foreach name {r_switch c_push e_push tau_sag} {
        lappend arguments +model_$name=[dict get $parameters $name]
    }
    return $arguments
}

# The rate at which the model's mirror sags is the one at which its undershoot after the falling channel switch
# matches the transistors'. The undershoot grows with the rate, so a bracket is widened until it holds the
# target and then closed by regula falsi, halving the retained end's error whenever one end is kept twice
# (the Illinois rule). Every run is listed in sag_fit.log.
proc model_undershoot {options folder arguments rate} {
    run_in $folder fit.log [list [dict get $options vvp] -n settle.vvp {*}$arguments +model_sag_rate=$rate]
    set value [dict get [figures [file join $folder fit.log] "model fit log" {overshoot_down_v}] overshoot_down_v]
    set handle [open [file join $folder sag_fit.log] a]
    puts $handle [format "sag_rate %.9g V/s, undershoot %.9g V" $rate $value]
    close $handle
    return $value
}

proc fit_sag_rate {options folder arguments target} {
    global sag_fit_tolerance sag_fit_runs
    file delete [file join $folder sag_fit.log]
    set low 0.0
    set low_error [expr {[model_undershoot $options $folder $arguments $low] - $target}]
    if {$low_error >= 0.0} {
        return [list 0.0 [expr {$low_error + $target}]]
    }
    set high 1e4
    set runs 1
    while {[set high_error [expr {[model_undershoot $options $folder $arguments $high] - $target}]] < 0.0} {
        incr runs
        if {$high > 1e9} {
            fail "the model does not reach the transistors' undershoot of $target V at a sag rate of $high V/s"
        }
        set low $high
        set low_error $high_error
        set high [expr {$high * 4.0}]
    }
    set kept ""
    while {1} {
        incr runs
        if {$runs > $sag_fit_runs} {
            fail "the sag rate has not converged on an undershoot of $target V after $sag_fit_runs model runs"
        }
        set rate [expr {$high - $high_error * ($high - $low) / ($high_error - $low_error)}]
        set error [expr {[model_undershoot $options $folder $arguments $rate] - $target}]
        if {abs($error) <= $sag_fit_tolerance * $target} {
            return [list $rate [expr {$error + $target}]]
        }
        if {$error > 0.0} {
            set high $rate
            set high_error $error
            if {$kept eq "low"} {
                set low_error [expr {$low_error / 2.0}]
            }
            set kept low
        } else {
            set low $rate
            set low_error $error
            if {$kept eq "high"} {
                set high_error [expr {$high_error / 2.0}]
            }
            set kept high
        }
    }
}

# RESULTS
# The worst |t_model - t_transistors| / t_transistors of the up and down steps, in percent
proc settle_error_pct {model transistors what} {
    set worst 0.0
    foreach direction {up down} {
        set reference [dict get $transistors t_${direction}_us]
        if {$reference <= 0.0} {
            fail "the transistors settle in $reference us on the $direction step $what"
        }
        set error [expr {100.0 * abs([dict get $model t_${direction}_us] - $reference) / $reference}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

proc report {loop settle step model bias bias_model} {
    set parameters [loop_parameters $loop]
    set rate [slew_rate $settle]
    set divider [bias_parameters $bias]
    set buffer [step_parameters $step]
    set sag_rate [dict get $model sag_rate]
    if {$sag_rate < 0.0} {
        fail "the model ran with a sag rate of $sag_rate V/s"
    }
    set channels [settle_error_pct $model $settle "between channels 0 and 1"]
    set bias_channel [settle_error_pct $bias_model $bias "between channel 0 and the bias channel"]
    foreach direction {up down} {
        if {[dict get $parameters pm_${direction}_deg] != [dict get $parameters pm_fit_${direction}_deg]} {
            puts [format "note: the %s margin of %.1f deg is past the two-pole fit, which takes %.1f deg" \
                $direction [dict get $parameters pm_${direction}_deg] [dict get $parameters pm_fit_${direction}_deg]]
        }
    }
    puts [format "vos_mv = %.6g" [dict get $loop vos_mv]]
    foreach name {wc_up pm_up_deg wc_down pm_down_deg k_up p2_up k_down p2_down} {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    puts [format "sr_up_v_per_us = %.6g" [dict get $settle sr_up_v_per_us]]
    puts [format "sr_down_v_per_us = %.6g" [dict get $settle sr_down_v_per_us]]
    puts [format "sr_v_per_us = %.6g" $rate]
    puts [format "g_bias = %.6g" [dict get $divider g_bias]]
    puts [format "r_bias_kohm = %.6g" [expr {[dict get $divider r_bias] * 1e-3}]]
    puts [format "c_bias_ff = %.6g" [expr {[dict get $divider c_bias] * 1e15}]]
    puts [format "c_tap_ff = %.6g" [expr {[dict get $divider c_tap] * 1e15}]]
    puts [format "tau_bias_ns = %.6g" [expr {[dict get $divider tau_bias] * 1e9}]]
    puts [format "r_switch_kohm = %.6g" [expr {[dict get $buffer r_switch] * 1e-3}]]
    puts [format "c_push_ff = %.6g" [expr {[dict get $buffer c_push] * 1e15}]]
    puts [format "e_push_mv = %.6g" [expr {[dict get $buffer e_push] * 1e3}]]
    puts [format "tau_sag_ns = %.6g" [expr {[dict get $buffer tau_sag] * 1e9}]]
    puts [format "sag_rate_mv_per_us = %.6g" [expr {$sag_rate * 1e-3}]]
    puts [format "undershoot_down_model_mv = %.6g" [expr {[dict get $model overshoot_down_v] * 1e3}]]
    puts [format "undershoot_down_transistors_mv = %.6g" [dict get $settle undershoot_down_mv]]
    foreach direction {up down} {
        puts [format "t_%s_model_us = %.6g" $direction [dict get $model t_${direction}_us]]
        puts [format "t_%s_transistors_us = %.6g" $direction [dict get $settle t_${direction}_us]]
    }
    foreach direction {up down} {
        puts [format "t_bias_%s_model_us = %.6g" $direction [dict get $bias_model t_${direction}_us]]
        puts [format "t_bias_%s_transistors_us = %.6g" $direction [dict get $bias t_${direction}_us]]
    }
    puts [format "bias_settle_err_pct = %.6g" $bias_channel]
    puts [format "settle_err_pct = %.6g" [expr {max($channels, $bias_channel)}]]
}

set loop_names {vos_mv fu_high_hz pm_high_deg fu_low_hz pm_low_deg}
set settle_names {t_up_us t_down_us sr_up_v_per_us sr_down_v_per_us undershoot_down_mv}
set step_names {r_switch_kohm push_near_ff push_far_ff mirror_first_mv mirror_first_us mirror_second_mv mirror_second_us}
set model_names {t_up_us t_down_us overshoot_down_v sag_rate}
set bias_model_names {t_up_us t_down_us}
set bias_names {t_up_us t_down_us line_v inp_final_v line_ua inp_before_v tap_before_v
    tail_first_mv tail_first_us tail_second_mv tail_second_us}

# MAIN
proc command_judge {options} {
    global loop_names settle_names step_names model_names bias_names bias_model_names
    report [figures [dict get $options loop] "loop log" $loop_names] \
        [figures [dict get $options settle] "settle log" $settle_names] \
        [figures [dict get $options step] "step log" $step_names] \
        [figures [dict get $options model] "model log" $model_names] \
        [figures [dict get $options bias] "bias log" $bias_names] \
        [figures [dict get $options bias-model] "bias model log" $bias_model_names]
}

proc command_run {options} {
    foreach program [list [dict get $options ngspice] [dict get $options iverilog] [dict get $options vvp]] {
        require_program $program
    }
    set dir [dict get $options dir]
    file mkdir $dir
    spice_environment $options

    # transistors, one ngspice at a time
    foreach name {loop settle bias step} {
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        write_file [file join $folder $name.sp] [${name}_deck $options]
        run_in $folder $name.log [list [dict get $options ngspice] -b $name.sp]
    }
    model_runs $options [file join $dir loop loop.log] [file join $dir settle settle.log] [file join $dir step step.log] \
        [file join $dir bias bias.log]
}

proc command_refit {options} {
    foreach program [list [dict get $options iverilog] [dict get $options vvp]] {
        require_program $program
    }
    model_runs $options [dict get $options loop] [dict get $options settle] [dict get $options step] [dict get $options bias]
}

# The model fitted to the transistor logs and run through both steps, in DIR/model
proc model_runs {options loop_log settle_log step_log bias_log} {
    global root loop_names settle_names step_names model_names bias_names bias_model_names range_low range_high
    set loop [figures $loop_log "loop log" $loop_names]
    set settle [figures $settle_log "settle log" $settle_names]
    set step [figures $step_log "step log" $step_names]
    set bias [figures $bias_log "bias log" $bias_names]

    set folder [file join [dict get $options dir] model]
    file delete -force $folder
    file mkdir $folder
    run_in $folder compile.log [list [dict get $options iverilog] -g2012 -Wall -o settle.vvp \
        $root/model/lucamux_model.sv $root/model/settle_tb.sv]
    set arguments [list +low_v=$range_low +high_v=$range_high \
        {*}[plusargs [loop_parameters $loop] [dict get $loop vos_mv] [slew_rate $settle]] \
        {*}[step_plusargs [step_parameters $step]]]
    lassign [fit_sag_rate $options $folder $arguments [expr {[dict get $settle undershoot_down_mv] * 1e-3}]] sag_rate undershoot
    if {$sag_rate == 0.0} {
        puts [format "note: the model undershoots by %.4g mV without sag, as far as the transistors' %.4g mV or farther" \
            [expr {$undershoot * 1e3}] [dict get $settle undershoot_down_mv]]
    }
    lappend arguments +model_sag_rate=$sag_rate
    run_in $folder model.log [list [dict get $options vvp] -n settle.vvp {*}$arguments]
    run_in $folder bias_model.log [list [dict get $options vvp] -n settle.vvp {*}$arguments \
        {*}[bias_plusargs [bias_parameters $bias] [dict get $bias line_v]]]
    set model [figures [file join $folder model.log] "model log" $model_names]
    set bias_model [figures [file join $folder bias_model.log] "bias model log" $bias_model_names]

    report $loop $settle $step $model $bias $bias_model
}

proc main {arguments} {
    set options [parse_options $arguments]
    command_[dict get $options command] $options
}

main $argv
