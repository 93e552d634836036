source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell bias

# DEVICE CELLS
# The mirror units are placed at 90 degrees: drain on top, source at the bottom, gate strip on the right.
# Their sources and the dummies' drains stay on metal1, because the generator's metal2 pad on a 0.5 um
# contact is under the minimum metal2 area (M2.d).
device mirror_unit sg13_lv_nmos {w 0.5 l 10 viasrc 0}
device mirror_dummy sg13_lv_nmos {w 0.5 l 10 viasrc 0 viadrn 0}
device series_switch sg13_lv_nmos {w 2 l 0.13}
device switch_n sg13_lv_nmos {w 0.3 l 0.13 viasrc 0 viadrn 0 viagate 0}
switch_pins 0.13 0.195 -0.385 -0.125 -0.175 {0.125 -0.215 1.0 -0.015}

load bias -silent

# MIRROR ROW
# Common centroid, D the diode units and L the output units
set nb_y 1.125
set iref_y 5.4
set ring_bottom -6.4
set ring_top 6.3
set row {dummy L D L D L D L D L dummy}
set pitch 1.6
set first_x -8.0

for {set i 0} {$i < [llength $row]} {incr i} {
    set kind [lindex $row $i]
    set x [expr {$first_x + $i * $pitch}]
    set drain_x [expr {$x - 0.095}]
    set gate_x [expr {$x + 0.375}]

    if {$kind eq "dummy"} {
        put mirror_dummy $x 0 90
    } else {
        put mirror_unit $x 0 90
    }
    rect m1 [expr {$x - 0.275}] $ring_bottom [expr {$x + 0.085}] -5.04  ;# source to the ring

    # Dummies: gate to source, drain up to the ring
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 0.275}] -5.34 [expr {$x + 0.48}] -4.8
        rect m1 [expr {$x - 0.275}] 5.04 [expr {$x + 0.085}] $ring_top
        continue
    }

    via 2 $gate_x $nb_y
    if {$kind eq "D"} {
        rect m2 [expr {$x - 0.315}] 4.79 [expr {$x + 0.52}] 5.29  ;# drain to gate
    } else {
        vwire m2 $drain_x 5.19 $iref_y
        via 2 $drain_x $iref_y
    }
}
set last_x [expr {$first_x + ([llength $row] - 1) * $pitch}]
hwire m3 $iref_y [expr {$first_x + $pitch - 0.095}] [expr {$last_x - $pitch - 0.095}]

# SWITCHES
# Both are turned by 180 degrees, so that the nb side faces the gate line and the gates face down
put series_switch -11.0 0 180
vwire m2 -10.745 0.8 $nb_y 0.2
via 2 -10.745 $nb_y
via 2 -11.255 0.3
vwire m2 -11.0 -1.125 -1.6 0.2
via 2 -11.0 -1.6

put switch_n -13.2 [expr {$nb_y - 1.4}] 180
rect m1 -14.7 -0.26 -13.325 -0.06

hwire m3 $nb_y -12.945 [expr {$last_x - $pitch + 0.375}]

# Control and ibias leave on metal3 at the cell edges
vwire m3 -11.0 -1.6 [expr {$ring_bottom + 0.15}]
vwire m3 -13.2 -1.575 [expr {$ring_bottom + 0.15}]
hwire m3 0.3 -14.85 -11.255

# SUPPLIES
# No device here uses vdd, and the strap lets the level above join it across the cell
set ring_right [expr {$last_x + 1.2}]
ring psd psc -15.0 $ring_bottom $ring_right $ring_top
rect m1 -15.0 [expr {$ring_top + 0.4}] $ring_right [expr {$ring_top + 0.8}]

# LABELS
pin ibias m3 -14.7 0.3
pin iref m3 0 $iref_y
pin pd m3 -13.2 [expr {$ring_bottom + 0.1}]
pin pd_b m3 -11.0 [expr {$ring_bottom + 0.1}]
pin vdd m1 0 [expr {$ring_top + 0.6}]
pin vss m1 0 [expr {$ring_bottom + 0.25}]
pin nb m3 0 $nb_y 0

end_cell bias
