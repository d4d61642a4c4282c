ravdrive mixer at vm, LO drivers in front, driver as load, fed through stand-ins of the buffers
.include ../cells/ravdrive_bias.spice
.include ../cells/ravdrive_lodrv.spice
.include ../cells/ravdrive_mixer.spice
.include ../cells/ravdrive_driver.spice
.include ../cells/ravdrive_replica.spice
.include ../cells/ravdrive_wires.spice
.include stimulus.spice

* buffer stand-ins
* Each hold node is fed through the buffer's dc output resistance in series with 100 nH and 200 ohm in parallel,
* and carries the buffer's output capacitance at the LO. The buffers' loop is far slower than the LO, so the hold
* capacitors carry the switching and the buffers only restore the mean. The model bench sets rbuffer and cbuffer
* from its buffer run, the values here are typical.
.param rbuffer=19.4
.param cbuffer=1.36p
.param level=0.15

vdd vdd 0 {vdd}

* bias from the bias cell and the bench reference, as in the slice
xreference ibias bench_reference
vbias_en bias_en 0 {vdd}
vbias_enb bias_enb 0 0
xbias vdd 0 ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufi_diode ib_bufi ib_bufi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xbufq_diode ib_bufq ib_bufq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfb_diode ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xreplica vdd 0 ib_drv vm ravdrive_replica

* loop stand-in
* The buffer outputs follow three times the driver output's common mode against vm through 200 ns, so that the
* driver sits at the bias that the loop sets in the slice, its rectification of the signal cancelled. The
* loop settles in about 5 ns, far slower than the LO.
bsense sense 0 v=3*((v(rf_p) + v(rf_n))/2 - v(vm))
rfilter sense correction 1meg
cfilter correction 0 0.2p

* buffer outputs at vm and the correction, I at the static level and Q at zero
bip source_ip 0 v=v(vm) + v(correction)
bin source_in 0 v=v(vm) + v(correction)
bqp source_qp 0 v=v(vm) + v(correction)
bqn source_qn 0 v=v(vm) + v(correction)
vip level_ip source_ip dc {level/2}
vin level_in source_in dc {-level/2}
xfeed_ip level_ip ip model_feed
xfeed_in level_in in model_feed
xfeed_qp source_qp qp model_feed
xfeed_qn source_qn qn model_feed

.subckt model_feed source hold
lslow source inner 100n
rfast source inner 200
rbuffer inner hold {rbuffer}
cbuffer hold 0 {cbuffer}
.ends

* lo drivers, mixer and the driver as load
xlo lo_0 lo_90 lo_180 lo_270 bench_lo
xlodrv vdd 0 lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_lodrv
xmixer vdd 0 ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
xwires 0 ip in qp qn mx_p mx_n lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_wires
xdriver vdd 0 mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xload rf_p rf_n bench_load

* a second mixer with its gates held, for the switch conductance and the node capacitances
* One switch of it passes 1 mV from ip to outp, and every other pin sits at vm.
evm vm_copy 0 vm 0 1
vswitch_in switch_ip vm_copy dc 1m ac 0
vswitch_out switch_outp vm_copy dc 0 ac 0
rswitch_in switch_in vm_copy 1
rswitch_qp switch_qp vm_copy 1
rswitch_qn switch_qn vm_copy 1
rswitch_outn switch_outn vm_copy 1
vgate switch_gate 0 dc 0
vgateb switch_gateb vdd dc 0
xswitch vdd 0 switch_ip switch_in switch_qp switch_qn switch_gate switch_gateb 0 vdd 0 vdd 0 vdd switch_outp switch_outn ravdrive_mixer
xswitch_wires 0 switch_ip switch_in switch_qp switch_qn switch_outp switch_outn off_0 off_1 off_2 off_3 off_4 off_5 off_6 off_7 ravdrive_wires

.control
set num_threads=1
* Without a shunt the first operating point failed gmin and source stepping at every corner and fell back to a
* transient one. A 100 Gohm shunt on every node (10 pA at 1 V) lets it converge, as in the wake deck.
option gminsteps=100 rshunt=1e11

* switch conductance against each gate, the other gate off
* The complement gate is swept below vdd, since the deck cannot read vdd here.
dc vgate -0.2 2 0.025
let conductance = i(vswitch_out)/1m
let gate = v(switch_gate)
write mixer_nmos.raw gate conductance
alter vgate dc = 0
dc vgateb -2.2 0 0.025
let conductance = i(vswitch_out)/1m
let gate = v(switch_gateb)
write mixer_pmos.raw gate conductance
alter vgateb dc = 0

* node capacitances with every switch off
alter vswitch_in dc = 0
alter @vswitch_in[acmag] = 1
ac lin 1 915e6 915e6
let hold_current = -i(vswitch_in)
write mixer_hold.raw hold_current
alter @vswitch_in[acmag] = 0
alter @vswitch_out[acmag] = 1
ac lin 1 915e6 915e6
let output_current = -i(vswitch_out)
write mixer_output.raw output_current

* 30 LO periods at 915 MHz, the last 8 measured
tran 5p 32.79n 0 5p
let ipv = v(ip)
let inv = v(in)
let qpv = v(qp)
let qnv = v(qn)
let mxp = v(mx_p)
let mxn = v(mx_n)
let vmv = v(vm)
let correction_mv = v(correction)*1000
let rfp = v(rf_p)
let rfn = v(rf_n)
write mixer.raw ipv inv qpv qnv mxp mxn vmv rfp rfn correction_mv lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b
.endc
.end
