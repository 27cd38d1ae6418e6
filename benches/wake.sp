* ---------------------------------------------------------------
* wake.sp  output settling after power-down is released
* ---------------------------------------------------------------
.include wake_drive.inc

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save out x1.vcm ib reset half pd boost ready_a
tran 1n 40u 0 20n
meas tran out_dc find v(out) at=2n
meas tran vcm_dc find v(x1.vcm) at=2n
meas tran out_asleep find v(out) at=19.9u
meas tran t_release when v(reset)=v(half) fall=1 td=20u
meas tran vcm_release find v(x1.vcm) at=t_release
meas tran out_end find v(out) at=40u
let release_us = t_release * 1e6 - 20
let vcm_release_error_mv = 1000 * abs(vcm_release - vcm_dc)
let settle_error_mv = 1000 * abs(out_end - out_dc)
print release_us vcm_release_error_mv settle_error_mv

* ib against its ACTIVE rest value, from sleep falling to the end. A meas
* window past the end of the run is cut short without an error, so the end
* point is found as well, which fails the figure on a short run.
meas tran ib_dc find v(ib) at=2n
meas tran ib_top max v(ib) from=20u to=40u
meas tran ib_bottom min v(ib) from=20u to=40u
meas tran ib_end find v(ib) at=40u
let ib_rise = ib_top - ib_dc
let ib_fall = ib_dc - ib_bottom
let ib_end_mv = 1000 * abs(ib_end - ib_dc)
let ib_swing_mv = 1000 * (ib_rise + ib_fall + abs(ib_rise - ib_fall)) / 2
let ib_excursion_mv = (ib_swing_mv + ib_end_mv + abs(ib_swing_mv - ib_end_mv)) / 2
print ib_dc ib_excursion_mv

* record for the datasheet curves
let vcm = v(x1.vcm)
let ready = v(ready_a)
set wr_singlescale
set wr_vecnames
wrdata wake.txt out pd boost reset ready vcm
.endc
.end
