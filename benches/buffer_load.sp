I buffer with the mixer's switched-capacitor load as a resistor, static I level, both loops broken at the sense pins for the loop gain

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

* operating range and load
* load_ohms is the mixer's switched-capacitor load on each buffer output, 1/(2 f C) with C the capacitance that
* each mixer output carries. The mean ip - in over the mean current that the mixer takes from ip less that from in
* gives 529 ohm at tt and 492 ohm at ff_hot with the baseband common mode at 0.5 V (slice bench, extracted core).
.param baseband_common=0.6
.param level=0.1
.param load_ohms=500
.csparam level={level}
.csparam load_ohms={load_ohms}

* baseband pins through 500 ohm, static I level
vbaseband_p baseband_p 0 {baseband_common + level/2}
vbaseband_n baseband_n 0 {baseband_common - level/2}
rsource_p baseband_p inp 500
rsource_n baseband_n inn 500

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

* estimated wire loads and the switched-capacitor load, whose current flows to the Q outputs at the common mode
cwire_p outp 0 12f
cwire_n outn 0 12f
rload outp outn {2*load_ohms}

.control
set num_threads=1
op

* closed-loop gain, input error and the input pair's drain headroom
let buffer_db = 20*log10(abs(v(outp) - v(outn))/level)
let input_error_mv = 1000*abs(v(xbuffer.sa) - v(xbuffer.sb))
let load_current_ua = 1e6*abs(v(outp) - v(outn))/(2*load_ohms)
let pair_p_margin = abs(@m.xbuffer.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuffer.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_n_margin = abs(@m.xbuffer.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuffer.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_margin_mv = 1000*pair_p_margin
if pair_n_margin < pair_p_margin
  let pair_margin_mv = 1000*pair_n_margin
end
let pair_vsd_mv = 1000*abs(@m.xbuffer.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds])
if abs(@m.xbuffer.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds]) < abs(@m.xbuffer.xpair_p.msky130_fd_pr__pfet_01v8_lvt[vds])
  let pair_vsd_mv = 1000*abs(@m.xbuffer.xpair_n.msky130_fd_pr__pfet_01v8_lvt[vds])
end
let tail_margin_mv = 1000*(abs(@m.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
let rescue_ua = 1e6*(abs(@m.xbuffer.xrescue_p.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuffer.xrescue_n.msky130_fd_pr__pfet_01v8_lvt[id]))
print buffer_db input_error_mv load_current_ua pair_margin_mv pair_vsd_mv tail_margin_mv rescue_ua
print v(outp) v(outn) v(vm) v(xbuffer.tail) v(xbuffer.sa) v(xbuffer.first_p) v(xbuffer.first_n)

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
let output = v(outp) - v(outn)
let loop = -(1 - 1/(2*(ac1.va*ib - ac1.vb*ia) + ac1.vb + ia))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dm_crossover when loop_mag=1 fall=1
meas ac dm_phase find loop_phase at=dm_crossover
meas ac dm_dc find loop_mag at=1k
let output_mag = mag(output)/2
meas ac output_ohms find output_mag at=1k

* loop gain and closed-loop output resistance at 1 kHz, differential loop
let dm_dc_db = 20*log10(ac2.dm_dc)
let output_ohms = ac2.output_ohms
print dm_dc_db output_ohms
.endc
.end
