ravdrive datasheet
==================

ravdrive is one slice of a sub-GHz quadrature transmit driver, an analog hard macro on SKY130. Two fully differential baseband buffers drive a 25% four-phase passive mixer, whose output drives a pair of split-gate current-starved CMOS inverters into the 0.5 pF gate of a power amplifier. A common-mode loop compares the driver's filtered output DC with a shorted replica inverter and trims the buffers' output common mode, so that the driver sits at its switching threshold over supply, temperature and process. A sequencer in SystemVerilog starts the bias on en, releases the loop's precharge, counts a pin-set number of clocks and raises READY once the gain has settled.

::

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

The driver, replica, feedback amplifier and low-pass (the core) are drawn and extracted. The bias, buffers, LO drivers and mixer are schematics with estimated wire loads. Every table and plot below is written by ``make datasheet`` (ravdrive/datasheet.py) from the figures of one clean-clone CI run and from the records that the make targets keep in doc/. Each table names the run that made it and the netlist that the run simulated.

.. include:: datasheet_run.rst

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.8 V (1.62 to 1.98 V)
     - one supply for the analog blocks, the LO drivers and the logic
   * - bb_ip, bb_in, bb_qp, bb_qn
     - input
     - 0.6 V common mode (0.5 to 0.7 V)
     - I and Q baseband from the DAC, held at the common mode while en is low
   * - lo_0, lo_90, lo_180, lo_270
     - input
     - CMOS, 25% duty, 0.7 to 1.0 GHz
     - LO phases, which must run from before en rises until en falls
   * - ibias
     - input
     - 20 uA sourced into the pin
     - bias reference current
   * - clk
     - input
     - CMOS, 50 MHz
     - sequencer clock
   * - en
     - input
     - CMOS, asynchronous
     - enable, low is power-down, must be low while vdd ramps
   * - wake_count[3:0]
     - input
     - CMOS, static
     - clocks from the precharge release to READY, values below 12 count as 12
   * - rf_p, rf_n
     - output
     - vm DC
     - RF to the power-amplifier gate
   * - ready
     - output
     - CMOS
     - high once the gain has settled, until en falls

Operating conditions
--------------------

The slice is specified with the pins within the ranges of the pin table and each RF output loaded by 0.5 pF of cap_mim_m3_1. The rows are measured at the five corners below. These leave out ss at 1.62 V and 85 C and ff at 1.98 V and -40 C, where the gain is lower and higher than at any of the five, so the gain spread over the whole supply and temperature range is larger than over these corners. Conversion gain is 20 log10 of the amplitude of the LO fundamental of rf_p - rf_n over a static differential level of 100 mV on I, the sources' open-circuit level before their 500 ohm, with Q at zero. The driver compresses at larger levels, and the gain rows are specified at 100 mV. The benches feed every input through a real source impedance with finite edges (500 ohm on each baseband pin, 100 ohm and 50 ps edges on each LO phase, a kit PMOS current source for ibias).

.. include:: datasheet_corners.rst

``make ranges`` runs the slice bench at each end of the pins' ranges at every corner, one condition at a time with the rest at their defaults: the baseband common mode at 0.5 and 0.7 V, ibias 10% low and high, and the LO at 0.7 and 1.0 GHz. It is not part of CI, and its runs are named in the tables.

.. include:: datasheet_ranges.rst

Every row that the slice bench prints holds at every end of these ranges at every corner. The mixer fundamental is lowest at ss_cold with the LO at 1.0 GHz, where the LO drivers' edges take a larger share of the shorter quarter period.

Electrical characteristics
--------------------------

Each row below is a row of the sign-off configurations, with its limit and its figure at every corner that it is run at. Worst is the figure nearest the limit. A row with an ``at`` condition has one line for each value. The startup and startup_recovery rows hold one figure for each start of the low-pass capacitor, from vss and then from vdd. Rows marked sigma are the standard deviation over 30 fixed-seed mismatch samples at tt, untrimmed. Stretch rows are printed and gate nothing. A row that the run did not measure says so, with the reason that signoff/pending gives. The source letters name the netlist that each row's bench simulated, read from the run's own netlists. signoff's table calls every bench that holds a schematic cell "on the schematic", even where the core in it is extracted.

