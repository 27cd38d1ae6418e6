# ---------------------------------------------------------------
# ota.tcl  layout of the two-stage Miller OTA
# ---------------------------------------------------------------
source ../../layout/common.tcl
start_cell ota

# ---------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------
# Three bands: the input pair and the PMOS load row on top, the
# NMOS bias row (XM7, XM5, XMS2) in the middle, the four Cc units
# along the bottom. Rows are set by the bottom of their diffusion: the
# 4 um unit fingers of XM7 and XM5 start at y_unit, XMS2 at y_bias, so
# all three end at the same height.
set width   102.0
set height   36.0
set y_pair   28.0
set y_bias   23.0
set y_unit   21.0
set y_cap     3.0

# device placed by the lower left corner of its diffusion
proc place {name type ax ay dx dy args} {
    device $name $type [expr {$ax - $dx}] [expr {$ay - $dy}] {*}$args
}

# source or drain column k of a row whose diffusion starts at ax
proc column {ax pitch k} {
    expr {$ax + 0.15 + $k * $pitch}
}

# via2 from a source or drain column up to a Metal3 track
proc tap_column {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# substrate and well ties
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------
# input pair
# ---------------------------------------------------------------
# ABBA of four 12-finger blocks, XM1 on the outside. Each block has its
# gate strip on one side only (XM1 on top for inn, XM2 below for inp),
# so both gate lines and the three tracks n1, tail and n2 run the full
# row and stay equal in length.
set pair_pitch 0.73
set pair_x {6.03 15.41 24.79 34.17}
set pair_dev {1 2 2 1}
set pair_name {xm1a xm2a xm2b xm1b}

set n2_lo   [expr {$y_pair + 0.4}]
set n2_hi   [expr {$y_pair + 1.4}]
set tail_lo [expr {$y_pair + 2.0}]
set tail_hi [expr {$y_pair + 3.0}]
set n1_lo   [expr {$y_pair + 3.6}]
set n1_hi   [expr {$y_pair + 4.6}]

foreach ax $pair_x dev $pair_dev name $pair_name {
    if {$dev == 1} {
        place $name sg13_lv_nmos $ax $y_pair 0 0.18 w 5 l 0.35 nf 12 guard 0 conn_gates 1 topc 1 botc 0
    } else {
        place $name sg13_lv_nmos $ax $y_pair 0 0.37 w 5 l 0.35 nf 12 guard 0 conn_gates 1 topc 0 botc 1
    }
    for {set k 0} {$k <= 12} {incr k} {
        set x [column $ax $pair_pitch $k]
        if {$k % 2 == 0} {
            tap_column $x [expr {$tail_lo + 0.1}] [expr {$tail_hi - 0.1}]
        } elseif {$dev == 1} {
            tap_column $x [expr {$n1_lo + 0.1}] [expr {$n1_hi - 0.2}]
        } else {
            tap_column $x [expr {$n2_lo + 0.2}] [expr {$n2_hi - 0.1}]
        }
    }
}

# tracks
rect metal3 6.0 $n2_lo 69.4 $n2_hi
rect metal3 6.0 $tail_lo 47.7 $tail_hi
rect metal3 6.0 $n1_lo 65.9 $n1_hi

# gate lines, both across the whole row
set gate_x1 [column 6.03 $pair_pitch 0]
set gate_x2 [column 34.17 $pair_pitch 12]
rect metal2 $gate_x1 [expr {$y_pair + 5.075}] $gate_x2 [expr {$y_pair + 5.365}]
rect metal2 $gate_x1 [expr {$y_pair - 0.365}] $gate_x2 [expr {$y_pair - 0.075}]

# dummies, every terminal on vss
foreach {name ax} {xdpl 4.6 xdpr 43.55} {
    place $name sg13_lv_nmos $ax $y_pair 0 0.18 w 5 l 0.35 nf 1 guard 0 topc 1 botc 0 viagate 0
    rect metal1 $ax [expr {$y_pair + 4.93}] [expr {$ax + 1.03}] [expr {$y_pair + 5.7}]
}

# substrate ring
ptap 3.4 [expr {$y_pair - 1.2}] 45.58 [expr {$y_pair - 0.6}]
ptap 3.4 [expr {$y_pair + 5.6}] 45.58 [expr {$y_pair + 6.2}]
ptap 3.4 [expr {$y_unit - 1.4}] 4.0 [expr {$y_pair + 6.2}]
ptap 44.98 [expr {$y_pair - 1.2}] 45.58 [expr {$y_pair + 6.2}]

# ---------------------------------------------------------------
# input pins
# ---------------------------------------------------------------
# inn leaves the gate line at its west end and passes under the out
# riser on Metal2, so out can sit between inn and inp on the north edge.
set pin_lo [expr {$height - 1.5}]
rect metal2 6.2 [expr {$y_pair + 5.075}] 6.5 [expr {$y_pair + 6.9}]
rect metal2 0.0 [expr {$y_pair + 6.6}] 6.5 [expr {$y_pair + 6.9}]
rect metal2 0.0 [expr {$y_pair + 6.55}] 0.8 [expr {$y_pair + 7.1}]
rect via2 0.2 [expr {$y_pair + 6.65}] 0.6 [expr {$y_pair + 7.0}]
pin inn metal3 0.0 $pin_lo 0.8 $height

rect metal2 42.2 [expr {$y_pair - 0.6}] 42.8 [expr {$y_pair - 0.075}]
rect via2 42.3 [expr {$y_pair - 0.55}] 42.7 [expr {$y_pair - 0.15}]
rect metal3 42.2 [expr {$y_pair - 0.6}] 45.4 [expr {$y_pair - 0.1}]
rect via2 45.05 [expr {$y_pair - 0.55}] 45.35 [expr {$y_pair - 0.15}]
rect metal2 45.0 [expr {$y_pair - 0.6}] 45.4 [expr {$height - 0.5}]
rect via2 45.05 [expr {$height - 1.0}] 45.35 [expr {$height - 0.6}]
pin inp metal3 45.0 $pin_lo 45.8 $height

# ---------------------------------------------------------------
# PMOS row: mirror load, second stage, XMS1
# ---------------------------------------------------------------
set p_pitch 0.88
set y_p [expr {$y_pair + 0.5}]
set vdd_lo $tail_lo
set vdd_hi $tail_hi

# n-well and its tie ring on vdd
rect nwell 48.6 [expr {$y_pair - 1.1}] 97.6 [expr {$y_pair + 6.1}]
ntap 49.0 [expr {$y_pair - 0.7}] 97.2 [expr {$y_pair - 0.1}]
ntap 49.0 [expr {$y_pair + 5.1}] 97.2 [expr {$y_pair + 5.7}]
ntap 49.0 [expr {$y_pair - 0.7}] 49.6 [expr {$y_pair + 5.7}]
ntap 96.6 [expr {$y_pair - 0.7}] 97.2 [expr {$y_pair + 5.7}]

# XM3 and XM4 share one diffusion, drains in pairs of fingers as ABBAABBA
set x_load 52.4
place xm34 sg13_lv_pmos $x_load $y_p 0.31 0.37 w 4 l 0.5 nf 16 guard 0 conn_gates 1 topc 0 botc 1 viagate 0
set load_a {0 3 4 7}
for {set k 0} {$k <= 16} {incr k} {
    set x [column $x_load $p_pitch $k]
    if {$k % 2 == 0} {
        tap_column $x [expr {$vdd_lo + 0.1}] [expr {$vdd_hi - 0.1}]
    } elseif {[expr {($k - 1) / 2}] in $load_a} {
        tap_column $x [expr {$n1_lo + 0.1}] [expr {$n1_hi - 0.3}]
    } else {
        tap_column $x [expr {$n2_lo + 0.2}] [expr {$n2_hi - 0.1}]
    }
}

# diode connection: n1 down to the gate strip, west of the left dummy
rect metal1 49.8 [expr {$y_pair + 0.1}] 50.3 [expr {$y_pair + 0.4}]
rect metal1 50.3 [expr {$y_p - 0.3}] [column $x_load $p_pitch 0] [expr {$y_p - 0.14}]
rect metal2 49.85 [expr {$y_pair + 0.1}] 50.15 [expr {$n1_hi - 0.1}]
rect via1 49.88 [expr {$y_pair + 0.14}] 50.12 [expr {$y_pair + 0.36}]
rect via2 49.88 [expr {$n1_lo + 0.1}] 50.12 [expr {$n1_hi - 0.2}]

# load dummies, every terminal on vdd
foreach {name ax} {xdll 50.6 xdlr 67.4} {
    place $name sg13_lv_pmos $ax $y_p 0.31 0.31 w 4 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0
    rect metal1 $ax [expr {$y_p + 3.93}] [expr {$ax + 1.18}] [expr {$y_pair + 5.2}]
    foreach k {0 1} {
        tap_column [column $ax 0.88 $k] [expr {$vdd_lo + 0.1}] [expr {$vdd_hi - 0.1}]
    }
}

# XM6, same finger as the load
set x_m6 70.0
place xm6 sg13_lv_pmos $x_m6 $y_p 0.31 0.37 w 4 l 0.5 nf 27 guard 0 conn_gates 1 topc 0 botc 1 viagate 0
for {set k 0} {$k <= 27} {incr k} {
    set x [column $x_m6 $p_pitch $k]
    if {$k % 2 == 0} {
        tap_column $x [expr {$vdd_lo + 0.1}] [expr {$vdd_hi - 0.1}]
    } else {
        tap_column $x [expr {$n1_lo + 0.1}] [expr {$n1_hi - 0.3}]
    }
}

# n2 down to the XM6 gate strip, between the right dummy and XM6
set m6_first [column $x_m6 $p_pitch 0]
set m6_last  [column $x_m6 $p_pitch 27]
rect metal1 68.85 [expr {$y_pair + 0.1}] 69.45 [expr {$y_pair + 0.4}]
rect metal1 69.45 [expr {$y_p - 0.3}] $m6_first [expr {$y_p - 0.14}]
rect metal2 69.0 [expr {$y_pair + 0.1}] 69.3 [expr {$n2_hi - 0.1}]
rect via1 69.03 [expr {$y_pair + 0.14}] 69.27 [expr {$y_pair + 0.36}]
rect via2 69.03 [expr {$n2_lo + 0.2}] 69.27 [expr {$n2_hi - 0.2}]

# XMS1 pulls n2 to vdd in sleep; its left column is the drain
set x_ms1 95.0
place xms1 sg13_lv_pmos $x_ms1 $y_p 0.31 0.31 w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
rect metal1 $m6_last [expr {$y_p - 0.3}] [expr {$x_ms1 + 0.3}] [expr {$y_p - 0.14}]
rect metal1 $x_ms1 [expr {$y_p - 0.3}] [expr {$x_ms1 + 0.3}] [expr {$y_p + 0.1}]
rect metal1 [expr {$x_ms1 + 0.51}] [expr {$y_p + 0.1}] 96.6 [expr {$y_p + 0.9}]
rect metal1 [expr {$x_ms1 + 0.155}] [expr {$y_p + 1.14}] [expr {$x_ms1 + 0.655}] [expr {$y_p + 1.65}]
rect metal2 [expr {$x_ms1 + 0.155}] [expr {$y_p + 1.25}] [expr {$x_ms1 + 0.655}] [expr {$y_p + 1.65}]
rect via1 [expr {$x_ms1 + 0.275}] [expr {$y_p + 1.33}] [expr {$x_ms1 + 0.535}] [expr {$y_p + 1.57}]

# vdd track, tied to the ring at both ends
rect metal3 49.0 $vdd_lo 97.2 $vdd_hi
foreach x {49.3 96.9} {
    rect metal2 [expr {$x - 0.3}] [expr {$vdd_lo + 0.5}] [expr {$x + 0.3}] $vdd_hi
    rect via1 [expr {$x - 0.2}] [expr {$vdd_lo + 0.6}] [expr {$x + 0.2}] [expr {$vdd_hi - 0.1}]
    rect via2 [expr {$x - 0.2}] [expr {$vdd_lo + 0.6}] [expr {$x + 0.2}] [expr {$vdd_hi - 0.1}]
}

# out track over XM6, out to the east riser
rect metal3 [expr {$m6_first + 0.6}] $n1_lo 99.4 $n1_hi

# vdd pin over the top of the ring
set vdd_x1 60.0
set vdd_x2 96.0
rect metal2 $vdd_x1 [expr {$y_pair + 5.1}] $vdd_x2 [expr {$y_pair + 5.7}]
rect via1 [expr {$vdd_x1 + 0.1}] [expr {$y_pair + 5.2}] [expr {$vdd_x2 - 0.1}] [expr {$y_pair + 5.6}]
rect via2 [expr {$vdd_x1 + 0.1}] [expr {$y_pair + 5.2}] [expr {$vdd_x2 - 0.1}] [expr {$y_pair + 5.6}]
pin vdd metal3 $vdd_x1 [expr {$y_pair + 5.1}] $vdd_x2 $height

# ---------------------------------------------------------------
# bias row: XM7, XM5, XMS2
# ---------------------------------------------------------------
set b_pitch 0.88
set strip_lo [expr {$y_bias + 2.14}]
set strip_hi [expr {$y_bias + 2.30}]

# XM7, sources down to the substrate strip, drains on the out track
set x_m7 4.6
place xm7 sg13_lv_nmos $x_m7 $y_unit 0 0.18 w 4 l 0.5 nf 30 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
for {set k 0} {$k <= 30} {incr k} {
    set x [column $x_m7 $b_pitch $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.15}] [expr {$y_unit - 0.8}] [expr {$x + 0.15}] [expr {$y_unit + 0.2}]
    } else {
        tap_column $x [expr {$y_unit + 0.2}] [expr {$y_unit + 3.8}]
    }
}
rect metal3 2.0 [expr {$y_unit + 0.1}] [expr {[column $x_m7 $b_pitch 29] + 0.1}] [expr {$y_unit + 3.9}]

