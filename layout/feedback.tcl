# ---------------------------------------------------------------
# feedback.tcl  Cf, pseudo-resistor, replicas and divider
# ---------------------------------------------------------------
source ../../layout/common.tcl
start_cell feedback

# ---------------------------------------------------------------
# Local helpers
# ---------------------------------------------------------------

# via region with both metals grown around it
proc via {cut x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# well or substrate tap: contact box, implant grown around it
proc tap {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint ${type}sc
    box grow c 0.07um
    paint ${type}sd
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect metal1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# rppd unit turned to run east-west, lower left at x y
proc unit {name x y} {
    device $name rppd 0 0 w 1 l 38.5 bar 0 guard 0
    select cell $name
    clockwise 90
    lassign [box values] x1 y1
    move e [expr {$x - $x1}]um
    move n [expr {$y - $y1}]um
    select clear
}

# ---------------------------------------------------------------
# Outline
# ---------------------------------------------------------------
set width  77.0
set height 48.0

# ---------------------------------------------------------------
# Feedback capacitor
# ---------------------------------------------------------------
# Top plate (in) is metal6 over 3.8..21.6, bottom plate (out) metal5
# over 3.0..22.4. The in taps step out of the bottom plate on small
# metal5 islands beside it, the only metal4 to metal6 outside the
# plates.
device xcf cap_cmim 3.0 2.0 w 18.2 l 18.2

# in tap to the south pin
rect metal6 0.4 2.8 4.4 5.2
rect metal5 0.4 2.8 2.4 5.2
rect via5   0.82 3.22 1.98 4.78
via via4 0.6 3.0 2.2 5.0
via via3 0.6 3.0 2.2 5.0

# in tap towards the pseudo-resistor
rect metal6 21.0 9.0 25.4 11.4
rect metal5 23.0 9.0 25.4 11.4
rect via5   23.42 9.42 24.98 10.98
via via4 23.2 9.2 25.2 11.2
via via3 23.2 9.2 25.2 11.2
via via2 24.9 10.0 25.1 10.4

# out taps under the bottom plate
via via4 5.0 2.6 7.0 4.4
via via3 5.0 2.6 7.0 4.4
via via4 17.8 18.6 19.8 20.4
via via3 17.8 18.6 19.8 20.4

# ---------------------------------------------------------------
# Pseudo-resistor rows
# ---------------------------------------------------------------
# Row A holds XM1 between two groups of six XMP1 fingers in one well on
# vp. Row B holds XM2 in its own small well on in between two groups of
# six XMP2 fingers on vcm_ret. Each group is one 7-finger device whose
# outer finger is a dummy tied to the well net. Gates run at 2.38 um.
set pitch 2.38
set rowa  3.0
set rowb  7.1
set xa    33.0
set xb    30.16
set xm    50.17

proc column {x k} { expr {$x + 0.46 + $::pitch * $k} }
proc gate   {x k} { expr {$x + 1.65 + $::pitch * $k} }

device xmp1a sg13_lv_pmos $xa $rowa w 1 l 2 nf 7 guard 0 topc 1 botc 0
device xm1   sg13_lv_pmos $xm $rowa w 1 l 2 nf 1 guard 0 topc 1 botc 0
device xmp1b sg13_lv_pmos [expr {$xa + 20.06}] $rowa w 1 l 2 nf 7 guard 0 topc 1 botc 0
device xmp2a sg13_lv_pmos $xb $rowb w 1 l 2 nf 7 guard 0 topc 1 botc 0
device xm2   sg13_lv_pmos $xm $rowb w 1 l 2 nf 1 guard 0 topc 1 botc 0
device xmp2b sg13_lv_pmos [expr {$xb + 25.74}] $rowb w 1 l 2 nf 7 guard 0 topc 1 botc 0

# one row: left group, centre device, right group
proc row {y left right} {
    # sources to the strap below, drains up to the gate strap
    foreach {x sources drains} [list $left {0 1 3 5 7} {2 4 6} $right {0 2 4 6 7} {1 3 5}] {
        foreach k $sources {
            set c [column $x $k]
            rect metal2 [expr {$c - 0.1}] [expr {$y + 0.0}] [expr {$c + 0.1}] [expr {$y + 0.4}]
        }
        foreach k $drains {
            set c [column $x $k]
            rect metal1 [expr {$c - 0.15}] [expr {$y + 1.2}] [expr {$c + 0.15}] [expr {$y + 1.5}]
        }
    }

    # dummy gates onto their outer source
    rect metal2 [expr {$left + 0.36}] [expr {$y + 0.34}] [expr {$left + 0.96}] [expr {$y + 1.675}]
    rect metal2 [expr {$right + 16.62}] [expr {$y + 0.34}] [expr {$right + 17.22}] [expr {$y + 1.675}]

    # gate strap, dummies left out
    rect metal1 [expr {[gate $left 1] - 0.94}] [expr {$y + 1.425}] [expr {[gate $right 5] + 0.94}] [expr {$y + 1.70}]

    # source strap
    rect metal2 $left [expr {$y - 0.8}] [expr {$right + 17.58}] [expr {$y + 0.12}]
}

# row A: one well on vp
row $rowa $xa [expr {$xa + 20.06}]
rect nwell $xa [expr {$rowa - 0.67}] [expr {$xa + 37.64}] [expr {$rowa + 1.62}]
tap n [expr {$xa + 0.5}] [expr {$rowa - 0.36}] [expr {$xa + 37.14}] [expr {$rowa - 0.16}]
rect metal1 [expr {$xa + 0.5}] [expr {$rowa - 0.76}] [expr {$xa + 37.14}] [expr {$rowa - 0.11}]
via via1 [expr {$xa + 0.6}] [expr {$rowa - 0.70}] [expr {$xa + 37.04}] [expr {$rowa - 0.50}]
# XM1 source on the strap, drain (in) left free
set c [column $xm 1]
rect metal2 [expr {$c - 0.1}] $rowa [expr {$c + 0.1}] [expr {$rowa + 0.4}]

# row B: two wells on vcm_ret and the well of XM2 on in
row $rowb $xb [expr {$xb + 25.74}]
foreach left [list $xb [expr {$xb + 25.74}]] {
    rect nwell $left [expr {$rowb - 0.67}] [expr {$left + 17.58}] [expr {$rowb + 1.62}]
    tap n [expr {$left + 0.5}] [expr {$rowb - 0.36}] [expr {$left + 17.08}] [expr {$rowb - 0.16}]
    rect metal1 [expr {$left + 0.5}] [expr {$rowb - 0.76}] [expr {$left + 17.08}] [expr {$rowb - 0.11}]
    via via1 [expr {$left + 0.6}] [expr {$rowb - 0.70}] [expr {$left + 16.98}] [expr {$rowb - 0.50}]
}
# The XM2 well is the device's own well with one tap column beside the
# source, the least n-well that the rules allow on in.
rect nwell [expr {$xm - 0.63}] $rowb $xm [expr {$rowb + 1.62}]
tap n [expr {$xm - 0.32}] [expr {$rowb + 0.45}] [expr {$xm - 0.16}] [expr {$rowb + 1.17}]
rect metal1 [expr {$xm - 0.32}] [expr {$rowb + 0.6}] [expr {$xm + 0.6}] [expr {$rowb + 1.0}]

# in and vp risers through both rows
set in_x [column $xm 0]
set vp_x [column $xm 1]
foreach y [list $rowa $rowb] {
    via via2 [expr {$in_x - 0.1}] [expr {$y + 0.5}] [expr {$in_x + 0.1}] [expr {$y + 1.1}]
    via via2 [expr {$vp_x - 0.1}] [expr {$y + 0.5}] [expr {$vp_x + 0.1}] [expr {$y + 1.1}]
}
rect metal3 [expr {$in_x - 0.16}] [expr {$rowa + 0.44}] [expr {$in_x + 0.16}] 10.46
rect metal3 [expr {$vp_x - 0.16}] [expr {$rowa + 0.44}] [expr {$vp_x + 0.16}] 11.31
via via2 [expr {$in_x - 0.1}] 10.0 [expr {$in_x + 0.1}] 10.4
via via2 [expr {$vp_x - 0.1}] 11.05 [expr {$vp_x + 0.1}] 11.25

# in line from Cf
rect metal2 24.84 9.9 55.36 10.5

# gen1 and gen2 out to the east edge on metal3
set gen1_x [gate [expr {$xa + 20.06}] 5]
set gen2_x [gate [expr {$xb + 25.74}] 5]
via via2 [expr {$gen1_x - 0.1}] [expr {$rowa + 1.43}] [expr {$gen1_x + 0.1}] [expr {$rowa + 1.63}]
via via2 [expr {$gen2_x - 0.1}] [expr {$rowb + 1.43}] [expr {$gen2_x + 0.1}] [expr {$rowb + 1.63}]
rect metal3 [expr {$gen1_x - 0.16}] [expr {$rowa + 1.3}] $width [expr {$rowa + 1.75}]
rect metal3 [expr {$gen2_x - 0.16}] [expr {$rowb + 1.3}] $width [expr {$rowb + 1.75}]

# ---------------------------------------------------------------
# Divider bank
# ---------------------------------------------------------------
# Sixteen rppd units of 10 kOhm, east-west, 1.36 um apart: a dummy at each
# end and R1 (6 units), R2 and R3 (4 units each) as A A B B C C A A C C
# B B A A, which puts all three centroids on the middle of the bank. Pairs
# are joined at the west end, the rest and the terminals at the east end.
set bank_y 24.5
set bank_pitch 1.36
proc centre {i} { expr {$::bank_y + 0.5 + $::bank_pitch * $i} }
for {set i 0} {$i < 16} {incr i} {
    unit xru$i 2.0 [expr {$bank_y + $bank_pitch * $i}]
}

# west end pairs
foreach i {1 3 5 7 9 11 13} {
    rect metal2 2.005 [expr {[centre $i] - 0.43}] 2.375 [expr {[centre [expr {$i + 1}]] + 0.43}]
}

# east end: stub from each head to its track
set track_out  42.0
set track_a    42.9
set track_c    43.8
set track_b    44.7
set track_vp   45.6
proc stub {i x} {
    set y [centre $i]
    rect metal2 40.985 [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    via via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach {i x} [list 1 $track_out 2 $track_a 7 $track_a 8 $track_a 13 $track_a \
                    6 $track_c 9 $track_c 4 $track_b 11 $track_b \
                    3 $track_vp 5 $track_vp 14 $track_vp] {
    stub $i $x
}
proc track {x i j} {
    rect metal3 [expr {$x - 0.16}] [expr {[centre $i] - 0.16}] [expr {$x + 0.16}] [expr {[centre $j] + 0.16}]
}
track $track_a 2 7
track $track_a 8 13
track $track_c 6 9
track $track_b 4 11

# dummies: both heads on vss through a strip along the unit
foreach i {0 15} {
    rect metal2 2.0 [expr {[centre $i] - 0.3}] 47.75 [expr {[centre $i] + 0.3}]
}

# ---------------------------------------------------------------
# Divider terminals
# ---------------------------------------------------------------
# out from the bank down to the Cf tap
rect metal3 [expr {$track_out - 0.16}] 21.6 [expr {$track_out + 0.16}] [expr {[centre 1] + 0.16}]
via via2 [expr {$track_out - 0.1}] 21.75 [expr {$track_out + 0.1}] 21.95
rect metal2 18.7 21.6 [expr {$track_out + 0.16}] 22.1
via via2 18.7 21.75 18.9 21.95
rect metal3 18.64 18.6 18.96 22.01

# vp down to the source strap of row A
rect metal3 [expr {$track_vp - 0.16}] [expr {$rowa - 0.6}] [expr {$track_vp + 0.16}] [expr {[centre 14] + 0.16}]
via via2 [expr {$track_vp - 0.1}] [expr {$rowa - 0.5}] [expr {$track_vp + 0.1}] [expr {$rowa - 0.1}]

# lo to XSN over the top of XSP, hi to XSP from below
rect metal2 40.985 [expr {[centre 12] - 0.15}] 58.5 [expr {[centre 12] + 0.15}]
rect metal2 58.2 [expr {[centre 12] - 0.15}] 58.5 42.4
rect metal2 58.2 42.1 65.345 42.4
rect metal2 40.985 [expr {[centre 10] - 0.15}] 59.4 [expr {[centre 10] + 0.15}]

# ---------------------------------------------------------------
# Reset switch
# ---------------------------------------------------------------
# XRN and XRP sit just above XM1 and XM2. in and vp come up from below,
# reset and reset_b come down from the north edge to the gates, so the
# two kinds never share a track.
set sw_y  12.5
set xrn_x 51.82
set xrp_x 54.9
device xrn sg13_lv_nmos [expr {$xrn_x - 0.405}] [expr {$sw_y - 1.025}] w 1.5 l 0.13 nf 1 guard 0 topc 1 botc 0
device xrp sg13_lv_pmos [expr {$xrp_x - 0.715}] [expr {$sw_y - 1.155}] w 1.5 l 0.13 nf 1 guard 0 topc 1 botc 0

# in from the in line, vp from the vp riser
rect metal2 [expr {$xrn_x - 0.355}] 10.2 [expr {$xrn_x - 0.155}] [expr {$sw_y - 0.6}]
rect metal2 [expr {$xrp_x + 0.155}] 10.2 [expr {$xrp_x + 0.355}] [expr {$sw_y - 0.6}]
rect metal2 [expr {$xrn_x + 0.155}] 11.0 [expr {$xrn_x + 0.355}] [expr {$sw_y - 0.6}]
rect metal2 [expr {$xrp_x - 0.355}] 11.0 [expr {$xrp_x - 0.155}] [expr {$sw_y - 0.6}]
rect metal2 [expr {$xrn_x + 0.155}] 11.0 [expr {$xrp_x - 0.155}] 11.3

# substrate tap of XRN to the vss spine
tap p 50.77 11.9 50.93 13.1
rect metal1 50.3 12.2 50.93 12.8
via via1 50.35 12.4 50.55 12.6
rect metal2 47.25 12.34 50.61 12.66
via via2 47.4 12.4 47.6 12.6

# well of XRP on vdd
rect nwell [expr {$xrp_x - 0.715}] [expr {$sw_y - 1.155}] 56.27 [expr {$sw_y + 0.965}]
tap n 55.80 11.9 55.96 13.1
rect metal1 55.8 12.2 56.5 12.8
via via1 56.2 12.4 56.4 12.6
rect metal2 56.14 12.34 57.5 12.66
via via2 56.9 12.4 57.1 12.6

# gate lines
foreach x [list $xrn_x $xrp_x] {
    rect metal2 [expr {$x - 0.22}] [expr {$sw_y + 0.74}] [expr {$x + 0.22}] [expr {$sw_y + 1.12}]
    via via2 [expr {$x - 0.1}] [expr {$sw_y + 0.8}] [expr {$x + 0.1}] [expr {$sw_y + 1.0}]
}
rect metal3 [expr {$xrn_x - 0.16}] [expr {$sw_y + 0.74}] [expr {$xrn_x + 0.16}] $height
rect metal3 [expr {$xrp_x - 0.16}] [expr {$sw_y + 0.74}] [expr {$xrp_x + 0.16}] $height

# ---------------------------------------------------------------
# Sleep switches
# ---------------------------------------------------------------
set xsp_x 61.0
set xsp_y 40.0
set xsn_x 65.5
set xsn_y 43.0
device xsp sg13_lv_pmos [expr {$xsp_x - 0.97}] [expr {$xsp_y - 1.655}] w 2.5 l 0.13 nf 2 guard 0 topc 1 botc 0
device xsn sg13_lv_nmos [expr {$xsn_x - 0.405}] [expr {$xsn_y - 1.275}] w 2 l 0.13 nf 1 guard 0 topc 1 botc 0

# XSP: drains to hi below, source and well to vdd on metal3, gates to pd
foreach dx {-0.51 0.51} {
    rect metal2 [expr {$xsp_x + $dx - 0.1}] [expr {$xsp_y - 1.7}] [expr {$xsp_x + $dx + 0.1}] [expr {$xsp_y - 1.0}]
}
rect metal2 [expr {$xsp_x - 0.61}] [expr {$xsp_y - 2.0}] [expr {$xsp_x + 0.61}] [expr {$xsp_y - 1.7}]
rect metal2 59.1 [expr {[centre 10] - 0.15}] 59.4 [expr {$xsp_y - 1.7}]
rect metal2 59.1 [expr {$xsp_y - 2.0}] [expr {$xsp_x - 0.41}] [expr {$xsp_y - 1.7}]
via via2 [expr {$xsp_x - 0.1}] [expr {$xsp_y - 0.3}] [expr {$xsp_x + 0.1}] [expr {$xsp_y + 0.1}]
rect metal3 56.5 [expr {$xsp_y - 0.36}] 63.0 [expr {$xsp_y + 0.16}]
rect nwell [expr {$xsp_x - 0.97}] [expr {$xsp_y - 1.655}] 62.89 [expr {$xsp_y + 1.465}]
tap n 62.42 [expr {$xsp_y - 1.2}] 62.58 [expr {$xsp_y + 1.0}]
rect metal1 62.42 [expr {$xsp_y - 0.5}] 63.0 [expr {$xsp_y + 0.1}]
via via1 62.6 [expr {$xsp_y - 0.4}] 62.8 [expr {$xsp_y}]
via via2 62.6 [expr {$xsp_y - 0.4}] 62.8 [expr {$xsp_y}]
rect metal1 [expr {$xsp_x - 0.47}] [expr {$xsp_y + 1.27}] [expr {$xsp_x + 0.47}] [expr {$xsp_y + 1.48}]
rect metal2 [expr {$xsp_x - 0.355}] [expr {$xsp_y + 1.23}] [expr {$xsp_x + 0.355}] [expr {$xsp_y + 1.52}]
via via2 [expr {$xsp_x - 0.355}] [expr {$xsp_y + 1.29}] [expr {$xsp_x - 0.155}] [expr {$xsp_y + 1.49}]
rect metal3 [expr {$xsp_x - 0.415}] [expr {$xsp_y + 1.24}] [expr {$xsp_x - 0.095}] $height

# XSN: drain to lo, source and tap to vss, gate to pd_b
rect metal2 [expr {$xsn_x + 0.155}] [expr {$xsn_y - 0.3}] 66.8 [expr {$xsn_y + 0.1}]
tap p 66.5 42.1 66.66 43.9
rect metal1 66.5 42.5 67.0 45.9
via via1 66.6 45.4 66.9 45.8
rect metal2 47.25 45.34 66.96 45.86
via via1 66.6 42.8 66.8 43.0
rect metal2 [expr {$xsn_x - 0.22}] [expr {$xsn_y + 0.99}] [expr {$xsn_x + 0.22}] [expr {$xsn_y + 1.37}]
via via2 [expr {$xsn_x - 0.1}] [expr {$xsn_y + 1.05}] [expr {$xsn_x + 0.1}] [expr {$xsn_y + 1.25}]
rect metal3 [expr {$xsn_x - 0.16}] [expr {$xsn_y + 0.99}] [expr {$xsn_x + 0.16}] $height

# ---------------------------------------------------------------
# Supplies and shields
# ---------------------------------------------------------------
# The vss spine runs between the vp track and the reset lines, the vdd
# line east of reset_b.
rect metal3 47.25 0.0 47.75 [expr {[centre 15] + 0.3}]
foreach i {0 15} {
    via via2 47.4 [expr {[centre $i] - 0.1}] 47.6 [expr {[centre $i] + 0.1}]
}
via via2 47.4 45.5 47.6 45.7
rect metal3 56.5 12.3 57.5 $height

# shields around gen1 and gen2 at the east edge
foreach {y1 y2} {3.2 3.8 5.3 7.8 9.4 10.0} {
    rect metal3 71.0 $y1 $width $y2
    via via2 74.8 [expr {$y1 + 0.15}] 75.0 [expr {$y1 + 0.35}]
}
rect metal2 74.6 0.3 75.2 10.0
via via2 74.8 0.5 75.0 0.9

# ---------------------------------------------------------------
# Pins
# ---------------------------------------------------------------
pin in      metal3 0.0 0.0 2.4 5.2
pin out     metal3 5.0 0.0 7.0 4.46
pin vss     metal3 47.25 0.0 $width 1.2
pin gen1    metal3 76.0 [expr {$rowa + 1.25}] $width [expr {$rowa + 1.8}]
pin gen2    metal3 76.0 [expr {$rowb + 1.25}] $width [expr {$rowb + 1.8}]
pin vcm_ret metal3 0.0 47.3 0.8 $height
pin reset   metal3 [expr {$xrn_x - 0.3}] 47.3 [expr {$xrn_x + 0.3}] $height
pin reset_b metal3 [expr {$xrp_x - 0.3}] 47.3 [expr {$xrp_x + 0.3}] $height
pin vdd     metal3 56.5 46.0 59.5 $height
pin pd      metal3 [expr {$xsp_x - 0.555}] 47.3 [expr {$xsp_x + 0.045}] $height
pin pd_b    metal3 [expr {$xsn_x - 0.3}] 47.3 [expr {$xsn_x + 0.3}] $height

# vcm_ret from its pin down to the source strap of row B
rect metal3 0.0 22.7 0.8 $height
rect metal3 0.0 22.7 29.8 23.3
rect metal3 29.2 [expr {$rowb - 0.6}] 29.8 23.3
rect metal2 29.2 [expr {$rowb - 0.8}] $xb [expr {$rowb + 0.12}]
via via2 29.4 [expr {$rowb - 0.5}] 29.6 [expr {$rowb - 0.1}]

port_order {vdd vss in out vcm_ret gen1 gen2 reset reset_b pd pd_b}

finish_cell feedback
