buffer offset and output common-mode difference under mismatch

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

* feedback pair stand-in
* One diode at the feedback pair's load density drives fb_p and fb_n of both buffers, so the correction is zero.
xfb_diode ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfb_source fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.15 l=0.5 ad=0.91 as=0.91 pd=6.88 ps=6.88
xfb_load fb fb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=4.6 ps=9.2

* replica for vm
xreplica vdd 0 ib_drv vm ravdrive_replica

* baseband pins at 0.6 V through 500 ohm
vbaseband baseband 0 0.6
rsource_ip baseband bb_ip 500
rsource_in baseband bb_in 500
rsource_qp baseband bb_qp 500
rsource_qn baseband bb_qn 500

* buffers under test
xbufi vdd 0 bb_ip bb_in ip in ip in vm fb fb ib_bufi ravdrive_buffer
xbufq vdd 0 bb_qp bb_qn qp qn qp qn vm fb fb ib_bufq ravdrive_buffer

* load, lo held in the lo_0 phase
rlo0 vdd lo0 100
rlo0b lo0b 0 100
rlo90 lo90 0 100
rlo90b vdd lo90b 100
rlo180 lo180 0 100
rlo180b vdd lo180b 100
rlo270 lo270 0 100
rlo270b vdd lo270b 100
xmixer vdd 0 ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xload_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.control
set num_threads=1
save ip in qp qn
op
let offset_mv = 1000*(v(ip) - v(in))
let cm_difference_mv = 1000*((v(qp) + v(qn))/2 - (v(ip) + v(in))/2)
print offset_mv
print cm_difference_mv
.endc
.end
