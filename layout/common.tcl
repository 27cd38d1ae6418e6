# ---------------------------------------------------------------
# common.tcl  drawing helpers shared by the cell scripts
# ---------------------------------------------------------------
# Coordinates are in microns. Magic runs in build/layout, where finish_cell
# writes CELL.gds and the .mag files of the cell and its generated devices.

drc off
snap internal
units microns
box 0um 0um 0um 0um

proc start_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    box 0um 0um 0um 0um
}

# rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One via centred at x y with pads on both metals. Magic writes a cut only
# where the via box holds the cut and a 5 nm border, so the box is 0.2 um.
# Pads above Metal1 are 0.38 um square for the 0.144 um2 least area.
proc via_pad {cut x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $cut] {
        set half [expr {$metal eq "metal1" ? 0.155 : 0.19}]
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# kit device, placed with the lower left of its bounding box at x y
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1
    move e [expr {$x - $x1}]um
    move n [expr {$y - $y1}]um
    set placed [box values]
    select clear
    return $placed
}

# kit device, placed with the centre of its bounding box at cx cy
proc centred {name type cx cy args} {
    lassign [device $name $type 0 0 {*}$args] x1 y1 x2 y2
    select cell $name
    move e [expr {$cx - ($x1 + $x2) / 2.0}]um
    move n [expr {$cy - ($y1 + $y2) / 2.0}]um
    select clear
}

# port label on a drawn rectangle of the top cell; direction and use go
# to the LEF (input, output, bidirectional; signal, analog, power, ground)
proc pin {name layer x1 y1 x2 y2 {direction ""} {use ""}} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
    if {$direction ne ""} { port class $direction }
    if {$use ne ""} { port use $use }
}

# port order of the schematic
proc port_order {names} {
    set index 1
    foreach name $names {
        port $name index $index
        incr index
    }
}

proc finish_cell {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
