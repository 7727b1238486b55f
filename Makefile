PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/channel.toml
BLOCKS = bias input_mux preamp sampler ramp sense_amp drivers

.PHONY: all typical tables sizing layout test gain-mismatch clean

all: typical

include rtl/Makefile.inc

# CHANNEL AT TYPICAL
typical: rtl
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
LAYOUT_CELLS = sense_amp sampler

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*.work && mkdir -p build/layout/$*.work
	cd build/layout/$*.work && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/$*.tcl </dev/null >../$*.log 2>&1 \
	    || { tail -20 ../$*.log; exit 1; }
	test -s build/layout/$*.gds

# RECORDED RUNS
# gain bench over 20 fixed-seed mismatch samples at tt, for the divider ratio
gain-mismatch: rtl
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 20 | tee runs/gain_mismatch.txt

test:
	.ci/run

clean:
	rm -rf build
