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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) | one supply for the analog blocks, the LO drivers and the logic |
| bb_ip, bb_in, bb_qp, bb_qn | input | 0.6 V common mode (0.5 to 0.7 V) | I and Q baseband from the DAC |
| lo_0, lo_90, lo_180, lo_270 | input | CMOS, 25% duty, 0.7 to 1.0 GHz | LO phases, which must run from before en rises until en falls |
| ibias | input | 20 uA sourced into the pin | bias reference current |
| clk | input | CMOS, 50 MHz | sequencer clock |
| en | input | CMOS, asynchronous | enable, low is power-down, must be low while vdd ramps |
| wake_count[3:0] | input | CMOS, static | clocks from the precharge release to READY |
| rf_p, rf_n | output | vm DC, 0.48 to 0.67 V over the corners (driver block benches while designing, schematic) | RF to the power-amplifier gate |
| ready | output | CMOS | high once the gain has settled, until en falls |

The bias loop closes through the mixer, so it is open while the LO is stopped. If the LO stops while en is high, the driver output drifts towards a rail and READY no longer means that the gain has settled. The LO must therefore run from before en rises until en falls, and en must be cycled after any stop of the LO.

## Results

The table is spec/table.md of `signoff run signoff/ravdrive.toml` in a clean clone by .ci/run, at commit e3d69a6, which ended SIGNOFF OPEN. Every figure comes from the schematic netlists with estimated wire loads, since no block is drawn yet. Rows without a figure belong to parts that are not built yet, and every row that is not met stands in signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF fundamental at 915 MHz over the static differential I level, Q at zero | at least 3 | 8.959 | dB | tt | 8.959 | 8.959 | met on the schematic |
| conversion gain at every corner, transistors, with the drawn core extracted | at least 3 | 7.6037 | dB | sf_hot | 7.6037 | 10.238 | met on the schematic |
| gain_ss_cold | at least 3 | 8.6606 | dB | ss_cold | 8.6606 | 8.6606 | met on the schematic |
| gain_ff_hot | at least 3 | 8.3318 | dB | ff_hot | 8.3318 | 8.3318 | met on the schematic |
| gain_sf_hot | at least 3 | 7.6037 | dB | sf_hot | 7.6037 | 7.6037 | met on the schematic |
| gain_fs_cold | at least 3 | 10.238 | dB | fs_cold | 10.238 | 10.238 | met on the schematic |
| fixed-seed mismatch at typical, untrimmed | at most 0.3 | 0.20719 | dB | tt, sigma of 30 samples | 0.20719 | 0.20719 | met on the schematic |
| absolute difference between the driver output DC (mean of RFP and RFN) and the replica inverter output, transistors, extracted | at most 30 | 5.4986 | mV | fs_cold | 3.2441 | 5.4986 | met on the schematic |
| common-mode bias loop, broken at the feedback pair input | at least 60 | 78.528 | deg | ff_hot | 78.528 | 82.838 | met on the schematic |
| bias loop settled from each rail, one value for each start | at most 30 | 0.43845 | mV | fs_cold | 0.03571 | 0.43845 | met on the schematic |
| differential loop of the I/Q buffer with its feedback resistors and real load | at least 60 | 77.822 | deg | ff_hot | 77.822 | 90.749 | met on the schematic |
| common-mode feedback loop of the I/Q buffer | at least 60 | 66.451 | deg | fs_cold | 66.451 | 77.948 | met on the schematic |
| EN rising to READY rising, sequencer in d_cosim | at most 500 | 425.08 | ns | tt wake_count=15 | 365.06 | 425.08 | met on the schematic |
| absolute difference between the gain when READY rises and the settled gain | at most 0.5 | 0.0038998 | dB | sf_hot wake_count=0 | 0.00019512 | 0.0038998 | met on the schematic |
| power | at most 15 | 7.6603 | mW | tt | 7.6603 | 7.6603 | met on the schematic |
| RF at 915 MHz at the driver output against its residue at the feedback pair input | at least 60 | 101.26 | dB | ff_hot | 101.26 | 113.68 | met on the schematic (stretch) |
| supply current with EN low | at most 1 | 0.36159 | uA | ff_hot | 0.36159 | 0.36159 | met on the schematic (stretch) |
| model conversion gain against the transistor slice, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| self-checking bench against the reference model | at most 0 |  |  |  |  |  | not measured |
| outputs that are X or Z after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DRC and antenna violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| smallest Vds - Vdsat over the driver and replica devices | at least 50 | 418.99 | mV | sf_hot | 418.99 | 607.31 | met on the schematic |
| driver and replica currents against their mirror ratio | at most 10 | 5.1673 | % | fs_cold | 0.07544 | 5.1673 | met on the schematic |
| mixer fundamental over 2 sqrt(2)/pi of the buffer output level, at that corner's vm, driver as load | at least 0.85 | 0.85677 |  | ss_cold | 0.85677 | 0.93749 | met on the schematic |
| driver output DC against vm with the loop closed over a pair offset of 100 mV either way | at most 30 | 4.4313 | mV | fs_cold | 3.6393 | 4.4313 | met on the schematic |
| I buffer differential output offset with zero input, fixed-seed mismatch, both buffers with their real load | at most 2.5 | 1.6007 | mV | tt, sigma of 30 samples | 1.6007 | 1.6007 | met on the schematic |
| Q buffer output common mode less the I buffer's, with fb_p equal to fb_n, fixed-seed mismatch | at most 5 | 2.4546 | mV | tt, sigma of 30 samples | 2.4546 | 2.4546 | met on the schematic |
| EN rising to READY rising at the wake_count floor, with 3 sigma loop offsets of either sign | at most 500 | 365.07 | ns | fs_cold offset_sign=-1 windows=5 | 365.06 | 365.07 | met on the schematic |
| gain from READY rising onwards against the settled gain, at the wake_count floor, with 3 sigma loop offsets of either sign | at most 0.5 | 0.12401 | dB | ss_cold offset_sign=1 windows=5 | 0.000856 | 0.12401 | met on the schematic |

