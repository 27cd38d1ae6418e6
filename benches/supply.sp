* ---------------------------------------------------------------
* supply.sp  active and sleep supply current
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc
.include cosim/sequencer.inc

vsrc src_m 0 {vdd/2}

* clock runs throughout; sleep falls at 1 us and rises at 15 us
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 15u 0 15.001u {vdd})
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
cready ready_a 0 10f

* sequencer into the control pins
rpd_seq pd_a pd 50
rrs_seq reset_a reset 50
rbs_seq boost_a boost 50

x1 vdd vss in out ib ibias pd reset boost channel

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save vdd#branch ready_a
tran 1n 30u 0 5n
meas tran ready_active find v(ready_a) at=12u
meas tran idd_active avg i(vdd) from=11u to=14u
meas tran idd_sleep avg i(vdd) from=25u to=30u
let idd_active_ua = -idd_active * 1e6
let idd_sleep_na = -idd_sleep * 1e9
print idd_active_ua idd_sleep_na
.endc
.end
