* -----------------------------------------------------------------------------
* sequencer.inc    wake_sequencer RTL in d_cosim with Icarus
* -----------------------------------------------------------------------------
* The deck defines vdd and drives clk_a, rst_n_a and sleep_a. The image
* $ROOT/build/rtl/wake_sequencer_cosim.vvp is built as in README.md.
*
* ngspice lowercases the sim_args path, so $ROOT must be replaced by a path
* without capitals. Icarus runs once per ngspice process, so a deck that
* includes this file can run only one analysis (an op counts).

* Input bridges, threshold at vdd/2
aseq_in [clk_a rst_n_a sleep_a] [seq_clk seq_rst_n seq_sleep] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Counts 32 (boost) and 48 (settle)
aseq_one  seq_one  seq_pullup
aseq_zero seq_zero seq_pulldown
.model seq_pullup   d_pullup
.model seq_pulldown d_pulldown

* Sequencer RTL, MSB first as in rtl/wake_sequencer_cosim.sv
aseq
+ [seq_clk seq_rst_n seq_sleep
+  seq_one  seq_zero seq_zero seq_zero seq_zero seq_zero
+  seq_one  seq_one  seq_zero seq_zero seq_zero seq_zero]
+ [seq_pd seq_boost seq_reset seq_ready]
+ seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/wake_sequencer_cosim.vvp"]

* Output bridges, 1 ns edges
aseq_out [seq_pd seq_boost seq_reset seq_ready] [pd_a boost_a reset_a ready_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
