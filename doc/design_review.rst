=============================
Channel design review
=============================

1. Scope
========

The plan of the channel was reviewed before design by reviewers who saw only
the specification and the plan. Each finding below names the case that fails,
its severity, the fix taken into the design, and the bench that shows it.
Figures in the failing cases are hand estimates from the review. Where a bench
has run, the result is in the README's table of results and in section 3.

2. Findings
===========

The findings of the first review of the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 12 26 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - vcm returns from sleep only through its noise filter
     - The vcm divider is open in sleep. A filter sized for noise is still
       15 to 54 mV short when the reset is released near 8 us, which leaves
       about 11 mV at tt and 24 to 47 mV at the slow corners 20 us after
       wake, against 5 mV.
     - Fails wake at every corner
     - A bypass switch across the filter resistor, driven by reset, so the
       5 pF filter capacitor charges through the 50 kOhm divider alone. The
       filter resistor (1 MOhm) is sized for active noise only.
     - wake (vcm_release_error_mv, settle_error_mv), wake_from_rails
       (vcm held at either rail until sleep falls), noise
   * - 2
     - The sleep clock and the sleep current of the logic
     - A clock gated in sleep never lets a synchronizer see sleep fall, so
       the channel never wakes. A synchronizer on the free clock costs 0.56
       to 1.07 uA at 1.32 V and 70 C, beyond 1 uA with the analog leakage.
     - Fails supply_sleep on silicon, unseen in simulation
     - One kit clock gate enabled by not sleep and not ACTIVE. Sleep sets the
       state and both synchronizing flops asynchronously, and every output
       comes from a flop.
     - wake at tt (the channel wakes), the sequencer RTL testbench, and the
       sequencer bench around the model (sleep rising in BOOST and in SETTLE,
       counts of 0 and 63, the clock gate closed in SLEEP and ACTIVE), and
       supply with the routed sequencer from the kit's standard-cell SPICE
       and clk running through the sleep (356 nA at 70 C and 1.32 V).
   * - 3
     - The wake figure has no DC point of its own
     - An operating point in sleep, or a reference from another sample,
       differs by N times the OTA offset (sigma near 7.5 mV) and hides the
       release injection and the DC input current.
     - wake and wake_mismatch judged wrongly
     - The wake deck holds pd, reset and boost at their ACTIVE levels by a
       bench-side switch selector for the operating point of its transient,
       then hands them to the sequencer, so the reference comes from the same
       run and sample. Icarus runs only once in an ngspice process, so the
       planned alterparam and second analysis could not be used (design note
       6).
     - wake, wake_mismatch (out_dc and settle_error_mv in each sample)
   * - 4
     - Off boost switches leak into the generator nodes
     - At ff_hot fifteen open switches with VGS near 0 leak 30 to 500 pA into
       gen1 and gen2, so Req falls to 70 to 105 MOhm.
     - Fails req at ff_hot
     - The boost leg steers each branch into vdd when boost is low, so the
       gen-side switch sees a reverse gate voltage and the mirror never turns
       off.
     - boost_off (off-current into gen1 and gen2 with the nodes held at the
       rest voltage of a bench replica and 100 mV either side, on the drawn
       leaves) and req (req_mohm) at every corner
   * - 5
     - Operating-point benches cannot reach ACTIVE through the sequencer
     - An AC, DC or noise analysis solves its operating point without clock
       edges, so a sequencer would leave the channel asleep.
     - tz_band, req, noise and stability unreachable
     - The channel has pd, reset and boost as pins. The ac, req, noise, thd
       and stability decks hold them through 1 kOhm and print out at the
       operating point.
     - ac, req, noise, stability (out_op at every corner)
   * - 6
     - Headroom of the gen1 sink at ss_cold
     - At ss_cold vp rests at 0.54 V and the cascoded 2 nA sink keeps 10 to
       80 mV of margin, which the +2 nA end of the sweep and the signal use
       up, so the I-V curve turns one-sided.
     - Collapses the I-V curve, risks the leak rows and req
     - Replicas are 12 fingers of their device (low VSG), and the sinks are
       single long thick-oxide devices that need only 4 Ut of drain voltage.
       See design note 2.
     - req (sink_headroom_mv at plus and minus 2 nA) at every corner
   * - 7
     - The Req formula against the reference chip and the model limits
     - The reference chip measured about four times the formula, and a
       narrow PMOS shifts its threshold against a wide replica at ss and ff.
     - req at every corner
     - N and the replica ratio were set from a transistor sweep of the
       feedback cell at tt, ss_cold, ss_hot and ff_hot. The sweep found the
       formula close on this kit (6.6 MOhm per unit against 6.5 MOhm), so
       N = 4 and 12 replica fingers of 1 um by 2 um give about 310 MOhm.
     - req at every corner, req_mismatch
   * - 8
     - Real feedback factor and the generator capacitor
     - The plan took beta as 0.25, which hid finding 1, and a 1 pF generator
       capacitor makes the generator time constant about 17 us.
     - Budgets contradicted each other
     - The budgets use a noise gain of 3.1 to 3.7, and no generator
       capacitor is added beyond the replica gates and wiring.
     - stability (both states), noise, wake

