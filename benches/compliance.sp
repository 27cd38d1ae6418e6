* ---------------------------------------------------------------
* compliance.sp  bias pin voltage against bias current
* ---------------------------------------------------------------
.include ../spice/channel.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* probe through 1 pF, output load 1 pF
vsrc src_m 0 {vdd/2}
cprobe src_m in 1p
cload out 0 1p

* The bias pins are fed from ideal sources here, not from the mirrors of
* rig.inc, so the pin's own voltage is read at exactly the current swept.
iib vdd ib_s dc 2n
vib_m ib_s ib 0
iibias vdd ibias_s dc 10u
vibias_m ibias_s ibias 0

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

* The picoampere nodes need more than the default Newton iterations at a
* sweep point (design note 12).
.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=2000 itl2=2000
.nodeset v(out)={vdd/2} v(in)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pin voltages at the nominal currents
op
let supply_v = v(vdd)
let ib_pin_v = v(ib)
let ibias_pin_v = v(ibias)
let ib_headroom_v = supply_v - ib_pin_v
let ibias_headroom_v = supply_v - ibias_pin_v
let ib_short_v = ib_pin_v - 0.05
let ibias_short_v = ibias_pin_v - 0.05
set ib_short_v = $&ib_short_v
set ibias_short_v = $&ibias_short_v
print supply_v ib_pin_v ibias_pin_v ib_headroom_v ibias_headroom_v

* ib from 0.1 to 4 nA. A source whose output cannot rise above a
* compliance voltage delivers the current at which the pin reaches that
* voltage, so the sweep reads as current delivered against compliance.
dc iib 0.1n 4n 0.05n
let ib_na = i(vib_m) * 1e9
meas dc ib_short_a find i(vib_m) when v(ib)=$ib_short_v
let ib_short_50mv_pct = 100 * ib_short_a / 2n
print ib_short_50mv_pct
wrdata compliance_ib.txt v(ib) ib_na

* ibias from 1 to 20 uA
dc iibias 1u 20u 0.25u
let ibias_ua = i(vibias_m) * 1e6
meas dc ibias_short_a find i(vibias_m) when v(ibias)=$ibias_short_v
let ibias_short_50mv_pct = 100 * ibias_short_a / 10u
print ibias_short_50mv_pct
wrdata compliance_ibias.txt v(ibias) ibias_ua
.endc
.end
