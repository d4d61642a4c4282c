.subckt ravdrive_lodrv vdd vss lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b
xphase0 vdd vss lo_0 bias_en lo0 lo0b ravdrive_lodrv_phase
xphase90 vdd vss lo_90 bias_en lo90 lo90b ravdrive_lodrv_phase
xphase180 vdd vss lo_180 bias_en lo180 lo180b ravdrive_lodrv_phase
xphase270 vdd vss lo_270 bias_en lo270 lo270b ravdrive_lodrv_phase
.ends

.subckt ravdrive_lodrv_phase vdd vss lo enable out outb

* gate with enable
* lo pmos twice the inverters' ratio to the series pull-down, so the gate adds no duty error
xnand_lo gated lo stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_en stack enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpand_lo gated lo vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpand_en gated enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* true chain
* fan-out about 2.5 a stage into two 14 um switch gates, p to n about 2, from 452 and 150 uA/um at vgs 1.8 in the tt tables
xn1 true1 gated vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 true1 gated vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xn2 true2 true1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=7.16
xp2 true2 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=13.2
xn3 out true2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=2.03 as=2.03 pd=8.16 ps=15.2
* last pmos at 2.6 times the nmos keeps the rising edge under 50 ps at ss_cold
xp3 out true2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=24.5 ps=29.5

* complement from the same node as the last stage
* an always-on transmission gate stands in for the last inverter, so both outputs leave true2 together
xnpass outb vdd true2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppass outb vss true2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
