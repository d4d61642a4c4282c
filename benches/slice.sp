ravdrive slice, static I at 915 MHz with Q at zero
.include ../cells/ravdrive_slice.spice
.include ../cells/ravdrive_core.spice
.include stimulus.spice

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 bench_lo

* sequencer outputs held at their settled state
vbias bias_source 0 {vdd}
vprecharge precharge_source 0 0
xcopy vdd lo_0 lo_90 lo_180 lo_270 bias_source precharge_source rf_p rf_n srcp srcn bench_slice

.control
set num_threads=1
option klu
save v(rf_p) v(rf_n) v(xcopy.xslice.vm) v(srcp) v(srcn) v(vdd) i(vdd) v(xcopy.xslice.ip) v(xcopy.xslice.in) v(xcopy.xslice.qp) v(xcopy.xslice.qn) v(xcopy.xslice.mx_p) v(xcopy.xslice.mx_n)

* run length
* The run stops at a step of 16 LO periods from 280 ns once the mean DC error of each of its last three windows of
* 32 periods agree within 0.5 mV, and at 800 ns at most. The gain then agrees within about 0.003 dB.
* The window means come from the running integral, since meas would print its results as figures of the bench.
let step = 16/915e6
let longest = 800e-9
let marks = vector(64)*0
let integrals = vector(64)*0
let count = 0
let check = 280e-9 - 6*step
stop when time > $&check
tran 5p 800n 0 20p
while check < longest
  let last = length(time) - 1
  let integral = integ((v(rf_p) + v(rf_n))/2 - v(xcopy.xslice.vm))
  let marks[count] = time[last]
  let integrals[count] = integral[last]
  if count ge 6
    let first = (integrals[count-4] - integrals[count-6]) / (marks[count-4] - marks[count-6])
    let second = (integrals[count-2] - integrals[count-4]) / (marks[count-2] - marks[count-4])
    let third = (integrals[count] - integrals[count-2]) / (marks[count] - marks[count-2])
    let spread = abs(first - second)
    if abs(second - third) > spread
      let spread = abs(second - third)
    end
    if abs(first - third) > spread
      let spread = abs(first - third)
    end
    if spread < 0.5e-3
      break
    end
  end
  let count = count + 1
  delete all
  let check = check + step
  if check < longest
    stop when time > $&check
  end
  resume
end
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
write slice.raw rfp rfn vm srcp srcn vdd ivdd ip in qp qn mxp mxn
rusage time accept
.endc
.end
