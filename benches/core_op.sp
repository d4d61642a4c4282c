ravdrive driver and replica operating point
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

* the driver and replica on supplies of their own, and the driver bias line through a probe, for their currents
vdd vdd 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vdd_replica vdd_replica 0 {vdd}
vdiode ib_drv_bias ib_drv 0
xslice vdd vdd_driver vdd_replica ib_drv_bias ib_drv lpf lpf rf_p rf_n vm mx_p mx_n bench_held_slice

* probe devices
* The extracted core's devices carry Magic's names, so each margin is read off a probe of one finger whose
* terminals copy the core's nodes. The pmos gates sit at the bias line, since their bias resistors carry no
* current, and the load gates at the outputs' mean, the midpoint of the shunt.
bprobe_rf_p probe_rf_p 0 v=v(rf_p)
bprobe_rf_n probe_rf_n 0 v=v(rf_n)
bprobe_mx_p probe_mx_p 0 v=v(mx_p)
bprobe_mx_n probe_mx_n 0 v=v(mx_n)
bprobe_vm probe_vm 0 v=v(vm)
bprobe_common probe_common 0 v=(v(rf_p) + v(rf_n))/2
bprobe_bias probe_bias 0 v=v(ib_drv)
bprobe_vdd probe_vdd 0 v=v(vdd)
xprobe_nmos_p probe_rf_p probe_mx_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 ad=7.54 as=7.54 pd=0.58 ps=0.58
xprobe_nmos_n probe_rf_n probe_mx_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 ad=7.54 as=7.54 pd=0.58 ps=0.58
xprobe_load_p probe_rf_p probe_common 0 0 sky130_fd_pr__nfet_01v8_lvt w=13 l=0.25 ad=3.77 as=3.77 pd=13.58 ps=13.58
xprobe_load_n probe_rf_n probe_common 0 0 sky130_fd_pr__nfet_01v8_lvt w=13 l=0.25 ad=3.77 as=3.77 pd=13.58 ps=13.58
xprobe_pmos_p probe_rf_p probe_bias probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=23 l=0.35 ad=6.67 as=6.67 pd=0.58 ps=0.58
xprobe_pmos_n probe_rf_n probe_bias probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=23 l=0.35 ad=6.67 as=6.67 pd=0.58 ps=0.58
xprobe_replica_n probe_vm probe_vm 0 0 sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 ad=7.54 as=7.54 pd=0.58 ps=0.58
xprobe_replica_p probe_vm probe_bias probe_vdd probe_vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

.control
set num_threads=1
op

* saturation margins
* the kit's models report vds and vdsat of the pmos devices as magnitudes, so every margin is taken on magnitudes
let nmos_p = abs(@m.xprobe_nmos_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_nmos_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let nmos_n = abs(@m.xprobe_nmos_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_nmos_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_p = abs(@m.xprobe_load_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_load_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_n = abs(@m.xprobe_load_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_load_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pmos_p = abs(@m.xprobe_pmos_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_pmos_p.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_n = abs(@m.xprobe_pmos_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_pmos_n.msky130_fd_pr__pfet_01v8[vdsat])
let replica_n = abs(@m.xprobe_replica_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobe_replica_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let replica_p = abs(@m.xprobe_replica_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_replica_p.msky130_fd_pr__pfet_01v8[vdsat])
let smallest = nmos_p
foreach device nmos_n load_p load_n pmos_p pmos_n replica_n replica_p
  if $device < smallest
    let smallest = $device
  end
end
let margin_mv = 1000*smallest

* mirror errors
* the diode current is the bias line's, and each side and the replica are compared with 11.5 and 3.0 times it
* since the replica is 6 of the 23 units of a side
let diode = -i(vdiode)
let side = (-i(vdd_driver) - diode)/2
let side_error = abs(side/(11.5*diode) - 1)
let replica_error = abs(-i(vdd_replica)/(3.0*diode) - 1)
let largest = side_error
if replica_error > largest
  let largest = replica_error
end
let mirror_error_pct = 100*largest
print margin_mv mirror_error_pct
.endc
.end
