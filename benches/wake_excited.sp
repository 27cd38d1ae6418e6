* ---------------------------------------------------------------
* wake_excited.sp  wake-up with the probe excited
* ---------------------------------------------------------------
.include wake_drive.inc

* Probe voltage 0.1 V at 1 MHz behind the 1 pF of rig.inc, 0.4 Vpp at
* out, entered as its Norton current 1p * d/dt(0.1 sin) into in, because
* the rig's probe source is DC. The probe voltage starts at excite_from
* with the phase given. The default start runs it through sleep and wake,
* and a start after ready shows a probe excited once the channel is up.
.param phase=0
.param excite_from=10n
.csparam phase_deg={phase}
.csparam excite_start={excite_from}
.param omega=6.283185307e6
vexcite excite 0 pwl(0 0 {excite_from} 0 {excite_from + 1n} 1)
bprobe 0 in i = {1p * 0.1 * omega} * v(excite) * cos({omega} * (time - {excite_from}) + {phase * 0.01745329252})

.options gmin=1e-15 method=gear reltol=1e-4

* The error is the mean of out over the last two periods, up to 20 us
* after sleep falls, against the quiet ACTIVE operating point.
.control
set num_threads=1
save out reset half
tran 1n 40u 0 2n
meas tran out_dc find v(out) at=2n
meas tran t_release when v(reset)=v(half) fall=1 td=20u
meas tran out_mean avg v(out) from=38u to=40u
meas tran out_pp pp v(out) from=38u to=40u
let release_us = t_release * 1e6 - 20
let cycles = (t_release - excite_start) * 1meg + phase_deg / 360
let release_phase_deg = 360 * (cycles - floor(cycles))
let excited_error_mv = 1000 * (out_mean - out_dc)
print out_dc out_pp release_us release_phase_deg excited_error_mv
.endc
.end
