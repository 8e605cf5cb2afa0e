PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
AMESIZE := $(BIN)/amesize
RECORD := designs/ldo_10ma.toml

.PHONY: all setup netlist layout signoff wiring test clean

all: signoff wiring

setup: $(AMESIZE)

$(AMESIZE): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	touch $@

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
