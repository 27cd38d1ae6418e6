# ---------------------------------------------------------------
# channel.tcl  top cell: leaves, control cells and wiring
# ---------------------------------------------------------------
source ../../layout/common.tcl

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

start_cell channel

# ---------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------
# Analog pins on the west edge, control pins on the east edge, vss strap
# along the south and vdd strap along the north. The leaves sit with their
# outlines at these origins. Metal3 runs between the leaves and Metal4 over
# them, except over the Cc block of the OTA and the Cf taps.
set width  180.0
set height 213.0

proc leaf {name cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
}

leaf xota  ota          12.0  14.0
leaf xfb   feedback     12.0  56.0
leaf xbias bias_mirror  95.0  57.0
leaf xbst  boost_leg    95.0  68.0
leaf xcm   common_mode  22.8 112.0

# control cells, one row, outputs straight below their spine lines
set row_x 158.0
set row_y  92.0
set cells {
    xbpd  sg13g2_buf_1 1.92
    xbpdb sg13g2_inv_1 1.44
    xbrs  sg13g2_buf_1 1.92
    xbrsb sg13g2_inv_1 1.44
    xbbs  sg13g2_buf_1 1.92
    xbbsb sg13g2_inv_1 1.44
}
set x $row_x
foreach {name cell cell_width} $cells {
    leaf $name $cell $x $row_y
    set origin($name) $x
    set x [expr {$x + $cell_width}]
}
set row_end $x

# ---------------------------------------------------------------
# helpers
# ---------------------------------------------------------------
# stack of vias from metal1 (or metal2) up to metal4 at x y
proc stack {x y from to} {
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via_pad [lindex $cuts [expr {$level - 1}]] $x $y
    }
}

# via1 onto a standard cell's Metal1 pin, which gives the enclosure below,
# so no Metal1 pad crowds the cell's own wiring; up to metal4 if asked
proc cell_via {x y {to 2}} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    if {$to > 2} { stack $x $y 2 $to }
}

# horizontal and vertical wires of width w
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# ---------------------------------------------------------------
# supplies and substrate ring
# ---------------------------------------------------------------
# The straps run to the macro's edges, so channels abut in a column (every
# second one mirrored) and join their straps along the row.
pin vss metal3 0.0 0.0 $width 8.0 bidirectional ground
pin vdd metal3 0.0 [expr {$height - 8.0}] $width $height bidirectional power

# The ring ties the substrate around the whole macro on metal1 and meets the
# vss strap through via stacks along the south side.
set ring_x1 5.0
set ring_y1 12.0
set ring_x2 [expr {$width - 3.0}]
set ring_y2 202.0
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect ptap $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.22}] [expr {$x2 - 0.2}] [expr {$y2 - 0.22}]
    } else {
        rect ptapc [expr {$x1 + 0.22}] [expr {$y1 + 0.2}] [expr {$x2 - 0.22}] [expr {$y2 - 0.2}]
    }
}

# OTA vss down to the strap, with the ring's ties under it
rect metal3 15.4 7.0 109.0 14.2
foreach x {20.0 40.0 60.0 80.0 100.0} {
    stack $x [expr {$ring_y1 + 0.3}] 1 3
}

# vss over bias_mirror: strap, bias_mirror, boost_leg, and a strip west to
# the feedback cell's vss pin below bias_mirror
rect metal4 136.0 4.0 141.0 68.9
foreach y {5.0 57.8 68.6} {
    for {set x 136.6} {$x < 141.0} {set x [expr {$x + 1.2}]} { via_pad via3 $x $y }
}
rect metal3 71.0 55.4 141.0 56.4
rect metal3 71.0 55.4 89.0 57.0
via_pad via3 138.5 55.9

# common_mode vss down over the feedback cell to its vss pin
rect metal4 82.0 56.3 85.0 112.6
foreach y {56.6 112.3} { via_pad via3 83.0 $y; via_pad via3 84.2 $y }

# vdd: OTA pin east to a Metal4 line up to the strap, which also takes
# boost_leg; the feedback cell has a line of its own over common_mode
rect metal3 72.0 47.1 115.0 50.0
rect metal4 111.5 47.4 114.5 [expr {$height - 2.5}]
foreach y [list 48.5 82.5 [expr {$height - 5.0}]] {
    foreach x {112.2 113.8} { via_pad via3 $x $y }
}
rect metal4 69.0 102.3 71.0 [expr {$height - 2.5}]
foreach y [list 103.0 [expr {$height - 5.0}]] { via_pad via3 70.0 $y }
rect metal3 24.0 200.0 90.0 [expr {$height - 5.0}]

