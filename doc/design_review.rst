Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working cases by hand from the kit's parameter files. A second reading of the plan and the specification raised two more cases (11 and 12). The failing cases below were worked by hand on the plan. Each is a case that failed in the plan as first written, with the fix that the design carries and the bench, row or run that covers it. Rows of the project's own configuration are named as ``bench.figure``.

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
     - ``wake`` at all five corners with wake_count 0, 12 and 15, rows wake_ready and wake_gain.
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
     - Icarus reset test, not built yet (listed in signoff/pending).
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
     - ``wake_offset`` runs the slice at the wake_count floor with 3 sigma offsets of either sign (9 mV on the feedback pair, 5 mV on the replica NMOS) at every corner. The case holds at ss_cold, where the schematic gives a gain 1.9 and 6.9 dB from its settled value when READY rises. It is still open and listed in signoff/pending.
     - Rows wake_ready_offset and wake_gain_offset on ``wake_offset`` at all five corners. The gain is judged over every window from READY to the end of the run.
   * - 12
     - If the LO stops while en is high, every mixer switch is off, the loop opens and the driver output drifts to a rail, while READY stays high without gain.
     - major
     - The LO must run from before en rises until en falls, and en must be cycled after any stop of the LO. The README's pin table says so.
     - No bench. The condition is a rule of use.
