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
* 2 uA fingers of 4 um at l 1, 0.5 uA/um, the l 1 point of the pfet_01v8 tt table
* Standard threshold leaks little with the gate at vdd, and moderate inversion leaves the tails 0.23 V of margin at ss_cold.
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 96 uA input tail, large because its match against the cmfb tails sets part of the output common mode
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22
* 80 uA sense tail and 80 uA correction tail
xtail_sense tail_sense ib vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xtail_correct tail_correct ib vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* 240 uA second stage at l 0.5, which keeps the gate area on ib small, since no match depends on this current
xload_p outp ib vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
xload_n outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48

* input pair
* 500 um2 a side for 0.69 mV of input offset sigma, gm/ID about 12.5 at tt
* L 2 raises the source-gate voltage, which keeps the pair's drains out of triode at ff_hot with the baseband common
* mode at 0.5 V, where the second stage's gate on the side that sinks the mixer's load current sits highest.
xpair_p first_p sa tail tail sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=20 ad=36.25 as=39.875 pd=255.8 ps=281.38
xpair_n first_n sb tail tail sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=20 ad=36.25 as=39.875 pd=255.8 ps=281.38

* first stage loads
* 48 uA at 3 uA/um and l 2, gm/ID about 9, so their offset refers to the input at a little over half
xfirst_load_p first_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xfirst_load_n first_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* rescue devices
* With the outputs near vdd the input pair starves and the tail rises to vdd. These devices then feed the first stage
* from the tail, which turns the second stage on. Their gate bias sits near the load gate voltage, about 0.15 V above
* the summing nodes, so in operation the two carry 0.04 to 3.6 uA of the 96 uA tail over the corners and the
* baseband common-mode range (buffer_load bench). A static bias keeps them out of the cmfb loop.
xrescue_source rescue ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrescue_diode rescue rescue vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrescue_p first_p rescue tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xrescue_n first_n rescue tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* second stage
* gm/ID about 17 at l 0.25 and tt
* The width keeps that gate low while one side sinks the 240 uA and about 140 uA more from the mixer's load.
xsecond_p outp first_p vss vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.25 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9
xsecond_n outn first_n vss vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.25 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9

* miller compensation
* 1.3 pF with 2.3 kohm, whose zero near 60 MHz gives the common-mode loop its margin over the slower cmfb node
xrz_p first_p zero_p vss sky130_fd_pr__res_high_po w=1.41 l=10
xrz_n first_n zero_n vss sky130_fd_pr__res_high_po w=1.41 l=10
xcc_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xcc_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5

* lead capacitors
* 0.84 pF, so that rf x clead = (rin + 500) x cin with a pair of 1.2 pF. The present pair has 1.64 pF, so the
* feedback factor falls from 0.4 at dc to 0.34 at high frequency, which the buffer bench's margins include.
xlead_p sa sensen sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xlead_n sb sensep sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* common-mode sense at full scale
* 17.5 kohm and 1 pF a side, the capacitors twice the sense pair's gate, so the sense node lags little
xrsense_p sensep sense vss sky130_fd_pr__res_high_po w=1 l=54
xrsense_n sensen sense vss sky130_fd_pr__res_high_po w=1 l=54
xcsense_p sensep sense sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcsense_n sensen sense sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* cmfb pairs
* sense pair 200 um2 a side for 1.1 mV of offset sigma, weak inversion at gm/ID about 15
* The correction pair has the sense pair's w/l at the same current, so the correction gain is 1. Its 98 um2 a side
* gives 1.6 mV of offset sigma and keeps the gate load on fb_p and fb_n small enough for the bias loop's margin.
* The bodies sit at vdd, so at ff_hot the sources stay high enough for the pairs to saturate above the cmfb diode.
xsense_out cmfb sense tail_sense vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xsense_ref dump vm tail_sense vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xcorrect_n cmfb fb_n tail_correct vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.7 nf=4 ad=20.3 as=30.45 pd=141.16 ps=211.74
xcorrect_p dump fb_p tail_correct vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.7 nf=4 ad=20.3 as=30.45 pd=141.16 ps=211.74

* cmfb diode
* 48 uA, the same device and density as the first stage loads, so the output common mode sits at vm at every corner
xcmfb_diode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* subtract mirror
* The subtract device takes 0.4 of the dump current from the cmfb diode, so with the output common mode high and
* no correction the first stage loads turn off and the buffer cannot latch with its input pair starved.
xdump_diode dump dump vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsubtract cmfb dump vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
