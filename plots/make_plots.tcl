package require Tcl 8.6

set work build/plots
set pictures doc/plots
set corners {tt ss_cold ff_hot}
set leaves {esd_in esd_hv ediv lshv tsw bias buffer_core buffer_out}
set largest_png 150000

proc fail {message} {
    puts stderr "make_plots: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# TOOLS
proc need_tool {tool} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

proc install_tool {tool package} {
    if {[auto_execok $tool] ne ""} {
        return
    }
    puts "installing $package for $tool"
    if {[catch {
        exec apt-get update -qq >@ stdout 2>@ stderr
        exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $package >@ stdout 2>@ stderr
    } message]} {
        fail "apt-get could not install $package: $message"
    }
    # auto_execok remembers that the tool was missing, so the lookup is forgotten before the check
    unset -nocomplain ::auto_execs($tool)
    need_tool $tool
}

# Runs a command with its output in a log, and fails on a non-zero exit.
proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "[lindex $args 0] failed ($message); see $log"
    }
}

# FIGURES AND DATA
proc is_number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# The "name = number" lines that ngspice prints, in a dict by name.
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [is_number $value]} {
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

proc figure {figures name source} {
    if {![dict exists $figures $name]} {
        fail "$source has no figure $name"
    }
    return [dict get $figures $name]
}

# A wrdata file with a header of vector names and rows of numbers only.
proc check_data {path columns least_rows} {
    set lines [split [string trim [read_text $path]] \n]
    set header [join [lindex $lines 0] " "]
    if {$header ne [join $columns " "]} {
        fail "$path has columns {$header}, not {$columns}"
    }
    set rows 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $columns]} {
            fail "$path: row [expr {$rows + 2}] has [llength $line] fields"
        }
        foreach value $line {
            if {![is_number $value]} {
                fail "$path: row [expr {$rows + 2}] holds $value"
            }
        }
        incr rows
    }
    if {$rows < $least_rows} {
        fail "$path has $rows rows, fewer than $least_rows"
    }
    return [lrange $lines 1 end]
}

# Each run of a bench empties its folder, so the data and the log are copied out at once.
proc simulate {bench corner data columns least_rows} {
    set log $::work/$bench.$corner.signoff.log
    file delete -force build/signoff/plots.sim.$bench
    run_logged $log signoff sim plots/plots.toml $bench --corner $corner
    set folder build/signoff/plots.sim.$bench/spec/$bench/$corner
    foreach name [list $data run.log] {
        if {![file exists $folder/$name]} {
            fail "signoff sim of $bench at $corner left no $name; see $log"
        }
    }
    file copy -force $folder/$data $::work/$bench.$corner.dat
    file copy -force $folder/run.log $::work/$bench.$corner.run.log
    check_data $::work/$bench.$corner.dat $columns $least_rows
    return [read_figures $::work/$bench.$corner.run.log]
}

proc draw {script output settings} {
    set assignments {}
    dict for {name value} $settings {
        if {[string is double -strict $value]} {
            lappend assignments "$name=$value"
        } else {
            lappend assignments "$name='$value'"
        }
    }
    lappend assignments "output='$output'"
    file delete -force $output
    # gnuplot only warns on an empty or unreadable data file, so anything it prints fails the plot.
    if {[catch {exec gnuplot -e [join $assignments "; "] $script 2>@1} message] || $message ne ""} {
        fail "gnuplot $script: $message"
    }
    if {![file exists $output]} {
        fail "gnuplot $script wrote no $output"
    }
}

# START
foreach path [list plots/plots.toml signoff/lucamux.toml] {
    if {![file exists $path]} {
        fail "$path is missing; run from the project's root"
    }
}
foreach cell $leaves {
    if {![file exists build/xschem/$cell.spice]} {
        fail "build/xschem/$cell.spice is missing; make netlists first"
    }
}
if {![file exists build/gds/buffer_core.gds]} {
    fail "build/gds/buffer_core.gds is missing; make layout first"
}
foreach tool {signoff ngspice xschem} {
    need_tool $tool
}
install_tool gnuplot gnuplot-nox
install_tool rsvg-convert librsvg2-bin
file mkdir $work $pictures
set started [clock seconds]

# SETTLING
set worst_corner ""
foreach corner $corners {
    puts "settle at $corner"
    set figures [simulate settle $corner settle.dat {time v(out)} 1000]
    set source "$work/settle.$corner.run.log"
    foreach name {t_up_us t_down_us final_up_v final_down_v} {
        dict set settle $corner $name [figure $figures $name $source]
    }
    set longest [expr {max([dict get $settle $corner t_up_us], [dict get $settle $corner t_down_us])}]
    if {$worst_corner eq "" || $longest > $worst_longest} {
        set worst_corner $corner
        set worst_longest $longest
    }
}
puts "settle: worst corner $worst_corner, [format %.3f $worst_longest] us"
draw plots/settle.gp $pictures/settle.png [dict create \
    data $work/settle.$worst_corner.dat corner $worst_corner \
    t_up [dict get $settle $worst_corner t_up_us] t_down [dict get $settle $worst_corner t_down_us] \
    final_up [dict get $settle $worst_corner final_up_v] final_down [dict get $settle $worst_corner final_down_v]]

