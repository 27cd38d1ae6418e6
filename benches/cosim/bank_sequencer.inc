* -----------------------------------------------------------------------------
* bank_sequencer.inc    bank_sequencer RTL in d_cosim with Icarus
* -----------------------------------------------------------------------------
* The deck defines vdd and drives clk_a, rst_n_a, sleep_a, code0_a to code3_a
* and exp0_a to exp3_a. The image $ROOT/build/rtl/bank_sequencer_cosim.vvp is
* built by `make rtl`.
*
* ngspice lowercases the sim_args path, so $ROOT must be replaced by a path
* without capitals. Icarus runs once per ngspice process, so a deck that
* includes this file can run only one analysis (an op counts), and it can't
* include sequencer.inc as well.

* Input bridges, threshold at vdd/2
abseq_in
+ [clk_a rst_n_a sleep_a code3_a code2_a code1_a code0_a exp3_a exp2_a exp1_a exp0_a]
+ [bseq_clk bseq_rst_n bseq_sleep bseq_code3 bseq_code2 bseq_code1 bseq_code0
+  bseq_exp3 bseq_exp2 bseq_exp1 bseq_exp0]
+ bseq_adc
.model bseq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Counts 32 (boost) and 48 (settle)
abseq_one  bseq_one  bseq_pullup
abseq_zero bseq_zero bseq_pulldown
.model bseq_pullup   d_pullup
.model bseq_pulldown d_pulldown

* Sequencer RTL, MSB first as in rtl/bank_sequencer_cosim.sv
abseq
+ [bseq_clk bseq_rst_n bseq_sleep
+  bseq_code3 bseq_code2 bseq_code1 bseq_code0
+  bseq_exp3  bseq_exp2  bseq_exp1  bseq_exp0
+  bseq_one  bseq_zero bseq_zero bseq_zero bseq_zero bseq_zero
+  bseq_one  bseq_one  bseq_zero bseq_zero bseq_zero bseq_zero]
+ [bseq_pd bseq_boost bseq_reset bseq_ready bseq_ibc3 bseq_ibc2 bseq_ibc1 bseq_ibc0]
+ bseq_rtl
.model bseq_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/bank_sequencer_cosim.vvp"]

* Output bridges, 1 ns edges
abseq_out
+ [bseq_pd bseq_boost bseq_reset bseq_ready bseq_ibc0 bseq_ibc1 bseq_ibc2 bseq_ibc3]
+ [pd_a boost_a reset_a ready_a ibc0_a ibc1_a ibc2_a ibc3_a]
+ bseq_dac
.model bseq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
