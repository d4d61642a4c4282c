# ravdrive

ravdrive is one slice of a sub-GHz quadrature transmit driver for a wireless microcontroller, built as an analog hard macro on SKY130. Two fully differential baseband buffers drive a 25% four-phase passive mixer, whose output drives a pair of split-gate current-starved CMOS inverters into the 0.5 pF gate of a power amplifier. A common-mode loop compares the driver's filtered output DC with a shorted replica inverter and trims the buffers' output common mode, so that the driver sits at its switching threshold over supply, temperature and process. A sequencer in SystemVerilog times the wake-up and raises READY once the gain has settled.

```
bb_ip,bb_in --500R--> [I buffer] --ip,in---+
                          ^ vm, fb_p, fb_n  |
bb_qp,bb_qn --500R--> [Q buffer] --qp,qn---+--> [mixer, 8 TG] --mx_p,mx_n--> [driver pair + shunt] --+--> rf_p, rf_n
                                            ^                                                        |    0.5 pF each
lo_0..lo_270 ----------------------> [LO drivers]                                                    |
                          |                                                                          v
                  [feedback pair] <--lpf-- [R-C low-pass, precharge] <------------------ common-mode sense
                          ^ vm                      ^ vm
                  [replica inverter] ---------------+
ibias --> [bias] --> every block         clk, en, wake_count --> [sequencer] --> bias_en, precharge, ready
```

The datasheet, doc/datasheet.rst, is the reference for users of the macro. It gives the pins, the operating conditions, every row of the sign-off configurations at every corner with its source, the gain over the LO band, the wake-up timing with the smallest wake_count that meets the gain row, start-up recovery, power-down, the model and its records.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) | one supply for the analog blocks, the LO drivers and the logic |
| bb_ip, bb_in, bb_qp, bb_qn | input | 0.6 V common mode (0.5 to 0.7 V) | I and Q baseband from the DAC, held at the common mode while en is low |
| lo_0, lo_90, lo_180, lo_270 | input | CMOS, 25% duty, 0.7 to 1.0 GHz | LO phases, which must run from before en rises until en falls |
| ibias | input | 20 uA sourced into the pin | bias reference current |
| clk | input | CMOS, 50 MHz | sequencer clock |
| en | input | CMOS, asynchronous | enable, low is power-down, must be low while vdd ramps |
| wake_count[3:0] | input | CMOS, static | clocks from the precharge release to READY |
| rf_p, rf_n | output | vm DC, 0.48 to 0.67 V over the corners (driver block benches while designing, schematic) | RF to the power-amplifier gate |
| ready | output | CMOS | high once the gain has settled, until en falls |

The bias loop closes through the mixer, so it is open while the LO is stopped. If the LO stops while en is high, the driver output drifts towards a rail and READY no longer means that the gain has settled. The LO must therefore run from before en rises until en falls, and en must be cycled after any stop of the LO.

## Results

