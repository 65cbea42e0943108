# kudsa13 controller in the stock flow

export DESIGN_NAME = kudsa13_ctrl
export DESIGN_NICKNAME = kudsa13_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sae_chain.sv $(PROJECT_ROOT)/rtl/kudsa13_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/scripts/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan and placement
# The kit grid's TopMetal straps need a core about 55 um on each side
export CORE_UTILIZATION = 18
export PLACE_DENSITY = 0.75
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/scripts/flow/preserve.tcl

# No clock tree, since every clock net is within the fanout limit and kept
export PRE_CTS_TCL = $(PROJECT_ROOT)/scripts/flow/no_clock_tree.tcl

# Tracks on the cell grid
export MAKE_TRACKS = $(PROJECT_ROOT)/scripts/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/scripts/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No port buffers. An input buffer costs the address 0.1 ns of its 1.0 ns
# setup, and the outputs are driven by the kept clock gates.
export DONT_BUFFER_PORTS = 1
