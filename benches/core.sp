ravdrive core alone, driver gain at 915 MHz into 0.5 pF and the low-pass ripple
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include ../cells/ravdrive_lpf.spice
.include ../cells/ravdrive_fbamp.spice
.include ../cells/ravdrive_core.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* bias lines as the bias block's mirrors give them, 40 uA for the driver and 20 uA for the feedback pair
idrive ib_drv 0 40u
ifeedback ib_fb 0 20u

* sequencer outputs settled, loop running
vprecharge precharge 0 0
vprechargeb prechargeb 0 {vdd}

* driver inputs at vm
* The mixer outputs sit at vm in the slice, where the loop holds the buffers, so each input follows vm here and
* carries half of a unit differential signal.
etie_p tie_p 0 vm 0 1
etie_n tie_n 0 vm 0 1
vsignal_p mx_p tie_p dc 0 ac 0.5
vsignal_n mx_n tie_n dc 0 ac 0.5 180

xcore vdd 0 mx_p mx_n rf_p rf_n ib_drv ib_fb vm fb_p fb_n precharge prechargeb ravdrive_core
xload rf_p rf_n bench_load

.control
set num_threads=1
op
ac lin 1 915e6 915e6
let output = v(rf_p) - v(rf_n)
let input = v(mx_p) - v(mx_n)
let gain_db = real(db(mag(output)/mag(input)))
let ripple_rejection_db = real(db(mag(output)/mag(v(xcore.lpf))))
echo gain_db = $&gain_db
echo ripple_rejection_db = $&ripple_rejection_db
.endc
.end
