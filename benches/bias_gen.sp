* ---------------------------------------------------------------
* bias_gen.sp  generator outputs at codes 0, 7 and 15
* ---------------------------------------------------------------
.include ../spice/bias_gen.spice

.param code=7 sleep=0

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 {sleep * vdd}

* ib_code as static levels
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3 0 {vdd * floor(code / 8)}

xg vdd vss pd code0 code1 code2 code3 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 bias_gen

* each ib into a copy of the channel's ib diode XMN3, through a probe
vi0 ib0 d0 0
vi1 ib1 d1 0
vi2 ib2 d2 0
vi3 ib3 d3 0
vi4 ib4 d4 0
vi5 ib5 d5 0
vi6 ib6 d6 0
vi7 ib7 d7 0
xd0 d0 d0 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd1 d1 d1 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd2 d2 d2 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd3 d3 d3 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd4 d4 d4 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd5 d5 d5 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd6 d6 d6 vss vss sg13_hv_nmos w=4u l=8u ng=1
xd7 d7 d7 vss vss sg13_hv_nmos w=4u l=8u ng=1

* each ibias into 0.45 V
vp0 ibias0 0 0.45
vp1 ibias1 0 0.45
vp2 ibias2 0 0.45
vp3 ibias3 0 0.45
vp4 ibias4 0 0.45
vp5 ibias5 0 0.45
vp6 ibias6 0 0.45
vp7 ibias7 0 0.45

* U_T at the run's temperature
but ut 0 v = 8.617e-5 * (temper + 273.15)
rut ut 0 1meg

* one R_S unit for the resistor's own drift
iru 0 ru 1u
xru ru vss vss rppd w=1u l=38.5u b=0

.options gmin=1e-15 method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1

* code 7, awake
op
let i_p_ua = 1e6 * @n.xg.xcore.xmp2.nsg13_lv_pmos[ids]
let ib = vector(8)
let ib[0] = i(vi0) * 1e9
let ib[1] = i(vi1) * 1e9
let ib[2] = i(vi2) * 1e9
let ib[3] = i(vi3) * 1e9
let ib[4] = i(vi4) * 1e9
let ib[5] = i(vi5) * 1e9
let ib[6] = i(vi6) * 1e9
let ib[7] = i(vi7) * 1e9
let ib_code7_max_na = vecmax(ib)
let ib_code7_min_na = vecmin(ib)
let ib_code7_na = mean(ib)
let ib_code7_sigma_pct = 100 * sqrt(mean((ib - ib_code7_na) * (ib - ib_code7_na))) / ib_code7_na
let ib_code7_spread_pct = 100 * (ib_code7_max_na - ib_code7_min_na) / ib_code7_na
print i_p_ua ib_code7_na ib_code7_max_na ib_code7_min_na ib_code7_sigma_pct ib_code7_spread_pct

let ibias = vector(8)
let ibias[0] = i(vp0) * 1e6
let ibias[1] = i(vp1) * 1e6
let ibias[2] = i(vp2) * 1e6
let ibias[3] = i(vp3) * 1e6
let ibias[4] = i(vp4) * 1e6
let ibias[5] = i(vp5) * 1e6
let ibias[6] = i(vp6) * 1e6
let ibias[7] = i(vp7) * 1e6
let ibias_ua = mean(ibias)
let ibias_max_ua = vecmax(ibias)
let ibias_min_ua = vecmin(ibias)
let idd_active_ua = -i(vdd) * 1e6
print ibias_ua ibias_max_ua ibias_min_ua idd_active_ua

* core state
* The start-up branch draws from vdd through XPS and XIP, and XMS passes
* current from pgate into a. The headroom is that of the cascode XMC2 less
* 4 U_T of weak-inversion saturation.
let startup_na = 1e9 * (@n.xg.xcore.xps.nsg13_lv_pmos[ids] + @n.xg.xcore.xip.nsg13_hv_pmos[ids] + @n.xg.xcore.xms.nsg13_lv_nmos[ids])
let core_headroom_mv = 1000 * (v(xg.pgate) - v(xg.xcore.d2) - 4 * v(ut))
let pair_drain_diff_mv = 1000 * (v(xg.xcore.d2) - v(xg.xcore.a))
let pair_vds_diff_mv = 1000 * (v(xg.xcore.d2) - v(xg.xcore.rs) - v(xg.xcore.a))
print startup_na core_headroom_mv pair_drain_diff_mv pair_vds_diff_mv

* Every op below opens a plot of its own, so the awake ib is carried in a
* variable.
let ib_awake = ib[0]
set ib_awake = "$&ib_awake"


* code 0
alterparam code=0
reset
op
let ib0 = vector(8)
let ib0[0] = i(vi0)
let ib0[1] = i(vi1)
let ib0[2] = i(vi2)
let ib0[3] = i(vi3)
let ib0[4] = i(vi4)
let ib0[5] = i(vi5)
let ib0[6] = i(vi6)
let ib0[7] = i(vi7)
let ib_code0_na = 1e9 * mean(ib0)
print ib_code0_na

* code 15, the highest ib pin voltage
alterparam code=15
reset
op
let ib15 = vector(8)
let ib15[0] = i(vi0)
let ib15[1] = i(vi1)
let ib15[2] = i(vi2)
let ib15[3] = i(vi3)
let ib15[4] = i(vi4)
let ib15[5] = i(vi5)
let ib15[6] = i(vi6)
let ib15[7] = i(vi7)
let ib_code15_na = 1e9 * mean(ib15)
let ib_pin_v = v(d0)
let ib_slice_margin_mv = 1000 * (v(vdd) - v(d0) - 4 * v(ut))
print ib_code15_na ib_pin_v ib_slice_margin_mv

* sleep, code 7
alterparam code=7
alterparam sleep=1
reset
op
let idd_sleep_ua = -i(vdd) * 1e6
let ib_sleep_na = i(vi0) * 1e9
let ib_sleep_move_pct = 100 * abs(ib_sleep_na - $ib_awake) / $ib_awake
print idd_sleep_ua ib_sleep_move_pct

* temperature drift of I_B at code 7 against U_T/R_S
alterparam sleep=0
reset
option temp=0
op
let ib_cold = i(vi0)
let r_cold = v(ru)
set ib_cold = "$&ib_cold"
set r_cold = "$&r_cold"
option temp=70
op
let ib_hot = i(vi0)
let r_hot = v(ru)
let ib_ratio_70_0 = ib_hot / $ib_cold
let rppd_drift_pct = 100 * (r_hot / $r_cold - 1)
let req_drift_pct = 100 * (343.15 / 273.15 / ib_ratio_70_0 - 1)
print ib_ratio_70_0 rppd_drift_pct req_drift_pct
.endc
.end
