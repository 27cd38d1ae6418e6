* ---------------------------------------------------------------
* overload.sp  recovery after the output is driven into a rail
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

vsrc src_m 0 {vdd/2}

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

* 2 uA into in from 5 us to 10 us, three times the peak probe current of
* a 0.4 Vpp output, drives out into the low rail within 0.2 us. The second
* run reverses vdirection, and out goes to the high rail.
.param overload=2u
vdirection direction 0 1
vstep step 0 pwl(0 0 5u 0 5.001u 1 10u 1 10.001u 0)
bover 0 in i = {overload} * v(direction) * v(step)

.options gmin=1e-15 method=gear reltol=1e-4

* Recovery is the last time after the release at 10 us that out is 5 mV
* (or 50 mV) or more from its value before the step. The pseudo-resistor
* returns the charge that the overload left on Cf over hundreds of
* microseconds, so the run is 2 ms long. A run whose out did not reach
* within 0.1 V of the rail, or that ends outside the band, prints no
* figure.
.control
set num_threads=1
save out in vdd

tran 2n 2m 0 100n
let supply_v = v(vdd)[0]
meas tran out_before_low find v(out) at=4.9u
meas tran out_held_low find v(out) at=9.9u
meas tran in_peak_low max v(in) from=5u to=10.5u
let error_mv = 1000 * abs(v(out) - out_before_low)
meas tran error_end_low_mv find error_mv at=2m
meas tran back_low when error_mv=5 cross=last
meas tran back_50mv_low when error_mv=50 cross=last
let recovery_50mv_low_us = (back_50mv_low - 10u) * 1e6
print recovery_50mv_low_us
if (error_end_low_mv lt 5) and (out_held_low lt 0.1)
  let recovery_low_us = (back_low - 10u) * 1e6
  print recovery_low_us
end

alter vdirection dc = -1
tran 2n 2m 0 100n
let supply_v = v(vdd)[0]
meas tran out_before_high find v(out) at=4.9u
meas tran out_held_high find v(out) at=9.9u
meas tran in_peak_high min v(in) from=5u to=10.5u
let error_mv = 1000 * abs(v(out) - out_before_high)
meas tran error_end_high_mv find error_mv at=2m
meas tran back_high when error_mv=5 cross=last
meas tran back_50mv_high when error_mv=50 cross=last
let recovery_50mv_high_us = (back_50mv_high - 10u) * 1e6
print recovery_50mv_high_us
if (error_end_high_mv lt 5) and (out_held_high gt supply_v - 0.1)
  let recovery_high_us = (back_high - 10u) * 1e6
  print recovery_high_us
end
.endc
.end
