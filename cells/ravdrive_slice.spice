.include ravdrive_bias.spice
.include ravdrive_buffer.spice
.include ravdrive_lodrv.spice
.include ravdrive_mixer.spice
.include ravdrive_driver.spice
.include ravdrive_replica.spice
.include ravdrive_lpf.spice
.include ravdrive_fbamp.spice
.include ravdrive_wires.spice

* the deck includes ravdrive_core.spice itself, beside this file

.subckt ravdrive_slice vdd vss bb_ip bb_in bb_qp bb_qn lo_0 lo_90 lo_180 lo_270 ibias rf_p rf_n seq_bias_en seq_precharge

* sequencer outputs into the analog domain
xenb bias_enb seq_bias_en vdd vss ravdrive_slice_inverter
xen bias_en bias_enb vdd vss ravdrive_slice_inverter
xprb prechargeb seq_precharge vdd vss ravdrive_slice_inverter
xpr precharge prechargeb vdd vss ravdrive_slice_inverter

xbias vdd vss ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv ravdrive_bias
xbufi vdd vss bb_ip bb_in ip in ip in vm fb_p fb_n ib_bufi ravdrive_buffer
xbufq vdd vss bb_qp bb_qn qp qn qp qn vm fb_p fb_n ib_bufq ravdrive_buffer
xlodrv vdd vss lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_lodrv
xmixer vdd vss ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b mx_p mx_n ravdrive_mixer
xcore vdd vss mx_p mx_n rf_p rf_n ib_drv ib_fb vm fb_p fb_n precharge prechargeb ravdrive_core
xwires vss ip in qp qn mx_p mx_n lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b ravdrive_wires
.ends

.subckt ravdrive_slice_inverter y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* l 0.18 cuts the off leakage of the pmos held at vdd thirtyfold at ff_hot
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends
