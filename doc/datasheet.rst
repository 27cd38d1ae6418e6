=====================================================
SG13G2 capacitive-feedback transimpedance channel
=====================================================

1. Design
=========

The channel is a hard analog macro for IHP SG13G2 at 1.2 V. It reads a
contactless conductance probe on a waveguide of a silicon-photonics monitor
chip, excited from 100 kHz to 10 MHz, and turns the probe current into a
voltage with a transimpedance of 1/(2 pi f Cf), 318 kOhm at 1 MHz. A
two-stage Miller OTA holds in at the common-mode voltage vcm, and its output
returns to in through a 500 fF cap_cmim feedback capacitor Cf. The probe
reaches in through 1 pF, and the output drives 1 pF.

DC feedback is a tunable super-linear pseudo-resistor: two antiparallel
sg13_lv_pmos, each in its own n-well, driven through an rppd divider of ratio
N = 4 and gated by floating generators whose replica transistors carry the
bias current I_B. Its small-signal resistance Req is about 300 MOhm at
I_B = 2 nA, which sets a feedback time constant near 150 us, and it falls as
1/I_B. A DC input current of a nanoampere moves the output by a fraction of
the rail only, because the resistance falls as the voltage across it grows
(section 5.3).

The channel sleeps between control steps. In power-down every branch that
draws from vdd is cut, and out is parked at vss. On waking, a boost leg adds
15 x I_B to each generator, a reset switch holds Cf at its DC charge, and a
bypass recharges the vcm filter. The SystemVerilog sequencer
``wake_sequencer`` times the three phases from a 10 MHz clock, so the output
is within 5 mV of its DC point 20 us after sleep falls.

The macro holds five leaf cells and six standard cells that buffer the
control lines. The leaves are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Contents
   * - ota
     - NMOS input pair, PMOS mirror load, PMOS second stage, Miller Cc with
       rppd nulling resistor, sleep switches
   * - feedback
     - Cf, pseudo-resistor XM1 and XM2, replicas XMP1 and XMP2, divider R1
       to R3 from 10 kOhm units with sleep switches, reset switch
   * - bias_mirror
     - ibias diode and OTA bias line, thick-oxide ib diode and the two
       2 nA generator sinks
   * - boost_leg
     - two thick-oxide 15 x I_B mirrors steered into gen1 and gen2 or into
       vdd
   * - common_mode
     - rppd divider and 1 MOhm filter, tap vcm_ret, 5 pF filter capacitor,
       bypass switch, sleep switches

2. Pins
=======

The pins of ``channel`` and of ``wake_sequencer`` are listed in the following
table. The sequencer's outputs pd, boost and reset drive the channel's pins
of the same names.

.. list-table::
   :header-rows: 1
   :widths: 20 14 20 46

   * - Pin
     - Direction
     - Nominal
     - Function
   * - vdd, vss
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - one supply for analog and logic
   * - in
     - analog
     - vcm
     - probe input, virtual ground
   * - out
     - analog
     - vcm, 0.4 Vpp in band
     - output into 1 pF
   * - ib
     - bias, sunk
     - 2 nA
     - sets Req, keeps flowing in power-down
   * - ibias
     - bias, sunk
     - 10 uA
     - OTA reference, disconnected in power-down
   * - pd, reset, boost
     - input
     -
     - from the sequencer, 1 = asserted
   * - clk
     - input
     - 10 MHz
     - sequencer clock
   * - rst_n
     - input
     -
     - asynchronous reset of the sequencer, active low
   * - sleep
     - input
     -
     - power-down request, 1 = sleep, asynchronous
   * - boost_cycles[5:0]
     - input
     - 32
     - boost phase in clock cycles, static
   * - settle_cycles[5:0]
     - input
     - 48
     - settle phase in clock cycles, static
   * - ready
     - output
     -
     - 1 once the reset is released

The bias currents ib and ibias are sunk by the macro from a current source
of the chip, such as a PMOS mirror on a supply of its own. boost_cycles and
settle_cycles may change only while sleep is high.

3. Operating modes and timing
=============================

The sequencer has four states. A rising sleep sets SLEEP asynchronously,
whatever the state, and a falling sleep is taken in by a two-stage
synchroniser. The clock enters through one kit clock gate (sg13g2_slgcp_1)
that is open only in BOOST and SETTLE, so no register toggles in SLEEP or
ACTIVE. The states are listed in the following table, with their lengths at
10 MHz and the nominal counts.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 8 24 30

   * - State
     - pd
     - boost
     - reset
     - ready
     - Length
     - Channel
   * - SLEEP
     - 1
     - 0
     - 1
     - 0
     - while sleep is 1
     - every branch from vdd cut, out at vss
   * - BOOST
     - 0
     - 1
     - 1
     - 0
     - boost_cycles, 3.2 us
     - generators charged at 16 x I_B, loop closed through the reset switch
       with gain N, vcm filter bypassed
   * - SETTLE
     - 0
     - 0
     - 1
     - 0
     - settle_cycles, 4.8 us
     - generators relax to I_B with the reset still closed
   * - ACTIVE
     - 0
     - 0
     - 0
     - 1
     - until sleep rises
     - transimpedance amplifier

