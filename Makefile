PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/channel.toml
BLOCKS = bias input_mux preamp sampler ramp sense_amp drivers

.PHONY: all typical tables sizing test gain-mismatch clean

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

# RECORDED RUNS
# gain bench over 20 fixed-seed mismatch samples at tt, for the divider ratio
gain-mismatch: rtl
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) gain --corner tt --samples 20 | tee runs/gain_mismatch.txt

test:
	.ci/run

clean:
	rm -rf build
