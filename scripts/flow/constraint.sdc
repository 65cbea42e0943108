# kudsa13 controller constraints

# Clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derates and port conditions
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_transition 0.1 [get_ports clk]

# Output loads, estimated from the four columns' gates and 60 um of wire
set_load 0.060 [get_ports pre_b]
set_load 0.030 [get_ports {sae wden}]
set_load 0.020 [get_ports col*]
set_load 0.010 [get_ports {row* din* wlen}]

# Pin window of every input: valid from 1.0 ns before to 0.2 ns after CLK rises.
# The input latches close on CLK rise, so this is their setup and hold.
set_input_delay -max [expr {$clk_period - 1.0}] -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs

# Row, column and write data settled before CLK rises, ahead of wlen.
# The latches are open while CLK is low, so a late address runs through
# them and the column decode into this check.
set_output_delay -max 0.0 -clock clk [get_ports {row* col* din*}]

# The delayed clock into the hold gates only keeps the latches closed longer
# after CLK falls. Their closing edge comes from CLK, so the late rise through
# the chain is cut to keep it from posing as the closing edge.
set_disable_timing -from B -to X [get_cells {u_hold_command u_hold_address}]

# Precharge off before the word line opens, two decoder gates after wlen.
# wlen rises one and2 after CLK, about 0.2 ns at the slow corner. The bound
# is absolute, because a data check against wlen or a clock generated on it
# pairs the wrong edges or mixes the corners in OpenSTA.
set_max_delay 0.35 -rise_from [get_ports clk] -through [get_pins u_pre_gate/A1] -rise_to [get_ports pre_b]

# Precharge on again only after the word line has closed, which takes
# wlen's fall and two decoder gates after CLK falls. The bound is an estimate
# for the fast corner, where the delay chain is shortest.
set_min_delay 0.3 -fall_from [get_ports clk] -through [get_pins u_pre_gate/B1] -fall_to [get_ports pre_b]
