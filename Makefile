# ---------------------------------------------------------------
# Makefile  netlists, sequencer image, benches and sign-off
# ---------------------------------------------------------------

CELLS   := ota feedback bias_mirror boost_leg common_mode

# the bank's bias generator, schematic only until it is drawn
GENERATOR_CELLS := bias_core bias_dac bias_slice
PYTHON  ?= python3
SIGNOFF ?= signoff
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Python for the measurement code: the machine's own python3 where it has
# every module, else a virtual environment in build/venv, first on PATH so
# that the benches' scripts find it too
PY_MODULES := numpy pytest klayout matplotlib
PY_READY   := $(shell python3 -c 'import numpy, pytest, klayout, matplotlib' > /dev/null 2>&1 && echo yes)
ifneq ($(PY_READY),yes)
PYENV := build/venv/ready
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif

SCHEMATICS := $(CELLS:%=cells/%.sch) $(GENERATOR_CELLS:%=cells/%.sch)
NETLISTS   := $(CELLS:%=build/netlist/%.spice) $(GENERATOR_CELLS:%=build/netlist/%.spice)
COSIM      := build/rtl/wake_sequencer_cosim.vvp
BANK_COSIM := build/rtl/bank_sequencer_cosim.vvp
LAYOUTS    := $(CELLS:%=build/layout/%.gds) build/layout/channel.gds

FLOW_NETLIST := build/flow/results/ihp-sg13g2/wake_sequencer/base/6_final.v
SEQUENCER_GL := build/flow/wake_sequencer_gl.spice
BANK_NETLIST := build/flow/results/ihp-sg13g2/bank_sequencer/base/6_final.v
BANK_GL      := build/flow/bank_sequencer_gl.spice

.PHONY: all schematics netlist rtl layout flow wake_flow bank_flow rules coupling function test pytest signoff crossings mismatch curves bank_curves limits clean
.SECONDARY: $(SCHEMATICS) $(CELLS:%=cells/%.sym) $(GENERATOR_CELLS:%=cells/%.sym)

all: function

# virtual environment, only where the machine's python3 lacks a module
build/venv/ready:
	python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PY_MODULES)
	touch $@

# leaf schematics from their hand-written sources
schematics: $(SCHEMATICS)

cells/%.sch cells/%.sym: cells/%.net tools/leaf_schematic.py | $(PYENV)
	$(PYTHON) tools/leaf_schematic.py $<

# xschem netlists
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym | $(PYENV)
	@mkdir -p $(@D)
	$(PYTHON) tools/leaf_schematic.py --netlist $< -o $(@D)

# leaf layouts from their Magic scripts; the marker step runs on every GDS
# because Magic leaves EXTBlock off the rppd devices
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl | $(PYENV)
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "$<: no GDS written" >&2; exit 1; }
	$(PYTHON) tools/add_extblock.py $@

build/layout/channel.gds: $(CELLS:%=build/layout/%.gds)

# the two rules that the project measures itself on the drawn channel
rules: build/layout/channel.gds | $(PYENV)
	$(PYTHON) tools/rule_check.py $< --cell channel

# drawn coupling from the control lines to in, vp, gen1 and gen2
coupling: netlist build/layout/channel.gds | $(PYENV)
	$(SIGNOFF) extract signoff/channel_layout.toml channel
	$(PYTHON) tools/coupling.py build/extracted/channel.spice

# sequencer images for d_cosim; the old image goes first, since the filter
# on the compiler's messages hides its exit status
rtl: $(COSIM) $(BANK_COSIM)

$(COSIM): rtl/wake_sequencer_cosim.sv rtl/wake_sequencer.sv
	@mkdir -p $(@D)
	@rm -f $@
	iverilog -g2012 -s wake_sequencer_cosim -o $@ $^ \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2>&1 | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

$(BANK_COSIM): rtl/bank_sequencer_cosim.sv rtl/bank_sequencer.sv rtl/wake_sequencer.sv
	@mkdir -p $(@D)
	@rm -f $@
	iverilog -g2012 -s bank_sequencer_cosim -o $@ $^ \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2>&1 | { grep -v 'sorry: ifnone' || true; }
	@test -s $@

# both sequencers through the stock OpenROAD flow and their routed
# figures, final netlists in build/flow/results/ihp-sg13g2/DESIGN
flow: wake_flow bank_flow

