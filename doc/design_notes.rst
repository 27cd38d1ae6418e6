=====================
Channel design notes
=====================

Each note records a design failure met on the way, its cause and its fix.
Figures come from the schematic (xschem netlists of the leaves under the
hand-written top level) unless a note says otherwise. Scratch runs are named
as such. Every other figure is from the project's benches run by
``signoff sim signoff/channel.toml BENCH``, or for the bank (notes 23 to 28)
by ``signoff sim signoff/bank.toml BENCH`` and ``signoff run
signoff/bank.toml``.

1. The 2 nA mirror in thin oxide
================================

The first cut built the ib diode, the generator sinks and the boost leg from
sg13_lv_nmos with low-voltage cascodes. A scratch DC sweep of the channel gave
a Req of 66 MOhm at ff_hot against 291 MOhm at tt. An lv NMOS of W/L = 1
needs only 20 mV of VGS to carry 2 nA at ff_hot (0.1 V at tt, 0.17 V at
ss_cold), so the cascoded diode left its bottom device with under 7 mV of
drain voltage while the sinks had 90 mV. In weak inversion that made each
sink carry about six times I_B.

The mirror now uses sg13_hv_nmos of 4 um by 8 um, whose VGS at 2 nA is 0.34
to 0.53 V over the corners, and the cascodes are gone. A single long sink
needs only 4 Ut of drain voltage, which also answers review finding 6. The
req bench then gave 283 to 353 MOhm over the four corners and a sink headroom of
146 mV at ss_cold.

2. OTA bias line left open
==========================

The switch that joins the ibias diode to nbias had its gate on pd instead of
pd_b, so in ACTIVE nbias floated and the channel drew 22 uA. The first DC run
showed it. The gate is now on pd_b.

3. Gate tunneling of the OTA input pair
=======================================

With an input pair of 160 um by 0.5 um, the inverting device drew 20 pA of
gate current from in at ff_hot. In ACTIVE this current flows through the
pseudo-resistor and moves out by Req times 20 pA, 5.8 mV (stability bench,
out_op against out_reset_op at ff_hot), while the reset state never sees it.
That alone used more than the 5 mV of the wake row. A narrower pair of the
same length did not help, because its higher VGS raised the tunneling
density. The current scales with the channel charge, which falls with L at a
fixed drain current, so the pair is now 160 um by 0.15 um. The gate current
at ff_hot is 2.9 pA (scratch operating point), the difference of the two
operating points is 0.8 mV, and the input current noise at 1 MHz stays at 76
to 87 fA/rtHz over the corners.

4. Reset switch too weak at ss_cold
===================================

