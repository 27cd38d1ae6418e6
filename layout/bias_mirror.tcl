# ---------------------------------------------------------------
# bias_mirror.tcl  OTA bias line and generator sinks
# ---------------------------------------------------------------

source ../../layout/common.tcl
start_cell bias_mirror

# ---------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------

set cy     4.5
set height 8.5
set pitch  9.4
for {set i 0} {$i < 5} {incr i} {
    set cx($i) [expr {6.0 + $i * $pitch}]
}

set xsi [expr {$cx(4) + 4.7 + 2.2 + 0.765}]
set xmb [expr {$xsi + 0.765 + 1.0 + 1.2}]
set xsb [expr {$xmb + 1.2 + 1.0 + 0.765}]
set xpk [expr {$xsb + 0.765 + 1.0 + 0.765}]
set width [expr {ceil($xpk + 2.0)}]

# ---------------------------------------------------------------
# Generator row
# ---------------------------------------------------------------
# Dummy, XMN1, XMN3, XMN2, dummy. The guard rings sit on one pitch, so
# neighbouring rings overlap and form one vss grid.

set row {xmd1 xmn1 xmn3 xmn2 xmd2}
for {set i 0} {$i < 5} {incr i} {
    centred [lindex $row $i] sg13_hv_nmos $cx($i) $cy w 4 l 8 nf 1 guard 1
}

# dummies tied off
foreach i {0 4} {
    set x $cx($i)
    rect metal1 [expr {$x - 4.78}] [expr {$cy - 1.93}] [expr {$x - 4.04}] [expr {$cy + 1.93}]
    rect metal1 [expr {$x + 4.04}] [expr {$cy - 1.93}] [expr {$x + 4.78}] [expr {$cy + 1.93}]
    rect metal1 [expr {$x - 3.94}] [expr {$cy + 2.115}] [expr {$x + 3.94}] [expr {$cy + 2.67}]
    rect metal1 [expr {$x - 3.94}] [expr {$cy - 2.67}] [expr {$x + 3.94}] [expr {$cy - 2.115}]
}

# sources to the ring
foreach i {1 2 3} {
    set x $cx($i)
    rect metal1 [expr {$x + 4.04}] [expr {$cy - 1.93}] [expr {$x + 4.78}] [expr {$cy + 1.93}]
}

# ib diode, drain to gate
rect metal2 [expr {$cx(2) - 4.29}] [expr {$cy - 2.365}] [expr {$cx(2) - 3.7}] [expr {$cy - 1.8}]

# ib gate bus on the lower gate contacts
foreach i {1 2 3} {
    set x $cx($i)
    rect via2 [expr {$x - 1.0}] [expr {$cy - 2.37}] [expr {$x + 1.0}] [expr {$cy - 2.07}]
}
rect metal3 [expr {$cx(1) - 1.0}] [expr {$cy - 2.37}] [expr {$cx(3) + 1.0}] [expr {$cy - 2.07}]
pin ib metal3 [expr {$cx(2) - 0.4}] 0 [expr {$cx(2) + 0.4}] [expr {$cy - 2.07}]

# ---------------------------------------------------------------
# Generator nodes
# ---------------------------------------------------------------
# gen1 below and gen2 above a vss shield, straight to the west edge.

set x [expr {$cx(1) - 4.19}]
rect via2 [expr {$x - 0.1}] [expr {$cy - 1.05}] [expr {$x + 0.1}] [expr {$cy - 0.75}]
rect metal3 1.0 [expr {$cy - 1.05}] [expr {$x + 0.1}] [expr {$cy - 0.75}]
pin gen1 metal3 0 [expr {$cy - 1.2}] 1.0 [expr {$cy - 0.6}]

set x [expr {$cx(3) - 4.19}]
rect via2 [expr {$x - 0.1}] [expr {$cy + 0.75}] [expr {$x + 0.1}] [expr {$cy + 1.05}]
rect metal3 1.0 [expr {$cy + 0.75}] [expr {$x + 0.1}] [expr {$cy + 1.05}]
pin gen2 metal3 0 [expr {$cy + 0.6}] 1.0 [expr {$cy + 1.2}]

# shield on the west dummy
rect metal3 0 [expr {$cy - 0.3}] [expr {$cx(1) - 4.6}] [expr {$cy + 0.3}]
foreach x [list [expr {$cx(0) - 4.19}] [expr {$cx(0) + 4.19}]] {
    rect via2 [expr {$x - 0.1}] [expr {$cy - 0.15}] [expr {$x + 0.1}] [expr {$cy + 0.15}]
}

# ---------------------------------------------------------------
# vss
# ---------------------------------------------------------------

set x $cx(4)
rect metal1 [expr {$x - 4.0}] [expr {$cy - 3.3}] [expr {$x + 4.0}] [expr {$cy - 2.51}]
rect via1 [expr {$x - 4.0}] [expr {$cy - 3.3}] [expr {$x + 4.0}] [expr {$cy - 2.9}]
rect via2 [expr {$x - 4.0}] [expr {$cy - 3.3}] [expr {$x + 4.0}] [expr {$cy - 2.9}]
pin vss metal3 [expr {$x - 4.0}] 0 [expr {$x + 4.0}] [expr {$cy - 2.9}]

