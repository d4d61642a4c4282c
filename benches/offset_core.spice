* the core with the loop's offsets as sources, zero unless offset_sign is set
* Every offset raises the driver output for offset_sign = 1 and lowers it for -1, with the loop open at lpf = vm, as a DC
* check at tt, ss_cold and ff_hot showed on the earlier buffer, whose sense pair is wired the same way.
* The feedback pair takes the plan's 3 sigma budget of 9 mV at pair_p's gate, as a 9 mV lower threshold of pair_p would,
* and the replica 5 mV at its output, as a 5 mV lower threshold of its nmos diode would. They are sources at the cells'
* ports because the extracted cells' devices carry Magic's names, so that the kit's delvto of one device can't be reached.
.subckt ravdrive_core vdd vss mx_p mx_n rf_p rf_n ib_drv ib_fb vm fb_p fb_n precharge prechargeb
xdriver vdd vss mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xreplica vdd vss ib_drv replica_vm ravdrive_replica
vreplica_offset vm replica_vm {-0.005*offset_sign}
xlpf vdd vss rf_p rf_n vm precharge prechargeb lpf ravdrive_lpf
vpair_offset pair_input lpf {-0.009*offset_sign}
xfbamp vdd vss pair_input vm fb_p fb_n ib_fb precharge prechargeb ravdrive_fbamp
.ends
