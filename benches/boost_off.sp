* ---------------------------------------------------------------
* boost_off.sp  boost leg off-current into the generator nodes
* ---------------------------------------------------------------

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ib, 2 nA from a PMOS mirror on vdd into the ib diode
iref_ib pib 0 2n
xib_ref pib pib vdd vdd sg13_lv_pmos w=2u l=4u ng=1
xib_out ib pib vdd vdd sg13_lv_pmos w=2u l=4u ng=1

* The ib diode sits in bias_mirror, whose own sinks draw from a separate
* node, so the current in vgen1 and vgen2 is the boost leg's alone.
vsink sink 0 {vdd/2}
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias vss ibias_open ib nbias_open sink sink pd pd_b bias_mirror
rbias ibias_open 0 1g
rnbias nbias_open 0 1g

* A bench copy of replica XMP1 at 2 nA sets the rest voltage of the
* generator nodes at each corner, and the nodes are held there.
vvp vp_rest 0 {vdd/2}
xreplica gen_rest gen_rest vp_rest vp_rest sg13_lv_pmos w=12u l=2u ng=12
ireplica gen_rest 0 2n
erest held 0 gen_rest 0 1

* boost low
vboost boost 0 0
vboostb boost_b 0 {vdd}
vgen1 gen1 held 0
vgen2 gen2 held 0
xboost vdd vss ib gen1 gen2 boost boost_b boost_leg

.options gmin=1e-15 method=gear reltol=1e-5 abstol=1e-15

.control
set num_threads=1
op
let boost_off1_pa = -1e12 * i(vgen1)
let boost_off2_pa = -1e12 * i(vgen2)
let gen_rest_v = v(gen_rest)
print gen_rest_v boost_off1_pa boost_off2_pa

* largest magnitude with the nodes 100 mV either side of rest
dc vgen1 -0.1 0.1 0.02
let off1 = abs(i(vgen1))
let boost_off1_max_pa = 1e12 * vecmax(off1)
set up_off1 = $&boost_off1_max_pa
print boost_off1_max_pa
dc vgen2 -0.1 0.1 0.02
let off2 = abs(i(vgen2))
let boost_off2_max_pa = 1e12 * vecmax(off2)
* the larger of the two legs, written out because ngspice reads > in a
* control line as redirection
let boost_off_max_pa = (boost_off2_max_pa + $up_off1 + abs(boost_off2_max_pa - $up_off1)) / 2
print boost_off2_max_pa boost_off_max_pa
.endc
.end
