ravdrive rejection of 915 MHz at the feedback pair input
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

vdd vdd 0 {vdd}
xslice vdd vdd vdd ib_drv ib_drv lpf lpf rf_p rf_n vm mx_p mx_n bench_held_slice

* rf drive
* a current into rf_p alone carries both a differential and a common-mode part, and the sense pair cancels only the first
irf 0 rf_p dc 0 ac 1m

.control
set num_threads=1
op
ac lin 1 915e6 915e6
let ratio = mag(v(rf_p))/mag(v(lpf))
let rejection_db = 20*log10(ratio)
print rejection_db
.endc
.end
