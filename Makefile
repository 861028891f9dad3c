PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN ?= 0.3

.PHONY: setup test pytest signoff modulator tables trim-spread plots clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each is the verdict
signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# whole modulator at typical with a DC input (VIN of full scale)
modulator: setup
	signoff sim signoff/ocadelta.toml modulator --corner tt --at vin_dc=$(VIN)

tables:
	$(PYTHON) tools/gmid.py --out doc/gmid

# trim at the mixed MOS and resistor pairings with mismatch, recorded in doc/trim_spread.csv
trim-spread: setup
	$(PYTHON) tools/trim_spread.py --samples 20 --out doc/trim_spread.csv

# datasheet plots in doc/plots/
plots: setup
	$(PYTHON) tools/plots.py --out doc/plots

clean:
	rm -rf build spec