wake_flow: | $(PYENV)
	$(PYTHON) tools/sequencer_flow.py

bank_flow: | $(PYENV)
	$(PYTHON) tools/sequencer_flow.py bank_sequencer

# gate-level sequencers of the flow for the supply benches
$(FLOW_NETLIST): wake_flow

$(SEQUENCER_GL): $(FLOW_NETLIST) tools/gate_spice.py | $(PYENV)
	$(PYTHON) tools/gate_spice.py $< -o $@

$(BANK_NETLIST): bank_flow

$(BANK_GL): $(BANK_NETLIST) tools/gate_spice.py | $(PYENV)
	$(PYTHON) tools/gate_spice.py --module bank_sequencer $< -o $@

# whole channel at typical, transimpedance at 1 MHz
function: netlist rtl layout | $(PYENV)
	$(SIGNOFF) sim signoff/channel.toml function --corner tt --samples 0

# project tests, then sign-off of every configuration
test: pytest rules coupling signoff

pytest: netlist rtl | $(PYENV)
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl layout flow $(SEQUENCER_GL) $(BANK_GL) | $(PYENV)
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config; \
	done

# shortest bench of each block at the crossings of the ranges, outside CI;
# a point is a corner of benches/crossings.toml, with :NAME=VALUE to move it
CROSSING_BENCHES := stability req ac noise wake
CROSSING_POINTS  := tt_passives_wcs tt_passives_bcs ss_passives_bcs ff_passives_wcs \
                    ff_hot:vdd=1.08 ff_hot:temp=0 ss_cold:vdd=1.32 ss_hot:vdd=1.32

crossings: netlist rtl layout | $(PYENV)
	@mkdir -p build/crossings
	@rm -f build/crossings/summary.txt
	@failed=0; for bench in $(CROSSING_BENCHES); do \
	  for point in $(CROSSING_POINTS); do \
	    case $$point in *:*) at="--at $${point#*:}" ;; *) at="" ;; esac; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $${point%%:*} $$at --samples 0 \
	      >> build/crossings/summary.txt || failed=1; \
	  done; \
	done; cat build/crossings/summary.txt; exit $$failed

# Req of the extracted channel over 300 fixed-seed mismatch samples, outside CI
MISMATCH_CORNERS := ss_cold ss_hot

mismatch: netlist rtl layout | $(PYENV)
	@mkdir -p build/mismatch
	@failed=0; for corner in $(MISMATCH_CORNERS); do \
	  $(SIGNOFF) sim signoff/channel.toml req --corner $$corner --samples 300 \
	    > build/mismatch/req_$$corner.txt 2>&1 || failed=1; \
	  cp build/signoff/channel.sim.req/spec/values.csv build/mismatch/req_$$corner.csv || failed=1; \
	  $(PYTHON) tools/spread.py req_mismatch build/mismatch/req_$$corner.csv || failed=1; \
	done; exit $$failed

# datasheet plots from the benches' records, outside CI; each entry is
# CONFIG:BENCH:CORNER:RECORD, and each run leaves its record in its own folder
CURVE_RUNS := signoff/channel.toml:ac:tt:ac_tz.txt \
              signoff/channel.toml:ac:ss_cold:ac_tz.txt \
              signoff/channel.toml:ac:ss_hot:ac_tz.txt \
              signoff/channel.toml:ac:ff_hot:ac_tz.txt \
              signoff/channel.toml:noise:tt:noise_in.txt \
              signoff/channel.toml:req:tt:req_dc.txt \
              benches/curves.toml:req_tune:tt:req_tune.txt \
              signoff/channel.toml:wake:tt:wake.txt

