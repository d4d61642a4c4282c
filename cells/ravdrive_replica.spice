.subckt ravdrive_replica vdd vss vbp vm

* 15 fingers of the driver units, 0.3 mA
xnmos vm vm vss vss sky130_fd_pr__nfet_01v8_lvt w=127.5 l=0.35 nf=15 ad=19.7 as=19.7 pd=21.7 ps=21.7
xpmos vm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=15 ad=18.6 as=18.6 pd=20.6 ps=20.6
.ends
