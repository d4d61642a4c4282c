ravdrive slice, static I with Q at zero
.include ../cells/ravdrive_slice.spice
.include ../cells/ravdrive_core.spice
.include stimulus.spice

* operating range
* flo is set in stimulus.spice. signoff's --at NAME=VALUE sets any of them after these lines.
.param baseband_common=0.6
.param ibias_scale=1
.csparam lo_frequency={flo}

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 bench_lo

* sequencer outputs held at their settled state
vbias bias_source 0 {vdd}
vprecharge precharge_source 0 0
xcopy vdd lo_0 lo_90 lo_180 lo_270 bias_source precharge_source rf_p rf_n srcp srcn bench_slice
+ common={baseband_common} scale={ibias_scale}

.control
set num_threads=1
* Some mismatch samples at tt failed gmin and source stepping at the first operating point and fell back to a transient
* one. A 100 Gohm shunt on every node (10 pA at 1 V) lets dynamic gmin or source stepping converge in every run.
option klu rshunt=1e11
save v(rf_p) v(rf_n) v(xcopy.xslice.vm) v(srcp) v(srcn) v(vdd) i(vdd) v(xcopy.xslice.ip) v(xcopy.xslice.in) v(xcopy.xslice.qp) v(xcopy.xslice.qn) v(xcopy.xslice.mx_p) v(xcopy.xslice.mx_n)

* run length
* The run stops at a step of 16 LO periods from 280 ns once the mean DC error and the gain of each of its last three
* windows of 32 periods agree within 0.5 mV and 0.01 dB, and at 800 ns at most. The windows end exactly on the steps,
* with each running integral taken there between its two neighbouring points, as ravdrive/measure.py takes them, and
* the measure checks the same windows with the same tolerances.
* The steps reach the stop commands as text, so ten digits keep each stop on its window end.
set numdgt=10
let step = 16/lo_frequency
let longest = 800e-9
let marks = vector(64)*0
let errors = vector(64)*0
let cosines = vector(64)*0
let sines = vector(64)*0
let count = 0
let check = 280e-9 - 6*step
stop when time > $&check
tran 5p 800n 0 20p
while check < longest
  let last = length(time) - 1
  let fraction = (check - time[last-1]) / (time[last] - time[last-1])
  let difference = v(rf_p) - v(rf_n)
  let error = (v(rf_p) + v(rf_n))/2 - v(xcopy.xslice.vm)
  let angle = 2*pi*lo_frequency*time
  let error_at = error[last-1] + fraction*(error[last] - error[last-1])
  let difference_at = difference[last-1] + fraction*(difference[last] - difference[last-1])
  let cosine_at = difference_at*cos(2*pi*lo_frequency*check)
  let sine_at = difference_at*sin(2*pi*lo_frequency*check)
  let integral = integ(error)
  let marks[count] = check
  let errors[count] = integral[last-1] + (check - time[last-1])*(error[last-1] + error_at)/2
  let integral = integ(difference*cos(angle))
  let cosines[count] = integral[last-1] + (check - time[last-1])*(difference[last-1]*cos(angle[last-1]) + cosine_at)/2
  let integral = integ(difference*sin(angle))
  let sines[count] = integral[last-1] + (check - time[last-1])*(difference[last-1]*sin(angle[last-1]) + sine_at)/2

  * dc error and gain of the last three windows
  if count ge 6
    let first = (errors[count-4] - errors[count-6]) / (marks[count-4] - marks[count-6])
    let second = (errors[count-2] - errors[count-4]) / (marks[count-2] - marks[count-4])
    let third = (errors[count] - errors[count-2]) / (marks[count] - marks[count-2])
    let spread = abs(first - second)
    if abs(second - third) > spread
      let spread = abs(second - third)
    end
    if abs(first - third) > spread
      let spread = abs(first - third)
    end
    let first_gain = 10*log10((cosines[count-4] - cosines[count-6])^2 + (sines[count-4] - sines[count-6])^2)
    let second_gain = 10*log10((cosines[count-2] - cosines[count-4])^2 + (sines[count-2] - sines[count-4])^2)
    let third_gain = 10*log10((cosines[count] - cosines[count-2])^2 + (sines[count] - sines[count-2])^2)
    let gain_spread = abs(first_gain - second_gain)
    if abs(second_gain - third_gain) > gain_spread
      let gain_spread = abs(second_gain - third_gain)
    end
    if abs(first_gain - third_gain) > gain_spread
      let gain_spread = abs(first_gain - third_gain)
    end
    if spread < 0.5e-3
      if gain_spread < 0.01
        break
      end
    end
  end

  * next step, or the end of the run at the longest time
  if check + step > longest
    break
  end
  let count = count + 1
  delete all
  let check = check + step
  stop when time > $&check
  resume
end
let settled_end = marks[count]
let rfp = v(rf_p)
let rfn = v(rf_n)
let vm = v(xcopy.xslice.vm)
let ivdd = i(vdd)
let ip = v(xcopy.xslice.ip)
let in = v(xcopy.xslice.in)
let qp = v(xcopy.xslice.qp)
let qn = v(xcopy.xslice.qn)
let mxp = v(xcopy.xslice.mx_p)
let mxn = v(xcopy.xslice.mx_n)
let frequency = vm*0 + lo_frequency
let window_end = vm*0 + settled_end
write slice.raw rfp rfn vm srcp srcn vdd ivdd ip in qp qn mxp mxn frequency window_end
rusage time accept
.endc
.end