curves: netlist rtl layout | $(PYENV)
	@rm -rf build/curves
	@mkdir -p build/curves
	@set -e; for run in $(CURVE_RUNS); do \
	  config=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; rest=$${rest#*:}; \
	  corner=$${rest%%:*}; record=$${rest#*:}; \
	  log=build/curves/$${bench}_$$corner.log; \
	  $(SIGNOFF) sim $$config $$bench --corner $$corner --samples 0 --out build/curves/run/$${bench}_$$corner \
	    > $$log 2>&1 || { cat $$log; exit 1; }; \
	  cat $$log; \
	  cp build/curves/run/$${bench}_$$corner/spec/$$bench/$$corner/$$record build/curves/$${bench}_$$corner.txt; \
	done
	$(PYTHON) tools/curves.py \
	  --ac tt=build/curves/ac_tt.txt --ac ss_cold=build/curves/ac_ss_cold.txt \
	  --ac ss_hot=build/curves/ac_ss_hot.txt --ac ff_hot=build/curves/ac_ff_hot.txt \
	  --noise tt=build/curves/noise_tt.txt --transfer tt=build/curves/req_tt.txt \
	  --req-tune tt=build/curves/req_tune_tt.txt --wake tt=build/curves/wake_tt.txt --out doc/plots

# bank plots outside CI: Req of a channel on bias_gen beside one on a fixed
# 2 nA at each temperature, and Req against ib_code at tt. Each entry is
# BENCH:CORNER:RECORD, and only the bank's own runs under build/curves are
# cleared, so the records of `make curves` stay.
BANK_CURVE_TEMPS := 0 10 20 27 40 50 60 70
BANK_CURVE_RUNS  := $(BANK_CURVE_TEMPS:%=req_temperature:ss_%c:req_temperature.txt) \
                    req_code:tt:req_code.txt

bank_curves: netlist rtl layout | $(PYENV)
	@rm -rf build/curves/bank build/curves/run/req_temperature_* build/curves/run/req_code_*
	@mkdir -p build/curves/bank
	@set -e; for run in $(BANK_CURVE_RUNS); do \
	  bench=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; record=$${rest#*:}; \
	  log=build/curves/bank/$${bench}_$$corner.log; \
	  $(SIGNOFF) sim benches/bank_curves.toml $$bench --corner $$corner --samples 0 -j 1 \
	    --out build/curves/run/$${bench}_$$corner > $$log 2>&1 || { cat $$log; exit 1; }; \
	  cat $$log; \
	  cp build/curves/run/$${bench}_$$corner/spec/$$bench/$$corner/$$record build/curves/bank/$${bench}_$$corner.txt; \
	done
	$(PYTHON) tools/curves.py bank \
	  $(BANK_CURVE_TEMPS:%=--temperature build/curves/bank/req_temperature_ss_%c.txt) \
	  --code tt=build/curves/bank/req_code_tt.txt --out doc/plots

# limits of use outside CI: each bench of benches/limits.toml and the wake
# search of tools/limits.py at each corner, one run at a time within a
# corner, then a table of every figure in build/limits/summary.txt.
# `make -j4 limits` runs the four corners side by side.
LIMITS_CORNERS := tt ss_cold ss_hot ff_hot
LIMITS_BENCHES := compliance psrr overload
LIMITS_PHASES  := 0,60,120,180,240,300

limits: $(LIMITS_CORNERS:%=build/limits/%.done) | $(PYENV)
	$(PYTHON) tools/limits.py summary build/limits --corners $(LIMITS_CORNERS) \
	  -o build/limits/summary.txt

build/limits/%.done: netlist rtl layout | $(PYENV)
	@mkdir -p build/limits
	@rm -rf $@ build/limits/*_$*.log build/limits/run/*_$*
	@failed=0; corner=$*; \
	for run in $(foreach bench,$(LIMITS_BENCHES),$(bench):$(bench):) wake_excited:wake_excited:phase=$(LIMITS_PHASES) \
	           wake_ready:wake_excited:excite_from=30u; do \
	  label=$${run%%:*}; rest=$${run#*:}; bench=$${rest%%:*}; at=$${rest#*:}; \
	  log=build/limits/$${label}_$$corner.log; \
	  $(SIGNOFF) sim benches/limits.toml $$bench --corner $$corner --samples 0 -j 1 \
	    $${at:+--at $$at} --out build/limits/run/$${label}_$$corner > $$log 2>&1 || failed=1; \
	  cat $$log; \
	done; \
	log=build/limits/wake_dc_$$corner.log; \
	SIGNOFF=$(SIGNOFF) $(PYTHON) tools/limits.py search --corner $$corner \
	  --out build/limits/run/wake_dc_$$corner > $$log 2>&1 || failed=1; \
	tail -3 $$log; \
	test $$failed = 0 && touch $@

clean:
	rm -rf build
