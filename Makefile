# ==========================================================================
# Makefile  DORMS build, tests and sign-off
# ==========================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/cosim.mk

.PHONY: all deps test logic typical signoff pending plots datasheet crossings bandwidth noise records record_plots layout flow model clean

all: cosim

# --------------------------------------------------------------------------
# Set-up and tests
# --------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test: deps all
	$(PYTHON) -m pytest -q tests

# sequencer testbench and reset test in Icarus, work files in build/logic
logic:
	bash rtl/tb/run.sh bench
	bash rtl/tb/run.sh reset

# --------------------------------------------------------------------------
# Layout of the drawn core
# --------------------------------------------------------------------------

PYTHON_EXE ?= python3
DRAWN      := dorms_avg dorms_out dorms_sq

layout:
	@mkdir -p build/layout doc/figures
	@for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/$$cell.py build/layout/$$cell.gds || exit $$?; \
	  KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py \
	    -rd gds=build/layout/$$cell.gds -rd png=doc/figures/layout_$$cell.png || exit $$?; \
	done

# --------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# --------------------------------------------------------------------------

flow:
	SIGNOFF_DIR=build/flow bash flow/dorms_seq/run.sh

# --------------------------------------------------------------------------
# Simulation and sign-off
# --------------------------------------------------------------------------

# whole macro reading a sine and a trapezoid at the typical corner
typical: deps all layout
	$(SIGNOFF) sim signoff/dorms.toml whole_rms --corner tt

# The drawn blocks' configurations are short, so they run beside the whole
# macro's, and their reports are printed after it.
BLOCK_CONFIGS := $(filter-out signoff/dorms.toml,$(CONFIGS))

signoff: all layout
	@mkdir -p build/logs
	@for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status ) & \
	done; \
	echo "== $(SIGNOFF) run signoff/dorms.toml"; \
	status=0; $(SIGNOFF) run signoff/dorms.toml || status=$$?; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# model parameters and agreement at one corner, CORNER=slow for another,
# into build/model/spec/model/CORNER/ (parameters.json beside the block runs)
CORNER ?= tt

model: deps all layout
	$(SIGNOFF) sim signoff/dorms.toml model --corner $(CORNER) -j 1 --out build/model

# --------------------------------------------------------------------------
# Studies outside the sign-off
# --------------------------------------------------------------------------

# datasheet figures from the last sign-off run in build/signoff/dorms
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m dorms.plots build/signoff/dorms doc/figures

# electrical characteristics table of the datasheet from the same run;
# SIGNOFF_RUN=FOLDER reads another run's folder
SIGNOFF_RUN ?= build/signoff/dorms

datasheet:
	$(PYTHON) -m dorms.characteristics $(SIGNOFF_RUN) doc/characteristics.rst

# block benches and the macro at the six corner crossings, one run each;
# CROSSINGS="ss_hot ff_cold" runs some of them
crossings: deps all
	$(PYTHON) benches/crossings/table.py $(if $(CROSSINGS),--corners $(CROSSINGS))

# level staircase from 10 to 100 MHz at tt, slow and fast on the extracted
# core into build/bandwidth/table.txt, two runs at a time
bandwidth: deps layout
	$(PYTHON) benches/bandwidth/table.py

# output noise at zero input and at 20, 100 and 200 mV peak, estimate from
# .noise, into build/noise/table.txt; NOISE_CORNERS="tt slow fast" for all three
NOISE_CORNERS ?= tt

noise: deps layout
	$(PYTHON) benches/noise/table.py --corners $(NOISE_CORNERS)

# model records at tt, slow and fast from the model bench's parameters of the
# last sign-off run (RECORDS_RUN=build/model reads make model's), each a text
# table and its data in build/records, two records at a time, longest first
RECORDS     := settling agc crest_factor conformance frequency
RECORDS_RUN ?= build/signoff/dorms

records: deps
	@mkdir -p build/records
	@printf '%s\n' $(RECORDS) | xargs -P 2 -I NAME $(PYTHON) -m dorms.records NAME --run $(RECORDS_RUN)

# figures of the model records and of the noise estimate into doc/figures
record_plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m dorms.record_plots build/records doc/figures build/noise

clean:
	rm -rf build
