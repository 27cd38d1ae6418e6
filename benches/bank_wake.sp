* ---------------------------------------------------------------
* bank_wake.sp  wake of all eight channels under the sequencer
* ---------------------------------------------------------------
.include bank_rig.inc
.include cosim/bank_sequencer.inc

vsrc src_all 0 {vdd/2}
rsrc0 src_all src0 1m
rsrc1 src_all src1 1m
rsrc2 src_all src2 1m
rsrc3 src_all src3 1m
rsrc4 src_all src4 1m
rsrc5 src_all src5 1m
rsrc6 src_all src6 1m
rsrc7 src_all src7 1m

* clock, reset and sleep through 50 Ohm; sleep falls at 5 us
* The clock runs for 110 periods from 4.01 us. The bias-settle count of
* 2^2 cycles ends at about 4.6 us, before sleep falls, and the sequencer
* holds SLEEP before the clock starts and ACTIVE after it stops, so the
* other edges would only cost time.
vclk clk_s 0 pulse(0 {vdd} 4.01u 1n 1n 49n 100n 110)
vrst rst_n_s 0 pulse(0 {vdd} 100n 1n 1n 1 2)
vslp sleep_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rclk clk_s clk_a 50
rrst rst_n_s rst_n_a 50
rslp sleep_s sleep_a 50
vcode0 code0_a 0 {vdd}
vcode1 code1_a 0 {vdd}
vcode2 code2_a 0 {vdd}
vcode3 code3_a 0 0
vexp0 exp0_a 0 0
vexp1 exp1_a 0 {vdd}
vexp2 exp2_a 0 0
vexp3 exp3_a 0 0
cready ready_a 0 10f

* The ACTIVE reference is the operating point of this transient, because
* d_cosim runs once in a process: the pins are held at their ACTIVE levels
* until 5 ns, then the sequencer, in SLEEP from its reset, takes them over.
.param hold_pd=0 hold_reset=0 hold_boost=0 hand_over=5n code_hold=4.6u
.include bank_select.inc

bhalf half 0 v={vdd/2}

* KLU, because it takes a third of the time of the default solver on eight
* extracted channels, with a pivot threshold of 0.1 instead of 1e-3, at
* which gmin stepping failed on near-singular pivots (design note 24)
.options gmin=1e-15 method=gear klu pivrel=0.1

.control
set num_threads=1
save out0 out1 out2 out3 out4 out5 out6 out7 reset half
tran 1n 25.1u 0 20n
meas tran t_release when v(reset)=v(half) fall=1 td=5u
let release_us = t_release * 1e6 - 5

* each output against its ACTIVE operating point 20 us after sleep falls;
* every measure has a name of its own, because a failed meas keeps an old
* value
let error = vector(8)
meas tran out_dc0 find v(out0) at=2n
meas tran out_end0 find v(out0) at=25u
let error[0] = 1000 * abs(out_end0 - out_dc0)
meas tran out_dc1 find v(out1) at=2n
meas tran out_end1 find v(out1) at=25u
let error[1] = 1000 * abs(out_end1 - out_dc1)
meas tran out_dc2 find v(out2) at=2n
meas tran out_end2 find v(out2) at=25u
let error[2] = 1000 * abs(out_end2 - out_dc2)
meas tran out_dc3 find v(out3) at=2n
meas tran out_end3 find v(out3) at=25u
let error[3] = 1000 * abs(out_end3 - out_dc3)
meas tran out_dc4 find v(out4) at=2n
meas tran out_end4 find v(out4) at=25u
let error[4] = 1000 * abs(out_end4 - out_dc4)
meas tran out_dc5 find v(out5) at=2n
meas tran out_end5 find v(out5) at=25u
let error[5] = 1000 * abs(out_end5 - out_dc5)
meas tran out_dc6 find v(out6) at=2n
meas tran out_end6 find v(out6) at=25u
let error[6] = 1000 * abs(out_end6 - out_dc6)
meas tran out_dc7 find v(out7) at=2n
meas tran out_end7 find v(out7) at=25u
let error[7] = 1000 * abs(out_end7 - out_dc7)
print error

* A failed operating point falls back to a short transient, whose outputs
* are still far from half supply, and then no figure is printed.
let op_offset = vector(8)
let op_offset[0] = abs(out_dc0 - v(half)[0])
let op_offset[1] = abs(out_dc1 - v(half)[0])
let op_offset[2] = abs(out_dc2 - v(half)[0])
let op_offset[3] = abs(out_dc3 - v(half)[0])
let op_offset[4] = abs(out_dc4 - v(half)[0])
let op_offset[5] = abs(out_dc5 - v(half)[0])
let op_offset[6] = abs(out_dc6 - v(half)[0])
let op_offset[7] = abs(out_dc7 - v(half)[0])
let op_offset_mv = 1000 * vecmax(op_offset)
print release_us op_offset_mv
if op_offset_mv lt 50
  let settle_error_mv = vecmax(error)
  print settle_error_mv
end
.endc
.end