The tables are spec/table.md of `signoff run` on signoff/ravdrive.toml and signoff/ravdrive_core.toml in a clean clone by .ci/run, at commit 767f324, which ended SIGNOFF PASS for both configurations. In the slice's table every bench simulates the four core cells extracted from their layout (Magic's capacitance extraction, with each device's parallel fingers merged) and the bias, buffers, LO drivers and mixer as schematics with estimated wire loads. signoff writes "on the schematic" for a row whose bench holds any schematic cell. The sequencer and flow rows come from Icarus and from the routed sequencer, with no transistor netlist. The gain spread over the five corners is 2.49 dB against the goal's 4 dB. ss at 1.62 V and 85 C and ff at 1.98 V and -40 C are not run, and the spread over the whole supply and temperature range is larger. doc/datasheet.rst gives every row at every corner from the same run. The core bench, the mixer bench and the model's block runs still put ideal sources in place of or between blocks, against the specification, and signoff/pending lists each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF fundamental at 915 MHz over the static differential I level, Q at zero | at least 3 | 8.4237 | dB | tt | 8.4237 | 8.4237 | met on the schematic |
| conversion gain at every corner, transistors, with the drawn core extracted | at least 3 | 7.1385 | dB | sf_hot | 7.1385 | 9.6306 | met on the schematic |
| gain_ss_cold | at least 3 | 8.1446 | dB | ss_cold | 8.1446 | 8.1446 | met on the schematic |
| gain_ff_hot | at least 3 | 8.1344 | dB | ff_hot | 8.1344 | 8.1344 | met on the schematic |
| gain_sf_hot | at least 3 | 7.1385 | dB | sf_hot | 7.1385 | 7.1385 | met on the schematic |
| gain_fs_cold | at least 3 | 9.6306 | dB | fs_cold | 9.6306 | 9.6306 | met on the schematic |
| fixed-seed mismatch at typical, untrimmed | at most 0.3 | 0.18942 | dB | tt, sigma of 30 samples | 0.18942 | 0.18942 | met on the schematic |
| absolute difference between the driver output DC (mean of RFP and RFN) and the replica inverter output, transistors, extracted | at most 30 | 5.9968 | mV | fs_cold | 3.773 | 5.9968 | met on the schematic |
| common-mode bias loop, broken at the feedback pair input | at least 60 | 77.461 | deg | ff_hot | 77.461 | 81.49 | met on the schematic |
| bias loop settled from each rail, one value for each start | at most 30 | 0.43591 | mV | fs_cold | 0.086605 | 0.43591 | met on the schematic |
| differential loop of the I/Q buffer with its feedback resistors and real load | at least 60 | 74.478 | deg | ff_hot | 74.478 | 91.624 | met on the schematic |
| common-mode feedback loop of the I/Q buffer | at least 60 | 69.559 | deg | fs_cold | 69.559 | 80.561 | met on the schematic |
| EN rising to READY rising, sequencer in d_cosim | at most 500 | 425.08 | ns | fs_cold wake_count=15 | 365.07 | 425.08 | met on the schematic |
| absolute difference between the gain when READY rises and the settled gain | at most 0.5 | 0.0052157 | dB | fs_cold wake_count=0 | 0.0010601 | 0.0052157 | met on the schematic |
| power | at most 15 | 8.2562 | mW | tt | 8.2562 | 8.2562 | met on the schematic |
| RF at 915 MHz at the driver output against its residue at the feedback pair input | at least 60 | 102.62 | dB | ff_hot | 102.62 | 114.08 | met on the schematic (stretch) |
| supply current with EN low | at most 1 | 0.37314 | uA | ff_hot | 0.37314 | 0.37314 | met on the schematic (stretch) |
| model conversion gain against the transistor slice, same corner | at most 0.5 | 0.21625 | dB | ss_cold | 0.015442 | 0.21625 | met on the schematic |
| self-checking bench against the reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are X or Z after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5% derate | at least 0 | 7.994 | ns | tt | 7.994 | 7.994 | met |
| worst setup slack, fast corner, 5% derate | at least 0 | 8.632 | ns | tt | 8.632 | 8.632 | met |
| worst hold slack, slow corner, 5% derate | at least 0 | 0.5407 | ns | tt | 0.5407 | 0.5407 | met |
| worst hold slack, fast corner, 5% derate | at least 0 | 0.1454 | ns | tt | 0.1454 | 0.1454 | met |
| DRC and antenna violations left after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| smallest Vds - Vdsat over the driver and replica devices | at least 50 | 417.28 | mV | sf_hot | 417.28 | 606.22 | met on the schematic |
| driver and replica currents against their mirror ratio | at most 10 | 2.9958 | % | fs_cold | 0.20875 | 2.9958 | met on the schematic |
| mixer fundamental over 2 sqrt(2)/pi of the buffer output level, at that corner's vm, driver as load | at least 0.85 | 0.86998 |  | ss_cold | 0.86998 | 0.93769 | met on the schematic |
| time from a start with the low-pass at either rail until the DC error stays within 1 mV of vm, one value for each start | at most 5 | 4.1152 | us | ss_cold | 2.2326 | 4.1152 | met on the schematic |
| mixer fundamental over 2 sqrt(2)/pi of its hold nodes' I level, the mixer alone at that corner's vm with its LO drivers, the driver as load and stand-ins of the buffers | at least 0.85 | 0.86919 |  | ss_cold | 0.86919 | 0.93772 | met on the schematic |
| driver output DC against vm with the loop closed over a pair offset of 100 mV either way | at most 30 | 4.4439 | mV | fs_cold | 3.6773 | 4.4439 | met on the schematic |
| I buffer differential output offset with zero input, fixed-seed mismatch, both buffers with their real load | at most 2.5 | 1.7493 | mV | tt, sigma of 30 samples | 1.7493 | 1.7493 | met on the schematic |
| Q buffer output common mode less the I buffer's, with fb_p equal to fb_n, fixed-seed mismatch | at most 5 | 2.4542 | mV | tt, sigma of 30 samples | 2.4542 | 2.4542 | met on the schematic |
| EN rising to READY rising at the wake_count floor, with 3 sigma loop offsets of either sign | at most 500 | 365.07 | ns | tt offset_sign=-1 windows=6 | 365.07 | 365.07 | met on the schematic |
| gain from READY rising onwards against the settled gain, at the wake_count floor, with 3 sigma loop offsets of either sign | at most 0.5 | 0.17113 | dB | ss_cold offset_sign=1 windows=6 | 0.0025379 | 0.17113 | met on the schematic |

The core's own configuration simulates Magic's extraction of the four cells as it is, one device per finger:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| driver gain at 915 MHz into 0.5 pF a side, inputs at vm, the core alone, extracted | at least 2 | 6.1376 | dB | sf_hot | 6.1376 | 9.0362 | met |
| differential output at 915 MHz over the ripple it leaves on the low-pass output, the core alone, extracted | at least 80 | 147.02 | dB | ff_hot | 147.02 | 157.06 | met |

| Cell | Area (um2) | Wiring capacitance (fF) | MOS fingers |
|---|---|---|---|
| ravdrive_driver | 2150.8 | 362.9 | 35 |
| ravdrive_replica | 273.4 | 37.9 | 4 |
| ravdrive_fbamp | 1010.6 | 188.5 | 27 |
| ravdrive_lpf | 3202.6 | 215.2 | 2 |
| core | 6637.5 | 804.6 | 68 |

Each cell passes Magic and KLayout DRC with no error and netgen LVS, and the planted layout slip (tests/faults/lpf_rf_over_capacitor.patch) drops the core's ripple rejection to 56.6 to 58.4 dB, which the row catches.

The wake runs of the same CI run, core extracted and other blocks schematic:

