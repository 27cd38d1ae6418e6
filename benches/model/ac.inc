* ---------------------------------------------------------------
* ac.inc  small-signal runs of the channel for the model
* ---------------------------------------------------------------

vsrc src_m 0 dc {vdd/2} ac 1

* control pins through 1 kOhm, reset chosen by reset_level
.param reset_level=0
vpd pd_s 0 0
vrs rs_s 0 {reset_level*vdd}
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

* At ss_hot plain Newton fails the first solve even after 2000 iterations
* and dynamic gmin stepping then converges, so the first attempt is kept
* short. The sweep points keep 2000 as in req.sp.
.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=200 itl2=2000
.nodeset v(out)={vdd/2} v(in)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save i(vmeas) v(in) v(out) v(x1.xfb_vp) v(x1.vcm)

* Every ac analysis solves its operating point from scratch, so the deck
* runs no separate op.

* probe current into in, ten points a decade so 100 kHz and 1 MHz are on it
ac dec 10 10k 100meg
let i_re = real(i(vmeas))
let i_im = imag(i(vmeas))
let in_re = real(v(in))
let in_im = imag(v(in))
let out_re = real(v(out))
let out_im = imag(v(out))
let p_re = real(v(x1.xfb_vp))
let p_im = imag(v(x1.xfb_vp))
let cm_re = real(v(x1.vcm))
let cm_im = imag(v(x1.vcm))
wrdata ac_probe.txt i_re i_im in_re in_im out_re out_im p_re p_im cm_re cm_im

* supply to vcm, active
alter vsrc ac = 0
alter vdd ac = 1
ac dec 20 100 100meg
let cm_re = real(v(x1.vcm))
let cm_im = imag(v(x1.vcm))
wrdata ac_supply.txt cm_re cm_im

* supply to vcm with the reset and the bypass closed
alterparam reset_level=1
reset
alter vsrc ac = 0
alter vdd ac = 1
ac dec 20 100 100meg
let cm_re = real(v(x1.vcm))
let cm_im = imag(v(x1.vcm))
wrdata ac_supply_reset.txt cm_re cm_im
.endc
