* sequencer in d_cosim, with its bridges
.model bench_sequencer_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model bench_sequencer_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)
* The co-simulator cannot go back in time. With its delay longer than the decks' maximum steps (30 ps in the wake deck,
* 20 ps in the off bench), an output that it
* makes within an accepted step goes out with the rest of the delay, and never truncates that step, which ngspice
* could then reject and leave Icarus ahead of the analog time.
.model bench_sequencer_one d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ravdrive_seq.vvp"] delay=50p

* 50 MHz clock, 100 ohm, 200 ps edges
.subckt bench_clock clk
vclk source 0 pulse(0 {vdd} 5n 250p 250p 9.75n 20n)
rclk source clk 100
.ends
