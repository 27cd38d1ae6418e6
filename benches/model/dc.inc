* ---------------------------------------------------------------
* dc.inc  active DC sweep of the input current for the model
* ---------------------------------------------------------------

vsrc src_m 0 {vdd/2}

* The input current is walked along a path set by vsweep, so that every
* point starts from the one before it (design note 12).
*   vsweep   0 to  80: 0, +20 pA, -20 pA, 0 in steps of 1 pA
*   vsweep  80 to 290: 0 out to +20p sinh(10.5), 363 nA
*   vsweep 300 to 480: 0 out to -20p sinh(9), -81 nA
* The wide legs step the argument of sinh by 0.05, so the current steps
* are 1 pA near zero and 5 % at the ends. The negative leg is a second DC
* analysis from the operating point, because at ff_hot the walk back
* through zero from 363 nA lost convergence near -10 pA and fell to source
* stepping or a transient operating point. It is shorter because out
* reaches vdd first and in then falls fast.
vsweep sweep 0 0
bfine 0 inj i = pwl(v(sweep), 0,0, 20,20p, 60,-20p, 80,0, 480,0)
bwide 0 inj i = 20p * sinh(pwl(v(sweep), 0,0, 80,0, 290,10.5, 300,0, 480,-9))
vinj inj in 0

* control pins held active through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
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
save v(sweep) i(vinj) v(in) v(out) v(x1.xfb_vp) v(x1.vcm) v(vdd)
dc vsweep 0 290 1
let i_in = i(vinj)
let v_in = v(in)
let v_out = v(out)
let v_p = v(x1.xfb_vp)
let v_cm = v(x1.vcm)
let v_pr = v_p - v_in
let v_dd = v(vdd)
wrdata dc.txt i_in v_in v_out v_p v_cm v_pr v_dd

dc vsweep 300 480 1
let i_in = i(vinj)
let v_in = v(in)
let v_out = v(out)
let v_p = v(x1.xfb_vp)
let v_pr = v_p - v_in
wrdata dc_negative.txt i_in v_in v_out v_p v_pr
.endc
