* ---------------------------------------------------------------
* wake_dc.sp  wake-up with a steady input current
* ---------------------------------------------------------------
.include wake_drive.inc

* steady current into in (negative draws it out), present from the
* operating point on
.param input_current=0
iinput 0 in dc {input_current}

.options gmin=1e-15 method=gear reltol=1e-4

* The reference is the ACTIVE operating point with the same current, so
* the figure is the wake row's settle_error_mv with the input present.
.control
set num_threads=1
save out reset half
tran 1n 40u 0 5n
meas tran out_dc find v(out) at=2n
meas tran t_release when v(reset)=v(half) fall=1 td=20u
meas tran out_end find v(out) at=40u
let release_us = t_release * 1e6 - 20
let signed_error_mv = 1000 * (out_end - out_dc)
let settle_error_mv = abs(signed_error_mv)
print out_dc release_us signed_error_mv settle_error_mv
.endc
.end
