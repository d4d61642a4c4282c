.subckt ravdrive_driver vdd vss inp inn outp outn ib

* bias diode
* Three 0.35 um devices in series make the diode, so it keeps the short-channel threshold of the pmos it feeds
* while its area, and with it the current match of the driver, grows about eleven times.
* 30 um each in one diffusion, the inner columns shared, set at tt for 11.5 times the bias line per side, since the stack runs less velocity-saturated than one 8 um device
xdiode_top stack_top ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=1 ad=4.35 as=8.7 pd=30.29 ps=60.58
xdiode_middle stack_middle ib stack_top vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xdiode_bottom ib ib stack_middle vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=1 ad=8.7 as=4.35 pd=60.58 ps=30.29

* positive inverter
* 22 units of 13 um at 20 uA in 11 fingers of 26 um, 1.5 uA/um at l 0.25, gm/ID 20, nfet_01v8_lvt tt table, the density that holds vm near 0.64 V at ss_cold
xnmos_p outp inp vss vss sky130_fd_pr__nfet_01v8_lvt w=286 l=0.25 nf=11 ad=45.24 as=45.24 pd=315.48 ps=315.48
* one unit on the midpoint of the shunt loads the common mode only, so the dc common-mode gain is set near 22 less the output conductance
xload_p outp common vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.25 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
* 23 units in four fingers of 23 um, 11.5 times the diode
xpmos_p outp gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=0.35 nf=4 ad=13.34 as=20.01 pd=93.16 ps=139.74
* 4.3 kohm with 0.58 pF and the pmos gate puts the coupling corner near 50 MHz
xbias_p ib gate_p vss sky130_fd_pr__res_high_po w=1 l=12
xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* negative inverter
xnmos_n outn inn vss vss sky130_fd_pr__nfet_01v8_lvt w=286 l=0.25 nf=11 ad=45.24 as=45.24 pd=315.48 ps=315.48
xload_n outn common vss vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.25 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xpmos_n outn gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=92 l=0.35 nf=4 ad=13.34 as=20.01 pd=93.16 ps=139.74
xbias_n ib gate_n vss sky130_fd_pr__res_high_po w=1 l=12
xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* differential shunt
* 1 kohm in two halves, so 2 mS a side against 2.9 mS of load susceptance, with the common mode at the midpoint
xshunt_p outp common vss sky130_fd_pr__res_high_po w=2 l=1.85
xshunt_n common outn vss sky130_fd_pr__res_high_po w=2 l=1.85
.ends
