ravdrive model, I buffer with its sources, vm and correction as in the slice
.include ../cells/ravdrive_bias.spice
.include ../cells/ravdrive_buffer.spice
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include ../cells/ravdrive_fbamp.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* bias from the bias cell and the bench reference, as in the slice
xreference ibias bench_reference
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufq_diode ib_bufq ib_bufq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* vm from the replica, with the driver on the same bias line and its inputs at vm
xreplica vdd 0 ib_drv vm ravdrive_replica
etie_p mx_p 0 vm 0 1
etie_n mx_n 0 vm 0 1
xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xload rf_p rf_n bench_load

* feedback pair at zero correction, its input stepped for the correction gain
vcorrect pair_input vm dc 0 ac 0
vprecharge precharge 0 0
vprechargeb prechargeb 0 {vdd}
xfbamp vdd 0 pair_input vm fb_p fb_n ib_fb precharge prechargeb ravdrive_fbamp

* baseband sources, 500 ohm each, the static differential level set by one source
* The model bench sets baseband to the slice run's level.
.param baseband=0.1
vcommon common 0 0.6
vlevel level 0 dc {baseband}
esource_p source_p common level 0 0.5
esource_n source_n common level 0 -0.5
rsource_p source_p inp 500
rsource_n source_n inn 500

* buffer with test currents into its outputs
xbuffer vdd 0 inp inn outp outn outp outn vm fb_p fb_n ib_bufi ravdrive_buffer
itest_p 0 outp dc 0 ac 0
itest_n 0 outn dc 0 ac 0
cwire_p outp 0 12f
cwire_n outn 0 12f

.control
set num_threads=1
op
let output_level = v(outp) - v(outn)
let source_level = v(source_p) - v(source_n)
let output_common = (v(outp) + v(outn))/2
let vm_op = v(vm)
write buffer_op.raw output_level source_level output_common vm_op

* output impedance, a differential test current
alter @itest_p[acmag] = 0.5
alter @itest_n[acmag] = 0.5
alter @itest_n[acphase] = 180
ac dec 10 1e3 3e9
let output_test = v(outp) - v(outn)
write buffer_impedance.raw output_test

* correction gain, from the feedback pair input to the output common mode
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0
alter @vcorrect[acmag] = 1
ac lin 1 1e3 1e3
let correction = (v(outp) + v(outn))/2
write buffer_correction.raw correction
.endc
.end