# ---------------------------------------------------------------
# analog nets
# ---------------------------------------------------------------
# in joins the OTA's inn and the feedback cell's in in 6 um
rect metal3 12.0 50.0 12.8 56.4
pin in metal3 0.0 52.6 12.8 53.4 bidirectional analog

# out: OTA out up to the feedback cell's out, pin on Metal4 across in
rect metal3 14.0 49.0 14.8 55.2
rect metal3 14.0 54.4 19.0 55.2
rect metal3 17.0 54.4 19.0 56.4
pin out metal4 0.0 51.0 14.8 51.8 output analog
via_pad via3 14.4 51.4

# vcm straight down from common_mode to the OTA's inp over the feedback cell
rect metal4 57.0 49.1 57.6 112.6
via_pad via3 57.3 49.4
via_pad via3 57.3 112.3

# vcm_ret from common_mode to the feedback cell's north-west pin
hwire metal3 12.0 54.2 110.3 0.6
rect metal3 53.6 110.0 54.2 112.4
rect metal3 12.0 103.6 12.8 110.6

# gen1 and gen2 between the feedback cell and the bias and boost leaves.
# gen1 runs on the west track and gen2 on the east one, so each crossing
# of the other track is a Metal2 bridge under a vss shield.
vwire metal3 91.2 60.3 72.2 0.6
hwire metal3 88.8 95.2 60.55 0.55
vwire metal3 93.2 62.1 73.7 0.6
hwire metal3 93.2 95.2 62.4 0.6
hwire metal3 93.2 95.2 73.4 0.6
# feedback gen2 under the gen1 track
hwire metal3 88.8 89.8 64.62 0.55
via_pad via2 89.5 64.62
hwire metal2 89.3 93.2 64.62 0.4
via_pad via2 93.2 64.62
# boost_leg gen1 under the gen2 track
via_pad via2 91.2 71.9
hwire metal2 91.2 94.7 71.9 0.4
via_pad via2 94.5 71.9
hwire metal3 94.2 95.2 71.9 0.6
# vss shield between the tracks, joined to bias_mirror's own shield
rect metal3 91.95 61.2 92.45 73.9
rect metal3 91.95 61.2 95.2 61.7

# ib: west pin along the south, up to bias_mirror, and through the gen
# channel to boost_leg's ibgate
pin ib metal2 0.0 9.5 120.1 10.0 input analog
via_pad via2 119.8 9.75
via_pad via3 119.8 9.75
rect metal4 119.5 9.6 120.1 58.0
via_pad via3 119.8 57.6
via_pad via3 119.8 53.3
hwire metal3 93.9 120.1 53.3 0.6
via_pad via3 94.2 53.3
rect metal4 93.9 53.0 94.5 70.1
via_pad via3 94.2 69.8
hwire metal3 94.0 95.2 69.83 0.6

# ibias along the south and up to bias_mirror
pin ibias metal2 0.0 11.0 146.2 11.5 input analog
via_pad via2 145.9 11.25
via_pad via3 145.9 11.25
rect metal4 145.6 11.0 146.2 58.0
via_pad via3 145.9 57.6

# vss shield between ib and ibias, tied up to the OTA's vss above. ibias
# rises to vdd in sleep, 0.77 V above its active level at tt, and without
# the shield the pair coupled 5.1 fF, which moved ib by about 8 mV at
# wake-up (wake bench on the extraction, tt).
rect metal2 0.5 10.3 120.1 10.7
foreach x {20.0 40.0 60.0 80.0 100.0} { via_pad via2 $x 10.5 }

# nbias from the OTA's east edge to bias_mirror
hwire metal3 113.4 153.8 40.48 0.55
via_pad via3 153.46 40.48
rect metal4 153.16 40.2 153.76 58.0
via_pad via3 153.46 57.6

