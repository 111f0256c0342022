Design failures
===============

Buffer feedback polarity
  The first buffer netlist put fb on the pair's output side, which made positive feedback and railed the output at vdda. The pair gates were swapped so that fb sits on the mirror-diode side.

Buffer bandwidth
  A 4u/2u input pair gave a unity-gain frequency of 1.8 MHz, and the larger Miller capacitor this forced made settling slew-limited (0.2 to 0.3 mV error at 400 ns). A wide pair near weak inversion with a 1.35 pF Miller capacitor gave 5 MHz and 16 to 61 uV error (buffer_settle, schematic, five corners). The pair was later narrowed again (see Read after a full-scale read).

Buffer bias filter
  An RC filter on the buffer's local bias gate lowered noise by about 5 uV and doubled the settling error at tt (buffer_settle, schematic). It was dropped.

Keeper discharged asleep
  vref sat at 0.17 V asleep (bias_wake, schematic) because the followers' PMOS input pairs leaked into their grounded mirror gates. Each follower's tail node is now grounded asleep.

Keeper diodes
  hv NMOS diodes at l=10u conduct 0.2 uA at Vgs 0.18 V in the kit model, so a three-diode keeper held only 0.17 V. Two w=1u l=2u diodes give 1.48 V (bias_wake, schematic, tt).

iref series switch
  The iref series switch was first wired gate to drain, so nothing conducted and the operating point fell back to a transient one. Its gate is now on sleep_b.

vref kick
  With a 20u/1u follower input pair (about 58 uS) vref was still 3 mV short when kick ended (bias_wake, schematic). An 80u/0.5u pair and 6 pF brought the tt error to -50 uV at 3 us (bias_wake, schematic).

Sequencer read slot
  The planned read slot (bus reset 5, gap 1, read 20 cycles) closed the next bus reset on the edge where the read switch opened. A gap cycle after each read makes the slot 27 cycles, so every hand-over breaks before it makes.

Exposure operating point
  The whole channel's asleep operating point did not converge (gmin and source stepping failed), because the column, the held nodes and other switched-off nodes have no DC path asleep. A 1 Tohm shunt on every node (rshunt) lets it converge.

Storage switch terminals
  Every transmission gate in satin_storage was written with its source and gate swapped, so each read switch had the bus on its gate and joined its held node to the read control. Asleep the held nodes were pulled to ground through them and vref sat near 0 V (exposure, schematic, tt). The instances now follow the kit's drain, gate, source, bulk order.

Keeper gate coupling
  The keeper's 200 um long PMOS was also its sleep switch. At wake its gate edge coupled through the channel charge into the keep node and lifted it to 4.5 V, above vdda (exposure, schematic, tt), and the exposure transient stopped 10 ns later with 'timestep too small'. A small switch at the rail now turns the keeper off, and the long device keeps its gate on vssa.

Sequencer time in the cosimulation
  With the 50 MHz clock inside the Icarus process, the controls left at whatever time ngspice next called the cosimulation, up to one time step late (read strobes spaced 537 and 546 ns instead of 540 ns), and each step that ngspice rejected after the Verilog had advanced printed 'time reversal in Icarus Shim VPI', which makes the run void. A d_osc clock then drifted by up to 25 ns over a record, and a clock on the 10 ns grid left the Verilog one unit behind some edges through rounding, so frame periods varied by up to 20 ns. The clock is now a d_source file with edges 5 ns off the grid, the Verilog time unit is 10 ns, the largest rollback that the shim tolerates, and no analog step can exceed the 10 ns between clock edges.

Read after a full-scale read
  A 1.5 V held level read after a 0.75 V one came out 22 mV high (the exposure deck cut to one readout of held levels set by .ic, schematic, tt). The buffer was still slewing back from the previous read when the read switch closed, because its 5 uA tail slewed the 1.35 pF Miller capacitor at 3.7 V/us and the bus reset lasted 100 ns. As it settled, the charge of its 40 um input pair gates moved onto the floating bus and held node. The tail is now 10 uA, the pair 10 um wide (unity-gain frequency 5.3 MHz, phase margin 70 deg in buffer_loop at tt), and the bus reset lasts 15 cycles, so the read slot is 37 cycles. In the same readout-only deck the eight reads of a stored pattern now lie within 0.3 mV of a straight line through their held levels.

