# ---------------------------------------------------------------
# common_mode.tcl  vcm divider, filter and bypass switches
# ---------------------------------------------------------------

source ../../layout/common.tcl
start_cell common_mode

# Metal2 from a resistor head down or up to a Metal3 track
proc riser {x pad track} {
    rect metal2 [expr {$x - 0.15}] [expr {min($pad, $track)}] [expr {$x + 0.15}] [expr {max($pad, $track + 0.3)}]
    rect via2 [expr {$x - 0.15}] $track [expr {$x + 0.15}] [expr {$track + 0.3}]
}

# Metal3 track between two risers
proc strap {xa xb track} {
    rect metal3 [expr {min($xa, $xb) - 0.15}] $track [expr {max($xa, $xb) + 0.15}] [expr {$track + 0.3}]
}

# ---------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------

set width  69.0
set height 88.5

# resistor rows, centre line and unit positions
set yr 44.0
proc xq {q} { expr {1.5 + 1.5 * ($q - 1)} }
proc xp {p} { expr {38.0 + 2.0 * $p} }

# head pads, inner edges
set fbot [expr {$yr - 40.055}]
set ftop [expr {$yr + 40.055}]
set dbot [expr {$yr - 38.555}]
set dtop [expr {$yr + 38.555}]

# Metal3 tracks below and above the rows
set lowa   2.75
set lowb   2.15
set vcmtr  1.55
set rettr  0.95
set higha  84.95
set highb  85.55
set toptr  86.15
set bottr  86.75
set vddy   87.5

# switches
set xsn 62.6
set xsp 65.545
set xbn 62.6
set xbp 65.3
set ysw 80.0
set ybp 9.0

# filter capacitor, 2 by 2 units centred on the vcm unit of the filter
set xc   [xq 23]
set ycb  4.0
set capx 16.31
set capy 15.01
set rowy 30.82

# ---------------------------------------------------------------
# Filter resistor
# ---------------------------------------------------------------
# RF1 takes the even units from vcm_ret westwards, RF2 the odd units
# back east to vcm, so that both ends of the filter sit at its east
# end beside the divider.

for {set q 1} {$q <= 24} {incr q} {
    centred xrf$q rppd [xq $q] $yr w 0.5 l 80 bar 0 guard 0
}

foreach {a b} {20 22 16 18 12 14 8 10 4 6 1 2} {
    riser [xq $a] $fbot $lowa
    riser [xq $b] $fbot $lowa
    strap [xq $a] [xq $b] $lowa
}
foreach {a b} {3 5 7 9 11 13 15 17 19 21} {
    riser [xq $a] $fbot $lowb
    riser [xq $b] $fbot $lowb
    strap [xq $a] [xq $b] $lowb
}
foreach {a b} {22 24 18 20 14 16 10 12 6 8 2 4} {
    riser [xq $a] $ftop $higha
    riser [xq $b] $ftop $higha
    strap [xq $a] [xq $b] $higha
}
foreach {a b} {1 3 5 7 9 11 13 15 17 19 21 23} {
    riser [xq $a] $ftop $highb
    riser [xq $b] $ftop $highb
    strap [xq $a] [xq $b] $highb
}

# ---------------------------------------------------------------
# Divider
# ---------------------------------------------------------------
# Dummy, then RA on the odd and RB on the even units, then dummy. Both
# halves end at vcm_ret on the west side and at the sleep switches on
# the east side.

for {set p 0} {$p <= 11} {incr p} {
    centred xrd$p rppd [xp $p] $yr w 1 l 77 bar 0 guard 0
}

foreach {pairs end level} [list \
        {3 5 7 9}  $dbot $lowa \
        {4 6 8 10} $dbot $lowb \
        {1 3 5 7}  $dtop $higha \
        {2 4 6 8}  $dtop $highb] {
    foreach {a b} $pairs {
        riser [xp $a] $end $level
        riser [xp $b] $end $level
        strap [xp $a] [xp $b] $level
    }
}

# dummies shorted along their bodies and tied to the vss bus
foreach p {0 11} {
    set x [xp $p]
    rect metal1 [expr {$x - 0.25}] 0.2 [expr {$x + 0.25}] [expr {$yr + 38.885}]
}

# ---------------------------------------------------------------
# vcm_ret and vcm
# ---------------------------------------------------------------

riser [xq 24] $fbot $rettr
riser [xp 1] $dbot $rettr
riser [xp 2] $dbot $rettr
rect metal3 30.8 $rettr [expr {$xbp - 0.125}] [expr {$rettr + 0.3}]
pin vcm_ret metal3 30.8 0 31.4 $rettr

# vcm drops on Metal2 under the vcm_ret track to its pin
set x [xq 23]
riser $x $fbot $vcmtr
rect metal2 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] $vcmtr
rect via2 [expr {$x - 0.15}] 0.15 [expr {$x + 0.15}] 0.45
rect metal3 [expr {$x - 0.15}] $vcmtr [expr {$xbp + 0.385}] [expr {$vcmtr + 0.3}]
pin vcm metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6

