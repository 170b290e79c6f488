# Clock gate of the RTL, kept as written
set_dont_touch [get_cells {clock_gate clock_gate_enable}]
