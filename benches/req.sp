* ---------------------------------------------------------------
* req.sp  DC sweep of the input current across zero
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

vsrc src_m 0 {vdd/2}
iin 0 in 0

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

* 4 Ut, the least drain voltage of a sink in weak inversion
bsat sat 0 v = 4 * 8.617e-5 * (temper + 273.15)
rsat sat 0 1meg

.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15

.control
set num_threads=1
op
let out_op = v(out)
let gen1_op = v(x1.gen1)
let gen2_op = v(x1.gen2)
print out_op gen1_op gen2_op

* slope over plus and minus 20 pA
dc iin -20p 20p 20p
let req_mohm = (v(out)[0] - v(out)[2]) / 40p / 1e6
print req_mohm

* both directions over plus and minus 2 nA
dc iin -2n 2n 0.1n
let vhi = v(out)[0]
let vlo = v(out)[40]
let gmin1 = vecmin(v(x1.gen1))
let gmin2 = vecmin(v(x1.gen2))
set up_hi = $&vhi
set up_lo = $&vlo
set up_gen1 = $&gmin1
set up_gen2 = $&gmin2
dc iin 2n -2n -0.1n
let out_at_plus_2na = v(out)[0]
let out_at_minus_2na = v(out)[40]
let step_lo = abs($up_lo - out_at_plus_2na)
let step_hi = abs($up_hi - out_at_minus_2na)
let hysteresis_mv = 1000 * (step_lo > step_hi ? step_lo : step_hi)
print out_at_plus_2na out_at_minus_2na hysteresis_mv

* sink headroom, the least generator voltage less 4 Ut of saturation
let gen_least = vecmin(v(x1.gen1))
let gen_least = gen_least < vecmin(v(x1.gen2)) ? gen_least : vecmin(v(x1.gen2))
let gen_least = gen_least < $up_gen1 ? gen_least : $up_gen1
let gen_least = gen_least < $up_gen2 ? gen_least : $up_gen2
let sink_headroom_mv = 1000 * (gen_least - v(sat)[0])
print sink_headroom_mv
.endc
.end
