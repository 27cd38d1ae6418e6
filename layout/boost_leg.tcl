# ---------------------------------------------------------------
# boost_leg.tcl  15 x I_B mirrors, cascodes and steering switches
# ---------------------------------------------------------------

source ../../layout/common.tcl
start_cell boost_leg

# ---------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------

set width  62.0
set height 15.0

# mirror row
set cy  4.5
set cx1 18.0
set cx2 [expr {$cx1 + 27.3}]

# cascode row over XMN1, each cascode above one of its gate fingers
set cyc 9.9
set xc1 [expr {$cx1 + 2.19}]
set xc2 [expr {$cx1 + 6.57}]

# switch row, each vdd switch straight above its cascode's drain
set cys 12.2
set xg2 5.0
set xg1 8.0
set xv1 [expr {$xc1 + 1.8}]
set xv2 [expr {$xc2 + 1.8}]

# tracks between the rows, and above the switches
set x1track   8.3
set x2track   8.9
set gen1track 9.5
set shield    10.1
set gen2track 10.7
set y2track   10.8
set y1track   11.35
set gatetrack 13.2
set vddstrip  14.0

# ---------------------------------------------------------------
# Mirrors
# ---------------------------------------------------------------
# XMN1 and XMN2 side by side, their guard rings sharing one side. Gate
# vias are left off: the gate contacts are joined on Metal1 instead, so
# that drains rise and sources drop on Metal2 past the gate contacts.

set mirror {w 5 l 4 nf 6 guard 1 viagate 0}
centred xmn1 sg13_hv_nmos $cx1 $cy {*}$mirror
centred xmn2 sg13_hv_nmos $cx2 $cy {*}$mirror

foreach cx [list $cx1 $cx2] track [list $x1track $x2track] {
    # gate contacts joined
    rect metal1 [expr {$cx - 12.93}] [expr {$cy + 2.64}] [expr {$cx + 12.93}] [expr {$cy + 2.8}]
    rect metal1 [expr {$cx - 12.93}] [expr {$cy - 2.8}] [expr {$cx + 12.93}] [expr {$cy - 2.64}]

    # ibgate taps on the lower gate contacts
    foreach offset {-10.95 -6.57 -2.19 2.19 6.57 10.95} {
        set x [expr {$cx + $offset}]
        rect metal1 [expr {$x - 0.5}] [expr {$cy - 2.8}] [expr {$x + 0.5}] [expr {$cy - 2.55}]
        rect via1 [expr {$x - 0.45}] [expr {$cy - 2.8}] [expr {$x + 0.45}] [expr {$cy - 2.55}]
        rect via2 [expr {$x - 0.45}] [expr {$cy - 2.8}] [expr {$x + 0.45}] [expr {$cy - 2.55}]
    }

    # drains up to their track
    foreach offset {-13.14 -4.38 4.38 13.14} {
        set x [expr {$cx + $offset}]
        rect metal2 [expr {$x - 0.1}] [expr {$cy + 2.4}] [expr {$x + 0.1}] [expr {$track + 0.3}]
        rect via2 [expr {$x - 0.1}] $track [expr {$x + 0.1}] [expr {$track + 0.3}]
    }

    # sources down to the vss strap
    foreach offset {-8.76 0 8.76} {
        set x [expr {$cx + $offset}]
        rect metal2 [expr {$x - 0.1}] [expr {$cy - 3.7}] [expr {$x + 0.1}] [expr {$cy - 2.4}]
    }
}

# ibgate bus to the west edge
rect metal3 1.0 [expr {$cy - 2.8}] [expr {$cx2 + 11.45}] [expr {$cy - 2.55}]
pin ibgate metal3 0 [expr {$cy - 2.975}] 1.0 [expr {$cy - 2.375}]

# vss strap under the row, joined to the ring and to the pin. The ring
# taps are short, to keep wide Metal1 off the long gate contact row.
set left  [expr {$cx1 - 13.3}]
set right [expr {$cx2 + 13.3}]
rect metal2 $left [expr {$cy - 3.7}] $right [expr {$cy - 3.3}]
rect via2 $left [expr {$cy - 3.7}] $right [expr {$cy - 3.3}]
foreach cx [list $cx1 $cx2] {
    foreach offset {-8.76 0 8.76} {
        set x [expr {$cx + $offset}]
        rect metal1 [expr {$x - 0.4}] [expr {$cy - 3.7}] [expr {$x + 0.4}] [expr {$cy - 3.01}]
        rect via1 [expr {$x - 0.4}] [expr {$cy - 3.7}] [expr {$x + 0.4}] [expr {$cy - 3.3}]
    }
}
pin vss metal3 $left 0 $right [expr {$cy - 3.3}]