# XM5, tail on the upper track, foot on the lower
set x_m5 48.6
place xm5 sg13_lv_nmos $x_m5 $y_unit 0 0.18 w 4 l 0.5 nf 18 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
for {set k 0} {$k <= 18} {incr k} {
    set x [column $x_m5 $b_pitch $k]
    if {$k % 2 == 0} {
        tap_column $x [expr {$y_unit + 0.2}] [expr {$y_unit + 1.4}]
    } else {
        tap_column $x [expr {$y_unit + 2.6}] [expr {$y_unit + 3.8}]
    }
}
rect metal3 47.2 [expr {$y_unit + 2.5}] [expr {[column $x_m5 $b_pitch 17] + 0.1}] [expr {$y_unit + 3.9}]
rect metal3 [expr {[column $x_m5 $b_pitch 0] - 0.1}] [expr {$y_unit + 0.1}] 88.8 [expr {$y_unit + 1.5}]

# tail from the pair down to XM5
rect metal2 47.3 [expr {$y_bias + 2.6}] 47.6 $tail_hi
rect via2 47.33 [expr {$tail_lo + 0.1}] 47.57 [expr {$tail_hi - 0.1}]
rect metal3 47.2 [expr {$y_unit + 2.5}] 47.7 [expr {$y_bias + 3.1}]
rect via2 47.33 [expr {$y_bias + 2.65}] 47.57 [expr {$y_bias + 3.05}]

