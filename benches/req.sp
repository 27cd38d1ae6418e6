* ---------------------------------------------------------------
* req.sp  DC sweep of the input current across zero
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

vsrc src_m 0 {vdd/2}

* One DC analysis walks the input current along a path set by vsweep, so
* every point starts from the one before it. Separate analyses each solved
* their first point from scratch, and on the extraction at ss that failed
* in some mismatch samples (design note 12).
*   vsweep 0 to 4: 0, +20 pA, -20 pA, 0
*   vsweep 4 to 9: -2 nA, +2 nA, -2 nA
vsweep sweep 0 0
bin 0 in i = pwl(v(sweep), 0,0, 1,20p, 3,-20p, 4,0, 5,-2n, 7,2n, 9,-2n)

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

* The input and pseudo-resistor nodes carry picoamperes against an abstol
* of 1e-15 A, so Newton needs more than the default 50 iterations at a
* sweep point and 100 at the first.
.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=2000 itl2=2000

* starting guess for the one solve from scratch
.nodeset v(out)={vdd/2} v(in)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1

* steps of 2 pA to vsweep 4, then of 0.2 nA
dc vsweep 0 9 0.1
let out_op = v(out)[0]
let gen1_op = v(x1.gen1)[0]
let gen2_op = v(x1.gen2)[0]
print out_op gen1_op gen2_op

* slope over plus and minus 20 pA
let req_mohm = (v(out)[30] - v(out)[10]) / 40p / 1e6
print req_mohm

* both directions over plus and minus 2 nA: up from index 50 to 70, down
* from 70 to 90, crossing 0 A at 60 and 80
let out_at_plus_2na = v(out)[70]
let out_at_minus_2na = v(out)[90]
let step_zero = abs(v(out)[60] - v(out)[80])
let step_end = abs(v(out)[50] - v(out)[90])
* the larger of the two steps; ngspice reads > and < in a control line as
* redirection, so max and min are written out
let hysteresis_mv = 1000 * (step_zero + step_end + abs(step_zero - step_end)) / 2
print out_at_plus_2na out_at_minus_2na hysteresis_mv

* sink headroom, the least generator voltage less 4 Ut of saturation
let gen_least = vecmin(v(x1.gen1))
let gen2_least = vecmin(v(x1.gen2))
let gen_least = (gen_least + gen2_least - abs(gen_least - gen2_least)) / 2
let sink_headroom_mv = 1000 * (gen_least - v(sat)[0])
print sink_headroom_mv

* record of the plus and minus 2 nA part for the datasheet curves, vsweep 5
* to 9, with the input current of bin from its pwl; the record needs a scale
* of its own length
let sweep_v = v(sweep)[50,90]
let in_na = 2 - 2 * abs(sweep_v - 7)
let out_v = v(out)[50,90]
setscale sweep_v
set wr_singlescale
set wr_vecnames
wrdata req_dc.txt in_na out_v
.endc
.end
