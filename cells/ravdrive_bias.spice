.subckt ravdrive_bias vdd vss ibias bias_en bias_enb ib_bufi ib_bufq ib_fb ib_drv

* input switch
xswitch_n ibias bias_en diode vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_p ibias bias_enb diode vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode and mirror outputs
* unit 20 uA at w 20 l 4, gm/ID about 10, the w/l of the l 1.0 nfet_01v8 tt table point at four times the area for matching
xdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=3.77 pd=22.32 ps=29.16
xout_bufi ib_bufi diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=3.77 pd=22.32 ps=29.16
xout_bufq ib_bufq diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=3.77 pd=22.32 ps=29.16
xout_fb ib_fb diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=3.77 pd=22.32 ps=29.16
xout_drv1 ib_drv diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=3.77 pd=22.32 ps=29.16
xout_drv2 ib_drv diode vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=3.77 pd=22.32 ps=29.16

* power-down clamps
xclamp diode bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_bufi ib_bufi bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_bufq ib_bufq bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_fb ib_fb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_drv ib_drv bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
