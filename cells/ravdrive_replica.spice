.subckt ravdrive_replica vdd vss vbp vm

* 5 units of the driver, 0.1 mA
xnmos vm vm vss vss sky130_fd_pr__nfet_01v8_lvt w=65 l=0.25 nf=10 ad=9.42 as=11.3 pd=67.9 ps=81.48
xpmos vm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
.ends
