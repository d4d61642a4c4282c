.subckt ravdrive_core vdd vss mx_p mx_n rf_p rf_n ib_drv ib_fb vm fb_p fb_n precharge prechargeb
xdriver vdd vss mx_p mx_n rf_p rf_n ib_drv ravdrive_driver
xreplica vdd vss ib_drv vm ravdrive_replica
xlpf vdd vss rf_p rf_n vm precharge prechargeb lpf ravdrive_lpf
xfbamp vdd vss lpf vm fb_p fb_n ib_fb precharge prechargeb ravdrive_fbamp
.ends