# ---------------------------------------------------------------
# Filter capacitor
# ---------------------------------------------------------------
# Four cap_cmim units over the resistor rows. The top plates are joined
# by one TopMetal1 strap down the middle, which reaches vcm through a
# via stack at its south end, between the Metal5 bottom plates.

foreach {name dx dy} {xcv1 -1 0 xcv2 1 0 xcv3 -1 1 xcv4 1 1} {
    centred $name cap_cmim [expr {$xc + $dx * $capx}] [expr {$ycb + $capy + $dy * $rowy}] w 28.82 l 28.82
}

# top plates and the vcm stack
rect metal6 [expr {$xc - 2.5}] [expr {$ycb + 0.3}] [expr {$xc + 2.5}] [expr {$ycb + $rowy + 2 * $capy - 0.8}]
rect via5 [expr {$xc - 0.31}] [expr {$ycb + 0.7}] [expr {$xc + 0.31}] [expr {$ycb + 1.32}]
rect metal4 [expr {$xc - 0.3}] [expr {$ycb + 0.7}] [expr {$xc + 0.3}] [expr {$ycb + 1.32}]
rect via4 [expr {$xc - 0.15}] [expr {$ycb + 0.86}] [expr {$xc + 0.15}] [expr {$ycb + 1.16}]
rect via3 [expr {$xc - 0.15}] [expr {$ycb + 0.86}] [expr {$xc + 0.15}] [expr {$ycb + 1.16}]
rect metal3 [expr {$xc - 0.15}] $vcmtr [expr {$xc + 0.15}] [expr {$ycb + 1.16}]

# bottom plates joined across the gaps
set gap [expr {$ycb + 2 * $capy}]
rect metal5 10.0 [expr {$gap - 0.1}] 26.0 [expr {$gap + 0.9}]
rect metal5 43.0 [expr {$gap - 0.1}] 59.0 [expr {$gap + 0.9}]
rect metal5 [expr {$xc - 1.5}] 45.0 [expr {$xc + 1.5}] 55.0

# bottom plates to the vss bus, in the west margin of the Metal5 plate
set x1 3.45
set x2 3.75
foreach layer {via4 via3 via2 via1} {
    rect $layer $x1 19.7 $x2 20.3
}
rect metal1 $x1 0.2 $x2 20.3

# ---------------------------------------------------------------
# Sleep switches
# ---------------------------------------------------------------

set thin {guard 1 viagate 0 viasrc 0 viadrn 0}
centred xsn sg13_lv_nmos $xsn $ysw w 2 l 0.13 nf 1 {*}$thin
centred xsp sg13_lv_pmos $xsp $ysw w 2.5 l 0.13 nf 2 {*}$thin

# XSN: source to the ring, drain up to bot
rect metal1 [expr {$xsn + 0.125}] [expr {$ysw - 0.93}] [expr {$xsn + 0.845}] [expr {$ysw + 0.93}]
rect via1 [expr {$xsn - 0.385}] [expr {$ysw - 0.8}] [expr {$xsn - 0.125}] [expr {$ysw + 0.8}]
rect metal2 [expr {$xsn - 0.385}] [expr {$ysw - 0.8}] [expr {$xsn - 0.125}] [expr {$bottr + 0.3}]
rect via2 [expr {$xsn - 0.385}] $bottr [expr {$xsn - 0.125}] [expr {$bottr + 0.3}]
riser [xp 10] $dtop $bottr
rect metal3 [expr {[xp 10] - 0.15}] $bottr [expr {$xsn - 0.125}] [expr {$bottr + 0.3}]

# XSP: outer fingers to the vdd ring, shared drain up to top
rect metal1 [expr {$xsp - 1.1}] [expr {$ysw - 1.18}] [expr {$xsp - 0.38}] [expr {$ysw + 1.18}]
rect metal1 [expr {$xsp + 0.38}] [expr {$ysw - 1.18}] [expr {$xsp + 1.1}] [expr {$ysw + 1.18}]
rect metal1 [expr {$xsp - 0.385}] [expr {$ysw + 1.39}] [expr {$xsp + 0.385}] [expr {$ysw + 1.55}]
rect via1 [expr {$xsp - 0.13}] [expr {$ysw - 1.0}] [expr {$xsp + 0.13}] [expr {$ysw + 1.0}]
rect metal2 [expr {$xsp - 0.13}] [expr {$ysw - 1.0}] [expr {$xsp + 0.13}] [expr {$toptr + 0.3}]
rect via2 [expr {$xsp - 0.13}] $toptr [expr {$xsp + 0.13}] [expr {$toptr + 0.3}]
riser [xp 9] $dtop $toptr
rect metal3 [expr {[xp 9] - 0.15}] $toptr [expr {$xsp + 0.13}] [expr {$toptr + 0.3}]