# ---------------------------------------------------------------
# control cells and spine
# ---------------------------------------------------------------
# Each output rises from its cell on a via stack to a Metal4 spine line.
# Spine lines run north and south to Metal3 taps at each leaf's pins. The
# taps stay east of the feedback cell's in, vp and gen nets.
set spine(pd_i) [expr {$origin(xbpd) + 1.45}]
set spine(pd_b) [expr {$origin(xbpdb) + 0.97}]
set spine(rs_i) [expr {$origin(xbrs) + 1.45}]
set spine(rs_b) [expr {$origin(xbrsb) + 0.97}]
set spine(bs_i) [expr {$origin(xbbs) + 1.45}]
set spine(bs_b) [expr {$origin(xbbsb) + 0.97}]
# Buffer outputs leave at 2.3 um and inverter outputs at 2.95 um above the
# row, so the buffer-to-inverter link on Metal2 keeps its space.
set rise(buffer) [expr {$row_y + 2.3}]
set rise(inverter) [expr {$row_y + 2.95}]
set reach {pd_i {39.1 189.4} pd_b {23.9 188.4} rs_i {93.9 124.4} rs_b {94.5 123.6} bs_i {84.8 94.5} bs_b {83.8 95.2}}
foreach {net kind} {pd_i buffer pd_b inverter rs_i buffer rs_b inverter bs_i buffer bs_b inverter} {
    lassign [dict get $reach $net] y1 y2
    vwire metal4 $spine($net) $y1 $y2 0.4
    cell_via $spine($net) $rise($kind) 4
}

# buffer output to its inverter's input
foreach {buffer inverter} {xbpd xbpdb xbrs xbrsb xbbs xbbsb} {
    set from [expr {$origin($buffer) + 1.45}]
    set to [expr {$origin($inverter) + 0.47}]
    cell_via $to [expr {$row_y + 1.685}]
    rect metal2 [expr {$from - 0.15}] [expr {$rise(buffer) - 0.15}] [expr {$to + 0.15}] [expr {$rise(buffer) + 0.15}]
    rect metal2 [expr {$to - 0.15}] [expr {$row_y + 1.685}] [expr {$to + 0.15}] [expr {$rise(buffer) + 0.15}]
}

# row supplies east to Metal4 lines
rect metal1 $row_end [expr {$row_y - 0.22}] 176.0 [expr {$row_y + 0.22}]
rect metal1 $row_end [expr {$row_y + 3.56}] 172.0 [expr {$row_y + 4.0}]
rect metal4 174.0 4.0 176.0 [expr {$row_y + 0.4}]
stack 175.0 $row_y 1 4
via_pad via3 175.0 5.0
rect metal4 170.0 [expr {$row_y + 3.4}] 172.0 [expr {$height - 2.5}]
stack 171.0 [expr {$row_y + 3.78}] 1 4
via_pad via3 171.0 [expr {$height - 5.0}]

# control inputs from the east edge to the buffers
foreach {name buffer y} {pd xbpd 88.0 reset xbrs 89.0 boost xbbs 90.0} {
    set x [expr {$origin($buffer) + 0.48}]
    cell_via $x [expr {$row_y + 2.095}] 3
    vwire metal3 $x $y [expr {$row_y + 2.25}] 0.3
    pin $name metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] $width [expr {$y + 0.15}] input signal
}

# taps: a horizontal on Metal3 from the spine to each leaf pin. Where
# several pins share an edge, the pin further east gets the lower track,
# so no drop crosses another tap.
proc tap {net y x_pin y_pin} {
    global spine
    hwire metal3 $x_pin $spine($net) $y 0.4
    via_pad via3 $spine($net) $y
    vwire metal3 $x_pin $y $y_pin 0.4
}

# OTA east edge
hwire metal3 113.4 $spine(pd_i) 39.38 0.5
via_pad via3 $spine(pd_i) 39.38
hwire metal3 113.4 $spine(pd_b) 24.26 0.6
via_pad via3 $spine(pd_b) 24.26

# bias_mirror north edge
tap pd_i 66.2 154.725 65.2
tap pd_b 67.2 146.265 65.2

# boost_leg north edge
tap bs_b 84.2 109.0 82.7
tap bs_i 85.4 101.5 82.7

# feedback north edge
tap pd_b 104.8 77.5 103.7
tap pd_i 105.8 72.745 103.7
tap rs_b 106.8 66.9 103.7
tap rs_i 107.8 63.82 103.7

# common_mode east edge
hwire metal3 91.4 $spine(rs_b) 123.35 0.5
via_pad via3 $spine(rs_b) 123.35
hwire metal3 91.4 $spine(rs_i) 124.15 0.5
via_pad via3 $spine(rs_i) 124.15
hwire metal3 91.4 $spine(pd_b) 188.15 0.5
via_pad via3 $spine(pd_b) 188.15
hwire metal3 91.4 $spine(pd_i) 189.15 0.5
via_pad via3 $spine(pd_i) 189.15

# ---------------------------------------------------------------
# outline and ports
# ---------------------------------------------------------------
box 0um 0um ${width}um ${height}um
units internal
property FIXED_BBOX [box values]
units microns
port_order {vdd vss in out ib ibias pd reset boost}
select top cell
lef write channel -hide
finish_cell channel
