Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand from the kit's parameter files. A second reading of the plan and the specification raised two more cases (11 and 12). After the first landing the wake-up, budget and CPU paragraphs of the plan were revised and reviewed again (cases 13 to 18), and a review of that landing's netlists, decks and CI run raised cases 19 to 25. A review of the drawn core's landing, from its clean-clone CI run and runs of single benches on the same build, raised cases 26 to 30. The failing cases below were worked by hand on the plan. Each is a case that failed in the plan as first written, with the fix that the design carries and the bench, row or run that covers it. Rows of the project's own configuration are named as ``bench.figure``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A four-device driver stack (PMOS source, PMOS, NMOS, NMOS sink) does not fit in 1.62 V at ss_cold. The sources fall into triode and the gain collapses.
     - blocker
     - Split-gate starved inverter. The PMOS is the starving device, biased from a mirror through res_high_po and driven at RF through cap_mim_m3_1. The NMOS gate is DC-coupled from the mixer with its source at vss.
     - ``core_op`` at all five corners, rows driver_headroom (every device 50 mV above Vdsat) and driver_mirror (10%). Slice gain at ss_cold.
   * - 2
     - With vm near 0.75 V at ss_cold the mixer's NMOS switches have almost no overdrive and the fundamental drops to 0.4 to 0.7 of ideal.
     - blocker
     - Low-threshold driver NMOS holds vm at or below 0.65 V at ss_cold. Switches sized for Ron x Cin at most 60 ps at vm.
     - ``slice.mixer_ratio`` at all five corners, row mixer_fundamental (0.85 of ideal), taken at that corner's vm with the driver as load.
   * - 3
     - A diode-loaded pair's balanced output cannot track vm, so the residue over the pair gain is 34 to 120 mV of DC error.
     - blocker
     - Each buffer's CMFB is referenced to vm, and the feedback pair drives a second input pair in that CMFB. Only offsets remain for the loop.
     - Row dc_error on ``slice`` at all five corners. ``loop`` sweeps an offset of 100 mV either way at the pair input with the loop closed, at all five corners, and prints regulation_error_mv, the worst remaining error of the driver output against vm.
   * - 4
     - READY rose before the loop settled, and wake_count = 0 raised READY with the slice unbiased.
     - blocker
     - precharge falls 5 clocks after synchronisation, wake_count counts from there with a floor (a parameter of the RTL).
     - ``wake`` at all five corners with wake_count 0 and 15, rows wake_ready and wake_gain.
   * - 5
     - The loop budgets were not one set. The kit's R and C corners moved the crossover outside 1 to 4 MHz and the margin to 62 degrees.
     - major
     - T0 32 to 36 dB, low-pass pole 80 kHz at tt, crossover 2.4 to 6.9 MHz, every other pole at least 42 MHz.
     - ``loop`` at all five corners, row loop_phase_margin, with t0_db and ugf_mhz printed.
   * - 6
     - The gain spread budget left out the load capacitor's corner, about 2 dB between the MIM corners.
     - major
     - A differential res_high_po shunt across rf_p and rf_n halves the gain's sensitivity to the load.
     - ``slice`` at all five corners and the goal gain_spread_db.
   * - 7
     - CI time was undercounted, and the startup bench with the LO running needed 2 to 9 us a start.
     - major
     - startup runs with the LO held and the capacitor at each rail by .ic. The slice bench's time points and CPU time are recorded.
     - ``startup`` at all five corners, row startup. CI wall time recorded in the README.
   * - 8
     - With en high while vdd ramps the sequencer is never reset, so READY can power up high.
     - major
     - en must be low while vdd ramps. The README pin table says so.
     - ``sequencer`` reset test in Icarus, row sequencer_reset. It starts with every register unknown and en high, and counts the outputs left X or Z after en falls, with the clock running and stopped.
   * - 9
     - The disabled current left out the 20 uA reference and the logic clock, and an ideal reference would push the open pin to tens of volts.
     - minor
     - The bias block opens the ibias path when off. The bench's reference is a kit PMOS mirror on its own supply.
     - ``off`` at ff_hot, stretch row off_current.
   * - 10
     - With vm near 0.5 V and a 0.9 V baseband common mode, the buffers' input common mode is out of reach of an NMOS pair at ss_cold and too high for a PMOS pair.
     - major
     - Baseband common mode 0.6 V (0.5 to 0.7 V) at the pins, and a PMOS input pair in the buffers.
     - ``buffer`` at all five corners, rows buffer_phase_margin and buffer_cm_phase_margin. Slice gain at ss_cold.
   * - 11
     - The wake-up floor was to be set on a loop with no offset. With a 9 mV pair offset, precharge holds the driver output far from vm, and at the slow corner READY could rise at the floor with the gain well outside 0.5 dB.
     - major
     - ``wake_offset`` runs the slice at the wake_count floor with 3 sigma offsets of either sign (9 mV on the feedback pair, 5 mV on the replica NMOS, 6.1 mV on each buffer's common-mode sense) at every corner. The floor was raised from 8 to 12 (cases 14 and 21).
     - Rows wake_ready_offset and wake_gain_offset on ``wake_offset`` at all five corners. The gain is judged over every window from READY to the end of the run.
   * - 12
     - If the LO stops while en is high, every mixer switch is off, the loop opens and the driver output drifts to a rail, while READY stays high without gain.
     - major
     - The LO must run from before en rises until en falls, and en must be cycled after any stop of the LO. The README's pin table says so.
     - No bench. The condition is a rule of use.
   * - 13
     - The CPU budget undercounted again. A waking slice of 800 ns took about 6 CPU minutes under load, three runs of two or three slices at five corners passed 150 CPU minutes, and the extracted core will roughly double a slice run.
     - blocker
     - One waking slice a run at the locked counts 0 and 15, transients ended once their figures are taken, a measure that fails when the gain has not settled instead of a second settled copy, faults aimed at AC benches. The drawn core has 68 MOS fingers, and the slice configuration simulates Magic's extraction of it with each device's parallel fingers merged and every wiring capacitor kept (26 MOS devices), since finger by finger it made every run a third slower or more.
     - Wall and CPU time of .ci/run on a clean clone, recorded with each landing.
   * - 14
     - Precharge falls on the 6th or 7th clock edge, 120 to 140 ns after en, so a floor of 8 left the loop 160 ns against the 250 ns that the offset step needs at the slow corner.
     - major
     - The floor is 12, set from the offset runs at ss_cold and sf_hot, so READY rises 365 ns after en for wake_count 0 to 12 and 425 ns for 15.
     - ``wake_offset`` at every corner at the floor, rows wake_ready_offset and wake_gain_offset. Locked rows wake_ready and wake_gain at counts 0 and 15.
   * - 15
     - The 60 x 0.5 um input pair alone gives 2.8 mV of input offset sigma and 7 mV at the output, so the gain-sigma budget cannot hold.
     - major
     - A 500 x 1 um input pair, first-stage loads in strong inversion at L 2, a 0.84 pF lead capacitor across each Rf.
     - Rows buffer_offset (30 samples at tt), buffer_phase_margin and buffer_cm_phase_margin at every corner, gain_sigma.
   * - 16
     - The master diode (480 um2, clamped to vss when off) charges from 20 uA alone for about 60 ns, and the driver bias line needs about 50 ns more, so the bias is still moving when precharge falls.
     - major
     - The bias block kicks the master diode, the driver bias line and both buffer bias lines at enable, each kick stopped by a detector near the line's level.
     - ``wake`` prints bias_settled_ns at every corner and count.
   * - 17
     - The offset case that sets the floor left out the buffers' common-mode sense offsets, the largest loop offset, which also eat the correction range.
     - major
     - ``wake`` adds 3 sigma of each buffer's output common-mode offset (6.1 mV, from the buffer_match run) to the pair and replica offsets, all pushing the driver output the same way for a given offset_sign.
     - ``wake_offset`` at every corner. ``loop`` sweeps a pair offset of 100 mV either way, row loop_regulation.
   * - 18
     - The I and Q buffers' output common modes differed by 24.5 mV sigma, and the weak-inversion driver turned the step at twice the LO into 0.68 dB of the 1.18 dB of gain sigma.
     - blocker
     - Each buffer's CMFB has a 200 x 1 um sense pair at full scale, a diode matched to the loads and standard-threshold mirrors.
     - Row buffer_cm_difference (30 samples at tt). ``slice`` prints iq_common_mv and the buffer, mixer and driver terms of each sample. Row gain_sigma.
   * - 19
     - The clean-clone CI run failed. At four of five corners the three-slice wake deck passed signoff's 30-minute limit for one run, and the run took 62 minutes on 8 cores and 360 CPU minutes.
     - blocker
     - As case 13, and the off bench enables the slice for 140 ns only. The slice run stops once its DC error has settled (367 ns at tt), the wake deck runs with ngspice's truncation tolerance set back to 7, and the offset case ends five windows after READY. The clean-clone run at commit e3d69a6 took 23.6 minutes and 175 CPU minutes and ended SIGNOFF OPEN.
     - Wall and CPU time of .ci/run on a clean clone, recorded with each landing.
   * - 20
     - At 1.62 V the bias lines and vm were still moving at precharge release, a 2 um standard NMOS precharge switch left lpf 21 to 32 mV below vm, the feedback pair saturated and the gain at READY was 4.1 dB from its settled value at ss_cold.
     - blocker
     - The bias kicks of case 16, 6 um low-threshold precharge switches, and fb_p shorted to fb_n while precharge is high.
     - ``wake`` at every corner and count prints lpf_release_mv and bias_settled_ns, rows wake_ready and wake_gain.
   * - 21
     - At the floor with 3 sigma offsets the gain was 6.9 dB from its settled value at ss_cold.
     - major
     - As cases 14 and 17.
     - Rows wake_ready_offset and wake_gain_offset at every corner.
   * - 22
     - The wake deck took its settled gain from the last 64 LO periods of its own run, while the gain at ss_cold still rose from 8.15 to 8.35 dB between 600 and 790 ns.
     - major
     - The measure fails when the three gain windows of the last 105 ns of a run differ by more than 0.05 dB.
     - pytest tests of the measure (a known settling, a run still moving, a run too short after READY). Every ``wake`` and ``wake_offset`` run.
   * - 23
     - Gain sigma was 1.18 dB against 0.3 dB, from the I buffer's output offset (0.88 dB) and the I to Q common-mode difference (0.68 dB).
     - blocker
     - As cases 15 and 18. The driver bias matching of the first attempt is kept and its settling fixed by the kicks.
     - Row gain_sigma, rows buffer_offset and buffer_cm_difference.
   * - 24
     - With en low the slice drew 17.4 uA at ff_hot against the stretch row's 1 uA, from the buffers' low-threshold mirrors and the LO drivers' last stages.
     - minor (stretch row)
     - Standard-threshold buffer mirrors, a high-threshold header with a parked rail for the LO drivers' PMOS devices, and longer PMOS in the slice's enable inverters.
     - ``off`` at ff_hot, stretch row off_current.
   * - 25
     - loop.sp, core_op.sp, startup.sp and reject.sp each listed every leaf instance of the slice.
     - minor
     - One held slice in the bench stimulus, with the feedback pair input, the driver and replica supplies and the driver bias line as ports, serves all four.
     - The four benches at every corner.
   * - 26
     - The startup bench ended at 4 us. From the low rail at ss_cold the correction sat at its limit, 200 mV above vm, while lpf charged through 480 kohm, and the driver output reached vm at about 3.9 us. The row read 16.5 mV at 4.0 us and passed on the edge of the recovery ramp.
     - major
     - The startup run stops once both starts have stayed within 1 mV of vm for 1 us, at 12 us at most, and prints each start's recovery time. A project row bounds it at 5 us, the 4.0 us ramp of lpf from vss to the highest vm at the correction's smallest limit and the largest low-pass time constant, with a quarter of a time constant for the loop's own settling.
     - ``startup`` at every corner, rows startup and startup_recovery (recovery 2.2 to 4.1 us, the most from the low rail at ss_cold, in the clean-clone CI run at commit 6623b3a).
   * - 27
     - The slice run stopped when its DC error had settled, but its measure also demanded the gain within 0.01 dB. At ff_hot with the baseband common mode at 0.5 and 0.7 V the run stopped at 280 and 315 ns with the gain still moving by 0.014 and 0.011 dB, and the measure failed.
     - major
     - The run stops only when the DC error agrees within 0.5 mV and the gain within 0.01 dB over the last three windows of 32 LO periods, and the measure checks the same windows with the same tolerances, reading their end and the LO frequency from the run.
     - ``slice`` at every corner and in the 30 runs of ``make ranges``. A pytest test runs the deck's own stop on a stand-in circuit and checks that it stops at the first window end that the measure accepts.
   * - 28
     - The I buffer's gain in the slice was 2.57 dB at ff_hot against 3.02 to 3.26 dB at the other corners, and at ff_hot 1.68 dB with the baseband common mode at 0.5 V and 2.88 dB at 0.7 V. No run stood behind the pin table's ranges.
     - major
     - The mixer's switched capacitance loads each buffer output with about 500 ohm. Sinking that current raised the second stage's gate until one input pair drain left saturation at ff_hot and a low common mode. The input pair is now 250 x 2 um (the same area) and the second stage twice as wide, and at ff_hot the slice gain moves 0.10 dB over the common-mode range against 1.04 dB before. The model carries the load as the mean current of the mixer's network through the buffer's output resistance. ``make ranges`` runs the slice at the ends of the common-mode range, at ibias 10% low and high and at the LO band edges at every corner.
     - Model bench at every corner, row model_agreement, with the buffer term beside the slice's. ``make ranges``, recorded in doc/ranges.csv and doc/notes.rst. The one range case that fell below a row's limit, the mixer fundamental at 1.0 GHz at ss_cold, holds since the mixer's switches were widened and the LO drivers strengthened (0.859 in make ranges at commit ebed320).
   * - 29
     - The crossed corners were last run on the schematic before the core was drawn and the mixer switches were widened.
     - minor
     - ``make crossed`` was run again on the extracted core with the changed buffer, and now includes the mixer bench. At commit b2c78c3 every row held at the four crossings except the mixer fundamental at ss, -40 C and 1.62 V with low R and C, 0.8496 in the slice and 0.8492 in the mixer bench. With the mixer's switches widened and the LO drivers strengthened it is 0.862 in both, and every row holds.
     - ``make crossed`` at commit ebed320, recorded in doc/notes.rst.
   * - 30
     - The same CI run took 10.8 minutes and 74.3 CPU minutes on one machine and 33.2 minutes and 224.8 CPU minutes on another, and the tt slice run 53.7 s and 166 s for the same points. A budget in minutes moves threefold between machines.
     - minor
     - CI's CPU time is budgeted at 100 times the analysis time of the tt slice run of the same CI run, and .ci/run prints both and their ratio.
     - .ci/run on a clean clone, recorded with each landing (98.1, 72.5, 105.6, 77.6, 103.2, 91.6, 70.2, 96.3, 80.7 and 87.0 in ten runs, in the README). The last run, at commit 767f324, met the budget. The loop bench's correction sweep now takes 9 points instead of 21.
   * - 31
     - The datasheet omitted the gain's level and the pins' power-down state, and took five corners as the full range.
     - minor
     - Datasheet and README state each.
     - ``slice`` at 100 mV. Crossings and waking from outputs at vdd are not run.