# pd_b
set x $xsn
rect metal1 [expr {$x - 0.215}] [expr {$ysw + 1.115}] [expr {$x + 0.215}] [expr {$ysw + 1.325}]
rect metal1 [expr {$x - 0.215}] [expr {$ysw - 1.325}] [expr {$x + 0.215}] [expr {$ysw - 1.115}]
rect via1 [expr {$x - 0.15}] [expr {$ysw - 1.325}] [expr {$x + 0.15}] [expr {$ysw - 1.115}]
rect metal2 [expr {$x - 0.15}] 76.0 [expr {$x + 0.15}] [expr {$ysw - 1.115}]
rect via2 [expr {$x - 0.15}] 76.0 [expr {$x + 0.15}] 76.3
rect metal3 [expr {$x - 0.15}] 76.0 $width 76.3
pin pd_b metal3 [expr {$width - 1.0}] 75.9 $width 76.4

# pd
set x $xsp
rect metal1 [expr {$x - 0.385}] [expr {$ysw - 1.58}] [expr {$x + 0.385}] [expr {$ysw - 1.37}]
rect via1 [expr {$x - 0.15}] [expr {$ysw - 1.58}] [expr {$x + 0.15}] [expr {$ysw - 1.37}]
rect metal2 [expr {$x - 0.15}] 77.0 [expr {$x + 0.15}] [expr {$ysw - 1.37}]
rect via2 [expr {$x - 0.15}] 77.0 [expr {$x + 0.15}] 77.3
rect metal3 [expr {$x - 0.15}] 77.0 $width 77.3
pin pd metal3 [expr {$width - 1.0}] 76.9 $width 77.4

# ---------------------------------------------------------------
# Bypass switches
# ---------------------------------------------------------------

centred xbn sg13_lv_nmos $xbn $ybp w 1 l 0.13 nf 1 {*}$thin
centred xbp sg13_lv_pmos $xbp $ybp w 2 l 0.13 nf 1 {*}$thin

# vcm_ret on the west contact, vcm on the east contact
foreach x [list $xbn $xbp] half {0.3 0.8} {
    rect via1 [expr {$x - 0.385}] [expr {$ybp - $half}] [expr {$x - 0.125}] [expr {$ybp + $half}]
    rect via1 [expr {$x + 0.125}] [expr {$ybp - $half}] [expr {$x + 0.385}] [expr {$ybp + $half}]
    rect metal2 [expr {$x - 0.385}] $rettr [expr {$x - 0.125}] [expr {$ybp + $half}]
    rect metal2 [expr {$x + 0.125}] $vcmtr [expr {$x + 0.385}] [expr {$ybp + $half}]
    rect via2 [expr {$x - 0.385}] $rettr [expr {$x - 0.125}] [expr {$rettr + 0.3}]
    rect via2 [expr {$x + 0.125}] $vcmtr [expr {$x + 0.385}] [expr {$vcmtr + 0.3}]
}

# reset and reset_b from the upper gate contacts
foreach x [list $xbn $xbp] gy {0.72 1.22} track {12.0 11.2} name {reset reset_b} {
    set y [expr {$ybp + $gy}]
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    rect metal1 [expr {$x - 0.215}] [expr {2 * $ybp - $y - 0.105}] [expr {$x + 0.215}] [expr {2 * $ybp - $y + 0.105}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$track + 0.3}]
    rect via2 [expr {$x - 0.15}] $track [expr {$x + 0.15}] [expr {$track + 0.3}]
    rect metal3 [expr {$x - 0.15}] $track $width [expr {$track + 0.3}]
    pin $name metal3 [expr {$width - 1.0}] [expr {$track - 0.1}] $width [expr {$track + 0.4}]
}

# ---------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------

# vss: bus under the rows, column up the west side of the switches
rect metal1 3.45 0.2 61.5 0.6
rect metal2 61.2 0.15 61.5 [expr {$ysw + 0.2}]
rect via1 61.2 0.2 61.5 0.6
rect via2 61.2 0.15 61.5 0.55
pin vss metal3 56.0 0 64.0 0.65
foreach {x y} [list $xsn $ysw $xbn $ybp] {
    rect metal1 61.2 [expr {$y - 0.2}] [expr {$x - 0.685}] [expr {$y + 0.2}]
    rect via1 61.2 [expr {$y - 0.2}] 61.5 [expr {$y + 0.2}]
}

# vdd: strip along the north edge, column down the east side
rect metal2 66.7 [expr {$ybp - 0.2}] 67.0 [expr {$vddy + 0.3}]
rect via2 66.7 $vddy 67.0 [expr {$vddy + 0.3}]
pin vdd metal3 1.0 $vddy 68.0 $height
rect metal1 [expr {$xsp + 0.94}] [expr {$ysw + 0.5}] 67.0 [expr {$ysw + 0.9}]
rect via1 66.7 [expr {$ysw + 0.5}] 67.0 [expr {$ysw + 0.9}]
rect metal1 [expr {$xbp + 0.685}] [expr {$ybp - 0.2}] 67.0 [expr {$ybp + 0.2}]
rect via1 66.7 [expr {$ybp - 0.2}] 67.0 [expr {$ybp + 0.2}]

# ---------------------------------------------------------------
# Outline and ports
# ---------------------------------------------------------------

property FIXED_BBOX "0 0 $width $height"
port_order {vdd vss vcm vcm_ret pd pd_b reset reset_b}
finish_cell common_mode
