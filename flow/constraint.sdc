current_design ravdrive_seq

# clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
# Each input comes through 100 ohm with 200 ps edges, as in the slice's benches.
set_drive 0.1 [all_inputs]
set_input_transition 0.2 [all_inputs]
# Each output drives one of the slice's inverters (about 5 fF) over up to 200 um of wire.
set_load 0.02 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# wake count
# wake_count is static while en is high. Its setup is timed as an input of clk with a quarter of the period.
set_input_delay -clock clk -max 5.0 [get_ports {wake_count[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {wake_count[*]}]
# It changes only while en is low and every register that reads it is held clear, so it has no hold relation.
set_false_path -hold -from [get_ports {wake_count[*]}]

# enable
# en is asynchronous. It clears every register and drives bias_en and precharge without the clock.
set_input_delay -clock clk -max 0.0 [get_ports en]
set_input_delay -clock clk -min 0.0 [get_ports en]
# Its paths keep a bound of half a period, so that the clear and the outputs follow en within 10 ns.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
# An asynchronous edge has no hold relation to the clock.
set_false_path -hold -from [get_ports en]

# outputs
# The slice's two inverters and its wire take up to 1 ns after a pin changes.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
