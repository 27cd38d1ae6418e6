* extracted netlist with an unreadable capacitor
.subckt channel in rs_i
Cw0 in rs_i 0.3 femto
.ends channel
