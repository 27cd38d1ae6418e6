* ---------------------------------------------------------------
* rig.inc  supplies, bias sources and probe source
* ---------------------------------------------------------------

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ibias, 10 uA from a PMOS mirror on the channel's own vdd. The output
* device needs about 0.15 V across it at ss_cold, so the pin's own
* compliance decides whether the current arrives.
iref_ibias pbias 0 10u
xbias_ref pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xbias_out ibias_m pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
vibias_m ibias_m ibias 0

* ib, 2 nA from a PMOS mirror on vdd, weak inversion
iref_ib pib 0 2n
xib_ref pib pib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xib_out ib_m pib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
vib_m ib_m ib 0

* probe through 1 pF, output load 1 pF
vmeas src_m in_c 0
cprobe in_c in 1p
cload out 0 1p