.. include:: datasheet_rows.rst

The spread of the goal gain_spread_db is taken over the five corners.

.. include:: datasheet_definitions.rst

Gain over corners and the LO band
---------------------------------

.. figure:: datasheet_gain.png

   Conversion gain of the CI run at each corner (points), and its span over the ends of the operating range from ``make ranges`` (bars), against the 3 dB of the gain rows.

``make band`` runs the model bench at the five corners and computes the model's gain over LO frequencies of 700 to 1000 MHz. The points of its plot are the transistor slice, at 915 MHz from the same model bench runs and at 700 and 1000 MHz from ``make ranges``. The record in doc/band.csv was made at commit 14692ae, with the core extracted (fingers merged) and the other blocks schematic. The model lies above the transistor points by at most a quarter of a dB at the band edges, the most at ss_cold.

.. figure:: band.png

   Model gain over the LO band (lines) and the transistor slice (points).

.. include:: datasheet_band.rst

Wake-up
-------

en low resets the sequencer asynchronously, turns every current off and opens the ibias path. When en rises, bias_en and precharge rise at once without the clock, and the bias lines start, with kicks on the slow ones. While precharge is high the low-pass capacitor is held at vm and the loop's correction at zero. en is synchronised by two flip-flops, and precharge falls 5 clocks later. The counter then counts max(wake_count, 12) clocks, and READY rises and stays high until en falls. The floor of 12 is a parameter of the RTL.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after en rises, clk at 50 MHz
   * - bias lines settled within 2 mV
     - before precharge falls, see the wake runs below
   * - precharge falls
     - 120 to 140 ns, 125 ns in the benches
   * - READY rises
     - precharge fall + 20 ns x max(wake_count, 12)

The wake bench runs one waking slice with the sequencer in d_cosim at wake_count 0 (the floor) and 15. The wake_offset bench runs the same deck at the floor with 3 sigma offsets of one sign on the feedback pair, the replica and both buffers' common-mode sense, all of which move the driver output the same way. Each prints the READY time, the largest gain error from READY on (windows of 32 LO periods against the settled gain of the last three windows of the run), the low-pass capacitor against vm when precharge falls, and the time at which the bias lines have settled.

.. include:: datasheet_wake.rst

The table of counts comes from ``make wake``, which runs the wake_offset bench at wake_count 15 at the five corners with both offset signs, outside CI. For each count N from 0 to 15, and with no floor, READY is taken at precharge fall + 20 ns x N in the same runs, and the gain error is worked out from that time exactly as the bench's measure does from the real READY. The Worst column at count N is the gain error that a floor of N would leave at the worst corner and offset sign.

.. figure:: wake.png

   Left, the gain in windows of four LO periods after en, against the settled gain, with the 0.5 dB band shaded. Right, the gain error for each count, READY at precharge fall + 20 ns x count, against the 0.5 dB of the wake rows. Solid lines offset_sign 1, dashed -1.

Sequencer
---------

The sequencer (rtl/ravdrive_seq.sv) runs on clk alone once en is synchronised. A latch that en clears stops its whole clock while en is low and passes the first clock edge after en rises whole or not at all, and a second latch gates the counter's clock until the synchronised en is high. Its self-checking Icarus bench compares every output with a reference model over every wake_count and over en dropped, glitched and raised with the clock running and stopped, and its reset test starts from unknown registers and counts outputs found X or Z. Their rows are sequencer_bench and sequencer_reset above. The same RTL goes through the kit's stock OpenROAD flow on sky130hd at 50 MHz, with en as an asynchronous input bounded to 10 ns, and is timed with OpenSTA at the slow and fast corners, each with its own Liberty and extraction and a 5% derate. The logic is not simulated in transistors, so its share of the off current is the flow's power estimate with en low and clk running, given apart from the slice's figures.

.. include:: datasheet_logic.rst

Start-up recovery
-----------------

