* ---------------------------------------------------------------
* supply.sp  active and sleep supply current
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include ../build/flow/wake_sequencer_gl.spice
.include rig.inc

vsrc src_m 0 {vdd/2}

* clock runs throughout; sleep is high from the start and falls at sleep_us
.param sleep_us=1.5
.csparam sleep_end={sleep_us * 1e-6}
.csparam tran_end={sleep_us * 1e-6 + 4.6e-6}
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} {sleep_us * 1u} {vdd} {sleep_us * 1u + 1n} 0)
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
cready ready_a 0 10f

* input wiring
cclk clk_a 0 100f
crst rst_n_a 0 100f
cslp sleep_a 0 100f

* The bias mirrors of rig.inc sit on vdd ahead of this meter, so it reads
* the channel and its sequencer alone, as the rows did when the mirrors
* had a bench supply of their own.
vidd vdd vdd_core 0

* Routed sequencer of the flow, boost count 0 and settle count 32. A
* settle count of 12 released the reset with vcm still 8 mV short of
* vcm_ret (the vcm filter starts from its sleep level), and the active
* current then crept up by 2.6 uA over the next 9 us with the 5 us time
* constant of the filter. Thirty-two cycles of SETTLE, with the filter
* bypassed, leave vcm at vcm_ret before the reset is released.
xseq clk_a rst_n_a sleep_a
+ vss vss vss vss vss vss
+ vdd vss vss vss vss vss
+ pd_a boost_a reset_a ready_a vdd_core vss wake_sequencer

* sequencer into the control pins
rpd_seq pd_a pd 50
rrs_seq reset_a reset 50
rbs_seq boost_a boost 50

x1 vdd_core vss in out ib ibias pd reset boost channel

* 0.1 fF and 1e15 Ohm from every node to ground. The stacked nodes inside
* the standard cells float while both of their transistors are off.
* Without the capacitance the transient stopped at clock edges with the
* timestep too small, and without the resistance the operating point at
* ss_cold ended in NaN after gmin and source stepping. The resistors draw
* about 2 pA in all.
.options gmin=1e-15 method=gear reltol=1e-4 cshunt=1e-16 rshunt=1e15

.control
set num_threads=1
save vidd#branch vibias_m#branch ready_a pd_a out x1.vcm x1.vcm_ret x1.nbias vdd_core
tran 1n $&tran_end 0 5n

* Window averages come from the running charge, read at exact times,
* because meas avg ends its window on the next time point.
let charge = integ(i(vidd))

* sleep window, the ten clock periods before sleep falls
let sleep_from = sleep_end - 1u
let sleep_mid = sleep_end - 0.5u
meas tran pd_sleep_min min v(pd_a) from=$&sleep_from to=$&sleep_end
meas tran nbias_sleep_max max v(x1.nbias) from=$&sleep_from to=$&sleep_end
meas tran out_sleep_max max v(out) from=$&sleep_from to=$&sleep_end
meas tran ibias_sleep avg i(vibias_m) from=$&sleep_from to=$&sleep_end
meas tran q_sleep_from find charge at=$&sleep_from
meas tran q_sleep_mid find charge at=$&sleep_mid
meas tran q_sleep_end find charge at=$&sleep_end

* ACTIVE window, ten clock periods from 0.2 us after ready
let active_from = sleep_end + 3.6u
let active_to = sleep_end + 4.6u
let active_mid = sleep_end + 4.1u
meas tran t_ready when v(ready_a)=0.6 rise=1
meas tran ready_min min v(ready_a) from=$&active_from to=$&active_to
meas tran pd_active_max max v(pd_a) from=$&active_from to=$&active_to
meas tran q_active_from find charge at=$&active_from
meas tran q_active_mid find charge at=$&active_mid
meas tran q_active_to find charge at=$&active_to
meas tran ibias_active avg i(vibias_m) from=$&active_from to=$&active_to
meas tran out_active find v(out) at=$&active_to
meas tran vcm_active find v(x1.vcm) at=$&active_to
let vcm_offset = abs(v(x1.vcm) - v(x1.vcm_ret))
meas tran vcm_offset_max max vcm_offset from=$&active_from to=$&active_to

let idd_sleep = (q_sleep_end - q_sleep_from) / 1u
let idd_sleep_first = (q_sleep_mid - q_sleep_from) / 0.5u
let idd_sleep_last = (q_sleep_end - q_sleep_mid) / 0.5u
let idd_active = (q_active_to - q_active_from) / 1u
let idd_active_first = (q_active_mid - q_active_from) / 0.5u
let idd_active_last = (q_active_to - q_active_mid) / 0.5u

let ready_us = (t_ready - sleep_end) * 1e6
let ibias_active_ua = ibias_active * 1e6
let active_drift_ua = (idd_active_last - idd_active_first) * 1e6
let sleep_drift_na = (idd_sleep_last - idd_sleep_first) * 1e9
let active_ua = idd_active * 1e6
let sleep_na = idd_sleep * 1e9
let vcm_offset_mv = vcm_offset_max * 1e3
let ibias_sleep_na = ibias_sleep * 1e9
print pd_sleep_min nbias_sleep_max out_sleep_max ibias_sleep_na sleep_na sleep_drift_na
print ready_us ready_min pd_active_max ibias_active_ua out_active vcm_active
print active_ua active_drift_ua vcm_offset_mv

* State and settling checks. A window that is not in its state, or
* whose halves differ by more than 0.5 % of the active or 2 % of the
* sleep figure, prints no figure, so its row fails. Sleep means pd
* asserted, nbias and out parked at vss and ibias cut off below 10 nA.
* Active means ready, pd released and vcm within 2 mV of vcm_ret, where
* the current is within 1 uA of its final value (about 0.5 uA/mV at tt).
* The sleep halves are given more because the charge of the clock edges
* scatters by about 1 % from one period to the next.
let supply_half = v(vdd_core)[0] / 2
let parked = 0.05
let sleep_right = (pd_sleep_min gt supply_half) and (nbias_sleep_max lt parked) and (out_sleep_max lt parked) and (abs(ibias_sleep_na) lt 10)
let sleep_settled = abs(sleep_drift_na) le 0.02 * abs(sleep_na)
let active_right = (ready_min gt supply_half) and (pd_active_max lt supply_half) and (vcm_offset_mv le 2)
let active_settled = abs(active_drift_ua) le 0.005 * abs(active_ua)
print sleep_right sleep_settled active_right active_settled
if sleep_right and sleep_settled
  let idd_sleep_na = sleep_na
  print idd_sleep_na
end
if active_right and active_settled
  let idd_active_ua = active_ua
  print idd_active_ua
end
.endc
.end
