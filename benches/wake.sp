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

* slices at wake_count 0, 12 and 15
xcopy1 vdd lo_0 lo_90 lo_180 lo_270 bias_source1 precharge_source1 rfp1 rfn1 srcp1 srcn1 bench_slice
xcopy2 vdd lo_0 lo_90 lo_180 lo_270 bias_source2 precharge_source2 rfp2 rfn2 srcp2 srcn2 bench_slice
xcopy3 vdd lo_0 lo_90 lo_180 lo_270 bias_source3 precharge_source3 rfp3 rfn3 srcp3 srcn3 bench_slice
rready1 ready_source1 ready1 100
rready2 ready_source2 ready2 100
rready3 ready_source3 ready3 100
cready1 ready1 0 10f
cready2 ready2 0 10f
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
