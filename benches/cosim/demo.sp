wake_sequencer d_cosim demo
* -----------------------------------------------------------------------------
* demo.sp    wake and sleep of the sequencer RTL in ngspice
* -----------------------------------------------------------------------------

.param vdd=1.2

* Stimulus through 50 Ohm
vclk   clk_s   0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst   rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vsleep sleep_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd})
rclk   clk_s   clk_a   50
rrst   rst_n_s rst_n_a 50
rsleep sleep_s sleep_a 50

.include sequencer.inc

* Loads
cpd    pd_a    0 10f
cboost boost_a 0 10f
creset reset_a 0 10f
cready ready_a 0 10f

.control
set num_threads=1
tran 0.1n 14u

* Wake
meas tran t_sleep_fall when v(sleep_a)=0.6 fall=1
meas tran t_pd_fall    when v(pd_a)=0.6    fall=1
meas tran t_boost_rise when v(boost_a)=0.6 rise=1
meas tran t_boost_fall when v(boost_a)=0.6 fall=1
meas tran t_reset_fall when v(reset_a)=0.6 fall=1
meas tran t_ready_rise when v(ready_a)=0.6 rise=1

* Sleep, after the start-up edges of the bridges
meas tran t_sleep_rise when v(sleep_a)=0.6 rise=last
meas tran t_pd_rise    when v(pd_a)=0.6    rise=last
meas tran t_reset_rise when v(reset_a)=0.6 rise=last
meas tran t_ready_fall when v(ready_a)=0.6 fall=last

* SLEEP levels held from reset to wake, no undefined output
meas tran pd_low     min v(pd_a)    from=10n to=2u
meas tran reset_low  min v(reset_a) from=10n to=2u
meas tran boost_high max v(boost_a) from=10n to=2u
meas tran ready_high max v(ready_a) from=10n to=2u

* Lengths in 100 ns clock cycles
let wake_cycles   = (t_pd_fall - t_sleep_fall) / 100n
let boost_cycles  = (t_boost_fall - t_boost_rise) / 100n
let settle_cycles = (t_reset_fall - t_boost_fall) / 100n
let sleep_delay   = t_pd_rise - t_sleep_rise
print wake_cycles boost_cycles settle_cycles sleep_delay

let failures = 0
if pd_low < 1.1 or reset_low < 1.1 or boost_high > 0.1 or ready_high > 0.1
  let failures = failures + 1
end
if abs(boost_cycles - 32) > 0.01
  let failures = failures + 1
end
if abs(settle_cycles - 48) > 0.01
  let failures = failures + 1
end
if wake_cycles < 2 or wake_cycles > 3
  let failures = failures + 1
end
if abs(t_ready_rise - t_reset_fall) > 0.1n
  let failures = failures + 1
end
if abs(t_pd_fall - t_boost_rise) > 0.1n
  let failures = failures + 1
end
if sleep_delay > 5n or abs(t_reset_rise - t_pd_rise) > 0.1n or abs(t_ready_fall - t_pd_rise) > 0.1n
  let failures = failures + 1
end
if failures = 0
  echo "demo: PASS"
else
  echo "demo: FAIL"
end
.endc

.end
