Design review
=============

The plan was reviewed by reading and hand calculation before design. Each finding below was taken into the plan.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Asleep, nothing held out, inn and bus, so leakage charged them past vdda and into held capacitors
     - high
     - keeper of at most 0.3 uA on vref, reset and bus_reset closed asleep, sleep switch from out to vref
     - droop at ff_hot (bench not written yet)
   * - Make-before-break at store, reset, read and bus reset hand-overs
     - high
     - one idle cycle at every hand-over, precharge of each slot, out and out_b skew under 10 ns
     - sequencer bench (not written yet), level_shifter bench (skew 0.12 to 0.19 ns)
   * - Integrating and reading states have no DC path for small-signal analysis
     - medium
     - bench-only noiseless 1 Tohm paths and an operating-point check
     - buffer_loop prints its operating-point check; integrator_loop and noise not written yet
   * - Store lag depends on level with a small switch
     - medium
     - rppd in series with a switch of at most a tenth of its resistance
     - ramp (not written yet)
   * - vref followed vdda
     - medium
     - vref referenced to vssa, under 2 mV/V
     - supply_step (not written yet)
   * - Read partition noise and frozen OTA noise missing from the budget
     - medium
     - budget rebuilt, buffer unity-gain frequency near 5 MHz
     - noise (not written yet)
   * - Store switch charge follows vdda
     - medium
     - small store NMOS with half-size dummies
     - supply_step (not written yet)
   * - Falling rail step not tested
     - medium
     - step both ways, tail keeps Vdsat plus 0.1 V
     - supply_step (not written yet)
   * - CPU time of long transients
     - medium
     - explicit tmax, reltol 1e-5 on small figures
     - wall time printed by .ci/run
