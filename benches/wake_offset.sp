ravdrive wake-up at the wake_count floor with 3 sigma loop offsets of either sign
.include ../cells/ravdrive_slice.spice
.include stimulus.spice
.include sequencer.spice

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 bench_lo
xclock clk bench_clock
ven en_source 0 pwl(0 0 20n 0 20.25n {vdd})
ren en_source en 100
rlow low 0 100

* slices with positive and negative offsets, wake_count 0
xcopy1 vdd lo_0 lo_90 lo_180 lo_270 bias_source1 precharge_source1 rfp1 rfn1 srcp1 srcn1 bench_slice
xcopy2 vdd lo_0 lo_90 lo_180 lo_270 bias_source2 precharge_source2 rfp2 rfn2 srcp2 srcn2 bench_slice
rready1 ready_source1 ready1 100
rready2 ready_source2 ready2 100
cready1 ready1 0 10f
cready2 ready2 0 10f

* sequencers, one d_cosim instance for both copies
ain [low low low low en clk low low low low en clk] [dw23 dw22 dw21 dw20 den2 dclk2 dw13 dw12 dw11 dw10 den1 dclk1] bench_sequencer_input
aseq [dw23 dw22 dw21 dw20 den2 dclk2 dw13 dw12 dw11 dw10 den1 dclk1] [dready2 dprecharge2 dbias2 dready1 dprecharge1 dbias1] bench_sequencer_two
aout [dready2 dprecharge2 dbias2 dready1 dprecharge1 dbias1] [ready_source2 precharge_source2 bias_source2 ready_source1 precharge_source1 bias_source1] bench_sequencer_output

.control
set num_threads=1
option klu

* offsets
* The feedback pair takes the plan's 3 sigma budget of 9 mV, and the replica NMOS 5 mV against the driver.
* The kit sets delvto for its corners and mismatch, so each offset is added to the device's own value.
let shift = @m.xcopy1.xslice.xcore.xfbamp.xpair_p.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.009
alter @m.xcopy1.xslice.xcore.xfbamp.xpair_p.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shift
let shift = @m.xcopy1.xslice.xcore.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.005
alter @m.xcopy1.xslice.xcore.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shift
let shift = @m.xcopy2.xslice.xcore.xfbamp.xpair_p.msky130_fd_pr__pfet_01v8_lvt[delvto] - 0.009
alter @m.xcopy2.xslice.xcore.xfbamp.xpair_p.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shift
let shift = @m.xcopy2.xslice.xcore.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[delvto] - 0.005
alter @m.xcopy2.xslice.xcore.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shift

save v(en) v(vdd) v(rfp1) v(rfn1) v(ready1) v(srcp1) v(srcn1) v(rfp2) v(rfn2) v(ready2) v(srcp2) v(srcn2)
tran 5p 800n 0 20p
write wake_offset.raw en vdd rfp1 rfn1 ready1 srcp1 srcn1 rfp2 rfn2 ready2 srcp2 srcn2
.endc
.end
