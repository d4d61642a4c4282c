ravdrive wake-up, en to ready and the gain when ready rises, wake_count 0, 12 and 15
.include ../cells/ravdrive_slice.spice
.include stimulus.spice
.include sequencer.spice

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 bench_lo
xclock clk bench_clock
ven en_source 0 pwl(0 0 20n 0 20.25n {vdd})
ren en_source en 100
vhigh high_source 0 {vdd}
rhigh high_source high 100
rlow low 0 100

* wake_count 0
xreference1 ibias1 bench_reference
xbaseband1 bb_ip1 bb_in1 bb_qp1 bb_qn1 srcp1 srcn1 bench_baseband
xload1 rfp1 rfn1 bench_load
xslice1 vdd 0 bb_ip1 bb_in1 bb_qp1 bb_qn1 lo_0 lo_90 lo_180 lo_270 ibias1 rfp1 rfn1 seq_bias_en1 seq_precharge1 ravdrive_slice
rbias1 bias_source1 seq_bias_en1 100
rprecharge1 precharge_source1 seq_precharge1 100
rready1 ready_source1 ready1 100
cready1 ready1 0 10f

* wake_count 12
xreference2 ibias2 bench_reference
xbaseband2 bb_ip2 bb_in2 bb_qp2 bb_qn2 srcp2 srcn2 bench_baseband
xload2 rfp2 rfn2 bench_load
xslice2 vdd 0 bb_ip2 bb_in2 bb_qp2 bb_qn2 lo_0 lo_90 lo_180 lo_270 ibias2 rfp2 rfn2 seq_bias_en2 seq_precharge2 ravdrive_slice
rbias2 bias_source2 seq_bias_en2 100
rprecharge2 precharge_source2 seq_precharge2 100
rready2 ready_source2 ready2 100
cready2 ready2 0 10f

* wake_count 15
xreference3 ibias3 bench_reference
xbaseband3 bb_ip3 bb_in3 bb_qp3 bb_qn3 srcp3 srcn3 bench_baseband
xload3 rfp3 rfn3 bench_load
xslice3 vdd 0 bb_ip3 bb_in3 bb_qp3 bb_qn3 lo_0 lo_90 lo_180 lo_270 ibias3 rfp3 rfn3 seq_bias_en3 seq_precharge3 ravdrive_slice
rbias3 bias_source3 seq_bias_en3 100
rprecharge3 precharge_source3 seq_precharge3 100
rready3 ready_source3 ready3 100
cready3 ready3 0 10f

* sequencers, one d_cosim instance for the three copies
ain [high high high high en clk high high low low en clk low low low low en clk] [dw33 dw32 dw31 dw30 den3 dclk3 dw23 dw22 dw21 dw20 den2 dclk2 dw13 dw12 dw11 dw10 den1 dclk1] bench_sequencer_input
aseq [dw33 dw32 dw31 dw30 den3 dclk3 dw23 dw22 dw21 dw20 den2 dclk2 dw13 dw12 dw11 dw10 den1 dclk1] [dready3 dprecharge3 dbias3 dready2 dprecharge2 dbias2 dready1 dprecharge1 dbias1] bench_sequencer_three
aout [dready3 dprecharge3 dbias3 dready2 dprecharge2 dbias2 dready1 dprecharge1 dbias1] [ready_source3 precharge_source3 bias_source3 ready_source2 precharge_source2 bias_source2 ready_source1 precharge_source1 bias_source1] bench_sequencer_output

.control
set num_threads=1
option klu
save v(en) v(vdd) v(rfp1) v(rfn1) v(ready1) v(srcp1) v(srcn1) v(rfp2) v(rfn2) v(ready2) v(srcp2) v(srcn2) v(rfp3) v(rfn3) v(ready3) v(srcp3) v(srcn3)
tran 5p 800n 0 20p
write wake.raw en vdd rfp1 rfn1 ready1 srcp1 srcn1 rfp2 rfn2 ready2 srcp2 srcn2 rfp3 rfn3 ready3 srcp3 srcn3
.endc
.end
