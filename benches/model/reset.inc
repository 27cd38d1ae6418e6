* ---------------------------------------------------------------
* reset.inc  DC sweep of the input current with the reset closed
* ---------------------------------------------------------------

vsrc src_m 0 {vdd/2}

* One DC analysis walks the input current along one path in steps of 50 nA.
*   vsweep  0 to 20: 0 up to +1 uA
*   vsweep 20 to 60: across to -1 uA
vsweep sweep 0 0
bsweep 0 inj i = pwl(v(sweep), 0,0, 20,1u, 60,-1u)
vinj inj in 0

* control pins through 1 kOhm, reset high
vpd pd_s 0 0
vrs rs_s 0 {vdd}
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
save v(sweep) i(vinj) v(in) v(out) v(x1.xfb_vp)
dc vsweep 0 60 1
let i_in = i(vinj)
let v_in = v(in)
let v_out = v(out)
let v_p = v(x1.xfb_vp)
wrdata reset.txt i_in v_in v_out v_p
.endc
