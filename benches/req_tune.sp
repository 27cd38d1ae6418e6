* ---------------------------------------------------------------
* req_tune.sp  Req against the I_B reference current
* ---------------------------------------------------------------
.include ../spice/channel.spice
.include rig.inc

vsrc src_m 0 {vdd/2}

* Input current walked as in req.sp (0, +step, -step, 0 over vsweep 0 to 4),
* with the step in pA set by vstep. The step is I_B/100, 20 pA at the
* nominal 2 nA, so the swing at out stays near 6 mV at every I_B. A fixed
* 20 pA would drive out into a rail at the lowest currents.
vsweep sweep 0 0
vstep step 0 20
bin 0 in i = 1p * v(step) * pwl(v(sweep), 0,0, 1,1, 3,-1, 4,0)

* control pins held ACTIVE through 1 kOhm
vpd pd_s 0 0
vrs rs_s 0 0
vbs bs_s 0 0
rpd pd_s pd 1k
rrs rs_s reset 1k
rbs bs_s boost 1k

x1 vdd vss in out ib ibias pd reset boost channel

* DC options and starting guess of req.sp (design note 12)
.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15 itl1=2000 itl2=2000
.nodeset v(out)={vdd/2} v(in)={vdd/2} v(x1.vcm)={vdd/2} v(x1.vcm_ret)={vdd/2} v(x1.gen1)={vdd/2 - 0.25} v(x1.gen2)={vdd/2 - 0.25}

.control
set num_threads=1

* results kept in the const plot, which outlives every dc plot
setplot const
compose ib_list values 20p 50p 100p 200p 500p 1n 2n 5n 10n 20n
let req_list = 0 * ib_list

* Each dc solves its first point from scratch. At some I_B that needs
* source stepping or a transient operating point, but the points of the
* slope are solved from their neighbours, and either order of I_B gave Req
* within 0.1 %.
let index = 0
while index lt length(ib_list)
  let ib_now = ib_list[index]
  let step_pa = 1e10 * ib_now
  alter iref_ib dc = $&ib_now
  alter vstep dc = $&step_pa
  dc vsweep 0 4 0.05
  let ib_na = 1e9 * ib_now
  let req_mohm = (v(out)[60] - v(out)[20]) / (2p * step_pa) / 1e6
  let out_zero_v = v(out)[0]
  print ib_na req_mohm out_zero_v
  let req_list[index] = req_mohm
  let index = index + 1
end

* record for the datasheet curves
setplot const
let ib_na = 1e9 * ib_list
let req_mohm = req_list
setscale ib_na
set wr_singlescale
set wr_vecnames
wrdata req_tune.txt req_mohm
.endc
.end
