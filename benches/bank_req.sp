* ---------------------------------------------------------------
* bank_req.sp  Req of all eight channels on the shared generator
* ---------------------------------------------------------------
.include bank_rig.inc

* Req at codes 7 and 15 is the transimpedance at 0.1 Hz, where Cf (0.5 pF)
* against 1 GOhm takes 0.1 % off it, at the operating point with no input
* current, so it is the slope of the DC transfer at zero. A DC sweep of
* eight channels on the shared generator found no operating point with KLU
* at the tolerances that 20 pA steps need, and ran for more than 10 minutes
* a corner with the default solver. No method found an operating point at
* code 0 with KLU, and a DC sweep from code 7 to code 0 ran for more than
* 5 minutes, so code 0 is left to the req_code bench of one channel.
vsrc src_all 0 {vdd/2}
rsrc0 src_all src0 1m
rsrc1 src_all src1 1m
rsrc2 src_all src2 1m
rsrc3 src_all src3 1m
rsrc4 src_all src4 1m
rsrc5 src_all src5 1m
rsrc6 src_all src6 1m
rsrc7 src_all src7 1m
iac0 0 in0 dc 0 ac 1
iac1 0 in1 dc 0 ac 1
iac2 0 in2 dc 0 ac 1
iac3 0 in3 dc 0 ac 1
iac4 0 in4 dc 0 ac 1
iac5 0 in5 dc 0 ac 1
iac6 0 in6 dc 0 ac 1
iac7 0 in7 dc 0 ac 1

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

* DC probes. Each B-source's small-signal current is the DC voltage of its
* output times the unit AC at node unit, so the AC run reads every output's
* operating point without an operating point of its own.
vunit unit 0 dc 0 ac 1
bdc0 0 dc0 i = v(out0) * v(unit)
rdc0 dc0 0 1
bdc1 0 dc1 i = v(out1) * v(unit)
rdc1 dc1 0 1
bdc2 0 dc2 i = v(out2) * v(unit)
rdc2 dc2 0 1
bdc3 0 dc3 i = v(out3) * v(unit)
rdc3 dc3 0 1
bdc4 0 dc4 i = v(out4) * v(unit)
rdc4 dc4 0 1
bdc5 0 dc5 i = v(out5) * v(unit)
rdc5 dc5 0 1
bdc6 0 dc6 i = v(out6) * v(unit)
rdc6 dc6 0 1
bdc7 0 dc7 i = v(out7) * v(unit)
rdc7 dc7 0 1

* Mismatch sensor. The two bench diodes are equal unless the run draws a
* mismatch sample, and code 15 is solved only when they are equal, so that
* the mismatch samples run at code 7 alone.
isense_a sense_a 0 dc -1u ac 1
isense_b sense_b 0 dc -1u ac 1
xsense_a sense_a sense_a 0 0 sg13_lv_nmos w=1u l=1u ng=1
xsense_b sense_b sense_b 0 0 sg13_lv_nmos w=1u l=1u ng=1

* KLU with a pivot threshold of 0.1 instead of 1e-3, because with the
* default one gmin stepping failed on near-singular pivots (design note 24)
.options gmin=1e-15 method=gear klu pivrel=0.1

.nodeset v(xbank.xch0.vcm)={vdd/2} v(out0)={vdd/2} v(in0)={vdd/2} v(xbank.xch1.vcm)={vdd/2} v(out1)={vdd/2} v(in1)={vdd/2} v(xbank.xch2.vcm)={vdd/2} v(out2)={vdd/2} v(in2)={vdd/2} v(xbank.xch3.vcm)={vdd/2} v(out3)={vdd/2} v(in3)={vdd/2} v(xbank.xch4.vcm)={vdd/2} v(out4)={vdd/2} v(in4)={vdd/2} v(xbank.xch5.vcm)={vdd/2} v(out5)={vdd/2} v(in5)={vdd/2} v(xbank.xch6.vcm)={vdd/2} v(out6)={vdd/2} v(in6)={vdd/2} v(xbank.xch7.vcm)={vdd/2} v(out7)={vdd/2} v(in7)={vdd/2}

.control
set num_threads=1

* Where gmin and source stepping fail, ngspice falls back to a transient
* of 10 us, whose outputs are still far from half supply. Each code's
* operating point is therefore checked, from the DC probes, before its Req
* is printed.
let supply = @vsupply[dc]
let half = supply / 2

* code 7, and the sensor's two small-signal resistances
ac lin 1 0.1 0.1
let offset = vector(8)
let req = vector(8)
let offset[0] = abs(mag(v(dc0)) - half)
let req[0] = mag(v(out0)) / 1e6
let offset[1] = abs(mag(v(dc1)) - half)
let req[1] = mag(v(out1)) / 1e6
let offset[2] = abs(mag(v(dc2)) - half)
let req[2] = mag(v(out2)) / 1e6
let offset[3] = abs(mag(v(dc3)) - half)
let req[3] = mag(v(out3)) / 1e6
let offset[4] = abs(mag(v(dc4)) - half)
let req[4] = mag(v(out4)) / 1e6
let offset[5] = abs(mag(v(dc5)) - half)
let req[5] = mag(v(out5)) / 1e6
let offset[6] = abs(mag(v(dc6)) - half)
let req[6] = mag(v(out6)) / 1e6
let offset[7] = abs(mag(v(dc7)) - half)
let req[7] = mag(v(out7)) / 1e6
let code7_offset_mv = 1000 * vecmax(offset)
print req
print code7_offset_mv
let sense = abs(mag(v(sense_a)) - mag(v(sense_b))) / mag(v(sense_a))
print sense
if code7_offset_mv lt 50
  let req_min_mohm = vecmin(req)
  let req_max_mohm = vecmax(req)
  print req_min_mohm req_max_mohm
end

* code 15 in the nominal run alone, the least Req of the eight
if sense lt 1e-6
  alter vcode3 dc = $&supply
  ac lin 1 0.1 0.1
  let offset = vector(8)
  let req = vector(8)
  let offset[0] = abs(mag(v(dc0)) - half)
  let req[0] = mag(v(out0)) / 1e6
  let offset[1] = abs(mag(v(dc1)) - half)
  let req[1] = mag(v(out1)) / 1e6
  let offset[2] = abs(mag(v(dc2)) - half)
  let req[2] = mag(v(out2)) / 1e6
  let offset[3] = abs(mag(v(dc3)) - half)
  let req[3] = mag(v(out3)) / 1e6
  let offset[4] = abs(mag(v(dc4)) - half)
  let req[4] = mag(v(out4)) / 1e6
  let offset[5] = abs(mag(v(dc5)) - half)
  let req[5] = mag(v(out5)) / 1e6
  let offset[6] = abs(mag(v(dc6)) - half)
  let req[6] = mag(v(out6)) / 1e6
  let offset[7] = abs(mag(v(dc7)) - half)
  let req[7] = mag(v(out7)) / 1e6
  let code15_offset_mv = 1000 * vecmax(offset)
  print req
  print code15_offset_mv
  if code15_offset_mv lt 50
    let req_code15_mohm = vecmin(req)
    print req_code15_mohm
  end
end
.endc
.end
