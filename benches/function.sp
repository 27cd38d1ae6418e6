* ---------------------------------------------------------------
* function.sp  wake under the sequencer, then 1 MHz transimpedance
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc
.include cosim/sequencer.inc

* 0.05 V at 1 MHz through 1 pF from 12 us, about 0.2 Vpp at out
vsrc src_m 0 dc {vdd/2} sin({vdd/2} 0.05 1meg 12u 0 0)

* clock, reset and sleep through 50 Ohm; sleep falls at 1 us
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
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
save out vmeas#branch ready_a
tran 1n 20u 0 5n
meas tran ready_at find v(ready_a) at=11u
meas tran out_pp pp v(out) from=16u to=20u
meas tran in_pp pp i(vmeas) from=16u to=20u
let tz_1mhz_kohm = out_pp / in_pp / 1k
let tz_1mhz_error_db = abs(20 * log10(out_pp / in_pp * 2 * pi * 1meg * 500f))
print tz_1mhz_kohm tz_1mhz_error_db
.endc
.end
