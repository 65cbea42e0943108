# kudsa13 build

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(PYTHON)
COLUMN := $(addprefix spice/,sense_column.sp precharge.sp column_mux.sp write_driver.sp sense_amp.sp tail_bias.sp output_latch.sp)

.PHONY: all netlist flow routed array stim layout extracted rules picture tables test signoff march model logic model-params timing-plot crossings clean

all: netlist flow routed array stim layout extracted

# controller netlist, kit cells
netlist: build/ctrl/kudsa13_ctrl.sp

build/ctrl/kudsa13_ctrl.sp: rtl/kudsa13_ctrl.sv rtl/sae_chain.sv scripts/synth_ctrl.ys scripts/netlist_to_spice.py
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -s scripts/synth_ctrl.ys
	$(PYTHON) scripts/netlist_to_spice.py build/ctrl/kudsa13_ctrl.v build/ctrl/kudsa13_ctrl.sp

# controller through the stock OpenROAD flow, NUM_CORES from the environment (default 2)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/kudsa13_ctrl/base
flow: $(FLOW_RESULTS)/6_final.spef

$(FLOW_RESULTS)/6_final.spef: rtl/kudsa13_ctrl.sv rtl/sae_chain.sv $(wildcard scripts/flow/*)
	scripts/flow/run_flow.sh build/flow

# routed controller with the flow's wiring capacitance, for the macro benches
routed: build/ctrl/kudsa13_ctrl_routed.sp

build/ctrl/kudsa13_ctrl_routed.sp: $(FLOW_RESULTS)/6_final.spef scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $(FLOW_RESULTS)/6_final.v $@ --spef $<

# array netlist, typed out by its script
array:
	$(PYTHON) spice/make_array.py

# bench stimuli and patterns
stim:
	$(PYTHON) -m kudsa13.march benches/stim

# drawn sense column; the kit's PCells run in the klayout package
layout: build/gds/sense_column.gds

build/gds/sense_column.gds: scripts/layout/sense_column.py scripts/layout/pcells.py $(COLUMN)
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) scripts/layout/sense_column.py

# Magic's netlist of the column, with the schematic's selft=0 on each npn13G2
extracted: build/extracted/sense_column_selft0.spice

build/extracted/sense_column_selft0.spice: build/gds/sense_column.gds scripts/layout/npn_selft.py
	$(SIGNOFF) extract -D own_netlist= signoff/sense_column.toml sense_column
	$(PYTHON) scripts/layout/npn_selft.py build/extracted/sense_column.spice $@

# latch-up and wide-metal rules of the column
rules: layout
	$(PYTHON) scripts/layout/check_rules.py build/gds/sense_column.gds

# the column picture in doc/
picture: layout
	$(KLAYOUT_PYTHON) scripts/layout/plot_column.py build/gds/sense_column.gds doc/sense_column.png

# sizing tables
tables:
	mkdir -p build/tables
	$(PYTHON) scripts/tables/mos_table.py
	$(PYTHON) scripts/tables/npn_table.py
	$(PYTHON) scripts/tables/delay_table.py

# unit tests and the whole sign-off
test: all tables
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/layout/check_rules.py build/gds/sense_column.gds
	$(SIGNOFF) run signoff/kudsa13.toml
	$(SIGNOFF) run signoff/sense_column.toml
	$(PYTHON) scripts/cpu_times.py build/signoff/kudsa13 build/signoff/sense_column
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: all
	$(SIGNOFF) run signoff/kudsa13.toml
	$(SIGNOFF) run signoff/sense_column.toml

# the march at typical
march: all
	$(SIGNOFF) sim signoff/kudsa13.toml march_fast --corner tt

# the model's March C- on the tt parameters
model:
	$(PYTHON) model/run_model.py --params model/kudsa13_tt.params

# controller bench around the model and the reset test
logic:
	$(PYTHON) benches/logic.py

# the model's parameter file at typical, from the model bench's block runs
MODEL_RUN := build/signoff/kudsa13.sim.model/spec/model/tt

model-params: all
	$(SIGNOFF) sim signoff/kudsa13.toml model --corner tt || test -s $(MODEL_RUN)/model.params
	mkdir -p model
	cp $(MODEL_RUN)/model.params model/kudsa13_tt.params

# the datasheet's read timing diagram, from the same run's transistor read
timing-plot:
	$(PYTHON) scripts/plot_timing.py $(MODEL_RUN) --out doc/timing.png

# block benches at the corner crossings, outside CI
crossings:
	$(PYTHON) scripts/crossings/run_crossings.py

clean:
	rm -rf build
