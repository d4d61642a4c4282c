.. Written by make noise (python -m ravdrive.noise) from the noise_buffer and noise_driver benches of studies/noise.toml, core extracted, bias, buffer and mixer schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (MHz)
     - Buffer output (nV/rtHz)
     - Switch on-resistance (ohm)
     - Driver gain at the sideband
     - Buffers at the output (nV/rtHz)
     - Switches at the output (nV/rtHz)
     - Driver at the output (nV/rtHz)
     - Floor (nV/rtHz)
     - Floor (dBc/Hz)
   * - tt
     - 2
     - 45.5
     - 21.4
     - 2.31
     - 66.8
     - 1.94
     - 5.0
     - 67.0
     - -128.7
   * - tt
     - 20
     - 32.8
     - 21.4
     - 2.34
     - 48.9
     - 1.97
     - 5.0
     - 49.2
     - -131.3
   * - ss_cold
     - 2
     - 39.4
     - 36.7
     - 2.40
     - 60.2
     - 2.34
     - 4.1
     - 60.4
     - -129.6
   * - ss_cold
     - 20
     - 24.3
     - 36.7
     - 2.44
     - 37.7
     - 2.38
     - 4.2
     - 38.0
     - -133.6
   * - ff_hot
     - 2
     - 49.9
     - 17.9
     - 2.19
     - 69.7
     - 1.85
     - 5.6
     - 70.0
     - -128.3
   * - ff_hot
     - 20
     - 41.9
     - 17.9
     - 2.23
     - 59.3
     - 1.87
     - 5.7
     - 59.6
     - -129.7
   * - sf_hot
     - 2
     - 51.0
     - 27.8
     - 1.95
     - 63.4
     - 2.05
     - 5.0
     - 63.6
     - -129.1
   * - sf_hot
     - 20
     - 32.1
     - 27.8
     - 1.99
     - 40.6
     - 2.08
     - 5.1
     - 41.0
     - -132.9
   * - fs_cold
     - 2
     - 39.1
     - 15.9
     - 2.76
     - 68.7
     - 1.76
     - 4.6
     - 68.8
     - -128.4
   * - fs_cold
     - 20
     - 31.8
     - 15.9
     - 2.79
     - 56.5
     - 1.79
     - 4.7
     - 56.8
     - -130.1
