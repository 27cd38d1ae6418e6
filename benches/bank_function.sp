* ---------------------------------------------------------------
* bank_function.sp  bank woken by its sequencer, then 1 MHz inputs
* ---------------------------------------------------------------
.include bank_rig.inc
.include cosim/bank_sequencer.inc

* Channel 3 is driven alone from 10 us, 0.1 V at 1 MHz through 1 pF for
* 0.4 Vpp at its output, and its neighbours are quiet until 14 us, when
* 0.05 V at 1 MHz enters every other channel.
vsrc_aggressor src3 0 dc {vdd/2} sin({vdd/2} 0.1 1meg 10u 0 0)
vsrc_others src_others 0 dc {vdd/2} sin({vdd/2} 0.05 1meg 14u 0 0)
rsrc0 src_others src0 1m
rsrc1 src_others src1 1m
rsrc2 src_others src2 1m
rsrc4 src_others src4 1m
rsrc5 src_others src5 1m
rsrc6 src_others src6 1m
rsrc7 src_others src7 1m

* sequencer pins: code 7 and a bias-settle count of 2^3 cycles, because the
* operating point already holds the generator at its final currents. The
* clock stops after 105 periods, once the sequencer holds ACTIVE.
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n 105)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
vcode0 code0_a 0 {vdd}
vcode1 code1_a 0 {vdd}
vcode2 code2_a 0 {vdd}
vcode3 code3_a 0 0
vexp0 exp0_a 0 {vdd}
vexp1 exp1_a 0 {vdd}
vexp2 exp2_a 0 0
vexp3 exp3_a 0 0
cready ready_a 0 10f

* the bank held in SLEEP at the operating point, then the sequencer's
.param hold_pd=1 hold_reset=1 hold_boost=0 hand_over=5n code_hold=1u
.include bank_select.inc

* KLU, because it takes a third of the time of the default solver on eight
* extracted channels, with a pivot threshold of 0.1 instead of 1e-3, at
* which gmin stepping failed on near-singular pivots (design note 24)
.options gmin=1e-15 method=gear klu pivrel=0.1

.control
set num_threads=1
save out0 out1 out2 out3 out4 out5 out6 out7 ready_a
+ vmeas0#branch vmeas1#branch vmeas2#branch vmeas3#branch
+ vmeas4#branch vmeas5#branch vmeas6#branch vmeas7#branch
tran 1n 17u 0 10n
meas tran ready_at find v(ready_a) at=10u
meas tran aggressor_pp pp v(out3) from=11u to=14u


* transimpedance of each channel over the last two periods; every measure
* has a name of its own, because a failed meas keeps an old value
let error = vector(8)
meas tran out_pp0 pp v(out0) from=15u to=17u
meas tran in_pp0 pp i(vmeas0) from=15u to=17u
let error[0] = abs(20 * log10(out_pp0 / in_pp0 * 2 * pi * 1meg * 500f))
meas tran out_pp1 pp v(out1) from=15u to=17u
meas tran in_pp1 pp i(vmeas1) from=15u to=17u
let error[1] = abs(20 * log10(out_pp1 / in_pp1 * 2 * pi * 1meg * 500f))
meas tran out_pp2 pp v(out2) from=15u to=17u
meas tran in_pp2 pp i(vmeas2) from=15u to=17u
let error[2] = abs(20 * log10(out_pp2 / in_pp2 * 2 * pi * 1meg * 500f))
meas tran out_pp3 pp v(out3) from=15u to=17u
meas tran in_pp3 pp i(vmeas3) from=15u to=17u
let error[3] = abs(20 * log10(out_pp3 / in_pp3 * 2 * pi * 1meg * 500f))
meas tran out_pp4 pp v(out4) from=15u to=17u
meas tran in_pp4 pp i(vmeas4) from=15u to=17u
let error[4] = abs(20 * log10(out_pp4 / in_pp4 * 2 * pi * 1meg * 500f))
meas tran out_pp5 pp v(out5) from=15u to=17u
meas tran in_pp5 pp i(vmeas5) from=15u to=17u
let error[5] = abs(20 * log10(out_pp5 / in_pp5 * 2 * pi * 1meg * 500f))
meas tran out_pp6 pp v(out6) from=15u to=17u
meas tran in_pp6 pp i(vmeas6) from=15u to=17u
let error[6] = abs(20 * log10(out_pp6 / in_pp6 * 2 * pi * 1meg * 500f))
meas tran out_pp7 pp v(out7) from=15u to=17u
meas tran in_pp7 pp i(vmeas7) from=15u to=17u
let error[7] = abs(20 * log10(out_pp7 / in_pp7 * 2 * pi * 1meg * 500f))
let tz_1mhz_error_db = vecmax(error)
print error
print ready_at aggressor_pp tz_1mhz_error_db
* 1 MHz at each quiet output over three periods from 11 us, against the
* aggressor's own. The outputs still settle from the wake there, and a
* drift over the window leaks into the 1 MHz sums, so each output loses
* its straight-line fit over the window first. The sums run over an even
* grid.
linearize out0 out1 out2 out3 out4 out5 out6 out7
let window = (time ge 11u) and (time lt 14u)
let weight = mean(window)
let phase = 2 * pi * 1meg * time
let t_mean = mean(window * time) / weight
let t_dev = time - t_mean
let t_var = mean(window * t_dev * t_dev) / weight
let tone = vector(8)
let tone_db = vector(8)
let x_mean = mean(window * v(out0)) / weight
let slope = mean(window * t_dev * (v(out0) - x_mean)) / weight / t_var
let rest = v(out0) - x_mean - slope * t_dev
let tone[0] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out1)) / weight
let slope = mean(window * t_dev * (v(out1) - x_mean)) / weight / t_var
let rest = v(out1) - x_mean - slope * t_dev
let tone[1] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out2)) / weight
let slope = mean(window * t_dev * (v(out2) - x_mean)) / weight / t_var
let rest = v(out2) - x_mean - slope * t_dev
let tone[2] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out3)) / weight
let slope = mean(window * t_dev * (v(out3) - x_mean)) / weight / t_var
let rest = v(out3) - x_mean - slope * t_dev
let tone[3] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out4)) / weight
let slope = mean(window * t_dev * (v(out4) - x_mean)) / weight / t_var
let rest = v(out4) - x_mean - slope * t_dev
let tone[4] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out5)) / weight
let slope = mean(window * t_dev * (v(out5) - x_mean)) / weight / t_var
let rest = v(out5) - x_mean - slope * t_dev
let tone[5] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out6)) / weight
let slope = mean(window * t_dev * (v(out6) - x_mean)) / weight / t_var
let rest = v(out6) - x_mean - slope * t_dev
let tone[6] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let x_mean = mean(window * v(out7)) / weight
let slope = mean(window * t_dev * (v(out7) - x_mean)) / weight / t_var
let rest = v(out7) - x_mean - slope * t_dev
let tone[7] = 2 * sqrt(mean(window * rest * cos(phase))^2 + mean(window * rest * sin(phase))^2) / weight
let tone_db = 20 * log10(tone / tone[3])
let xtalk_db = vecmax((vector(8) ne 3) * tone_db - (vector(8) eq 3) * 1000)
print tone_db
print xtalk_db
.endc
.end
