* ---------------------------------------------------------------
* channel.spice  transimpedance channel, top level
* ---------------------------------------------------------------
* Hand-written. The leaves are xschem cells netlisted under build/netlist.

.subckt channel vdd vss in out ib ibias pd reset boost

* control buffers and complements
XBPD pd_i pd vdd vss sg13g2_buf_1
XBPDB pd_b pd_i vdd vss sg13g2_inv_1
XBRS rs_i reset vdd vss sg13g2_buf_1
XBRSB rs_b rs_i vdd vss sg13g2_inv_1
XBBS bs_i boost vdd vss sg13g2_buf_1
XBBSB bs_b bs_i vdd vss sg13g2_inv_1

* analog core
XOTA vdd vss vcm in out nbias pd_i pd_b ota
XFB vdd vss in out vcm_ret gen1 gen2 rs_i rs_b pd_i pd_b feedback
XBIAS vss ibias ib nbias gen1 gen2 pd_i pd_b bias_mirror
XBST vdd vss ib gen1 gen2 bs_i bs_b boost_leg
XCM vdd vss vcm vcm_ret pd_i pd_b rs_i rs_b common_mode
.ends