The first reset switch was a 0.3 um transmission gate. At ss_cold its gates
see only 0.54 V of drive, so the reset loop settled with a time constant near
2 us and, in mismatch sample 6 of the wake_mismatch row, still held 1.3 mV
across the switch when reset was released. That sample settled 4.2 mV from
its DC point against 0.12 to 0.25 mV in the others. The switch devices are
now 1.5 um wide, and the same sample settles to 0.08 mV (scratch rerun of
that sample's deck).

5. OTA first cut
================

The first OTA cuts failed in four ways, each found in a block testbench with
ideal elements around the OTA (scratch runs):

* The mirror load and second stage were too narrow, with VSG near 0.8 V, so
  the pair went into triode at ss_hot, the loop gain fell to 17 dB and the
  offset reached 12 mV. The PMOS devices were widened to bring VSG to 0.53 V.
* The tail left saturation at ss_cold (VDS of 0.13 to 0.16 V) because the
  pair needed too much VGS. The pair was widened into weak inversion.
* In sleep the pull-up on the second-stage gate fed the tail's off current
  through the pair, 211 nA at ff_hot. A footer switch under the tail stacks
  two off devices and leaves 31 nA.
* A 30 um Miller capacitor put the loop crossover at 53 MHz. 33 um brings it
  to 43 MHz.

6. One co-simulation per ngspice process
========================================

The plan took the wake reference from an operating point, then switched a
selector with alterparam and ran the transient. Icarus inside d_cosim can run
only once in an ngspice process, and a second analysis hangs. The wake deck
therefore takes its reference from the operating point of the transient
itself: a bench-side switch holds pd, reset and boost at their ACTIVE levels
until 5 ns and then hands them to the sequencer. Reference and transient
still come from the same run and the same mismatch sample.

7. Checks of the models
=======================

The xschem netlists leave as, ad, ps and pd out, and the kit's MOS subcircuits
compute them from w and ng when they are 0 (pre_layout=1), so every simulated
device has its junctions.

rppd makes thermal noise in .noise: a 100 kOhm device gave 40.5 nV/rtHz
against 40.7 nV/rtHz from 4kTR (scratch run at tt). At ff_hot the replica of
the pseudo-resistor runs at a VSG near 50 mV, under 4 Ut, so it is not fully
saturated and the device copies about 15 % more than the width ratio. Req
stays at 290 MOhm there.

8. Via boxes that write no cut
==============================

The first wires of the top cell painted via1 as a 0.19 um box, the size of
the cut. Magic writes a cut only where the painted box holds the cut and a
5 nm border, so no Via1 reached the GDS. DRC passed, because nothing was
there to check, and LVS of a scratch cell showed the net open. Every via is
now a 0.2 um box (``via_pad`` in layout/common.tcl), with 0.38 um pads above
Metal1, because a lone 0.31 um pad broke the 0.144 um2 least area of Metal2
to Metal4 (M2.d, M3.d, M4.d) in the first DRC of ``channel``.

9. rppd without its extraction marker
=====================================

Magic's rppd generator draws no EXTBlock (111/0), and without it the kit's
LVS sees no resistor: in a scratch cell the rppd was "no device" and both of
its ends were open. tools/add_extblock.py puts EXTBlock over the pSD area of
every rppd cell after Magic has written the GDS, as the kit's own PCell draws
it. LVS and DRC then pass.

10. Top-level wiring to the control cells
=========================================

In the first LVS of ``channel``, rs_i, rs_b, bs_i and bs_b were open. Their
Metal4 spine lines started 0.2 um above the via stacks that rise from the
buffer and inverter outputs, while the pd lines, which pass through the row,
met theirs. The spine lines now run through their stacks. The same run had
Metal1 space errors (M1.b) where 0.31 um Metal1 pads of the via stacks
reached the cells' own wiring. A via on a standard-cell pin now takes its
Metal1 enclosure from the pin and has no Metal1 pad (``cell_via`` in
layout/channel.tcl).

11. Guard rings of the boost switches
=====================================

The boost leg's steering switches XG1, XG2, XV1 and XV2 are 0.3 um wide. With
a guard ring of their own the ring left no room for a via to the drain, so
they have none. The ring of the 15 x mirrors lies about 4.4 um away and ties
the substrate there, and the kit's DRC and the project's LU.b measurement
pass.

12. Req sweep on the extraction
===============================

The first ``signoff run`` on the extraction of ``channel`` failed req at
ss_cold (-5549 MOhm) and at ss_hot, and in 4 of 60 mismatch samples. Each DC
analysis of the req deck solved its first point from scratch, and there
gmin and source stepping failed, with singular-matrix warnings at the joints
of the rppd unit chains of the divider and the vcm filter. ngspice then fell
back to a 10 us transient operating point, far shorter than the 150 us of
the pseudo-resistor loop, and kept an unsettled output. The schematic, with
one rppd device for each resistor, had never shown it. Raising gmin did not
serve: at 1e-13 S the junction gmin terms alone took Req at ss_hot from 353
to 73 MOhm, so gmin stays at 1e-15 S.

The deck now walks the input current along one path in a single DC analysis
(0, +20 pA, -20 pA, 0, then -2 nA, +2 nA, -2 nA) by a behavioural source
driven from a swept voltage, so only its first point, the operating point,
starts from scratch. A nodeset on out, in, vcm, vcm_ret, gen1 and gen2 gives
that point a starting guess, and the Newton limits are 2000 iterations, since
the picoampere nodes need more than the default 50 at a sweep point. On the
extraction the four corners and 30 samples at each of ss_cold and ss_hot
then ran with no stepping failure and no fallback, and Req agreed with the
old deck within 0.05 % where both had converged (``signoff sim`` runs of
the req deck).

13. The model's OTA: pole and static curve in the wrong order
==============================================================

The first cut of ``channel_model`` passed the OTA's measured static curve
first and its single pole after it: out relaxed towards OTA(in - vcm) with
the pole's time constant a0/(2 pi gbw), near 12 us. At 1 MHz the loop needs
some millivolts at in, far past the static curve's linear range of a few
hundred microvolts, so the curve clipped the drive. With the analytic
parameters of the tests, a 0.4 Vpp output came out at 10 mVpp in the leakage
testbench. The same order made a wake from vss slew at about 0.1 V/us, so
the sequencer bench found out 22 mV from its DC point 20 us after sleep
fell, against 5 mV.

The pole now comes first and the static curve after it, as in the OTA,
whose gain stage integrates ahead of the output stage that meets the rails.
The pole's state is held between the points where the static curve reaches
each rail within 1 % of vdd, so it never winds up, and it rests at the low
rail in power-down, where out is parked at vss. The transimpedance at 1 MHz
of the analytic case then agrees with the closed-form value within 0.01 dB,
the leakage testbench shows the full 0.4 Vpp, and the sequencer bench passes
with every check (tests/test_model.py, tests/test_sequencer_bench.py).

14. The model's DC sweep across zero at ff_hot
==============================================

The first active sweep of ``tools/model_params.py`` walked the input current
out to +363 nA and back across zero to the negative end in one DC analysis,
as the req deck does. At ff_hot the walk back lost convergence near -10 pA,
and ngspice recovered by source stepping (60 s for one deck) or, with the
order reversed, fell back to a transient operating point. The negative side
is now a second DC analysis that starts from the same operating point, and
the tool fails unless the two starts agree within 1 mV. At ss_hot every
first solve failed even after 2000 Newton iterations and gmin stepping then
converged, so the first attempt is held to 200 iterations and the sweep
points keep 2000. The parameter file at ss_hot came out the same with
either limit (``signoff sim`` of the parameter tool at ss_hot and ff_hot on
the extraction).

15. Hold at the fast corner after the clock tree
================================================

After clock tree synthesis the flow's post-CTS repair found the path into
sleep_sync/D with 0.073 ns of hold slack at the fast corner, under the flow's
margin of 0.1 ns. The repair added one hold buffer on that path, and the
routed block has 0.135 ns of hold slack at the fast corner with the 5 %
derate (``make flow``, ``tools/sequencer_flow.py``).

16. The flow's Liberty and the kit's
====================================

The ihp-sg13g2 platform of the flow carries its own copy of the standard-cell
Liberty, an older revision than the kit's, which differs in footprints and
capacitance ranges. ``flow/config.mk`` points LIB_FILES, SLOW_LIB_FILES and
FAST_LIB_FILES at the kit's Liberty, so the block is synthesised, repaired
and timed with the views that the kit ships. The cell LEF is still the
platform's.

17. Reports of a clean flow run
===============================

A clean run leaves the flow's route DRC report and antenna log empty, so they
cannot be told from reports that were never written. ``tools/sequencer_flow.py``
reads the violation count from the route step's metrics (5_2_route.json) and
runs check_antennas itself. The fanout count function of this OpenROAD build
crashed a one-corner session with signal 11, so the script counts violators
from ``report_check_types -violators``. With only a max-delay bound on rst_n
and sleep, check_setup warned of two unconstrained inputs, so they also get
an input delay of 0 ns and the bound still replaces their recovery and setup
checks.

18. Comparisons in the decks' control lines
===========================================

ngspice reads ``>`` and ``<`` in a control line as redirection of its output.
In the req deck, ``hysteresis_mv`` took the smaller of its two steps and
wrote a file named step_end, and the least generator voltage came from gen1
alone, with the message "vecmin(v(x1.gen2)): No such file or directory". In
the boost_off deck the judged figure boost_off_max_pa was gen2's leg alone.
The larger and the smaller of two values are now written out as
(a + b +- abs(a - b))/2. boost_off printed the same figures as before at tt,
ff_hot and ss_cold, because the two legs are drawn alike and carry the same
current, and the least generator voltage was gen1's at tt before and after.
The ac deck's band ended at to=10meg, which left the 10 MHz point out where
the largest deviation sits at the slow and fast corners (0.9374 against
0.9403 dB at ss_hot). The band now ends at 10.05 MHz, between the 10 MHz
point and the next one at 10.47 MHz. Each of these was found by reading the
records written for the datasheet's curves.

19. The gate-level sequencer in the supply bench
================================================

With the flow's routed netlist of the sequencer (107 kit cells from the
kit's standard-cell SPICE) in place of d_cosim, the supply transient stopped
at rising and falling clock edges with the timestep too small (6.25e-21 s),
each time on another node: inside a nor4_2 stack, on clk_a, on the bench's
pbias and on ibias. The stacked nodes inside the cells float while both of
their transistors are off. Raising itl4 to 100, a looser reltol of 1e-3,
gmin of 1e-12 and trapezoidal integration each still stopped between 1.2 and
4.0 us. A shunt of 1 TOhm on every node (rshunt) ran through at 70 C but
stopped at 4.01 us at 27 C, and it draws current of its own (247 nA in sleep
at 27 C with 2 ns clock edges, against 210 nA without the shunt). A
capacitance of 0.1 fF from every node to ground (cshunt = 1e-16) ran the
whole deck at 27 C and draws no DC current, so the deck keeps it. These runs
were ngspice runs of the supply deck as signoff writes it at tt. A 30 us
transient took 28 minutes, so the deck now lets sleep rise at 12 us and
averages the sleep current from 19 to 22 us.

20. The boost leg and the ib line
=================================

The boost leg's mirror drains swung between the generator voltage and vdd
less a VGS whenever boost switched, and their gate-drain capacitance pulled
ib down by 23 to 29 mV at every corner, so I_B was about half its value
through BOOST. A thin-oxide cascode (0.3 um by 1 um, gate on ib) now sits
between each mirror device and its steering switches, so the mirror drain
stays near 0.2 V. With the cascode alone ib still moved by 9.3 mV at tt
(wake bench on the extraction). Most of it came from the channel's own
wiring: the ib and ibias lines ran side by side on Metal2 for 120 um at
1 um spacing (5.1 fF), and ibias rises to vdd in sleep and falls back at
wake together with the first boost edge. With that capacitor taken out of a
copy of the extraction, the figure fell to 1.6 mV. A vss shield on Metal2
now runs between the two lines, and the wake bench prints ib_excursion_mv,
at most 1.69 mV at ss_cold on the extraction (project row, at most 3 mV)
after its 20 us of sleep from ACTIVE.

Steering the idle current into a node held near the generator voltage was
not taken. With a fixed gate, that node must sit above the mirror drain
plus the cascode's saturation voltage and well below gen1's boost voltage,
which leaves no room at ss_cold. The remaining figure has two parts that
no sizing removes. At the first boost edge the cascode's drain collapses
towards the generator voltage and the mirror drain dips by about 80 mV for
tens of nanoseconds, a spike of -1.5 mV on ib in the wake bench, where
gen2 after 20 us of sleep still sits near its active voltage (about 0.45 V
at tt). After a long sleep gen1 and gen2 sit near 0 V, and at that edge ib
dips for about 30 ns by more than 3 mV at tt and ss_cold, and further at
ff, 1.32 V, 0 C, which fails the project row (``ib_long_sleep`` of
signoff/pending). These figures come from scratch runs of the wake deck on
the extraction held in sleep until the sleep state settled; the dip is the
same with the control pins driven from sources with 2 ns edges and with
the time step halved. At ss_cold gen1 in BOOST is only 40 mV above the
mirror drain, so the cascode is in triode there and the drain moves by
17 mV between idle and BOOST (+1.2 mV on ib at the falling edge). The
mirror itself stays saturated at every corner, with at least 0.157 V across
it at ss_hot.

21. The OTA tail in triode at the slow corners
==============================================

With the bias pins fed from PMOS mirrors on the channel's own vdd, the tail
XM5 (36 um by 1 um) showed 103 mV across it against a saturation voltage of
168 mV at ss_cold on the extraction, and the tail carried about 130 uA
instead of 180 uA. The cause was the input pair rather than the tail. At
0.15 um the halo raises the pair's threshold to 0.47 V (0.36 V at 0.35 um,
one device at ss_cold, schematic), so the pair left the tail node about
0.10 V at ss_cold, and at 180 uA no width of XM5 brings its saturation
voltage under about 100 mV. The pair is now 120 um by 0.35 um, which leaves
the tail 167 mV at ss_cold, and XM5 is 72 um by 0.5 um (saturation voltage
123 mV), mirrored from a 4 um by 0.5 um bias diode. The saturation bench
prints the margins at every corner (project rows tail_margin and
sink_margin, at least 30 mV): 43.7 mV for the tail and 208.6 mV for the
sink at ss_cold, and 38.2 mV in the worst of 30 fixed-seed mismatch samples
of the bench there. A pair of 0.3 um was tried first and gave 35.8 mV, with
one sample at 29.8 mV. The longer pair costs input capacitance (93 fF
against 23 fF of gate capacitance) and gate current into in (12.9 pA at
ff_hot), and the input noise at ss_hot rose from 89 to 96 fA/rtHz.