# ---------------------------------------------------------------
# OTA bias switches
# ---------------------------------------------------------------
# Generator vias are left off these small devices: their own Metal2
# pads break the Metal2 space and area rules, so the contacts are
# taken up here instead, drains and sources south and gates north.

set thin {guard 1 viagate 0 viasrc 0 viadrn 0}
centred xsi sg13_lv_nmos $xsi $cy w 4 l 0.13 nf 1 {*}$thin
centred xmb sg13_lv_nmos $xmb $cy w 4 l 0.5 nf 1 {*}$thin
centred xsb sg13_lv_nmos $xsb $cy w 0.5 l 0.13 nf 1 {*}$thin
centred xpk sg13_lv_nmos $xpk $cy w 0.5 l 0.13 nf 1 {*}$thin

set low  [expr {$cy - 2.35}]
set high [expr {$cy + 2.2}]

# drain or source column from the contact down to the track below
proc column {x half} {
    global cy low
    rect via1 [expr {$x - 0.13}] [expr {$cy - $half}] [expr {$x + 0.13}] [expr {$cy + $half}]
    rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$cy + $half}]
    rect via2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 0.3}]
}

# gate contact, riser up to the track above
proc gate {x y} {
    global high
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$high + 0.3}]
    rect via2 [expr {$x - 0.15}] $high [expr {$x + 0.15}] [expr {$high + 0.3}]
}

# lower gate contacts, widened to the Metal1 area rule
foreach {x y} [list $xsi 2.22 $xmb 2.22 $xsb 0.47 $xpk 0.47] {
    rect metal1 [expr {$x - 0.215}] [expr {$cy - $y - 0.105}] [expr {$x + 0.215}] [expr {$cy - $y + 0.105}]
}

# rings joined to the row
rect metal1 [expr {$cx(4) + 4.62}] [expr {$cy - 0.2}] [expr {$xsi - 0.685}] [expr {$cy + 0.2}]
rect metal1 [expr {$xsi + 0.685}] [expr {$cy - 0.2}] [expr {$xmb - 0.87}] [expr {$cy + 0.2}]
rect metal1 [expr {$xmb + 0.87}] [expr {$cy - 0.2}] [expr {$xsb - 0.685}] [expr {$cy + 0.2}]
rect metal1 [expr {$xsb + 0.685}] [expr {$cy - 0.2}] [expr {$xpk - 0.685}] [expr {$cy + 0.2}]

# sources to the ring
rect metal1 [expr {$xmb + 0.31}] [expr {$cy - 1.93}] [expr {$xmb + 1.03}] [expr {$cy + 1.93}]
rect metal1 [expr {$xpk + 0.125}] [expr {$cy - 0.18}] [expr {$xpk + 0.845}] [expr {$cy + 0.18}]

# ibin
column [expr {$xsi + 0.255}] 1.6
column [expr {$xmb - 0.44}] 1.6
column [expr {$xsb - 0.255}] 0.15
rect metal1 [expr {$xmb - 0.45}] [expr {$cy + 2.115}] [expr {$xmb + 0.23}] [expr {$cy + 2.325}]
rect via1 [expr {$xmb - 0.45}] [expr {$cy + 2.115}] [expr {$xmb - 0.15}] [expr {$cy + 2.325}]
rect metal2 [expr {$xmb - 0.57}] [expr {$cy + 1.6}] [expr {$xmb - 0.31}] [expr {$cy + 2.325}]
rect metal2 [expr {$xmb - 0.57}] [expr {$cy + 2.115}] [expr {$xmb - 0.15}] [expr {$cy + 2.325}]
rect metal3 [expr {$xsi + 0.125}] $low [expr {$xsb - 0.125}] [expr {$low + 0.3}]

# ibias
set x [expr {$xsi - 0.255}]
column $x 1.6
pin ibias metal3 [expr {$x - 0.4}] 0 [expr {$x + 0.13}] [expr {$low + 0.3}]

# nbias
column [expr {$xsb + 0.255}] 0.15
column [expr {$xpk - 0.255}] 0.15
rect metal3 [expr {$xsb + 0.125}] $low [expr {$xpk - 0.125}] [expr {$low + 0.3}]
set x [expr {($xsb + $xpk) / 2.0}]
pin nbias metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$low + 0.3}]

# pd_b
gate $xsi [expr {$cy + 2.22}]
rect metal2 [expr {$xsi - 0.45}] [expr {$cy + 2.115}] [expr {$xsi + 0.15}] [expr {$high + 0.3}]
gate $xsb [expr {$cy + 0.47}]
rect metal3 [expr {$xsi - 0.15}] $high [expr {$xsb + 0.15}] [expr {$high + 0.3}]
pin pd_b metal3 [expr {$xsi - 0.3}] $high [expr {$xsi + 0.3}] $height

# pd
gate $xpk [expr {$cy + 0.47}]
pin pd metal3 [expr {$xpk - 0.3}] $high [expr {$xpk + 0.3}] $height

# ---------------------------------------------------------------
# Outline and ports
# ---------------------------------------------------------------

property FIXED_BBOX "0 0 $width $height"

port_order {vss ibias ib nbias gen1 gen2 pd pd_b}
finish_cell bias_mirror
