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
# Each output drives one of the slice's inverters (about 5 fF of gate) over up to 200 um of wire.
set_load 0.02 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# asynchronous and static inputs
# en clears every register and drives bias_en and precharge without the clock. wake_count is static, and changes
# only while en is low and every register that reads it is held clear. Neither is launched by clk. The zero input
# delay gives check_setup a start for their paths, and the bounds below replace the clock relation.
set_input_delay -clock clk 0.0 [get_ports {en wake_count[*]}]
# The clears and both outputs follow en within half a period.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
# A new wake_count reaches the counter within one period.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {wake_count[*]}]
# An asynchronous or static input has no hold relation to the clock.
set_false_path -hold -from [get_ports {en wake_count[*]}]

# outputs
# The slice's two inverters and its wire take up to 1 ns after a pin changes.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
