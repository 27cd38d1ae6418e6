* ---------------------------------------------------------------
* bank_req.sp  Req of all eight channels on the shared generator
* ---------------------------------------------------------------
.include bank_rig.inc

* inputs at mid-supply through their probes, all eight currents swept
* together along the path of the channel's req bench: 0, +20 pA, -20 pA, 0
vsrc src_all 0 {vdd/2}
rsrc0 src_all src0 1m
rsrc1 src_all src1 1m
rsrc2 src_all src2 1m
rsrc3 src_all src3 1m
rsrc4 src_all src4 1m
rsrc5 src_all src5 1m
rsrc6 src_all src6 1m
rsrc7 src_all src7 1m
vsweep sweep 0 0
bin0 0 in0 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin1 0 in1 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin2 0 in2 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin3 0 in3 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin4 0 in4 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin5 0 in5 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin6 0 in6 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)
bin7 0 in7 i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)

* control pins held ACTIVE through 1 kOhm, ib_code at 7
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k
vcode0 ibc0 0 {vdd}
vcode1 ibc1 0 {vdd}
vcode2 ibc2 0 {vdd}
vcode3 ibc3 0 0

* Mismatch sensor. The two bench diodes are equal unless the run draws a
* mismatch sample, and codes 0 and 15 are swept only when they are equal,
* so that the mismatch samples run at code 7 alone.
isense_a sense_a 0 -1u
isense_b sense_b 0 -1u
xsense_a sense_a sense_a 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsense_b sense_b sense_b 0 0 sg13_lv_nmos w=1u l=1u ng=1

* The input and pseudo-resistor nodes carry picoamperes against an abstol
* of 1e-15 A, so Newton needs more iterations than the defaults.
.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=2000 itl2=2000

* starting guess for the solve from scratch
.nodeset v(xbank.xch0.vcm)={vdd/2} v(out0)={vdd/2} v(in0)={vdd/2} v(xbank.xch1.vcm)={vdd/2} v(out1)={vdd/2} v(in1)={vdd/2} v(xbank.xch2.vcm)={vdd/2} v(out2)={vdd/2} v(in2)={vdd/2} v(xbank.xch3.vcm)={vdd/2} v(out3)={vdd/2} v(in3)={vdd/2} v(xbank.xch4.vcm)={vdd/2} v(out4)={vdd/2} v(in4)={vdd/2} v(xbank.xch5.vcm)={vdd/2} v(out5)={vdd/2} v(in5)={vdd/2} v(xbank.xch6.vcm)={vdd/2} v(out6)={vdd/2} v(in6)={vdd/2} v(xbank.xch7.vcm)={vdd/2} v(out7)={vdd/2} v(in7)={vdd/2}

.control
set num_threads=1

* code 7, steps of 2 pA; slope over plus and minus 20 pA of each channel
dc vsweep 0 4 0.1
let sense_mv = 1000 * abs(v(sense_a)[0] - v(sense_b)[0])
let req = vector(8)
let req[0] = (v(out0)[30] - v(out0)[10]) / 40p / 1e6
let req[1] = (v(out1)[30] - v(out1)[10]) / 40p / 1e6
let req[2] = (v(out2)[30] - v(out2)[10]) / 40p / 1e6
let req[3] = (v(out3)[30] - v(out3)[10]) / 40p / 1e6
let req[4] = (v(out4)[30] - v(out4)[10]) / 40p / 1e6
let req[5] = (v(out5)[30] - v(out5)[10]) / 40p / 1e6
let req[6] = (v(out6)[30] - v(out6)[10]) / 40p / 1e6
let req[7] = (v(out7)[30] - v(out7)[10]) / 40p / 1e6
let req_min_mohm = vecmin(req)
let req_max_mohm = vecmax(req)
print req
print sense_mv req_min_mohm req_max_mohm

* codes 0 and 15 in the nominal run alone, the greatest Req at code 0 and
* the least at code 15
let supply = v(vdd_s)[0]
if sense_mv lt 1e-6
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  dc vsweep 0 4 0.1
  let req0 = vector(8)
  let req0[0] = (v(out0)[30] - v(out0)[10]) / 40p / 1e6
  let req0[1] = (v(out1)[30] - v(out1)[10]) / 40p / 1e6
  let req0[2] = (v(out2)[30] - v(out2)[10]) / 40p / 1e6
  let req0[3] = (v(out3)[30] - v(out3)[10]) / 40p / 1e6
  let req0[4] = (v(out4)[30] - v(out4)[10]) / 40p / 1e6
  let req0[5] = (v(out5)[30] - v(out5)[10]) / 40p / 1e6
  let req0[6] = (v(out6)[30] - v(out6)[10]) / 40p / 1e6
  let req0[7] = (v(out7)[30] - v(out7)[10]) / 40p / 1e6
  let req_code0_mohm = vecmax(req0)
  print req_code0_mohm
  alter vcode0 dc = $&supply
  alter vcode1 dc = $&supply
  alter vcode2 dc = $&supply
  alter vcode3 dc = $&supply
  dc vsweep 0 4 0.1
  let req15 = vector(8)
  let req15[0] = (v(out0)[30] - v(out0)[10]) / 40p / 1e6
  let req15[1] = (v(out1)[30] - v(out1)[10]) / 40p / 1e6
  let req15[2] = (v(out2)[30] - v(out2)[10]) / 40p / 1e6
  let req15[3] = (v(out3)[30] - v(out3)[10]) / 40p / 1e6
  let req15[4] = (v(out4)[30] - v(out4)[10]) / 40p / 1e6
  let req15[5] = (v(out5)[30] - v(out5)[10]) / 40p / 1e6
  let req15[6] = (v(out6)[30] - v(out6)[10]) / 40p / 1e6
  let req15[7] = (v(out7)[30] - v(out7)[10]) / 40p / 1e6
  let req_code15_mohm = vecmin(req15)
  print req_code15_mohm
end
.endc
.end
