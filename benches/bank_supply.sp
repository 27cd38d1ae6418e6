* ---------------------------------------------------------------
* bank_supply.sp  active and sleep supply current per channel
* ---------------------------------------------------------------
.include ../build/flow/bank_sequencer_gl.spice
.include bank_rig.inc

vsrc src_all 0 {vdd/2}
rsrc0 src_all src0 1m
rsrc1 src_all src1 1m
rsrc2 src_all src2 1m
rsrc3 src_all src3 1m
rsrc4 src_all src4 1m
rsrc5 src_all src5 1m
rsrc6 src_all src6 1m
rsrc7 src_all src7 1m

* One of two runs, as in the channel's supply bench. The sleep run holds
* sleep high from the start. The ACTIVE run holds sleep low, and with counts
* of 0 and a bias-settle count of one cycle the sequencer reaches ACTIVE
* within a few cycles of the reset release, while bench switches hold the
* bank's pins at their ACTIVE levels from the operating point on. At 0.5 us
* the sequencer takes the pins over. bank_sleep is judged at 1.32 V and
* bank_active at 1.2 V, so the deck makes the sleep run above 1.25 V and the
* ACTIVE run below. A run of eight extracted channels with the routed
* sequencer takes several minutes, and each point needs only one.
.param active={vdd < 1.25 ? 1 : 0}
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 {vdd * (1 - active)}
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
cready ready_a 0 10f

* input wiring
cclk clk_a 0 100f
crst rst_n_a 0 100f
cslp sleep_a 0 100f

vcode_high code_high 0 {vdd}

* routed sequencer of the flow on the bank's own supply: ib_code 7,
* bias_exp 0, counts of 0
xseq clk_a rst_n_a sleep_a
+ vss code_high code_high code_high
+ vss vss vss vss
+ vss vss vss vss vss vss
+ vss vss vss vss vss vss
+ ibc3_a ibc2_a ibc1_a ibc0_a
+ pd_a boost_a reset_a ready_a vdd vss bank_sequencer

* the pins held at SLEEP levels until 5 ns in the sleep run and at ACTIVE
* levels until 0.5 us in the ACTIVE run, then the sequencer's
.param hold_pd={1 - active} hold_reset={1 - active} hold_boost=0
.param hand_over={5n + active * 0.495u} code_hold=1u
.include bank_select.inc

* 0.1 fF and 1e15 Ohm from every node to ground, because the stacked nodes
* inside the standard cells float while both of their transistors are off
.options gmin=1e-15 method=gear cshunt=1e-16 rshunt=1e15 klu pivrel=0.1

.control
set num_threads=1
save vsupply#branch ready_a pd_a out0 out7 xbank.xch0.vcm xbank.xch0.vcm_ret vdd

* Window averages come from the running charge, read at exact times. The
* supply source's current flows into its positive node, so the bank's
* current is its negative.

let supply = @vsupply[dc]
if supply gt 1.25

* sleep run, six clock periods from 0.4 us
tran 1n 1u 0 5n
let charge = integ(-i(vsupply))
meas tran pd_sleep_min min v(pd_a) from=0.4u to=1u
meas tran out_sleep_max max v(out7) from=0.4u to=1u
meas tran q_sleep_from find charge at=0.4u
meas tran q_sleep_mid find charge at=0.7u
meas tran q_sleep_end find charge at=1u
let idd_sleep_first = (q_sleep_mid - q_sleep_from) / 0.3u
let idd_sleep_last = (q_sleep_end - q_sleep_mid) / 0.3u
let sleep_na = (q_sleep_end - q_sleep_from) / 0.6u * 1e9 / 8
let sleep_drift_na = (idd_sleep_last - idd_sleep_first) * 1e9 / 8
print pd_sleep_min out_sleep_max sleep_na sleep_drift_na

* Sleep means pd asserted and out parked at vss, with halves within 2 %.
* A window outside its state or not settled prints no figure.
let supply_half = v(vdd)[0] / 2
let sleep_right = (pd_sleep_min gt supply_half) and (out_sleep_max lt 0.05)
let sleep_settled = abs(sleep_drift_na) le 0.02 * abs(sleep_na)
print sleep_right sleep_settled
if sleep_right and sleep_settled
  let idd_sleep_na = sleep_na
  print idd_sleep_na
end

else

* ACTIVE run, six clock periods from 0.6 us
tran 1n 1.2u 0 5n
let charge = integ(-i(vsupply))
meas tran ready_min min v(ready_a) from=0.6u to=1.2u
meas tran pd_active_max max v(pd_a) from=0.6u to=1.2u
meas tran q_active_from find charge at=0.6u
meas tran q_active_mid find charge at=0.9u
meas tran q_active_to find charge at=1.2u
let vcm_offset = abs(v(xbank.xch0.vcm) - v(xbank.xch0.vcm_ret))
meas tran vcm_offset_max max vcm_offset from=0.6u to=1.2u
let idd_active_first = (q_active_mid - q_active_from) / 0.3u
let idd_active_last = (q_active_to - q_active_mid) / 0.3u
let active_ua = (q_active_to - q_active_from) / 0.6u * 1e6 / 8
let active_drift_ua = (idd_active_last - idd_active_first) * 1e6 / 8
let vcm_offset_mv = vcm_offset_max * 1e3
print ready_min pd_active_max active_ua active_drift_ua vcm_offset_mv

* ACTIVE means ready, pd released and vcm within 2 mV of vcm_ret, with
* halves within 0.5 %
let supply_half = v(vdd)[0] / 2
let active_right = (ready_min gt supply_half) and (pd_active_max lt supply_half) and (vcm_offset_mv le 2)
let active_settled = abs(active_drift_ua) le 0.005 * abs(active_ua)
print active_right active_settled
if active_right and active_settled
  let idd_active_ua = active_ua
  print idd_active_ua
end
end
.endc
.end