A count of 0 skips its phase. The timing of the wake-up is given in the next
table (wake bench, section 4).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event after sleep falls (10 MHz, counts 32 and 48)
     - Time
   * - end of BOOST
     - 3.41 us
   * - reset released, ready rises
     - 8.21 us
   * - output within 5 mV of its DC point
     - by 20 us at every corner

The sequencer is placed and routed by the stock OpenROAD flow for
ihp-sg13g2 (107 cells without fill on a 59.7 um square). Its timing with a
5 % derate is given in section 4.

4. Electrical characteristics
=============================

The corners are listed in the following table. The slow corners take the
passives (res, cap and hbt) at wcs and the fast corner at bcs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs

The rows of the specification are given in the following table, with the
least, typical (tt) and greatest value over the corners and the run that
made each. The supply bench runs the routed netlist of the sequencer from the
flow, built from the kit's standard-cell SPICE, on the channel's own vdd,
with clk at 10 MHz, so the power-down current includes the clock gate, the
leakage of the logic and the current that the boost leg steers into vdd. It
is 205.1 nA at 27 C and 1.2 V and 353 nA at 70 C and 1.32 V (run A). Every
bench feeds ib and ibias from PMOS mirrors on the channel's vdd, which the
supply meter leaves out.

.. electrical-table-start

..  The table below is written by tools/datasheet_table.py; edit the runs, not the table.

.. list-table::
   :header-rows: 1
   :widths: 26 15 8 8 8 8 11 10 6

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Source
     - Run
   * - largest deviation of the transimpedance from 1/(2 pi f 500 fF) from 100 kHz to 10 MHz, 1 pF source, extracted
     - every corner
     - 0.133
     - 0.133
     - 0.968
     - dB
     - at most 3
     - extraction
     - A
   * - low-frequency Req at I_B = 2 nA, untrimmed, slope of a DC sweep of the input current across zero
     - every corner
     - 285
     - 309
     - 351
     - MOhm
     - at least 100 and at most 1000
     - extraction
     - A
   * - low-frequency Req at I_B = 2 nA in every mismatch sample
     - ss_cold, ss_hot, 60 mismatch samples
     - 229
     - -
     - 391
     - MOhm
     - at least 100 and at most 1000
     - extraction
     - A
   * - input-referred current noise at 1 MHz from .noise, extracted
     - every corner
     - 82.0
     - 84.0
     - 96.0
     - fA/rtHz
     - at most 300
     - extraction
     - A
   * - output against its DC operating point 20 us after power-down is released, no input, sequencer acting
     - every corner
     - 0.266
     - 0.266
     - 1.40
     - mV
     - at most 5
     - extraction
     - A
   * - wake-up settling in every mismatch sample
     - ss_cold, ss_hot, 20 mismatch samples
     - 0.220
     - -
     - 0.666
     - mV
     - at most 5
     - extraction
     - A
   * - active supply current at typical
     - tt
     - 556
     - 556
     - 556
     - uA
     - at most 1200
     - extraction, logic from the kit's SPICE
     - A
   * - power-down supply current at 70 C, typical process
     - tt, temp 70, vdd 1.32
     - 353
     - 353
     - 353
     - nA
     - at most 1000
     - extraction, logic from the kit's SPICE
     - A
   * - model against transistors on transimpedance at 1 MHz
     - every corner
     - 0.00770
     - 0.0100
     - 0.0107
     - dB
     - at most 0.5
     - model against extraction
     - A
   * - transimpedance at 1 MHz against 1/(2 pi f 500 fF) in a transient after wake-up by the sequencer
     - tt
     - 0.134
     - 0.134
     - 0.134
     - dB
     - at most 1.5
     - extraction
     - A
   * - transimpedance at 1 MHz against 1/(2 pi f 500 fF) in a transient after wake-up by the sequencer
     - every corner
     - 0.134
     - 0.134
     - 0.969
     - dB
     - at most 1.5
     - extraction
     - A
   * - phase margin of the transimpedance loop, active, 1 pF source and 1 pF load
     - every corner
     - 83.2
     - 85.9
     - 89.9
     - deg
     - at least 45
     - extracted leaves, ideal top wiring
     - A
   * - phase margin of the loop while the reset switch is closed during wake-up
     - every corner
     - 83.6
     - 86.7
     - 90.4
     - deg
     - at least 45
     - extracted leaves, ideal top wiring
     - A
   * - failures of the self-checking sequencer bench around the model
     - Icarus, model parameters of tt
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL around the model
     - A
   * - sequencer outputs unknown after reset in Icarus
     - Icarus
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL in Icarus
     - A
   * - routing and DRC violations of the sequencer after the stock OpenROAD flow
     - slow and fast Liberty
     - 0
     - 0
     - 0
     - 
     - at most 0
     - routed netlist
     - A
   * - worst setup or hold slack at the slow corner with a 5% derate
     - slow Liberty, 1.08 V, 125 C
     - 0.395
     - 0.395
     - 0.395
     - ns
     - at least 0
     - routed netlist
     - A
   * - worst setup or hold slack at the fast corner with a 5% derate
     - fast Liberty, 1.32 V, -40 C
     - 0.135
     - 0.135
     - 0.135
     - ns
     - at least 0
     - routed netlist
     - A
   * - THD at 0.4 Vpp output and 1 MHz, no DC input, on transistors (stretch)
     - every corner
     - -74.8
     - -71.1
     - -68.5
     - dB
     - at most -40
     - extraction
     - A
   * - distance of the output from either rail with 2 nA of DC input and 0.4 Vpp at 1 MHz, on the model (stretch)
     - every corner
     - 0.118
     - 0.219
     - 0.259
     - V
     - at least 0.1
     - model
     - A
   * - THD with 2 nA of DC input and 0.4 Vpp at 1 MHz, on the model (stretch, missed)
     - every corner
     - -61.3
     - -57.5
     - -32.9
     - dB
     - at most -34
     - model
     - A
   * - output against its DC operating point 20 us after power-down is released, vcm at a rail when sleep falls
     - every corner, rail_level 0 and 1
     - 0.254
     - 0.254 to 0.276
     - 1.41
     - mV
     - at most 5
     - extraction
     - A
   * - off-current of the boost leg into gen1 or gen2, nodes held at a replica's rest voltage and 100 mV either side
     - every corner
     - 0.000808
     - 0.0145
     - 0.211
     - pA
     - at most 20
     - extracted leaves
     - A
   * - largest move of ib from its ACTIVE operating point, from sleep falling to 20 us later, after 20 us of sleep from ACTIVE; after a long sleep, with gen1 and gen2 near 0 V, ib dips at the first boost edge by more than 3 mV, which fails this row
     - every corner
     - 1.000
     - 1.68
     - 1.69
     - mV
     - at most 3
     - extraction
     - A
   * - voltage that the ibias pin needs at the 10 uA of its PMOS mirror, XSI and the diode XMB in series
     - every corner
     - 0.277
     - 0.346
     - 0.418
     - V
     - at most 0.6
     - extraction
     - A
   * - VDS less VDSAT of the OTA tail XM5 at the operating point; 30 mV covers mismatch (sigma 2.9 mV at ss_cold) and the soft edge of saturation in moderate inversion
     - every corner
     - 43.7
     - 146
     - 252
     - mV
     - at least 30
     - extraction
     - A
   * - VDS less VDSAT of the second-stage sink XM7 at the low peak of a 0.4 Vpp output swing; 30 mV covers mismatch as for tail_margin
     - every corner
     - 179
     - 258
     - 302
     - mV
     - at least 30
     - extraction
     - A

