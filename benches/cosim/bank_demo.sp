bank_sequencer d_cosim demo
* -----------------------------------------------------------------------------
* bank_demo.sp    bias-settle count of the bank sequencer RTL in ngspice
* -----------------------------------------------------------------------------

.param vdd=1.2

* Stimulus through 50 Ohm: rst_n rises at 100 ns with ib_code 0, sleep falls
* inside the count, and ib_code goes to 1 in ACTIVE at 10 us
vclk   clk_s   0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst   rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vsleep sleep_s 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vcode0 code0_s 0 pwl(0 0 10u 0 10.001u {vdd})
rclk   clk_s   clk_a   50
rrst   rst_n_s rst_n_a 50
rsleep sleep_s sleep_a 50
rcode0 code0_s code0_a 50

* ib_code[3:1] low, bias_exp 3
rcode1 code1_a 0 50
rcode2 code2_a 0 50
rcode3 code3_a 0 50
vexp0  exp0_a  0 {vdd}
vexp1  exp1_a  0 {vdd}
vexp2  exp2_a  0 0
vexp3  exp3_a  0 0

.include bank_sequencer.inc

* Loads
cpd    pd_a    0 10f
cboost boost_a 0 10f
creset reset_a 0 10f
cready ready_a 0 10f
cibc0  ibc0_a  0 10f
cibc1  ibc1_a  0 10f
cibc2  ibc2_a  0 10f
cibc3  ibc3_a  0 10f

.control
set num_threads=1
tran 0.1n 12u

* Events
meas tran t_clock     when v(clk_a)=0.6   rise=1
meas tran t_release   when v(rst_n_a)=0.6 rise=1
meas tran t_sleep     when v(sleep_a)=0.6 fall=1
meas tran t_pd_fall   when v(pd_a)=0.6    fall=1
meas tran t_ready     when v(ready_a)=0.6 rise=1
meas tran t_change    when v(code0_a)=0.6 rise=1
meas tran t_pd_rise   when v(pd_a)=0.6    rise=last
meas tran t_ibc0      when v(ibc0_a)=0.6  rise=1
meas tran t_pd_wake   when v(pd_a)=0.6    fall=last

* Levels before the code change, no undefined output
meas tran pd_low      min v(pd_a)    from=10n to=t_sleep
meas tran ibc_high    max v(ibc0_a)  from=10n to=t_change
meas tran ibc_rest    max v(ibc1_a)  from=10n to=12u
meas tran ibc_ready   min v(ibc0_a)  from={t_ibc0 + 5n} to=12u

* Rising clock edges after an event; the events fall between edges
let period         = 100n
let release_edges  = floor((t_pd_fall - t_clock) / period) - floor((t_release - t_clock) / period)
let change_sleep   = floor((t_pd_rise - t_clock) / period) - floor((t_change - t_clock) / period)
let change_code    = floor((t_ibc0 - t_clock) / period) - floor((t_change - t_clock) / period)
let change_wake    = floor((t_pd_wake - t_clock) / period) - floor((t_change - t_clock) / period)
let pd_after_rst_n = t_pd_fall - t_release
let pd_after_sleep = t_pd_fall - t_sleep
print t_release t_sleep t_pd_fall pd_after_rst_n pd_after_sleep release_edges
print t_change t_pd_rise t_ibc0 t_pd_wake change_sleep change_code change_wake

* Expected: start_meta and start_sync (2), the count of 2^3 and BOOST three
* edges after it (3); after the code change, SLEEP at edge 2, the code at
* edge 3 and BOOST 2^3 + 3 edges after that
let failures = 0
if release_edges <> 2 + 8 + 3
  let failures = failures + 1
end
if change_sleep <> 2 or change_code <> 3 or change_wake <> 3 + 8 + 3
  let failures = failures + 1
end
if pd_low < 1.1 or ibc_high > 0.1 or ibc_rest > 0.1 or ibc_ready < 1.1
  let failures = failures + 1
end
if t_ready > t_change or t_ready < t_pd_fall
  let failures = failures + 1
end
if failures = 0
  echo "bank_demo: PASS"
else
  echo "bank_demo: FAIL"
end
.endc

.end
