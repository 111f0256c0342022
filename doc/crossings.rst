Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the locked corners leave out, by `make crossings`. buffer_loop, buffer_settle and bias_wake ran on the schematic at commit 58b7faf, with the 80 uA column buffer and the integrator's tail line of its own in satin_bias. level_shifter and integrator_loop ran again at commit 188ca36 with the drawn integrator and storage bank extracted, and droop at commit 780e524 with the repaired storage layout and the follower-loop reference, extracted (the other blocks schematic in both); at commit 215fb2d, with the first cut's satin_bias, droop had read 19, 49, 59, 83 and 102 uV. The corners are defined in signoff/crossings/satin_crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature, rails, passives
   * - ss_0c_3v0
     - ss, 0 C, 3.0 V, 1.08 V, typical passives
   * - ss_0c_3v6
     - ss, 0 C, 3.6 V, 1.08 V, typical passives
   * - ff_70c_3v0
     - ff, 70 C, 3.0 V, 1.08 V, typical passives
   * - ss_res_bcs_cap_wcs
     - ss, 27 C, 3.3 V, 1.2 V, resistors bcs, capacitors wcs
   * - ff_res_wcs_cap_bcs
     - ff, 27 C, 3.3 V, 1.2 V, resistors wcs, capacitors bcs

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ss_0c_3v0
     - ss_0c_3v6
     - ff_70c_3v0
     - ss_res_bcs_cap_wcs
     - ff_res_wcs_cap_bcs
   * - level_shifter (skew, ns, at most 10), 188ca36
     - 0.208
     - 0.181
     - 0.181
     - 0.202
     - 0.152
   * - integrator_loop (phase margin, deg, at least 60), 188ca36, extracted
     - 68.1
     - 66.2
     - 68.7
     - 68.4
     - 66.0
   * - buffer_loop (phase margin, deg, at least 60), 58b7faf
     - 73.3
     - 73.3
     - 71.7
     - 72.9
     - 72.3
   * - buffer_settle (settling error, uV, at most 50), 58b7faf
     - 9
     - 7
     - 16
     - 9
     - 11
   * - bias_wake (settle time, us, at most 2.5), 58b7faf
     - 2.00
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - droop at 70 C (uV, at most 250), 780e524, extracted
     - 14
     - 45
     - 63
     - 80
     - 106

With the storage bank first drawn (commit 188ca36, extracted), droop read 256 uV at ff with resistors wcs and capacitors bcs, because the wiring coupled the held nodes to nets that move when vref falls to the keeper's level asleep (doc/failures.rst, Held nodes moved by the sleep level of vref); the repaired layout gives the figures above. Every block worked at every crossing. bias_wake at ff, 70 C and 3.0 V had stopped with 'timestep too small' at 3.6 us, at a bus-reset edge of the bench's ideal reset sources, with the satin_bias of commit bc7e0fc (doc/failures.rst, Bus reset of bias_wake through a level shifter), and with that of commit 58b7faf it runs through and settles in 2.00 us. The column buffer's error 300 ns after enable from an empty column, which no row judges, is 127 to 1148 uV at the crossings, the largest at ss with resistors bcs and capacitors wcs (buffer_settle, enable_error_uv). At ss with resistors bcs vref sits at 1.3485 V (bias_wake, 58b7faf), 1.5 mV under the low end of its 1.35 to 1.65 V window.
