ravdrive model, driver transconductance at the signal level and the bias that the loop sets
.include ../cells/ravdrive_bias.spice
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include stimulus.spice

* the per-side step of the mixer output in the I quarters, which the model bench sets from its mixer term
* follow 0 holds the input common mode at vm + fixed instead, for the driver's describing function at a fixed bias
.param drive=0.066
.param follow=1
.param fixed=0

vdd vdd 0 {vdd}

* bias from the bias cell and the bench reference, as in the slice
xreference ibias bench_reference
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufi_diode ib_bufi ib_bufi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbufq_diode ib_bufq ib_bufq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfb_diode ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xreplica vdd 0 ib_drv vm ravdrive_replica

* outputs held at vm, so the driver gives its short-circuit current
evm held 0 vm 0 1
vshort_p rf_p held dc 0
vshort_n rf_n held dc 0

* loop stand-in
* The input common mode follows the mean short-circuit current, so that the outputs' dc current is zero, as the
* bias loop makes it in the slice. 10 kohm of transresistance a side into 500 ns settles in about 5 ns, far
* slower than the LO.
hsense sense 0 poly(2) vshort_p vshort_n 0 10k 10k
rfilter sense filtered 1meg
cfilter filtered 0 0.5p
eshift moved vm filtered 0 {follow}
vfixed shift moved dc {fixed}

* stepped input, +drive, 0, -drive, 0 on mx_p in the four quarters of each LO period, mx_n opposite
vstep_high step_high 0 pulse(0 {drive} {tlo/8-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vstep_low step step_high pulse(0 {-drive} {5*tlo/8-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
emx_p mx_p shift step 0 1
emx_n mx_n shift step 0 -1

xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver

.control
set num_threads=1
tran 5p 32.79n 0 5p
let input = v(mx_p) - v(mx_n)
let current = i(vshort_p) - i(vshort_n)
let shift_mv = (v(shift) - v(vm))*1000
write driver_large.raw input current shift_mv
.endc
.end
