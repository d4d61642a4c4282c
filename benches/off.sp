ravdrive power-down, supply current 1 us after en falls, lo and clk running
.include ../cells/ravdrive_slice.spice
.include ../cells/ravdrive_core.spice
.include stimulus.spice
.include sequencer.spice

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 bench_lo
xclock clk bench_clock
ven en_source 0 pwl(0 0 20n 0 20.25n {vdd} 160n {vdd} 160.25n 0)
ren en_source en 100
rlow low 0 100
xcopy vdd lo_0 lo_90 lo_180 lo_270 bias_source precharge_source rf_p rf_n srcp srcn bench_slice
rready ready_source ready 100
cready ready 0 10f

* sequencer
ain [low low low low en clk] [dwake3 dwake2 dwake1 dwake0 den dclk] bench_sequencer_input
aseq [dwake3 dwake2 dwake1 dwake0 den dclk] [dready dprecharge dbias] bench_sequencer_one
aout [dready dprecharge dbias] [ready_source precharge_source bias_source] bench_sequencer_output

.control
set num_threads=1
option klu
save i(vdd)
tran 5p 1.182u 0 20p
meas tran off_current avg i(vdd) from=1.1601u to=1.1819u
let supply_ua = abs(off_current) * 1e6
print supply_ua
.endc
.end
