.subckt ravdrive_mixer vdd vss ip in qp qn lo0 lo0b lo90 lo90b lo180 lo180b lo270 lo270b outp outn

* positive output
xgate0p ip outp lo0 lo0b vdd vss ravdrive_mixer_gate
xgate90p qp outp lo90 lo90b vdd vss ravdrive_mixer_gate
xgate180p in outp lo180 lo180b vdd vss ravdrive_mixer_gate
xgate270p qn outp lo270 lo270b vdd vss ravdrive_mixer_gate

* negative output
xgate0n in outn lo0 lo0b vdd vss ravdrive_mixer_gate
xgate90n qn outn lo90 lo90b vdd vss ravdrive_mixer_gate
xgate180n ip outn lo180 lo180b vdd vss ravdrive_mixer_gate
xgate270n qp outn lo270 lo270b vdd vss ravdrive_mixer_gate

* hold capacitors
* 6 pF each, ten times the driver input, keeps the charge shared at each switching near 10%
xhold_ip ip vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xhold_in in vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xhold_qp qp vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xhold_qn qn vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.subckt ravdrive_mixer_gate in out gate gateb vdd vss
* low-threshold nmos carries the conduction at vm, 2400 ohm um at 0.645 V and ss_cold, so 56 um gives 43 ohm against
* the extracted driver's input of about 0.75 pF
* the pmos barely conducts at vm and is kept small, because it only adds capacitance to the output
xn out gate in vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.6 ps=73.25
xp out gateb in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.ends
