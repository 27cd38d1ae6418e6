=====================
Channel design notes
=====================

Each note records a design failure met on the way, its cause and its fix.
Figures come from the schematic (xschem netlists of the leaves under the
hand-written top level) unless a note says otherwise. Scratch runs are named
as such. Every other figure is from the project's benches run by
``signoff sim signoff/channel.toml BENCH``.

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
