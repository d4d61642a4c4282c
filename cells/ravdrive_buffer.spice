.subckt ravdrive_buffer vdd vss inp inn outp outn sensep sensen vm fb_p fb_n ib

* input and feedback resistors
* 750 ohm unit, rin 8 units and rf 13 units, so rf/(rin+500) = 1.5
xrin_p inp sa vss ravdrive_buffer_rin
xrin_n inn sb vss ravdrive_buffer_rin
xrf_p sa sensen vss ravdrive_buffer_rf
xrf_n sb sensep vss ravdrive_buffer_rf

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

.subckt ravdrive_buffer_rin a b sub
xunit1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit7 n6 n7 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit8 n7 b sub sky130_fd_pr__res_high_po w=1.41 l=2.05
.ends

.subckt ravdrive_buffer_rf a b sub
xunit1 a n1 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit2 n1 n2 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit3 n2 n3 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit4 n3 n4 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit5 n4 n5 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit6 n5 n6 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit7 n6 n7 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit8 n7 n8 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit9 n8 n9 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit10 n9 n10 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit11 n10 n11 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit12 n11 n12 sub sky130_fd_pr__res_high_po w=1.41 l=2.05
xunit13 n12 b sub sky130_fd_pr__res_high_po w=1.41 l=2.05
.ends
