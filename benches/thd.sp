* ---------------------------------------------------------------
* thd.sp  distortion at 0.4 Vpp and 1 MHz
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

* 0.1 V at 1 MHz through 1 pF gives 0.63 uA, so 0.4 Vpp at out
vsrc src_m 0 dc {vdd/2} sin({vdd/2} 0.1 1meg 0 0 0)

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save out
tran 0.5n 10u 0 1n
meas tran out_pp pp v(out) from=5u to=10u
wrdata thd_out.txt v(out)
.endc
.end
