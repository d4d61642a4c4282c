ravdrive buffer output noise with its feedback network and 500 ohm sources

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
iset refgate 0 20u
xref_diode refgate refgate reference reference sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_source ibias refgate reference reference sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufq_diode ib_bufq ib_bufq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58

* feedback pair stand-in for fb_p and fb_n, as in the buffer bench
xfb_diode ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfb_source_p fb_p ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.15 l=0.5 ad=0.91 as=0.91 pd=6.88 ps=6.88
xfb_source_n fb_n ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.15 l=0.5 ad=0.91 as=0.91 pd=6.88 ps=6.88
xfb_load_p fb_p fb_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.6 ps=9.2
xfb_load_n fb_n fb_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.6 ps=9.2

* replica for vm
xreplica vdd 0 ib_drv vm ravdrive_replica

* baseband pins at 0.6 V through 500 ohm each
vsource_p baseband_p 0 dc 0.6 ac 0.5
vsource_n baseband_n 0 dc 0.6 ac 0.5 180
rsource_p baseband_p inp 500
rsource_n baseband_n inn 500

* buffer under test, its sense pins on its outputs as in the slice
xbuffer vdd 0 inp inn outp outn outp outn vm fb_p fb_n ib_bufi ravdrive_buffer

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
cwire_p outp 0 12f
cwire_n outn 0 12f

* resistor noise check
* One res_high_po alone on a test current, whose output noise must be 4kTR, shows that the kit's poly resistors
* make noise in .noise.
icheck 0 check dc 10u ac 0
xcheck check 0 0 sky130_fd_pr__res_high_po w=1 l=20

* circuit temperature, for 4kT
btemperature kelvin 0 v=temper+273.15
rtemperature kelvin 0 1meg

.control
set num_threads=1

* KLU breaks .noise, so the default sparse solver is set here against any start-up file.
option sparse
op
let resistance = v(check)/10u
let kelvin = v(kelvin)
write buffer_op.raw resistance kelvin

* buffer output noise
noise v(outp,outn) vsource_p dec 20 10k 100meg
setplot noise1
write buffer_noise.raw onoise_spectrum

* resistor alone
noise v(check) icheck lin 1 1meg 1meg
setplot noise3
write resistor_noise.raw onoise_spectrum
let resistor_noise_ratio = onoise_spectrum/sqrt(4*1.380649e-23*op1.kelvin*op1.resistance)
echo resistor_noise_ratio = $&resistor_noise_ratio
.endc
.end
