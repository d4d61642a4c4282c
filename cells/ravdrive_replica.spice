.subckt ravdrive_replica vdd vss vbp vm

* 6 units of the driver's 23 a side, 0.12 mA, in three of its 26 um fingers
xnmos vm vm vss vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.25 nf=3 ad=15.08 as=15.08 pd=105.16 ps=105.16
xpmos vm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends
