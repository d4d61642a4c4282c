ravdrive loop start-up from each rail, lo held
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* one copy from each rail
xlow vdd vdd vdd ib_drv_low ib_drv_low lpf_low lpf_low rf_p_low rf_n_low vm_low mx_p_low mx_n_low bench_held_slice
xhigh vdd vdd vdd ib_drv_high ib_drv_high lpf_high lpf_high rf_p_high rf_n_high vm_high mx_p_high mx_n_high bench_held_slice
.ic v(lpf_low)=0 v(lpf_high)={vdd}

.control
set num_threads=1
tran 1n 4u
let last = length(time) - 1
let error_low = 1000*abs((v(rf_p_low)[last] + v(rf_n_low)[last])/2 - v(vm_low)[last])
let error_high = 1000*abs((v(rf_p_high)[last] + v(rf_n_high)[last])/2 - v(vm_high)[last])
echo dc_error_mv = $&error_low
echo dc_error_mv = $&error_high
.endc
.end
