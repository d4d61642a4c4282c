.subckt ravdrive_driver vdd vss inp inn outp outn ib

* bias diode
* two 8 um fingers of 20 uA at l 0.5, gm/ID about 10, pfet_01v8 tt table
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=17.2

* positive inverter
* 62 nmos fingers of 8.5 um at 20 uA, gm/ID 18 at l 0.35, nfet_01v8_lvt tt table, so vm stays under 0.65 V at ss_cold
xnmos_p outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=527 l=0.35 nf=62 ad=77.3 as=77.3 pd=35.2 ps=35.2
* 3 fingers on the midpoint of the shunt load the common mode only, so the dc common-mode gain is set near 62/3
xload_p outp common vss vss sky130_fd_pr__nfet_01v8_lvt w=25.5 l=0.35 nf=3 ad=4.93 as=4.93 pd=19.2 ps=19.2
* 65 fingers of 8 um, 32.5 times the diode
xpmos_p outp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=65 ad=76.6 as=76.6 pd=35.1 ps=35.1
* 1.6 kohm with 0.5 pF and the pmos gate puts the coupling corner near 50 MHz
xbias_p ib gate_p vss sky130_fd_pr__res_high_po w=1 l=4
xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* negative inverter
xnmos_n outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=527 l=0.35 nf=62 ad=77.3 as=77.3 pd=35.2 ps=35.2
xload_n outn common vss vss sky130_fd_pr__nfet_01v8_lvt w=25.5 l=0.35 nf=3 ad=4.93 as=4.93 pd=19.2 ps=19.2
xpmos_n outn gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=520 l=0.5 nf=65 ad=76.6 as=76.6 pd=35.1 ps=35.1
xbias_n ib gate_n vss sky130_fd_pr__res_high_po w=1 l=4
xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* differential shunt
* 1 kohm in two halves, so 2 mS a side against 2.9 mS of load susceptance, with the common mode at the midpoint
xshunt_p outp common vss sky130_fd_pr__res_high_po w=2 l=1.85
xshunt_n common outn vss sky130_fd_pr__res_high_po w=2 l=1.85
.ends
