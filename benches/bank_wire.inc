* ---------------------------------------------------------------
* bank_wire.inc  estimated ib and ibias wires of the bank
* ---------------------------------------------------------------
* Until the bank is drawn, every wire from bias_gen to a channel is an
* estimate: Metal2, 0.3 um wide, between two vss shields at least space,
* 0.17 fF/um to the shields and substrate and 0.3 Ohm/um, as one pi section.
* The channels are stacked 213 um apart with bias_gen at the end of the
* column, so the wire to channel k is 213 * (k + 0.5) + 50 um long, 0.28 pF
* for the far channel.

.subckt bank_wire near far vss length=1000
rwire near far {0.3 * length}
cnear near vss {0.085f * length}
cfar  far  vss {0.085f * length}
.ends

.param wire0=156.5 wire1=369.5 wire2=582.5 wire3=795.5
.param wire4=1008.5 wire5=1221.5 wire6=1434.5 wire7=1647.5
