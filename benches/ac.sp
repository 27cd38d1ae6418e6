* ---------------------------------------------------------------
* ac.sp  transimpedance against 1/(2 pi f Cf)
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

vsrc src_m 0 dc {vdd/2} ac 1

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
op
let out_op = v(out)
let in_op = v(in)
print out_op in_op

* bias pins at the current that their sources deliver
let ib_pin_v = v(ib)
let ibias_pin_v = v(ibias)
let ib_na = i(vib_m) * 1e9
let ibias_ua = i(vibias_m) * 1e6
print ib_pin_v ibias_pin_v ib_na ibias_ua
ac dec 50 10k 100meg
let zt = v(out)/i(vmeas)
let ideal = 1/(2*pi*frequency*500f)
let dev = abs(db(zt) - db(ideal))
* the band ends a little past 10 MHz so that the 10 MHz point is in it
meas ac tz_error_db max dev from=100k to=10.05meg
meas ac tz_1mhz_db find dev at=1meg

* record for the datasheet curves
let zt_dbohm = db(zt)
let ideal_dbohm = db(ideal)
set wr_singlescale
set wr_vecnames
wrdata ac_tz.txt zt_dbohm ideal_dbohm
.endc
.end
