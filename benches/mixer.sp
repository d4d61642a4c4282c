mixer and lo driver into the driver, 25% double-balanced, at the replica's vm
.include ../cells/ravdrive_lodrv.spice
.include ../cells/ravdrive_mixer.spice
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include ../cells/ravdrive_wires.spice

.param flo=915meg
.param period={1/flo}
.param edge=62.5p
.param level=0.15
.csparam supply={vdd}
.csparam frequency={flo}

* supplies
vsupply vdd 0 {vdd}
vsupply_lo vdd_lo 0 {vdd}

* driver bias, 40 uA sunk by a kit mirror
ibias_bench vdd bias_gate 40u
xbias_diode bias_gate bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_driver ib_drv bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_probe ib_probe bias_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common mode from the replica
xreplica vdd 0 ib_drv vm ravdrive_replica

* copy of vm for the bench sources and probes, so they draw no current from the replica
bvm_copy vm_copy 0 v = v(vm)

* lo phases, 25% duty with 50 ps 10-90% edges, 100 ohm each
vlo0 lo_0_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/4-edge} {period})
vlo90 lo_90_source 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/4-edge} {period})
vlo180 lo_180_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/4-edge} {period})
vlo270 lo_270_source 0 pulse(0 {vdd} {3*period/4} {edge} {edge} {period/4-edge} {period})
rlo0 lo_0_source lo_0 100
rlo90 lo_90_source lo_90 100
rlo180 lo_180_source lo_180 100
rlo270 lo_270_source lo_270 100
venable enable_source 0 {vdd}
renable enable_source bias_en 100

* baseband at vm, static differential on i, through the buffer's output resistance
bip ip_source 0 v = v(vm_copy) + level/2
bin in_source 0 v = v(vm_copy) - level/2
bqp qp_source 0 v = v(vm_copy)
bqn qn_source 0 v = v(vm_copy)
rip ip_source ip 100
rin in_source in 100
rqp qp_source qp 100
rqn qn_source qn 100

xlodrv vdd_lo 0 lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_lodrv
xmixer vdd 0 ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b outp outn ravdrive_mixer
xwires 0 ip in qp qn outp outn rf_p rf_n vm 0 0 lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_wires

* driver with the power amplifier gate as its load
xdriver vdd 0 outp outn rf_p rf_n ib_drv ravdrive_driver
xload_p rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xload_n rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* driver copy at vm for its input capacitance
vcin cin_p vm_copy dc 0 ac 1
vcin_n cin_n vm_copy 0
xdriver_probe vdd 0 cin_p cin_n probe_rf_p probe_rf_n ib_probe ravdrive_driver
xprobe_load_p probe_rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xprobe_load_n probe_rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* switch probes held on at vm, 10 mV across the switch
vgate gate_sweep 0 {vdd}
xprobe_n vdd 0 vm_copy vm_copy vm_copy vm_copy gate_sweep vdd 0 vdd 0 vdd 0 vdd probe_n_out probe_n_outn ravdrive_mixer
xprobe_p vdd 0 vm_copy vm_copy vm_copy vm_copy 0 0 0 vdd 0 vdd 0 vdd probe_p_out probe_p_outn ravdrive_mixer
xprobe_gate vdd 0 vm_copy vm_copy vm_copy vm_copy vdd 0 0 vdd 0 vdd 0 vdd probe_gate_out probe_gate_outn ravdrive_mixer
bprobe probe_drop 0 v = v(vm_copy) - 0.01
vprobe_n probe_drop probe_n_out 0
vprobe_p probe_drop probe_p_out 0
vprobe_gate probe_drop probe_gate_out 0

.control
set num_threads=1
save v(outp) v(outn) v(ip) v(in) v(vm) v(lo0) v(lo0b) v(lo90) v(lo90b) v(lo180) v(lo180b) v(lo270) v(lo270b) i(vsupply_lo) i(vprobe_n) i(vprobe_p) i(vprobe_gate) i(vcin)

* switch turn-on level, 1% of full conduction at vm
dc vgate 0 $&supply 5m
let ion = abs(i(vprobe_n)[length(i(vprobe_n))-1])
let conduction = abs(i(vprobe_n)) / ion
meas dc von when conduction=0.01 cross=1
set turn_on = $&von

* driver input capacitance
ac lin 1 $&frequency $&frequency
let cin = imag(i(vcin)) / (2*pi*$&frequency)
let cin_ff = abs(cin) * 1e15
set load_ff = $&cin_ff

* steady state over eight periods
let stop_time = 12/frequency
tran 0.5p $&stop_time 0 2p
let per = 1/frequency
let tstart = 4*per
let tstop = 12*per
let von = $turn_on
let cin_ff = $load_ff

let ron_nmos = 0.01 / abs(i(vprobe_n)[0])
let ron_pmos = 0.01 / abs(i(vprobe_p)[0])
let ron_gate = 0.01 / abs(i(vprobe_gate)[0])

