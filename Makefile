SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/channel.toml
BLOCKS = bias input_mux preamp sampler ramp sense_amp drivers

.PHONY: all typical tables sizing layout layout-plots flow test gain-mismatch zero-mismatch crossed-corners noise-histogram datasheet-plots full-scale mim-unit clean

all: typical

include rtl/Makefile.inc

# CHANNEL AT TYPICAL
typical: rtl layout
	$(SIGNOFF) sim $(CONFIG) step --corner tt

# SIZING
build/tables/delay_tt.json:
	$(PYTHON) sizing/tables.py

tables: build/tables/delay_tt.json

sizing: tables
	@for block in $(BLOCKS); do echo "== $$block"; $(PYTHON) sizing/$$block.py || exit 1; done

# LAYOUT
# Each block's Magic script runs in its own folder under build/layout and writes build/layout/CELL.gds.
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS = sense_amp sampler preamp ramp input_mux
# The channel's benches take these blocks' extracted netlists with each transistor's fingers joined
# into one device, as the schematic draws them; Magic's own netlist holds over a thousand fingers.
MERGED_CELLS = preamp input_mux

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(MERGED_CELLS:%=build/extracted/%.merged.spice)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	rm -rf build/layout/$*.work && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/$*.tcl </dev/null >../$*.log 2>&1 \
	    || { tail -20 ../$*.log; exit 1; }
	test -s build/layout/$*.gds

build/extracted/%.merged.spice: build/layout/%.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* >build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# committed pictures of the drawn blocks, from the GDS
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-plots: layout
	for cell in $(LAYOUT_CELLS); do $(KLAYOUT_PYTHON) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# a lone MIM unit with the narrow and the full top contact, extracted, against the kit's model
MIM_UNITS = narrow:+3 full:100

