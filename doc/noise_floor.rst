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
     - 23.8
     - 2.30
     - 66.6
     - 2.04
     - 4.9
     - 66.8
     - -128.7
   * - tt
     - 20
     - 32.8
     - 23.8
     - 2.34
     - 48.7
     - 2.07
     - 5.0
     - 49.0
     - -131.4
   * - ss_cold
     - 2
     - 39.4
     - 41.9
     - 2.38
     - 59.7
     - 2.47
     - 4.1
     - 59.8
     - -129.6
   * - ss_cold
     - 20
     - 24.2
     - 41.9
     - 2.42
     - 37.4
     - 2.52
     - 4.1
     - 37.7
     - -133.7
   * - ff_hot
     - 2
     - 49.9
     - 19.8
     - 2.19
     - 69.6
     - 1.93
     - 5.6
     - 69.8
     - -128.3
   * - ff_hot
     - 20
     - 41.9
     - 19.8
     - 2.22
     - 59.2
     - 1.96
     - 5.7
     - 59.5
     - -129.7
   * - sf_hot
     - 2
     - 51.0
     - 30.7
     - 1.95
     - 63.1
     - 2.14
     - 5.0
     - 63.3
     - -129.2
   * - sf_hot
     - 20
     - 32.1
     - 30.7
     - 1.98
     - 40.4
     - 2.18
     - 5.1
     - 40.8
     - -133.0
   * - fs_cold
     - 2
     - 39.1
     - 17.9
     - 2.75
     - 68.4
     - 1.87
     - 4.6
     - 68.6
     - -128.5
   * - fs_cold
     - 20
     - 31.8
     - 17.9
     - 2.79
     - 56.3
     - 1.89
     - 4.7
     - 56.5
     - -130.1
