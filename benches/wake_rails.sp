* ---------------------------------------------------------------
* wake_rails.sp  wake-up from vcm held at a rail in sleep
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc
.include cosim/sequencer.inc

vsrc src_m 0 {vdd/2}

* clock, reset and sleep through 50 Ohm; sleep falls at 20 us
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
cready ready_a 0 10f

* Bench-side selector. d_cosim runs once in a process, so the ACTIVE
* reference is the operating point of this transient: the pins are held at
* their ACTIVE levels until 5 ns, then the sequencer takes them over.
vsel select 0 pwl(0 0 5n 0 6n 1)
bdeselect deselect 0 v={1 - v(select)}
.model selector sw vt=0.5 vh=0.1 ron=50 roff=1e12
vhold hold 0 0
spd_seq pd_a pd select 0 selector
srs_seq reset_a reset select 0 selector
sbs_seq boost_a boost select 0 selector
spd_hold hold pd deselect 0 selector
srs_hold hold reset deselect 0 selector
sbs_hold hold boost deselect 0 selector

* half supply, the logic threshold for the measures
bhalf half 0 v={vdd/2}

x1 vdd vss in out ib ibias pd reset boost channel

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
tran 1n 40u 0 5n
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
