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

* master diode kick
* A pmos charges the six gates at about 0.2 mA until the detector turns on, so the diode starts 15 to 45 mV below its level.
* about 8 uA from the resistor, a quarter to half of the detector's current at the diode's density over the corners
xkick_load vdd kick_sense vss sky130_fd_pr__res_high_po w=0.35 l=100
xkick_detect kick_sense diode vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* inverter tripping above half supply, so the kick stops within a nanosecond of the detector
xkick_invert_p kick_gate kick_sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_invert_n kick_gate kick_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* 0.1 to 0.4 mA over the corners, about 15 ns for the six gates, little enough for the detector to stop it near the level
xkick_supply kick_source bias_enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick diode kick_gate kick_source vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver line kick
* An nmos pulls the driver's bias line down from vdd until a one-sixth copy of the driver's bias diode conducts 40% of its share.
* The copy's load is a mirror of the master diode, so the kick ends just above the line's level at every corner.
xcopy_top copy_top ib_drv vdd vdd sky130_fd_pr__pfet_01v8 w=5.17 l=0.35 ad=1.5 as=1.5 pd=10.92 ps=10.92
xcopy_middle copy_middle ib_drv copy_top vdd sky130_fd_pr__pfet_01v8 w=5.17 l=0.35 ad=1.5 as=1.5 pd=10.92 ps=10.92
xcopy_bottom line_sense ib_drv copy_middle vdd sky130_fd_pr__pfet_01v8 w=5.17 l=0.35 ad=1.5 as=1.5 pd=10.92 ps=10.92
* 2.7 uA against the copy's 6.7 uA at the line's level
xcopy_load line_sense diode vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=4 ad=0.78 as=0.78 pd=6.98 ps=6.98
xcopy_clamp line_sense bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xline_invert_p line_kick line_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xline_invert_n line_kick line_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* about 0.1 mA, slow enough that the gates behind the bias resistors follow the line without a limit cycle
xline_kick ib_drv line_kick line_enable vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xline_enable line_enable bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer line kicks
* Each buffer's bias line carries about 6 pF of mirror gates, which the 20 uA line current alone takes about 200 ns to pull from vdd.
xkick_bufi ib_bufi diode bias_en bias_enb vdd vss ravdrive_bias_buffer_kick
xkick_bufq ib_bufq diode bias_en bias_enb vdd vss ravdrive_bias_buffer_kick

.subckt ravdrive_bias_buffer_kick line diode bias_en bias_enb vdd vss
* a one-tenth copy of the buffer's 40/1 diode against 0.8 uA from the master, so the kick ends just above the line's level
xcopy sense line vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload sense diode vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xclamp sense bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinvert_p kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinvert_n kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* a few hundred microamps, about 20 ns for the line
xkick line kick enable vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable enable bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.ends
