.param flo=915meg
.param tlo={1/flo}
.param tedge=62.5p

* bias reference, a kit pmos mirror on its own supply
.subckt bench_reference ibias scale=1
vsupply supply 0 1.8
iset diode 0 {20u*scale}
xdiode diode diode supply supply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource ibias diode supply supply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* four lo phases, rail to rail, 25% duty, 100 ohm
* Every phase is high at t = 0, so that the operating point sees the mixer outputs at the average of its inputs, as
* they are with the lo running, and the loop starts near its running state. Phases 90 to 270 each get a series step
* that falls as phase 0 falls, a plain sum that needs no behavioural source.
.subckt bench_lo lo_0 lo_90 lo_180 lo_270
v0 s0 0 pulse({vdd} 0 {tlo/8-tedge/2} {tedge} {tedge} {3*tlo/4-tedge} {tlo})
v90 p90 0 pulse(0 {vdd} {tlo/8-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
v180 p180 0 pulse(0 {vdd} {3*tlo/8-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
v270 p270 0 pulse(0 {vdd} {5*tlo/8-tedge/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vstart90 s90 p90 pulse({vdd} 0 {tlo/8-tedge/2} {tedge} {tedge} 1 2)
vstart180 s180 p180 pulse({vdd} 0 {tlo/8-tedge/2} {tedge} {tedge} 1 2)
vstart270 s270 p270 pulse({vdd} 0 {tlo/8-tedge/2} {tedge} {tedge} 1 2)
r0 s0 lo_0 100
r90 s90 lo_90 100
r180 s180 lo_180 100
r270 s270 lo_270 100
.ends

* baseband sources, 500 ohm each
.subckt bench_baseband bb_ip bb_in bb_qp bb_qn srcp srcn level=0.1 common=0.6
vip srcp 0 {common+level/2}
vin srcn 0 {common-level/2}
vqp srcqp 0 {common}
vqn srcqn 0 {common}
rip srcp bb_ip 500
rin srcn bb_in 500
rqp srcqp bb_qp 500
rqn srcqn bb_qn 500
.ends

* rf load, 0.5 pF of mim on each side
.subckt bench_load rf_p rf_n
xcp rf_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn rf_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends

* one slice with its reference, baseband sources, load and logic inputs
* common is the baseband common mode and scale multiplies the reference current.
.subckt bench_slice vdd lo_0 lo_90 lo_180 lo_270 bias_source precharge_source rf_p rf_n srcp srcn common=0.6 scale=1
xreference ibias bench_reference scale={scale}
xbaseband bb_ip bb_in bb_qp bb_qn srcp srcn bench_baseband common={common}
xload rf_p rf_n bench_load
rbias bias_source seq_bias_en 100
rprecharge precharge_source seq_precharge 100
xslice vdd 0 bb_ip bb_in bb_qp bb_qn lo_0 lo_90 lo_180 lo_270 ibias rf_p rf_n seq_bias_en seq_precharge ravdrive_slice
.ends

* one slice from its leaf cells with the lo held in phase 0 and every baseband pin at 0.6 V
* The feedback pair's input, the driver and replica supplies, the driver bias line and the driver inputs are ports,
* so that a bench can open the loop or measure the core's currents and bias; a closed slice ties each pair of them together.
* With the lo held, a static differential would reach the driver as dc and push one output into the rail.
.subckt bench_held_slice vdd driver_supply replica_supply bias_line drive_line pair_input lpf rf_p rf_n vm mx_p mx_n
xreference ibias bench_reference
xbaseband bb_ip bb_in bb_qp bb_qn srcp srcn bench_baseband level=0
xload rf_p rf_n bench_load

* sequencer outputs at their settled state
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source seq_bias_en 100
vprecharge precharge_source 0 0
rprecharge precharge_source seq_precharge 100

* lo held in phase 0
vlo_0 lo_0_source 0 {vdd}
vlo_90 lo_90_source 0 0
vlo_180 lo_180_source 0 0
vlo_270 lo_270_source 0 0
rlo_0 lo_0_source lo_0 100
rlo_90 lo_90_source lo_90 100
rlo_180 lo_180_source lo_180 100
rlo_270 lo_270_source lo_270 100

* leaf cells
xenb bias_enb seq_bias_en vdd 0 ravdrive_slice_inverter
xen bias_en bias_enb vdd 0 ravdrive_slice_inverter
xprb prechargeb seq_precharge vdd 0 ravdrive_slice_inverter
xpr precharge prechargeb vdd 0 ravdrive_slice_inverter
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb bias_line ravdrive_bias
xbufi vdd 0 bb_ip bb_in ip in ip in vm fb_p fb_n ib_bufi ravdrive_buffer
xbufq vdd 0 bb_qp bb_qn qp qn qp qn vm fb_p fb_n ib_bufq ravdrive_buffer
xlodrv vdd 0 lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_lodrv
xmixer vdd 0 ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
xdriver driver_supply 0 mx_p mx_n rf_p rf_n drive_line ravdrive_driver
xreplica replica_supply 0 drive_line vm ravdrive_replica
xlpf vdd 0 rf_p rf_n vm precharge prechargeb lpf ravdrive_lpf
xfbamp vdd 0 pair_input vm fb_p fb_n ib_fb precharge prechargeb ravdrive_fbamp
xwires 0 ip in qp qn mx_p mx_n lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_wires
.ends
