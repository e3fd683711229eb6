# ----------------------------------------------------------------------
# Makefile  build, characterise and sign off wavcdr
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables sizes layout layout-png model test unit signoff crossings ripple-fine main noise datasheet clean

all: sizes

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------
tables:
	$(PYTHON) sizing/gmid_sweep.py --out sizing/tables --jobs 4

sizes:
	@for script in sizing/size_*.py; do \
	  echo "== $$script"; $(PYTHON) $$script || exit 1; \
	done

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
layout:
	$(PYTHON) layout/pd.py --out build/layout/pd.gds

layout-png: layout
	$(PYTHON) layout/plot_layout.py build/layout/pd.gds doc/pd_layout.png

# ----------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------
VERILATOR     ?= verilator
MODEL_SOURCES := $(addprefix model/,wavcdr_pkg.sv prbs7_source.sv phase_detector.sv \
                   charge_pump.sv loop_filter.sv ring_oscillator.sv quarter_rate.sv \
                   wavcdr_model.sv wavcdr_main.sv)

model: build/model/wavcdr_model

build/model/wavcdr_model: $(MODEL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) --binary --timing -O2 -Wall -Wno-UNUSEDSIGNAL --top-module wavcdr_main \
	  -Mdir build/model/obj -o ../wavcdr_model $(MODEL_SOURCES)

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: setup sizes layout model unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# block benches at the crossings of the ranges, outside CI; a miss is
# recorded in doc/crossings.rst, so the target does not stop on it
crossings: layout
	-$(SIGNOFF) run signoff/crossings/crossings.toml

# the ripple row read in every locked 150 UI window of an 800 UI run at a
# 5 ps step at tt, outside CI (about an hour of CPU); its result is
# recorded in the README, so the target does not stop on a miss
ripple-fine: layout
	-$(SIGNOFF) run signoff/fine/fine.toml

# ----------------------------------------------------------------------
# Main job: whole loop at tt with its plot
# ----------------------------------------------------------------------
main: setup layout model
	$(PYTHON) benches/main_job.py

# ----------------------------------------------------------------------
# Datasheet from one run
# ----------------------------------------------------------------------
# No row reads the noise bench, so signoff run leaves it out. make noise
# runs it at every corner into build/signoff/wavcdr.sim.noise, and FROM
# brings it into the datasheet:
# make datasheet RUN=/path/to/run RUN_NAME="clean-clone CI run of commit abc1234" \
#   FROM='--from noise build/signoff/wavcdr.sim.noise "signoff sim of commit abc1234"'
noise: layout
	$(SIGNOFF) sim signoff/wavcdr.toml noise -j 2

datasheet:
	@test -n "$(RUN)" && test -n "$(RUN_NAME)" || { echo "datasheet: set RUN and RUN_NAME"; exit 1; }
	$(PYTHON) doc/datasheet.py "$(RUN)" "$(RUN_NAME)" $(FROM)

clean:
	rm -rf build
