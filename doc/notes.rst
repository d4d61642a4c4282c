Design notes
============

Each entry is a design failure met while building the slice, with its cause and the fix that the design carries. Each figure says whether it comes from the schematic or from the extracted core, and from which run. The core (driver, replica, feedback amplifier and low-pass) is drawn by layout/core_layout.py. The other blocks are simulated as schematics.

Buffer
------

Low loop gain
   The buffer's loop gain was 29 dB with a 0.15 um second stage and a 0.35 um input pair, because the short channels had too little output resistance. The second stage was lengthened to 0.25 um and the pair to 0.5 um, giving 37 dB.

Supply current over budget
   The buffer drew 1.08 mA at tt because the low-threshold PMOS mirrors have strong channel-length modulation (25% more current at 1.2 V than at the diode's 0.56 V). The output stage was cut from 15 to 12 units.

Latch with the outputs at vdd
   At ss_cold the buffer could latch with both outputs at vdd. Through Rf the OTA's input common mode is 0.36 + 0.4 Vout, so high outputs starve the PMOS pair, while the correction pair kept the first-stage loads on. A device now takes 0.6 of the dump current out of the CMFB diode, the sense node returns to vm through two equal resistors so that it moves by half the output common mode, and the correction pair is half size. The loads now turn off for any correction, and k stays 1 by ratio.

Correction range ended in a jump
   The correction range ended in a jump to the rail at +130 mV, because the correction pair switched fully. The change above fixed this, and the range is now at least 108 mV each way.

CMFB pairs in triode at ff_hot
   At ff_hot the CMFB pairs ran in triode (diode at 0.74 V against a tail at 0.83 V), giving k = 1.38 and 27 MHz of common-mode bandwidth. Low-threshold NMOS diodes brought k to 1.11.

Common-mode margin with the real hold capacitors
   The mixer's 2 pF hold capacitors cut the CMFB phase margin to 60.6 degrees. Raising the Miller zero resistor from 393 ohm to about 1 kohm restored 66.5 degrees at the worst corner.

Gain lost to the mixer's load at ff_hot
   The I buffer's gain in the slice (buffer_db, the mean of ip - in over the static level at the sources) was 3.13 dB at tt against 3.52 dB for Rf/(Rin + Rs), and at ff_hot 1.67 dB with the baseband common mode at 0.5 V and 2.88 dB at 0.7 V (slice bench, extracted core, commit e7dc238). The buffer bench holds the mixer in one phase and shows 40 dB of differential loop gain at ff_hot, but with the LO running the mixer is a switched-capacitor load. Each mixer output carries its capacitance from one buffer output to the next every quarter period, so the mixer takes a mean current of about 2 f C (ip - vm) from ip. Zero-volt sources in series with the mixer's I inputs read 140 and -131 uA at tt and 127 and -119 uA at ff_hot with the common mode at 0.5 V, which is 529 and 492 ohm a side, or 1.03 and 1.11 pF at 915 MHz (slice bench with the sources added, same commit). The rescue devices carried 0.02 uA each in the same runs, so they take no part.
   To sink that current the second stage of the side below the common mode carries 385 to 405 uA against its 240 uA load, and its gate, the first stage's output, stands about 100 mV above the other side's. At ff_hot with the common mode at 0.5 V that gate was at 0.68 V, while the low-threshold pair's source sat only 0.28 V above its summing node at 0.50 V, so the pair's drain had 0.11 V and left saturation. The first stage's gain fell to about 9 against about 40 at tt, the summing nodes stood 11.0 mV apart against 2.7 mV at tt, and the noise gain of 2.5 took 27 mV off the 150 mV of I level. A lower common mode lowers the summing node and the pair's source with it, so the loss grew towards the low end of the range, a defect of the buffer's headroom rather than of its load.
   The buffer_load bench (studies/ranges.toml) reproduces the loss with the I buffer alone and 500 ohm on each output, 3.11 dB at tt and 1.83, 2.61 and 2.88 dB at ff_hot with the common mode at 0.5, 0.6 and 0.7 V. The pair now has l 2 at the same 500 um2 (w 250), which raises its source-gate voltage, and the second stage is twice as wide (w 52), which lowers its gate. Each change alone gave 2.84 and 2.72 dB at ff_hot and 0.5 V. The pair's larger gate capacitance (1.64 pF against 1.23 pF at tt) leaves the 0.84 pF capacitors across each Rf 0.25 pF short of a flat feedback factor, and the buffer bench's margins include that.
   The buffer as it is now gives the figures below with 500 ohm on each output (buffer_load bench, commit 2a6a883, schematic). The loop gain is the differential loop's at 1 kHz with the load, against 50.7 to 56.9 dB without it (buffer bench, same commit). The output resistance is the closed loop's at 1 kHz, a side, with the load in parallel. A model of the slice can take the buffer gain from the table and the load as 1/(2 f C) a side, with C = 1.03 pF at tt and 1.11 pF at ff_hot. The buffer gain moves by 0.06 dB or less between the LO at 0.7 and at 1.0 GHz (make ranges), since the loop gain with the load stays above 26 dB. Before the change the same bench gave 1.83 dB, a loop gain of 12.8 dB and 82 ohm at ff_hot and 0.5 V, and 3.11 dB, 23.8 dB and 26 ohm at tt and 0.6 V.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Common mode (V)
        - Buffer gain (dB)
        - Loop gain (dB)
        - Output resistance (ohm)
        - Summing nodes apart (mV)
        - Pair drain margin above Vdsat (mV)
      * - tt
        - 0.5
        - 3.33
        - 29.0
        - 13.6
        - 1.31
        - 307
      * - tt
        - 0.6
        - 3.34
        - 29.7
        - 12.6
        - 1.24
        - 366
      * - tt
        - 0.7
        - 3.34
        - 30.1
        - 12.2
        - 1.22
        - 424
      * - ss_cold
        - 0.5
        - 3.40
        - 26.3
        - 18.0
        - 1.26
        - 509
      * - ss_cold
        - 0.6
        - 3.41
        - 27.4
        - 16.1
        - 1.20
        - 568
      * - ss_cold
        - 0.7
        - 3.41
        - 28.2
        - 14.8
        - 1.17
        - 627
      * - ff_hot
        - 0.5
        - 3.11
        - 26.4
        - 18.7
        - 2.18
        - 122
      * - ff_hot
        - 0.6
        - 3.19
        - 28.4
        - 14.8
        - 1.69
        - 180
      * - ff_hot
        - 0.7
        - 3.21
        - 29.3
        - 13.3
        - 1.51
        - 237
      * - sf_hot
        - 0.5
        - 3.39
        - 27.2
        - 16.2
        - 1.52
        - 365
      * - sf_hot
        - 0.6
        - 3.40
        - 27.7
        - 15.5
        - 1.48
        - 424
      * - sf_hot
        - 0.7
        - 3.40
        - 27.9
        - 15.3
        - 1.49
        - 483
      * - fs_cold
        - 0.5
        - 3.23
        - 30.4
        - 11.8
        - 1.15
        - 261
      * - fs_cold
        - 0.6
        - 3.24
        - 31.3
        - 10.6
        - 1.06
        - 320
      * - fs_cold
        - 0.7
        - 3.25
        - 32.0
        - 9.9
        - 1.01
        - 378

   In the slice the buffer gain is now 3.19 to 3.44 dB over the five corners and 3.11 to 3.47 dB over the operating range (slice bench at commit 48909a9, and make ranges, extracted core). At tt the conversion gain rose from 8.21 to 8.40 dB. The tail's margin above its saturation voltage at ss_cold with the common mode at 0.7 V fell from 170 to 77 mV (buffer_load bench), the buffer's phase margins are 74.5 to 91.7 degrees differential and 69.6 to 80.6 degrees common mode over the corners (buffer bench), and over 30 samples at tt the output offset sigma is 1.75 mV and the I to Q common-mode difference 2.45 mV (buffer_match bench). The slice's gain sigma over 30 samples at tt is 0.189 dB (slice bench at commit f113f19, extracted core), and the bias loop's phase margin is 77.5 to 81.5 degrees with a regulation error of 3.7 to 4.4 mV over the corners (loop bench). The wake-up gain error is 0.023 dB at ff_hot for wake_count 0 and 15 (wake bench), and 0.177 and 0.005 dB at ss_cold for offset_sign 1 and -1 (wake_offset bench), both extracted core. The startup bench reads 0.13 to 0.43 mV at the other four corners and 0.37 and 14.9 mV from its two starts at ss_cold, against the 16.3 mV from the low rail described in Start-up from the low rail at ss_cold (startup bench, extracted core). The wake rows were not run at the other corners with this buffer.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gain (dB)
        - Buffer gain (dB)
        - Mixer fundamental (of ideal)
        - DC error (mV)
        - Power (mW)
      * - tt
        - 8.40
        - 3.35
        - 0.925
        - 4.95
        - 7.85
      * - ss_cold
        - 8.05
        - 3.44
        - 0.858
        - 3.75
        - 6.22
      * - ff_hot
        - 8.12
        - 3.19
        - 0.935
        - 5.10
        - 9.74
      * - sf_hot
        - 7.11
        - 3.43
        - 0.909
        - 3.85
        - 6.74
      * - fs_cold
        - 9.59
        - 3.24
        - 0.931
        - 5.86
        - 9.00

LO drivers and mixer
--------------------

Pulse widening
   The first LO chain stretched the 273 ps pulses to 286 to 322 ps at the switch gates, so adjacent phases overlapped. A weak NAND pull-up was the cause. The NAND PMOS was raised to 2.4 um so that every stage has the same skew, and the 50% width is now 259 to 271 ps.

Low fundamental at ss_cold
   The mixer gave 0.80 of the ideal fundamental at ss_cold, from a slow rising gate edge against a 1.34 V turn-on level and the switches' kick on 1 pF hold capacitors. A stronger last stage, 14 um switches and 2 pF hold capacitors gave 0.89.

Complement skew
   The complement of each phase came 56 ps late from a two-inverter chain racing the three-stage true chain. It is now taken through an always-on transmission gate from the last stage's input.

MIM capacitors written as C elements
   The hold capacitors were first written as ``c`` instances of the kit's MIM subcircuit, which ngspice rejects. They are ``x`` instances.

Header slowed the LO gate edge
   A shared high-threshold header that takes the LO drivers' off PMOS devices off vdd in power-down slowed the rising gate edge by 0.5 to 0.9 ps and narrowed the pulse by up to 0.95 ps. The mixer fundamental at ss_cold fell from 0.8518 to 0.8501 of ideal against 0.85 (slice bench, schematic). The last stage's PMOS went from 27 to 27.5 um, which gives 0.8519.

Floating LO rail after power-down
   With the header alone, the LO drivers still drew 0.175 uA 1 us after en fell at ff_hot, against 5 nA once the switched rail had discharged. A 1 um NMOS now parks the rail at vss while bias_en is low.

Complement skew over its budget
   A diagnostic deck of the LO drivers and mixer (inputs at 0.6 V, 0.66 pF on each mixer output, schematic) gives true-rail pulse widths of 265 to 276 ps, complement widths of 248 to 282 ps, and skews between the end of the true and complement pulses of up to 17 ps at sf_hot and 12 ps at ff_hot, against the plan's 10 ps. The mixer fundamental row holds at every corner, so the complement stage was not retrimmed in this change.

Bias loop
---------

Low phase margin from the first low-pass section
   The loop phase margin was 62 degrees because a first low-pass section of 200 kohm and 0.4 pF put a pole at 2 MHz. The common-mode sense is now 40 kohm a side into 0.1 pF (about 80 MHz), followed by 480 kohm into 4 pF.

T0 spread
   T0 spread from 29.4 to 36.3 dB over corners because a 0.15 um NMOS set the driver's common-mode gain through gm/gds (8.7 to 17.6). Load fingers on the shunt's midpoint now set the common-mode gain by a device ratio.

Feedback pair offset
   The feedback pair's 3 sigma offset was 9.5 mV with a 40/0.5 pair. An 80/1 pair with 8/2 loads gives 4.7 mV, and a sink ratio brings the gain back to 3.5.

Feedback pair output level
   Diode loads sized alone for a gain of 3 put fb_p and fb_n near 0.9 V, above the buffers' correction pair range. Mirrored sinks now take most of the pair current, so the diodes run at 4.5 uA and fb sits near 0.55 V.

Feedthrough at the PMOS gate
   With a small coupling capacitor, feedthrough from the driver output through the PMOS gate-drain capacitance swamped the RF drive at the PMOS gate. The coupling capacitors are 0.5 pF with 1.6 kohm bias resistors, a 49 MHz corner.

Driver input capacitance
   Held to vm at or below 0.65 V at ss_cold, the first driver ran a 527 um low-threshold NMOS in weak inversion at 1.25 mA, with about three times the gm that the gain needs. Its input capacitance was 1.7 to 1.8 pF, so the mixer's Ron x Cin reached 120 to 370 ps and its fundamental fell to 0.19 to 0.47 of ideal. The driver now runs 0.48 mA a side at the same current density, which gives about 9 mS of gm and 640 to 700 fF of input capacitance.

Driver NMOS at L 0.15
   At L 0.15 the low-threshold NMOS has a higher threshold than at L 0.25, so the vm rule capped its density at 0.86 uA/um. That gave only 11 mS/pF, and its gm/gds of 17 could not hold T0 with a load-finger ratio. At L 0.25 and 1.5 uA/um it gives 13.9 mS/pF and a gm/gds of 55.

Driver PMOS at L 0.25
   Channel-length modulation of a 0.25 um PMOS gave a 10.9% mirror error at ff_hot. At L 0.35 and 5 uA/um the worst case is 5.2%.

Mixer fundamental with the new driver
   With 30 um switches the fundamental was 0.68 of ideal at ss_cold. The driver input has 1.2 mS of real conductance at 915 MHz, and 2 pF hold capacitors lost charge at each switching. The switches are 44 um and the hold capacitors 6 pF.

Latch at the LO split stage
   A cross-coupled latch at the LO drivers' split stage swung the gate pulse width from 220 to 311 ps across corners, with overlap of adjacent phases at tt and ff_hot. Only a weak cross-coupled pair at the second stage remains, giving 265 to 275 ps.

Neutralising capacitors
   Capacitors from each driver input to the opposite output cut the gain as much as the input capacitance, so they were not kept.

Wake-up with loop offsets
   The first run of the offset wake bench gave gain errors of 20 to 30 dB at ff_hot and fs_cold in both polarities, with vm 35 mV high and the loop far from balance. The bench set the offset devices' delvto with ``alter``, which replaced the value that the kit's model cards give each device for its corner (-30 mV for the replica NMOS at ff_hot). The bench now adds each offset to the device's own delvto.

Wake-up at the floor with offsets at ss_cold
   With the offsets added correctly, the wake_count floor holds the gain within 0.5 dB at tt, ff_hot and fs_cold, but not at ss_cold, where the gain is 1.9 and 6.9 dB from its settled value when READY rises. While precharge holds the low-pass capacitor at vm the loop is open, so the buffers' common-mode error and the replica offset, times the driver's common-mode gain of about 14, leave the driver output about 200 mV above vm at release. The feedback pair, whose linear range is about 17 mV, then saturates, and the low-pass capacitor recovers at its own 2 us rate. A switch that shorted fb_p to fb_n during precharge was tried and gave 2.2 and 7.3 dB, so it was taken out at first. It is back in the design, together with the bias kicks, the low-threshold precharge switch and the floor of 12 described below.

Supply current with en low
   With en low the slice draws 17.4 uA at ff_hot against the stretch row's 1 uA. An operating point with en low showed about 1 uA of leakage in each of the eight last LO driver stages and about 2 uA in each of the buffers' low-threshold PMOS mirrors at zero gate drive.

Bias lines settling after precharge release
   With the four-times larger bias mirrors and the stacked driver bias diode, the master diode (480 um2 of gate charged by the 20 uA pin current alone) settled 101 ns after en at ss_cold, the driver bias line 155 ns and vm 225 ns, while precharge falls at 125 ns. The bias block now kicks both. A PMOS charges the master diode with 0.1 to 0.4 mA until a detector at L 2 with a resistor load trips 15 to 45 mV below its level, and an NMOS pulls the driver bias line down from vdd until a one-sixth copy of the driver's bias diode conducts more than its mirrored load. With the LO held and the loop closed, the master diode settles 20 to 67 ns after en over the five corners, the driver line 51 to 74 ns and vm 35 to 63 ns (debug deck, schematic).

Kick overshoot from a bootstrapped follower
   The first master-diode kick was an NMOS follower whose gate rose to 2.36 V with its source, so the diode overshot by 137 mV at tt and settled only 58 to 72 ns after en. The kick is now an inverter-driven PMOS.

Kick detector load
   A PMOS load on the kick detector varied threefold over the corners, and at 1/1 it beat the detector at the diode's level, leaving the diode 22 mV high at tt and 68 mV at ff_hot with the kick toggling. A res_high_po load and a detector at L 2 leave no static shift at any corner.

Driver line kick limit cycle
   A 1/0.15 NMOS kick pulled the driver bias line faster than the PMOS gates behind the 4.3 kohm bias resistors could follow, their charge pulled the line back and the kick restarted. A 0.42/0.5 kick ends with a single edge at every corner.

Precharge switch with a low source
   The 2 um standard NMOS precharge switch, with its source near 0.6 V, was nearly off at ss_cold and left lpf 21 to 32 mV below vm at release. A 1 um low-threshold switch (about 2.5 kohm) still left 4.4 mV with the offsets, because the series resistor carries about 1.7 uA with the driver output at a rail. 6 um low-threshold devices leave 0.33 mV (wake_offset at ss_cold, schematic).

Offsets of opposite direction in the wake case
   In the first offset wake deck the replica offset pushed the driver output against the pair offset, so the case was partly cancelled. Every offset now raises the driver output for offset_sign = 1 and lowers it for -1, which an open-loop DC check at tt, ss_cold and ff_hot showed. Both buffers' common-mode sense offsets were added in the same direction.

Zero correction is not balance
   With fb_p and fb_n shorted the first buffers sat 11.7 to 16.8 mV above vm (loop bench variant at tt, ss_cold and ff_hot), so during precharge the open loop put the driver output 330 to 430 mV below vm. At release the pair's 9 mV offset stepped the correction by about 30 mV, and the low-pass then had to move at its own rate. At the floor of 8 the gain at ss_cold with offset_sign = 1 was 0.73 dB from its settled value when READY rose. Halving the low-pass resistor to 240 kohm brought this to 0.074 dB with the first buffer. With the low-offset buffer, whose correction pair puts a second pole near 13 MHz in the loop, the halved resistor left 38 degrees of phase margin at ss_cold with low R and C and 59 degrees at tt (loop bench), so the resistor went back to 480 kohm. The low-offset buffer sits within 1.2 mV of vm with the correction at zero, and its common-mode offsets are smaller, so the step at release is smaller too.

Buffer bias lines slow to start
   The low-offset buffer's standard-threshold mirrors put about 6 pF of gate on each buffer's bias line, which the 20 uA line current alone pulls from vdd in about 200 ns. In the wake bench at ss_cold the gain stayed below -28 dB until precharge fell and still moved by 1.03 dB over the last 105 ns of the run at the floor. The bias block now kicks each buffer line with an NMOS that a one-tenth copy of the buffer's diode stops just above the line's level. The same case then gives 0.0057 dB at ss_cold and 0.0096 dB at tt (wake bench, wake_count 0, schematic).

Margin of the wake_count floor
   ``make wake`` at commit 14692ae runs the wake_offset bench at wake_count 15 at the five corners with both offset signs, with the core extracted (fingers merged) and the other blocks schematic, and works out from each run the gain error that a READY at precharge fall + 20 ns x count would leave for every count from 0 to 15. From count 2 on, ss_cold with offset_sign 1 is the worst case, with 0.597 dB at count 8 and 0.459 dB at count 9, so 9 is the smallest count that holds 0.5 dB everywhere and the floor of 12 leaves three counts (60 ns) in hand. At count 15 the worked-out errors agree with the bench's own measure from the real READY within 0.11% in all ten runs. The run at commit fc9a130, before the mixer and LO driver change, gave 0.608 and 0.468 dB at counts 8 and 9. The datasheet gives the table for every count.

Gain sigma
----------

Buffer offset in the gain
   The conversion gain is taken with a static 100 mV on I, so the I buffer's differential output offset adds to the level that reaches the mixer. Over 30 fixed-seed samples at tt the buffer output v(ip) - v(in) ranged from 0.100 to 0.164 V against 0.148 V nominal, and the gain sigma was 1.2 dB against 0.3 dB. A block-level mismatch bench split the cause into 12.7 mV sigma of buffer output offset (first-stage loads of 10 x 0.35 um about 4.1 mV input-referred, the 60 x 0.5 um input pair about 2.8 mV, times a noise gain of 2.5) and 0.20 dB of driver gain sigma, which tracked the driver current.

First attempt, bias mirrors
   The driver's 8 x 0.35 um bias diode set the current of a weak-inversion NMOS with 3.6 mV of threshold mismatch. It is now three 31 x 0.35 um devices in series, with the short-channel threshold of the PMOS that it feeds, and the bias block's mirrors are four times larger. The block bench gives 0.087 dB of driver gain sigma, down from 0.20 dB. The buffer offset is unchanged, so the slice sigma is estimated at 0.76 dB from that bench.

Wake-up at 1.62 V after the first attempt
   With the larger bias mirrors and the stacked driver bias diode, the wake bench's gain at READY is 1.3 to 4.1 dB from its settled value at ss_cold and sf_hot, where it was within 0.015 dB before. The slice sigma moved only from 1.20 to 1.18 dB, so the change is to be taken back.

Second attempt, low-offset buffer
   A buffer with a 200 x 1.2 um input pair, 16 x 1.5 um loads and a larger CMFB diode share gave 3.6 mV sigma of output offset and held both phase margins above 62 degrees at every corner. Its output common mode sat 111 mV above vm at ff_hot, most of the correction range, so it was not put in the slice.

I and Q common modes apart
   Splitting the 30 samples of the first landing's gain-sigma run showed a second term. The I and Q buffers' output common modes differed by 24.5 mV sigma, because each CMFB held vm with its own offset (a 40 x 0.35 um low-threshold sense pair with the sense node at half scale, low-threshold mirrors), and the loop corrects only their mean. The driver's input common mode then stepped between the two at twice the LO, and the weak-inversion driver NMOS turned that into gain at -0.028 dB per mV, 0.68 dB of the 1.18 dB.

Third attempt, low-offset buffer with a matched CMFB
   The buffer now has a 500 x 1 um low-threshold input pair, first-stage loads of nfet_01v8 16 x 2 um in strong inversion, a CMFB diode of the same device and density as the loads, a 200 x 1 um sense pair with the sense at full scale, standard-threshold mirrors, and a 0.84 pF lead capacitor across each Rf. Over 30 samples at tt the I buffer's output offset sigma is 2.13 mV and the I to Q common-mode difference 2.89 mV (buffer_match bench), and the slice's gain sigma is 0.184 dB (slice bench, 30 samples at tt, before the wake-up and LO driver changes were merged). The buffer's output common mode sits 0.4 to 1.2 mV from vm with the correction at zero at every corner.

Common-mode margin with the long loads
   The long-L loads, the matched diode and the large CMFB pair drains put a pole near 100 MHz on the cmfb node, and 50 fF sense capacitors lagged against the sense pair's gate, so the common-mode margin fell to 37 to 48 degrees. Cc went to 1.3 pF, Rz to 2.3 kohm and the sense capacitors to 1 pF.

Bias loop margin with a large correction pair
   A 200 um2 correction pair put about 0.46 pF on each of fb_p and fb_n, and with the feedback pair's 4.5 uA diode loads that made a pole near 13 MHz. The loop's phase margin fell from 87 to 72 degrees. A 140 x 0.7 um correction pair gives 78.5 to 82.8 degrees, at the cost of a common-mode difference sigma of 2.68 mV instead of 2.29 mV.

Latch with the outputs at vdd at ss_cold
   With full-scale sensing and a correction gain of 1, a full correction cancels the sense pair's steering, so the subtract mirror alone cannot stop the buffer latching with its outputs at vdd. At ss_cold it latched for +25 to +50 mV of correction. Low-threshold rescue devices from the tail to each first-stage node, gated from a static 4 uA bias, carry 7 to 74 nA in operation and move the onset to +75 to +100 mV, 2.5 times the largest loop offset estimated. Their gates first hung on the cmfb node, which cut the common-mode margin to 47 to 59 degrees, so they have a bias of their own.

Buffer leakage with en low
   The low-threshold PMOS mirrors leaked about 6.3 uA a buffer at ff_hot with their gates at vdd. Standard-threshold mirrors draw under 1 nA a buffer.

Sequencer
---------

Sequencer bench written for one Icarus version
   The first sequencer bench compiled under Icarus 13.0, the iverilog first on the path here, and failed to elaborate under Icarus 12.0 of the distribution, which refuses an assignment to a whole unpacked array and a return from a task. The bench now names outputs through functions, clears its arrays element by element and ends the task with if and else, and under both versions it prints failures = 0 and unknown_outputs = 0 (benches/sequencer.sh on commit 2e12adf).

Failing design taken for a crash
   benches/sequencer.sh first passed the bench's messages to stderr through ``head``, under ``set -o pipefail``. With the one-flop synchroniser planted the bench wrote 796 lines, ``head`` closed the pipe after 20, and the command ended with status 141 after printing its figures, so signoff would have seen a crash, which catches no fault. The command now takes the first 20 messages with ``grep -m 20`` and exits 0 whenever both figure lines are there.

Benches and run time
--------------------

Wake deck over the run-time limit
   The first wake deck held three waking slices (wake_count 0, 12 and 15) in one 800 ns run. It took 20 to 30 minutes a corner, so at four of five corners it passed signoff's 30-minute limit for one run, and the clean-clone run of .ci/run ended after 62 minutes on 8 cores and 360 CPU minutes. The deck now holds one waking slice, takes wake_count as a parameter from the rows' ``at`` list (0 and 15), and ends four gain windows of 32 LO periods after READY. One run at tt and wake_count 15 took 5.5 CPU minutes (75,823 time points), and one at ss_cold and wake_count 0 took 3.3.

Settled gain taken from an unsettled run
   The wake measure took its reference gain from the last 64 LO periods of its own run. At ss_cold the gain was 8.15 dB at 600 ns, 8.33 dB at 700 ns and 8.35 dB at 790 ns, so a slow recovery shrank the error that it reported. The measure now fails when the three gain windows of the last 105 ns of the run differ by more than 0.05 dB. The first run of the one-slice deck at ss_cold failed in this way, by 1.37 dB.

Slice bench starting off balance
   The operating point of the slice bench was taken with LO phase 0 held high, so the static I level reached the driver as a DC differential and shifted its output common mode. At ss_cold the DC error was 122 mV at the start of the run and the gain settled within 0.001 dB only after about 450 ns. The bench LO now holds every phase high until the first falling edge of phase 0, so the driver sees the buffers' common mode as it does with the LO running, and at ss_cold the gain is within 0.002 dB of its settled value from 300 ns (slice bench, schematic, one 600 ns run).

Corner of max() in the LO stimulus
   The starting LO phases were first joined with max() of the phase pulse and a start pulse. In the clean-clone CI run at commit 953c23f the wake run at tt and wake_count 0 stopped at 256 ns with too small a timestep on the phase-270 source, where both arguments of max() sat at 0 V. A smooth logical or, p + s - p s / vdd, then stopped the wake run at fs_cold and wake_count 15 at 535 ns on the same source in the clean-clone run at commit e50fa96. Phases 90, 180 and 270 now each have a second pulse source in series, a step from vdd to 0 that falls with phase 0, so the stimulus is a plain sum of pulse sources with no behavioural source.

Operating point of one offset case
   In the CI run at commit 953c23f the wake_offset run at tt and offset_sign -1 failed its operating point with en low (dynamic gmin, true gmin and source stepping), and ngspice's transient fallback ran past signoff's 30-minute limit. With ``gminsteps=100`` the operating point converges by gmin stepping. The slice deck had the same option for one run, and then the slice at ff_hot failed its transient operating point in the run at commit e50fa96, so only the wake deck keeps it. In the clean-clone run at commit 70c0c54 the wake_offset run at fs_cold and offset_sign -1 failed gmin and source stepping again and converged only by the transient fallback. With en low the mixer switches are off and the mixer outputs, which drive only the driver's NMOS gates, float. With KLU, 30, 50 and 100 gmin steps failed on that run and 10, 200 and 300 passed. The wake deck now also sets ``rshunt=1e11``, 10 pA at 1 V on every node, and the operating points of all twenty wake and wake_offset runs then converged without the fallback (operating point alone, schematic).

Time points of the wake deck
   ngspice cuts the truncation error tolerance trtol from 7 to 1 in any deck that holds an A device. The wake deck holds the sequencer in d_cosim and its bridges, so it took 128 time points a nanosecond against the slice bench's 73, with steps of 7 ps where the slice bench took 20 ps. ``set xtrtol=7`` sets it back. The wake run at tt and wake_count 0 then took 39,321 time points against 67,060, and its gain error stayed below 0.001 dB (clean-clone CI runs at commits 70c0c54 and e50fa96, schematic). The off bench keeps trtol at 1, since its figure is the mean of the switching spikes of the LO inputs, and with 7 it read 0.425 uA against 0.36 uA at ff_hot (one off run outside CI on the deck of commit 17f3132, against the CI run at commit 953c23f, schematic).

Co-simulator ahead of the analog time
   With trtol back at 7, three of the ten wake runs at wake_count 15 (tt, ss_cold and sf_hot) of the clean-clone CI run at commit 70c0c54 printed "time reversal in Icarus Shim VPI" at READY (445.15 ns), and signoff took no figure from them. d_cosim runs Icarus only after an accepted analog step. When Icarus changes an output more than the model's delay (then 10 ps) before the end of that step, d_cosim cuts the step back to the output, and a rejection of the shortened step left the analog time 2 to 8 ps behind Icarus, which cannot go back. The steps had been short enough with trtol at 1. The delay is now 50 ps, longer than the decks' 20 ps maximum step, so every output goes out with the rest of its delay and no accepted step is cut back. The three runs then passed outside CI, and all twenty in the clean-clone run at commit e3d69a6 (schematic).

Slice run length set by the slowest corner
   With every phase high at the start, the DC error at tt still swings by up to 500 mV in the first 140 ns while the loop takes up the driver's rectified swing, and then settles with a time constant of about 45 ns. At sf_hot it settles last. A fixed 420 ns run left it 0.37 mV above its settled value there, and a fixed 600 ns run spent 230 ns more than tt needs on each of the 31 runs at typical. The slice deck now stops at a step of 16 LO periods from 280 ns once the mean DC error of each of its last three windows of 32 periods agree within 0.1 mV, at 800 ns at most. At tt it stops at 367 ns (27,066 time points), at ss_cold at 402 ns and at sf_hot at 542 ns, with the DC error within 0.04 mV of a 600 ns run (slice bench runs outside CI on the deck of commit 17f3132, schematic). The measure fails when those three windows differ by more than 0.2 mV or 0.01 dB, which catches a run that reached 800 ns unsettled.

Smooth LO phases tried
   Each LO phase was tried as a smooth function of time, a tanh of the phase's cosine less cos(pi/4), to take away the eight breakpoints a period of the pulse sources. The slice run at tt took 26% fewer time points (20,048 against 27,066, slice bench runs outside CI on commit cbc3e64 with the LO changed, schematic), but with no breakpoint to align them the time steps no longer repeat from period to period, and at fs_cold the DC error of successive windows of 16 periods scattered by up to 1.6 mV, so the run reached 800 ns without settling to 0.1 mV. The bench LO stays with pulse sources.

CI over its time budget
   The clean-clone CI run at commit 953c23f took 55.5 minutes on 8 cores and 318 CPU minutes against 25 minutes and 200 CPU minutes. The slice runs were 600 ns long whatever the corner, the wake deck took 128 time points a nanosecond, and the offset case ran eight windows past READY. The settled stop of the slice run and trtol 7 in the wake deck, with six windows in the offset case, brought the clean-clone run to 22.8 minutes and 165 CPU minutes at commit 70c0c54 and 26.5 minutes and 195 CPU minutes at commit cbc3e64. Raising en at 0.1 ns instead of 20 ns in the wake deck and five windows in the offset case (five give a settled gain within 0.025 dB of that of eight at ss_cold and sf_hot with offset_sign 1, from the wake_offset runs of the CI run at commit e50fa96) then gave 23.6 minutes and 175 CPU minutes at commit e3d69a6, and 24.5 minutes and 178 CPU minutes at commit 98bd5a2. Wake runs with the same time points took 149 s in the first of these and 245 s in the second, so the time of a run moves by up to a third with the machine's load. In the last run the 35 slice runs took 85 CPU minutes and the 20 wake runs 74, and the extracted core will add to both. With the core drawn, the clean-clone run at commit c8e30c4 took 38.0 minutes and 259.6 CPU minutes and failed on the mixer fundamental (see Mixer fundamental with the extracted driver), and the run at commit e63e040 took 33.2 minutes and 224.8 CPU minutes and ended SIGNOFF OPEN. In the second, the 35 slice runs took 101 CPU minutes, the 10 wake runs 48, the 10 wake_offset runs 52 and the off bench about 16, and the off bench, one run of 104,563 points at trtol 1, started 19 minutes in and ended the run. Eight slice runs at tt side by side outside CI took 127 to 158 s each at commit c8e30c4 and 150 to 174 s each for the schematic at commit cf9447f, against 170 to 300 s for the slice runs inside the two CI runs. A 40 ps maximum step in the wake deck gave 30,229 time points at tt and wake_count 0 against 30,349 at 30 ps, since the truncation error sets the steps there, so it stays at 30 ps.
   The same run of commit 7077b1d then took 10.8 minutes and 74.3 CPU minutes on another machine, where its tt slice run took 53.7 s of analysis against 166 s, so a budget in minutes moved threefold between machines. CI's CPU time is now budgeted at 100 times the analysis time of the tt slice run of the same CI run, and .ci/run prints both and their ratio. The first clean-clone run with the model bench, at commit 0a304d6, took 105.2 CPU minutes, 98.1 times its tt slice run, and ended SIGNOFF OPEN, but its last line failed, since awk reserves the name system and the line's script used it. The run at commit 6623b3a took 83.0 CPU minutes, 72.5 times its tt slice run, and printed 0.0 for both, since ``times`` in a pipeline reports a subshell that ran nothing. .ci/run now writes ``times`` to a file first. The run at commit 2780545, the same design, took 88.1 CPU minutes, 105.6 times its tt slice run's 50.1 s, while the same 24,378 points took 68.7 s at commit 6623b3a, so the multiple moves by a third between runs on one machine with nothing else running. The slice runs in the model bench took 76 to 116 s each in that run. The run at commit 53dec65, which changes only text, took 100.5 CPU minutes, 77.6 times its tt slice run's 77.7 s. The run at commit cc8c0aa took 98.6 CPU minutes, 103.2 times its tt slice run's 57.3 s. The budget was met in three of these five runs and missed in two, so it stood open in signoff/pending. Its median over the five is 98.1, so a cut of CPU outside the slice runs (the wake runs are about 40% of the total) is needed to meet it with margin. An attempt to cut the off bench's run time with truncation tolerance 7, as in the wake deck, took 309 s against 315 s of CPU at ff_hot and moved the off current from 0.375 to 0.439 uA (off bench outside CI at commit 7077b1d, extracted core), so the off bench keeps ngspice's tolerance.
   The loop bench's regulation sweep took 47 s a corner, almost all of it in its DC sweep. Every point of the held slice fails plain Newton iteration and needs gmin stepping, even 1 mV from the last converged point. At tt a DC iteration limit of 2000 took the bench to 274,607 iterations against 59,082, a 100 Gohm to 100 Mohm shunt on every node did not help and moved the figures, and KLU did not help either (loop bench outside CI at commit 57c103e, extracted core). The sweep now takes 25 mV steps, 9 points against 21, with the same worst error at ss_cold (4.1833 mV in both, loop bench outside CI at commit 57c103e, extracted core), since the error grows monotonically towards both ends of the range. The analysis took 33.9 s against 72.6 s for the two runs side by side. The bench's separate operating point, which the AC analysis computes again, was dropped too.
   The off current still falls 1 us after en falls: 3.95, 1.17, 0.71, 0.56, 0.46 and 0.41 uA at 40, 140, 240, 340, 540 and 740 ns after the fall, and 0.37 uA at 1 us (off bench with added windows outside CI at commit 57c103e, ff_hot, extracted core). With en low from the start the same window reads 0.27 uA after 10.7 s of analysis against 317 s. The plan defines the off current at 1 us after en falls, so the bench keeps that run.
   Identical runs take different times within one CI run and between runs. In the run at commit cc8c0aa the eight slice runs that started first took 2.09 to 2.73 ms a time point, the tt run among them at 2.35 ms, and the 27 that started later 2.44 to 3.36 ms, 2.83 ms on average. Eight copies of the tt slice run started together outside CI took 89.9 to 94.9 s of analysis each, and the same eight started again right after took 74.4 to 81.2 s (commit 57c103e, extracted core), against 57.3 s for the same run inside the CI run at commit cc8c0aa. Counted in time points, the CI run at commit cc8c0aa holds 35.8 tt slice runs in its slice runs, 5.5 in the model bench's and 29.8 in the wake and wake_offset runs. With the tt run at the 2.72 ms a point that the slice runs took on average, its multiple would have been 89 against the 103.2 printed, so a yardstick run 20% faster or slower than the rest moves the printed multiple by as much.
   The clean-clone run at commit f0cbdcb, with the loop bench's shorter sweep, took 15.2 minutes and 105.4 CPU minutes, 91.6 times its tt slice run's 69.0 s, and ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the core with the same tables. The loop bench took 112 s of run time over the five corners against 233 s. Its tt run took 2.83 ms a time point against 3.14 ms on average over the 35 slice runs, and at that average the multiple would have been 82.6. The budget is met in that run and was met in four of the six recorded runs.
   The off bench was tried with a 40 ps maximum step and trtol 7, which the d_cosim delay of 50 ps allows. It read 0.678 uA at ff_hot against 0.437 uA with the bench's 20 ps step (runs outside CI at commit 612ac26, extracted core), so the mean current over its window depends on the step there and the bench keeps 20 ps.

Run time of the extracted core
   Magic extracts the core one device per finger, 68 MOS devices a slice against the schematic's 25 instances. A slice run at tt then took 34% more time a point than the schematic (297 s against 212 s for the same 367 ns, the two runs side by side outside CI), and a wake run at tt and wake_count 0 took 40% more (305 s against 218 s). Short runs of the slice deck to 100 ns outside CI showed where it goes. Without the 178 extracted wiring capacitors the run took 1% less time, so the devices cost it. ``option bypass=1`` took 15% less time and lost the RF output altogether, so it is not used. A 30 ps maximum step took 20% fewer points in the slice deck and moved the mixer fundamental at tt from 0.921 to 0.912 of ideal and at ss_cold to 0.847, below the row's 0.85, so the slice deck keeps 20 ps. A feedback amplifier of 17 devices, one finger a device, took 3% less time a slice run, but its single-finger A B B A pair gives fb_n two drain columns and fb_p one (38.6 against 26.3 fF of wiring), so the drawn cell keeps its 27 devices with two fingers a side.
   The slice configuration now simulates the core from Magic's extraction with each device's parallel fingers joined into one device of their total width and finger count, with every wiring capacitor kept (layout/merge_fingers.py). That is 26 MOS devices a slice instead of 68. Side by side during a CI run, the slice run at tt took 166 s against 226 s finger by finger, with the gain 0.016 dB and the DC error 0.016 mV apart (slice bench outside CI, extracted core). The kit's corner term of delvto depends on a device's total width, which moves a driver device's threshold shift by 0.4% of the corner's shift, and a device of nf fingers draws one mismatch sample for its whole area, as the schematic does. The core's own configuration keeps Magic's netlists as they are.
   The slice run now stops once its last three windows of 32 periods agree within 0.5 mV instead of 0.1 mV, and its measure fails above 1 mV instead of 0.2 mV, against the 30 mV of the dc_error row. At tt the run then stops at about 300 ns with 21,929 points against 28,349, with the gain 0.0005 dB and the DC error 0.06 mV from the stricter stop, and at sf_hot at 455 ns against 542 ns (slice bench outside CI, extracted core). The wake deck takes steps of 30 ps at most. Its figures are the READY time and a gain difference within one run, and at tt and wake_count 0 it took 30,388 points against 37,818 with a gain error of 0.0023 dB against 0.0007 dB (wake bench outside CI, extracted core).

Resume kicks the held loop
   The first settled stop of the startup deck checked the DC error every 100 ns with ``stop when`` and ``resume``, as the slice deck does. Every resume kicked the settled start from the low rail at ff_hot by up to 1.5 mV about 25 ns later, against its settled 0.28 mV, so it never stayed within the 1 mV band and the run reached its 12 us cap (startup deck outside CI, ff_hot, extracted core). Run in one transient the same deck settles cleanly. The deck now stops on a timer node for each start, which behavioural sources charge while that start's error lies within the band and empty when it leaves it, and a single ``stop when`` on the smaller of the two.

Slice run stopped in a state its measure refused
   The slice run stopped once the mean DC error of its last three windows of 32 periods agreed within 0.5 mV, while its measure also demanded the gain of the same span within 0.01 dB. At ff_hot with the baseband common mode at 0.5 V the DC error agreed within 0.40 mV at 280 ns, where the gain still moved by 0.0140 dB, and at 0.7 V within 0.37 mV at 315 ns, where the gain moved by 0.0108 dB (windows taken from slice bench runs at commit e7dc238, extracted core). The deck now stops only when both agree, the DC error within 0.5 mV and the gain within 0.01 dB, over its last three windows. It takes the windows on exact multiples of 16 LO periods, each running integral interpolated between the two points about the step as the measure interpolates, and writes the end of the windows (window_end) and the LO frequency into slice.raw. The measure checks the same windows with the same tolerances, so it fails only a run that reached 800 ns unsettled. The two ff_hot cases now stop at 315 and 332 ns and pass. At tt the run still stops at 297.5 ns, and every vector of slice.raw is the same bit for bit as at commit 7077b1d. A pytest test runs the deck's own control section on a stand-in circuit and checks that the run stops at the first window end that the measure accepts.

Mixer fault patch out of date
   The mixer_hold_small patch kept the mixer gate's comment for 50 um switches in its context after the switches went to 56 um, so it applied only with fuzz. It is now made from the present cell and applies exactly, with the same change to the hold capacitors.

Model
-----

Driver gain at the signal level
   The driver's small-signal gain at 915 MHz into 0.5 pF, with its inputs at vm, is 7.50 dB at tt, against the slice's driver term of 6.67 dB (model bench at commit 3f355f5, before the buffer change, core extracted). The driver NMOS runs in weak inversion, so the steps of about 72 mV a side that the mixer gives it raise its mean current, and the bias loop moves the driver input 15.8 mV below vm to hold the output at vm. The model takes the driver's short-circuit transconductance from a driver run with that stepped drive and a loop stand-in on its input common mode, which gives 6.73 dB at tt.

Mixer bench without the loop
   The first mixer bench held the hold sources at vm with no loop. The driver rectified the signal and its output fell to 0.22 V at tt, which changed its input capacitance, and the mixer ratio read 0.844 at ss_cold against 0.858 in the slice. The bench now moves its hold sources with three times the driver output's common-mode error through 200 ns, and reads 0.857 at ss_cold.

Mixer bench fed through resistors
   Fed through the buffers' dc output resistance alone, about 20 ohm, the hold nodes of the mixer bench recover within about 0.15 ns of each switching (20 ohm with 7.5 pF), while in the slice ip falls 5.5 mV as phase 0 turns on and returns over most of the period (slice bench at tt, core extracted), since the buffers' output impedance at the LO is mostly their own 1.3 pF. Each hold node of the bench is now fed through the buffer's dc resistance in series with 100 nH and 200 ohm in parallel, with the buffer's capacitance at the LO on the node.

Operating point of the mixer bench
   The first point of each switch conductance sweep in the mixer deck read about 200 uS with the switch off, while every later point read about 2 nS off. The deck's first operating point failed gmin and source stepping at every corner and fell back to a transient one, which signoff noted in the clean-clone CI run at commit 0a304d6. The deck now sets a 100 Gohm shunt on every node and more gmin steps, as the wake deck does, and its first operating point converges. The mixer bench at tt reads the same 0.92348 as before, and every point of the sweeps is used (mixer bench outside CI, extracted core).

Planted fault on one hold capacitor
   A hold capacitor on ip alone at a tenth of its area raised the mixer bench's ratio at tt from 0.923 to 0.931 and left ss_cold at 0.852, since the ratio is taken over the mean of the hold nodes, which falls with that capacitor. The planted fault makes all four hold capacitors a tenth of their area, which gives 0.791 at ss_cold and 0.848 at sf_hot against the row's 0.85 (mixer bench on a patched copy, schematic mixer).

Driver driven by the model's mixer waveform
   The driver run was tried with one period of the model's mixer outputs, repeated as a piecewise-linear source, in place of ideal steps of the same fundamental. The driver term moved by 0.009 dB at tt and 0.003 dB at ss_cold, and the run took 13.5 s of CPU instead of about 4 s (model bench, core extracted), so the driver run keeps the ideal steps.

Core layout
-----------

Gate bar left open
   The first replica had its nmos gates on a net of their own in LVS. The met1 that carries a gate bar out to its via stack started 0.02 um past the end of the bar's met1. It now starts inside the bar.

Small gate bars
   A gate bar over one finger had 0.071 um2 of met1 against the 0.083 um2 minimum (met1.6). The bar's met1 now runs 0.03 um past the poly at each end.

Straps against the gate vias
   The outermost met2 strap of a row came 0.13 um from the met2 of the gate via stack (met2.2). The straps now start 0.35 um inside the ends of the fingers.

Taps too far from the middle of a finger
   With taps only below them, the upper ends of the 26 um fingers were more than 15 um from a tap (LU.2, LU.3). Every row now has a tap strip at both ends, and the driver has a vertical n tap between the bias diode and each pmos.

Poly contacts near p diffusion
   A poly contact 0.21 um from a pmos diffusion broke licon.9 with psdm.5a, which ask for 0.235 um. Every gate bar now sits 0.235 um from its diffusion.

Gate vias across the bar
   A 0.4 x 0.4 um via stack over the driver rows snapped across the gate bar and left its met1 0.125 um from a column (met1.2). The stack is now 0.4 x 0.34 um along the bar.

met3 landings in via stacks
   The met1 to met4 stacks of the driver's common node and of the low-pass sense node left met3 under its 0.24 um2 minimum area (met3.6). Each has a met3 pad of 0.5 um or more.

Dummies kept by LVS
   The feedback pair's dummy fingers had their gates on vdd and their diffusions on tail, so netgen kept them as devices. Their gates are now on tail, and netgen drops them as shorted.

Implant spacing in the sink band
   Each transistor drew its own nsdm 0.125 um past its diffusion, so rows 0.5 um apart left 0.25 um between implants against the 0.38 um of nsdm.1. One nsdm rectangle now covers the band.

Bias diode ratio with wide fingers
   With one 31 um finger for each device of the driver's bias diode and 23 um fingers in the driver pmos, both move into the kit's widest model bin, and a side drew 11.13 times the diode current against 11.5. The diode devices are now 30 um, which gives 11.5 within 0.13% and the replica within 0.21% (core_op at tt, schematic with the drawn fingers).

MIM overlap counted twice
   Magic adds the overlap of a MIM's top plate (met4) on its bottom plate (met3) to the wiring capacitance beside the MIM device, about 84 aF/um2. The hold capacitor's node lpf gains 180 fF, 4.5% of its 4 pF, and with the 16 pieces of the series resistor, whose heads add 1.3%, the extracted hold pole lies about 6% below the schematic's. The drawing is left as it is, since the error lowers the loop's bandwidth slightly and is on the safe side for its phase margin.

Loop offsets out of reach
   The wake_offset case set the feedback pair's and the replica's offsets on the kit's delvto of the devices by name. The extracted cells' devices carry Magic's names, one a finger. The offsets are now sources at the cells' ports in benches/offset_core.spice, 9 mV at pair_p's gate and 5 mV at the replica's output, which the wake_offset deck includes in place of the core. A 9 mV higher delvto on one pfet_01v8_lvt of w 10 and l 1 drew the current of a 7 mV lower gate (ngspice operating points at tt), so the source at the gate takes the same direction and is the larger offset of the two.

Device margins out of reach
   core_op read vds and vdsat of the driver and replica devices by name. It now reads them off probe devices of one finger each, whose terminals copy the extracted core's nodes. At tt the smallest margin read 502.6 mV through the probes against 503.1 mV read directly (core_op on the schematic, before the driver was redrawn).

Offset case settling on the extracted core
   With the replica, feedback amplifier and low-pass extracted, the wake_offset run at ss_cold and offset_sign 1 failed its measure at five windows past READY, since its gain still moved by 0.062 dB over the last 105 ns. After precharge the DC error starts at about 145 mV and falls with a time constant near 200 ns, as it does on the schematic (142 mV, and 0.124 dB of gain error then), because zero correction is not the running balance. The offset case now runs six windows past READY, and gives 0.214 dB at ss_cold and offset_sign 1 (wake_offset bench outside CI, extracted core).

Mixer fundamental with the extracted driver
   With the core extracted, the mixer fundamental at ss_cold fell from 0.857 to 0.849 of ideal against the row's 0.85, in the clean-clone CI run at commit c8e30c4. The drawn driver adds 52 fF of wiring to each input, 9.7 fF of it to its own output, which the inverter's gain multiplies, so the mixer's switches see about 0.75 pF where the schematic had 0.66 pF. The switch nmos went from 44 to 50 um, 48 ohm at ss_cold, which gives 0.858 at ss_cold and 0.905 to 0.936 at the other corners, with the supply power at tt up from 7.69 to 7.84 mW (slice bench at the five corners outside CI, extracted core).

Start-up from the low rail at ss_cold
   In the clean-clone CI run at commit e63e040 the startup bench at ss_cold read 16.3 mV from the low rail and 0.19 mV from the high rail, against the row's 30 mV. The deck ended at a fixed 4 us, and the start from the low rail was still recovering there. With the low-pass capacitor at vss the feedback pair saturates and the correction sits at its limit, which holds the driver output only 200 mV above vm at ss_cold, so lpf charges towards vm + 200 mV through the low-pass resistor, with a time constant of 2.66 us at ss_cold and 1.83 us at ff_hot. It reaches vm after about 1.4 time constants, and the loop then settles within a few of its own. From the high rail the limit holds the driver 634 mV below vm, and that start finishes a microsecond earlier. Run to 8 us, the deck read 16.1 mV at 4.0 us and 0.19 mV from 4.5 us on, with the start from the low rail entering the 1 mV band at 4.13 us (startup deck outside CI, ss_cold, extracted core).
   The bench now runs until the DC error of both starts has stayed within 1 mV of vm for 1 us, at 12 us at most, and prints each start's recovery time as well as its DC error at the stop. The startup_recovery row bounds the recovery time at 5 us, which covers 1.47 time constants of 2.7 us, the ramp from vss to the highest vm of 0.67 V at the correction's smallest limit of 0.2 V, with a quarter of a time constant for the loop's own settling. The README gives the figures of the five corners. The deck also takes steps of 10 ns at most instead of 1 ns. The recovery times agree within 10 ns with steps of 1 ns and 2 ns (runs to 8 us at ss_cold and 12 us at ff_hot, extracted core), and the DC error at the stop moves by up to 0.05 mV. At ss_cold the run now stops at 5.13 us after 536 time points against 4,009, and took 9.0 and 10.8 s of analysis against 19.4 and 21.2 s for the 4 us deck, the two decks run one after the other twice on the same machine (extracted core).

Planted faults on drawn cells
   The planted circuit fault swapped the feedback pair's inputs in cells/ravdrive_fbamp.spice. Once the feedback amplifier is drawn, the benches simulate its extraction and the patched schematic changes only LVS. The same slip drawn in the layout (the pair's drain columns strapped to the wrong outputs) read a regulation error of 664 mV against 2.85 mV in the loop bench at tt, but signoff extract refuses a layout that does not match its schematic, so it cannot reach the merged netlists that the slice configuration simulates. The circuit fault is now in a block that stays schematic (the buffer's compensation capacitor tied to the wrong output), and the layout fault is a slip that LVS passes: rf_p taken over the hold capacitor on met5, which drops the core's ripple rejection at tt from 151.8 dB to 57.5 dB.

Phase margin above 180 degrees
   With the buffer's compensation capacitor tied to the wrong output, the buffer bench printed a differential phase margin of 384.5 degrees, since the continuous phase at crossover had risen through +180 to +204.5. The bench now takes the crossover phase into (-360, 0] first, which gives 24.5 degrees for that slip and leaves the margin of the buffer as drawn at 84.4 degrees at tt (buffer bench, schematic).

Output noise floor
------------------

ngspice has no periodic noise analysis, so the output noise floor is an estimate from .noise of the blocks, made by ``make noise`` outside CI (studies/noise.toml, ravdrive/noise.py). The noise_buffer bench gives one buffer's differential output noise with its feedback network, its 500 ohm sources, the feedback pair stand-in of the buffer bench, and the mixer and driver as load with the LO held. The noise_driver bench gives the driver's differential output noise and gain around the LO with its inputs held at vm through noiseless resistors equal to the mixer switch's on-resistance, which the same deck measures at vm with 100 uA through a held mixer. The estimate folds each buffer's noise at the offset up to the LO with half the mixer's ideal fundamental conversion of 2 sqrt(2)/pi in each sideband, for the I and Q buffers alike, adds 4kT times the on-resistance of one switch a side, takes both through the driver's gain at that sideband, adds the driver's own output noise there, and reports the worse sideband. The floor in dBc/Hz is taken against the output carrier of the slice at tt, 8.2 dB of gain on a 100 mV differential level. The measured mixer fundamental is 0.86 to 0.94 of the ideal one, so the buffer term is up to 1.3 dB high. The buffer bench checks that the kit's res_high_po resistors make noise in .noise, since a lone 6.9 kohm piece must read 4kTR within 5%, and at tt it reads 1.000 of it.

The estimate leaves out the folding of noise around the LO harmonics into the output, the switch noise beyond its on-resistance (the charge injection and the noise sampled on the hold capacitors at each switching), and the LO drivers' phase noise. The table below is the output of ``make noise`` at commit 7573482, with the driver, replica, feedback amplifier and low-pass extracted and the bias, buffer and mixer as schematics.

.. include:: noise_floor.rst

The buffers set the floor at every corner. At 2 MHz the floor is 60 to 70 nV/sqrt(Hz), -128.3 to -129.6 dBc/Hz, and at 20 MHz, where the buffer's output noise is lower, 38 to 60 nV/sqrt(Hz), -129.7 to -133.6 dBc/Hz. The switches give about 2 nV/sqrt(Hz) and the driver 4 to 6 nV/sqrt(Hz) at the output. With the buffer's input pair at l 2 (Gain lost to the mixer's load at ff_hot) the floor is 1.0 to 1.9 dB above that of the pair at l 1 (53 to 59 nV/sqrt(Hz) at 2 MHz, make noise at commit 459e95e), and the buffer output noise at tt and 2 MHz went from 39.3 to 45.5 nV/sqrt(Hz).

Operating range
---------------

``make ranges`` runs the slice bench at the ends of the pins' operating range at each of the five corners, one end at a time with the rest at their defaults: the baseband common mode at 0.5 and 0.7 V (``baseband_common``, 0.6 V by default), the ibias reference 10% low and high (``ibias_scale``, 1 by default) and the LO at 0.7 and 1.0 GHz (``flo``, 915 MHz by default). These are parameters of the slice deck, which ``signoff sim ... --at NAME=VALUE`` sets, and the deck writes the LO frequency into slice.raw for the measure. The 30 runs take about 30 minutes two at a time and are not part of CI. They write doc/ranges.csv, which also holds the driver gain, DC error, supply power and stop time of each run, and the tables below.

.. ranges table, written by make ranges

.. list-table:: Conversion gain (dB), slice bench at commit ebed320, extracted core and schematic blocks
   :header-rows: 1

   * - Condition
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - baseband_common=0.5
     - 8.41
     - 8.14
     - 8.06
     - 7.13
     - 9.62
   * - baseband_common=0.7
     - 8.43
     - 8.15
     - 8.16
     - 7.14
     - 9.64
   * - ibias_scale=0.9
     - 7.76
     - 7.54
     - 7.45
     - 6.47
     - 8.99
   * - ibias_scale=1.1
     - 9.02
     - 8.68
     - 8.74
     - 7.74
     - 10.21
   * - flo=700meg
     - 10.22
     - 10.26
     - 9.72
     - 9.15
     - 11.17
   * - flo=1000meg
     - 7.76
     - 7.37
     - 7.55
     - 6.40
     - 9.06

.. list-table:: I buffer gain in the slice (dB), slice bench at commit ebed320, extracted core and schematic blocks
   :header-rows: 1

   * - Condition
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - baseband_common=0.5
     - 3.34
     - 3.43
     - 3.11
     - 3.42
     - 3.22
   * - baseband_common=0.7
     - 3.35
     - 3.44
     - 3.22
     - 3.43
     - 3.24
   * - ibias_scale=0.9
     - 3.34
     - 3.42
     - 3.18
     - 3.41
     - 3.22
   * - ibias_scale=1.1
     - 3.36
     - 3.45
     - 3.20
     - 3.44
     - 3.25
   * - flo=700meg
     - 3.38
     - 3.46
     - 3.24
     - 3.46
     - 3.27
   * - flo=1000meg
     - 3.34
     - 3.43
     - 3.17
     - 3.42
     - 3.22

.. list-table:: Mixer fundamental (of ideal), slice bench at commit ebed320, extracted core and schematic blocks
   :header-rows: 1

   * - Condition
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - baseband_common=0.5
     - 0.928
     - 0.870
     - 0.938
     - 0.914
     - 0.937
   * - baseband_common=0.7
     - 0.927
     - 0.870
     - 0.938
     - 0.914
     - 0.937
   * - ibias_scale=0.9
     - 0.930
     - 0.877
     - 0.940
     - 0.917
     - 0.941
   * - ibias_scale=1.1
     - 0.925
     - 0.863
     - 0.936
     - 0.911
     - 0.935
   * - flo=700meg
     - 0.937
     - 0.895
     - 0.945
     - 0.928
     - 0.944
   * - flo=1000meg
     - 0.923
     - 0.859
     - 0.934
     - 0.906
     - 0.934

.. end of the ranges table

Every run of the last ``make ranges`` passed its measure. The conversion gain spans 6.37 to 11.14 dB, against the gain rows' 3 dB, and moves mostly with the LO frequency and with ibias, through the driver. At ff_hot it moves by 0.10 dB over the common-mode range, where it moved by 1.04 dB before the buffer change (Gain lost to the mixer's load at ff_hot). The DC error stays within 3.42 to 6.13 mV and the supply power within 5.71 to 10.26 mW.

Mixer fundamental at 1.0 GHz at ss_cold
   With the LO at 1.0 GHz the mixer fundamental at ss_cold was 0.844 of ideal against the 0.85 that the mixer_fundamental row holds at 915 MHz, and with ibias 10% high it was 0.850 (make ranges at commit 2a6a883, extracted core). A quarter period is 250 ps there against 273 ps at 915 MHz, so the LO drivers' edges, which do not scale with the period, take a larger share of each pulse. The wider switches and stronger LO drivers of Mixer fundamental at slow and cold with low R and C give 0.859 there (make ranges at commit ebed320).

Crossed corners
---------------

``make crossed`` runs the buffer, loop, core_op, reject, startup, mixer and slice benches at four crossings that the specification's ranges allow beyond the locked corners (studies/crossed.toml): ss at -40 C and 1.62 V with low R and C, ff at 85 C and 1.62 V with low R and C, and tt at 1.8 V and 27 C with high and with low R and C. It is not part of CI. The last run, at commit ebed320 with the core extracted and the bias, buffers, LO drivers and mixer as schematics, gave the figures below, and every row held at the four crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.62 V, low R and C
     - ff, 85 C, 1.62 V, low R and C
     - tt, high R and C
     - tt, low R and C
   * - gain (dB)
     - 8.34
     - 7.46
     - 8.20
     - 8.45
   * - DC error (mV)
     - 3.57
     - 4.39
     - 5.14
     - 4.83
   * - supply power (mW)
     - 6.50
     - 7.36
     - 8.26
     - 8.25
   * - mixer fundamental in the slice and in the mixer bench (of ideal)
     - 0.862, 0.862
     - 0.910, 0.910
     - 0.931, 0.931
     - 0.925, 0.925
   * - loop phase margin (deg)
     - 74.1
     - 76.9
     - 82.0
     - 76.2
   * - loop unity-gain frequency (MHz)
     - 6.12
     - 4.20
     - 3.04
     - 5.12
   * - buffer phase margin, differential and common mode (deg)
     - 78.0, 66.2
     - 74.2, 70.4
     - 89.3, 82.1
     - 75.7, 67.9
   * - start-up DC error, largest of both starts (mV)
     - 0.37
     - 0.48
     - 0.28
     - 0.28
   * - start-up recovery, longest of both starts (us)
     - 2.48
     - 2.34
     - 3.89
     - 2.34
   * - rejection (dB)
     - 108.7
     - 102.9
     - 110.4
     - 105.3
   * - driver headroom (mV), mirror error (%)
     - 587, 2.59
     - 434, 1.86
     - 506, 0.21
     - 506, 0.21

Mixer fundamental at slow and cold with low R and C
   The mixer fundamental was 0.8496 of ideal in the slice and 0.8492 in the mixer bench at ss, -40 C and 1.62 V with low R and C, against the 0.85 that the mixer_fundamental and mixer_block rows hold at the locked corners (0.858 and 0.857 at ss_cold with high R and C), in the make crossed run at commit b2c78c3 on the extracted core. The low-corner hold capacitors share more charge with the driver input at each switching, and the switches conduct only near the top of the LO drivers' pulses. Widening the switches from 50 to 56 um alone gave 0.853 in the mixer bench there and 0.847 in the slice at ss_cold with the LO at 1.0 GHz (runs outside CI, schematic mixer). Scaling the LO drivers' last two true stages by 1.23 as well (nmos 16 um and pmos 34 um at the output, 3.4 and 7.8 um before it) gave 0.862 in the make crossed run at commit ebed320 and 0.859 at 1.0 GHz in make ranges at the same commit. The slice's off current at ff_hot rose from 0.37 to 0.44 uA (off bench outside CI), which was not split further between the enlarged devices.

Loop margin with a halved low-pass resistor
   The first run of the crossed corners was made with the low-pass resistor halved (see Zero correction is not balance) and the low-offset buffer. It gave 38 degrees of loop phase margin at ss, -40 C and 1.62 V with low R and C, 47 degrees at tt with low R and C and 51 degrees at ff, 85 C and 1.62 V, with the crossover at 9.9 to 14.9 MHz. The resistor went back to 480 kohm, which gives the margins in the table.

Sequencer flow
--------------

Clock tree of large buffers
   In the first routed run the clock tree builder chose sky130_fd_sc_hd__clkbuf_8 and clkbuf_16 and built eleven clkbuf_8 for ten sinks in a 40 um core, with two delay buffers that balance the synchroniser's branch against the gated branch. In the off state that tree drew 49.6 uW of the logic's 56.0 uW at ff_n40C_1v95, 28.7 uA (flow run outside CI before commit 35dd3e7, routed layout with the flow's nominal extraction). CTS_BUF_LIST now holds only clkbuf_1. The tree keeps its shape with the smaller buffers, and the off state takes 21.6 uW at the same corner with the minimum RC extraction (flow bench at commit b5cf24f).

Hold buffers on a static input
   The first SDC timed wake_count as an input of clk with zero minimum delay. With the propagated clock the tree's latency delays the counter's capture edge, so the paths from wake_count missed hold, and repair put four delay cells on wake_count and six on the counter's own paths (same run as above). wake_count changes only while en is low and every register that reads it is held clear, so it is now bounded like en, with set_max_delay of one period and no hold check. With that and the smaller tree the flow adds no hold buffer, and the worst hold slack is 0.159 ns at the fast corner (flow bench at commit b5cf24f).

Off-state power and timing in one session
   report_power crashed OpenROAD with a case analysis on the clock gate, and again once any path had been timed in the session. Undoing the off state (unset_disable_timing on the AND gate) before timing in the same session left the six counter registers unclocked, and check_setup stopped the run. The off state now has a session of its own for each corner, reading the timing session's SPEF, with the AND gate's arcs cut instead of a case analysis.

Flow over its CPU budget
   The first complete run took 110 s of CPU. Floorplan and placement took 27.6 s in nine OpenROAD sessions, each reading both Liberty files, and the detailed router searched the pin access points again for 17 s after the global router's 19 s search. Floorplan and placement now run in one session (the flow's floorplan_to_place target), and the detailed router takes the global router's access points (-no_pin_access). The flow then took 55 to 60 s, with no change in the routed result's violations (flow bench at commit b5cf24f).

Operating point of the mismatch samples
   In the clean-clone CI run at commit 0470de9 the slice run of mismatch sample 18 at tt failed dynamic gmin, true gmin and source stepping at its first operating point and took ngspice's transient fallback, which signoff notes as a possibly floating or unsettled node. The run still settled by the bench's own criterion. A 100 Gohm shunt on every node with 100 spice3 gmin steps, as the wake and mixer decks have, let that sample converge by source stepping (gain 8.393 dB against 8.394 dB through the fallback, DC error 8.34 against 8.51 mV), but the CI runs at commits a139380 and 8e7bbac still noted the fallback in one slice run, sample 9 in the second. The slice deck now keeps the shunt with ngspice's default dynamic gmin stepping. The first operating point of all 35 slice runs of the CI run at commit 8e7bbac then converged without the fallback, 32 by dynamic gmin stepping and 3 by source stepping, against 5 fallbacks with the shunt at 10 Gohm and 100 gmin steps (each run's deck to its first time step by hand). At tt without mismatch the shunt moves the gain from 8.4240 to 8.4236 dB and the DC error from 5.06 to 5.00 mV (slice bench outside CI at commit 0470de9 with the shunt).