The case of a second review of the plan is listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 12 26 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The assembled channel is never laid out
     - Each leaf is drawn and extracted alone while the hand-written top
       level joins them with ideal wires. A 2 fF coupling from the reset wire
       to in puts 2.4 fC on Cf at release, 4.8 mV at out, which with the
       budgeted 1.2 mV passes the 5 mV wake limit while no simulated netlist
       holds that wire. The case holds: a scratch run of the wake bench with
       2 fF added from the inner reset wire (rs_i) to in gave 4.1 mV at tt
       (0.25 mV without it) and 5.8 mV at ff_hot.
     - Can fail wake on silicon, unseen in simulation
     - The channel is drawn whole (leaves, control cells and their wiring)
       and is clean in DRC and LVS, and every bench that instantiates
       ``channel`` runs on its flat extraction. The control lines reach the
       leaves from a Metal4 spine on the east side, and inside the feedback
       cell reset and reset_b come down from the north edge with a vss line
       between them and vp. The largest drawn coupling from a control line
       to in, vp, gen1 or gen2 is 0.057 fF (reset to in), against the
       2 fF of the case.
     - wake and wake_mismatch on the extraction; ``make coupling`` prints
       the coupling from the extraction

The findings of the review of the drawn channel and the model are listed in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 12 26 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The wiring between the leaves must be in the simulated netlist
     - gen1 and gen2 join three leaves, in joins the pin, the OTA and the
       feedback cell, and the control lines reach every leaf, so these
       wires exist only in the top cell. Leaf extractions joined by ideal
       wires miss 10 to 25 um of Metal2 beside in at minimum space (about
       2 fF, 5.9 mV of wake error at ff_hot).
     - Wake, noise and function judged without the top-level wires
     - signoff/channel.toml lists ``channel`` with the layout of the whole
       drawn channel, so every deck that instantiates it runs on its flat
       extraction. The leaves keep layouts of their own for the stability
       deck's probed copy. in, vp, gen1 and gen2 stay inside the leaves
       where they can, and the coupling from each control line to them is
       printed from the extraction.
     - Every row of signoff/channel.toml on the extraction of ``channel``;
       coupling figures in the README
   * - 11
     - The model's Cf and input capacitance must follow the corner
     - cap_cmim is 10 % larger at wcs and 10 % smaller at bcs, so a model
       with a fixed 500 fF is 0.83 dB and 0.92 dB from the transistors at
       1 MHz, against 0.5 dB.
     - Fails model_agree at three corners
     - The model bench takes Cf (from the transimpedance at 100 kHz) and the
       input capacitance from its own AC run at each corner.
     - model_agree at every corner. Cf comes out 453.7 fF at ff_hot and
       553.1 fF at ss_hot, and the model agrees within 0.008 dB at every
       corner (``signoff sim`` of the model bench on the extraction).
   * - 12
     - A divider fault that moves only the model's Req fails no row
     - At 1 MHz the pseudo-resistor moves the transimpedance by about
       1e-5 dB when Req halves, and R1 and R2 swapped (N = 2.33) still
       gives 131 to 245 MOhm, inside the req window.
     - The model-moving fault is never caught
     - The planted divider slip must leave the window (R1 one tenth as long,
       N = 1.3), aimed at spec:req, with the model printing its own Req.
     - The divider fault (R1 units 3.85 um long), caught by spec:req at
       ss_cold and ff_hot by a margin of 3 to 4 %. The model bench on the
       patched copy prints N = 1.32 and a model Req of 103 MOhm at tt,
       against 309 MOhm. The patched layout breaks the kit's Sal.d rule
       (short unit heads 0.16 um from the neighbours' SalBlock), which the
       fault's path, a build and the req row, does not run.
   * - 13
     - Cf has in on its bottom plate
     - The first pin of cap_cmim is the top plate, so ``XCF out in`` puts in
       on the Metal5 bottom plate. A reset line crossing under it couples
       1.8 fF on Metal4 (5.3 mV at release at ff_hot).
     - Up to 5.3 mV of wake error from one crossing line
     - ``XCF in out``: in on the top plate, out on the Metal5 bottom plate,
       which shields in from below. Nothing that switches runs under Cf.
     - LVS of feedback (top plate first); wake and wake_mismatch on the
       extraction
   * - 14
     - The model's I-V curve and output limits for the 2 nA leakage rows
     - At 2 nA the pseudo-resistor holds about 75 mV and the 0.4 Vpp output
       adds plus and minus 50 mV across it. A curve taken over plus and
       minus 2 nA clamps or extrapolates linearly and misses the
       rectification (about 70 mV of shift), and the output limits are not
       given by an operating point.
     - leak_headroom and leak_thd meaningless
     - The model bench sweeps the input current until the device voltage
       covers plus and minus 150 mV, and takes the output limits from a DC
       sweep of the output stage into its load.
     - leak_headroom and leak_thd at every corner, with 2 nA of each sign.
       The I-V curve reaches about -250 and +330 mV at tt and the output
       curve runs to within 1 mV of each rail. leak_thd is missed at ss_hot
       (-31.8 dB, stretch).

The findings of the review of the bank plan (eight channels with a shared
bias generator) are listed in the next table. Findings 15, 16 and 19 are
answered by the bank's generator, sequencer and benches (signoff/bank.toml).
Finding 18 waits for the drawn bank (the row ``bank_layout`` of
signoff/pending). Finding 17 and part of finding 16 concern the channel
itself and are repaired in it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 12 26 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The channels' ib nodes set the start-up and code-change time
     - At 2 nA the ib node holds 0.46 pF and 56 nS, and the wire to the far
       channel adds about 0.25 pF. The generator sinks reach 95 % of I_B
       after 113 us at tt and 248 us at ss_cold with the wire at code 7,
       and after 1.78 ms at code 0. A bench that measures the slices'
       currents passes falsely, because a slice stays saturated while the
       ib node is still charging.
     - Fails a 200 us start-up at ss_cold, false pass if slices are measured
     - bank_sequencer holds SLEEP for a bias-settle count of 2^bias_exp
       cycles after rst_n is released and after every change of ib_code.
       bias_start measures the generator sinks with the ib wires as loads,
       at codes 0, 7 and 15 and supply ramps of 1 us and 1 ms.
     - bias_start at every corner, on the generator's schematic into the
       drawn bias_mirror and boost_leg with the estimated ib wires, reading
       the generator sinks' currents against an operating point of the
       running core: the last sink settles within 5 % after 978 to 2449 us
       (code 0 after a 1 us ramp, ss_cold the slowest), inside the count of
       3.28 ms. The bank_sequencer bench covers a code change in SLEEP and
       in ACTIVE, sleep rising and falling during the count and bias_exp of
       0 and 15.
   * - 16
     - CI time of eight extracted channels with the routed sequencer
     - A 30 us transient of one channel with the routed sequencer took
       28 minutes (design note 19). A bank supply deck carries 2.6 times
       that load per step, about 50 minutes a run, and bank_req over 60
       mismatch samples takes about 55 minutes on 8 cores.
     - CI over its time limit
     - The supply decks measure in windows of a few microseconds (counts of
       0 reach ACTIVE, SLEEP held from the start gives the sleep window).
       The channel's supply bench makes a sleep run of 1.0 us and an
       ACTIVE run of 1.2 us from a held operating point (design note 22).
       The wake benches start the clock 1 us before sleep falls and the
       wake and function benches take coarser step limits, which halves
       their time (wake at tt from 78 to 40 s). The bank's transients run
       the sequencer in d_cosim, and the mismatch samples of bank_req run
       at code 7 alone.
     - The channel's supply bench; the time of the whole CI run in the
       README. The bank's transients hold the pins at the operating point,
       run with KLU and the d_cosim sequencer, bank_req takes one AC run a
       code, and bank_supply makes one window a point with the routed
       sequencer (design notes 24 to 26). The clean-clone CI run at
       c20baef took 23.9 minutes on 8 cores and 98.7 minutes of CPU time
       with the bank.
   * - 17
     - The channel's ibias pin runs out of compliance at ss_cold
     - The pin enters through XSI (2 um by 0.13 um, gate at vdd) above the
       diode XMB. At ss, 0 C and 1.08 V the stack needs 0.82 V at 9.1 uA.
       The benches fed ibias from a 1.5 V bench supply, which hid it. From
       a PMOS mirror on the 1.08 V supply the pin received 9.45 uA of
       10 uA at 0.90 V (ac bench at ss_cold on the extraction).
     - ibias 16 % short at +3 sigma of XSI
     - The diode XMB is 4 um by 0.5 um (W/L of 8) and XSI 4 um by
       0.13 um. The pin needs 0.418 V at ss_cold and 10 uA, and 0.411 to
       0.424 V over 30 mismatch samples there (ac on the extraction).
     - ac (ibias_pin_v, project row ibias_pin, at most 0.6 V) at every
       corner, with every bench feeding ib and ibias from PMOS mirrors on
       the channel's vdd
   * - 18
     - The ib wires beside switching ibias wires
     - The ibias wires swing 0.2 to 0.9 V at every pd edge. Each fF from
       such a wire to an ib wire moves I_B by 1 to 4 %, and a 1.5 mm run at
       least space is about 150 fF.
     - I_B moved by a factor of 3 to 200 for 13 to 100 us
     - Every ib wire runs between two vss shields, and the drawn coupling
       figures include the ib wires against ibias and every control line.
     - The coupling figures of the drawn bank (not drawn yet, the row
       ``bank_layout`` of signoff/pending)
   * - 19
     - The core current comes from DIBL, not from the plan's formula
     - With the pair's bodies on vss, U_T ln(K)/R_S gives 0.385 uA, and the
       0.50 to 0.52 uA of a plain pair comes from DIBL. I_P then moves 8 %
       from 1.08 to 1.32 V and Req drifts 7 % from 0 to 70 C. Code 0 (about
       2.5 GOhm) lies outside the window if one extreme is taken over every
       code.
     - Req drift over the 5 % budget, code 0 judged wrongly
     - The pair's drains are held equal (cascodes or a matched load) and
       the pair stays in weak inversion. The window is judged at code 7,
       and codes 0 and 15 are printed with no limit.
     - bank_req at every corner and in 10 mismatch samples at ss_cold and
       ss_hot; bias_start at every corner. The pair is thick oxide (VGS
       about 0.5 V, weak inversion) under lv cascodes, and the bias_gen
       bench gives a drain difference of 8.3 mV at tt and an I_B ratio of
       1.252 to 1.254 from 0 to 70 C, so U_T/I_B moves by +0.2 to +0.4 %
       over the corners. One
       channel on the generator moves by -1.4 % from 0 to 70 C at ss and
       1.08 V, against +22.9 % on a fixed 2 nA (req_temperature of
       benches/bank_curves.toml, extracted channel, generator schematic).

Two further faults were found on the extraction of the drawn channel once
its bias pins were fed as the bank will feed them. They are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 4 18 26 12 26 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The OTA tail is in triode at the slow corners
     - The tail XM5 (36 um by 1 um, 180 uA) sees 103 mV across it against a
       saturation voltage of 168 mV at ss_cold, and 148 mV against 206 mV
       at ss_hot, so the tail carries about 130 uA instead of 180 uA and
       the reason written beside the input pair does not hold.
     - Tail current, gain-bandwidth and noise short at both slow corners
     - The input pair is 120 um by 0.35 um, whose lower threshold
       leaves the tail 167 mV at ss_cold, and XM5 is 72 um by 0.5 um with
       a saturation voltage of 123 mV (design note 21). Tail margin 43.7 mV
       at ss_cold (38.2 mV in the worst of 30 mismatch samples), sink
       margin at least 179 mV. The tail current is still below the ratio
       (139 uA at ss_cold) because of XM5's output conductance.
     - tail_margin and sink_margin (project rows) at every corner, with
       stability, noise and tz_band
   * - 21
     - The boost leg pulls ib at every boost edge
     - The mirror drains swing between the gen voltage and vdd less a VGS
       when boost switches, and couple through the gate-drain capacitance of
       the 30 um by 4 um mirrors into the ib node (0.46 pF at 2 nA). ib
       falls by 23 to 29 mV, I_B is about half its value through BOOST,
       and at the reset release ib is still 1.3 mV low at tt and 3.7 mV low
       (8 % of I_B) at ff_hot. The charge of the drains lifts gen2 by about
       0.1 V at the boost edge.
     - Wake error and boost ratio depend on a transient of I_B
     - A thin-oxide cascode holds each mirror drain near 0.2 V, and
       a vss shield now separates the ib and ibias lines, which coupled
       5.1 fF (design note 20). After 20 us of sleep from ACTIVE ib
       moves by at most 1.69 mV (ss_cold, wake on the extraction), 2.17 mV
       in the worst of 10 mismatch samples. After a long sleep, with gen1
       and gen2 near 0 V, ib dips at the first boost edge by more than
       3 mV, which fails the project row (``ib_long_sleep`` of
       signoff/pending).
     - ib_excursion (project row, wake bench, 20 us of sleep) at every
       corner, with wake and boost_off; no bench holds a long sleep