# nbias along both gate strips
set m5_last [column $x_m5 $b_pitch 18]
rect metal1 [column $x_m7 $b_pitch 30] $strip_lo [column $x_m5 $b_pitch 0] $strip_hi
rect metal1 $m5_last $strip_lo 74.1 [expr {$y_bias + 2.65}]
rect metal2 73.75 [expr {$y_bias + 2.25}] 74.1 [expr {$y_bias + 3.6}]
rect via1 73.8 [expr {$y_bias + 2.33}] 74.05 [expr {$y_bias + 2.57}]
rect metal2 73.75 [expr {$y_bias + 3.3}] $width [expr {$y_bias + 3.6}]

# XMS2 parks out at vss in sleep
set x_ms2 74.4
place xms2 sg13_lv_nmos $x_ms2 $y_bias 0 0.18 w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0
rect metal1 $x_ms2 [expr {$y_unit - 0.8}] [expr {$x_ms2 + 0.3}] [expr {$y_bias + 0.2}]
rect metal1 [expr {$x_ms2 + 0.155}] $strip_lo [expr {$x_ms2 + 0.655}] [expr {$y_bias + 2.65}]
rect metal2 [expr {$x_ms2 + 0.155}] [expr {$y_bias + 2.25}] $width [expr {$y_bias + 2.65}]
rect via1 [expr {$x_ms2 + 0.285}] [expr {$y_bias + 2.33}] [expr {$x_ms2 + 0.525}] [expr {$y_bias + 2.57}]
tap_column [column $x_ms2 0.51 1] [expr {$y_bias + 1.3}] [expr {$y_bias + 1.8}]
rect metal3 [expr {[column $x_ms2 0.51 1] - 0.1}] [expr {$y_bias + 1.2}] 99.4 [expr {$y_bias + 1.9}]

