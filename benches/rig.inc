* ---------------------------------------------------------------
* rig.inc  supplies, bias mirrors and probe source
* ---------------------------------------------------------------

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 1.5

* ibias, 10 uA from a bench PMOS mirror
iref_ibias pbias 0 10u
xbias_ref pbias pbias vbench vbench sg13_hv_pmos w=10u l=2u ng=2
xbias_out ibias pbias vbench vbench sg13_hv_pmos w=10u l=2u ng=2

* ib, 2 nA from a bench PMOS mirror
iref_ib pib 0 2n
xib_ref pib pib vbench vbench sg13_hv_pmos w=2u l=4u ng=1
xib_out ib pib vbench vbench sg13_hv_pmos w=2u l=4u ng=1

* probe through 1 pF, output load 1 pF
vmeas src_m in_c 0
cprobe in_c in 1p
cload out 0 1p