The same diode fixes the ibias pin. The 2 um by 1 um diode needed a high
VGS, which left the sleep switch XSI (gate at pd_b) little drive, and the
pin needed 0.82 V at 9.1 uA at ss_cold. With the 4 um by 0.5 um diode and
XSI at 4 um the pin needs 0.418 V at ss_cold (ac bench on the extraction,
project row ibias_pin, at most 0.6 V), and 0.411 to 0.424 V over 30
mismatch samples.

The tail current still falls short of the mirror ratio. XM5 sits at 0.17 V
where the diode sits at 0.40 V, and at 0.5 um its output conductance shows,
so it carries 139 uA at ss_cold and 197 uA at ff_hot against 180 uA, and the
sink 334 to 399 uA against 300 uA (saturation bench, extracted). Every row
passes with it. A longer family of fingers (for example 8 um by 1 um) or a
diode whose drain is held at the tail's voltage would close the gap, at
about twice the area of the bias row.

22. CI time
===========

The supply deck with the routed sequencer took about 20 of the 27 minutes
of a clean-clone CI run. A first cut in short windows (sleep held from the
start, then a wake with a boost count of 0 and a settle count of 32) still
took 8 minutes a point, because the vcm filter must settle for 3.4 us
before the ACTIVE window is right. A settle count of 12 left vcm 8 mV short
of vcm_ret and the active current still creeping by 2.6 uA. With that deck
and the wake benches at half their time, .ci/run on a clean clone took
17.3 minutes on 8 cores and 84.6 minutes of user time, over the 60 minutes
allowed. The supply deck now makes two runs of 1.0 and 1.2 us. In the second,
bench switches hold the channel's pins at their ACTIVE levels from the
operating point while the sequencer reaches ACTIVE with counts of 0, so
the ACTIVE window starts settled (556.4 uA at tt against 556.3 uA from the
long wake, supply bench on the extraction), and each window averages six
clock periods. The clock of the wake benches
runs for 110 periods around the wake alone, and the req sweep takes 91
points instead of 181, with the same Req at tt to 0.01 MOhm. The run of the
supply bench at tt (two points side by side) fell from 477 to 121 s and
that of the wake bench from 78 to 23 s. The req sweep gained little,
because the start of each ngspice run dominates it. A clean-clone CI run
with the two-run deck still took 61.1 minutes of user time, and the
shorter windows followed.

