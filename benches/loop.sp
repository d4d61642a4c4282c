ravdrive common-mode loop gain, broken at the feedback pair input
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

vdd vdd 0 {vdd}
xslice vdd vdd vdd ib_drv ib_drv pair_input lpf rf_p rf_n vm mx_p mx_n bench_held_slice

* loop break
* series voltage injection keeps the closed-loop operating point, and the pair's gate is a far higher impedance than the 4 pF node
vinject pair_input lpf dc 0 ac 1

.control
set num_threads=1
ac dec 20 10 1e9
let loop = -v(lpf)/v(pair_input)
let magnitude = mag(loop)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
let frequency_mhz = frequency/1e6
meas ac t0_db find loop_db at=100
meas ac ugf_mhz find frequency_mhz when magnitude=1 fall=1
meas ac phase_margin_deg find margin when magnitude=1 fall=1

* correction range
* With the loop closed, the injected source acts as a pair offset of up to 100 mV, which the loop must cancel by moving lpf away from vm.
* The sweep takes 25 mV steps, since every point of the held slice needs gmin stepping even 1 mV from the last, and the
* error grows monotonically towards both ends.
dc vinject -0.1 0.1 0.025
let regulation = (v(rf_p) + v(rf_n)) / 2 - v(vm) + v(pair_input) - v(lpf)
let regulation_error_mv = vecmax(abs(regulation)) * 1e3
print regulation_error_mv
.endc
.end