If the loop ever starts far from balance, the low-pass capacitor recovers at its own rate. The startup bench starts it at each rail with the LO held and measures the time until the DC error stays within 1 mV of vm, and the DC error at the stop. The startup_recovery row bounds the time at 5 us, which covers the ramp of the capacitor from vss to the highest vm at the correction's smallest limit and a quarter of the low-pass time constant for the loop's own settling.

.. include:: datasheet_startup.rst

Power-down and the LO
---------------------

With en low every block is off, the ibias path is open, the LO drivers' rail is parked at vss, and the sequencer is held in reset. The off_current row gives the slice's supply current 1 us after en falls at ff_hot, with the LO and clk running. The sequencer's logic is not simulated in transistors, so its share is the flow's estimate in the Sequencer section, to be added to the row's figure. With en low its clock gate stops the sequencer's clock, so clk may keep running in power-down. The DAC must hold the baseband pins at their common mode while en is low, because the buffers' outputs follow them in power-down. A wake that starts with those outputs near vdd is not within 0.5 dB of its settled gain at READY at ss_cold.

The bias loop closes through the mixer, so it is open while the LO is stopped. If the LO stops while en is high, the driver output drifts towards a rail and READY no longer means that the gain has settled. The LO must therefore run from before en rises until en falls, and en must be cycled after any stop of the LO. en must also be low while vdd ramps, so that the sequencer starts in reset.

Model
-----

ravdrive/model.py gives the conversion gain as the sum of a buffer, a mixer and a driver term, each from short runs of its block at the same corner and on the same netlist, never from the slice. The buffer term is its open-circuit gain behind its dc output resistance, delivering the mean current of each LO period into the mixer. The mixer term solves the mixer's network of hold capacitors, switches and driver input in its periodic steady state with the gate waveforms that the LO drivers give. The driver term is its short-circuit transconductance at the signal level over its output admittance and the 0.5 pF load. The model also gives the DC error from the loop's gain and the offsets, and a gain sigma from the I buffer's offset, the I to Q common-mode difference and the replica's offset. The model bench runs the slice beside the blocks, and the model_agreement row holds the difference of the gains to 0.5 dB.

.. include:: datasheet_model.rst

Two-tone spectrum
-----------------

``make spectrum`` gives the sidebands of a 2 MHz baseband of 100 mV peak at the pins at tt from the model, once as a single sideband (I = cos, Q = sin, which this LO order puts at LO - 2 MHz) and once as two tones at LO +- 2 MHz (I = cos, Q = 0). It takes the envelope as quasi-static, with the I buffer's static transfer, the mixer network with the gate waveforms of all four phases and the driver's transconductance against its drive level. It leaves out LO feedthrough, mismatch, the switches' charge injection and the driver's output nonlinearity. The record in doc/spectrum.csv was made at commit 14692ae with the core extracted (fingers merged) and the other blocks schematic.

.. figure:: spectrum.png

   Sidebands of the single sideband (left) and of two tones (right), from the model at tt.

.. include:: datasheet_spectrum.rst

Output noise floor
------------------

ngspice has no periodic noise analysis, so the output noise floor is an estimate from .noise of the blocks, made by ``make noise`` at commit 7573482 with the core extracted (fingers merged) and the other blocks schematic. The buffers' noise is folded to the LO by the mixer's ideal conversion, the switches add their on-resistance, and the driver adds its own output noise. The estimate leaves out folding around the LO harmonics, switch noise beyond the on-resistance and the LO drivers' phase noise.

.. include:: noise_floor.rst

Layout
------

The core is drawn by layout/core_layout.py, with the feedback pair in common centroid with dummies, the replica beside the driver in the same orientation, and the low-pass capacitor clear of the RF wires. Its own configuration checks it with Magic and KLayout DRC and netgen LVS and simulates Magic's extraction, one device per finger, in the rows driver_gain and ripple_rejection. The other configuration's benches simulate the same extraction with each device's parallel fingers merged. The README gives each cell's area and wiring capacitance.

.. figure:: core_layout.png

   The core cells as drawn.
