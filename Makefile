# colnotch build, benches and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_SPICE := build/seq/colnotch_seq.spice
export TMPDIR := /tmp

.PHONY: all build seq layout render generated clkgen model crossterms capacitance-clkgen plots flow crossings mismatch thd thd-schematic notch notch-schematic test pytest signoff pending clean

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

# the real-number model at tt: OTA sweeps, the extracted core's capacitances, then its figures in Icarus
model: build
	signoff sim signoff/colnotch.toml model --corner tt --samples 0

# the largest cross terms of the core's charge matrix at tt and what each does to the model's notch
crossterms: model
	$(PYTHON) -m colnotch.crossterms build/signoff/colnotch.sim.model/spec/model/tt

# the core's charge matrix at every corner with ideal phases and with the clock generator's own
# edges, side by side (kz_p and kz_n in each; about 2 CPU minutes a corner for the clock generator's)
capacitance-clkgen: build
	signoff sim signoff/colnotch.toml capacitance capacitance_clkgen -j 4 --out build/signoff/capacitance-clkgen

# the datasheet's response and step plots, from the folders of the last signoff run
plots:
	$(PYTHON) doc/plots.py

# once outside CI: every bench at the crossings of the supply, temperature and process ranges,
# the switch-resistance sweep at ss_cold and the supply ramp with en high (about 55 min on 3 cores)
crossings: build
	crossings/run.sh crossings

# once outside CI: step, enable and loop at tt with 8 mismatch samples (about 55 min on 3 cores)
mismatch: build
	crossings/run.sh mismatch

# once outside CI: the whole filter on the extracted core at every corner side by side, 1812 cycles
# each, beside the model on the same sampled input (about 40 to 60 CPU minutes a corner)
thd: build
	signoff sim signoff/colnotch.toml thd -j 4 --out build/signoff/thd

notch: build
	signoff sim signoff/colnotch.toml notch -j 4 --out build/signoff/notch

# the same on the schematic core
thd-schematic: build
	signoff sim signoff/colnotch.toml thd -j 4 --schematic --out build/signoff/thd-schematic

notch-schematic: build
	signoff sim signoff/colnotch.toml notch -j 4 --schematic --out build/signoff/notch-schematic

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole and side by side, each log printed once all have ended; SIGNOFF OPEN
# passes only while each miss is listed in signoff/pending
signoff: build
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest pending signoff

clean:
	rm -rf build
