PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
AMESIZE := $(BIN)/amesize
RECORD := designs/ldo_10ma.toml

.PHONY: all setup netlist layout signoff test clean

all: signoff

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
	signoff run signoff/ldo.toml

test: $(AMESIZE)
	$(BIN)/pytest -q

clean:
	rm -rf build spec
