* ---------------------------------------------------------------
* noise.sp  input-referred current noise
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

* probe source AC-grounded, test current straight into in
vsrc src_m 0 {vdd/2}
itest 0 in dc 0 ac 1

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
op
let out_op = v(out)
print out_op
noise v(out) itest lin 1 1meg 1meg
let in_fa_rthz = inoise_spectrum * 1e15
print in_fa_rthz
noise v(out) itest lin 1 10meg 10meg
let in_fa_10mhz = inoise_spectrum * 1e15
print in_fa_10mhz

* record for the datasheet curves; a noise sweep leaves its integrated
* plot current, so the spectrum is one plot back
noise v(out) itest dec 10 10k 100meg
setplot previous
let in_noise_fa_rthz = inoise_spectrum * 1e15
set wr_singlescale
set wr_vecnames
wrdata noise_in.txt in_noise_fa_rthz
.endc
.end
