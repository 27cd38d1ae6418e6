* ---------------------------------------------------------------
* bias_start.sp  generator sinks after a supply ramp
* ---------------------------------------------------------------
.include ../spice/bias_gen.spice
.include bank_wire.inc

* The ramp starts at vdd when powered is 1, so that the operating point finds the
* powered circuit. The count ends 2^15 periods of 100 ns after the ramp.
.param code=7 tramp=1u powered=0

vdd vdd 0 pwl(0 {powered * vdd} {tramp} {vdd})
vss vss 0 0

* controls follow the supply, pd held high for the whole count
bc0 code0 0 v = v(vdd) * {code - 2 * floor(code / 2)}
bc1 code1 0 v = v(vdd) * {floor(code / 2) - 2 * floor(code / 4)}
bc2 code2 0 v = v(vdd) * {floor(code / 4) - 2 * floor(code / 8)}
bc3 code3 0 v = v(vdd) * {floor(code / 8)}

xg vdd vss vdd code0 code1 code2 code3 ibg0 ibg1 ibg2 ibg3 ibg4 ibg5 ibg6 ibg7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 bias_gen
* channel 0
xwb0 ibg0 ib0 vss bank_wire length={wire0}
xwp0 ipg0 ibias0 vss bank_wire length={wire0}
xm0 vss ibias0 ib0 nbias0 gen1_0 gen2_0 vdd vss bias_mirror
xb0 vdd vss ib0 gen1_0 gen2_0 vss vdd boost_leg
vs1_0 gen1_0 0 0.35
vs2_0 gen2_0 0 0.35
* channel 1
xwb1 ibg1 ib1 vss bank_wire length={wire1}
xwp1 ipg1 ibias1 vss bank_wire length={wire1}
xm1 vss ibias1 ib1 nbias1 gen1_1 gen2_1 vdd vss bias_mirror
xb1 vdd vss ib1 gen1_1 gen2_1 vss vdd boost_leg
vs1_1 gen1_1 0 0.35
vs2_1 gen2_1 0 0.35
* channel 2
xwb2 ibg2 ib2 vss bank_wire length={wire2}
xwp2 ipg2 ibias2 vss bank_wire length={wire2}
xm2 vss ibias2 ib2 nbias2 gen1_2 gen2_2 vdd vss bias_mirror
xb2 vdd vss ib2 gen1_2 gen2_2 vss vdd boost_leg
vs1_2 gen1_2 0 0.35
vs2_2 gen2_2 0 0.35
* channel 3
xwb3 ibg3 ib3 vss bank_wire length={wire3}
xwp3 ipg3 ibias3 vss bank_wire length={wire3}
xm3 vss ibias3 ib3 nbias3 gen1_3 gen2_3 vdd vss bias_mirror
xb3 vdd vss ib3 gen1_3 gen2_3 vss vdd boost_leg
vs1_3 gen1_3 0 0.35
vs2_3 gen2_3 0 0.35
* channel 4
xwb4 ibg4 ib4 vss bank_wire length={wire4}
xwp4 ipg4 ibias4 vss bank_wire length={wire4}
xm4 vss ibias4 ib4 nbias4 gen1_4 gen2_4 vdd vss bias_mirror
xb4 vdd vss ib4 gen1_4 gen2_4 vss vdd boost_leg
vs1_4 gen1_4 0 0.35
vs2_4 gen2_4 0 0.35
* channel 5
xwb5 ibg5 ib5 vss bank_wire length={wire5}
xwp5 ipg5 ibias5 vss bank_wire length={wire5}
xm5 vss ibias5 ib5 nbias5 gen1_5 gen2_5 vdd vss bias_mirror
xb5 vdd vss ib5 gen1_5 gen2_5 vss vdd boost_leg
vs1_5 gen1_5 0 0.35
vs2_5 gen2_5 0 0.35
* channel 6
xwb6 ibg6 ib6 vss bank_wire length={wire6}
xwp6 ipg6 ibias6 vss bank_wire length={wire6}
xm6 vss ibias6 ib6 nbias6 gen1_6 gen2_6 vdd vss bias_mirror
xb6 vdd vss ib6 gen1_6 gen2_6 vss vdd boost_leg
vs1_6 gen1_6 0 0.35
vs2_6 gen2_6 0 0.35
* channel 7
xwb7 ibg7 ib7 vss bank_wire length={wire7}
xwp7 ipg7 ibias7 vss bank_wire length={wire7}
xm7 vss ibias7 ib7 nbias7 gen1_7 gen2_7 vdd vss bias_mirror
xb7 vdd vss ib7 gen1_7 gen2_7 vss vdd boost_leg
vs1_7 gen1_7 0 0.35
vs2_7 gen2_7 0 0.35

