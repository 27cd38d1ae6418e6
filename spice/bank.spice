* ---------------------------------------------------------------
* bank.spice  eight channels with the shared bias generator
* ---------------------------------------------------------------
* Hand-written. The channel is the drawn macro; bias_gen is spice/bias_gen.spice.
* Every ib and ibias wire is an estimated load of benches/bank_wire.inc
* until the bank is drawn.

.subckt bank vdd vss in0 in1 in2 in3 in4 in5 in6 in7
+ out0 out1 out2 out3 out4 out5 out6 out7
+ pd reset boost ib_code0 ib_code1 ib_code2 ib_code3

* shared generator
XGEN vdd vss pd ib_code0 ib_code1 ib_code2 ib_code3
+ ibg0 ibg1 ibg2 ibg3 ibg4 ibg5 ibg6 ibg7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 bias_gen

* ib wires, each between two vss shields
XWB0 ibg0 ib0 vss bank_wire length={wire0}
XWB1 ibg1 ib1 vss bank_wire length={wire1}
XWB2 ibg2 ib2 vss bank_wire length={wire2}
XWB3 ibg3 ib3 vss bank_wire length={wire3}
XWB4 ibg4 ib4 vss bank_wire length={wire4}
XWB5 ibg5 ib5 vss bank_wire length={wire5}
XWB6 ibg6 ib6 vss bank_wire length={wire6}
XWB7 ibg7 ib7 vss bank_wire length={wire7}

* ibias wires
XWP0 ipg0 ibias0 vss bank_wire length={wire0}
XWP1 ipg1 ibias1 vss bank_wire length={wire1}
XWP2 ipg2 ibias2 vss bank_wire length={wire2}
XWP3 ipg3 ibias3 vss bank_wire length={wire3}
XWP4 ipg4 ibias4 vss bank_wire length={wire4}
XWP5 ipg5 ibias5 vss bank_wire length={wire5}
XWP6 ipg6 ibias6 vss bank_wire length={wire6}
XWP7 ipg7 ibias7 vss bank_wire length={wire7}

* channels, 0 nearest the generator
XCH0 vdd vss in0 out0 ib0 ibias0 pd reset boost channel
XCH1 vdd vss in1 out1 ib1 ibias1 pd reset boost channel
XCH2 vdd vss in2 out2 ib2 ibias2 pd reset boost channel
XCH3 vdd vss in3 out3 ib3 ibias3 pd reset boost channel
XCH4 vdd vss in4 out4 ib4 ibias4 pd reset boost channel
XCH5 vdd vss in5 out5 ib5 ibias5 pd reset boost channel
XCH6 vdd vss in6 out6 ib6 ibias6 pd reset boost channel
XCH7 vdd vss in7 out7 ib7 ibias7 pd reset boost channel
.ends