* fundamental of the differential output
let diff = v(outp) - v(outn)
let product_cos = diff * cos(2*pi*$&frequency*time)
let product_sin = diff * sin(2*pi*$&frequency*time)
meas tran integral_cos integ product_cos from=$&tstart to=$&tstop
meas tran integral_sin integ product_sin from=$&tstart to=$&tstop
let amplitude = 2/(8*per) * sqrt(integral_cos^2 + integral_sin^2)
* reference is the held level between ip and in
let held = v(ip) - v(in)
meas tran held_level avg held from=$&tstart to=$&tstop
let ideal = 2*sqrt(2)/pi * abs(held_level)
let fundamental_ratio = amplitude / ideal

* lo driver supply
meas tran lodrv_current avg i(vsupply_lo) from=$&tstart to=$&tstop
let lodrv_ma = abs(lodrv_current) * 1e3

* gate edges at mid-supply
let half = $&supply / 2
meas tran rise0 when v(lo0)=$&half rise=1 td=$&tstart
let td90 = rise0 + per/8
let td180 = rise0 + 3*per/8
let td270 = rise0 + 5*per/8
let tdfall0 = rise0 + per/8
meas tran rise90 when v(lo90)=$&half rise=1 td=$&td90
meas tran rise180 when v(lo180)=$&half rise=1 td=$&td180
meas tran rise270 when v(lo270)=$&half rise=1 td=$&td270
meas tran fall0 when v(lo0)=$&half fall=1 td=$&tdfall0
meas tran fall90 when v(lo90)=$&half fall=1 td=$&rise90
meas tran fall180 when v(lo180)=$&half fall=1 td=$&rise180
meas tran fall270 when v(lo270)=$&half fall=1 td=$&rise270
let tdb0 = rise0 - per/8
let tdb90 = rise90 - per/8
let tdb180 = rise180 - per/8
let tdb270 = rise270 - per/8
meas tran fallb0 when v(lo0b)=$&half fall=1 td=$&tdb0
meas tran fallb90 when v(lo90b)=$&half fall=1 td=$&tdb90
meas tran fallb180 when v(lo180b)=$&half fall=1 td=$&tdb180
meas tran fallb270 when v(lo270b)=$&half fall=1 td=$&tdb270
meas tran riseb0 when v(lo0b)=$&half rise=1 td=$&rise0
meas tran riseb90 when v(lo90b)=$&half rise=1 td=$&rise90
meas tran riseb180 when v(lo180b)=$&half rise=1 td=$&rise180
meas tran riseb270 when v(lo270b)=$&half rise=1 td=$&rise270

* skew between true and complement, and between phases
let pair_skew = vector(8)
let pair_skew[0] = abs(rise0 - fallb0)
let pair_skew[1] = abs(rise90 - fallb90)
let pair_skew[2] = abs(rise180 - fallb180)
let pair_skew[3] = abs(rise270 - fallb270)
let pair_skew[4] = abs(fall0 - riseb0)
let pair_skew[5] = abs(fall90 - riseb90)
let pair_skew[6] = abs(fall180 - riseb180)
let pair_skew[7] = abs(fall270 - riseb270)
let phase_skew = vector(6)
let phase_skew[0] = abs(rise90 - rise0 - per/4)
let phase_skew[1] = abs(rise180 - rise0 - per/2)
let phase_skew[2] = abs(rise270 - rise0 - 3*per/4)
let phase_skew[3] = abs(fall90 - fall0 - per/4)
let phase_skew[4] = abs(fall180 - fall0 - per/2)
let phase_skew[5] = abs(fall270 - fall0 - 3*per/4)
let skew_pair_ps = vecmax(pair_skew) * 1e12
let skew_phase_ps = vecmax(phase_skew) * 1e12

* non-overlap at the switch turn-on level
meas tran onrise90 when v(lo90)=$&von rise=1 td=$&td90
meas tran onrise180 when v(lo180)=$&von rise=1 td=$&td180
meas tran onrise270 when v(lo270)=$&von rise=1 td=$&td270
let tdnext = rise0 + 7*per/8
meas tran onrise360 when v(lo0)=$&von rise=1 td=$&tdnext
meas tran onfall0 when v(lo0)=$&von fall=1 td=$&tdfall0
meas tran onfall90 when v(lo90)=$&von fall=1 td=$&rise90
meas tran onfall180 when v(lo180)=$&von fall=1 td=$&rise180
meas tran onfall270 when v(lo270)=$&von fall=1 td=$&rise270
let gap = vector(4)
let gap[0] = onrise90 - onfall0
let gap[1] = onrise180 - onfall90
let gap[2] = onrise270 - onfall180
let gap[3] = onrise360 - onfall270
let nonoverlap_ps = vecmin(gap) * 1e12

let ron_cin_ps = ron_gate * cin_ff * 1e-3
meas tran vm_mean avg v(vm) from=$&tstart to=$&tstop
let vm_v = vm_mean
let amplitude_mv = amplitude * 1e3
print vm_v von cin_ff ron_nmos ron_pmos ron_gate amplitude_mv
print fundamental_ratio ron_cin_ps lodrv_ma skew_pair_ps skew_phase_ps nonoverlap_ps
.endc
.end
