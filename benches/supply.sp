* ---------------------------------------------------------------
* supply.sp  active and sleep supply current
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include ../build/flow/wake_sequencer_gl.spice
.include rig.inc

vsrc src_m 0 {vdd/2}

* Two runs. The first holds sleep high from the start. The second holds
* sleep low, and with counts of 0 the sequencer reaches ACTIVE within a
* few cycles of the reset release (0.31 us at tt), while bench switches
* hold the channel's pins at their ACTIVE levels from the operating point
* on. At 0.5 us the sequencer takes the pins over, so the ACTIVE window
* starts from a settled channel instead of a wake of 3.4 us.
.param active=0
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 {vdd * (1 - active)}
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

* routed sequencer of the flow, counts of 0
xseq clk_a rst_n_a sleep_a
+ vss vss vss vss vss vss
+ vss vss vss vss vss vss
+ pd_a boost_a reset_a ready_a vdd_core vss wake_sequencer

* bench-side selector, the sequencer's from the start in the sleep run
vsel select 0 pwl(0 {1 - active} 0.5u {1 - active} 0.501u 1)
bdeselect deselect 0 v={1 - v(select)}
.model selector sw vt=0.5 vh=0.1 ron=50 roff=1e12
vhold hold 0 0
spd_seq pd_a pd select 0 selector
srs_seq reset_a reset select 0 selector
sbs_seq boost_a boost select 0 selector
spd_hold hold pd deselect 0 selector
srs_hold hold reset deselect 0 selector
sbs_hold hold boost deselect 0 selector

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

* Window averages come from the running charge, read at exact times,
* because meas avg ends its window on the next time point.

* sleep run, six clock periods from 0.4 us
tran 1n 1u 0 5n
let charge = integ(i(vidd))
meas tran pd_sleep_min min v(pd_a) from=0.4u to=1u
meas tran nbias_sleep_max max v(x1.nbias) from=0.4u to=1u
meas tran out_sleep_max max v(out) from=0.4u to=1u
meas tran ibias_sleep avg i(vibias_m) from=0.4u to=1u
meas tran q_sleep_from find charge at=0.4u
meas tran q_sleep_mid find charge at=0.7u
meas tran q_sleep_end find charge at=1u
let idd_sleep_first = (q_sleep_mid - q_sleep_from) / 0.3u
let idd_sleep_last = (q_sleep_end - q_sleep_mid) / 0.3u
let sleep_na = (q_sleep_end - q_sleep_from) / 0.6u * 1e9
let sleep_drift_na = (idd_sleep_last - idd_sleep_first) * 1e9
let ibias_sleep_na = ibias_sleep * 1e9
print pd_sleep_min nbias_sleep_max out_sleep_max ibias_sleep_na sleep_na sleep_drift_na

* Sleep means pd asserted, nbias and out parked at vss and ibias cut off
* below 10 nA. The halves may differ by 2 %, because the charge of the
* clock edges scatters by about 1 % from one period to the next. A window
* outside its state or not settled prints no figure, so its row fails.
let supply_half = v(vdd_core)[0] / 2
let parked = 0.05
let sleep_right = (pd_sleep_min gt supply_half) and (nbias_sleep_max lt parked) and (out_sleep_max lt parked) and (abs(ibias_sleep_na) lt 10)
let sleep_settled = abs(sleep_drift_na) le 0.02 * abs(sleep_na)
print sleep_right sleep_settled
if sleep_right and sleep_settled
  let idd_sleep_na = sleep_na
  print idd_sleep_na
end

* ACTIVE run, six clock periods from 0.6 us
alterparam active=1
reset
tran 1n 1.2u 0 5n
let charge = integ(i(vidd))
meas tran t_ready when v(ready_a)=0.6 rise=1
meas tran ready_min min v(ready_a) from=0.6u to=1.2u
meas tran pd_active_max max v(pd_a) from=0.6u to=1.2u
meas tran q_active_from find charge at=0.6u
meas tran q_active_mid find charge at=0.9u
meas tran q_active_to find charge at=1.2u
meas tran ibias_active avg i(vibias_m) from=0.6u to=1.2u
meas tran out_active find v(out) at=1.2u
meas tran vcm_active find v(x1.vcm) at=1.2u
let vcm_offset = abs(v(x1.vcm) - v(x1.vcm_ret))
meas tran vcm_offset_max max vcm_offset from=0.6u to=1.2u
let idd_active_first = (q_active_mid - q_active_from) / 0.3u
let idd_active_last = (q_active_to - q_active_mid) / 0.3u
let active_ua = (q_active_to - q_active_from) / 0.6u * 1e6
let active_drift_ua = (idd_active_last - idd_active_first) * 1e6
let ready_us = t_ready * 1e6
let ibias_active_ua = ibias_active * 1e6
let vcm_offset_mv = vcm_offset_max * 1e3
print ready_us ready_min pd_active_max ibias_active_ua out_active vcm_active
print active_ua active_drift_ua vcm_offset_mv

* ACTIVE means ready, pd released and vcm within 2 mV of vcm_ret, where
* the current is within 1 uA of its final value (about 0.5 uA/mV at tt),
* with halves within 0.5 %.
let supply_half = v(vdd_core)[0] / 2
let active_right = (ready_min gt supply_half) and (pd_active_max lt supply_half) and (vcm_offset_mv le 2)
let active_settled = abs(active_drift_ua) le 0.005 * abs(active_ua)
print active_right active_settled
if active_right and active_settled
  let idd_active_ua = active_ua
  print idd_active_ua
end
.endc
.end