The wake runs of the same CI run, schematic:

| Run | READY (ns) | Gain error (dB) | lpf - vm at release (mV) | Bias settled (ns) |
|---|---|---|---|---|
| wake, wake_count 0, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.00075 / 0.0023 / 0.00032 / 0.0039 / 0.00058 | 0.15 / 0.037 / 0.24 / 0.048 / 0.16 | 89 / 108 / 78 / 111 / 70 |
| wake, wake_count 15, tt / ss_cold / ff_hot / sf_hot / fs_cold | 425.1 | 0.00084 / 0.00059 / 0.00037 / 0.00090 / 0.00020 | 0.15 / 0.037 / 0.24 / 0.048 / 0.16 | 89 / 108 / 78 / 111 / 70 |
| wake_offset, offset_sign 1, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.038 / 0.124 / 0.010 / 0.116 / 0.0060 | 0.046 / 0.13 / 0.17 / 0.092 / 0.090 | 89 / 109 / 78 / 111 / 70 |
| wake_offset, offset_sign -1, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.0020 / 0.0035 / 0.00086 / 0.013 / 0.00097 | 0.20 / 0.20 / 0.26 / 0.048 / 0.18 | 91 / 110 / 79 / 112 / 71 |

Precharge falls 125 ns after en in every run. The bias lines settle to within 2 mV of their level at release between 70 and 112 ns after en.

That run took 23.6 minutes of wall time on 8 cores and 175 CPU minutes (user and system), within the project's budget of 25 minutes and 200 CPU minutes. The 35 slice runs took 85 CPU minutes of it and the 20 wake runs 74. Clean-clone runs of the two commits before it took 22.8 minutes and 165 CPU minutes (70c0c54) and 26.5 minutes and 195 CPU minutes (cbc3e64) on this machine, and wake runs with the same time points took up to 60% longer in the second, so the time of a run moves with the machine's load. A clean-clone run of commit 98bd5a2, which rearranges the slice measure and the wake deck's en time without changing what they do, took 24.5 minutes and 178 CPU minutes, ended SIGNOFF OPEN and gave the same figures to the digits shown here.

Conversion gain is 20 log10 of the 915 MHz fundamental of rf_p - rf_n, taken over the last 64 LO periods of the run, over the static differential I level of the bench's sources before their 500 ohm. The DC error is the mean of (rf_p + rf_n)/2 less the mean of vm over the same window. Supply power is the mean vdd current of the slice times vdd, without the bench's reference and LO sources. The slice run stops once the mean DC error of each of its last three windows of 32 LO periods agree within 0.1 mV, checked every 16 periods from 280 ns, and at 800 ns at most. The measure fails when those windows differ by more than 0.2 mV or 0.01 dB. In the wake benches the gain is followed in windows of 32 LO periods from READY rising to the end of the run, the last three windows give the settled gain, and the largest difference is reported. The measure fails when those three windows differ by more than 0.05 dB, since the gain has then not settled. The wake deck runs four windows past READY, and five in the offset case. ravdrive/measure.py does these measurements on ngspice's raw files, and tests/ holds its pytest tests.

The sequencer's wake_count floor is 12 clocks (a parameter of rtl/ravdrive_seq.sv), so with a 50 MHz clock READY rises 365 ns after en for wake_count 0 to 12 and 425 ns after en for wake_count 15. The floor was set from runs of the wake_offset bench at ss_cold and sf_hot, where with 3 sigma offsets on the feedback pair, the replica and both buffers' common-mode sense the gain comes within 0.5 dB of its settled value about 200 ns after precharge falls.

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

## Tools

The project needs ngspice 45 with XSPICE and its Icarus bridge (ivlng), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, GNU make, Python 3 with venv (gdstk, NumPy and pytest come from PyPI into build/venv), and `signoff`, the sign-off command installed on the machine, which runs Magic, netgen and KLayout for the layout checks. `signoff run` judges every configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

`make slice` sets everything up on a fresh machine and simulates the slice at typical, printing the conversion gain, the DC error and the supply power (`CORNER=ss_cold make slice` for another corner).

`make crossed` runs the shortest bench of each block (buffer, loop, core_op, reject, startup and slice) at the crossed corners of studies/crossed.toml, outside CI: ss and -40 C at 1.62 V with low R and C, ff and 85 C at 1.62 V, and tt with high and with low R and C. doc/notes.rst keeps its results.

`make check` sets everything up, runs the pytest tests of the gain extraction, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. CI (.ci/run) installs the distribution packages and calls it.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, ravdrive_core and ravdrive_slice above them, estimated wire loads of the blocks not yet drawn |
| benches/ | ngspice decks, one per bench of the sign-off configurations |
| layout/ | the core layout script and its plot |
| rtl/ | the sequencer and its d_cosim wrapper |
| ravdrive/ | the gain extraction that the slice and wake benches run after ngspice |
| gmid/ | gm/ID tables of the kit's 1.8 V devices, generated by gmid/generate.py |
| signoff/ | the sign-off configurations of the slice and of the drawn core, the locked limits and the pending list |
| studies/ | configurations for runs outside CI, such as the crossed corners |
| tests/ | pytest tests of the gain extraction, their cases, and the planted faults (patches to a copy) |
| doc/ | the design review table, the design notes and the core layout plot |
