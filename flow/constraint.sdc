# Wake-up sequencer constraints

current_design wake_sequencer

# bench clock, 50 MHz through 50 ohm with 100 ps edges
create_clock -name clk -period 20 [get_ports clk]
set_input_transition 0.1 [all_inputs]

# enable and rx_only go through the two-flop synchronizers, and the enable edge into the
# clock gate can only clock the first synchronizer flops early. rst_n is released while
# enable is low, when the gated clock rests high with no edges, so no recovery or
# removal check applies. None of them has a timing relation to clk.
set_false_path -from [get_ports {enable rx_only rst_n}]

# The OR gate's enable (clock_gate/B) comes from busy, launched by a gated_clk edge
# while clk is high. It must settle before clk falls and hold until clk rises again,
# which the inferred clock-gating check times, so that check stays enabled. OpenSTA
# breaks the loop through the gated clock at the NOR, so no busy path reaches the
# check, and flow/timing.tcl times the same two edges from the NOR's busy input.

# outputs drive the kit's buf_4 at each analog enable and are captured by no clock
set_load 0.004 [all_outputs]
