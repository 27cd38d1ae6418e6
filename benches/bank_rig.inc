* ---------------------------------------------------------------
* bank_rig.inc  bank supplies, probes and loads
* ---------------------------------------------------------------
.include ../spice/bias_gen.spice
.include ../spice/bank.spice
.include bank_wire.inc

* supplies, each through 0.5 Ohm and 1 nH of the shared rails
vsupply vdd_s 0 {vdd}
rvdd vdd_s vdd_l 0.5
lvdd vdd_l vdd 1n
rvss vss vss_l 0.5
lvss vss_l 0 1n

* probes through 1 pF, one meter each, outputs loaded by 1 pF
vmeas0 src0 in_c0 0
vmeas1 src1 in_c1 0
vmeas2 src2 in_c2 0
vmeas3 src3 in_c3 0
vmeas4 src4 in_c4 0
vmeas5 src5 in_c5 0
vmeas6 src6 in_c6 0
vmeas7 src7 in_c7 0
cprobe0 in_c0 in0 1p
cprobe1 in_c1 in1 1p
cprobe2 in_c2 in2 1p
cprobe3 in_c3 in3 1p
cprobe4 in_c4 in4 1p
cprobe5 in_c5 in5 1p
cprobe6 in_c6 in6 1p
cprobe7 in_c7 in7 1p
cload0 out0 0 1p
cload1 out1 0 1p
cload2 out2 0 1p
cload3 out3 0 1p
cload4 out4 0 1p
cload5 out5 0 1p
cload6 out6 0 1p
cload7 out7 0 1p

xbank vdd vss in0 in1 in2 in3 in4 in5 in6 in7
+ out0 out1 out2 out3 out4 out5 out6 out7
+ pd reset boost ibc0 ibc1 ibc2 ibc3 bank