# ---------------------------------------------------------------
# Cascodes
# ---------------------------------------------------------------
# XC1 and XC2 take their gates from the top gate contact row of XMN1 on
# short Metal2 risers, so ibgate stays below the cascode row, while the
# switched drains y1 and y2 leave upwards.

foreach offset {2.19 6.57} {
    set x [expr {$cx1 + $offset}]
    rect metal1 [expr {$x - 0.5}] [expr {$cy + 2.55}] [expr {$x + 0.5}] [expr {$cy + 2.8}]
    rect via1 [expr {$x - 0.45}] [expr {$cy + 2.55}] [expr {$x + 0.45}] [expr {$cy + 2.8}]
    rect metal2 [expr {$x - 0.45}] [expr {$cy + 2.55}] [expr {$x + 0.45}] [expr {$cy + 2.8}]
    rect metal2 [expr {$x - 0.15}] [expr {$cy + 2.55}] [expr {$x + 0.15}] [expr {$cyc - 0.2}]
}

set cascode {w 0.3 l 1 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0 topc 0}
foreach name {xc1 xc2} x [list $xc1 $xc2] xtrack [list $x1track $x2track] ytrack [list $y1track $y2track] {
    centred $name sg13_lv_nmos $x $cyc {*}$cascode

    # gate pad on the bottom contact
    rect metal1 [expr {$x - 0.23}] [expr {$cyc - 0.42}] [expr {$x + 0.23}] [expr {$cyc - 0.195}]
    rect via1 [expr {$x - 0.15}] [expr {$cyc - 0.42}] [expr {$x + 0.15}] [expr {$cyc - 0.2}]

    # contact pads
    rect metal1 [expr {$x - 1.2}] [expr {$cyc - 0.01}] [expr {$x - 0.56}] [expr {$cyc + 0.2}]
    rect metal1 [expr {$x + 0.56}] [expr {$cyc - 0.01}] [expr {$x + 1.2}] [expr {$cyc + 0.2}]
    rect via1 [expr {$x - 1.2}] [expr {$cyc - 0.01}] [expr {$x - 0.9}] [expr {$cyc + 0.2}]
    rect via1 [expr {$x + 0.9}] [expr {$cyc - 0.01}] [expr {$x + 1.2}] [expr {$cyc + 0.2}]

    # source down to its mirror track
    rect metal2 [expr {$x - 1.2}] $xtrack [expr {$x - 0.9}] [expr {$cyc + 0.2}]
    rect via2 [expr {$x - 1.2}] $xtrack [expr {$x - 0.9}] [expr {$xtrack + 0.3}]

    # drain up to the vdd switch, tapped by its track on the way
    rect metal2 [expr {$x + 0.9}] [expr {$cyc - 0.01}] [expr {$x + 1.2}] [expr {$cys + 0.105}]
    rect via2 [expr {$x + 0.9}] $ytrack [expr {$x + 1.2}] [expr {$ytrack + 0.3}]
}

# ---------------------------------------------------------------
# Switches
# ---------------------------------------------------------------
# No guard rings here: inside a ring these 0.3 um devices leave no room
# for a via on drain or source. The mirror ring, 4.6 um away, ties the
# substrate.

set switch {w 0.3 l 0.5 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0}
foreach name {xg2 xg1 xv1 xv2} x [list $xg2 $xg1 $xv1 $xv2] {
    centred $name sg13_lv_nmos $x $cys {*}$switch

    # contact pads
    rect metal1 [expr {$x - 0.9}] [expr {$cys - 0.105}] [expr {$x - 0.295}] [expr {$cys + 0.105}]
    rect metal1 [expr {$x + 0.295}] [expr {$cys - 0.105}] [expr {$x + 0.9}] [expr {$cys + 0.105}]
    rect via1 [expr {$x - 0.9}] [expr {$cys - 0.105}] [expr {$x - 0.6}] [expr {$cys + 0.105}]
    rect via1 [expr {$x + 0.6}] [expr {$cys - 0.105}] [expr {$x + 0.9}] [expr {$cys + 0.105}]
    rect metal1 [expr {$x - 0.23}] [expr {$cys - 0.55}] [expr {$x + 0.23}] [expr {$cys - 0.29}]
    rect metal1 [expr {$x - 0.23}] [expr {$cys + 0.29}] [expr {$x + 0.23}] [expr {$cys + 0.5}]
    rect via1 [expr {$x - 0.15}] [expr {$cys + 0.29}] [expr {$x + 0.15}] [expr {$cys + 0.5}]

    # gate riser to the gate track
    rect metal2 [expr {$x - 0.15}] [expr {$cys + 0.29}] [expr {$x + 0.15}] [expr {$gatetrack + 0.3}]
    rect via2 [expr {$x - 0.15}] $gatetrack [expr {$x + 0.15}] [expr {$gatetrack + 0.3}]
}

