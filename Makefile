# kudsa13 build

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
SIGNOFF ?= signoff

.PHONY: all netlist array stim tables test signoff march clean

all: netlist array stim

# controller netlist, kit cells
netlist: build/ctrl/kudsa13_ctrl.sp

build/ctrl/kudsa13_ctrl.sp: rtl/kudsa13_ctrl.sv rtl/sae_chain.sv scripts/synth_ctrl.ys scripts/netlist_to_spice.py
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s scripts/synth_ctrl.ys
	$(PYTHON) scripts/netlist_to_spice.py build/ctrl/kudsa13_ctrl.v build/ctrl/kudsa13_ctrl.sp

# array netlist, typed out by its script
array:
	$(PYTHON) spice/make_array.py

# bench stimuli and patterns
stim:
	$(PYTHON) -m kudsa13.march benches/stim

# sizing tables
tables:
	mkdir -p build/tables
	$(PYTHON) scripts/tables/mos_table.py
	$(PYTHON) scripts/tables/npn_table.py
	$(PYTHON) scripts/tables/delay_table.py

# unit tests and the whole sign-off
test: all tables
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/kudsa13.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: all
	$(SIGNOFF) run signoff/kudsa13.toml

# the march at typical
march: all
	$(SIGNOFF) sim signoff/kudsa13.toml march_fast --corner tt

clean:
	rm -rf build
