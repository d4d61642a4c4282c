buffer stability with both loops broken at the sense pins

.include ../cells/ravdrive_bias.spice
.include ../cells/ravdrive_buffer.spice
.include ../cells/ravdrive_replica.spice
.include ../cells/ravdrive_mixer.spice
.include ../cells/ravdrive_driver.spice

* supplies and enable
vsupply vdd 0 {vdd}
vreference reference 0 1.8
renable vdd bias_en 100
rdisable bias_enb 0 100

* bias reference
* The reference gate is set by a bench diode fed with 20 uA, so the source gives 20 uA at every corner.
iset refgate 0 20u
xref_diode refgate refgate reference reference sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_source ibias refgate reference reference sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufq_diode ib_bufq ib_bufq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* feedback pair stand-in for fb_p and fb_n
* 4.5 uA into the feedback pair's own load device puts fb_p and fb_n at the slice's level
xfb_diode ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfb_source_p fb_p ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.15 l=0.5 ad=0.91 as=0.91 pd=6.88 ps=6.88
xfb_source_n fb_n ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.15 l=0.5 ad=0.91 as=0.91 pd=6.88 ps=6.88
xfb_load_p fb_p fb_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.6 ps=9.2
xfb_load_n fb_n fb_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.6 ps=9.2

* replica for vm
xreplica vdd 0 ib_drv vm ravdrive_replica

* baseband pins at 0.6 V through 500 ohm
vbaseband baseband 0 0.6
rsource_p baseband inp 500
rsource_n baseband inn 500

* buffer under test
xbuffer vdd 0 inp inn outp outn sensep sensen vm fb_p fb_n ib_bufi ravdrive_buffer

* loop probes, zero at dc
vprobe_p sensep outp dc 0 ac 0
vprobe_n sensen outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* load, lo held in the lo_0 phase
rlo0 vdd lo0 100
rlo0b lo0b 0 100
rlo90 lo90 0 100
rlo90b vdd lo90b 100
rlo180 lo180 0 100
rlo180b vdd lo180b 100
rlo270 lo270 0 100
rlo270b vdd lo270b 100
xmixer vdd 0 outp outn qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
rhold_qp qp vm 10k
rhold_qn qn vm 10k
xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xload_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* estimated wire loads
cwire_p outp 0 12f
cwire_n outn 0 12f

.control
set num_threads=1
op
print v(outp) v(outn) v(vm) v(fb_p) v(fb_n) v(xbuffer.tail) v(xbuffer.first_p) v(xbuffer.cmfb) v(ib_bufi)

* output common mode against vm, and the input tail's saturation margin
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vm))
let tail_margin_mv = 1000*(abs(@m.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
print cm_error_mv
print tail_margin_mv

* differential loop
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 20 1k 10g
let va = -i(vprobe_p)
let vb = v(sensep)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 20 1k 10g
let ia = -i(vprobe_p)
let ib = v(sensep)
let loop = -(1 - 1/(2*(ac1.va*ib - ac1.vb*ia) + ac1.vb + ia))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dm_crossover when loop_mag=1 fall=1
meas ac dm_phase find loop_phase at=dm_crossover
meas ac dm_dc find loop_mag at=1k

* common-mode loop
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iprobe_n[acphase] = 0
alter @vprobe_n[acphase] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
ac dec 20 1k 10g
let va = -i(vprobe_p)
let vb = v(sensep)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 20 1k 10g
let ia = -i(vprobe_p)
let ib = v(sensep)
let loop = -(1 - 1/(2*(ac3.va*ib - ac3.vb*ia) + ac3.vb + ia))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cm_crossover when loop_mag=1 fall=1
meas ac cm_phase find loop_phase at=cm_crossover
meas ac cm_dc find loop_mag at=1k

* margins from the crossover phase taken into (-360, 0]
* The continuous phase can rise through +180 where a path turns positive at high frequency, and 180 plus it would
* then read as a margin above 180.
let phase_margin_deg = 180 + ac2.dm_phase - 360*ceil(ac2.dm_phase/360)
let cm_phase_margin_deg = 180 + cm_phase - 360*ceil(cm_phase/360)
let dm_crossover_mhz = ac2.dm_crossover/1e6
let cm_crossover_mhz = cm_crossover/1e6
let dm_dc_db = 20*log10(ac2.dm_dc)
let cm_dc_db = 20*log10(cm_dc)
print dm_crossover_mhz dm_dc_db cm_crossover_mhz cm_dc_db
print phase_margin_deg
print cm_phase_margin_deg
.endc
.end