| Run | READY (ns) | Gain error (dB) | lpf - vm at release (mV) | Bias settled (ns) |
|---|---|---|---|---|
| wake, wake_count 0, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.0034 / 0.0023 / 0.0024 / 0.0028 / 0.0052 | 0.15 / 0.14 / 0.31 / 0.14 / 0.18 | 96 / 116 / 88 / 115 / 78 |
| wake, wake_count 15, tt / ss_cold / ff_hot / sf_hot / fs_cold | 425.1 | 0.0022 / 0.0011 / 0.0014 / 0.0017 / 0.0037 | 0.15 / 0.14 / 0.31 / 0.14 / 0.18 | 96 / 116 / 88 / 115 / 78 |
| wake_offset, offset_sign 1, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.061 / 0.17 / 0.015 / 0.16 / 0.012 | 0.044 / 0.22 / 0.23 / 0.18 / 0.11 | 96 / 117 / 86 / 116 / 77 |
| wake_offset, offset_sign -1, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.0033 / 0.0053 / 0.0025 / 0.015 / 0.0048 | 0.19 / 0.049 / 0.31 / 0.068 / 0.18 | 101 / 119 / 90 / 116 / 80 |

Precharge falls 125 ns after en in every run. The bias lines settle to within 2 mV of their level at release between 77 and 119 ns after en.

The startup runs of the same CI run, one a corner:

| Corner | Recovery from vss (us) | Recovery from vdd (us) | DC error from vss (mV) | DC error from vdd (mV) |
|---|---|---|---|---|
| tt | 3.08 | 2.81 | 0.28 | 0.26 |
| ss_cold | 4.12 | 3.30 | 0.37 | 0.29 |
| ff_hot | 2.27 | 2.69 | 0.27 | 0.27 |
| sf_hot | 3.55 | 3.81 | 0.13 | 0.087 |
| fs_cold | 2.59 | 2.23 | 0.44 | 0.43 |

CI's CPU time is budgeted at 100 times the analysis time of the tt slice run of the same CI run, since the same run takes up to three times longer on some machines, and .ci/run prints both and their ratio. The clean-clone runs on one 8-core machine with nothing else running gave the figures below. The runs up to f0cbdcb simulate the design before the mixer and LO driver change and have no sequencer bench or flow. The runs at 0470de9 and a139380 ended SIGNOFF PASS for both configurations but failed make check in its datasheet step (see Datasheet check on the flow bench's log in doc/notes.rst), and the run at 767f324 made the tables above. The budget was met in eight of the ten runs, the last four among them.

| Commit | Wall time (min) | CPU (min) | tt slice run, analysis (s) | Multiple |
|---|---|---|---|---|
| 0a304d6 | 16.3 | 105.2 | 64.3 | 98.1 |
| 6623b3a | 12.3 | 83.0 | 68.7 | 72.5 |
| 2780545 | 13.5 | 88.1 | 50.1 | 105.6 |
| 53dec65 | 15.4 | 100.5 | 77.7 | 77.6 |
| cc8c0aa | 14.5 | 98.6 | 57.3 | 103.2 |
| f0cbdcb | 15.2 | 105.4 | 69.0 | 91.6 |
| 0470de9 | 17.9 | 117.0 | 100.0 | 70.2 |
| a139380 | 16.8 | 105.9 | 66.0 | 96.3 |
| 8e7bbac | 14.9 | 100.8 | 74.9 | 80.7 |
| 767f324 | 16.4 | 107.0 | 73.8 | 87.0 |

The tt slice run stops at 332 ns, so its analysis time moves with the machine's state, and the multiple moves with it, since a tt run that happens to run faster or slower a point than the rest of the run moves it by as much. In the run at 767f324 the tt run took 2.88 ms for each of its 25,583 time points and the 35 slice runs 2.80 ms on average, and at that average the multiple would have been 89.6. The slice runs, the model bench's slice runs and the wake and wake_offset runs, which the locked rows set, hold most of the CPU time (see CI over its time budget in doc/notes.rst). The sequencer's flow took 53 s of CPU in that run (build/flow/stages.log), and its Icarus benches a few seconds.

Conversion gain is 20 log10 of the 915 MHz fundamental of rf_p - rf_n, taken over the last 64 LO periods of the run, over the static differential I level of the bench's sources before their 500 ohm, 100 mV with Q at zero. The driver compresses at larger levels. The DC error is the mean of (rf_p + rf_n)/2 less the mean of vm over the same window. Supply power is the mean vdd current of the slice times vdd, without the bench's reference and LO sources. The slice run stops once the mean DC error and the gain of each of its last three windows of 32 LO periods agree within 0.5 mV and 0.01 dB, checked every 16 periods from 280 ns, and at 800 ns at most. The deck writes the end of those windows and the LO frequency into its raw file, and the measure checks the same windows with the same tolerances, so it fails only a run that reached 800 ns unsettled. In the wake benches the gain is followed in windows of 32 LO periods from READY rising to the end of the run, the last three windows give the settled gain, and the largest difference is reported. The measure fails when those three windows differ by more than 0.05 dB, since the gain has then not settled. The wake deck runs four windows past READY, and six in the offset case. ravdrive/measure.py does these measurements on ngspice's raw files, and tests/ holds its pytest tests.

The startup bench closes the loop in two slices with the LO held in phase 0, one with the low-pass capacitor starting at vss and one at vdd. Each start's recovery time is the time from which its DC error stays within 1 mV of vm, and its DC error is taken when the run stops. The run stops once both starts have stayed within that band for 1 us, at 12 us at most, so a start that has not settled reads a recovery time near 12 us. The startup_recovery row bounds the recovery time at 5 us, a project limit set from the low-pass time constant and the correction's limit (see Start-up from the low rail at ss_cold in doc/notes.rst). The Results above give its figures at the five corners.

