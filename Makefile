PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
AMESIZE := $(BIN)/amesize
RECORD := designs/ldo_10ma.toml

.PHONY: all setup characterise fit fit-check netlist layout signoff wiring test clean

all: fit-check signoff wiring

setup: $(AMESIZE)

$(AMESIZE): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

characterise: $(AMESIZE)
	$(AMESIZE) characterise $(RECORD)

# writes the committed fit and its report
fit: characterise
	$(AMESIZE) fit $(RECORD)

# rebuilds the fit in build/ and holds it against the committed one
fit-check: characterise
	$(AMESIZE) fit $(RECORD) --out build/models/lvt_fit.json --report build/device_fit.md --against models/lvt_fit.json

netlist: $(AMESIZE)
	$(AMESIZE) netlist $(RECORD)

layout: $(AMESIZE)
	$(AMESIZE) layout $(RECORD) --out build/gds

signoff: netlist layout
	mkdir -p build
	signoff run signoff/ldo.toml

# VIN pin to sources and drains to VOUT pin, against the 2 ohm budget
wiring: layout
	signoff extract signoff/ldo.toml ldo_pass
	$(AMESIZE) wiring build/extracted/ldo_pass.spice --report build/wiring_ldo_pass.md

test: $(AMESIZE)
	$(BIN)/pytest -q

clean:
	rm -rf build spec