* U_T at the run's temperature
but ut 0 v = 8.617e-5 * (temper + 273.15)
rut ut 0 1meg

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save vdd ut @n.xg.xcore.xmp2.nsg13_lv_pmos[ids]
save i(vs1_0) i(vs2_0) i(vs1_1) i(vs2_1) i(vs1_2) i(vs2_2) i(vs1_3) i(vs2_3) i(vs1_4) i(vs2_4) i(vs1_5) i(vs2_5) i(vs1_6) i(vs2_6) i(vs1_7) i(vs2_7)

set settle_worst = 0
set error_worst = 0

* ---------------------------------------------------------------
* code 0
* ---------------------------------------------------------------
alterparam code=0
alterparam powered=1
reset
op

* The final currents come from the operating point of the powered
* circuit. The core must be running there, at more than half of
* U_T ln 8 / 140 kOhm.
let core_ua = 1e6 * @n.xg.xcore.xmp2.nsg13_lv_pmos[ids]
let core_expected_ua = 1e6 * v(ut) * 2.0794 / 140e3
let running = core_ua - core_expected_ua / 2
set running_0 = "$&running"
let sink_near_na = -1e9 * i(vs1_0)
let sink_far_na = -1e9 * i(vs1_7)
print core_ua core_expected_ua sink_near_na sink_far_na
let f = -i(vs1_0)
set f_vs1_0 = "$&f"
let f = -i(vs2_0)
set f_vs2_0 = "$&f"
let f = -i(vs1_1)
set f_vs1_1 = "$&f"
let f = -i(vs2_1)
set f_vs2_1 = "$&f"
let f = -i(vs1_2)
set f_vs1_2 = "$&f"
let f = -i(vs2_2)
set f_vs2_2 = "$&f"
let f = -i(vs1_3)
set f_vs1_3 = "$&f"
let f = -i(vs2_3)
set f_vs2_3 = "$&f"
let f = -i(vs1_4)
set f_vs1_4 = "$&f"
let f = -i(vs2_4)
set f_vs2_4 = "$&f"
let f = -i(vs1_5)
set f_vs1_5 = "$&f"
let f = -i(vs2_5)
set f_vs2_5 = "$&f"
let f = -i(vs1_6)
set f_vs1_6 = "$&f"
let f = -i(vs2_6)
set f_vs2_6 = "$&f"
let f = -i(vs1_7)
set f_vs1_7 = "$&f"
let f = -i(vs2_7)
set f_vs2_7 = "$&f"

* ramp of 1us
alterparam powered=0
alterparam tramp=1u
reset
tran 1u 3.2778e-3 0 2u
let err = abs(-i(vs1_0) - $f_vs1_0) / $f_vs1_0
let e = abs(-i(vs2_0) - $f_vs2_0) / $f_vs2_0
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_1) - $f_vs1_1) / $f_vs1_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_1) - $f_vs2_1) / $f_vs2_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_2) - $f_vs1_2) / $f_vs1_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_2) - $f_vs2_2) / $f_vs2_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_3) - $f_vs1_3) / $f_vs1_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_3) - $f_vs2_3) / $f_vs2_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_4) - $f_vs1_4) / $f_vs1_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_4) - $f_vs2_4) / $f_vs2_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_5) - $f_vs1_5) / $f_vs1_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_5) - $f_vs2_5) / $f_vs2_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_6) - $f_vs1_6) / $f_vs1_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_6) - $f_vs2_6) / $f_vs2_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_7) - $f_vs1_7) / $f_vs1_7
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_7) - $f_vs2_7) / $f_vs2_7
let err = (err + e + abs(err - e)) / 2
let t_ramp = 1u
let settle = 1
let end_error = 1
meas tran end_error find err at=3.2778e-3
meas tran settle when err=0.05 cross=last
* a sink already within 5 % when the ramp ends counts as 0
let settle_run_us = 1e6 * (settle - t_ramp)
let settle_run_us = (settle_run_us + abs(settle_run_us)) / 2
let start_error_run_pct = 100 * end_error
print settle_run_us start_error_run_pct
let worst = $settle_worst
let worst = (worst + settle_run_us + abs(worst - settle_run_us)) / 2
set settle_worst = "$&worst"
let worst = $error_worst
let worst = (worst + start_error_run_pct + abs(worst - start_error_run_pct)) / 2
set error_worst = "$&worst"

