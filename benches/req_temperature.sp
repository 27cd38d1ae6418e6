* ---------------------------------------------------------------
* req_temperature.sp  Req on the generator beside a fixed 2 nA
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include ../spice/bias_gen.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ---------------------------------------------------------------
* Channel on the generator
* ---------------------------------------------------------------

* generator awake at ib_code 7
vgpd gen_pd 0 0
vcode0 ibc0 0 {vdd}
vcode1 ibc1 0 {vdd}
vcode2 ibc2 0 {vdd}
vcode3 ibc3 0 0

xgen vdd vss gen_pd ibc0 ibc1 ibc2 ibc3 ibg0 ibg1 ibg2 ibg3 ibg4 ibg5 ibg6 ibg7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 bias_gen

* slice 0 into the channel through meters
vib_bank ibg0 ib_b 0
vibias_bank ipg0 ibias_b 0

* the other seven slices into their pins' voltages
vib_load1 ibg1 0 0.35
vib_load2 ibg2 0 0.35
vib_load3 ibg3 0 0.35
vib_load4 ibg4 0 0.35
vib_load5 ibg5 0 0.35
vib_load6 ibg6 0 0.35
vib_load7 ibg7 0 0.35
vibias_load1 ipg1 0 0.45
vibias_load2 ipg2 0 0.45
vibias_load3 ipg3 0 0.45
vibias_load4 ipg4 0 0.45
vibias_load5 ipg5 0 0.45
vibias_load6 ipg6 0 0.45
vibias_load7 ipg7 0 0.45

* probe through 1 pF, output load 1 pF
vsrc_b src_b 0 {vdd/2}
vmeas_b src_b in_cb 0
cprobe_b in_cb in_b 1p
cload_b out_b 0 1p

xbank vdd vss in_b out_b ib_b ibias_b pd_b reset_b boost_b channel

* ---------------------------------------------------------------
* Channel on fixed bench currents
* ---------------------------------------------------------------

* ibias, 10 uA from a PMOS mirror on vdd
iref_ibias_f pbias_f 0 10u
xbias_ref_f pbias_f pbias_f vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xbias_out_f ibias_fm pbias_f vdd vdd sg13_lv_pmos w=20u l=1u ng=4
vibias_f ibias_fm ibias_f 0

* ib, 2 nA from a PMOS mirror on vdd, weak inversion
iref_ib_f pib_f 0 2n
xib_ref_f pib_f pib_f vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xib_out_f ib_fm pib_f vdd vdd sg13_lv_pmos w=2u l=4u ng=1
vib_f ib_fm ib_f 0

* probe through 1 pF, output load 1 pF
vsrc_f src_f 0 {vdd/2}
vmeas_f src_f in_cf 0
cprobe_f in_cf in_f 1p
cload_f out_f 0 1p

xfixed vdd vss in_f out_f ib_f ibias_f pd_f reset_f boost_f channel

* ---------------------------------------------------------------
* Sweep and controls
* ---------------------------------------------------------------

* both input currents walked together: 0, +20 pA, -20 pA, 0 over vsweep 0 to 4
vsweep sweep 0 0
bin_b 0 in_b i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin_f 0 in_f i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd_b pd_s pd_b 1k
rrs_b rs_s reset_b 1k
rbs_b bs_s boost_b 1k
rpd_f pd_s pd_f 1k
rrs_f rs_s reset_f 1k
rbs_f bs_s boost_f 1k

* temperature of the run, in C
btemp temp_c 0 v = temper
rtemp temp_c 0 1meg

* DC options and starting guess of req.sp, but reltol=1e-4. With two
* channels and the generator in one circuit, 1e-5 failed Newton at every
* sweep point, and the transient operating points that followed gave a
* wrong slope after 18 minutes. At 1e-4 each Req lands within 0.01 % of
* its value from a deck with that channel alone at 1e-5.
.options gmin=1e-15 method=gear reltol=1e-4 abstol=1e-15 itl1=2000 itl2=2000
.nodeset v(out_b)={vdd/2} v(in_b)={vdd/2} v(xbank.vcm)={vdd/2} v(xbank.vcm_ret)={vdd/2} v(xbank.gen1)={vdd/2 - 0.25} v(xbank.gen2)={vdd/2 - 0.25}
+ v(out_f)={vdd/2} v(in_f)={vdd/2} v(xfixed.vcm)={vdd/2} v(xfixed.vcm_ret)={vdd/2} v(xfixed.gen1)={vdd/2 - 0.25} v(xfixed.gen2)={vdd/2 - 0.25}

.control
set num_threads=1

* steps of 2 pA, slope over plus and minus 20 pA
dc vsweep 0 4 0.1
if length(v(sweep)) = 41
  let temp_c = v(temp_c)[0]
  let ib_bank_na = 1e9 * i(vib_bank)[0]
  let ib_fixed_na = 1e9 * i(vib_f)[0]
  let ibias_bank_ua = 1e6 * i(vibias_bank)[0]
  let req_bank_mohm = (v(out_b)[30] - v(out_b)[10]) / 40p / 1e6
  let req_fixed_mohm = (v(out_f)[30] - v(out_f)[10]) / 40p / 1e6
  let out_bank_v = v(out_b)[0]
  let out_fixed_v = v(out_f)[0]
  print temp_c ib_bank_na ib_fixed_na ibias_bank_ua
  print out_bank_v out_fixed_v
  print req_bank_mohm req_fixed_mohm

  * record of one line for the datasheet curves
  setscale temp_c
  set wr_singlescale
  set wr_vecnames
  wrdata req_temperature.txt ib_bank_na req_bank_mohm req_fixed_mohm
else
  echo "Error: the DC sweep of the input current did not complete"
end
.endc
.end
