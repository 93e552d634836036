source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell buffer_core

# DEVICE CELLS
# At orientation 0 the drain is on the left and the source on the right
device pair_unit sg13_lv_pmos {w 8 l 1}
device pair_dummy sg13_lv_pmos {w 8 l 1}
rect m1 0.3 3.7 0.84 4.23  ;# gate to source
device mirror_unit sg13_lv_pmos {w 8 l 2}
device link_unit sg13_lv_pmos {w 1 l 2}
device load_unit sg13_lv_nmos {w 3 l 9}
device load_dummy sg13_lv_nmos {w 3 l 9}
rect m1 -4.84 -1.525 4.84 -1.225  ;# drain to source
rect m1 4.3 1.2 4.84 1.73  ;# gate to source

device switch_p sg13_lv_pmos {w 0.5 l 0.5 viasrc 0 viadrn 0 viagate 0}
switch_pins 0.15 0.3 -0.57 -0.31 -0.275 {0.31 -0.275 1.2 0.085}

device switch_n sg13_lv_nmos {w 0.3 l 0.13 viasrc 0 viadrn 0 viagate 0}
switch_pins 0.13 0.195 -0.385 -0.125 -0.175 {0.125 -0.215 1.0 -0.015}

load buffer_core -silent

# INPUT PAIR
# Rows A B B A over B A A B, A on inp; the lower row is turned by 180 degrees
set columns {-6.0 -3.6 -1.2 1.2 3.6 6.0}
set upper {dummy A B B A dummy}
set lower {dummy B A A B dummy}
set drain(A) o1
set drain(B) d2
set gate(A) inp
set gate(B) fb
set bus(cs_upper) 0.9
set bus(o1) 0.3
set bus(d2) -0.3
set bus(cs_lower) -0.9
set bus(inp_upper) 10.2
set bus(fb_upper) 10.8
set bus(fb_lower) -10.2
set bus(inp_lower) -10.8

foreach x $columns kind $upper {
    if {$kind eq "dummy"} {
        put pair_dummy $x 5.3 0
        set drain_net cs_upper
    } else {
        put pair_unit $x 5.3 0
        set drain_net $drain($kind)
        vwire m2 $x 9.5 $bus($gate($kind)_upper)
        via 2 $x $bus($gate($kind)_upper)
    }
    vwire m2 [expr {$x - 0.69}] 1.3 $bus($drain_net) 0.2
    via 2 [expr {$x - 0.69}] $bus($drain_net)
    vwire m2 [expr {$x + 0.69}] 1.3 $bus(cs_upper) 0.2
    via 2 [expr {$x + 0.69}] $bus(cs_upper)
}

foreach x $columns kind $lower {
    if {$kind eq "dummy"} {
        put pair_dummy $x -5.3 180
        set drain_net cs_lower
    } else {
        put pair_unit $x -5.3 180
        set drain_net $drain($kind)
        vwire m2 $x -9.5 $bus($gate($kind)_lower)
        via 2 $x $bus($gate($kind)_lower)
    }
    vwire m2 [expr {$x + 0.69}] -1.3 $bus($drain_net) 0.2
    via 2 [expr {$x + 0.69}] $bus($drain_net)
    vwire m2 [expr {$x - 0.69}] -1.3 $bus(cs_lower) 0.2
    via 2 [expr {$x - 0.69}] $bus(cs_lower)
}

# Channel between the rows; o1 and d2 have the same span
hwire m3 $bus(cs_upper) -6.69 6.69
hwire m3 $bus(o1) -4.29 4.29
hwire m3 $bus(d2) -4.29 4.29
hwire m3 $bus(cs_lower) -6.69 6.69

# Gate lines, joined past the row ends
hwire m3 $bus(inp_upper) -7.8 3.6
hwire m3 $bus(inp_lower) -7.8 3.6
hwire m3 $bus(fb_upper) -1.2 7.8
hwire m3 $bus(fb_lower) -3.6 7.8
via 3 -7.8 $bus(inp_upper)
via 3 -7.8 $bus(inp_lower)
via 3 7.8 $bus(fb_upper)
via 3 7.8 $bus(fb_lower)
vwire m4 -7.8 $bus(inp_lower) $bus(inp_upper)
vwire m4 7.8 $bus(fb_lower) $bus(fb_upper)

# Tail wire up to the mirror
via 3 0 $bus(cs_upper)
via 3 0 $bus(cs_lower)
vwire m4 0 $bus(cs_lower) 18.6

# The drain wires run down to the load on metal4, in the gaps either side of the middle columns and
# of equal length: o1 leaves 0.6 um higher in the channel and lands 0.6 um higher at the load, and
# each crosses the other once. Every other wire that crosses one crosses both.
set load_y -20.5
set load_bus(o1) [expr {$load_y + 6.2}]
set load_bus(d2) [expr {$load_y + 5.6}]
via 3 -2.4 $bus(o1)
via 3 2.4 $bus(d2)
vwire m4 -2.4 $bus(o1) $load_bus(o1)
vwire m4 2.4 $bus(d2) $load_bus(d2)

# Pull-ups on inp and fb beside the gate joins
put switch_p -9.6 -5.0 h
hwire m3 -6.4 -9.16 -7.8
via 3 -7.8 -6.4
rect m1 -12.35 -5.3 -10.5 -5.0
put switch_p 9.6 -5.0 0
hwire m3 -6.4 9.16 7.8
via 3 7.8 -6.4
rect m1 10.5 -5.3 12.35 -5.0

rect nwell -13.0 -12.7 13.0 12.7
ring nsd nsc -12.6 -12.3 12.6 12.3

