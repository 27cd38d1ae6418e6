* ---------------------------------------------------------------
* supply.sp  active and sleep supply current
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include ../build/flow/wake_sequencer_gl.spice
.include rig.inc

vsrc src_m 0 {vdd/2}

* clock runs throughout; sleep falls at 1 us and rises at 12 us
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 12u 0 12.001u {vdd})
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
cready ready_a 0 10f

* input wiring
cclk clk_a 0 100f
crst rst_n_a 0 100f
cslp sleep_a 0 100f

* routed sequencer of the flow on the channel's own supply, counts 32 and 48
xseq clk_a rst_n_a sleep_a
+ vdd vss vss vss vss vss
+ vdd vdd vss vss vss vss
+ pd_a boost_a reset_a ready_a vdd vss wake_sequencer

* sequencer into the control pins
rpd_seq pd_a pd 50
rrs_seq reset_a reset 50
rbs_seq boost_a boost 50

x1 vdd vss in out ib ibias pd reset boost channel

* 0.1 fF from every node to ground. The stacked nodes inside the standard
* cells float while both of their transistors are off, and without it the
* transient stopped at clock edges with the timestep too small. It draws
* no DC current.
.options gmin=1e-15 method=gear reltol=1e-4 cshunt=1e-16

.control
set num_threads=1
save vdd#branch ready_a
tran 1n 22u 0 5n
meas tran ready_active find v(ready_a) at=11u
meas tran idd_active avg i(vdd) from=10u to=12u
meas tran idd_sleep avg i(vdd) from=19u to=22u
let idd_active_ua = -idd_active * 1e6
let idd_sleep_na = -idd_sleep * 1e9
print ready_active idd_active_ua idd_sleep_na
.endc
.end