# substrate strip under the bias row
ptap 3.4 [expr {$y_unit - 1.4}] 76.0 [expr {$y_unit - 0.8}]

# ---------------------------------------------------------------
# Cc and Rz
# ---------------------------------------------------------------
# Four equal units of 16.47 um replace one 33 um plate (1.638 pF both).
# Bottom plates (out) join on Metal5 across the gaps, top plates (nz)
# on TopMetal1, and nz comes down in the middle gap beside Rz. Metal4
# is used only inside this block.
set cap_side 16.47
set cap_size 17.67
set cap_x {5.0 24.67 50.0 69.67}
set index 1
foreach x $cap_x {
    device xcc$index cap_cmim $x $y_cap w $cap_side l $cap_side
    incr index
}
set cap_top [expr {$y_cap + $cap_size}]
foreach {x1 x2} {22.0 25.3 42.0 50.6 67.0 70.3} {
    rect metal5 $x1 [expr {$y_cap + 0.5}] $x2 [expr {$y_cap + 3.5}]
}
foreach {x1 x2} {21.0 26.5 41.0 51.5 66.0 71.5} {
    rect metal6 $x1 [expr {$y_cap + 6.0}] $x2 [expr {$y_cap + 10.0}]
}

# nz: TopMetal1 down to Metal3 in the middle gap
rect metal5 47.4 [expr {$y_cap + 6.5}] 49.4 [expr {$y_cap + 9.5}]
rect via5 47.6 [expr {$y_cap + 6.7}] 49.2 [expr {$y_cap + 9.3}]
rect metal4 47.4 [expr {$y_cap + 6.5}] 49.4 [expr {$y_cap + 9.5}]
rect via4 47.6 [expr {$y_cap + 6.7}] 49.2 [expr {$y_cap + 9.3}]
rect metal3 45.9 [expr {$y_cap + 6.5}] 49.4 [expr {$y_cap + 9.5}]
rect via3 47.6 [expr {$y_cap + 6.7}] 49.2 [expr {$y_cap + 9.3}]

