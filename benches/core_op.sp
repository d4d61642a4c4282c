ravdrive driver and replica operating point
.include ../cells/ravdrive_slice.spice
.include stimulus.spice

* the driver and replica on supplies of their own, and the driver bias line through a probe, for their currents
vdd vdd 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vdd_replica vdd_replica 0 {vdd}
vdiode ib_drv_bias ib_drv 0
xslice vdd vdd_driver vdd_replica ib_drv_bias ib_drv lpf lpf rf_p rf_n vm bench_held_slice

.control
set num_threads=1
op

* saturation margins
* the kit's models report vds and vdsat of the pmos devices as magnitudes, so every margin is taken on magnitudes
let nmos_p = abs(@m.xslice.xdriver.xnmos_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xslice.xdriver.xnmos_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let nmos_n = abs(@m.xslice.xdriver.xnmos_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xslice.xdriver.xnmos_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_p = abs(@m.xslice.xdriver.xload_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xslice.xdriver.xload_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let load_n = abs(@m.xslice.xdriver.xload_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xslice.xdriver.xload_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let pmos_p = abs(@m.xslice.xdriver.xpmos_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xslice.xdriver.xpmos_p.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_n = abs(@m.xslice.xdriver.xpmos_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xslice.xdriver.xpmos_n.msky130_fd_pr__pfet_01v8[vdsat])
let replica_n = abs(@m.xslice.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xslice.xreplica.xnmos.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let replica_p = abs(@m.xslice.xreplica.xpmos.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xslice.xreplica.xpmos.msky130_fd_pr__pfet_01v8[vdsat])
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