mim-unit:
	rm -rf build/mim_unit && mkdir -p build/mim_unit
	cd build/mim_unit && for unit in $(MIM_UNITS); do \
	    CCOV=$${unit#*:} TAG=$${unit%%:*} magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/mim_unit.tcl \
	        </dev/null >$${unit%%:*}.log 2>&1 || { tail -20 $${unit%%:*}.log; exit 1; }; \
	    test -s mim_unit_$${unit%%:*}.gds || exit 1; done
	$(SIGNOFF) sim signoff/mim_unit/mim_unit.toml mim --corner tt,cap_high,cap_low --out build/mim_unit/signoff

# CONTROL THROUGH THE OPENROAD FLOW
flow:
	bash flow/run.sh

# RECORDED RUNS
# Each record starts with the commit that it ran on, and leaves out the bridge branch currents
# that ngspice prints.
DROP_BRIDGES = grep -v '^a[a-z]*\#branch'
RECORD_HEAD = echo "\# make $@ on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!runs' || echo ' with uncommitted changes outside runs/'), $$(date -u +%F)"
# gain bench over 20 fixed-seed mismatch samples at tt, for the divider ratio
gain-mismatch: rtl
	mkdir -p runs
	$(RECORD_HEAD) >runs/gain_mismatch.txt
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 20 | $(DROP_BRIDGES) | tee -a runs/gain_mismatch.txt

# zero bench over 60 fixed-seed mismatch samples at slow_cold, on the drawn sense amplifier and sampler
ZERO_RUNS = build/signoff/channel.sim.zero/spec/zero

zero-mismatch: rtl layout
	mkdir -p runs
	$(RECORD_HEAD) >runs/zero_mismatch.txt
	$(SIGNOFF) sim $(CONFIG) zero --corner slow_cold --samples 60 | $(DROP_BRIDGES) | tee -a runs/zero_mismatch.txt
	$(PYTHON) benches/mismatch_summary.py $(ZERO_RUNS) code --low 16 --high 48 --expect 60 | tee -a runs/zero_mismatch.txt

# each block's shortest bench once at the corners that the specification's ranges allow and the
# three locked ones do not cross (signoff/crossed/channel.toml), without mismatch
CROSSED = signoff/crossed/channel.toml
CROSSED_CORNERS = slow_hot,slow_cold_high,fast_hot_low,fast_cold,slow_cold_low_rc,fast_hot_high_rc,sf_cold,fs_cold
CROSSED_BENCHES = startup noise psrr ramp sense_amp sampler step gain

crossed-corners: rtl layout
	mkdir -p runs
	$(RECORD_HEAD) >runs/crossed_corners.txt
	$(SIGNOFF) sim $(CROSSED) $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 \
	    --out build/signoff/crossed | $(DROP_BRIDGES) | tee -a runs/crossed_corners.txt

# the model's codes over 100,000 periods at tt with the sampled noise drawn from the figures of a
# model bench run, which the target makes unless MODEL_LOG names the command.log of an earlier one
MODEL_RUN = build/signoff/noise-histogram
MODEL_LOG ?=
VENV_PATH = PATH="$(CURDIR)/build/venv/bin:$$PATH"

noise-histogram: rtl layout
	mkdir -p runs doc
	$(RECORD_HEAD) >runs/noise_histogram.txt
	if [ -z "$(MODEL_LOG)" ]; then $(VENV_PATH) $(SIGNOFF) sim $(CONFIG) model --corner tt --out $(MODEL_RUN) \
	    | $(DROP_BRIDGES); fi
	$(VENV_PATH) $(PYTHON) benches/model/histogram.py $(or $(MODEL_LOG),$(MODEL_RUN)/spec/model/tt/command.log) \
	    --corner tt --periods 100000 --seed 1 --plot doc/noise_histogram.png | tee -a runs/noise_histogram.txt

# datasheet plots: input noise and codes against the detector step at the three corners
DATASHEET_RUN = build/signoff/datasheet

datasheet-plots: rtl layout
	mkdir -p build/signoff
	$(VENV_PATH) $(SIGNOFF) sim $(CONFIG) noise model --corner tt,slow_cold,fast_hot --out $(DATASHEET_RUN) >$(DATASHEET_RUN).log
	$(PYTHON) doc/plots.py $(DATASHEET_RUN)/spec doc

# the channel against the model near code 220 at the three corners: the step bench with the
# detector's responsivity raised to 2940 V/W (11.76 mV), beside the model bench's figures, which the
# target makes unless FULL_SCALE_MODEL names the spec folder of an earlier model run at the three corners.
# The step rows' windows are for 4.0 mV, so they miss here and the sim exits 1; full_scale.py reads
# the runs themselves and fails on a missing or garbled one.
FULL_SCALE_RUN = build/signoff/full-scale
FULL_SCALE_MODEL ?=

full-scale: rtl layout
	mkdir -p runs build/signoff
	$(RECORD_HEAD) >runs/full_scale.txt
	{ $(SIGNOFF) sim $(CONFIG) step --corner tt,slow_cold,fast_hot --at rv=2940 --out $(FULL_SCALE_RUN)-step \
	    || true; } | $(DROP_BRIDGES) | tee -a runs/full_scale.txt
	if [ -z "$(FULL_SCALE_MODEL)" ]; then $(VENV_PATH) $(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot \
	    --out $(FULL_SCALE_RUN)-model | $(DROP_BRIDGES) >$(FULL_SCALE_RUN)-model.log; fi
	echo "model figures: $(or $(FULL_SCALE_MODEL),$(FULL_SCALE_RUN)-model/spec)" | tee -a runs/full_scale.txt
	$(VENV_PATH) $(PYTHON) benches/model/full_scale.py $(FULL_SCALE_RUN)-step/spec \
	    $(or $(FULL_SCALE_MODEL),$(FULL_SCALE_RUN)-model/spec) | tee -a runs/full_scale.txt

test:
	.ci/run

clean:
	rm -rf build
