* ---------------------------------------------------------------
* dc.inc  active DC sweep of the input current for the model
* ---------------------------------------------------------------

vsrc src_m 0 {vdd/2}

* One DC analysis walks the input current along one path set by vsweep,
* so that only its first point is solved from scratch (design note 12).
*   vsweep   0 to  80: 0, +20 pA, -20 pA, 0 in steps of 1 pA
*   vsweep  80 to 260: 0 out to +20p sinh(10.5), 363 nA
*   vsweep 290 to 710: across to -363 nA
* The wide legs step the argument of sinh by 0.05, so the current steps
* are 1 pA near zero and 5 % at the ends.
vsweep sweep 0 0
bfine 0 inj i = pwl(v(sweep), 0,0, 20,20p, 60,-20p, 80,0, 710,0)
bwide 0 inj i = 20p * sinh(pwl(v(sweep), 0,0, 80,0, 290,10.5, 710,-10.5))
vinj inj in 0

* control pins held active through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=2000 itl2=2000
.nodeset v(out)={vdd/2} v(in)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(sweep) i(vinj) v(in) v(out) v(x1.xfb_vp) v(x1.vcm)
dc vsweep 0 710 1
let i_in = i(vinj)
let v_in = v(in)
let v_out = v(out)
let v_p = v(x1.xfb_vp)
let v_cm = v(x1.vcm)
let v_pr = v_p - v_in
wrdata dc.txt i_in v_in v_out v_p v_cm v_pr
.endc