* ramp of 1ms
alterparam powered=0
alterparam tramp=1m
reset
tran 1u 4.2768e-3 0 2u
let err = abs(-i(vs1_0) - $f_vs1_0) / $f_vs1_0
let e = abs(-i(vs2_0) - $f_vs2_0) / $f_vs2_0
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_1) - $f_vs1_1) / $f_vs1_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_1) - $f_vs2_1) / $f_vs2_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_2) - $f_vs1_2) / $f_vs1_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_2) - $f_vs2_2) / $f_vs2_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_3) - $f_vs1_3) / $f_vs1_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_3) - $f_vs2_3) / $f_vs2_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_4) - $f_vs1_4) / $f_vs1_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_4) - $f_vs2_4) / $f_vs2_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_5) - $f_vs1_5) / $f_vs1_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_5) - $f_vs2_5) / $f_vs2_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_6) - $f_vs1_6) / $f_vs1_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_6) - $f_vs2_6) / $f_vs2_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_7) - $f_vs1_7) / $f_vs1_7
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_7) - $f_vs2_7) / $f_vs2_7
let err = (err + e + abs(err - e)) / 2
let t_ramp = 1m
let settle = 1
let end_error = 1
meas tran end_error find err at=4.2768e-3
meas tran settle when err=0.05 cross=last
* a sink already within 5 % when the ramp ends counts as 0
let settle_run_us = 1e6 * (settle - t_ramp)
let settle_run_us = (settle_run_us + abs(settle_run_us)) / 2
let start_error_run_pct = 100 * end_error
print settle_run_us start_error_run_pct
let worst = $settle_worst
let worst = (worst + settle_run_us + abs(worst - settle_run_us)) / 2
set settle_worst = "$&worst"
let worst = $error_worst
let worst = (worst + start_error_run_pct + abs(worst - start_error_run_pct)) / 2
set error_worst = "$&worst"

* ---------------------------------------------------------------
* code 7
* ---------------------------------------------------------------
alterparam code=7
alterparam powered=1
reset
op

* The final currents come from the operating point of the powered
* circuit. The core must be running there, at more than half of
* U_T ln 8 / 140 kOhm.
let core_ua = 1e6 * @n.xg.xcore.xmp2.nsg13_lv_pmos[ids]
let core_expected_ua = 1e6 * v(ut) * 2.0794 / 140e3
let running = core_ua - core_expected_ua / 2
set running_7 = "$&running"
let sink_near_na = -1e9 * i(vs1_0)
let sink_far_na = -1e9 * i(vs1_7)
print core_ua core_expected_ua sink_near_na sink_far_na
let f = -i(vs1_0)
set f_vs1_0 = "$&f"
let f = -i(vs2_0)
set f_vs2_0 = "$&f"
let f = -i(vs1_1)
set f_vs1_1 = "$&f"
let f = -i(vs2_1)
set f_vs2_1 = "$&f"
let f = -i(vs1_2)
set f_vs1_2 = "$&f"
let f = -i(vs2_2)
set f_vs2_2 = "$&f"
let f = -i(vs1_3)
set f_vs1_3 = "$&f"
let f = -i(vs2_3)
set f_vs2_3 = "$&f"
let f = -i(vs1_4)
set f_vs1_4 = "$&f"
let f = -i(vs2_4)
set f_vs2_4 = "$&f"
let f = -i(vs1_5)
set f_vs1_5 = "$&f"
let f = -i(vs2_5)
set f_vs2_5 = "$&f"
let f = -i(vs1_6)
set f_vs1_6 = "$&f"
let f = -i(vs2_6)
set f_vs2_6 = "$&f"
let f = -i(vs1_7)
set f_vs1_7 = "$&f"
let f = -i(vs2_7)
set f_vs2_7 = "$&f"

