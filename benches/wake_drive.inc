* ---------------------------------------------------------------
* wake_drive.inc  channel woken from sleep by the sequencer
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc
.include cosim/sequencer.inc

vsrc src_m 0 {vdd/2}

* clock, reset and sleep through 50 Ohm; sleep falls at 20 us
* The clock runs for 110 periods, from 1 us before sleep falls to 1.8 us
* after the reset release. The channel has no clock pin, the sequencer
* holds SLEEP from reset before it and ACTIVE after it, so nothing is lost,
* and without the other 290 periods of edges the run takes a third of the
* time.
vclk clk_s 0 pulse(0 {vdd} 19.01u 1n 1n 49n 100n 110)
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
