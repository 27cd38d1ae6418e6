* ---------------------------------------------------------------
* stability.sp  loop gain at the OTA output, active and in reset
* ---------------------------------------------------------------
.include rig.inc

* The loop is opened between the OTA output (oa) and out, so this copy of
* the channel differs from spice/channel.spice only in that probe.
.subckt channel_probed vdd vss in out ib ibias pd reset boost oa
XBPD pd_i pd vdd vss sg13g2_buf_1
XBPDB pd_b pd_i vdd vss sg13g2_inv_1
XBRS rs_i reset vdd vss sg13g2_buf_1
XBRSB rs_b rs_i vdd vss sg13g2_inv_1
XBBS bs_i boost vdd vss sg13g2_buf_1
XBBSB bs_b bs_i vdd vss sg13g2_inv_1
XOTA vdd vss vcm in oa nbias pd_i pd_b ota
XFB vdd vss in out vcm_ret gen1 gen2 rs_i rs_b pd_i pd_b feedback
XBIAS vss ibias ib nbias gen1 gen2 pd_i pd_b bias_mirror
XBST vdd vss ib gen1 gen2 bs_i bs_b boost_leg
XCM vdd vss vcm vcm_ret pd_i pd_b rs_i rs_b common_mode
.ends

.param reset_level=0

vsrc src_m 0 {vdd/2}

* control pins through 1 kOhm, reset chosen by reset_level
vpd pd_s 0 0
vrs rs_s 0 {reset_level*vdd}
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost oa channel_probed

* Tian probe, voltage in series and current into the OTA side
vinj oa out dc 0 ac 0
iinj 0 oa dc 0 ac 0

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
op
let out_op = v(out)
print out_op

* active
alter vinj ac = 1
alter iinj ac = 0
ac dec 50 100k 1g
let v_oa = v(oa)
let v_out = v(out)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 100k 1g
let i_run2 = i(vinj)
let tv = -ac1.v_oa/ac1.v_out
let ti = -(i_run2 - 1)/i_run2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg

* reset closed
alterparam reset_level=1
reset
op
let out_reset_op = v(out)
print out_reset_op
alter vinj ac = 1
alter iinj ac = 0
ac dec 50 100k 1g
let v_oa = v(oa)
let v_out = v(out)
alter vinj ac = 0
alter iinj ac = 1
ac dec 50 100k 1g
let i_run2 = i(vinj)
let tv = -ac3.v_oa/ac3.v_out
let ti = -(i_run2 - 1)/i_run2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossover_reset_hz when loop_db=0 fall=1
meas ac phase_reset_at_crossover find loop_deg at=crossover_reset_hz
let phase_margin_reset_deg = 180 + phase_reset_at_crossover
print phase_margin_reset_deg
.endc
.end
