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
* 2 pF each keeps the charge kick of a switched output under 20 mV
xhold_ip ip vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xhold_in in vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xhold_qp qp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xhold_qn qn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends

.subckt ravdrive_mixer_gate in out gate gateb vdd vss
* low-threshold nmos carries the conduction at vm, 2480 ohm um at 0.65 V and ss_cold, so 14 um gives 175 ohm
* the pmos barely conducts at vm and is kept small, because it only adds capacitance to the output
xn out gate in vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=16.3 ps=21.3
xp out gateb in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