# PMOS MIRROR
# Reference and tail in the middle, the link switch beside the reference
set mirror_y 23.5
set mirror_bus(pg) 27.625
set mirror_bus(iref) 18.6
set mirror_bus(out) 18.0
foreach x {-8.5 -1.7 1.7 5.1 8.5} net {out iref cs out out} {
    put mirror_unit $x $mirror_y 0
    via 2 $x $mirror_bus(pg)
    rect m1 [expr {$x + 1.04}] 17.3 [expr {$x + 1.34}] [expr {$mirror_y - 3.9}]
    if {$net ne "cs"} {
        vwire m2 [expr {$x - 1.19}] [expr {$mirror_y - 4.0}] $mirror_bus($net) 0.2
        via 2 [expr {$x - 1.19}] $mirror_bus($net)
    }
}
hwire m3 $mirror_bus(pg) -10.56 8.5
hwire m3 $mirror_bus(out) -9.69 7.31
hwire m3 $mirror_bus(iref) -6.29 -2.89

# Tail drain
vwire m2 0.51 [expr {$mirror_y - 4.0}] $mirror_bus(iref) 0.2
via 2 0.51 $mirror_bus(iref)
hwire m3 $mirror_bus(iref) 0 0.51
via 3 0 $mirror_bus(iref)

# Link switch, drain on pg and source on iref
put link_unit -5.1 $mirror_y h
vwire m2 -6.29 [expr {$mirror_y - 0.5}] $mirror_bus(iref) 0.2
via 2 -6.29 $mirror_bus(iref)
via 2 -3.91 [expr {$mirror_y - 0.095}]
vwire m3 -3.91 [expr {$mirror_y - 0.095}] $mirror_bus(pg)
via 2 -5.1 [expr {$mirror_y + 0.625}]

# Pull-up on pg at the row end
put switch_p -11.0 26.225 180
rect m1 -12.35 26.17 -11.45 26.49

rect nwell -13.0 16.6 13.0 29.4
ring nsd nsc -12.6 17.0 12.6 29.0

# PULL-DOWNS ON CS AND IREF
# Between the two n-wells, on their own substrate tie
put switch_n 1.3 13.9 0
hwire m3 12.5 0 1.045
via 3 0 12.5
rect m1 2.0 13.7 2.3 15.5
put switch_n -4.0 13.9 0
hwire m3 12.5 -4.6 -4.255
via 3 -4.6 12.5
vwire m4 -4.6 12.5 $mirror_bus(iref)
via 3 -4.6 $mirror_bus(iref)
rect m1 -3.3 13.7 -3.0 15.5
tie psd psc -12.3 15.3 13.8 15.8

# LOAD MIRROR
# One row A B B A, A on the diode side, turned so that the drains face the wires above
set load_columns {-10.0 -6.0 -2.0 2.0 6.0 10.0}
set load_kinds {dummy A B B A dummy}
set load_drain(A) d2
set load_drain(B) o1
foreach x $load_columns kind $load_kinds {
    if {$kind eq "dummy"} {
        put load_dummy $x $load_y 90
    } else {
        put load_unit $x $load_y 90
        set net $load_drain($kind)
        vwire m2 $x [expr {$load_y + 4.7}] $load_bus($net) 0.2
        via 2 $x $load_bus($net)
        via 2 [expr {$x + 1.625}] [expr {$load_y + 4.2}]
        vwire m3 [expr {$x + 1.625}] [expr {$load_y + 4.2}] $load_bus(d2)
    }
    rect m1 [expr {$x - 0.15}] -26.2 [expr {$x + 0.15}] [expr {$load_y - 4.6}]
}
via 3 -2.4 $load_bus(o1)
via 3 2.4 $load_bus(d2)
hwire m3 $load_bus(o1) -12.345 2.6
hwire m3 $load_bus(d2) -6.0 12.345

# Pull-downs on o1 and d2 at the ends of their wires
put switch_n -12.6 -15.7 180
rect m1 -14.35 -15.685 -13.3 -15.485
put switch_n 12.6 -16.3 v
rect m1 13.3 -16.285 14.35 -16.085
vwire m3 12.6 -17.6 -17.0

ring psd psc -14.6 -26.5 14.6 -13.4

# SUPPLIES
# vdd joins the two n-well rings on the left, vss joins the substrate ties on the right
rect m1 -13.8 11.8 -12.3 12.3
rect m1 -13.8 17.0 -12.3 17.5
rect m1 -13.8 11.8 -13.3 17.5
rect m1 13.3 -13.9 13.8 15.8

# CONTROL
set pd_x -15.5
set pd_b_x -16.1
vwire m4 $pd_x -17.0 [expr {$mirror_y + 0.625}]
vwire m4 $pd_b_x -3.7 24.925
foreach y [list [expr {$mirror_y + 0.625}] 15.2 -17.0] {via 3 $pd_x $y}
foreach y {24.925 -3.7} {via 3 $pd_b_x $y}
hwire m3 [expr {$mirror_y + 0.625}] $pd_x -5.1
hwire m3 15.2 $pd_x 1.3
hwire m3 -17.0 $pd_x 12.6
hwire m3 24.925 $pd_b_x -11.0
hwire m3 -3.7 $pd_b_x 9.6

# LABELS
pin inp m4 -7.8 0
pin fb m4 7.8 0
pin o1 m3 -9.0 $load_bus(o1)
pin out m3 -9.0 $mirror_bus(out)
pin iref m3 -5.5 $mirror_bus(iref)
pin pd m4 $pd_x 0
pin pd_b m4 $pd_b_x 10.0
pin vdd m1 0 28.75
pin vss m1 0 -26.25
pin cs m4 0 5.0 0
pin d2 m4 2.4 -5.0 0
pin pg m3 -7.0 $mirror_bus(pg) 0

end_cell buffer_core
