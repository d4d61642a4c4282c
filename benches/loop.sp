ravdrive common-mode loop gain, broken at the feedback pair input
.include ../cells/ravdrive_slice.spice

* supplies
vdd vdd 0 {vdd}
vbench bench 0 1.8

* reference current
* a pmos mirror on its own supply gives 20 uA with about 1 Mohm at the pin
iref reference 0 20u
xref_diode reference reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out ibias reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sequencer outputs
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source seq_bias_en 100
vprecharge precharge_source 0 0
rprecharge precharge_source seq_precharge 100

* baseband at common mode
* with the lo held, a static differential would reach the driver as dc and push one output into the rail, so every pin sits at 0.6 V here
vbb_ip bb_ip_source 0 0.6
vbb_in bb_in_source 0 0.6
vbb_qp bb_qp_source 0 0.6
vbb_qn bb_qn_source 0 0.6
rbb_ip bb_ip_source bb_ip 500
rbb_in bb_in_source bb_in 500
rbb_qp bb_qp_source bb_qp 500
rbb_qn bb_qn_source bb_qn 500

* lo held in phase 0
vlo_0 lo_0_source 0 {vdd}
vlo_90 lo_90_source 0 0
vlo_180 lo_180_source 0 0
vlo_270 lo_270_source 0 0
rlo_0 lo_0_source lo_0 100
rlo_90 lo_90_source lo_90 100
rlo_180 lo_180_source lo_180 100
rlo_270 lo_270_source lo_270 100

* slice from its leaf cells
xenb bias_enb seq_bias_en vdd 0 ravdrive_slice_inverter
xen bias_en bias_enb vdd 0 ravdrive_slice_inverter
xprb prechargeb seq_precharge vdd 0 ravdrive_slice_inverter
xpr precharge prechargeb vdd 0 ravdrive_slice_inverter
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufi vdd 0 bb_ip bb_in ip in ip in vm fb_p fb_n ib_bufi ravdrive_buffer
xbufq vdd 0 bb_qp bb_qn qp qn qp qn vm fb_p fb_n ib_bufq ravdrive_buffer
xlodrv vdd 0 lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_lodrv
xmixer vdd 0 ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xreplica vdd 0 ib_drv vm ravdrive_replica
xlpf vdd 0 rf_p rf_n vm precharge prechargeb lpf ravdrive_lpf
xfbamp vdd 0 pair_input vm fb_p fb_n ib_fb precharge prechargeb ravdrive_fbamp
xwires 0 ip in qp qn mx_p mx_n rf_p rf_n vm fb_p fb_n lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_wires

* loads
xload_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xload_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* loop break
* series voltage injection keeps the closed-loop operating point, and the pair's gate is a far higher impedance than the 4 pF node
vinject pair_input lpf dc 0 ac 1

.control
set num_threads=1
op
ac dec 20 10 1e9
let loop = -v(lpf)/v(pair_input)
let magnitude = mag(loop)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
let frequency_mhz = frequency/1e6
meas ac t0_db find loop_db at=100
meas ac ugf_mhz find frequency_mhz when magnitude=1 fall=1
meas ac phase_margin_deg find margin when magnitude=1 fall=1

* correction range
* With the loop closed, the injected source acts as a pair offset of up to 100 mV, which the loop must cancel by moving lpf away from vm.
dc vinject -0.1 0.1 0.01
let regulation = (v(rf_p) + v(rf_n)) / 2 - v(vm) + v(pair_input) - v(lpf)
let regulation_error_mv = vecmax(abs(regulation)) * 1e3
print regulation_error_mv
.endc
.end
