.subckt ravdrive_lodrv vdd vss lo_0 lo_90 lo_180 lo_270 bias_en lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b
xphase0 vdd rail vss lo_0 bias_en lo0 lo0b ravdrive_lodrv_phase
xphase90 vdd rail vss lo_90 bias_en lo90 lo90b ravdrive_lodrv_phase
xphase180 vdd rail vss lo_180 bias_en lo180 lo180b ravdrive_lodrv_phase
xphase270 vdd rail vss lo_270 bias_en lo270 lo270b ravdrive_lodrv_phase

* supply switch
* The pmos devices that are off in power-down draw from a rail behind a high-threshold header, which turns off with bias_en.
* At l 0.15 they leak about 44 nA/um at ff_hot with the gate at vdd, and every node that they drive is low in power-down.
* One header serves the four phases, since only one phase charges its switch gates at a time.
* 2400 um, about 2 ohm at ss_cold
xp_header rail switch_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2400 l=0.15 nf=120 ad=348 as=353.8 pd=2434.8 ps=2475.38
* header drive
xn_switch_off switch_off bias_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_switch_off switch_off bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Park the rail at vss in power-down, so that the pmos on it see no drain voltage.
xn_park rail switch_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.subckt ravdrive_lodrv_phase vdd rail vss lo enable out outb

* gate with enable
* pmos at twice the series nmos so that the gate adds no duty error
xn_nand_lo gated lo stack vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xn_nand_en stack enable vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xp_nand_lo gated lo vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp_nand_en gated enable vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* phase split
* the true rail inverts where the complement rail passes through an always-on transmission gate, so both rails keep three stages
xn_true1 true1 gated vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xp_true1 true1 gated rail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_split complement1 vdd gated vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp_split complement1 vss gated vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* second stage
xn_true2 true2 true1 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xp_true2 true2 true1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.13 as=2.26 pd=8.38 ps=16.76
xn_complement2 complement2 complement1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_complement2 complement2 complement1 rail vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* weak cross-coupled pair, a quarter of the true stage, pulls the two rails into step
xn_hold2_true true2 complement2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_hold2_true true2 complement2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn_hold2_complement complement2 true2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_hold2_complement complement2 true2 rail vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output stage
* fan-out about 3 into two 56 um switch gates, p to n about 2, from the tt tables at vgs 1.8
xn_out out true2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 2 um above twice the nmos, which wins back the header's drop on the rising edge
xp_out out true2 rail vdd sky130_fd_pr__pfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=5.92 pd=38.4 ps=46.2
* complement stage scaled to the two 1 um pmos switch gates, trimmed for equal crossing times at tt and ss_cold
xn_outb outb complement2 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.246 as=0.246 pd=2.28 ps=2.28
xp_outb outb complement2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42
.ends
.ends
