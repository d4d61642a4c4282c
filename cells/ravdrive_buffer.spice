.subckt ravdrive_buffer vdd vss inp inn outp outn sensep sensen vm fb_p fb_n ib

* input and feedback resistors
* 750 ohm unit, rin 8 units and rf 13 units, so rf/(rin+500) = 1.5
xrin_p1 inp rin_p_1 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p2 rin_p_1 rin_p_2 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p3 rin_p_2 rin_p_3 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p4 rin_p_3 rin_p_4 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p5 rin_p_4 rin_p_5 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p6 rin_p_5 rin_p_6 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p7 rin_p_6 rin_p_7 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_p8 rin_p_7 sa vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n1 inn rin_n_1 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n2 rin_n_1 rin_n_2 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n3 rin_n_2 rin_n_3 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n4 rin_n_3 rin_n_4 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n5 rin_n_4 rin_n_5 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n6 rin_n_5 rin_n_6 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n7 rin_n_6 rin_n_7 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrin_n8 rin_n_7 sb vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p1 sa rf_p_1 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p2 rf_p_1 rf_p_2 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p3 rf_p_2 rf_p_3 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p4 rf_p_3 rf_p_4 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p5 rf_p_4 rf_p_5 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p6 rf_p_5 rf_p_6 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p7 rf_p_6 rf_p_7 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p8 rf_p_7 rf_p_8 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p9 rf_p_8 rf_p_9 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p10 rf_p_9 rf_p_10 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p11 rf_p_10 rf_p_11 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p12 rf_p_11 rf_p_12 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_p13 rf_p_12 sensen vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n1 sb rf_n_1 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n2 rf_n_1 rf_n_2 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n3 rf_n_2 rf_n_3 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n4 rf_n_3 rf_n_4 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n5 rf_n_4 rf_n_5 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n6 rf_n_5 rf_n_6 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n7 rf_n_6 rf_n_7 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n8 rf_n_7 rf_n_8 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n9 rf_n_8 rf_n_9 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n10 rf_n_9 rf_n_10 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n11 rf_n_10 rf_n_11 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n12 rf_n_11 rf_n_12 vss sky130_fd_pr__res_high_po w=1.41 l=2.05
xrf_n13 rf_n_12 sensep vss sky130_fd_pr__res_high_po w=1.41 l=2.05

* bias mirrors
* 20 uA unit at w 14 l 0.5, gm/ID about 10, pfet_01v8_lvt tt table
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 120 uA input tail, 6 units
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.5 nf=6 ad=12.18 as=16.24 pd=85.74 ps=114.3
* 80 uA sense tail and 40 uA correction tail, 4 and 2 units
xtail_sense tail_sense ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.5 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
xtail_correct tail_correct ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
* 240 uA second stage, 12 units
xload_p outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=12 ad=24.36 as=28.42 pd=171.5 ps=200.1
xload_n outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=0.5 nf=12 ad=24.36 as=28.42 pd=171.5 ps=200.1

* input pair
* gm/ID about 12 at l 0.5, pfet_01v8_lvt tt table
xpair_p first_p sa tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
xpair_n first_n sb tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9
* first stage loads, gm/ID about 12 at l 0.35, nfet_01v8_lvt tt table, 2.5 times the cmfb diode
xfirst_load_p first_p cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xfirst_load_n first_n cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* second stage
* gm/ID about 14 at l 0.25, nfet_01v8_lvt tt table
xsecond_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xsecond_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.25 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74

* miller compensation
xrz_p first_p zero_p vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xrz_n first_n zero_n vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xcc_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcc_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* common-mode sense
xrsense_p sensep sense vss sky130_fd_pr__res_high_po w=0.35 l=19
xrsense_n sensen sense vss sky130_fd_pr__res_high_po w=0.35 l=19
xcsense_p sensep sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsense_n sensen sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* The sense node also returns to vm through two equal units, so it moves by half the output common mode.
xrreturn_1 vm sense vss sky130_fd_pr__res_high_po w=0.35 l=19
xrreturn_2 vm sense vss sky130_fd_pr__res_high_po w=0.35 l=19
xcreturn_1 vm sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcreturn_2 vm sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* cmfb pairs
* correction pair at half the width and current of the sense pair, against the half-scale sense node, so k = 1
* gm/ID about 12 at l 0.35, pfet_01v8_lvt tt table
xsense_out cmfb sense tail_sense tail_sense sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsense_ref dump vm tail_sense tail_sense sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcorrect_n cmfb fb_n tail_correct tail_correct sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcorrect_p dump fb_p tail_correct tail_correct sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* cmfb diodes at l 0.35, low threshold to keep the cmfb pairs saturated at ff_hot
* The subtract device takes 0.6 of the dump current from the cmfb diode, so with the output common mode
* high the first stage loads turn off and the buffer cannot latch with its input pair starved.
xcmfb_diode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdump_diode dump dump vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xsubtract cmfb dump vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends
