.subckt ravdrive_fbamp vdd vss inp inn fb_p fb_n ib precharge prechargeb

* bias diode and mirrors
* 10 um fingers of 10 uA at l 1, gm/ID about 11, pfet_01v8 tt table
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40 uA tail, low density so that it keeps saturation with the inputs at vm at ss_cold
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 30 uA for the sink mirror
xbranch sink ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* input pair
* 0.25 uA/um, gm/ID about 13.5 at l 1, pfet_01v8_lvt tt table, large enough for a 3 sigma offset under 5 mV
xpair_p fb_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
xpair_n fb_p inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16

* sinks and diode loads
* the sinks take 15.5 of the 20 uA a side, so the diodes run at 4.5 uA and the gain is about 3.5
xsink_diode sink sink vss vss sky130_fd_pr__nfet_01v8 w=31 l=2 nf=2 ad=4.5 as=8.99 pd=31.58 ps=63.16
xsink_p fb_p sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_n fb_n sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* weak inversion at 4.5 uA, gm/ID about 18 at the l 1 point of the nfet_01v8_lvt tt table, so fb_p and fb_n sit near 0.55 V
xload_p fb_p fb_p vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n fb_n fb_n vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* correction hold
* While precharge is high fb_p and fb_n are shorted, so the correction is zero whatever the pair's offset.
* about 1 kohm against the 12 kohm of each diode load, with equal charge on both sides at release
xhold_n fb_p precharge fb_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p fb_p prechargeb fb_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