# Rz between n2 and nz
set rz [device xrz rppd 45.5 [expr {$y_cap + 10.0}] w 1 l 3 bar 0 guard 0]
set rz_x [expr {([lindex $rz 0] + [lindex $rz 2]) / 2.0}]
set rz_y [expr {([lindex $rz 1] + [lindex $rz 3]) / 2.0}]
rect metal3 45.9 [expr {$rz_y + 1.5}] 46.5 $n2_hi
rect via2 [expr {$rz_x - 0.15}] [expr {$rz_y + 1.62}] [expr {$rz_x + 0.15}] [expr {$rz_y + 1.86}]
rect metal3 45.9 [expr {$y_cap + 6.5}] 46.5 [expr {$rz_y - 1.5}]
rect via2 [expr {$rz_x - 0.15}] [expr {$rz_y - 1.86}] [expr {$rz_x + 0.15}] [expr {$rz_y - 1.62}]

# out into the bottom plates, west from XM7 and east from XM6
rect metal3 6.0 [expr {$cap_top - 2.5}] 7.5 [expr {$y_bias + 1.0}]
rect via3 6.1 [expr {$cap_top - 2.4}] 7.4 [expr {$cap_top - 1.1}]
rect metal4 6.0 [expr {$cap_top - 2.5}] 7.5 [expr {$cap_top - 1.0}]
rect via4 6.1 [expr {$cap_top - 2.4}] 7.4 [expr {$cap_top - 1.1}]
rect metal3 98.4 [expr {$cap_top - 2.5}] 99.4 $n1_hi
rect metal3 85.0 [expr {$cap_top - 2.5}] 99.4 [expr {$cap_top - 1.0}]
rect via3 85.1 [expr {$cap_top - 2.4}] 86.4 [expr {$cap_top - 1.1}]
rect metal4 85.0 [expr {$cap_top - 2.5}] 86.5 [expr {$cap_top - 1.0}]
rect via4 85.1 [expr {$cap_top - 2.4}] 86.4 [expr {$cap_top - 1.1}]

# out riser and pin at the north-west corner
rect metal3 2.0 [expr {$y_unit + 0.1}] 2.8 $pin_lo
pin out metal3 2.0 $pin_lo 2.8 $height

