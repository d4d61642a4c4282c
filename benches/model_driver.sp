ravdrive model, driver at the bias that the loop sets
.include ../cells/ravdrive_bias.spice
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include stimulus.spice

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

* driver inputs at vm
* Each input follows vm through a common-mode source, which the deck steps to find the gain's sensitivity to the
* input common mode. The mixer wires' 10 fF are part of the mixer's output node in the model.
etie_p tie_p 0 vm 0 1
etie_n tie_n 0 vm 0 1
vcommon_p shift_p tie_p dc 0
vcommon_n shift_n tie_n dc 0
vsignal_p mx_p shift_p dc 0 ac 0
vsignal_n mx_n shift_n dc 0 ac 0

* driver with its load and test currents into the outputs
xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xload rf_p rf_n bench_load
itest_p 0 rf_p dc 0 ac 0
itest_n 0 rf_n dc 0 ac 0

* the load alone, for its admittance
vload_p load_p 0 dc 0 ac 0
vload_n load_n 0 dc 0 ac 0
xload_alone load_p load_n bench_load

.control
set num_threads=1
op
let vm_op = v(vm)
let common_op = (v(rf_p) + v(rf_n))/2
write driver_op.raw vm_op common_op

* common-mode input step, for the driver's common-mode dc gain
alter vcommon_p dc = 1m
alter vcommon_n dc = 1m
op
let common_step = (v(rf_p) + v(rf_n))/2
write driver_step.raw common_step

* gain at an input common mode 5 mV above vm
alter vcommon_p dc = 5m
alter vcommon_n dc = 5m
alter @vsignal_p[acmag] = 0.5
alter @vsignal_n[acmag] = 0.5
alter @vsignal_n[acphase] = 180
ac lin 1 915e6 915e6
let gain_high = (v(rf_p) - v(rf_n))/(v(mx_p) - v(mx_n))
write driver_high.raw gain_high
alter vcommon_p dc = 0
alter vcommon_n dc = 0

* differential drive over the band, outputs into the load
ac lin 61 700e6 1000e6
let input_current = -(i(vsignal_p) - i(vsignal_n))/2
let input_voltage = v(mx_p) - v(mx_n)
let output_drive = v(rf_p) - v(rf_n)
write driver_drive.raw input_current input_voltage output_drive

* differential test current, inputs held
alter @vsignal_p[acmag] = 0
alter @vsignal_n[acmag] = 0
alter @itest_p[acmag] = 0.5
alter @itest_n[acmag] = 0.5
alter @itest_n[acphase] = 180
ac lin 61 700e6 1000e6
let output_test = v(rf_p) - v(rf_n)
write driver_test.raw output_test

* load alone, driven differentially
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0
alter @vload_p[acmag] = 0.5
alter @vload_n[acmag] = 0.5
alter @vload_n[acphase] = 180
ac lin 61 700e6 1000e6
let load_current = -(i(vload_p) - i(vload_n))/2
let load_voltage = v(load_p) - v(load_n)
write driver_load.raw load_current load_voltage
.endc
.end
