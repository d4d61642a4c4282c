.param wake_count=0
.param offset_sign=0
.param wake_floor=12
.param windows=4
.param enable_time=0.1n
.csparam count={wake_count}
.csparam sign={offset_sign}
.csparam floor={wake_floor}
.csparam windows={windows}
.csparam enable={enable_time}

vdd vdd 0 {vdd}
xlo lo_0 lo_90 lo_180 lo_270 bench_lo
xclock clk bench_clock
* en rises right after the operating point, 5 ns before the first clock edge, with the lo running from t = 0
ven en_source 0 pwl(0 0 {enable_time} 0 {enable_time+0.25n} {vdd})
ren en_source en 100

* wake_count pins
vwake3 wake3_source 0 {vdd*floor(wake_count/8)}
vwake2 wake2_source 0 {vdd*(floor(wake_count/4) - 2*floor(wake_count/8))}
vwake1 wake1_source 0 {vdd*(floor(wake_count/2) - 2*floor(wake_count/4))}
vwake0 wake0_source 0 {vdd*(wake_count - 2*floor(wake_count/2))}
rwake3 wake3_source wake3 100
rwake2 wake2_source wake2 100
rwake1 wake1_source wake1 100
rwake0 wake0_source wake0 100

xcopy vdd lo_0 lo_90 lo_180 lo_270 bias_source precharge_source rfp rfn srcp srcn bench_slice
rready ready_source ready 100
cready ready 0 10f

* sequencer
ain [wake3 wake2 wake1 wake0 en clk] [dwake3 dwake2 dwake1 dwake0 den dclk] bench_sequencer_input
aseq [dwake3 dwake2 dwake1 dwake0 den dclk] [dready dprecharge dbias] bench_sequencer_one
aout [dready dprecharge dbias] [ready_source precharge_source bias_source] bench_sequencer_output

.control
set num_threads=1
* ngspice cuts the truncation error tolerance trtol from 7 to 1 in any deck with an A device, which took 56% more time
* points here. Set it back to 7 for the analog part, as in the slice bench, since the sequencer and its bridges are
* event driven and have no analog state to integrate.
set xtrtol=7
* With en low the mixer outputs and the driver gates float. The operating point then failed gmin and source stepping in
* some offset cases, and ngspice's transient fallback once ran past the 30-minute limit. A 100 Gohm shunt on every node
* (10 pA at 1 V) and more gmin steps let it converge at every corner and offset.
option klu gminsteps=100 rshunt=1e11

* buffer common-mode sense offsets
* 3 sigma of each buffer's output common mode, taken as the 2.89 mV sigma of the I to Q difference over 30 buffer_match
* samples at tt over root 2, on the reference device of each buffer, since the full-scale sense has a gain of 1
let sense_offset = 3*2.89e-3/sqrt(2)
let shift = @m.xcopy.xslice.xbufi.xsense_ref.msky130_fd_pr__pfet_01v8_lvt[delvto] + sense_offset*sign
alter @m.xcopy.xslice.xbufi.xsense_ref.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shift
let shift = @m.xcopy.xslice.xbufq.xsense_ref.msky130_fd_pr__pfet_01v8_lvt[delvto] + sense_offset*sign
alter @m.xcopy.xslice.xbufq.xsense_ref.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shift

* run length
* READY rises 125 ns after en plus 20 ns for each counted clock, and the run ends a number of gain windows of 32 LO periods later.
let counted = count
if counted < floor
  let counted = floor
end
let stop = enable + 125e-9 + 20e-9*counted + windows*32/915e6 + 5e-9

save v(en) v(vdd) v(rfp) v(rfn) v(ready) v(srcp) v(srcn) v(precharge_source) v(xcopy.xslice.vm) v(xcopy.xslice.xcore.lpf) v(xcopy.xslice.ib_drv)
tran 5p $&stop 0 30p
let precharge = v(precharge_source)
let vm = v(xcopy.xslice.vm)
let lpf = v(xcopy.xslice.xcore.lpf)
let bias = v(xcopy.xslice.ib_drv)
write wake.raw en vdd rfp rfn ready srcp srcn precharge vm lpf bias
rusage time accept
.endc
