# milliamp-sizer build

PYTHON ?= .venv/bin/python
HDL21_VENV = .venv-hdl21
HDL21_PACKAGES = hdl21==7.0.0
MSIZER = $(PYTHON) -m milliamp_sizer.cli
SPEC = specs/ota_fc.toml
CELLS = ota_fc_pair ota_fc_nfold ota_fc_pload ota_fc_bias ota_fc_cap
MOS_CELLS = ota_fc_pair ota_fc_nfold ota_fc_pload ota_fc_bias

.PHONY: all tables size netlist layout op sweep report check-python-exe check-guard-ring extract check-resistors nodecap views model-check test signoff clean

all: tables size netlist layout views model-check op sweep check-guard-ring check-resistors nodecap

# Create the project's venv
.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# Create the Hdl21 venv; msizer netlist falls back to the Jinja2 template when it will not import
$(HDL21_VENV)/installed:
	python3 -m venv $(HDL21_VENV) && $(HDL21_VENV)/bin/pip install --quiet $(HDL21_PACKAGES) && touch $@ \
		|| echo "make: the Hdl21 venv did not install; msizer netlist will use the Jinja2 template"

# Build the gm/ID tables, which msizer skips while decks and models are unchanged
tables: | .venv/bin/python
	$(MSIZER) tables

# Size ota_fc on the default specification
size: tables
	$(MSIZER) size $(SPEC)

# Write the five cells and the block that places them from the sizing
netlist: size | $(HDL21_VENV)/installed
	for cell in $(CELLS); do $(MSIZER) netlist --cell $$cell || exit 1; done
	$(MSIZER) netlist

# Draw each cell of the block from the sizing, then the block that places and routes them
layout: size
	for cell in $(CELLS); do $(MSIZER) layout --cell $$cell || exit 1; done
	$(MSIZER) layout --cell ota_fc

# Extract the bias cell and the block with signoff's extraction
extract: netlist layout
	signoff extract signoff/ota_fc.toml ota_fc_bias ota_fc

# Write the block's hand-over views from its netlist, its layout and the extracted block's bench figures
views: extract
	$(MSIZER) views

# Hold the behavioural model to the extracted block where each figure binds
model-check: views
	$(MSIZER) model-check

# Write the block's operating point at every corner
op: netlist
	$(MSIZER) op

# Hold the hand model against ngspice on the 30 sizings of the agreement sweep
sweep: tables | $(HDL21_VENV)/installed
	$(MSIZER) sweep

# Set every prediction against the schematic's simulation at every corner
report: netlist
	$(MSIZER) report

# Stop the targets that run KLayout's Python before they build anything when PYTHON_EXE is not set
check-python-exe:
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE is not set; point it at the Python that has the klayout module))

# Check the rings of the cells that hold MOS devices, then of the block, where each n-well keeps its own ring
check-guard-ring: check-python-exe layout
	for cell in $(MOS_CELLS) ota_fc; do $(PYTHON_EXE) layout/check_guard_ring.py build/$$cell/$$cell.gds --cell $$cell || exit 1; done

# Hold the bias resistors of the extracted bias cell and block to the sizing, which LVS does not read
check-resistors: extract
	$(MSIZER) check-resistors
	$(MSIZER) check-resistors --extracted build/extracted/ota_fc.spice --instance xBIAS

# Set the wiring capacitance of the extracted block's signal nodes beside the sizer's
nodecap: check-resistors
	$(MSIZER) nodecap

test: check-python-exe tables netlist layout views
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -v

signoff: netlist layout views
	signoff run signoff/ota_fc.toml

clean:
	rm -rf build spec
