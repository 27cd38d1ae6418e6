* ---------------------------------------------------------------
* psrr.sp  supply rejection referred to the input
* ---------------------------------------------------------------
.include ../spice/channel.spice

* supplies; the bias mirrors have a supply of their own, which the second
* ripple run leaves quiet
vdd vdd 0 {vdd}
vss vss 0 0
vmirror mirror 0 {vdd}

* ib and ibias from PMOS mirrors, as in rig.inc
iref_ibias pbias 0 10u
xbias_ref pbias pbias mirror mirror sg13_lv_pmos w=20u l=1u ng=4
xbias_out ibias_m pbias mirror mirror sg13_lv_pmos w=20u l=1u ng=4
vibias_m ibias_m ibias 0
iref_ib pib 0 2n
xib_ref pib pib mirror mirror sg13_lv_pmos w=2u l=4u ng=1
xib_out ib_m pib mirror mirror sg13_lv_pmos w=2u l=4u ng=1
vib_m ib_m ib 0

* probe through 1 pF, output load 1 pF
vsrc src_m 0 dc {vdd/2} ac 1
vmeas src_m in_c 0
cprobe in_c in 1p
cload out 0 1p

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
set wr_singlescale
set wr_vecnames
op
let out_op = v(out)
print out_op

* transimpedance from the probe
ac dec 50 10k 100meg
let zt = v(out) / i(vmeas)

* Rejection in nA/V: the output per volt of ripple divided by the
* transimpedance at the same frequency, so an input current that would
* give the same output. The first run puts the ripple on the bias
* mirrors too, as they sit on vdd in rig.inc.
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
alter @vmirror[acmag] = 1
ac dec 50 10k 100meg
let psr_na_v = abs(v(out) / ac1.zt) * 1e9
meas ac psr_100k_na_v find psr_na_v at=100k
meas ac psr_1meg_na_v find psr_na_v at=1meg
meas ac psr_10meg_na_v find psr_na_v at=10meg
wrdata psrr.txt psr_na_v

* ripple on the channel's vdd alone
alter @vmirror[acmag] = 0
ac dec 50 10k 100meg
let psr_na_v = abs(v(out) / ac1.zt) * 1e9
meas ac psr_channel_100k_na_v find psr_na_v at=100k
meas ac psr_channel_1meg_na_v find psr_na_v at=1meg
meas ac psr_channel_10meg_na_v find psr_na_v at=10meg
wrdata psrr_channel.txt psr_na_v
.endc
.end
