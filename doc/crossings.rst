Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges that the locked corners leave out, by `make crossings`. buffer_loop, buffer_settle and bias_wake ran on the schematic at commit bc7e0fc, with the lower-noise column buffer and the follower-loop reference. level_shifter and integrator_loop ran again at commit 188ca36 with the drawn integrator and storage bank extracted, and droop at commit 780e524 with the repaired storage layout and the follower-loop reference, extracted (the other blocks schematic in both); at commit 215fb2d, with the first cut's satin_bias, droop had read 19, 49, 59, 83 and 102 uV. The corners are defined in signoff/crossings/satin_crossings.toml.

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
   * - buffer_loop (phase margin, deg, at least 60), bc7e0fc
     - 73.2
     - 73.3
     - 71.8
     - 72.8
     - 72.4
   * - buffer_settle (settling error, uV, at most 50), bc7e0fc
     - 11
     - 8
     - 21
     - 10
     - 13
   * - bias_wake (settle time, us, at most 2.5), bc7e0fc
     - 2.00
     - 2.00
     - no value
     - 2.00
     - 2.00
   * - droop at 70 C (uV, at most 250), 780e524, extracted
     - 14
     - 45
     - 63
     - 80
     - 106

With the storage bank first drawn (commit 188ca36, extracted), droop read 256 uV at ff with resistors wcs and capacitors bcs, because the wiring coupled the held nodes to nets that move when vref falls to the keeper's level asleep (doc/failures.rst, Held nodes moved by the sleep level of vref); the repaired layout gives the figures above. Every block worked at every crossing but one. bias_wake at ff, 70 C and 3.0 V stopped with 'timestep too small' at 3.6 us, at a bus-reset edge of the bench's ideal reset sources, so it gave no value (doc/failures.rst, Bus reset of bias_wake through a level shifter). It stands in signoff/pending. With the first cut's satin_bias (commit 571fb57) the same bench had settled there in 1.17 us and stopped instead at ff with resistors wcs and capacitors bcs, at 19.2 us. At ss with resistors bcs vref sits at 1.3485 V (bias_wake, bc7e0fc), 1.5 mV under the low end of its 1.35 to 1.65 V window.
