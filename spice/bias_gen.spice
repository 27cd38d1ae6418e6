* ---------------------------------------------------------------
* bias_gen.spice  shared PTAT bias generator of the bank
* ---------------------------------------------------------------
* Hand-written. The leaves are xschem cells netlisted under build/netlist.

.subckt bias_gen vdd vss pd ib_code0 ib_code1 ib_code2 ib_code3 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7

* power-down buffer and complement
XBPD pd_i pd vdd vss sg13g2_buf_1
XBPDB pd_b pd_i vdd vss sg13g2_inv_1

* reference and weighting
XCORE vdd vss pgate bias_core
XDAC vdd vss pgate ib_code0 ib_code1 ib_code2 ib_code3 ibgate ipgate pd_i pd_b bias_dac

* one slice for each channel
XSL0 vdd ibgate ipgate ib0 ibias0 bias_slice
XSL1 vdd ibgate ipgate ib1 ibias1 bias_slice
XSL2 vdd ibgate ipgate ib2 ibias2 bias_slice
XSL3 vdd ibgate ipgate ib3 ibias3 bias_slice
XSL4 vdd ibgate ipgate ib4 ibias4 bias_slice
XSL5 vdd ibgate ipgate ib5 ibias5 bias_slice
XSL6 vdd ibgate ipgate ib6 ibias6 bias_slice
XSL7 vdd ibgate ipgate ib7 ibias7 bias_slice
.ends