# WAKE-UP
set wake [dict create files {} corners {} wake_low {} wake_high {} final_low {} final_high {}]
foreach corner $corners {
    puts "wake at $corner"
    set figures [simulate wake $corner wake.dat {time v(out) v(en)} 1000]
    set source "$work/wake.$corner.run.log"
    dict lappend wake files $work/wake.$corner.dat
    dict lappend wake corners $corner
    foreach {key name} {wake_low t_wake_low_us wake_high t_wake_high_us final_low final_low_v final_high final_high_v} {
        dict lappend wake $key [figure $figures $name $source]
    }
}
set settings [dict create corner_list "[join [lrange $corners 0 end-1] ", "] and [lindex $corners end]"]
dict for {key values} $wake {
    dict set settings $key [join $values " "]
}
draw plots/wake.gp $pictures/wake.png $settings

# LOOP
puts "loop at tt"
set figures [simulate loop tt loop.dat {frequency gain_low_db phase_low_deg gain_high_db phase_high_deg} 200]
set settings [dict create data $work/loop.tt.dat corner tt]
foreach name {pm_low pm_high gm_low_db gm_high_db fu_low_mhz fu_high_mhz} {
    dict set settings $name [figure $figures $name $work/loop.tt.run.log]
}
draw plots/loop.gp $pictures/loop.png $settings

# LEAKAGE
puts "leakage at ff_hot"
set columns {v-sweep pin_v selected_na unselected_low_na unselected_high_na powerdown_na}
simulate leakage ff_hot leakage.dat $columns 100
set vdd [lindex [check_data $work/leakage.ff_hot.dat $columns 100] end 1]
draw plots/leakage.gp $pictures/leakage.png [dict create data $work/leakage.ff_hot.dat corner ff_hot vdd $vdd]

# OFFSET
# The samples come from the specification's own offset bench, one log a sample.
puts "offset at tt, 30 samples"
set samples 30
set folder build/signoff/lucamux.sim.offset/spec
file delete -force build/signoff/lucamux.sim.offset
run_logged $work/offset.signoff.log signoff sim signoff/lucamux.toml offset --corner tt --samples $samples
set runs [glob -nocomplain -directory $folder/offset tt_sample_*]
if {[llength $runs] != $samples} {
    fail "$folder/offset holds [llength $runs] sample runs, not $samples"
}
set offsets {}
for {set sample 1} {$sample <= $samples} {incr sample} {
    set log $folder/offset/tt_sample_$sample/run.log
    lappend offsets [figure [read_figures $log] vos_mv $log]
}
set mean [expr {[tcl::mathop::+ {*}$offsets] / $samples}]
set squares 0.0
foreach offset $offsets {
    set squares [expr {$squares + ($offset - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($samples - 1))}]
set reported ""
foreach line [split [read_text $folder/values.csv] \n] {
    if {[string match offset_sigma,* $line]} {
        set reported [lindex [split $line ,] end-2]
    }
}
if {![string is double -strict $reported]} {
    fail "$folder/values.csv has no offset_sigma row"
}
if {abs($sigma - $reported) > 1e-3 * $reported} {
    fail "sigma of the sample logs is $sigma mV, signoff reports $reported mV"
}
write_text $work/offset.tt.dat "[join $offsets \n]\n"
draw plots/offset.gp $pictures/offset.png [dict create \
    data $work/offset.tt.dat corner tt count $samples mean $mean sigma $sigma]

# SCHEMATICS
# The dark scheme draws its own black background, so the light one is set before export.
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
file mkdir [file join $env(HOME) .xschem]
foreach cell $leaves {
    puts "schematic of $cell"
    set svg $work/schematic_$cell.svg
    file delete -force $svg
    run_logged $work/schematic_$cell.log xschem -x -q --rcfile $rcfile --tcl {set dark_colorscheme 0} \
        --command {xschem zoom_full} --svg --plotfile $svg xschem/$cell.sch
    if {![file exists $svg]} {
        fail "xschem wrote no $svg; see $work/schematic_$cell.log"
    }
    run_logged $work/schematic_$cell.rsvg.log rsvg-convert -w 1600 -b white $svg -o $pictures/schematic_$cell.png
}

# SIZES
set made [concat [lmap name {settle wake loop leakage offset} {set name $pictures/$name.png}] \
    [lmap cell $leaves {set name $pictures/schematic_$cell.png}]]
set too_large {}
foreach path $made {
    set size [file size $path]
    puts [format "%-34s %7d bytes" $path $size]
    if {$size > $largest_png} {
        lappend too_large $path
    }
}
if {![file exists doc/buffer_core_layout.png]} {
    fail "doc/buffer_core_layout.png is missing; make layout-picture draws it"
}
puts [format "%-34s %7d bytes, from make layout-picture" doc/buffer_core_layout.png [file size doc/buffer_core_layout.png]]
if {[llength $too_large]} {
    fail "larger than $largest_png bytes: [join $too_large {, }]"
}
puts "plots done in [expr {[clock seconds] - $started}] s"
