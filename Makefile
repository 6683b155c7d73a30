# milliamp-sizer build

PYTHON ?= .venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
MSIZER = $(PYTHON) -m milliamp_sizer.cli
PAIR = build/ota_fc_pair/ota_fc_pair
PAIR_SOURCES = milliamp_sizer/pair.py milliamp_sizer/magic.py milliamp_sizer/cli.py

.PHONY: all tables size netlist layout check-guard-ring test signoff clean

all: tables size netlist layout check-guard-ring

# Create the project's venv
.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# Build the gm/ID tables, which msizer skips while decks and models are unchanged
tables: | .venv/bin/python
	$(MSIZER) tables

# Size ota_fc on the default specification
size: tables
	$(MSIZER) size specs/ota_fc.toml

netlist: $(PAIR).spice

layout: $(PAIR).gds

$(PAIR).spice: $(PAIR_SOURCES) | .venv/bin/python
	$(MSIZER) netlist --cell ota_fc_pair

$(PAIR).gds: $(PAIR_SOURCES) | .venv/bin/python
	$(MSIZER) layout --cell ota_fc_pair

check-guard-ring: $(PAIR).gds
	$(PYTHON_EXE) layout/check_guard_ring.py $(PAIR).gds --cell ota_fc_pair

test: tables netlist layout
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -v

signoff: netlist layout
	signoff run signoff/ota_fc.toml

clean:
	rm -rf build spec
