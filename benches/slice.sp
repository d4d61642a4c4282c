ravdrive slice, static I at 915 MHz with Q at zero
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

vdd vdd 0 {vdd}
xreference ibias bench_reference
xlo lo_0 lo_90 lo_180 lo_270 bench_lo
xbaseband bb_ip bb_in bb_qp bb_qn srcp srcn bench_baseband
xload rf_p rf_n bench_load

* sequencer outputs held at their settled state
vbiasen seq_bias_en_source 0 {vdd}
rbiasen seq_bias_en_source seq_bias_en 100
vprecharge seq_precharge_source 0 0
rprecharge seq_precharge_source seq_precharge 100

xslice vdd 0 bb_ip bb_in bb_qp bb_qn lo_0 lo_90 lo_180 lo_270 ibias rf_p rf_n seq_bias_en seq_precharge ravdrive_slice

.control
set num_threads=1
option klu
save v(rf_p) v(rf_n) v(xslice.vm) v(srcp) v(srcn) v(vdd) i(vdd) v(xslice.ip) v(xslice.in) v(xslice.mx_p) v(xslice.mx_n)
tran 5p 600n 0 20p
let rfp = v(rf_p)
let rfn = v(rf_n)
let vm = v(xslice.vm)
let ivdd = i(vdd)
let ip = v(xslice.ip)
let in = v(xslice.in)
let mxp = v(xslice.mx_p)
let mxn = v(xslice.mx_n)
write slice.raw rfp rfn vm srcp srcn vdd ivdd ip in mxp mxn
rusage time accept
.endc
.end
