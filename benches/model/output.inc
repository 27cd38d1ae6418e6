* ---------------------------------------------------------------
* output.inc  static output of the OTA into its load
* ---------------------------------------------------------------

* in is driven by a source, so the probe capacitor sees only DC
vsrc src_m 0 {vdd/2}

* One DC analysis walks the input voltage from in_op (set by the wrapper)
* down and then across to the other side, so that only the first point is
* solved from scratch. The argument of sinh steps by 0.05, so the steps are
* 1 uV at the centre and 5 % at the ends (133 mV).
*   vsweep   0 to 190: in_op down to in_op - 133 mV
*   vsweep 190 to 570: across to in_op + 133 mV
vsweep sweep 0 0
bin in 0 v = in_op + 20u * sinh(pwl(v(sweep), 0,0, 190,-9.5, 570,9.5))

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
.nodeset v(out)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(sweep) v(in) v(out) v(x1.vcm)
dc vsweep 0 570 1
let v_out = v(out)
let v_cm = v(x1.vcm)
let v_d = v(in) - v(x1.vcm)
wrdata output.txt v_d v_out v_cm
.endc
