# ----------------------------------------------------------------------
# Makefile  build, characterise and sign off wavcdr
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables sizes test unit signoff blocks crossings main clean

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
# Tests and sign-off
# ----------------------------------------------------------------------
test: setup sizes unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# pump and quarter-rate benches, which no locked row reads
blocks:
	$(SIGNOFF) sim signoff/wavcdr.toml pump
	$(SIGNOFF) sim signoff/wavcdr.toml qrate

# block benches at the crossings of the ranges, outside CI; a miss is
# recorded in doc/crossings.rst, so the target does not stop on it
crossings:
	-$(SIGNOFF) run signoff/crossings/crossings.toml

# ----------------------------------------------------------------------
# Main job: whole loop at tt with its plot
# ----------------------------------------------------------------------
main: setup
	$(PYTHON) benches/main_job.py

clean:
	rm -rf build
