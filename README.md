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

The tables are spec/table.md of `signoff run` on signoff/ravdrive.toml and signoff/ravdrive_core.toml in a clean clone by .ci/run, at commit e63e040, which ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the core. In the slice's table every bench simulates the four core cells extracted from their layout (Magic's capacitance extraction, with each device's parallel fingers merged) and the bias, buffers, LO drivers and mixer as schematics with estimated wire loads. signoff writes "on the schematic" for a row whose bench holds any schematic cell. Rows without a figure belong to parts that are not built yet, and every row that is not met stands in signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RF fundamental at 915 MHz over the static differential I level, Q at zero | at least 3 | 8.2064 | dB | tt | 8.2064 | 8.2064 | met on the schematic |
| conversion gain at every corner, transistors, with the drawn core extracted | at least 3 | 6.9224 | dB | sf_hot | 6.9224 | 9.4147 | met on the schematic |
| gain_ss_cold | at least 3 | 7.8965 | dB | ss_cold | 7.8965 | 7.8965 | met on the schematic |
| gain_ff_hot | at least 3 | 7.5723 | dB | ff_hot | 7.5723 | 7.5723 | met on the schematic |
| gain_sf_hot | at least 3 | 6.9224 | dB | sf_hot | 6.9224 | 6.9224 | met on the schematic |
| gain_fs_cold | at least 3 | 9.4147 | dB | fs_cold | 9.4147 | 9.4147 | met on the schematic |
| fixed-seed mismatch at typical, untrimmed | at most 0.3 | 0.17651 | dB | tt, sigma of 30 samples | 0.17651 | 0.17651 | met on the schematic |
| absolute difference between the driver output DC (mean of RFP and RFN) and the replica inverter output, transistors, extracted | at most 30 | 5.5846 | mV | fs_cold | 3.2783 | 5.5846 | met on the schematic |
| common-mode bias loop, broken at the feedback pair input | at least 60 | 77.378 | deg | ff_hot | 77.378 | 81.503 | met on the schematic |
| bias loop settled from each rail, one value for each start | at most 30 | 16.324 | mV | ss_cold | 0.048755 | 16.324 | met on the schematic |
| differential loop of the I/Q buffer with its feedback resistors and real load | at least 60 | 77.572 | deg | ff_hot | 77.572 | 90.43 | met on the schematic |
| common-mode feedback loop of the I/Q buffer | at least 60 | 64.939 | deg | fs_cold | 64.939 | 76.677 | met on the schematic |
| EN rising to READY rising, sequencer in d_cosim | at most 500 | 425.09 | ns | ss_cold wake_count=15 | 365.06 | 425.09 | met on the schematic |
| absolute difference between the gain when READY rises and the settled gain | at most 0.5 | 0.026822 | dB | ff_hot wake_count=15 | 0.00049721 | 0.026822 | met on the schematic |
| power | at most 15 | 7.8445 | mW | tt | 7.8445 | 7.8445 | met on the schematic |
| RF at 915 MHz at the driver output against its residue at the feedback pair input | at least 60 | 102.63 | dB | ff_hot | 102.63 | 113.9 | met on the schematic (stretch) |
| supply current with EN low | at most 1 | 0.37549 | uA | ff_hot | 0.37549 | 0.37549 | met on the schematic (stretch) |
| model conversion gain against the transistor slice, same corner | at most 0.5 |  | dB |  |  |  | not measured |
| self-checking bench against the reference model | at most 0 |  |  |  |  |  | not measured |
| outputs that are X or Z after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DRC and antenna violations left after detailed routing | at most 0 |  |  |  |  |  | not measured |
| smallest Vds - Vdsat over the driver and replica devices | at least 50 | 417.36 | mV | sf_hot | 417.36 | 606.25 | met on the schematic |
| driver and replica currents against their mirror ratio | at most 10 | 2.9958 | % | fs_cold | 0.20875 | 2.9958 | met on the schematic |
| mixer fundamental over 2 sqrt(2)/pi of the buffer output level, at that corner's vm, driver as load | at least 0.85 | 0.85812 |  | ss_cold | 0.85812 | 0.93573 | met on the schematic |
| driver output DC against vm with the loop closed over a pair offset of 100 mV either way | at most 30 | 4.4196 | mV | fs_cold | 3.6048 | 4.4196 | met on the schematic |
| I buffer differential output offset with zero input, fixed-seed mismatch, both buffers with their real load | at most 2.5 | 1.6046 | mV | tt, sigma of 30 samples | 1.6046 | 1.6046 | met on the schematic |
| Q buffer output common mode less the I buffer's, with fb_p equal to fb_n, fixed-seed mismatch | at most 5 | 2.4542 | mV | tt, sigma of 30 samples | 2.4542 | 2.4542 | met on the schematic |
| EN rising to READY rising at the wake_count floor, with 3 sigma loop offsets of either sign | at most 500 | 365.07 | ns | sf_hot offset_sign=-1 windows=6 | 365.06 | 365.07 | met on the schematic |
| gain from READY rising onwards against the settled gain, at the wake_count floor, with 3 sigma loop offsets of either sign | at most 0.5 | 0.21225 | dB | ss_cold offset_sign=1 windows=6 | 0.0012153 | 0.21225 | met on the schematic |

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
| wake, wake_count 0, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.00092 / 0.0021 / 0.020 / 0.0042 / 0.00066 | 0.13 / 0.052 / 0.26 / 0.095 / 0.16 | 94 / 108 / 84 / 113 / 76 |
| wake, wake_count 15, tt / ss_cold / ff_hot / sf_hot / fs_cold | 425.1 | 0.00050 / 0.00052 / 0.027 / 0.0012 / 0.00091 | 0.13 / 0.052 / 0.26 / 0.095 / 0.16 | 94 / 108 / 84 / 113 / 76 |
| wake_offset, offset_sign 1, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.071 / 0.212 / 0.028 / 0.173 / 0.012 | 0.032 / 0.14 / 0.18 / 0.14 / 0.082 | 94 / 110 / 83 / 113 / 74 |
| wake_offset, offset_sign -1, tt / ss_cold / ff_hot / sf_hot / fs_cold | 365.1 | 0.0027 / 0.0047 / 0.019 / 0.015 / 0.0012 | 0.18 / 0.16 / 0.27 / 0.010 / 0.17 | 99 / 112 / 87 / 114 / 78 |

