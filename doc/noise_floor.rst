.. Written by make noise (python -m ravdrive.noise) from the noise_buffer and noise_driver benches.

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
     - 39.3
     - 23.8
     - 2.30
     - 57.5
     - 2.04
     - 4.9
     - 57.7
     - -130.0
   * - tt
     - 20
     - 27.4
     - 23.8
     - 2.34
     - 40.7
     - 2.07
     - 5.0
     - 41.1
     - -132.9
   * - ss_cold
     - 2
     - 35.0
     - 41.9
     - 2.38
     - 53.0
     - 2.47
     - 4.1
     - 53.2
     - -130.7
   * - ss_cold
     - 20
     - 20.9
     - 41.9
     - 2.42
     - 32.2
     - 2.52
     - 4.1
     - 32.6
     - -134.9
   * - ff_hot
     - 2
     - 41.9
     - 19.8
     - 2.19
     - 58.3
     - 1.93
     - 5.6
     - 58.6
     - -129.8
   * - ff_hot
     - 20
     - 33.7
     - 19.8
     - 2.22
     - 47.6
     - 1.96
     - 5.7
     - 48.0
     - -131.6
   * - sf_hot
     - 2
     - 44.7
     - 30.7
     - 1.95
     - 55.4
     - 2.14
     - 5.0
     - 55.6
     - -130.3
   * - sf_hot
     - 20
     - 27.5
     - 30.7
     - 1.98
     - 34.6
     - 2.18
     - 5.1
     - 35.1
     - -134.3
   * - fs_cold
     - 2
     - 32.7
     - 17.9
     - 2.75
     - 57.1
     - 1.87
     - 4.6
     - 57.3
     - -130.0
   * - fs_cold
     - 20
     - 25.4
     - 17.9
     - 2.79
     - 45.0
     - 1.89
     - 4.7
     - 45.3
     - -132.1