* ramp of 1us
alterparam powered=0
alterparam tramp=1u
reset
tran 1u 3.2778e-3 0 2u
let err = abs(-i(vs1_0) - $f_vs1_0) / $f_vs1_0
let e = abs(-i(vs2_0) - $f_vs2_0) / $f_vs2_0
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_1) - $f_vs1_1) / $f_vs1_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_1) - $f_vs2_1) / $f_vs2_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_2) - $f_vs1_2) / $f_vs1_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_2) - $f_vs2_2) / $f_vs2_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_3) - $f_vs1_3) / $f_vs1_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_3) - $f_vs2_3) / $f_vs2_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_4) - $f_vs1_4) / $f_vs1_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_4) - $f_vs2_4) / $f_vs2_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_5) - $f_vs1_5) / $f_vs1_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_5) - $f_vs2_5) / $f_vs2_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_6) - $f_vs1_6) / $f_vs1_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_6) - $f_vs2_6) / $f_vs2_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_7) - $f_vs1_7) / $f_vs1_7
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_7) - $f_vs2_7) / $f_vs2_7
let err = (err + e + abs(err - e)) / 2
let t_ramp = 1u
let settle = 1
let end_error = 1
meas tran end_error find err at=3.2778e-3
meas tran settle when err=0.05 cross=last
* a sink already within 5 % when the ramp ends counts as 0
let settle_run_us = 1e6 * (settle - t_ramp)
let settle_run_us = (settle_run_us + abs(settle_run_us)) / 2
let start_error_run_pct = 100 * end_error
print settle_run_us start_error_run_pct
let worst = $settle_worst
let worst = (worst + settle_run_us + abs(worst - settle_run_us)) / 2
set settle_worst = "$&worst"
let worst = $error_worst
let worst = (worst + start_error_run_pct + abs(worst - start_error_run_pct)) / 2
set error_worst = "$&worst"

* ramp of 1ms
alterparam powered=0
alterparam tramp=1m
reset
tran 1u 4.2768e-3 0 2u
let err = abs(-i(vs1_0) - $f_vs1_0) / $f_vs1_0
let e = abs(-i(vs2_0) - $f_vs2_0) / $f_vs2_0
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_1) - $f_vs1_1) / $f_vs1_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_1) - $f_vs2_1) / $f_vs2_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_2) - $f_vs1_2) / $f_vs1_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_2) - $f_vs2_2) / $f_vs2_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_3) - $f_vs1_3) / $f_vs1_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_3) - $f_vs2_3) / $f_vs2_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_4) - $f_vs1_4) / $f_vs1_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_4) - $f_vs2_4) / $f_vs2_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_5) - $f_vs1_5) / $f_vs1_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_5) - $f_vs2_5) / $f_vs2_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_6) - $f_vs1_6) / $f_vs1_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_6) - $f_vs2_6) / $f_vs2_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_7) - $f_vs1_7) / $f_vs1_7
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_7) - $f_vs2_7) / $f_vs2_7
let err = (err + e + abs(err - e)) / 2
let t_ramp = 1m
let settle = 1
let end_error = 1
meas tran end_error find err at=4.2768e-3
meas tran settle when err=0.05 cross=last
* a sink already within 5 % when the ramp ends counts as 0
let settle_run_us = 1e6 * (settle - t_ramp)
let settle_run_us = (settle_run_us + abs(settle_run_us)) / 2
let start_error_run_pct = 100 * end_error
print settle_run_us start_error_run_pct
let worst = $settle_worst
let worst = (worst + settle_run_us + abs(worst - settle_run_us)) / 2
set settle_worst = "$&worst"
let worst = $error_worst
let worst = (worst + start_error_run_pct + abs(worst - start_error_run_pct)) / 2
set error_worst = "$&worst"

* ---------------------------------------------------------------
* code 15
* ---------------------------------------------------------------
alterparam code=15
alterparam powered=1
reset
op

* The final currents come from the operating point of the powered
* circuit. The core must be running there, at more than half of
* U_T ln 8 / 140 kOhm.
let core_ua = 1e6 * @n.xg.xcore.xmp2.nsg13_lv_pmos[ids]
let core_expected_ua = 1e6 * v(ut) * 2.0794 / 140e3
let running = core_ua - core_expected_ua / 2
set running_15 = "$&running"
let sink_near_na = -1e9 * i(vs1_0)
let sink_far_na = -1e9 * i(vs1_7)
print core_ua core_expected_ua sink_near_na sink_far_na
let f = -i(vs1_0)
set f_vs1_0 = "$&f"
let f = -i(vs2_0)
set f_vs2_0 = "$&f"
let f = -i(vs1_1)
set f_vs1_1 = "$&f"
let f = -i(vs2_1)
set f_vs2_1 = "$&f"
let f = -i(vs1_2)
set f_vs1_2 = "$&f"
let f = -i(vs2_2)
set f_vs2_2 = "$&f"
let f = -i(vs1_3)
set f_vs1_3 = "$&f"
let f = -i(vs2_3)
set f_vs2_3 = "$&f"
let f = -i(vs1_4)
set f_vs1_4 = "$&f"
let f = -i(vs2_4)
set f_vs2_4 = "$&f"
let f = -i(vs1_5)
set f_vs1_5 = "$&f"
let f = -i(vs2_5)
set f_vs2_5 = "$&f"
let f = -i(vs1_6)
set f_vs1_6 = "$&f"
let f = -i(vs2_6)
set f_vs2_6 = "$&f"
let f = -i(vs1_7)
set f_vs1_7 = "$&f"
let f = -i(vs2_7)
set f_vs2_7 = "$&f"

