* ---------------------------------------------------------------
* wake_rails.sp  wake-up from vcm held at a rail in sleep
* ---------------------------------------------------------------
.include wake_drive.inc

* A long sleep can leave the floating vcm filter at either rail. A bench
* switch holds x1.vcm at rail_level x vdd from 0.1 us until sleep falls.
.param rail_level=0
vrail rail 0 {rail_level*vdd}
vforce force 0 pwl(0 0 100n 0 101n 1 19.99u 1 20u 0)
srail rail x1.vcm force 0 selector

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save out x1.vcm reset half
tran 1n 40u 0 20n
meas tran out_dc find v(out) at=2n
meas tran vcm_dc find v(x1.vcm) at=2n
meas tran out_asleep find v(out) at=19.9u
meas tran vcm_asleep find v(x1.vcm) at=19.9u
meas tran t_release when v(reset)=v(half) fall=1 td=20u
meas tran vcm_release find v(x1.vcm) at=t_release
meas tran out_end find v(out) at=40u
let release_us = t_release * 1e6 - 20
let vcm_release_error_mv = 1000 * abs(vcm_release - vcm_dc)
let settle_error_mv = 1000 * abs(out_end - out_dc)
print release_us vcm_release_error_mv settle_error_mv
.endc
.end