# ---------------------------------------------------------------
# footer XMS3
# ---------------------------------------------------------------
# XMS3 sits east of Cc, beside the pd_b pin and over its own
# substrate strip; foot comes down from XM5 on Metal2 under the
# out jog.
set x_ms3 89.6
set y_ms3 5.0
place xms3 sg13_lv_nmos $x_ms3 $y_ms3 0 0.18 w 5 l 0.13 nf 8 guard 0 conn_gates 1 topc 1 botc 0
for {set k 0} {$k <= 8} {incr k} {
    set x [column $x_ms3 0.51 $k]
    if {$k % 2 == 0} {
        rect metal1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] [expr {$y_ms3 + 0.2}]
    } else {
        tap_column $x [expr {$y_ms3 + 3.6}] [expr {$y_ms3 + 4.4}]
    }
}
rect metal3 88.3 [expr {$y_ms3 + 3.5}] [expr {[column $x_ms3 0.51 7] + 0.1}] [expr {$y_ms3 + 4.5}]
rect metal2 88.4 [expr {$y_ms3 + 3.5}] 88.8 [expr {$y_unit + 1.0}]
rect via2 88.45 [expr {$y_ms3 + 3.7}] 88.75 [expr {$y_ms3 + 4.3}]
rect via2 88.45 [expr {$y_unit + 0.3}] 88.75 [expr {$y_unit + 0.9}]
ptap 88.6 0.5 95.0 1.1

# ---------------------------------------------------------------
# control and bias pins
# ---------------------------------------------------------------
set east_pin [expr {$width - 0.8}]

# pd_b to XMS3 and up to XMS1
set pdb_y [expr {$y_ms3 + 5.26}]
rect metal2 [expr {$x_ms3 + 4.0}] [expr {$y_ms3 + 5.075}] 100.8 [expr {$y_ms3 + 5.45}]
rect via2 100.35 [expr {$pdb_y - 0.15}] 100.65 [expr {$pdb_y + 0.15}]
rect metal3 100.2 [expr {$pdb_y - 0.4}] 100.8 [expr {$y_p + 1.7}]
rect metal3 100.2 [expr {$pdb_y - 0.4}] $east_pin [expr {$pdb_y + 0.4}]
pin pd_b metal3 $east_pin [expr {$pdb_y - 0.4}] $width [expr {$pdb_y + 0.4}]
rect metal2 [expr {$x_ms1 + 0.155}] [expr {$y_p + 1.25}] 100.8 [expr {$y_p + 1.65}]
rect via2 100.35 [expr {$y_p + 1.3}] 100.65 [expr {$y_p + 1.6}]

# pd to XMS2, nbias to the gate strips
rect via2 [expr {$east_pin + 0.2}] [expr {$y_bias + 2.3}] [expr {$width - 0.2}] [expr {$y_bias + 2.6}]
pin pd metal3 $east_pin [expr {$y_bias + 2.1}] $width [expr {$y_bias + 2.65}]
rect metal2 $east_pin [expr {$y_bias + 3.2}] $width [expr {$y_bias + 3.7}]
rect via2 [expr {$east_pin + 0.2}] [expr {$y_bias + 3.3}] [expr {$width - 0.2}] [expr {$y_bias + 3.6}]
pin nbias metal3 $east_pin [expr {$y_bias + 3.2}] $width [expr {$y_bias + 3.75}]

# ---------------------------------------------------------------
# vss
# ---------------------------------------------------------------
# Risers in the outer Cc gaps tie the bias-row strip to the south pin.
pin vss metal3 3.4 0.0 97.0 2.0
foreach x {23.7 68.7} {
    rect metal3 [expr {$x - 0.4}] 2.0 [expr {$x + 0.4}] [expr {$y_unit - 0.8}]
    rect metal2 [expr {$x - 0.4}] [expr {$y_unit - 1.4}] [expr {$x + 0.4}] [expr {$y_unit - 0.8}]
    rect via1 [expr {$x - 0.25}] [expr {$y_unit - 1.3}] [expr {$x + 0.25}] [expr {$y_unit - 0.9}]
    rect via2 [expr {$x - 0.25}] [expr {$y_unit - 1.3}] [expr {$x + 0.25}] [expr {$y_unit - 0.9}]
}
rect metal2 88.6 0.5 95.0 1.1
rect via1 88.8 0.6 94.8 1.0
rect via2 88.8 0.6 94.8 1.0

port_order {vdd vss inp inn out nbias pd pd_b}
finish_cell ota
