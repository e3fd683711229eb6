# ----------------------------------------------------------------------
# Makefile  build, characterise and sign off wavcdr
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables sizes layout layout-png test unit signoff blocks main clean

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
# Tests and sign-off
# ----------------------------------------------------------------------
test: setup sizes layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# pump and quarter-rate benches, which no locked row reads
blocks:
	$(SIGNOFF) sim signoff/wavcdr.toml pump
	$(SIGNOFF) sim signoff/wavcdr.toml qrate

# ----------------------------------------------------------------------
# Main job: whole loop at tt with its plot
# ----------------------------------------------------------------------
main: setup
	$(SIGNOFF) sim signoff/wavcdr.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/wavcdr.sim.loop/spec/loop/tt/main.txt doc/lock_tt.png

clean:
	rm -rf build
