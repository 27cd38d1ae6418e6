* ---------------------------------------------------------------
* saturation.sp  saturation margin of the OTA tail and sink
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

vsrc src_m 0 dc {vdd/2}

* control pins held active through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

* ---------------------------------------------------------------
* bench copies
* ---------------------------------------------------------------
* The extraction renames the OTA's devices but keeps its nets, so each
* copy has the drawn w, l and ng of XM5, XM7 or XM1 and is held by ideal
* sources at the terminal voltages of the channel's operating point.
* The copies draw no current from the channel. Under mismatch each copy
* draws its own sample, so a sampled margin shows the spread only.

* tail XM5
etail_d tail_d 0 x1.xota_tail 0 1
etail_g tail_g 0 x1.nbias 0 1
etail_s tail_s 0 x1.xota_foot 0 1
xtail tail_d tail_g tail_s 0 sg13_lv_nmos w=72u l=0.5u ng=18

* sink XM7 at the operating point and at the low peak of 0.4 Vpp
esink_g sink_g 0 x1.nbias 0 1
esink_o sink_o 0 out 0 1
xsink_op sink_o sink_g 0 0 sg13_lv_nmos w=120u l=0.5u ng=30
bsink_d sink_d 0 v = v(out) - 0.2
xsink sink_d sink_g 0 0 sg13_lv_nmos w=120u l=0.5u ng=30

* input pair XM1
epair_d pair_d 0 x1.xota_n1 0 1
epair_g pair_g 0 in 0 1
epair_s pair_s 0 x1.xota_tail 0 1
xpair pair_d pair_g pair_s 0 sg13_lv_nmos w=120u l=0.35u ng=24

.options gmin=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
op

* operating point
let out_op = v(out)
let nbias_mv = v(x1.nbias) * 1e3
let offset_mv = (v(in) - v(x1.vcm)) * 1e3
let foot_mv = v(x1.xota_foot) * 1e3
let tail_vds_mv = (v(x1.xota_tail) - v(x1.xota_foot)) * 1e3
let sink_vds_mv = (v(out) - 0.2) * 1e3
let pair_vds_mv = (v(x1.xota_n1) - v(x1.xota_tail)) * 1e3
let ibias_ua = i(vibias_m) * 1e6
let tail_ua = @n.xtail.nsg13_lv_nmos[ids] * 1e6
let sink_ua = @n.xsink_op.nsg13_lv_nmos[ids] * 1e6
print out_op nbias_mv offset_mv foot_mv tail_vds_mv sink_vds_mv pair_vds_mv
print ibias_ua tail_ua sink_ua

* gate current of XM1 into in
let pair_gate_pa = -i(epair_g) * 1e12
print pair_gate_pa

* VDS less VDSAT
let tail_vdsat_mv = @n.xtail.nsg13_lv_nmos[vdss] * 1e3
let sink_vdsat_mv = @n.xsink.nsg13_lv_nmos[vdss] * 1e3
let pair_vdsat_mv = @n.xpair.nsg13_lv_nmos[vdss] * 1e3
let tail_margin_mv = tail_vds_mv - tail_vdsat_mv
let sink_margin_mv = sink_vds_mv - sink_vdsat_mv
let pair_margin_mv = pair_vds_mv - pair_vdsat_mv
print tail_vdsat_mv sink_vdsat_mv pair_vdsat_mv
print tail_margin_mv sink_margin_mv pair_margin_mv
.endc
.end
