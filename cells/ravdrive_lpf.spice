.subckt ravdrive_lpf vdd vss rf_p rf_n vm precharge prechargeb lpf

* common-mode sense
* 40 kohm a side, so the sense pair's own pole with the first capacitor sits near 80 MHz
xsense_p1 rf_p sense_p vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xsense_p2 sense_p sense vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xsense_n1 rf_n sense_n vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xsense_n2 sense_n sense vss sky130_fd_pr__res_high_po w=0.35 l=19.6

* first section
xfirst sense vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* second section
* 480 kohm in four pieces into 4 pF for the 80 kHz pole, with the resistor's own capacitance spread along it
xseries1 sense series1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xseries2 series1 series2 vss sky130_fd_pr__res_high_po w=0.35 l=120
xseries3 series2 series3 vss sky130_fd_pr__res_high_po w=0.35 l=120
xseries4 series3 lpf vss sky130_fd_pr__res_high_po w=0.35 l=120
xhold lpf vss sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72

* precharge switch
* Low-threshold devices keep about 0.3 V of overdrive with vm at 0.64 V and vdd at 1.62 V. The 2 uA that the series resistor
* carries with the driver output a rail away from vm then drops under 1 mV.
xswitch_n lpf precharge vm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch_p lpf prechargeb vm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
