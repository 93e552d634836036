source [file join [file dirname [file normalize [info script]]] common.tcl]
begin_cell buffer_out

# DEVICE CELLS
device cs_unit sg13_lv_nmos {w 4.5 l 1}
device zero_res rppd {w 0.5 l 20 bar 0}
device miller_cap cap_cmim {w 40 l 40}

# The kit's vias crowd metal2 on the switches, so they are drawn without them and brought out on
# metal1: drain on the left and source on the right, both below, and the gate above
device series_switch sg13_lv_nmos {w 1 l 0.13 viasrc 0 viadrn 0 viagate 0}
rect m1 -0.13 0.545 0.13 0.9
rect m1 -0.385 -0.8 -0.125 -0.3
rect m1 0.125 -0.8 0.385 -0.3
device pull_down sg13_lv_nmos {w 0.5 l 0.13 viasrc 0 viadrn 0 viagate 0}
rect m1 -0.13 0.295 0.13 0.9
rect m1 -0.385 -0.8 -0.125 -0.2

load buffer_out -silent

# MILLER CAPACITOR
# Bottom plate (metal5) on out, top plate (TopMetal1) on nz
put miller_cap 0 0 0

# Via4 must stay 0.81 um from the MIM, beyond the plate's own metal5, so out lands on a tab
set out_x 21.1
set out_y -19.4
rect m5 20.0 [expr {$out_y - 0.5}] 21.4 [expr {$out_y + 0.5}]
stack 3 5 $out_x $out_y

# COMMON-SOURCE STAGE
# Two units, drains facing, sources out sideways to the ring
set cs_y -13.5
set gate_y [expr {$cs_y + 2.375}]
set cs_left 22.44
set cs_right 24.74
foreach x [list $cs_left $cs_right] side {-1 1} {
    put cs_unit $x $cs_y 0
    via 2 $x $gate_y
    set drain_x [expr {$x - 0.69 * $side}]
    vwire m2 $drain_x [expr {$cs_y - 2.0}] $out_y 0.2
    via 2 $drain_x $out_y
    set source_x [expr {$x + 0.54 * $side}]
    set ring_x [expr {$x + 1.64 * $side}]
    rect m1 $source_x [expr {$cs_y - 2.275}] $ring_x [expr {$cs_y + 2.085}]
}
hwire m3 $gate_y $cs_left $cs_right

# OUT PULL-DOWN
# Below the right unit, its drain straight onto the out wire
set pull_down_x 25.0
set pull_down_y -18.0
set pd_y [expr {$pull_down_y + 1.3}]
set drain_x [expr {$pull_down_x - 0.3}]
put pull_down $pull_down_x $pull_down_y 0
via 1 $pull_down_x [expr {$pull_down_y + 0.75}]
vwire m2 $pull_down_x [expr {$pull_down_y + 0.75}] $pd_y
via 2 $pull_down_x $pd_y
via 1 $drain_x [expr {$pull_down_y - 0.85}]
vwire m2 $drain_x [expr {$pull_down_y - 0.85}] $out_y
via 2 $drain_x $out_y
rect m1 [expr {$pull_down_x + 0.125}] -20.3 [expr {$pull_down_x + 0.385}] [expr {$pull_down_y - 0.2}]
hwire m3 $out_y $out_x $drain_x

# ZERO RESISTOR
# Above the left unit, o1 dropping from its lower end to the gates
set res_end 10.24  ;# centre to contact
set res_x $cs_left
set res_bottom [expr {$gate_y + 1.5}]
set res_y [expr {$res_bottom + $res_end}]
set res_top [expr {$res_y + $res_end}]
put zero_res $res_x $res_y 0
extblock [expr {$res_x - 0.43}] [expr {$res_y - 10.61}] [expr {$res_x + 0.43}] [expr {$res_y + 10.61}]
foreach y [list $res_top $res_bottom] {
    rect m2 [expr {$res_x - 0.2}] [expr {$y - 0.2}] [expr {$res_x + 0.2}] [expr {$y + 0.2}]
}
via 2 $res_x $res_bottom
vwire m3 $res_x $res_bottom $gate_y

# Upper end to the top plate through a TopMetal1 tab
stack 2 5 $res_x $res_top
topvia $res_x $res_top
rect m6 19.0 [expr {$res_top - 0.82}] $res_x [expr {$res_top + 0.82}]

# FEEDBACK SWITCH
set series_x 24.6
set series_y 3.0
set pd_b_y [expr {$series_y + 1.3}]
set fbs_y [expr {$series_y - 1.4}]
set fb_y [expr {$series_y - 2.4}]
put series_switch $series_x $series_y 0
via 1 $series_x [expr {$series_y + 0.75}]
vwire m2 $series_x [expr {$series_y + 0.75}] $pd_b_y
via 2 $series_x $pd_b_y
foreach dx {-0.3 0.3} y [list $fbs_y $fb_y] {
    set x [expr {$series_x + $dx}]
    via 1 $x [expr {$series_y - 0.85}]
    vwire m2 $x [expr {$series_y - 0.85}] $y
    via 2 $x $y
}

# SUBSTRATE RING
# The west side runs under the plate's edge
ring psd psc 20.5 -20.6 26.6 20.6

# PORTS
# All but out leave on metal3 at the east edge, which faces buffer_core
set edge_x 26.75
hwire m3 $pd_b_y $series_x $edge_x
hwire m3 $fbs_y [expr {$series_x - 0.3}] $edge_x
hwire m3 $fb_y [expr {$series_x + 0.3}] $edge_x
hwire m3 $gate_y $cs_right $edge_x
hwire m3 $pd_y $pull_down_x $edge_x

# No device here uses vdd, so its port is a bare stub for the level above
hwire m3 14.0 25.6 $edge_x

# LABELS
pin o1 m3 $edge_x $gate_y
pin out m5 -20.3 0
pin fbs m3 $edge_x $fbs_y
pin fb m3 $edge_x $fb_y
pin pd m3 $edge_x $pd_y
pin pd_b m3 $edge_x $pd_b_y
pin vdd m3 $edge_x 14.0
pin vss m1 26.35 0
pin nz m6 21.0 $res_top 0

end_cell buffer_out