Precharge falls 125 ns after en in every run. The bias lines settle to within 2 mV of their level at release between 74 and 114 ns after en.

That run took 33.2 minutes of wall time on 8 cores and 224.8 CPU minutes (user and system), over the project's budget of 25 minutes and 200 CPU minutes, so the budget stands open in signoff/pending. The 35 slice runs took 101 CPU minutes, the 10 wake runs 48, the 10 wake_offset runs 52 and the off bench about 16. The off bench is one run of 104,563 time points that started 19 minutes into the run and ended it. The slice run at tt stopped at 297 ns with 21,811 time points and 166 s of analysis. On the same machine, eight slice runs at tt of the schematic commit cf9447f side by side took 150 to 174 s each at 27,000 to 31,000 time points, and eight of commit c8e30c4, which has the narrower mixer switches and the same core, 127 to 158 s each at 21,900 to 25,800 points, while the slice runs inside the CI runs took 170 to 300 s, so the time of a run here moves by up to half with the machine's load.

Conversion gain is 20 log10 of the 915 MHz fundamental of rf_p - rf_n, taken over the last 64 LO periods of the run, over the static differential I level of the bench's sources before their 500 ohm. The DC error is the mean of (rf_p + rf_n)/2 less the mean of vm over the same window. Supply power is the mean vdd current of the slice times vdd, without the bench's reference and LO sources. The slice run stops once the mean DC error and the gain of each of its last three windows of 32 LO periods agree within 0.5 mV and 0.01 dB, checked every 16 periods from 280 ns, and at 800 ns at most. The deck writes the end of those windows and the LO frequency into its raw file, and the measure checks the same windows with the same tolerances, so it fails only a run that reached 800 ns unsettled. In the wake benches the gain is followed in windows of 32 LO periods from READY rising to the end of the run, the last three windows give the settled gain, and the largest difference is reported. The measure fails when those three windows differ by more than 0.05 dB, since the gain has then not settled. The wake deck runs four windows past READY, and six in the offset case. ravdrive/measure.py does these measurements on ngspice's raw files, and tests/ holds its pytest tests.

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

The slice deck takes the LO frequency (`flo`, 915 MHz), the baseband common mode (`baseband_common`, 0.6 V) and a scale of the ibias reference (`ibias_scale`, 1) as parameters, which `signoff sim signoff/ravdrive.toml slice --at baseband_common=0.5` sets. `make ranges` runs the slice at the ends of the pins' ranges (common mode 0.5 and 0.7 V, ibias 10% low and high, LO at 0.7 and 1.0 GHz) at every corner, two runs at a time and outside CI, and writes doc/ranges.csv and a table of doc/notes.rst. studies/ranges.toml holds its configuration and the buffer_load bench, the I buffer with the mixer's switched-capacitor load as a resistor.

`make crossed` runs the shortest bench of each block (buffer, loop, core_op, reject, startup and slice) at the crossed corners of studies/crossed.toml, outside CI: ss and -40 C at 1.62 V with low R and C, ff and 85 C at 1.62 V, and tt with high and with low R and C. doc/notes.rst keeps its results.

`make check` sets everything up, runs the pytest tests of the gain extraction, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. CI (.ci/run) installs the distribution packages and calls it.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, ravdrive_core and ravdrive_slice above them, estimated wire loads of the blocks not yet drawn |
| benches/ | ngspice decks, one per bench of the sign-off configurations |
| layout/ | the core layout script and its plot |
| rtl/ | the sequencer and its d_cosim wrapper |
| ravdrive/ | the gain extraction that the slice and wake benches run after ngspice, and the collection of make ranges |
| gmid/ | gm/ID tables of the kit's 1.8 V devices, generated by gmid/generate.py |
| signoff/ | the sign-off configurations of the slice and of the drawn core, the locked limits and the pending list |
| studies/ | configurations for runs outside CI, such as the crossed corners |
| tests/ | pytest tests of the gain extraction, their cases, and the planted faults (patches to a copy) |
| doc/ | the design review table, the design notes and the core layout plot |
