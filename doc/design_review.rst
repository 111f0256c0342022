Design review
=============

The plan was reviewed by reading and hand calculation before design, and again later on a second reading of the plan against the specification. Each finding below was taken into the design. The last column names the bench or run that shows the fix working and the quantity it prints.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Asleep nothing held out, inn and bus, so the detector leakage charged them past vdda and the store PMOS passed it into the held capacitors
     - high
     - keeper of at most 0.3 uA on vref, reset and bus_reset closed asleep, sleep switch from out to the keeper, so every open switch stays reverse-biased
     - droop at ff_hot with leakage on, printing the sleep levels of out and bus
   * - Make-before-break at the store, reset, read and bus reset hand-overs, which dumped Cf into a held node or shorted Cs to vref
     - high
     - one idle cycle at every hand-over, precharge of each slot from the reset level, out and out_b skew under 10 ns
     - exposure (eight frames through the sequencer), level_shifter (skew), the sequencer bench is not written yet
   * - The integrating and reading states have no DC path, so .noise and the loop probe saw a railed OTA
     - medium
     - bench-only noiseless 1 Tohm paths and an operating-point check that fails the bench
     - integrator_loop and noise print their operating-point check for each state
   * - Store lag depends on level with a small switch
     - medium
     - rppd in series with a switch of about an eighth of its resistance
     - ramp
   * - vref followed vdda, so a rail step moved the read and the next pedestal
     - medium
     - vref referenced to vssa through rppd
     - supply_step, which reads the stepped frame and the next one with the step applied
   * - Read partition noise and the OTA noise frozen at reset release were missing, and kT/Cs was counted twice
     - medium
     - budget rebuilt with each term once, buffer unity-gain frequency near 5 MHz
     - noise, which prints each term
   * - The store switch's channel charge follows vdda and lands on the held node after the frame
     - medium
     - half-size dummy devices driven by the complementary controls
     - supply_step
   * - A falling rail step left the OTA tail near triode at ss_cold
     - medium
     - the step goes both ways, the tail keeps its Vdsat plus 0.1 V, Cf of 1.8 pF
     - supply_step, which prints the step up and the step down
   * - Long transients took minutes each without a time-step limit
     - medium
     - explicit tmax, reltol 1e-5 on small figures
     - the wall time that .ci/run prints
   * - Each bus reset takes charge from the reference, so a dark frame read after full ones reads low, and a rising ramp hides it
     - medium
     - the bus is reset from vref_bus, a follower of its own fed ahead of the vref filter
     - ramp, whose record of a dark frame after seven full ones is judged in inl_pct
   * - The store lag follows the current at the end of a frame and not its charge, so a pulse that ends early reads up to 1.5 % of full scale high with a 30 ns store path
     - medium
     - store path tau cut to about 5 ns (4.2 kohm rppd, a wider switch and dummies)
     - ramp, whose frames with charge ending 300 ns before the store opens are judged on the same line
   * - The sleep current left out the 10 uA of iref, which a common power-down keeps sinking
     - medium
     - satin_bias opens the iref path with a series switch asleep
     - power, whose sleep_ua includes the iref rail