Datasheet check on the flow bench's log
   In the same CI run the datasheet step of make check failed on the flow bench's command.log, since flow/run.sh printed the CPU time of each stage beside its figures and the generator's reader refuses any line that is not a figure. Sent to stderr, they failed the next run in the same way, since signoff keeps a command bench's standard output and error in one log. They now go to build/flow/stages.log.

Detailed routing time of the sequencer
   With the clock gate on en the detailed router left three met1 spacing violations after its regular iterations at a placement density of 0.45, and its stubborn-tile iteration took 16 s of the 24 s that detailed routing took (flow bench in the clean-clone CI run at commit a139380). At 0.35 and at 0.60 the routing stage took 25.6 and 28.2 s of CPU against 51.5 s at 0.45 (flow runs outside CI at commit a139380 with nothing else running), with the same slacks within 10 ps and no violation. The flow uses 0.35.

Sequencer off current with the clock running
   With en low and clk running at 50 MHz, the logic drew 12.1 uA at ff_100C_1v95, 9.76 uA at ss_100C_1v60 and 11.1 uA at ff_n40C_1v95 (flow bench at commit b5cf24f, OpenSTA power on the routed layout), against the off current row's 1 uA, which the slice's transistors meet alone with 0.37 uA at ff_hot. The clock tree took 16.5 uW of the 23.6 uW at the hot corner, and the clock pins of the two synchroniser flip-flops and the counter's latch 6.5 uW, since the counter's gate stopped only the counter's clock. A second gate on en in front of the whole sequencer, a latch transparent while clk is low and an AND gate, still left 11.1 uA at the hot corner, because the clock tree builder put its root buffers and two delay buffers ahead of that gate, to balance the latch's clock pin against the registers behind it. With the trees built behind the gate only (-clk_nets in CTS_ARGS) it left 1.2 uA, 1.6 uW of it in the latch's own clock pin (flow runs outside CI, routed layout). The latch is now cleared by en, which also holds its gate steady, and the logic draws 0.38 uA at the hot corner, 0.34 uA of it leakage, 0.24 uA at the slow corner and 0.035 uA at the fast one (flow run by flow/run.sh at commit 833a81a).