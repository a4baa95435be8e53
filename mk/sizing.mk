SIZING_BUILD ?= build/sizing
SIZING_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
SIZING_TABLES := $(SIZING_DEVICES:%=$(SIZING_BUILD)/%.csv)
PYTHON ?= python3
NGSPICE ?= ngspice

.PHONY: sweeps ota-sizes check-sizes check-schematic-sizes test-sizing clean-sizing

sweeps: $(SIZING_TABLES)

$(SIZING_BUILD)/%.csv: sizing/sweep.py sizing/inversion.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	PDK_ROOT=$(PDK_ROOT) NGSPICE=$(NGSPICE) $(PYTHON) -m sizing.sweep --device $* --out $@

ota-sizes: $(SIZING_BUILD)/ota_sizes.csv

$(SIZING_BUILD)/ota_sizes.csv: $(SIZING_TABLES) sizing/inversion.py sizing/ota.py
	$(PYTHON) -m sizing.ota --tables $(SIZING_BUILD) --out $@

check-sizes: $(SIZING_BUILD)/ota_sizes.csv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	PDK_ROOT=$(PDK_ROOT) NGSPICE=$(NGSPICE) $(PYTHON) -m sizing.check --sizes $< --folder $(SIZING_BUILD)/check

# fails until every sized instance in the schematics carries the code's W, L and nf
check-schematic-sizes: $(SIZING_TABLES) sizing/inversion.py sizing/ota.py
	$(PYTHON) -m sizing.ota --tables $(SIZING_BUILD) --check --schematics cells/xschem

test-sizing:
	$(PYTHON) -m pytest -q tests/test_sizing.py

clean-sizing:
	rm -rf $(SIZING_BUILD)
