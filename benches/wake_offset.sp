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

* offsets positive, wake_count 0
xreference1 ibias1 bench_reference
xbaseband1 bb_ip1 bb_in1 bb_qp1 bb_qn1 srcp1 srcn1 bench_baseband
xload1 rfp1 rfn1 bench_load
xslice1 vdd 0 bb_ip1 bb_in1 bb_qp1 bb_qn1 lo_0 lo_90 lo_180 lo_270 ibias1 rfp1 rfn1 seq_bias_en1 seq_precharge1 ravdrive_slice
rbias1 bias_source1 seq_bias_en1 100
rprecharge1 precharge_source1 seq_precharge1 100
rready1 ready_source1 ready1 100
cready1 ready1 0 10f

* offsets negative, wake_count 0
xreference2 ibias2 bench_reference
xbaseband2 bb_ip2 bb_in2 bb_qp2 bb_qn2 srcp2 srcn2 bench_baseband
xload2 rfp2 rfn2 bench_load
xslice2 vdd 0 bb_ip2 bb_in2 bb_qp2 bb_qn2 lo_0 lo_90 lo_180 lo_270 ibias2 rfp2 rfn2 seq_bias_en2 seq_precharge2 ravdrive_slice
rbias2 bias_source2 seq_bias_en2 100
rprecharge2 precharge_source2 seq_precharge2 100
rready2 ready_source2 ready2 100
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
alter @m.xslice1.xcore.xfbamp.xpair_p.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.009
alter @m.xslice1.xcore.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.005
alter @m.xslice2.xcore.xfbamp.xpair_p.msky130_fd_pr__pfet_01v8_lvt[delvto] = -0.009
alter @m.xslice2.xcore.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[delvto] = -0.005

save v(en) v(vdd) v(rfp1) v(rfn1) v(ready1) v(srcp1) v(srcn1) v(rfp2) v(rfn2) v(ready2) v(srcp2) v(srcn2)
tran 5p 800n 0 20p
write wake_offset.raw en vdd rfp1 rfn1 ready1 srcp1 srcn1 rfp2 rfn2 ready2 srcp2 srcn2
.endc
.end