* ramp of 1us
alterparam powered=0
alterparam tramp=1u
reset
tran 1u 3.2778e-3 0 2u
let err = abs(-i(vs1_0) - $f_vs1_0) / $f_vs1_0
let e = abs(-i(vs2_0) - $f_vs2_0) / $f_vs2_0
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_1) - $f_vs1_1) / $f_vs1_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_1) - $f_vs2_1) / $f_vs2_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_2) - $f_vs1_2) / $f_vs1_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_2) - $f_vs2_2) / $f_vs2_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_3) - $f_vs1_3) / $f_vs1_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_3) - $f_vs2_3) / $f_vs2_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_4) - $f_vs1_4) / $f_vs1_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_4) - $f_vs2_4) / $f_vs2_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_5) - $f_vs1_5) / $f_vs1_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_5) - $f_vs2_5) / $f_vs2_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_6) - $f_vs1_6) / $f_vs1_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_6) - $f_vs2_6) / $f_vs2_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_7) - $f_vs1_7) / $f_vs1_7
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_7) - $f_vs2_7) / $f_vs2_7
let err = (err + e + abs(err - e)) / 2
let t_ramp = 1u
let settle = 1
let end_error = 1
meas tran end_error find err at=3.2778e-3
meas tran settle when err=0.05 cross=last
* a sink already within 5 % when the ramp ends counts as 0
let settle_run_us = 1e6 * (settle - t_ramp)
let settle_run_us = (settle_run_us + abs(settle_run_us)) / 2
let start_error_run_pct = 100 * end_error
print settle_run_us start_error_run_pct
let worst = $settle_worst
let worst = (worst + settle_run_us + abs(worst - settle_run_us)) / 2
set settle_worst = "$&worst"
let worst = $error_worst
let worst = (worst + start_error_run_pct + abs(worst - start_error_run_pct)) / 2
set error_worst = "$&worst"

* ramp of 1ms
alterparam powered=0
alterparam tramp=1m
reset
tran 1u 4.2768e-3 0 2u
let err = abs(-i(vs1_0) - $f_vs1_0) / $f_vs1_0
let e = abs(-i(vs2_0) - $f_vs2_0) / $f_vs2_0
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_1) - $f_vs1_1) / $f_vs1_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_1) - $f_vs2_1) / $f_vs2_1
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_2) - $f_vs1_2) / $f_vs1_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_2) - $f_vs2_2) / $f_vs2_2
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_3) - $f_vs1_3) / $f_vs1_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_3) - $f_vs2_3) / $f_vs2_3
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_4) - $f_vs1_4) / $f_vs1_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_4) - $f_vs2_4) / $f_vs2_4
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_5) - $f_vs1_5) / $f_vs1_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_5) - $f_vs2_5) / $f_vs2_5
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_6) - $f_vs1_6) / $f_vs1_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_6) - $f_vs2_6) / $f_vs2_6
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs1_7) - $f_vs1_7) / $f_vs1_7
let err = (err + e + abs(err - e)) / 2
let e = abs(-i(vs2_7) - $f_vs2_7) / $f_vs2_7
let err = (err + e + abs(err - e)) / 2
let t_ramp = 1m
let settle = 1
let end_error = 1
meas tran end_error find err at=4.2768e-3
meas tran settle when err=0.05 cross=last
* a sink already within 5 % when the ramp ends counts as 0
let settle_run_us = 1e6 * (settle - t_ramp)
let settle_run_us = (settle_run_us + abs(settle_run_us)) / 2
let start_error_run_pct = 100 * end_error
print settle_run_us start_error_run_pct
let worst = $settle_worst
let worst = (worst + settle_run_us + abs(worst - settle_run_us)) / 2
set settle_worst = "$&worst"
let worst = $error_worst
let worst = (worst + start_error_run_pct + abs(worst - start_error_run_pct)) / 2
set error_worst = "$&worst"

* ---------------------------------------------------------------
* figures
* ---------------------------------------------------------------
* A failed meas keeps the sentinel of 1 s or 100 %, and an operating point
* that is not the running state fails the error outright.
let running_least = $running_0
let running_7 = $running_7
let running_15 = $running_15
let running_least = (running_least + running_7 - abs(running_least - running_7)) / 2
let running_least = (running_least + running_15 - abs(running_least - running_15)) / 2
let settle_us = $settle_worst
let start_error_pct = $error_worst
if running_least lt 0
  let start_error_pct = 1000
end
print settle_us start_error_pct
.endc
.end
