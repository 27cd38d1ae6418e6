* ---------------------------------------------------------------
* req_code.sp  Req of a channel on the generator against ib_code
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include ../spice/bias_gen.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* generator awake, ib_code set by the control block
vgpd gen_pd 0 0
vcode0 ibc0 0 0
vcode1 ibc1 0 0
vcode2 ibc2 0 0
vcode3 ibc3 0 0

xgen vdd vss gen_pd ibc0 ibc1 ibc2 ibc3 ibg0 ibg1 ibg2 ibg3 ibg4 ibg5 ibg6 ibg7
+ ipg0 ipg1 ipg2 ipg3 ipg4 ipg5 ipg6 ipg7 bias_gen

* slice 0 into the channel through meters
vib_bank ibg0 ib 0
vibias_bank ipg0 ibias 0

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
vsrc src_m 0 {vdd/2}
vmeas src_m in_c 0
cprobe in_c in 1p
cload out 0 1p

x1 vdd vss in out ib ibias pd reset boost channel

* input current walked as in req.sp: 0, +20 pA, -20 pA, 0 over vsweep 0 to 4
vsweep sweep 0 0
bin 0 in i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0)

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

* DC options and starting guess of req.sp
.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=2000 itl2=2000
.nodeset v(out)={vdd/2} v(in)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1

* results kept in the const plot, which outlives every dc plot
setplot const
let supply = @vdd[dc]
let codes = vector(16)
let ib_list = 0 * codes
let req_list = 0 * codes
let done = 0

* Each sweep is checked against its own plot: a dc that fails opens no
* plot or a short one, and its vectors would otherwise be read from the
* sweep before it. The code is read back from the bit sources.
let code = 0
while code lt 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  dc vsweep 0 4 0.1
  let read_code = (v(ibc0)[0] + 2 * v(ibc1)[0] + 4 * v(ibc2)[0] + 8 * v(ibc3)[0]) / supply
  let points = length(v(sweep))
  if abs(read_code - code) lt 0.01
    if points = 41
      let ib_list[code] = 1e9 * i(vib_bank)[0]
      let req_list[code] = (v(out)[30] - v(out)[10]) / 40p / 1e6
      let done = done + 1
    end
  end
  destroy $curplot
  setplot const
  let code = code + 1
end

setplot const
if done = 16
  let req_code0_mohm = req_list[0]
  let req_code1_mohm = req_list[1]
  let req_code2_mohm = req_list[2]
  let req_code3_mohm = req_list[3]
  let req_code4_mohm = req_list[4]
  let req_code5_mohm = req_list[5]
  let req_code6_mohm = req_list[6]
  let req_code7_mohm = req_list[7]
  let req_code8_mohm = req_list[8]
  let req_code9_mohm = req_list[9]
  let req_code10_mohm = req_list[10]
  let req_code11_mohm = req_list[11]
  let req_code12_mohm = req_list[12]
  let req_code13_mohm = req_list[13]
  let req_code14_mohm = req_list[14]
  let req_code15_mohm = req_list[15]
  print ib_list
  print req_code0_mohm req_code1_mohm req_code2_mohm req_code3_mohm
  print req_code4_mohm req_code5_mohm req_code6_mohm req_code7_mohm
  print req_code8_mohm req_code9_mohm req_code10_mohm req_code11_mohm
  print req_code12_mohm req_code13_mohm req_code14_mohm req_code15_mohm

  * record for the datasheet curves
  let ib_code = vector(16)
  let ib_na = ib_list
  let req_mohm = req_list
  setscale ib_code
  set wr_singlescale
  set wr_vecnames
  wrdata req_code.txt ib_na req_mohm
else
  let missing = 16 - done
  echo "Error: $&missing of the 16 code sweeps did not complete"
end
.endc
.end
