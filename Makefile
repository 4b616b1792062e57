# =====================================================================
# Makefile   tyresamplebank builds, benches and sign-off
# =====================================================================
CONFIG   := signoff/tyresamplebank.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV     := .venv
PYTHON   := $(VENV)/bin/python
# the Python with the klayout module for the layout scripts: PYTHON_EXE, or
# python3 as found before the venv, which has no klayout, goes first on PATH
ifeq ($(origin KLAYOUT_PYTHON),undefined)
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(shell command -v python3))
endif
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all function check test signoff pending decks bench offset crossings layout plots datasheet datasheet-status seq flow cosim trim clean

# main job: whole circuit at the typical corner
all: function

# what every simulation needs: the python packages, the drawn blocks and the
# sequencer for d_cosim
SIM_INPUTS = $(VENV)/.done layout build/cosim/tsb_seq.vvp

function: $(SIM_INPUTS)
	signoff sim $(CONFIG) function --corner tt

# python packages for the benches and tests
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# generated decks
decks: $(VENV)/.done
	$(PYTHON) benches/seqgen.py

# one bench at one corner, e.g. make bench BENCH=loop CORNER=tt
BENCH  ?= function
CORNER ?= tt
bench: $(SIM_INPUTS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# trim search and temperature-supply sweep, a few seeds at one corner
SAMPLES ?= 2
offset: $(SIM_INPUTS)
	signoff sim $(CONFIG) offset --corner $(CORNER) --samples $(SAMPLES) -j 2

# production trim on transistors at typical: the offset bench's search and
# sweep for TRIM_SAMPLES mismatch seeds (doc/trim_runs.rst)
TRIM_SAMPLES ?= 20
JOBS         ?= 4
trim: $(SIM_INPUTS)
	signoff sim $(CONFIG) offset --corner tt --samples $(TRIM_SAMPLES) -j $(JOBS) --out build/trim

# drawn blocks, one KLayout script each, GDS in build/gds
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/tsb_*.py))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# block benches at the corner crossings the five corners miss, outside
# CI; results are recorded in doc/crossings.rst
CROSSINGS := ss_high,ff_low,ff_wcs,ss_bcs
crossings: $(SIM_INPUTS)
	signoff sim benches/crossings.toml loop gain startup noise trim_lsb select_timing \
	  --corner $(CROSSINGS) -j 2 --out build/crossings

# datasheet curves and tables from a signoff run. COMMIT names the run's
# commit when its clone is gone, as for a copy of a CI run.
RUN      ?= build/signoff
COMMIT   ?=
RUN_ARGS  = --run $(RUN) $(if $(COMMIT),--commit $(COMMIT))

# layout pictures from the GDS, curves from $(RUN)
plots: layout $(VENV)/.done
	$(KLAYOUT_PYTHON) layout/png.py build/gds/tsb_array.gds doc/layout_array.png 900 1100
	$(KLAYOUT_PYTHON) layout/png.py build/gds/tsb_readamp.gds doc/layout_readamp.png 1200 700
	$(PYTHON) doc/plots.py $(RUN_ARGS)

datasheet: $(VENV)/.done
	$(PYTHON) doc/datasheet_table.py $(RUN_ARGS)

# the table's statuses again from signoff/pending, its figures kept, when
# the list changes and the run folder is gone
datasheet-status: $(VENV)/.done
	$(PYTHON) doc/datasheet_table.py --status-only

# sequencer: testbench in Icarus and stock flow, through signoff
seq: $(VENV)/.done
	signoff sim $(CONFIG) seq_bench --corner tt

flow: $(VENV)/.done
	signoff sim $(CONFIG) seq_flow --corner tt

# sequencer for ngspice d_cosim, and its smoke deck
build/cosim/tsb_seq.vvp: rtl/tsb_seq_cosim.sv rtl/tsb_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ -s tsb_seq_cosim $^

cosim: build/cosim/tsb_seq.vvp
	ngspice -b tb/cosim_smoke.sp

# test command: own tests, sign-off of every configuration, open items
check: test signoff pending

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(SIM_INPUTS)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
