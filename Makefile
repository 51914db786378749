# Coaly: benches, sizing, records and tests

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sp idle tran
WORK ?= build/work

.PHONY: all setup test pytest signoff bench-tt size twotone clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the test command of the README and of CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done

# every bench once at tt, schematic, no mismatch samples, with its wall time
bench-tt:
	@set -eo pipefail; for bench in $(BENCHES); do \
		start=$$(date +%s.%N); \
		signoff sim signoff/coaly.toml $$bench --corner tt --samples 0 | grep "^$$bench tt:"; \
		echo "$$bench tt: $$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }") s wall"; \
	done

size:
	$(PYTHON) tools/size_lna.py --out tools/sizing_table.md --work $(WORK)/size

twotone:
	$(PYTHON) tools/twotone.py --corner tt --work $(WORK)/twotone_tt --out doc/records/twotone_tt.md

clean:
	rm -rf build
