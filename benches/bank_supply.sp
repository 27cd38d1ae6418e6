* ---------------------------------------------------------------
* bank_supply.sp  active and sleep supply current per channel
* ---------------------------------------------------------------
.include ../build/flow/bank_sequencer_gl.spice
.include ../spice/bias_gen.spice
.include ../spice/channel.spice
.include bank_wire.inc

* Channel 0 is simulated with its wires, and the generator's seven other
* slices feed bench loads at the pins' own voltages. At tt the eight
* channels are identical, so the bank's current is the supply's current
* plus seven times channel 0's own meter. A run of eight extracted channels
* with the routed sequencer took about 9 minutes for each microsecond.

* supplies, each through 0.5 Ohm and 1 nH of the shared rails, each
* inductor with 10 Ohm across it, which leaves it alone below 1 GHz
vsupply vdd_s 0 {vdd}
rvdd vdd_s vdd_l 0.5
lvdd vdd_l vdd 1n
rdamp_vdd vdd_l vdd 10
rvss vss vss_l 0.5
lvss vss_l 0 1n
rdamp_vss vss_l 0 10

* generator
xgen vdd vss pd ibc0 ibc1 ibc2 ibc3 ibg0 ibg1 ibg2 ibg3 ibg4 ibg5 ibg6 ibg7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 bias_gen

* channel 0, its wires, probe and load, its own vdd through a meter
xwb0 ibg0 ib0 vss bank_wire length={wire0}
xwp0 ipg0 ibias0 vss bank_wire length={wire0}
vch0 vdd vdd_ch0 0
xch0 vdd_ch0 vss in0 out0 ib0 ibias0 pd reset boost channel
vsrc src0 0 {vdd/2}
vmeas0 src0 in_c0 0
cprobe0 in_c0 in0 1p
cload0 out0 0 1p

* the seven other slices into the voltages of the pins of channel 0
bload_ib ib_load 0 v = v(ib0)
bload_ibias ibias_load 0 v = v(ibias0)
xwb1 ibg1 ib_load vss bank_wire length={wire1}
xwp1 ipg1 ibias_load vss bank_wire length={wire1}
xwb2 ibg2 ib_load vss bank_wire length={wire2}
xwp2 ipg2 ibias_load vss bank_wire length={wire2}
xwb3 ibg3 ib_load vss bank_wire length={wire3}
xwp3 ipg3 ibias_load vss bank_wire length={wire3}
xwb4 ibg4 ib_load vss bank_wire length={wire4}
xwp4 ipg4 ibias_load vss bank_wire length={wire4}
xwb5 ibg5 ib_load vss bank_wire length={wire5}
xwp5 ipg5 ibias_load vss bank_wire length={wire5}
xwb6 ibg6 ib_load vss bank_wire length={wire6}
xwp6 ipg6 ibias_load vss bank_wire length={wire6}
xwb7 ibg7 ib_load vss bank_wire length={wire7}
xwp7 ipg7 ibias_load vss bank_wire length={wire7}

* One of two runs, as in the channel's supply bench. The sleep run holds
* sleep high from the start. The ACTIVE run holds sleep low, and with
* counts of 0 and a bias-settle count of one cycle the sequencer reaches
* ACTIVE within a few cycles of the reset release, while bench switches hold
* the pins at their ACTIVE levels from the operating point on. The code
* register loads three edges after the reset release, the count ends one
* edge later and pd falls three edges after that, at 0.71 us, so the
* sequencer takes the pins over at 0.75 us. bank_sleep is judged at 1.32 V and
* bank_active at 1.2 V, and each run takes 6 to 10 minutes, so the deck
* makes the sleep run above 1.25 V and the ACTIVE run below.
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
* levels until 0.75 us in the ACTIVE run, then the sequencer's
.param hold_pd={1 - active} hold_reset={1 - active} hold_boost=0
.param hand_over={5n + active * 0.745u} code_hold=1u
.include bank_select.inc

* 0.1 fF and 1e15 Ohm from every node to ground, because the stacked nodes
* inside the standard cells float while both of their transistors are off.
* The default solver, because with KLU the transient stopped at the first
* cell edges after the reset release with the timestep too small.
.options gmin=1e-15 method=gear reltol=1e-4 cshunt=1e-16 rshunt=1e15

.control
set num_threads=1
save vsupply#branch vch0#branch ready_a pd_a out0 xch0.vcm xch0.vcm_ret vdd

* Window averages come from the running charge, read at exact times. The
* supply source's current flows into its positive node, so the bank's
* current is its negative, and channel 0's meter reads its own current.

let supply = @vsupply[dc]
if supply gt 1.25

* sleep run, six clock periods from 0.6 us, after the code register has
* loaded and the count of one cycle has ended
tran 1n 1.2u 0 5n
let charge = integ(-i(vsupply) + 7 * i(vch0))
meas tran pd_sleep_min min v(pd_a) from=0.6u to=1.2u
meas tran out_sleep_max max v(out0) from=0.6u to=1.2u
meas tran q_sleep_from find charge at=0.6u
meas tran q_sleep_mid find charge at=0.9u
meas tran q_sleep_end find charge at=1.2u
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

* ACTIVE run, six clock periods from 0.8 us
tran 1n 1.4u 0 5n
let charge = integ(-i(vsupply) + 7 * i(vch0))
meas tran ready_min min v(ready_a) from=0.8u to=1.4u
meas tran pd_active_max max v(pd_a) from=0.8u to=1.4u
meas tran q_active_from find charge at=0.8u
meas tran q_active_mid find charge at=1.1u
meas tran q_active_to find charge at=1.4u
let vcm_offset = abs(v(xch0.vcm) - v(xch0.vcm_ret))
meas tran vcm_offset_max max vcm_offset from=0.8u to=1.4u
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
