# Hand-placed cells kept as drawn

# Connect the supplies first, since global_connect skips dont_touch cells
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Find the delay chain, the clock gates and the latches
set chain [get_cells u_chain.*]
set gates [get_cells {u_hold_command u_hold_address u_wlen u_pre_release u_pre_gate u_pre_driver u_wden u_sae}]
set latches [get_cells -filter "ref_name == sg13g2_dllrq_1" *]
if {[llength $chain] != 6 || [llength $gates] != 8 || [llength $latches] != 14} {
  error "preserve: found [llength $chain] chain cells, [llength $gates] clock gates and\
    [llength $latches] latches, expected 6, 8 and 14"
}

# Keep the chain, its nets and the clock gates from resizing, pin swaps,
# buffering and removal. The constraints name the gates' pins.
set_dont_touch $chain
set_dont_touch $gates
set_dont_touch [get_nets -of_objects [get_pins -of_objects $chain -filter "direction == output"]]

# Keep buffers off CLK, because they would move the chain's input onto a
# buffer, and off the latch gates, whose closing edge sets the input hold.
# Each of these nets has eight loads at most, within the fanout limit.
set_dont_touch [get_nets {clk hold_command hold_address}]

# The latches stay touchable, because the resizer refuses to buffer a net
# with a dont_touch load (RSZ-3006 on rst_n). No other kit cell has their
# pins, so they cannot be resized, and check_preserved.py checks them at the end.
puts "preserve: dont_touch on [llength $chain] chain cells, [llength $gates] clock gates, the chain nets, clk and the hold nets"
