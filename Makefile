# colnotch build, benches and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_SPICE := build/seq/colnotch_seq.spice
export TMPDIR := /tmp

.PHONY: all build seq layout render generated clkgen flow crossings mismatch test pytest signoff pending clean

# build, then the step bench at tt
all: build
	signoff sim signoff/colnotch.toml step --corner tt

build: seq layout

seq: $(SEQ_SPICE)

LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

build/seq/colnotch_seq.json: rtl/colnotch_seq.sv syn/seq.ys
	mkdir -p build/seq
	ln -sf $(LIBERTY_TT) build/seq/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -s syn/seq.ys

$(SEQ_SPICE): build/seq/colnotch_seq.json colnotch/seqnet.py
	$(PYTHON) -m colnotch.seqnet $< $@

# drawn core, from the capacitor table
layout:
	$(PYTHON) -m layout.core

# committed picture of the drawn core
render: layout
	$(PYTHON) -m layout.render

# committed generated files: capacitor table and core netlist
generated:
	$(PYTHON) -m colnotch.calc
	$(PYTHON) -m colnotch.corenet

# phase timing of the clock generator at every corner (non-overlap, delay, edges, run gating)
clkgen:
	signoff sim signoff/colnotch.toml clkgen

# the sequencer through the stock OpenROAD flow: violations and slack at its slow and fast corners
flow:
	signoff sim signoff/colnotch.toml flow

# once outside CI: every bench at the crossings of the supply, temperature and process ranges,
# the switch-resistance sweep at ss_cold and the supply ramp with en high (about 55 min on 3 cores)
crossings: build
	crossings/run.sh crossings

# once outside CI: step, enable and loop at tt with 8 mismatch samples (about 55 min on 3 cores)
mismatch: build
	crossings/run.sh mismatch

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF OPEN passes only while each miss is listed in signoff/pending
signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest pending signoff

clean:
	rm -rf build
