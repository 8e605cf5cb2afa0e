PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
AMESIZE := $(BIN)/amesize
RECORD := designs/ldo_10ma.toml
# test workers: the cores this process may use
JOBS ?= $(shell nproc)

.PHONY: all setup characterise fit fit-check refit-check derive derive-check netlist layout signoff wiring test clean

all: fit-check refit-check derive-check signoff wiring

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

# the committed parameters on fresh tables, with no optimiser
fit-check: characterise
	$(AMESIZE) fit $(RECORD) --replay models/lvt_fit.json

# The fit again under the machine's OpenBLAS kernel and under a second one, each held to the
# committed figures. CI runs on the developers' kind of machine, so it would not see another
# CPU's kernel otherwise.
SECOND_KERNEL ?= $(if $(filter Sandybridge,$(OPENBLAS_CORETYPE)),Nehalem,Sandybridge)
refit-check: characterise
	$(AMESIZE) fit $(RECORD) --out build/refit/own/lvt_fit.json --report build/refit/own/device_fit.md --against models/lvt_fit.json
	OPENBLAS_CORETYPE=$(SECOND_KERNEL) $(AMESIZE) fit $(RECORD) --kernel $(SECOND_KERNEL) \
		--out build/refit/second/lvt_fit.json --report build/refit/second/device_fit.md --against models/lvt_fit.json

# writes the committed derivation report
derive: $(AMESIZE)
	$(AMESIZE) derive $(RECORD) --report reports/derivation.md

# the report again, held to the committed one's figures
derive-check: $(AMESIZE)
	$(AMESIZE) derive $(RECORD) --report build/derive/derivation.md --against reports/derivation.md

netlist: $(AMESIZE)
	$(AMESIZE) netlist $(RECORD)

layout: $(AMESIZE)
	$(AMESIZE) layout $(RECORD) --out build/gds

signoff: netlist layout
	mkdir -p build
	signoff run signoff/ldo.toml

# VIN pin to sources and drains to VOUT pin, against the 2 ohm budget.
# WIRING_REPORT=reports/wiring_ldo_pass.md writes the committed report, from a clean tree.
WIRING_REPORT ?= build/wiring_ldo_pass.md
WIRING_AFTER := `amesize layout $(RECORD) --out build/gds` and `signoff extract signoff/ldo.toml ldo_pass`
wiring: layout
	signoff extract signoff/ldo.toml ldo_pass
	$(AMESIZE) wiring build/extracted/ldo_pass.spice --report $(WIRING_REPORT) --after '$(WIRING_AFTER)'

test: $(AMESIZE)
	$(BIN)/pytest -q -n $(JOBS)

clean:
	rm -rf build spec
