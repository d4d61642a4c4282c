ravdrive driver and replica operating point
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
vdd_driver vdd_driver 0 {vdd}
vdd_replica vdd_replica 0 {vdd}
vdiode ib_drv_bias ib_drv 0

* slice from its leaf cells
xenb bias_enb seq_bias_en vdd 0 ravdrive_slice_inverter
xen bias_en bias_enb vdd 0 ravdrive_slice_inverter
xprb prechargeb seq_precharge vdd 0 ravdrive_slice_inverter
xpr precharge prechargeb vdd 0 ravdrive_slice_inverter
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv_bias ravdrive_bias
xbufi vdd 0 bb_ip bb_in ip in ip in vm fb_p fb_n ib_bufi ravdrive_buffer
xbufq vdd 0 bb_qp bb_qn qp qn qp qn vm fb_p fb_n ib_bufq ravdrive_buffer
xlodrv vdd 0 lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_lodrv
xmixer vdd 0 ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
xdriver vdd_driver 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xreplica vdd_replica 0 ib_drv vm ravdrive_replica
xlpf vdd 0 rf_p rf_n vm precharge prechargeb lpf ravdrive_lpf
xfbamp vdd 0 lpf vm fb_p fb_n ib_fb precharge prechargeb ravdrive_fbamp
xwires 0 ip in qp qn mx_p mx_n rf_p rf_n vm fb_p fb_n lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_wires

* loads
xload_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xload_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

.control
set num_threads=1
op

* saturation margins
* the kit's models report vds and vdsat of the pmos devices as magnitudes, so every margin is taken on magnitudes
let nmos_p = abs(@m.xdriver.xnmos_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdriver.xnmos_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let nmos_n = abs(@m.xdriver.xnmos_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdriver.xnmos_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_p = abs(@m.xdriver.xload_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdriver.xload_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_n = abs(@m.xdriver.xload_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdriver.xload_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pmos_p = abs(@m.xdriver.xpmos_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdriver.xpmos_p.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_n = abs(@m.xdriver.xpmos_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdriver.xpmos_n.msky130_fd_pr__pfet_01v8[vdsat])
let replica_n = abs(@m.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let replica_p = abs(@m.xreplica.xpmos.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica.xpmos.msky130_fd_pr__pfet_01v8[vdsat])
let smallest = nmos_p
foreach device nmos_n load_p load_n pmos_p pmos_n replica_n replica_p
  if $device < smallest
    let smallest = $device
  end
end
let margin_mv = 1000*smallest

* mirror errors
* the diode current is the bias line's, and each side and the replica are compared with 11.5 and 2.5 times it
let diode = -i(vdiode)
let side = (-i(vdd_driver) - diode)/2
let side_error = abs(side/(11.5*diode) - 1)
let replica_error = abs(-i(vdd_replica)/(2.5*diode) - 1)
let largest = side_error
if replica_error > largest
  let largest = replica_error
end
let mirror_error_pct = 100*largest
print margin_mv mirror_error_pct
.endc
.end
