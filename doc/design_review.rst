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
     - exposure (eight frames through the sequencer), level_shifter (skew), and the sequencer bench, which checks every hand-over gap (tb/README.rst)
   * - The integrating and reading states have no DC path, so .noise and the loop probe saw a railed OTA
     - medium
     - bench-only noiseless 1 Tohm paths and an operating-point check that fails the bench
     - integrator_loop and noise print their operating-point check for each state
   * - Store lag depends on level with a small switch
     - medium
     - first an rppd in series with a switch of about an eighth of its resistance; since the second round the switch drives Cs directly, because the rppd's lag cost more INL with early-ending charge than its level dependence saved
     - ramp at every corner, whose plain ramp record carries the level dependence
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
     - the wall time that .ci/run prints, and the core-seconds of each bench in doc/run_time.rst
   * - Each bus reset takes charge from the reference, so a dark frame read after full ones reads low, and a rising ramp hides it
     - medium
     - the bus is reset from vref_bus, a follower of its own fed ahead of the vref filter
     - ramp, whose record of a dark frame after seven full ones is judged in inl_pct
   * - The store lag follows the current at the end of a frame and not its charge, so a pulse that ends early reads up to 1.5 % of full scale high with a 30 ns store path
     - medium
     - store path tau cut to about 5 ns, and in the second round the rppd removed and the OTA's gm tripled (doc/signal_path.rst)
     - ramp, whose frames with charge ending 300 ns before the store opens are judged on the same line
   * - The sleep current left out the 10 uA of iref, which a common power-down keeps sinking
     - medium
     - satin_bias opens the iref path with a series switch asleep
     - power, whose sleep_ua includes the iref rail
   * - R1. Enabling and disabling the column buffer moved the shared vbp by 3 to 5.5 mV and vref by up to 1 mV, so a frame reset soon after a read carried up to 1.8 fC
     - high
     - the vref mirror has a gate of its own, filtered through 30 Mohm of rhigh and 10 pF from a follower loop on the reference diode branch, vref_bus comes from a mirror of its own on that gate, vraw carries 0.2 pF, and the buffer takes a bias line of its own (doc/failures.rst, Reference from a follower loop)
     - supply_step, which prints the largest vref excursion after each buffer enable, bus reset and disable; since the integrator sleeps while the buffer reads these are millivolts, and every frame follows a wake with kick (signoff/pending, reference_budgets)
   * - R2. At ss_cold with the rail stepped to 2.9 V the stacked-diode cascode bias put the vref mirror's cascode in triode, and vref followed vdda (51 fC)
     - high
     - a wide-swing cascode bias for the vref mirror; with the follower pair's wells on vdda the follower tail still leaves saturation at ss_cold with the rail at 2.9 V (doc/failures.rst, Follower wells asleep)
     - noise and power print vref_cascode_vds_minus_vdsat_mv, 235 to 1260 mV over the corners (noise, CI run at commit 780e524, extracted integrator and storage bank); supply_step at ss_cold reads 0.419 fC where the first cut read 51 fC, still above 0.36 and open in signoff/pending
   * - R3. ramp_1us had neither the early-charge record nor the dark frame after full ones
     - medium
     - ramp_1us carries the same records as ramp
     - ramp_1us, which prints inl_early_charge_pct and inl_dark_after_full_pct
   * - R4. A gate filter slow enough to stop the reference's flicker noise holds for milliseconds whatever error the kick leaves, and wake and bias_wake compared with a moment 40 us and 20 us after wake
     - high
     - the slow gate filter of the vref mirror is driven from a low-impedance follower loop, with an NMOS kick bypass and a half-size dummy; wake and bias_wake compare with the awake operating point, the settled state of a channel awake for longer than five time constants of the filter
     - wake (pedestal_settle 0.013 to 0.220 fC against the awake operating point) and bias_wake (settle_us 2.00 us at every corner), CI run at commit 780e524, wake with the integrator and storage bank extracted and bias_wake on the schematic of satin_bias; the settled run's shunts hold the filtered gate 24 to 35 uV low, open in signoff/pending (wake_settled_shunt)
   * - R5. The frame after a rail step resets and reads wholly at the new rail, so its DC shifts add
     - high
     - a budget per 100 mV of rail: vref and vref_bus 50 uV, OTA 40 uV, buffer 50 uV, store switch and input match 50 uV; at the end of the frame after a step vref still moves by -20 to -70 and 127 to 149 uV, because its filters carry the step into that frame
     - supply_step, which prints the shifts of vref, vref_bus and the column after each step (CI run at commit 780e524, extracted integrator and storage bank); open in signoff/pending (reference_budgets, supply_step)
   * - R6. An NMOS-only held-side switch has about 0.07 V of overdrive at a 1.65 V dark level with the rail at 2.9 V, and without held-side dummies its channel charge follows vdda
     - high
     - the switches stay complementary with half-size dummies on the held side; held-side PMOS gates turn off at vhigh, about 0.5 V above vref, which removes their gate-induced drain leakage
     - droop, which prints each held node's level and drift, and supply_step at ss_cold and fs_hot
   * - R7. A 5 ns lag costs 0.25 % at 2 us, so the first INL table summed to 0.57 %
     - medium
     - INL judged on the measured records rather than on the table; lag measured by the noise bench
     - ramp and ramp_1us; doc/signal_path.rst
   * - R8. At a fixed gm the OTA's white noise on the held node grows as the lag shrinks
     - high
     - lag, gm, noise and power sized together: 120 uA tail, 400u/0.45u pair, mirror gm about 0.4 of the pair's
     - noise, which prints integrator_lag_ns, store_lag_ns and integrating_white_e; the table of doc/signal_path.rst
   * - R11. The channel drew 1.158 mW while reading, the column buffer's 161 uA on top of the integrator and bias
     - medium
     - the integrator sleeps while output_enable is high, and the buffer's load falls to 80 uA
     - power, printing reading_mw and awake_mean_mw
   * - The datasheet named neither the column's level when output_enable rises nor the sleep needed after power-up, and a choice outside either spoils the first reads
     - medium
     - an operating condition for the column and a least wait asleep after the rails come up
     - power_up (make power_up), printing pedestal_error_fc
   * - The power-up wait, set at tt alone, missed pedestal_settle at fs_hot with 150 us asleep
     - medium
     - at least 250 us, the shortest wait run that holds at all five corners
     - power_up at five corners (make power_up), against 0.36 fC