The runs named in the last column are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command and netlist
   * - A
     - signoff run signoff/channel.toml in .ci/run on a clean clone, commit deea90d, 2026-12-25: every bench on the extraction of channel (stability with extracted leaves, supply with the routed sequencer from the kit's standard-cell SPICE), the model benches with parameters from the extraction, the sequencer flow
.. electrical-table-end

5. Main curves
==============

The curves are drawn by ``tools/curves.py`` from the records that the benches
write next to their logs. ``make curves`` runs each bench with
``signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0`` on the
extraction of the drawn channel, gathers the records in build/curves and
writes the plots. The plots and figures below come from its run of
2026-12-24, before the repairs of design notes 20 and 21, and have not been
repeated on the repaired channel, whose rows are in section 4. Every run
was at tt, except the transimpedance, which ran at all four corners.

5.1 Transimpedance
------------------

The transimpedance from the probe source through 1 pF follows the ideal
1/(2 pi f 500 fF) over the band. At the slow and fast corners the curves
shift by the +-10 % of the cap_cmim corners, which moves Cf. The largest
deviation over 100 kHz to 10 MHz was 0.11 dB at tt and 0.94 dB at ss_hot
in that run (0.13 and 0.97 dB on the repaired channel, section 4).

.. image:: plots/transimpedance.png
   :alt: Transimpedance against frequency at tt, ss_cold, ss_hot and ff_hot

.. image:: plots/transimpedance_deviation.png
   :alt: Deviation of the transimpedance from the ideal line at four corners

5.2 Input noise
---------------

The input-referred current noise from .noise at tt is 79.6 fA/rtHz at
1 MHz. Above a few megahertz it rises with frequency, because the OTA's
voltage noise acts on the capacitance at in.

.. image:: plots/noise.png
   :alt: Input-referred current noise against frequency at tt

5.3 DC transfer
---------------

The DC sweep of the input current over +-2 nA, up and back down, shows the
super-linear pseudo-resistor. The slope at zero is 304 MOhm, and at +-2 nA
the output has moved only 0.26 V, where a linear 300 MOhm would need 0.6 V.
The two directions lie on one curve (hysteresis below 0.001 mV).

.. image:: plots/transfer.png
   :alt: Output against DC input current from -2 nA to 2 nA at tt

5.4 Req against I_B
-------------------

Req was measured at ten values of I_B from 20 pA to 20 nA with a test
current of I_B/100 about zero (``benches/req_tune.sp`` in
``benches/curves.toml``). It follows 1/I_B within 2.2 % from 200 pA to
20 nA. Below 200 pA it falls under the 1/I_B line (-8 % at 100 pA, -41 % at
20 pA, 18.3 GOhm), and the output at zero current rises by 37 mV, which
fits a few picoamperes of leakage flowing through the pseudo-resistor.

.. image:: plots/req_tune.png
   :alt: Req against I_B from 20 pA to 20 nA at tt

The values are given in the following table.

.. list-table::
   :header-rows: 1

   * - I_B (nA)
     - 0.02
     - 0.05
     - 0.1
     - 0.2
     - 0.5
     - 1
     - 2
     - 5
     - 10
     - 20
   * - Req (MOhm)
     - 18260
     - 10160
     - 5681
     - 2993
     - 1224
     - 615.7
     - 308.9
     - 124.2
     - 62.48
     - 31.59

5.5 Wake-up
-----------

The wake transient is the wake bench at tt: the sequencer in d_cosim drives
the drawn channel, and sleep falls at 20 us. out rests at vss in
power-down, rises in BOOST, where the loop has gain N, and is at its DC
point when the reset is released at 28.21 us. The error 20 us after sleep
falls is 0.60 mV at tt.

.. image:: plots/wake.png
   :alt: Wake transient at tt with pd, boost, reset and ready

6. Layout
=========

The macro is 180 um by 213 um (0.0383 mm2). Each leaf and the top cell are
drawn by a Magic Tcl script of their own in ``layout/``, from the kit's
device generators and wires at given coordinates. The analog pins are on the
west edge (in on Metal3, out on Metal4, ib and ibias on Metal2), the control
pins pd, reset and boost on the east edge (Metal3), and vdd and vss are 8 um
Metal3 straps along the north and south edges. The straps run the whole
width of the macro, so channels placed side by side join their supplies by
abutment. A substrate ring encloses the macro.

The LEF abstract (``build/layout/channel.lef``, written by Magic) gives the
use and direction of every pin, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Pin
     - Direction
     - Use
   * - vdd
     - INOUT
     - POWER
   * - vss
     - INOUT
     - GROUND
   * - in
     - INOUT
     - ANALOG
   * - out
     - OUTPUT
     - ANALOG
   * - ib, ibias
     - INPUT
     - ANALOG
   * - pd, reset, boost
     - INPUT
     - SIGNAL

.. image:: plots/channel_layout.png
   :alt: Layout of channel

Matching follows the circuit. M1 is the centre finger of twelve MP1 fingers
in one well on vp, and M2 sits in a small well of its own between two wells
of six MP2 fingers. The divider is one interdigitated row of 10 kOhm rppd
units, so N is a count of units. The OTA's input pair is ABBA with dummies.
in, vp, gen1 and gen2 are short, shielded by vss, and clear of every control
line. The checks of the drawn macro are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Check
     - Result
   * - DRC, the kit's KLayout deck (``signoff run signoff/channel_layout.toml``)
     - no violation in any leaf or in channel
   * - LVS, the same run
     - every leaf and channel match
   * - wiring capacitance of the extraction of channel
     - 1411 fF
   * - largest drawn coupling from a control line to in, vp, gen1 or gen2
       (``make coupling``)
     - 0.057 fF, reset to in
   * - largest distance from an N+ area outside a well to a substrate tie
       (LU.b, ``make rules``)
     - 8.91 um, at most 20 um

7. Crossings of the ranges
==========================

The run below was made before the repair of the OTA tail, the ibias pin and
the boost leg (design notes 20 and 21) and has not been repeated on the
repaired channel. ``make crossings`` runs the shortest bench of each block outside CI at
corners where the ranges cross: the passives at wcs and bcs against tt, ss at
1.08 V and 0 C with bcs passives, ff at 1.32 V and 70 C with wcs passives,
and the corners of section 4 at the other end of the supply or temperature
range. Its run of 2026-12-24 on the extraction met 39 of its 40 runs. The
wake run at ff_hot and 1.08 V printed a settle error of 0.044 mV, which
signoff did not judge, because a figure that small looked as if it lacked
its unit's prefix. The wake benches now declare the figure as printed, and
that point, rerun alone, met the row at 0.044 mV. The ac deck of that run
ended its band just below the 10 MHz point (fixed since), which can read
the deviation at the slow and fast corners up to 0.003 dB low. The worst
values are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Worst
     - Where
   * - phase margin, active
     - 83.4 deg
     - tt with bcs passives, ff_hot at 1.08 V
   * - phase margin, reset closed
     - 83.9 deg
     - tt with bcs passives, ff_hot at 1.08 V
   * - Req at 2 nA
     - 281.1 to 350.6 MOhm
     - ff_hot at 0 C, ss_hot at 1.32 V
   * - sink headroom
     - 146 mV
     - ss, bcs passives, 1.08 V, 0 C
   * - transimpedance deviation, 100 kHz to 10 MHz
     - 0.92 dB
     - tt with wcs passives
   * - input noise at 1 MHz
     - 89.2 fA/rtHz
     - ff_hot at 1.08 V
   * - wake error 20 us after sleep falls
     - 1.39 mV
     - ss_hot at 1.32 V
   * - wake error, the run that was not judged
     - 0.044 mV
     - ff_hot at 1.08 V

8. Limits of use
================

The figures of this section carry no limit. They come from the benches of
``benches/limits.toml``, which ``make -j4 limits`` runs outside CI on the
flat extraction of the drawn channel at each corner, and which write a
table of every figure to build/limits/summary.txt. The figures below are
from its run of 2026-12-25 at commit fbcadd6, which holds the circuit and
layout of this datasheet. The wake benches' clock was cut to 110 periods
around the wake (commit a797195) while that run was under way, so its later
wake runs had the shorter clock. The channel has no clock pin, and the
sequencer holds ACTIVE once the clock stops.

8.1 Compliance of the bias pins
-------------------------------

The bias pins sink their currents into diode-connected devices, so each
pin sits at a voltage set by its current. The source of the chip must
deliver the current at that voltage or above it. The compliance bench feeds
each pin from an ideal source and sweeps it (ib from 0.1 to 4 nA, ibias
from 1 to 20 uA). The next table gives the pin voltage at the nominal
current, the headroom that leaves a source on the same vdd, and the share
of the nominal current that arrives if the source cannot rise above 50 mV
below the nominal pin voltage.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - ib pin at 2 nA
     - ib headroom
     - ib at 50 mV less
     - ibias pin at 10 uA
     - ibias headroom
     - ibias at 50 mV less
   * - tt
     - 0.427 V
     - 0.773 V
     - 24.5 %
     - 0.344 V
     - 0.856 V
     - 39.4 %
   * - ss_cold
     - 0.509 V
     - 0.571 V
     - 21.3 %
     - 0.417 V
     - 0.663 V
     - 43.9 %
   * - ss_hot
     - 0.404 V
     - 0.676 V
     - 30.1 %
     - 0.374 V
     - 0.706 V
     - 47.1 %
   * - ff_hot
     - 0.315 V
     - 1.005 V
     - 29.7 %
     - 0.274 V
     - 1.046 V
     - 42.8 %

A user must feed ib and ibias from sources that stay in saturation up to
0.55 V (ib) and 0.45 V (ibias) at 1.08 V, for example PMOS mirrors on the
channel's vdd whose saturation voltage is under 0.5 V. Every bench of the
channel feeds both pins in that way (benches/rig.inc), and the ac bench
prints both pin voltages at every corner in CI (project row ibias_pin, at
most 0.6 V).

8.2 Supply rejection
--------------------

The psrr bench puts a small ripple on vdd and divides the output by the
transimpedance at the same frequency, which gives the input current that
would make the same output, in nA per volt of ripple. The first figure has
the ripple on the bias mirrors of the bench as well, as they sit on vdd.
The second has it on the channel's vdd alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 kHz, channel alone
     - 1 MHz, channel alone
     - 10 MHz, channel alone
   * - tt
     - 132 nA/V
     - 295 nA/V
     - 7.0 uA/V
     - 132 nA/V
     - 297 nA/V
     - 7.1 uA/V
   * - ss_cold
     - 115 nA/V
     - 282 nA/V
     - 8.0 uA/V
     - 115 nA/V
     - 284 nA/V
     - 8.1 uA/V
   * - ss_hot
     - 114 nA/V
     - 274 nA/V
     - 9.1 uA/V
     - 114 nA/V
     - 276 nA/V
     - 9.2 uA/V
   * - ff_hot
     - 152 nA/V
     - 308 nA/V
     - 6.3 uA/V
     - 152 nA/V
     - 309 nA/V
     - 6.3 uA/V

At 1 MHz, 1 mV of ripple on vdd reads as about 0.3 pA at the input,
against a probe current of 0.63 uA at 0.4 Vpp. Above 1 MHz the rejection
falls with the loop gain, and 1 mV at 10 MHz reads as 9 pA. A user must
keep the channel's vdd clean at the excitation frequency and its
harmonics, for example with its own decoupling, and should not let a
switching supply put ripple at or near the probe frequency.

8.3 Recovery from an input overload
-----------------------------------

The overload bench drives 2 uA into or out of in for 5 us, three times the
peak probe current of a 0.4 Vpp output, which holds out at a rail, and
releases it. The pseudo-resistor returns the charge left on Cf slowly. The
next table gives the time from the release until out stays within 50 mV and
within 5 mV of its value before the overload.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Low rail, 50 mV
     - Low rail, 5 mV
     - High rail, 50 mV
     - High rail, 5 mV
   * - tt
     - 223 us
     - 583 us
     - 242 us
     - 603 us
   * - ss_cold
     - 210 us
     - 573 us
     - 234 us
     - 601 us
   * - ss_hot
     - 299 us
     - 750 us
     - 343 us
     - 798 us
   * - ff_hot
     - 207 us
     - 512 us
     - 219 us
     - 523 us

A user who can overload the input must wait 0.8 ms after the overload ends
before trusting the output to 5 mV, or put the channel through a sleep and
wake (section 3), whose reset switch discharges Cf. The second way was not
run as a bench after an overload.

8.4 Wake with a non-quiet input
-------------------------------

The wake row (section 4) is met with no input. A steady current into in
moves the output by Req times that current, and the channel reaches that
new point only with the time constant Req Cf (about 150 us), so after the
reset is released the output creeps towards it long after the 20 us of the
row. The wake_dc bench wakes the channel with a steady input current
present from the start and judges the output 20 us after sleep falls
against the ACTIVE operating point with the same current. A search of
halvings (tools/limits.py) gives the largest current into and out of in for
which the wake row's 5 mV still holds, as listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - Largest current into in
     - Largest current out of in
   * - tt
     - 17.78 pA
     - 15.4 pA
   * - ss_cold
     - 15.4 pA
     - 17.78 pA
   * - ss_hot
     - 11.55 pA
     - 15.4 pA
   * - ff_hot
     - 23.71 pA
     - 13.34 pA

The search halves the step between a current that holds and one that
fails, so the true limit lies below the next step up (at most 16 % above
each figure). At 100 pA the error was 26 to 32 mV at tt, ss_cold and ss_hot.

A probe excited through the wake is worse. The wake_excited bench drives
0.1 V at 1 MHz through the 1 pF probe (0.4 Vpp at out) from the start of
the run, and the reset is released at a phase of the excitation set by the
start phase. The charge of Cf at that instant is held, so the mean of out
20 us after sleep falls is offset by up to the amplitude of the output
swing, with a sign that follows the phase of the release, as the next table
shows (mean of out over its last two periods against the quiet operating
point).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Phase of the release
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 13 deg
     - -3 mV
     - -49 mV
     - -28 mV
     - +8 mV
   * - 73 deg
     - +134 mV
     - +74 mV
     - +110 mV
     - +151 mV
   * - 133 deg
     - +136 mV
     - +118 mV
     - +137 mV
     - +142 mV
   * - 193 deg
     - +1 mV
     - +54 mV
     - +29 mV
     - -13 mV
   * - 253 deg
     - -139 mV
     - -64 mV
     - -109 mV
     - -158 mV
   * - 313 deg
     - -140 mV
     - -115 mV
     - -137 mV
     - -150 mV

With the excitation started at 30 us, 1.8 us after ready, the offset is
-0.27 mV at tt, 0.37 mV at ss_cold, 0.97 mV at ss_hot and -1.47 mV at
ff_hot. A user must therefore keep the probe's excitation off until ready
is high and keep the steady input current within the limits of the first
table through the wake. An excitation that must run through a wake leaves
an offset that decays with Req Cf, so the output must not be trusted until
about 1 ms after ready.

9. Limits of the data
=====================

Every figure in this datasheet comes from simulation. None is measured on
silicon. The simulations leave out the following.

- The extraction of the drawn channel is Magic's, with capacitance only.
  Wire resistance is not extracted, and Magic's SG13G2 extraction leaves out
  the well capacitance, so the junctions of the wells on in and vp are not in
  the netlist that the benches simulate.
- The stability deck opens the loop in a probed copy of the top level. Its
  leaves are extracted and its top-level wires are ideal. The boost_off
  bench runs the extracted bias_mirror and boost_leg alone.
- The corners are tt and three extremes of process, supply and temperature
  (section 4), and ``make crossings`` adds the crossings of section 7. The
  mismatch rows take 30 fixed-seed samples for Req and 10 for the wake-up at
  ss_cold and ss_hot each. ``make mismatch`` took 300 samples of Req at each
  of the two corners before the repairs of design notes 20 and 21 (least 226.2 MOhm, greatest 423.7 MOhm), outside CI.
- The curves of section 5 other than the transimpedance are at tt only. Req
  against I_B is measured about zero input current only.
- The wake and function benches run the sequencer's RTL in ngspice's d_cosim,
  which draws no supply current and has no gate delays. The supply bench runs
  the gate-level netlist of the flow instead (section 4).
- The sequencer's timing comes from the flow's own extraction of the routed
  block, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.
- The THD with 2 nA of DC input (a stretch row) comes from the real-number
  model, which agrees with the transistors within 0.0078 dB on the
  transimpedance at 1 MHz. It misses -34 dB at ss_hot only (-31.8 dB with 2 nA
  drawn out of in), because the mean output then sits at 0.76 V and the
  0.4 Vpp swing peaks 0.125 V under the 1.08 V rail, where the output stage
  has begun to bend.
- The bias currents ib and ibias come from PMOS mirrors on the channel's own
  vdd, fed by ideal references of 2 nA and 10 uA. A generator on the chip
  adds its own spread and noise, which these benches leave out. Section 10
  runs eight channels on the bank's generator.

10. Bank of eight channels
==========================

The bank places eight channels beside one bias generator ``bias_gen`` and
one sequencer ``bank_sequencer``. The generator's weak-inversion beta
multiplier makes I_P = U_T ln(8)/R_S from fourteen rppd units, and each
channel receives its own I_B = (ib_code + 1)/8 x 2 nA at 27 C and its own
10 uA of ibias from PMOS slices, both proportional to absolute temperature.
U_T then cancels in Req, which follows an rppd resistance. The core and the
I_B path stay on in sleep, and the ibias path follows pd. The sequencer
holds SLEEP for 2^bias_exp clock cycles after rst_n and after every change
of ib_code, because each channel's ib node charges at I_B alone.

The generator and the bank are not drawn yet. Every bank bench runs the
eight channels on the extraction of the drawn channel and the generator from
its schematic, with each ib and ibias wire as an estimated pi section
(Metal2 between two vss shields, 0.17 fF/um and 0.3 Ohm/um, 157 to
1648 um), and the supplies through 0.5 Ohm and 1 nH each. The runs named in
this section are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - What was run
     - Netlist
   * - B
     - ``signoff run signoff/bank.toml`` of ``.ci/run`` on a clean clone at
       commit c20baef, 2026-12-25
     - eight extracted channels, generator schematic
   * - C
     - ``make bank_curves`` (benches/bank_curves.toml) at commit 0f44070,
       on the generator of commit 0b1e9e9, whose I_B path is that of the
       bank in run B (the later change of the ibias sink from 26 to 25
       units does not enter I_B)
     - one extracted channel on the generator schematic, one on bench
       mirrors
   * - D
     - ``signoff sim benches/generator.toml bias_gen`` at each corner, at
       commit 17df324
     - generator schematic into bench loads

10.1 Electrical characteristics
-------------------------------

The rows of the bank are given in the following table, with the least,
typical (tt) and greatest value over the corners of section 4 (run B).
bank_crosstalk is the project's own row.

.. bank-table-start

..  The table below is written by tools/datasheet_table.py; edit the runs, not the table.

.. list-table::
   :header-rows: 1
   :widths: 26 15 8 8 8 8 11 10 6

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Unit
     - Limit
     - Source
     - Run
   * - worst channel's transimpedance at 1 MHz against 1/(2 pi f 500 fF) after the sequencer wakes all eight, on-chip bias
     - tt
     - 0.140
     - 0.140
     - 0.140
     - dB
     - at most 1.5
     - eight extracted channels, generator schematic
     - B
   * - worst channel's transimpedance at 1 MHz against 1/(2 pi f 500 fF) after the sequencer wakes all eight, on-chip bias
     - every corner
     - 0.140
     - 0.140
     - 0.975
     - dB
     - at most 1.5
     - eight extracted channels, generator schematic
     - B
   * - least Req of the eight channels at the nominal ib_code, untrimmed, from the on-chip generator
     - every corner
     - 234
     - 303
     - 341
     - MOhm
     - at least 100
     - eight extracted channels, generator schematic
     - B
   * - greatest Req of the eight channels at the nominal ib_code, untrimmed, from the on-chip generator
     - every corner
     - 234
     - 303
     - 342
     - MOhm
     - at most 1000
     - eight extracted channels, generator schematic
     - B
   * - least Req of the eight channels at the nominal ib_code in every mismatch sample
     - ss_cold, ss_hot, 20 mismatch samples
     - 290
     - -
     - 332
     - MOhm
     - at least 100
     - eight extracted channels, generator schematic
     - B
   * - greatest Req of the eight channels at the nominal ib_code in every mismatch sample
     - ss_cold, ss_hot, 20 mismatch samples
     - 338
     - -
     - 419
     - MOhm
     - at most 1000
     - eight extracted channels, generator schematic
     - B
   * - worst channel's output against its DC operating point 20 us after power-down is released, no input, sequencer acting, on-chip bias
     - every corner
     - 0.258
     - 0.433
     - 2.10
     - mV
     - at most 5
     - eight extracted channels, generator schematic
     - B
   * - active supply current per channel, the generator and the logic shared among eight
     - tt
     - 560
     - 560
     - 560
     - uA
     - at most 1200
     - eight extracted channels, generator schematic, logic from the kit's SPICE
     - B
   * - power-down supply current per channel at 70 C, the generator and the logic shared among eight
     - tt, temp 70, vdd 1.32
     - 590
     - 590
     - 590
     - nA
     - at most 1000
     - eight extracted channels, generator schematic, logic from the kit's SPICE
     - B
   * - largest error of any channel's generator-sink current against its final value at the end of the bias-settle count, after supply ramps of 1 us and 1 ms, ib_code 0, 7 and 15
     - every corner
     - 0.000123
     - 0.000123
     - 0.00533
     - %
     - at most 5
     - generator schematic into the extracted bias_mirror and boost_leg
     - B
   * - failures of the self-checking bank sequencer bench
     - Icarus
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL in Icarus
     - B
   * - bank sequencer outputs unknown after reset in Icarus
     - Icarus
     - 0
     - 0
     - 0
     - 
     - at most 0
     - RTL in Icarus
     - B
   * - routing, antenna and electrical violations of the bank sequencer after the stock OpenROAD flow
     - slow and fast Liberty
     - 0
     - 0
     - 0
     - 
     - at most 0
     - routed netlist
     - B
   * - worst setup or hold slack of the bank sequencer at the slow corner with a 5% derate
     - slow Liberty, 1.08 V, 125 C
     - 0.403
     - 0.403
     - 0.403
     - ns
     - at least 0
     - routed netlist
     - B
   * - worst setup or hold slack of the bank sequencer at the fast corner with a 5% derate
     - fast Liberty, 1.32 V, -40 C
     - 0.136
     - 0.136
     - 0.136
     - ns
     - at least 0
     - routed netlist
     - B
   * - 1 MHz at the worst quiet output against the aggressor's 0.4 Vpp, channel 3 driven alone after the sequencer wakes all eight
     - every corner
     - -70.1
     - -69.2
     - -68.0
     - dB
     - at most -60
     - eight extracted channels, generator schematic
     - B

The runs named in the last column are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command and netlist
   * - B
     - signoff run signoff/bank.toml of .ci/run on a clean clone at commit c20baef
.. bank-table-end

10.2 Req against temperature
----------------------------

Req of one channel on the generator at code 7 is plotted against
temperature beside one on a fixed 2 nA, both at ss and 1.08 V with the wcs
passives (run C). On the generator Req falls from 340.1 to 335.3 MOhm
(-1.4 %) from 0 to 70 C, and on the fixed 2 nA it rises from 285.5 to
350.7 MOhm (+22.9 %). The generator's I_B rises by 1.252 to 1.254 times over
the same range at every corner (run D).

.. image:: plots/bank_req_temperature.png

10.3 Req against ib_code
------------------------

Req of one channel on the generator is plotted against ib_code at tt (run
C). Codes 2 to 15 fall inside the window of 100 MOhm to 1 GOhm, from
798.9 MOhm at code 2 to 152.1 MOhm at code 15. Code 0 gives 2277 MOhm and
code 1 1187 MOhm. In run C Req is the slope of the output over plus and
minus 20 pA, which at code 0 spans about 46 mV and is a chord of the
super-linear curve rather than its slope at zero.

.. image:: plots/bank_req_code.png

10.4 Bias settle
----------------

The generator's sinks in each channel settle after power-up as given in the
next table (bias_start, run B): the time after the supply ramp at which the
last of the sixteen gen1 and gen2 sinks comes within 5 % of its final
current, and the largest error at the end of the count of 2^15 cycles at
10 MHz (3.28 ms). Each is the worst of ramps of 1 us and 1 ms and codes 0, 7
and 15, and code 0 after the 1 us ramp is the slowest at every corner. The
final current comes from an operating point of the powered bank at the same
code.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Last sink within 5 %
     - Error at the end of the count
     - Limit of the error
   * - tt
     - 1688 us
     - 0.00012 %
     - 5 %
   * - ss_cold
     - 2449 us
     - 0.0053 %
     - 5 %
   * - ss_hot
     - 1635 us
     - 0.00014 %
     - 5 %
   * - ff_hot
     - 978 us
     - 0.00026 %
     - 5 %

A change of ib_code restarts the count. The slowest settle stays inside the
default count of 3.28 ms, and a count of 2^14 cycles (1.64 ms) would not
cover code 0 at ss_cold.

10.5 Supply currents
--------------------

The supply currents are given in the next table. The bank's figures are the
whole bank's supply current divided by eight, with the routed
bank_sequencer from the flow and clk at 10 MHz (bank_supply, run B), so
they include an eighth of the generator and of the logic. The generator's
own current is from run D.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Current
     - Condition
     - Value
     - Run
   * - Bank, active, per channel
     - tt, 27 C, 1.2 V
     - 559.8 uA (limit 1200 uA)
     - B
   * - Bank, sleep, per channel
     - tt, 70 C, 1.32 V
     - 589.5 nA (limit 1000 nA)
     - B
   * - bias_gen, active
     - tt, 27 C, 1.2 V
     - 83.2 uA (67.1 to 107.5 uA over the corners)
     - D
   * - bias_gen, sleep
     - tt, 27 C, 1.2 V
     - 1.07 uA
     - D
   * - bias_gen, sleep
     - tt, 70 C, 1.32 V
     - 1.23 uA
     - D
   * - One channel alone with its wake_sequencer, active
     - tt, 27 C, 1.2 V
     - 556.4 uA
     - A
   * - One channel alone with its wake_sequencer, sleep
     - tt, 70 C, 1.32 V
     - 353 nA
     - A

The sleep current of the bank per channel exceeds that of the channel alone
by about 240 nA, of which 150 nA is an eighth of the generator's sleep
current (run D). The rest lies between an eighth of the routed
bank_sequencer with its clock tree and the channel's own wake_sequencer,
which were not measured apart. bank_supply simulates
channel 0 beside the generator and the routed sequencer, with the other
seven slices into loads at channel 0's pin voltages, and takes the bank's
current as the supply's current plus seven times channel 0's own meter,
which holds at tt where the channels are identical.

10.6 Limits of the bank data
----------------------------

The bank's figures leave out the following.

- bias_gen and the bank are not drawn. The generator is simulated from its
  schematic and every ib and ibias wire is an estimate, so the drawn
  coupling of the ib wires to the ibias and control lines (0.2 fF aim) is
  not in any figure yet.
- bank_req reads Req at codes 7 and 15 as the transimpedance at 0.1 Hz at
  the operating point. Code 0 is not measured on the bank, because no
  operating point of eight channels on the generator was found there with
  KLU. Section 10.3 gives code 0 on one channel.
- The mismatch of the bank is taken over 10 fixed-seed samples of bank_req
  at ss_cold and ss_hot each. The other bank rows are judged without
  mismatch.
- bank_supply simulates channel 0 beside the generator and the routed
  sequencer, and counts the seven other channels as copies of channel 0,
  which holds at tt only. Its sleep run is made at 1.32 V and its ACTIVE
  run at 1.2 V.
- The seven quiet outputs of bank_function carry the aggressor's 1 MHz at
  the same level within 0.01 dB, which points to a path common to them. The
  shared supply and the generator's gate lines both carry about 20 uV at
  1 MHz at tt (a scratch copy of bank_function that also saved those
  nodes), and which of them dominates was not isolated.
- bias_start runs the generator into the drawn bias_mirror and boost_leg of
  eight channels with their ib wires, not into whole channels.
