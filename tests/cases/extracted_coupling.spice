* extracted netlist with known coupling
.subckt channel vdd vss in out pd reset
X0 out in xfb_vp vdd sg13_lv_pmos w=1u l=2u
X1 xfb_vp rs_i in vss sg13_lv_nmos w=1.5u l=0.13u
Cw0 in rs_i 0.3f
Cw1 rs_i in 0.05f
Cw2 xfb_vp pd 1.2e-17
Cw3 in out 2e-15
Cw4 in vss 15f
.ends channel