23. A start-up that the leakage made unnecessary
================================================

The first core had a thin-oxide NMOS pair. Its leakage at VGS = 0 started
the beta multiplier by itself within about 100 us at every corner, so the
core never needed its start-up branch and no bench could tell a broken one.
Its diode also sat only about 4 U_T into saturation. The pair is now thick
oxide (unit 64 um by 1 um, eight units on R_S), whose VGS of about 0.5 V
keeps it in weak inversion and far in saturation, and which holds the zero
state until the start-up branch acts. With the start-up device held off
(tests/faults/startup_slip.patch), bias_start reads 100 % at ss_cold, where
the core never starts, while at tt, ss_hot and ff_hot the leakage of the
thick-oxide pair still starts it within the bias-settle count (bias_start
on the generator's schematic into the drawn bias_mirror and boost_leg).

24. Eight channels without an operating point
=============================================

The first bank transients drove the channels' pd, reset and boost from the
d_cosim sequencer from time zero. d_cosim has no defined output at the
operating point, so eight channels' control buffers sat at half supply,
gmin and source stepping failed, and ngspice fell back to a transient of
10 us. That start is no operating point: the outputs sat at 0.38 V instead
of 0.595 V and the ib nodes at 0.37 V instead of 0.43 V, and the first wake
run read 217 mV. benches/bank_select.inc now holds the pins at fixed levels
and ib_code at 7 until the sequencer's outputs are defined, and bank_wake
and bank_req check that every output sits within 50 mV of half supply at
the operating point before they print a figure.

KLU runs the bank's transients in a third of the time of the default
solver (7.5 against more than 16 minutes for one function run at tt, scratch
runs). With
its default pivot threshold (pivrel of 1e-3) it still found no operating
point at ss_cold, at ss_hot and ff_hot with the pins held ACTIVE, nor in
the mismatch samples, while the default solver did. Gmin stepping met
singular pivots at nodes inside the kit's MOS models and the channels'
buffers. 1e11 Ohm from every node to ground let it converge, but moved Req
at ss_cold from 340.7 to 317.2 MOhm (scratch run), so it was dropped. A pivot threshold of
0.1 makes gmin stepping converge with KLU, and Req at ss_cold then agrees
with the default solver (340.75 against 340.75 MOhm). Every bank deck runs
KLU with pivrel = 0.1.

25. Req of eight channels
=========================

The channel's req bench sweeps the input current by plus and minus 20 pA
in DC at a reltol of 1e-5. On eight channels with the generator that
sweep found no operating point with KLU, and ran for more than 10 minutes
at tt with the default solver. bank_req therefore reads Req as the
transimpedance at 0.1 Hz at the operating point with no input current,
where Cf against 1 GOhm takes 0.1 % off it. At tt it gives 303.2 MOhm,
against 302.8 MOhm from the DC slope of one channel on the generator
(req_code bench, benches/bank_curves.toml), and at ss_cold 340.7 MOhm
against 340.1 MOhm from that bench at 0 C.

26. The bank's supply bench
===========================

The first supply deck held all eight extracted channels with the routed
bank_sequencer (293 cells, 46 flops) and took about 9 minutes for each
microsecond of transient (scratch run). With KLU the transient stopped at the first cell
edges after the reset release with the timestep too small, at the node
between the supply's resistor and its inductor, with either pivot threshold
and with 10 Ohm across the inductor. The 10 Ohm in the other bank decks in
turn cost the ACTIVE operating point of bank_wake at ff_hot, so it was taken
out of them. bank_supply now simulates channel 0 with its wires, the
generator with its seven other slices into loads at channel 0's pin
voltages, and the routed sequencer, with the default solver at a reltol of
1e-4 and the 10 Ohm across its own inductors. At tt the channels are
identical, so the bank's current is the supply's current plus seven times
channel 0's own meter. Its first ACTIVE run handed the pins to the
sequencer at 0.5 us as the channel's deck does, but bank_sequencer reaches
ACTIVE only after the code register, the count and the synchronizer (0.71
us), so the channel slept and woke again inside the window. The pins are
now handed over at 0.75 us and the window runs from 0.8 us. The sleep
window starts at 0.6 us, after the count of one cycle, because from 0.4 us
its halves differed by 536 nA. Each run takes 6 to 10 minutes, so the deck
makes the sleep run above 1.25 V, where bank_sleep is judged, and the
ACTIVE run below.

27. Dummy loads of the bank sequencer's clock tree
==================================================

The first stock-flow run of bank_sequencer failed the flow check with two
unannotated drivers, clkload0 and clkload1, dummy loads that clock-tree
synthesis inserts with no output net. The bank's run now passes the stock
tree arguments with -dont_use_dummy_load added (CTS_ARGS in flow/config.mk,
for bank_sequencer alone), and wake_sequencer's run is unchanged. The bank
flow then reports no violation, 0.403 ns of slack at the slow corner and
0.136 ns at the fast one (hold in both).

28. Req of two channels in one DC sweep
=======================================

The first req_temperature deck held the channel on the generator and the
one on the fixed 2 nA in one circuit at the reltol of 1e-5 of the channel's
req bench. Newton failed at every sweep point, the run took 18 minutes and
gave a slope of -7458 MOhm. At a reltol of 1e-4 the deck gives Req within
0.01 % of decks that hold only one of the channels at 1e-5 (338.32 against
338.31 MOhm on the generator and 311.30 against 311.29 MOhm on the fixed
2 nA, ss at 27 C), and benches/req_temperature.sp runs at 1e-4.
