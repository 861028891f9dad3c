PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN ?= 0 0.3 -0.3

.PHONY: setup test pytest signoff modulator sndr logic flow tables trim-spread offset-spread settings-check wake-range crossed plots layout extract clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup layout extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each is the verdict
signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# whole modulator at typical through the DC inputs VIN (of full scale) in turn, with the model beside it
modulator: extract
	@echo "make modulator: trim, then the whole modulator from power-up in cascade mode through the inputs $(VIN) and both"
	@echo "modes at tt, with the block decks and the model beside it, about 16 minutes; signoff prints when it ends"
	signoff sim signoff/ocadelta.toml modulator --corner tt --at "vin_dc=$(VIN)"

# the model's SNDR over input level at ss_hot, with its parameters from the block decks there
sndr: extract
	signoff sim signoff/ocadelta.toml sndr --corner ss_hot

# the decimator's testbench and reset test in Icarus, and the decimator through the stock flow
logic:
	signoff sim signoff/ocadelta.toml logic

flow:
	signoff sim signoff/ocadelta.toml flow

tables:
	$(PYTHON) tools/gmid.py --out doc/gmid

# trim at the mixed MOS and resistor pairings with mismatch, recorded in doc/trim_spread.csv
trim-spread: setup
	$(PYTHON) tools/trim_spread.py --samples 20 --out doc/trim_spread.csv

# whole modulator at typical with a DC input of 0 on five mismatch samples, recorded in doc/offset_spread.csv
offset-spread: extract
	$(PYTHON) tools/offset_spread.py --samples 5 --extracted build/merged --out doc/offset_spread.csv

# whole modulator at every corner at the bench's fast and the reference simulator settings, in doc/settings_check.csv
settings-check: extract
	$(PYTHON) tools/settings_check.py --extracted build/merged --out doc/settings_check.csv

# wake-up time over the input range at every corner, each input from its own power-up, in doc/wake_range.csv
wake-range: extract
	$(PYTHON) tools/wake_range.py --extracted build/merged --out doc/wake_range.csv

# every block bench once at the crossed corners of sweeps/corners.toml, outside CI; the tables are left in build/crossed
CROSSED ?= $(shell sed -n 's/^name = "\(.*\)"/\1/p' sweeps/corners.toml | paste -sd, -)
CROSSED_BENCHES ?= clocks startup bias_codes trim comparator ota settling range modulator
crossed: extract
	signoff sim sweeps/crossed_integrator1.toml otadc --corner $(CROSSED) --out build/crossed/integrator1
	signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 --out build/crossed/ocadelta

# datasheet plots in doc/plots/
plots: setup extract
	$(PYTHON) tools/plots.py --out doc/plots --extracted build/merged
	$(PYTHON) layout/render.py build/layout/integrator1.gds integrator1 doc/plots/integrator1_layout.png

# integrator1 drawn from the schematics' sizes
layout: setup
	$(PYTHON) layout/integrator1.py --out build/layout/integrator1.gds

# Magic's extraction of the drawn cells, and a copy with each device's fingers merged for the modulator's benches
extract: layout
	signoff extract signoff/integrator1.toml integrator1 ota
	$(PYTHON) layout/merge.py build/extracted/integrator1.spice build/extracted/ota.spice --out build/merged

clean:
	rm -rf build spec
