ravdrive slice, static I at 915 MHz with Q at zero
.include ../cells/ravdrive_slice.spice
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
tran 5p 600n 0 20p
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
