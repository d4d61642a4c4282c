ravdrive loop start-up from each rail, lo held
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

vdd vdd 0 {vdd}

* one copy from each rail
xlow vdd vdd vdd ib_drv_low ib_drv_low lpf_low lpf_low rf_p_low rf_n_low vm_low mx_p_low mx_n_low bench_held_slice
xhigh vdd vdd vdd ib_drv_high ib_drv_high lpf_high lpf_high rf_p_high rf_n_high vm_high mx_p_high mx_n_high bench_held_slice
.ic v(lpf_low)=0 v(lpf_high)={vdd} v(timer_low)=0 v(timer_high)=0

* settle timers
* ngspice's resume after a stop kicks the loop by up to 1.5 mV (ff_hot), so the run stops on these timers instead, in
* one transient. Each timer node rises at 1 V a microsecond while its copy's DC error lies within the band, and is
* emptied within about a nanosecond whenever the error leaves it. These sources only read the bench's nodes.
* The band test is held off in the operating point, whose first iterations see every error at zero.
.param band=1m
berror_low error_low 0 v=abs((v(rf_p_low) + v(rf_n_low))/2 - v(vm_low))
berror_high error_high 0 v=abs((v(rf_p_high) + v(rf_n_high))/2 - v(vm_high))
binside_low inside_low 0 v=time > 0 ? 0.5*(1 - tanh((v(error_low) - band)/20u)) : 0
binside_high inside_high 0 v=time > 0 ? 0.5*(1 - tanh((v(error_high) - band)/20u)) : 0
btimer_low 0 timer_low i=1u*v(inside_low) - 1m*v(timer_low)*(1 - v(inside_low))
btimer_high 0 timer_high i=1u*v(inside_high) - 1m*v(timer_high)*(1 - v(inside_high))
ctimer_low timer_low 0 1p
ctimer_high timer_high 0 1p
bsettled settled 0 v=min(v(timer_low), v(timer_high))

.control
set num_threads=1
save v(error_low) v(error_high) v(timer_low) v(timer_high) v(settled)

* run length
* The run stops once both copies have stayed within the band for 1 us, and at 12 us at most. A copy's recovery time
* is the start of its last stretch within the band, so a copy that has not settled by 12 us prints a recovery time
* near the cap, which fails its row.
stop when v(settled) > 1
tran 1n 12u 0 10n

* figures at the stop
let last = length(time) - 1
let recovery_low_us = 1e6*(time[last] - 1e-6*v(timer_low)[last])
let recovery_high_us = 1e6*(time[last] - 1e-6*v(timer_high)[last])
let dc_error_low = 1000*v(error_low)[last]
let dc_error_high = 1000*v(error_high)[last]
let stop_us = 1e6*time[last]
if v(settled)[last] < 1
  echo the run reached $&stop_us us with a copy outside the band
end
echo recovery_us = $&recovery_low_us
echo recovery_us = $&recovery_high_us
echo dc_error_mv = $&dc_error_low
echo dc_error_mv = $&dc_error_high
rusage time accept
.endc
.end
