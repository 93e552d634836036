# Each cell is saved in build/layout-work/CELL, so run from the project root. The folder is emptied
# first: load would otherwise read the cell saved by the last run and paint over it.
proc begin_cell {cell} {
    file delete -force build/layout-work/$cell
    file mkdir build/layout-work/$cell
    cd build/layout-work/$cell
    units microns
    snap internal
}

proc end_cell {cell} {
    load $cell -silent
    save $cell
    gds write ../../gds/$cell.gds
    quit -noprompt
}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Wires are 0.3 um wide and run 0.15 um past their end points, over the via pads
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc via {n x y} {
    rect m$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m[expr {$n + 1}] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate contact on the top end only, so that drain and source wires leave from the bottom end
proc device {name kind params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {nf 1 m 1 guard 0 doports 0 botc 0} $params]
}

# Copies the cell flat into the edit cell, origin at (x, y)
proc put {cell x y orient} {
    box values $x $y $x $y
    dump $cell $orient child 0 0 parent $x $y
}

proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc ring {diffusion contact x1 y1 x2 y2} {
    tie $diffusion $contact $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tie $diffusion $contact $x1 [expr {$y2 - 0.5}] $x2 $y2
    tie $diffusion $contact $x1 $y1 [expr {$x1 + 0.5}] $y2
    tie $diffusion $contact [expr {$x2 - 0.5}] $y1 $x2 $y2
}

proc pin {name layer x y {port 1}} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# The kit's vias on a 0.3 um device crowd metal2, so the switches are drawn without them and
# brought out here: gate pin 1.3 um above, drain pin 1.4 um below, source bar to the right.
proc switch_pins {gate_x gate_y drain_x1 drain_x2 drain_y source} {
    set drain_x [expr {($drain_x1 + $drain_x2) / 2.0}]
    rect m1 [expr {-$gate_x}] $gate_y $gate_x 0.9
    via 1 0 0.75
    vwire m2 0 0.75 1.3
    via 2 0 1.3
    rect m1 $drain_x1 $drain_y $drain_x2 -0.8
    via 1 $drain_x -0.85
    vwire m2 $drain_x -0.85 -1.4
    via 2 $drain_x -1.4
    rect m1 {*}$source
}

# Metals between stacked vias get 0.4 um pads to meet their minimum area
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# TopVia1 from metal5 to TopMetal1, one 0.42 um cut
proc topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Magic writes rppd and rhigh without EXTBlock (111/0), so the marker goes into the edit cell as a mask
# hint, in microns. Magic writes only the first rectangle of a hint, so one box must cover every
# resistor of the cell, with the 0.18 um that pSD reaches past the poly.
proc extblock {x1 y1 x2 y2} {
    property MASKHINTS_EXTBLOCK "$x1 $y1 $x2 $y2"
}