The sequencer's wake_count floor is 12 clocks (a parameter of rtl/ravdrive_seq.sv), so with a 50 MHz clock READY rises 365 ns after en for wake_count 0 to 12 and 425 ns after en for wake_count 15. The floor was set from runs of the wake_offset bench at ss_cold and sf_hot, where with 3 sigma offsets on the feedback pair, the replica and both buffers' common-mode sense the gain comes within 0.5 dB of its settled value about 200 ns after precharge falls.

## Sequencer

rtl/ravdrive_seq.sv times the wake-up, with RELEASE_CLOCKS = 5 and FLOOR = 12 as parameters. en low clears it asynchronously and drops all three outputs. en high raises bias_en and precharge at once, without the clock, and two flip-flops synchronise en for the counter, whose clock is gated off until then. A second clock gate stops the whole sequencer's clock while en is low. Its latch is cleared by en and opens only while clk is low, so the first clock edge after en rises is passed whole or not at all, and in power-down a running clk toggles only the inputs of two gates. rtl/ravdrive_seq_cosim.sv wraps it for d_cosim with one input vector {wake_count, en, clk} and one output vector {ready, precharge, bias_en}.

| Event | Rising clock edge after en rises | Time |
|---|---|---|
| bias_en and precharge rise | none, with en | 0 |
| en synchronised | 2nd | |
| precharge falls | 7th | 120 to 140 ns after en at 50 MHz |
| ready rises, and holds until en falls | 7th plus max(wake_count, 12) | precharge fall plus 20 ns times max(wake_count, 12) |

The bench `sequencer` of signoff/ravdrive.toml runs benches/sequencer.sh, which compiles the RTL in rtl/ with two Icarus benches into the run's folder, runs them in vvp and prints their two figures. It fails when a bench does not compile, when vvp fails or when a figure line is missing, and a missing iverilog fails it too.

benches/sequencer_bench.sv drives the module and its d_cosim wrapper from one fixed stimulus and compares every output of both with a reference model 1 ns after each clock edge and each en edge, and every 10 ns, so that a stopped clock is watched as well. The model counts the rising clock edges seen with en high since en last rose and sets the outputs from that count and the table above. After each whole wake the bench also checks that precharge fell on the 7th edge and ready rose on the edge the table gives, and, where the clock ran steadily, 20 ns times max(wake_count, 12) after the precharge fall.

| Case | Expected |
|---|---|
| every wake_count from 0 to 15, en rising in either clock phase | the table above |
| en rising with the clock stopped low, and stopped high | bias_en and precharge high with no clock edge, then a whole wake once the clock runs |
| en dropped during the release count, during the wake count and one clock before ready, then raised | every output low at once, then a whole wake |
| en low for 4 ns during the release count, for 14 ns over a rising edge during the wake count, and for 4 ns with ready high | an asynchronous reset, then a whole wake |
| en high for 4 ns between clock edges, and for 14 ns over one rising edge | bias_en and precharge high for the pulse only, no ready |
| clock stopped high during the release count, low during the wake count for 600 ns, and low one edge before ready | no output moves while it is stopped, and the count resumes where it stopped |
| en low with ready high and the clock stopped high, then raised before the clock runs | every output low at once, bias_en and precharge high again with no clock edge, then a whole wake |
| en low during the release count with the clock stopped low, and during the wake count with it stopped high, then 10 clocks with en low | every output low at once and while the clock runs, then a whole wake |

The bench prints failures, the number of output bits that differed from the model over all checks, and writes a line for each to sequencer_bench.log in the run's folder.

benches/sequencer_reset.sv starts two instances of the module with every register unknown, en high and their clocks running, and stops without its figure unless precharge and ready are unknown at that point. en then falls with the first clock running and the second stopped high, the first clock is stopped low and the second restarted, and en rises for a whole wake at wake_count 15 and falls again. Every 10 ns from 1 ns after en falls, the test checks the three outputs of both instances and prints unknown_outputs, the number of output bits found X or Z.

The sequencer bench of the clean-clone CI run at commit 767f324 printed failures = 0 and unknown_outputs = 0. `signoff sim signoff/ravdrive.toml sequencer --corner tt --out build/sim_seq` at commit 2e12adf, before the clock gate on en, gave the same figures in about 1.1 s of wall time, from 4,448 comparisons of both instances' three outputs and 32 wake timing checks over 32 cases. benches/sequencer.sh with Icarus 12.0 first on the path gave the same figures at commit 767f324. tests/test_sequencer.py runs the command on the clean RTL and on copies with a floor of 11, with the wrapper's ready and precharge swapped, with ready left out of the reset, with registers given initial values, with RTL that does not compile and without iverilog on the path.

tests/faults/sequencer_one_flop_synchroniser.patch takes the synchronised enable from the first flip-flop, so that en passes through one flop only and precharge and ready come one clock early. signoff/ravdrive.toml lists it as the fault sequencer_one_flop_synchroniser, which `signoff run` plants in a copy. In the clean-clone CI run at commit 767f324 the bench printed failures = 796 on that copy, so the row sequencer_bench catches it.

## Sequencer flow

`make flow`, or the flow bench of signoff/ravdrive.toml, runs flow/run.sh. It takes rtl/ravdrive_seq.sv through the kit's stock OpenROAD-flow-scripts on sky130hd at 50 MHz with flow/config.mk and flow/constraint.sdc: synthesis, floorplan and placement (in one OpenROAD session), clock tree, global and detailed routing, filler cells and the final database. It writes no GDS, and runs no metal fill, IR drop analysis or KLayout DRC. Every tool runs on one thread, and everything it writes stays in build/flow: each stage's output in build/flow/STAGE.log and its CPU time in build/flow/stages.log, and the flow's own logs, reports and results under logs/, reports/ and results/sky130hd/ravdrive_seq/base/.