vref after kick
  At fs_hot the 10 uA vref follower was still slewing the 6 pF filter when a 1 us kick ended, so vref started 1.9 mV short and crept up through the 4 us filter. At ff_hot the last 48 uV took until 2.8 us after wake (bias_wake, schematic). A 30 uA kick boost of the follower tail settled faster but moved the follower's offset by 0.9 mV, which the filter then had to carry back. The kick now lasts 100 cycles (2 us) of the 150-cycle wake, and bias_wake settles within 1.6 to 2.0 us at every corner (schematic, CI run at 566b625). The bus follower is fed from the follower output ahead of the filter, so bus resets no longer move vref by 65 to 90 uV.

Sleep entry at the end of an exposure
  The exposure transient stopped with 'timestep too small' on vdda at the edge after the last store opened, at tt with one set of tolerances and at sf_cold with another. On that edge reset closed, the sleep switch closed and every bias collapsed at once. The sequencer now closes reset (or, after a readout, bus_reset) ahead of sleep, in a phase of its own, so the nodes are tied together while the OTA and the buffer are still biased. With one cycle in that phase the ramp still stopped at the sleep edge after a full-scale readout, while vref_bus was recovering from an 80 mV dip that the bus reset had just caused (ramp, schematic, tt). The phase now lasts 15 cycles, so the vref_bus follower has settled before the bias goes off. The remaining failures were in the cosimulation (see Cosimulation output delay).

Cosimulation output delay
  With d_cosim's default 1 ns output delay, and later with 6 ns, the exposure transient stopped with 'timestep too small' at a control edge (reset close, sleep, output_enable) at one corner or another, in a different place for each set of tolerances. d_cosim runs the Verilog only after an analog step has been accepted, and when the step after a clock edge was longer than the delay, it placed a breakpoint back in the past and the step collapsed. The clock edges are 10 ns apart, so no step after an edge exceeds 10 ns, and an 11 ns delay lets every output through directly. The exposure then completed at all five corners (exposure, schematic, run by hand before CI).

Buffer enable disturbed the bias
  The buffer was switched on by passing vbp to its own bias gate, which sat at vdda while disabled. Enabling it shared that charge onto vbp (2276 to 2319 mV), the vref mirror current fell, vraw dropped by 300 mV, and vref_bus was 150 mV low when the first bus reset opened, so the first read after wake came out 11 mV low (supply_step, schematic, tt). The buffer's tail and load now keep their gates on vbp and are switched on their drains.

Operating point awake under the cosimulation
  d_cosim holds every output at 0 until the sequencer runs, so the operating point of the exposure was solved with sleep, reset and bus_reset open, an awake channel with the integrator railed. The sequencer wrapper now sends these three inverted and the fixture restores them with sg13g2_inv_1, so the operating point is the asleep state.

Wide store switch
  A store switch four times wider (4u/8u) with a 4.2 kohm rppd gave a 5 ns store tau but kicked every held node by -6.7 mV when it opened, 0.21 mV of which followed a 100 mV rail step (supply_step, schematic, tt), more than the whole supply-step allowance. The switch is back at 1u/2u with half-size dummies, and a 3.2 kohm rppd keeps tau near 5 ns.

Shunt resistance in the PWL benches
  With rshunt at 1e15 and reltol at 1e-5, the asleep operating point of wake, supply_step and droop failed at sf_cold and in seven of eight mismatch samples of wake and supply_step, and power converged only through ngspice's transient fallback (CI run, schematic). At 1e14 it failed at tt instead. At 1e13 the wake operating point converged at all five corners and in three mismatch samples (run by hand), and a 1.5 V held node loses 150 fA to the shunt, 17 uV over a 100 us hold.

Second-round blocks withdrawn
  A repaired integrator (120 uA tail, 400u/0.45u pair), a storage bank whose held-side PMOS switches turn off at vhigh, and a quieter column buffer met inl (0.25 to 0.40 %), droop (3.9 to 49 uV) and every row the first cut met, at every corner where they gave a value (CI run at commit 571fb57, schematic). The exposure bench stopped with 'timestep too small' in the cosimulation at tt and sf_cold, so function and function_typical gave no value, and with a 5 ns tmax it stopped at four corners. The channel was returned to the first cut until the exposure runs through at every corner; the repaired blocks, their benches and notes are in the history at commit 25f1642.