# column from a switch contact down to a track
proc column {x track} {
    global cys
    rect metal2 [expr {$x - 0.15}] $track [expr {$x + 0.15}] [expr {$cys + 0.105}]
    rect via2 [expr {$x - 0.15}] $track [expr {$x + 0.15}] [expr {$track + 0.3}]
}

# mirror drains x1 and x2
rect metal3 [expr {$cx1 - 13.24}] $x1track [expr {$cx1 + 13.24}] [expr {$x1track + 0.3}]
rect metal3 [expr {$xc2 - 1.2}] $x2track [expr {$cx2 + 13.24}] [expr {$x2track + 0.3}]

# switched nodes y1 and y2, short and above the cascodes
column [expr {$xg1 + 0.75}] $y1track
column [expr {$xg2 + 0.75}] $y2track
rect metal3 [expr {$xg1 + 0.6}] $y1track [expr {$xc1 + 1.2}] [expr {$y1track + 0.3}]
rect metal3 [expr {$xg2 + 0.6}] $y2track [expr {$xc2 + 1.2}] [expr {$y2track + 0.3}]

# vdd
foreach x [list $xv1 $xv2] {
    rect metal2 [expr {$x + 0.6}] [expr {$cys - 0.105}] [expr {$x + 0.9}] [expr {$vddstrip + 0.3}]
    rect via2 [expr {$x + 0.6}] $vddstrip [expr {$x + 0.9}] [expr {$vddstrip + 0.3}]
}
pin vdd metal3 17.0 $vddstrip 61.0 $height

# boost and boost_b
rect metal3 [expr {$xg2 - 0.15}] $gatetrack [expr {$xg1 + 0.15}] [expr {$gatetrack + 0.3}]
pin boost metal3 6.2 $gatetrack 6.8 $height
rect metal3 13.7 $gatetrack [expr {$xv2 + 0.15}] [expr {$gatetrack + 0.3}]
pin boost_b metal3 13.7 $gatetrack 14.3 $height

# ---------------------------------------------------------------
# Generator nodes
# ---------------------------------------------------------------
# gen1 and gen2 run west under the switch row and come down the west
# edge to their pins, with a vss shield between them all the way.

column [expr {$xg1 - 0.75}] $gen1track
rect metal3 1.9 $gen1track [expr {$xg1 - 0.6}] [expr {$gen1track + 0.3}]
rect metal3 1.9 3.6 2.2 [expr {$gen1track + 0.3}]
rect metal3 0.8 3.6 2.2 3.9
pin gen1 metal3 0 3.6 0.8 4.2

column [expr {$xg2 - 0.75}] $gen2track
rect metal3 0.3 $gen2track [expr {$xg2 - 0.6}] [expr {$gen2track + 0.3}]
rect metal3 0.3 5.7 0.6 [expr {$gen2track + 0.3}]
pin gen2 metal3 0 5.1 0.8 5.7

# shield, tied to the west side of the mirror ring
rect metal3 1.1 $shield 4.0 [expr {$shield + 0.3}]
rect metal3 1.1 4.5 1.4 [expr {$shield + 0.3}]
rect metal3 0 4.5 1.4 4.8
rect metal1 1.1 4.5 [expr {$cx1 - 13.57}] 4.8
rect via1 1.1 4.5 1.4 4.8
rect via2 1.1 4.5 1.4 4.8
rect metal2 1.1 4.5 1.6 4.8

# ---------------------------------------------------------------
# Outline and ports
# ---------------------------------------------------------------

property FIXED_BBOX "0 0 $width $height"
port_order {vdd vss ibgate gen1 gen2 boost boost_b}
finish_cell boost_leg