The flow repairs timing at the slow and fast corners together (CORNERS = slow fast) with a hold margin of 0.1 ns. Timing repair waits for the clock tree (SKIP_CTS_REPAIR_TIMING), and flow/post_cts.tcl reads the SDC again first, so that it sees the propagated clock. The tie cell keeps a free site on each side at every legalisation, against the kit's npc.2 rule. The die is 50 um square with a core of 39.1 x 38.1 um, room for one met4 and one met5 strap of the stock power grid.

Both clock gates stay as the RTL has them, a latch and an AND gate, so the kit's clock-gating cell is not needed. Synthesis maps the enable's gate to a latch (sky130_fd_sc_hd__dlxtp_1) that samples en while clk or en is low, and an AND gate, and merges the counter's AND gate into a three-input gate behind a latch that is transparent while the enabled clock is low (sky130_fd_sc_hd__dlxtn_1). OpenSTA times each latch input and infers setup and hold gating checks on both AND gates. The clock trees are built behind the enable's gate only (CTS_ARGS with -clk_nets), so that no clock buffer runs in power-down.

| Constraint | Setting |
|---|---|
| clk | 20 ns, 0.2 ns setup and 0.05 ns hold uncertainty, propagated once the tree is built |
| input drive | 100 ohm (set_drive 0.1) with 200 ps edges, as in the slice's benches |
| output load | 20 fF, one of the slice's input inverters (about 5 fF of gate) and up to 200 um of wire |
| derates | 5% early and late on cells and nets |
| en | asynchronous. Zero input delay, so that check_setup finds its paths, a bound of 10 ns to the clears, bias_en and precharge (set_max_delay -ignore_clock_latency), and no hold check |
| wake_count | static, changed only while en is low. The same, with a bound of 20 ns to the counter |
| bias_en, precharge, ready | output delay of 1 ns for the slice's two inverters and the wire, 0 ns for hold |

After the flow, one OpenROAD session for each corner reads the routed database with one Liberty: ss_100C_1v60 with the kit's maximum RC rules (rules.openrcx.sky130A.max.calibre) for the slow corner, ff_n40C_1v95 with the minimum rules for the fast one. It extracts the wires with OpenRCX, reads the SDC, fails unless check_setup is clean and the latch input, the gating inputs and every clear have checks, and prints the worst setup and hold slack over all path groups (sta::worst_slack). The clears are all driven by en, so their recovery checks fall under its 10 ns bound, and their removal checks are not timed. en can rise close to a clock edge, which the synchroniser's second stage absorbs, and the counter's clock stays gated off until the synchroniser's output is high. The session also fails on any pin over Liberty's slew, capacitance or fanout limit. route_violations is the detailed router's count of DRC markers in the final database plus the nets that check_antennas reports. cells counts the standard cells without tap, fill or decap cells.

The figures below come from the flow bench of the clean-clone CI run at commit 767f324, on the routed layout with OpenRCX extraction.

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 7.994 ns | 8.632 ns |
| worst hold slack | 0.541 ns | 0.145 ns |
| setup slack, counter's latch input | 8.999 ns | 9.548 ns |
| setup slack, gating check of the counter's gate | 8.296 ns | 9.332 ns |
| setup slack, en bound (precharge) | 7.994 ns | 8.632 ns |
| hold slack, gating check of the counter's gate | 0.541 ns | 0.145 ns |
| hold slack, synchroniser | 0.650 ns | 0.164 ns |

Detailed routing left no DRC violation and check_antennas found none. The block holds 62 standard cells (8 flip-flops, two latches, 37 gates with both clock gates' AND gates, one tie cell, 8 port buffers and 6 clock buffers) and tap cells in a core of 1489 um2. The flow took 53 s of CPU in that run (build/flow/stages.log), 7.4 s for synthesis, 3.6 s for floorplan and placement, 4.2 s for the clock tree, 29.1 s for routing, of which the global router's pin access search is about 18 s, 5.2 s for the final database and 3.4 s for the five timing and power sessions.

The logic is not simulated in transistors, so its share of the off current is this estimate, stated apart from the slice's. It is the flow's OpenSTA power in the off state, with en low, every register clear and clk running at 50 MHz, both clock gates shut, and every other net still. The hot case takes the fast Liberty at 100 C, the kit's nearest to the off current's 85 C, on the slow corner's wires.

| Corner | Liberty | Power | Current | Leakage |
|---|---|---|---|---|
| slow | ss_100C_1v60 | 0.385 uW | 0.241 uA | 343 nW |
| fast | ff_n40C_1v95 | 0.068 uW | 0.035 uA | 0.43 nW |
| hot | ff_100C_1v95 | 0.733 uW | 0.376 uA | 661 nW |

Leakage sets it at the hot and slow corners. The running clock reaches only the inputs of the enable's gate and of its latch's gate, since en low holds both shut, and the clock trees lie behind that gate. At ff_hot the slice's transistors draw 0.373 uA in the same run, so the macro draws about 0.75 uA with the logic's estimate, against the off current row's 1 uA (see Sequencer off current with the clock running in doc/notes.rst).

## Layout

The core's four leaf cells are drawn by one script, layout/core_layout.py, with gdstk. It draws every device itself (diffusion, poly, implants, contacts and taps, res_high_po with its rpm, psdm and npc, cap_mim_m3_1 between met3 and met4), joins the columns of each row with met2 straps to met3 spines, and labels every port on metal in the cell's top. `make layout` writes the cells to build/gds/, where the GDS stays.

| Cell | Drawn as |
|---|---|
| ravdrive_driver | two mirror-image halves about the bias diode, each with 11 nmos fingers of 26 um, one load finger, 4 pmos fingers of 23 um, its bias resistor, shunt resistor and a 17 x 17 um coupling MIM above it, gates contacted at both ends |
| ravdrive_replica | 3 nmos fingers of 26 um and one pmos finger of 24 um, vertical like the driver's and in the same orientation |
| ravdrive_fbamp | the input pair in one diffusion in common centroid (A A B B B B A A) with a dummy finger at each end, the pmos mirror row, and the sinks and diode loads as mirror images about the pair's axis |
| ravdrive_lpf | the sense legs at the bottom edge, where rf_p and rf_n come in, the series resistor in 16 straight pieces, and the hold capacitor at the far side, clear of every RF wire |

`signoff extract signoff/ravdrive_core.toml CELL` matches one cell against its schematic in seconds and writes build/extracted/CELL.spice. `signoff run signoff/ravdrive_core.toml` runs Magic and KLayout DRC, netgen LVS and Magic's capacitance extraction of the four cells, then the core bench (benches/core.sp) at the five corners on the extracted cells: the driver's gain at 915 MHz into 0.5 pF a side, which must be at least 2 dB, and the 915 MHz ripple that the driver output leaves on the low-pass output, which must be at least 80 dB down. signoff/ravdrive.toml lists the same four cells with their layouts, so every bench of the slice simulates them extracted (capacitance only). Magic extracts one device per finger, which made every slice and wake run a third slower or more, so `make layout` also runs `signoff extract` on the four cells and layout/merge_fingers.py joins the parallel fingers of each device into one device with their total width, finger count and junctions, keeping every wiring capacitor. signoff/ravdrive.toml names these netlists as the cells' `extracted` netlists, which signoff matches against the schematics and against Magic's capacitance before it simulates them. The core's own configuration simulates Magic's netlists as they are. `make plot` draws doc/core_layout.png from build/gds.

![core layout](doc/core_layout.png)

The cells from left to right are the driver, the replica, the feedback amplifier and the low-pass filter.

## Model

ravdrive/model.py gives the conversion gain as the sum of a buffer, a mixer and a driver term, in the same split that the slice bench's measure prints (buffer_db, mixer_db and driver_db). Its parameters come from short runs of the blocks at the same corner, on the same netlist, never from the slice. The model bench (`make model`, or `signoff sim signoff/ravdrive.toml model --corner tt --samples 0 -j 1`) runs the slice deck and its measure as the slice bench has them, takes the static baseband level from that run, then runs the block decks, and prints the model's gain_db, its terms beside the slice's, and error_db, the absolute difference that the model_agreement row holds to 0.5 dB.

### Terms

The buffer term is 20 log10 of the mean I level at the hold capacitors over the static differential level at the pins. Each buffer is its open-circuit gain A0 behind its dc output resistance Rb a side. Its loop is far slower than the LO, so it delivers the mean current of each period, (A0 v/2 - mean(v_ip))/Rb, and the hold capacitors carry the switching.

The mixer term is 20 log10 of the fundamental of mx_p - mx_n over that mean I level, 2 sqrt(2)/pi for ideal switches. The model solves the mixer's network in its periodic steady state over one LO period of 2048 points by the backward Euler rule. The network has four hold nodes of Ch + Cb, two outputs of Co + Cin with the driver's input conductance Gin, and eight switches whose conductance gn(v_lo) + gp(v_lob) follows the gate waveforms that the LO drivers give. The same network gives the buffers' load, since each output charges from the level of the previous quarter to the next hold node twice a period, a switched-capacitor load of about 1/(2 f C) a side.

The driver term is 20 log10 |Gm| / |Yout + j w CL|, with Gm the driver's short-circuit transconductance at the signal level, Yout its output admittance with the shunt, and CL the 0.5 pF load, each a side. The driver NMOS runs in weak inversion, so the mixer's steps raise its mean current and the loop moves the driver input below vm, by 16.5 mV at tt. Gm is therefore taken from a driver run with a stepped drive of the model's mixer fundamental and a loop stand-in on the input common mode. The small-signal Gm with the inputs at vm gives 0.8 dB more at tt, and is printed as driver_small_db.

The DC error is |Vdrv + Acm (Vbuf - dVin)| / (1 + T0), with Vdrv the driver output against vm with its inputs at vm, Acm the driver's common-mode gain, Vbuf the buffer output common mode against vm, dVin the input shift above, and T0 = -Acorr Acm the loop's dc gain. The gain sigma is the root sum of squares of three items, the I buffer's input pair offset (the kit's mismatch constant over the root of the pair's area, times root 2) at the noise gain 1 + A0 over the I level, half the I to Q common-mode difference of the buffers' sense and correction pairs times the driver's sensitivity S to its input common mode, and the replica's offset over |Acm| times S. The mixer, resistors and driver pair are left out. Both figures are printed and gate nothing.

### Parameters

| Parameter | Block run | tt, clean-clone CI run at 53dec65 |
|---|---|---|
| A0, open-circuit differential gain of the I buffer | benches/model_buffer.sp, operating point with 100 mV at the sources | 1.4969 |
| Rb, dc output resistance a side | model_buffer, differential test current at 1 kHz | 8.1 ohm |
| Cb, output capacitance a side at the LO | model_buffer, the same at 915 MHz | 1.24 pF |
| Acorr, pair input to buffer output common mode | model_buffer, AC at 1 kHz through the feedback pair | 3.63 |
| Vbuf | model_buffer, operating point | 1.07 mV |
| Ch, hold node with the switches off | benches/mixer.sp, AC of a second mixer with its gates held | 6.15 pF |
| Co, mixer output node with the switches off | mixer, the same at outp | 0.113 pF |
| gn, gp, switch conductance against each gate | mixer, dc sweeps of one switch with 1 mV across it at vm | 41.9 mS with the nmos gate at 1.8 V |
| gate waveforms | mixer, last of 30 LO periods of the LO drivers | |
| Gin, Cin, driver input a side | benches/model_driver.sp, AC at 915 MHz, outputs loaded, inputs at vm | 1.30 mS, 0.734 pF |
| Yout | model_driver, test current into the outputs, less the load's admittance | 2.30 + j1.56 mS |
| CL | model_driver, AC of the load alone | 0.500 pF |
| Acm, Vdrv | model_driver, operating points with the inputs at vm and 1 mV above | -14.90, 0.74 mV |
| S | model_driver, AC with the inputs at vm + 5 mV | 59 dB/V |
| Gm and dVin at the signal level | benches/model_drive.sp, outputs held at vm, stepped drive, last 8 of 30 periods | 10.81 mS, -16.5 mV |
| device areas | the netlist that the runs simulate | |

The mixer deck is also the mixer bench. Its hold nodes are fed from vm +- 75 mV through stand-ins of the buffers (the buffer's Rb in series with 100 nH and 200 ohm in parallel, and Cb on the node), and a loop stand-in holds the driver at its bias. Its figure, the output fundamental over 2 sqrt(2)/pi of the hold nodes' I level, is held to 0.85 by the row mixer_block, and the model solves the same fed network to explain it (mixer_block_model_ratio).

### Results

Model bench runs at commit 14692ae (the runs of `make band`), the core extracted with its fingers merged, the bias, buffers, LO drivers and mixer schematic:

| Corner | Buffer, model / slice (dB) | Mixer, model / slice (dB) | Driver, model / slice (dB) | Gain, model / slice (dB) | error_db | DC error, model / slice (mV) | Mixer bench, run / model |
|---|---|---|---|---|---|---|---|
| tt | 3.365 / 3.350 | -1.555 / -1.566 | 6.694 / 6.640 | 8.504 / 8.424 | 0.080 | 4.78 / 5.06 | 0.927 / 0.928 |
| ss_cold | 3.457 / 3.439 | -2.104 / -2.122 | 7.008 / 6.828 | 8.361 / 8.145 | 0.216 | 4.71 / 3.84 | 0.869 / 0.871 |
| ff_hot | 3.203 / 3.190 | -1.458 / -1.471 | 6.458 / 6.415 | 8.203 / 8.135 | 0.068 | 4.33 / 5.20 | 0.936 / 0.939 |
| sf_hot | 3.445 / 3.428 | -1.674 / -1.693 | 5.518 / 5.404 | 7.289 / 7.139 | 0.150 | 3.92 / 3.84 | 0.912 / 0.916 |
| fs_cold | 3.251 / 3.236 | -1.489 / -1.474 | 7.885 / 7.869 | 9.646 / 9.631 | 0.015 | 5.59 / 6.05 | 0.936 / 0.936 |

The driver term is the largest error, 0.18 dB high at ss_cold. The model's gain sigma is 0.129 dB at tt, 0.101 dB of it from the I buffer's offset and 0.079 dB from the I to Q common-mode difference. The buffer term follows the buffer's load in the slice, the mean current of the mixer's switched capacitance through the buffer's output resistance (doc/notes.rst, Gain lost to the mixer's load at ff_hot). One model bench run at tt took 114 s of CPU in these runs, 91 s of it in the slice run and 23 s in the block runs (driver 0.6 s, buffer 1.9 s, mixer 17.7 s, driver at the signal level 2.8 s), with two runs side by side and other simulations on the same 8 cores.

### Records

Both records come from the model bench runs at commit 14692ae above. `make band` runs the model bench at the five corners and writes doc/band.csv and doc/band.png, the model's gain over LO frequencies of 700 to 1000 MHz with the slice's gain as points, at 915 MHz from the same runs and at 700 and 1000 MHz from make ranges (doc/ranges.csv). The driver and buffer are taken at each frequency from their AC runs, the driver's signal-level Gm as its small-signal one times their ratio at 915 MHz, and the gate waveforms of the 915 MHz mixer run with their edges kept and each pulse a quarter of the period. The model lies 0.02 to 0.16 dB above the transistor points at 700 MHz and 0.02 to 0.26 dB above them at 1000 MHz, the most at ss_cold, against make ranges at commit ebed320.

![gain over the LO band](doc/band.png)

`make spectrum` writes doc/spectrum.csv and doc/spectrum.png at tt, the sidebands of a 2 MHz baseband of 100 mV peak at the pins, once as a single sideband (I = cos, Q = sin, which this LO order puts at LO - 2 MHz) and once as two tones at LO +- 2 MHz (I = cos, Q = 0). The model takes the envelope as quasi-static, since 2 MHz lies far below the LO and the buffers' bandwidth and far above the bias loop. It includes the I buffer's static transfer (benches/model_transfer.sp, a dc sweep of +-300 mV), the mixer network with the gate waveforms of all four phases, whose departure from ideal quadrature gives the image, and the driver's short-circuit transconductance against its step amplitude (benches/model_drive.sp at 0.1 to 1.6 times the nominal step), with the input common mode fixed where the loop sets it for a steady tone of the same peak. It leaves out LO feedthrough, mismatch, the Q buffer's own transfer (taken as the I buffer's), the switches' charge injection and the driver's output nonlinearity. At tt the single sideband's image is at -70.4 dBc and its largest intermodulation product at -90.0 dBc, and the two tones' third-order products are at -30.6 dBc.

![two-tone sideband spectrum](doc/spectrum.png)

### Planted fault

tests/faults/mixer_hold_small.patch makes the mixer's four hold capacitors a tenth of their area. Planted by signoff as the fault mixer_hold_small in the clean-clone CI run at commit 767f324, it gives a mixer bench figure of 0.867 at tt, 0.801 at ss_cold, 0.879 at ff_hot, 0.851 at sf_hot and 0.877 at fs_cold (schematic mixer), so the row mixer_block catches it at ss_cold. At commit b2c78c3, before the mixer's switches were widened and the LO drivers strengthened, it read 0.791 at ss_cold and 0.848 at sf_hot. The model follows it, since the model bench at ss_cold on a patched copy of commit 0005d71, before the buffer change, gave 0.795 for the mixer bench's network against 0.794 from its run, and an error_db of 0.084.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, GNU make, Python 3 with venv (gdstk, NumPy and pytest come from PyPI into build/venv), and `signoff`, the sign-off command installed on the machine, which runs Magic, netgen and KLayout for the layout checks. `signoff run` judges every configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

`make slice` sets everything up on a fresh machine and simulates the slice at typical, printing the conversion gain, the DC error and the supply power (`CORNER=ss_cold make slice` for another corner).

`make model` runs the model bench at typical (`CORNER=ss_cold make model` for another corner). `make band` and `make spectrum` write the model's records in doc/, outside CI.

The slice deck takes the LO frequency (`flo`, 915 MHz), the baseband common mode (`baseband_common`, 0.6 V) and a scale of the ibias reference (`ibias_scale`, 1) as parameters, which `signoff sim signoff/ravdrive.toml slice --at baseband_common=0.5` sets. `make ranges` runs the slice at the ends of the pins' ranges (common mode 0.5 and 0.7 V, ibias 10% low and high, LO at 0.7 and 1.0 GHz) at every corner, two runs at a time and outside CI, and writes doc/ranges.csv and a table of doc/notes.rst. studies/ranges.toml holds its configuration and the buffer_load bench, the I buffer with the mixer's switched-capacitor load as a resistor.

`make crossed` runs the shortest bench of each block (buffer, loop, core_op, reject, startup, mixer and slice) at the crossed corners of studies/crossed.toml, outside CI: ss and -40 C at 1.62 V with low R and C, ff and 85 C at 1.62 V, and tt with high and with low R and C. doc/notes.rst keeps its results.

`make flow` runs the sequencer through the kit's OpenROAD flow and prints its slack, violations and off-state power (see Sequencer flow).

`make noise` runs the noise_buffer and noise_driver benches of studies/noise.toml at the five corners, outside CI, and writes the estimated output noise floor to doc/noise_floor.rst (see Output noise floor in doc/notes.rst).

`signoff sim signoff/ravdrive.toml sequencer --corner tt --out build/sim_seq` runs the sequencer's Icarus bench and reset test in about a second (see Sequencer).

`make wake` runs the wake_offset bench at wake_count 15 at the five corners with both offset signs, two runs at a time and outside CI, and writes doc/wake.csv and doc/wake.png. From each run it works out the gain error that every wake_count from 0 to 15 would give without the sequencer's floor, with READY at precharge fall + 20 ns x count, and the gain in windows of four LO periods after en. `python -m ravdrive.records wake build/wake --collect` collects runs already made.

`make datasheet CI_BUILD=FOLDER CI_RUN="the clean-clone CI run at commit X"` writes the datasheet's tables and plots into doc/ from the build folder of a CI run (its signoff/ravdrive and signoff/ravdrive_core folders) and from the records in doc/ (ranges.csv, band.csv, spectrum.csv, noise_floor.rst and wake.csv). It stops with a message, and writes nothing, if a file, a row, a corner or a value is missing or unreadable. A row that signoff/pending lists and the run did not measure is printed as not measured in that run.

`make check` sets everything up, runs the pytest tests, runs `signoff run` on each configuration in signoff/, writes the datasheet's tables from that run into build/datasheet to show that the generator reads it, and prints signoff/pending. CI (.ci/run) installs the distribution packages and calls it.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, ravdrive_core and ravdrive_slice above them, estimated wire loads of the blocks not yet drawn |
| benches/ | ngspice decks, one per bench of the sign-off configurations, and the sequencer's Icarus benches with the command that runs them |
| layout/ | the core layout script and its plot |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD flow script, its configuration, SDC and timing and power sessions |
| ravdrive/ | the gain extraction that the slice and wake benches run after ngspice, the model, its bench and its records, the wake counts, the output noise floor estimate, the collection of make ranges and the datasheet's generator |
| gmid/ | gm/ID tables of the kit's 1.8 V devices, generated by gmid/generate.py |
| signoff/ | the sign-off configurations of the slice and of the drawn core, the locked limits and the pending list |
| studies/ | configurations for runs outside CI, the crossed corners and the noise benches |
| tests/ | pytest tests of the gain extraction, the wake counts, the model, the noise estimate, the datasheet's generator and the sequencer bench's command, their cases, and the planted faults (patches to a copy) |
| doc/ | the datasheet and its generated tables and plots, the design review table, the design notes, the core layout plot, the model's records, the wake record and the noise floor table |
