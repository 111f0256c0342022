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
  With d_cosim's default 1 ns output delay, and later with 6 ns, the exposure transient stopped with 'timestep too small' at a control edge (reset close, sleep, output_enable) at one corner or another, in a different place for each set of tolerances. d_cosim runs the Verilog only after an analog step has been accepted, and when the step after a clock edge was longer than the delay, it placed a breakpoint back in the past and the step collapsed. The clock edges are 10 ns apart, so no step after an edge exceeds 10 ns, and an 11 ns delay lets every output through directly. The exposure then completed at all five corners (exposure, schematic, run by hand before CI). With the repaired blocks the exposure stopped again at tt, at 9.94 us on a store edge (schematic, run by hand), because the Verilog's answer can lie a whole 10 ns unit behind the edge as well as one analog step. With a 25 ns delay the same run read 8 frames, as it did with the 11 ns delay and a 5 ns tmax.

Buffer enable disturbed the bias
  The buffer was switched on by passing vbp to its own bias gate, which sat at vdda while disabled. Enabling it shared that charge onto vbp (2276 to 2319 mV), the vref mirror current fell, vraw dropped by 300 mV, and vref_bus was 150 mV low when the first bus reset opened, so the first read after wake came out 11 mV low (supply_step, schematic, tt). The buffer's tail and load now keep their gates on vbp and are switched on their drains.

Operating point awake under the cosimulation
  d_cosim holds every output at 0 until the sequencer runs, so the operating point of the exposure was solved with sleep, reset and bus_reset open, an awake channel with the integrator railed. The sequencer wrapper now sends these three inverted and the fixture restores them with sg13g2_inv_1, so the operating point is the asleep state.

Wide store switch
  A store switch four times wider (4u/8u) with a 4.2 kohm rppd gave a 5 ns store tau but kicked every held node by -6.7 mV when it opened, 0.21 mV of which followed a 100 mV rail step (supply_step, schematic, tt), more than the whole supply-step allowance. The switch is back at 1u/2u with half-size dummies, and a 3.2 kohm rppd keeps tau near 5 ns.

Shunt resistance in the PWL benches
  With rshunt at 1e15 and reltol at 1e-5, the asleep operating point of wake, supply_step and droop failed at sf_cold and in seven of eight mismatch samples of wake and supply_step, and power converged only through ngspice's transient fallback (CI run, schematic). At 1e14 it failed at tt instead. At 1e13 the wake operating point converged at all five corners and in three mismatch samples (run by hand), and a 1.5 V held node loses 150 fA to the shunt, 17 uV over a 100 us hold.

Time step at a control edge
  The flat bench lost mismatch sample 2 to 'timestep too small' on vdda at 56.48 us, where read2 closes (CI run at commit 566b625, and again by hand at tt with two samples), and ramp stopped the same way at a store edge and at a sleep edge once the blocks were repaired. The level shifters' latch nodes and their 1.2 V inputs had only device capacitance, and the step collapsed when a latch flipped. Each failing run went through when only the failing edge was moved by 0.5 ns, which pointed at the numerics of those bare nodes rather than at the circuit's behaviour. With 2 fF of estimated wire on every internal node of satin_level_shifter and 20 fF on each of the 21 control inputs in satin_channel, both samples of flat ran through with the repaired blocks (schematic, run by hand at tt). With the same wire loads the cosimulated ramp ran through as well (0.23 % at tt, schematic, run by hand). ramp, ramp_1us and flat now play the sequencer's controls as PWL sources recorded from the RTL in Icarus at build time (benches/satin_controls_record.sv and benches/satin_controls.py), which ran the ramp in 4.4 min against 5.3 min cosimulated on the same loaded machine and leaves the d_cosim timing hazards (see Cosimulation output delay) to exposure alone.

Ramp run time
  ramp took 4 min at tt on one core (run by hand with other runs beside it), against 3 min. Playing its controls as PWL with a 50 ns tmax instead of the cosimulation's 10 ns gained about a sixth, because the time goes into the control edges and not the quiet stretches: a frame boundary costs about 200 time points at about 4 Newton iterations each, against 10 points for 500 ns of integration (ramp, first 8.3 us, ngspice rusage). Looser abstol and vntol left the iteration count unchanged. About 300 of the channel's 450 transistors are in the level shifters and control buffers, which every edge exercises.

Reference filter slewing
  In a trial of a filtered gate for the vref mirror (not in the design; see Reference gate filter), a gate filter of 6 pF, fed from a 10 uA degenerated diode, was still 150 mV short when the 2 us kick ended (vref 1.21 V at 3 us, bias_wake, schematic, tt). Settling through the diode's 68 kohm within the kick needs under about 1.5 pF, so the trial mirror was shrunk to 10u/4u and the filter capacitor to 0.65 pF.

Pseudo-resistor body effect
  In the same trial, with its well on vdda, the PMOS pseudo-resistor of the gate filter and its replica switch were off at ss_cold and fs_hot with the rail at 2.9 V, so the filter ranged from 12 Mohm to 500 Gohm and the gate sat 31 mV from the diode (operating point, schematic). Their wells were then tied to their source side.

Pseudo-resistor replica
  In the same trial, a 200 nA replica drawn from the reference diode settled slowly after wake and moved the diode by 1 mV when the kick ended (bias_wake, schematic, tt), and pulling its gate to vssa asleep drew 157 uA through it (bias_wake sleep current). The replica was moved to a 1 uA copy branch and opened by a switch on sleep. A 0.5u/100u pseudo-resistor stopped the awake operating point converging, and 0.5u/80u with a stronger replica converges.

Reference follower tail from the filtered gate
  In the same trial, a 4 uA follower tail taken from the filtered gate left the follower in triode at fs_hot with the rail at 2.9 V, and vref settled 120 uV late (bias_wake, schematic). The tail went back on vbp, at 8 uA, and running the vbp diode at 5 uA instead of 10 uA doubled the vbp dip at buffer enable to 19 mV (supply_step, schematic, tt).

Wake reference by series offsets
  In the same trial, at fs_hot the awake operating point that a reworked wake bench compared with failed to converge when it was reached through offset sources in series with the sleep controls. Altering the PWL of the sleep control (alter @vsleep[pwl]) converges.

Shunt resistance on a Gohm node
  In the filtered-gate trial, the 0.15 pA that rshunt 1e13 draws from the 1.5 V gate node of the vref mirror moved its settled level by -530 uV through the Gohm filter (-53 uV at 1e14, none without a shunt), and wake read 1.97 fC (schematic, tt). The same shunt on the internal nodes of every device on a held node drew about 3 pA and made most of the first cut's droop at tt (-306 uV at 1e13, 2 to 8 uV at 1e15), so droop runs at rshunt 1e15.

Reference gate filter
  Two passes on satin_bias gave the vref mirror a gate of its own, filtered through a PMOS pseudo-resistor of 0.5 to 2 Gohm with a kick bypass, a wide-swing cascode bias set by rppd drops, a separate mirror for vref_bus and, in the second pass, a bias line of its own for the column buffer. The noise of vref came down to 509 to 598 e- at 70 C against 700, the vref excursions after buffer enable, bus reset and disable to at most 16 uV, and the bias current to 49.8 uA (noise, supply_step, bias_wake, schematic, every corner). It still missed pedestal_settle (2.2 to 6.6 fC) and supply_step (0.52 to 0.64 fC), because the Gohm gate node settles for milliseconds to wherever the bench's shunt or any leakage puts it, the kick dummy couples the gate to the kick line so that vref and vref_bus move 160 to 250 uV per 100 mV of rail, and a larger gate capacitor (24 um square) could not be charged through the diode's 50 kohm within the 2 us kick (4.1 mV short). The first cut's satin_bias therefore stays in the design. The next attempt drives the filter from a low-impedance follower loop on the diode branch, so that a gate capacitor of 10 pF or more settles within the kick and the filter resistor can be tens of Mohm.

Floating well of the OTA asleep
  With the 400u/0.45u input pair, the asleep operating point of wake, supply_step and droop failed at sf_cold (gmin and source stepping, then the transient operating point), and only rshunt 1e12, which failed at tt instead, got through. Asleep the tail and the pair's well floated between off devices, and the 80u/1u pair of the first cut had converged there. A 0.5u/0.45u NMOS switch on sleep now ties the tail to out, which the sleep switch holds at vref.

Store lag through gm alone
  A 120 uA tail and a 400u/0.45u pair cut the integrator lag from 13.5 to 4.6 ns, but the 3.2 kohm rppd left 10.9 ns in sum (noise, tt, 70 C, schematic). The rppd was removed and the store switch drives Cs directly, at the cost of a store lag that follows the level (see doc/signal_path.rst).

Cascode bias diode
  A 1u/8u vcn diode let vcn float asleep, so the droop operating point failed at tt, and it put the output cascode in triode at vref - 0.86 V at ff_hot, where ramp read 0.87 % (schematic). The diode is back at 1u/4u with 80u/0.5u cascodes, and an NMOS switch grounds vcn asleep.

Held-side PMOS leakage
  Held-side PMOS switches with their gates at vdda leaked about 2 pA each by gate-induced drain leakage, even at 0.5 um width, over a 0.49 V held level at ff_hot (leakage deck, 70 C, schematic). They now turn off at vhigh, about 0.5 V above vref, which brought droop at ff_hot from 1035 to 42 uV. A clamp with its body on vdda put vhigh at 2.45 to 2.64 V, too high, so the clamp sits in its own well.

Integrator with no slot tracking
  With no Cs on out, the 1 mS OTA had 41 deg of phase margin in reset at tt (integrator_loop with every slot open, schematic), and the ramp stopped at the reset edge after store4 opened. A 20u/1u mirror and 0.75 pF on out give 63.9 deg or more at every corner for about 1 ns of extra lag, and integrator_loop judges this state too.

Asleep operating point at sf_cold
  Before the tail switch (see Floating well of the OTA asleep), nodesets on vref, out, bus, vhigh and every level-shifter latch, more gmin and source steps, and the default abstol did not make the asleep operating point of droop converge at sf_cold (schematic).

Buffer cascode compensation
  Feeding the Miller current into the source of an NMOS cascode, to drop the nulling resistor's noise, raised the column noise in the reading state from 137 to 577 uV with the mirror in triode, and to 154 uV with it saturated, because the cascode's own noise is not degenerated above the loop bandwidth and the compensation peaked near 30 MHz (noise deck of the reading state, schematic, tt, 70 C). The Miller capacitor stays on stage1 with a nulling resistor.

Buffer Miller capacitor scaled with the pair
  Doubling Cc to 5 pF with the tail current and pair width left the column noise at 120 uV and the phase margin at 52 deg, and with 2.5 pF and a 20 uA load the rising 0.8 V step was 873 uV short at 400 ns (buffer_loop, buffer_settle, schematic, tt). The output node sets a floor of about 60 uV whatever Cc is.

Buffer pair and the first read after wake
  A 2.9 pF Miller capacitor with a 28u/0.8u pair met buffer_settle at every corner, but the first dark read after wake came out 1.6 mV low at fs_hot (wake 3.46 fC, schematic). The column starts near 0 V and slewed through the whole bus reset, while the bus-side pair device pushed 50 mV into vref_bus. A 12u/0.5u pair, 2.4 pF and a 27 uA load bring the two reads within 0.02 fC.

Buffer enable kick on vbp
  A 13 to 38 fF capacitor from output_enable to vbp added a spike and left the dip, which builds over tens of ns as the current sources' drains settle, and a 100 kohm, 0.6 pF filter on the load gate held the load current back for hundreds of ns (buffer_settle 5 uV, schematic, tt). The kick was cut at its source with l=1u current sources of a quarter of the gate area. Shorter ones (l=0.5u, 0.8u) lowered the step to 3 to 6 mV but raised the buffer's shift per 100 mV of rail to about 50 uV at ss_cold.

Neighbouring storage plates
  In the first drawn storage bank the TopMetal1 top plates of neighbouring Cs coupled by 0.8 fF (extracted netlist of satin_storage from signoff extract, before any bench ran), so writing a slot would have moved the slot beside it by 0.08 % of the step. A TopMetal1 shield on vssa now runs between every pair of plates, tied down to the Metal5 bottom-plate plane, and the extraction shows no coupling between held nodes. The capacitor pitch grew from 30 to 30.4 um to fit it.

Storage bus beside vhigh
  The same layout ran the bus track between the in and vhigh tracks, which coupled the bus to in by 33 fF and to vhigh by 34 fF (extracted netlist of satin_storage). A read would then have stepped vhigh, the off level of every held-side PMOS gate, by about 3 % of the bus swing. The bus now runs between two vssa tracks, and in between vdda and vssa.

Tail well tie in the drawn integrator
  The 120u/2u tail drawn as one twelve-finger PCell left its middle 24 um from the nearest well tie, and the kit's DRC reported LU.a once (signoff run --only drc on the first draft of layout/satin_integrator.py). The tail is drawn as two 60u/2u halves with an ntap1 between them.

One track for a drain net and a gate net
  vcn is both a drain net and a gate net in the NMOS row of the drawn integrator. The first draft of the layout script drew a single metal2 track for both, which left the drain of the vcn diode open, and LVS reported vcn split in two (signoff extract, extracted layout). Drain and gate tracks are now drawn apart.

Cosimulated controls
  With the repaired blocks, exposure stopped with 'timestep too small' at 32.35 us at tt and 8.73 us at sf_cold (schematic), where the first cut had run through. Newton failed at one point from a 10 ns step down to the 1e-19 s floor, at a control edge or during the kick, mostly with trouble at vdda and once at a level-shifter latch node. Each change moved the stop rather than removing it (exposure and hand-run copies of its deck, extracted integrator and storage bank): a cosimulation delay of 42.5 ns instead of 25 ns, every sequencer output resampled on the falling clock edge, 5 ns bridge edges, itl4 of 40, reltol 1e-5, 5 fF on the level-shifter nodes, and 200 ohm between each bridge and its buffer (which ran through tt and sf_cold but stopped at 1.24 us at ss_cold and at 36.3 us at ff_hot). The same controls recorded from the RTL and played as PWL, in ramp_1us at ff_hot with tmax 10 ns, ran through, so the stops need the bridges of the cosimulation. With reltol 1e-4 and tmax 5 ns on top of the 200 ohm and the resampling, exposure gives 8 frames at every corner; it then takes about 7 min at tt on a shared machine.
Mismatch sample of flat
  After the level-shifter wire loads, flat stopped with 'timestep too small' (trouble with node vdda) in mismatch sample 5 (schematic), and with the integrator and storage bank extracted in sample 4 at 25.1 us, while the other seven samples gave frame 1's gain within 0.009 % of the mean. As in exposure, Newton failed at one point down to the step floor, and the stop moved with every change of the design. With reltol 1e-4 sample 4 runs through and gives -0.012 % (flat run by hand on sample 4's deck, tt, extracted integrator and storage).

Gmin stepping ends above the shunt
  The asleep operating point of droop failed at sf_cold, and that of wake with the planted reference-switch fault failed at ff_hot, where the open reference switch leaves ref floating on Cd (signoff sim at one corner, extracted integrator and storage bank, the other blocks schematic). Every node ended at NaN after the transient operating point. ngspice's dynamic gmin stepping lowers its diagonal conductance only to the larger of gmin (1e-12 by default) and 1/rshunt, and then solves once with 1/rshunt alone. The log shows no failed gmin step, so it was that last solve, a drop of 1,000 times on every node at rshunt 1e15 (10 times at 1e13), that did not converge, and true gmin stepping, source stepping and the transient operating point then failed as well. The same jump explains why larger shunts failed more often (see Shunt resistance in the PWL benches). droop and wake now set gmin equal to 1/rshunt, so the stepping ends at the shunt itself. No device in these decks draws current through gmin, because the kit's PSP model carries a fixed 1e-15 of its own and the rppd model has no junction, so only the path to the solution changes. In the same runs, the clean wake at ff_hot had needed source stepping, and its asleep operating point now comes from gmin stepping and lies within 0.8 uV of the old one on every node. Its figure moved from 0.022 to 0.002 fC, within what reltol 1e-5 allows on a 1.36 V column. droop read 33 uV at tt before and after, and 71 uV at sf_cold. Without a shunt and with the default gmin, droop at sf_cold failed too, with the joins between the ten pieces of the drawn vcp rppd reported singular.

Buffer mirror degeneration
  rppd source resistors of 26 to 50 kohm under the buffer mirror cut its share of the reading noise by about half, but the mirror node rose by the resistor drop, so the fb-side pair device had 7 mV of headroom at 0.64 V and the systematic offset grew to -7.5 mV (buffer_loop, schematic, tt). With a 21 uA tail and a 21u/0.5u pair beside it, the column was still 3.3 mV short 300 ns after enable at fs_hot (buffer_settle deck run by hand, schematic), and the first read after wake came out 0.71 fC off (wake, fs_hot, schematic). The degenerated mirror recovers slowly from carrying the whole tail current during the slew. A 5u/6u mirror without resistors, at about a third of the pair's gm, gives the column 32 uV against the degenerated mirror's 25 uV (reading state by hand, tt, 70 C, extracted integrator and storage) and is 0.3 mV short at 300 ns.

Buffer nulling resistor shortened
  Shortening the buffer's nulling resistor from l=5u to 2u or 1u halved its own noise, but the loop then peaked, and the pair and read switch terms rose by more: the column noise went from 100.3 to 101.8 and from 103.3 to 107.3 uV (.noise of the reading state run by hand on the noise deck, tt, 70 C, extracted integrator and storage). The resistor stays at 1u/5u.

Buffer Miller capacitor without slew current
  A 4.8 pF Miller capacitor on an 18.5 uA tail lowered the column noise from 100.3 to 94.9 uV (reading state by hand, tt, 70 C, extracted integrator and storage) but slewed at under 4 V/us, and the 0.8 V step was 514 uV short at 400 ns (buffer_settle, schematic, tt). Each pF of Miller capacitance needs about 6 uA in the tail and 6 uA more in the load, so capacitance on out (1 pF) is the cheaper way to lower the reading term.

Buffer reading term floor
  A buffer with an 18.5 uA tail, a 15u/0.5u pair, a 5u/6u mirror, a 3 pF Miller capacitor behind the 1u/5u nulling resistor, a 36u/0.5u output device, a 42 uA load and 1 pF from out to vssa brought the reading term from 1512 to 1253 e- at tt, 1262 at ss_cold, 1154 at ff_hot, 1239 at sf_cold and 1362 at fs_hot (noise, extracted integrator and storage), with 72.6 deg or more of phase margin (buffer_loop), at most 2.4 uV of settling error (buffer_settle) and 0.020 and 0.044 fC of pedestal error at ff_hot and fs_hot (wake), all schematic. Its output device, nulling resistor and load still gave about 60 uV at the column, and the read switch, whose noise the buffer's bandwidth passes, about 37 uV (reading state by hand, tt, 70 C). Reaching 900 e- within the power limit needs a bandwidth-limiting capacitance on out of 3 pF or more, which at 6 V/us costs more load current than the 0.66 mW leaves, or a lower-noise load bias than vbp gives. The design was not kept (see Capacitor on the floating buffer output).

Capacitor on the floating buffer output
  With the 1 pF capacitor from out to vssa of the design above, the asleep operating point of power at tt and of wake at tt, ss_cold and sf_cold failed (gmin and source stepping, then the transient operating point, schematic), so active_power and pedestal_settle gave no value. Asleep, out floats between off devices, and the first cut's power bench already converged only through the transient operating point. Without that capacitor the transient operating point of power at tt converged (run by hand, schematic). The cause is the kit's cap_cmim, which puts a 55 mohm resistor in series with its top plate. With the top plate on the floating out, that resistor tied out to an inner node with 18 S while everything else reached out through about 1e-13 S. With 2.5 pF on out, power failed asleep without gmin equal to 1/rshunt and awake with it, and with the top plate turned to vssa both operating points converged in either case (operating points of the power deck run by hand, tt, schematic). The capacitor on out now has its top plate on vssa.

Buffer mirror above the pair
  A 7.5u/8u buffer mirror, at 0.28 of the pair's gm, lifted the mirror node until the fb-side pair device sat 48 mV in triode at a 0.64 V read at ff_hot, and with a 0.45 V input the operating point left out at 7 mV with both pair devices in triode (buffer_loop run by hand, schematic, ff_hot and tt). The mirror is 11u/5u, at about 0.4 of the pair's gm.

Degenerated buffer tail
  About 0.3 V of rppd degeneration under the buffer tail, the load and their diode took the headroom at the top of the input range, and at ss_cold a device sat 91 mV in triode with a 1.7 V input (buffer_loop run by hand, schematic). The tail is not degenerated.

Degenerated load line
  The load was then degenerated by 3.3 kohm on a bias line of its own, with a degenerated diode of its own. That cut the load's and the bias line's share of the column noise from 21 to 14 uV (reading state by hand, tt, 70 C, extracted integrator and storage). The line settled slowly through its degenerated diode. It was still 11 mV off 5 us after wake, and the enable kick left it 15 mV low when the bus reset opened, so at fs_hot the first read after wake differed from the awake read by 0.41 fC, against 0.31 fC with the first cut's buffer (wake, schematic). The load is back on the common bias line and is not degenerated.

Buffer tail and Miller capacitor at fs_hot
  With a 33 uA tail on a 7 pF Miller capacitor the pair slewed for about 170 ns, and the falling 0.8 V step was 70 uV short at 400 ns at fs_hot (buffer_settle run by hand, schematic). An 8 pF Miller capacitor on a 39 uA tail brought the reading term to 885 to 903 e- at tt (reading state by hand, 70 C, extracted integrator and storage), but left the falling step 146 to 161 uV short at fs_hot.

Buffer enable from an empty column
  The column starts from 0 V at the first read after sleep, and it must have settled when the bus reset opens 300 ns after enable, because the pair's gate charge that moves after that lands on the floating bus. With a 6 pF Miller capacitor, 4 pF on out in all and a 40 to 46 uA load, the column was 32 to 111 mV short at 300 ns at tt (buffer_settle, enable error, run by hand, schematic). With 7 pF, a 26u/0.5u pair and a 39 uA tail it was still 1.5 to 2.0 mV short at fs_hot, whether the load carried 77 or 90 uA and whether out carried 1.5 or 2.5 pF, and it came to 0.98 mV with a 32u pair and 0.28 mV with a 6 pF Miller capacitor. A 36u/0.5u pair gives 0.35 mV, and 0.05 mV once out carries 8 pF with the load at 117 uA. With the design the first read after wake at fs_hot is 0.34 fC from the awake read, against 0.31 fC with the first cut's buffer (wake, schematic).

Buffer reading term with the Miller and output capacitances raised
  The buffer now has a 40 uA tail, a 36u/0.5u pair, an 11u/5u mirror, a 7 pF Miller capacitor behind a 2u/2.5u nulling resistor, an 80u/0.5u output device, a 117 uA load, 8 pF from out to vssa and 3 pF on its bias line. It brings the reading term from 1501 to 861 e- at tt, 926 at ss_cold, 783 at ff_hot, 842 at sf_cold and 956 at fs_hot (noise, extracted integrator and storage, 70 C), against 900, with the rows of the buffer met (buffer_loop, buffer_settle, wake, schematic). With 2.5 pF on out and a 79 uA load it had been 885 to 1071 e-. The budget is missed at ss_cold and fs_hot. The read switch's own thermal noise across the bandwidth that a 400 ns settle needs gives the column 37 uV at tt, 43 uV at fs_hot and 53 uV at ss_cold, where the 3.0 V rail leaves the read TG with less drive (reading state by hand, 70 C), which is 480 to 620 e- on its own. The buffer's own noise follows kT over its Miller capacitance and over the capacitance on out, and every pF of either needs about 7 uA more in the load and, for the Miller capacitance, 6 uA more in the tail. The buffer therefore draws 161 uA while it reads, against 42 uA for the first cut's, and the channel then draws 1.15 mW (power deck run by hand with output_enable high through the frames, tt). The power bench, which measures the channel while it integrates with the buffer disabled, gives 0.634 mW. At fs_hot the first stage now dominates the buffer's own noise, and meeting 900 e- there would take about half again as much Miller capacitance, which the falling step at fs_hot allows only with a larger tail, or a read switch of lower resistance in satin_storage.

Held nodes moved by the sleep level of vref
  With the storage bank drawn, droop read 256 uV at ff with resistors wcs and capacitors bcs and 241 uV at fs_hot, and every held node moved down by nearly the same amount whatever its level (droop at the crossing ff_res_wcs_cap_bcs and at fs_hot, extracted integrator and storage bank, the other blocks schematic). The drift was not leakage. One extracted slot with its held node forced from 0.7 to 1.7 V at ff and 70 C leaks only 0.05 to 0.14 pA into the node, device by device. Asleep the keeper takes vref to its own level within the first 50 us of the hold, 0.22 V below the awake vref at that crossing and about 0.36 V below it at fs_hot, and in, bus, vhigh and the store and read PMOS gates follow. At ss with resistors bcs and capacitors wcs that level lies 0.13 V above vref, and the held nodes rose by 181 uV. The drawn bank coupled each held node to those nets by 0.99 fF of wiring, 0.29 fF of it to in, 0.21 fF to bus and 0.49 fF to vhigh and the gate tracks, where the in, bus and gate-driver strips crossed the held track and where the TopMetal1 riser to Cs passed over the tracks below the row. The bank alone, with in, bus and vref lowered by 0.22 V, moved its held nodes by -243 to -248 uV, and by -10 to -14 uV with the wiring capacitance taken out. The held-side devices of both rows now sit next to each other with the gate drivers outside them, held is drawn in two pieces that no strip crosses, and the in and bus strips step away from the held strips below the row. The Metal5 plane on vssa also covers the tracks below the row and lies under the TopMetal1 bar that joins the two held pieces. The coupling to the moving nets fell to 0.37 fF, the bank alone moves by -98 to -102 uV, and droop reads 102 uV at that crossing, 83 uV at the other passive crossing and 96 uV at fs_hot. The schematic is unchanged. The extraction puts as=2.3752p on one dummy of each slot, but the drawn diffusions measure as in the schematic, and even that area would add only 22 fA on the NMOS dummy or 70 fA on the PMOS dummy.

Reference excursion window
  In supply_step, reset closes 20 ns before each buffer enable, so the excursion after enable read 69 uV at tt while the buffer itself moved vref by about 2 uV (supply_step, tt, traces of vref and ref, extracted integrator and storage bank). Closing the reference switch shares the held charge of ref with vref, and the vref filter carries that for microseconds. The excursions are now taken in a readout of their own from the awake operating point, with the integrator held in reset as during a readout.

Asleep operating point of supply_step
  With the follower-loop reference, the asleep operating point of supply_step failed at ss_cold (gmin and source stepping, then the transient operating point, extracted integrator and storage bank). supply_step now sets gmin equal to 1/rshunt, as wake and droop do, and converges at ss_cold; at ff_hot and in two mismatch samples it still failed (see Floating column in power and supply_step).

Reference kick bypass on the rail
  The kick bypass of the vref filter had its PMOS switch and PMOS dummy in wells on vdda, and an NMOS dummy whose channel, on while kick is low, lies under kick_b at vdda. Above the filter corner they coupled vref to vdda by 0.65 mV/V (ac analysis of satin_bias alone, tt), so the falling 100 mV step moved vref by about 100 uV, and the 3.8 us filter carried most of that into the sample of the next frame (supply_step, tt, traces of vref). The PMOS switch and its dummy now sit in a well of their own on drive, the NMOS switch is halved, and its dummy is 0.3 um wide (see Kick dummies and the bench edges), which gives 0.26 mV/V. supply_step went from 0.208 to 0.140 fC at tt and from 0.326 to 0.271 fC at ss_cold (extracted integrator and storage bank). A PMOS switch alone in the drive well left vref 110 uV short 1 us after the kick at fs_hot, where the slow PMOS is weak and its dummy took back more charge than the switch left (bias_wake, schematic).

Kick dummies and the bench edges
  With half-size dummies on the repaired kick bypass, vref stood 26 to 48 uV above drive 1 us after the kick at tt, ff_hot and sf_cold in the channel (wake deck cut at reset release, extracted integrator and storage bank), while bias_wake, whose kick came from ideal sources through 1 kohm, read -1 to -14 uV. The level shifters' edges and the skew between kick and kick_b let more of the switch's channel charge go to drive, the low-impedance side. Dummies of 0.3 um (NMOS) and 0.8 um (PMOS) leave -5 to 2 uV in the channel at four corners and -63 uV at fs_hot, where vref is also still 25 uV short of drive when the kick ends, but on the ideal edges they missed wake_startup at ff_hot (4.2 us, bias_wake, schematic). bias_wake now takes sleep and kick through sg13g2_buf_1 and satin_level_shifter as the channel does, and then settles in 2.0 us at every corner. With the shifters, its awake operating point at fs_hot failed from the default gmin, and gmin is now 1e-15.

Shunt on the filtered gate in the settled run
  The awake operating point that wake compares with holds the gate of the vref mirror 24 to 35 uV below the diode at the five corners (operating point of satin_bias alone with rshunt 1e13 and gmin 1e-13, under 0.4 uV without them), because the shunts on the internal nodes of the gate filter draw about 0.9 pA through its 30 Mohm. A channel awake for milliseconds has no such current, so the settled column comes out about 51 uV high, and with half-size kick dummies pedestal_settle read 0.248 fC at tt where an awake run at rshunt 1e16 gave 0.350 fC, and 0.240 fC at fs_hot where it gave 0.336 fC (wake, extracted integrator and storage bank). With the final dummies the same comparison gives 0.290 fC at tt and 0.314 fC at fs_hot, against 0.188 and 0.218 fC at rshunt 1e13. At ss_cold the awake operating point did not converge at rshunt 1e14, 1e15 or 1e16, so wake keeps 1e13 in both runs. Of the 0.350 fC at tt, 28 uV was vref at reset release, which still carried the charge that the kick bypass left 1 us before, and the rest entered during the read, when the bus and held node rise by 78 uV in the last 260 ns of the read 3 us after wake and by 9 uV in the settled run.

Follower wells asleep
  The follower loop's reference put the wells of the vref follower pair on their common source nfol, which the sleep switch grounds. Asleep, the drain junction of the feedback device on drive was then forward-biased, drive sat one diode drop above vssa, and vref, vref_bus and the bus slept at 0.66 V instead of the keeper's 1.48 V. Every held node drooped by 587 to 717 uV in 100 us (droop, every corner, extracted integrator and storage bank), while wake, supply_step and bias_wake, which all start asleep, still passed. The pair wells are back on vdda, as in the first cut, and droop reads 41 uV at tt. With the body effect the pair's source then sits about 0.3 V higher, the follower tail on vbp leaves saturation at ss_cold with the rail stepped to 2.9 V, vref moves by -120 uV per 100 mV of rail at DC, and supply_step misses at ss_cold with 0.427 fC (supply_step, extracted integrator and storage bank). The figures of the attempt below were taken with the wells on nfol, before this was found.

Reference from a follower loop
  The third attempt at a filtered reference gives the vref mirror a gate of its own, filtered through 30 Mohm of rhigh and 10 pF to vdda from a low-impedance follower loop on the reference diode branch, with an NMOS kick bypass and a half-size dummy. The vref mirror is 20u/4u, degenerated by 40 kohm and biased by a wide-swing cascode, vraw carries 0.2 pF, and vref_bus comes from a mirror of its own on the same gate. With the kick bypass of the vref filter repaired (see Reference kick bypass on the rail) and the follower wells on nfol (see Follower wells asleep), every corner meets supply_step at 0.140 to 0.271 fC, pedestal_settle at 0.091 to 0.242 fC, wake_startup at 2.0 us and noise at 1967 to 2166 e-, with a vref term of 491 to 531 e- against 700 (extracted integrator and storage bank, the other blocks schematic). The vref excursions after buffer enable, bus reset and disable are at most 5.0 uV, and the DC shifts per 100 mV of rail are 12 to 26 uV for vref and -9 to 8 uV for vref_bus, 34 uV together at most (supply_step). The shifts at the end of the frame after a step are larger, 45 to 69 uV down and 76 to 85 uV up for vref and 7 to 28 uV for vref_bus, against 50 uV together. They are not DC shifts. About 25 uV comes from the gate, which follows a rail step with a deficit of 0.11 per mille, through the junctions and overlaps of the kick switch and other parasitics to vssa, and then recovers through its 300 us filter (ac analysis of satin_bias alone, tt). Most of the rest is the vref filter, which holds for 3.8 us whatever the step and the reference switch put on vref. Lowering its resistor 2.5 times raised the noise of vref from 41.7 to 49.6 uV rms (satin_bias alone, tt, 70 C), and a larger filter capacitor was not tried, because satin_bias already carries about 12,700 um2 of cmim.

Ramp across the buffer's slew
  With the storage layout of the held-node fix, ramp and ramp_1us stopped at ss_cold with 'timestep too small' at vdda, 165 ns after output_enable of the first readout (25.18 us and 17.18 us), and gave no inl figure (CI run at commit 215fb2d, and ramp at ss_cold run by hand on its deck). The transient had crossed the buffer's slew of the column from 0.66 to 1.30 V in two steps of 37 and 50 ns, and Newton then failed from every step down to 6e-20 s. 1 nF of decoupling on each rail moved the stop by 0.3 ns and did not remove it, and a 20 ns step limit stopped the run at the wake instead. With steps of at most 10 ns both benches run through at ss_cold (inl 0.240 %, inl_1us 0.621 %, signoff sim at ss_cold, extracted integrator and storage bank), and ramp takes 7.1 min at tt with other runs beside it.

Operating points of supply_step and of the planted reference-switch fault
  supply_step's asleep operating point failed at ss_cold (gmin stepping, source stepping and the transient operating point), and gave no figure (CI run at commit 215fb2d). As in wake and droop (see Gmin stepping ends above the shunt), its gmin now equals 1/rshunt, and the run gives 57.0 fC at ss_cold, where the first cut's vref mirror cascode leaves saturation (signoff sim at ss_cold with the first cut's satin_bias, extracted integrator and storage bank). power takes the same gmin, and reads 0.564 mW and 0.359 uA at tt as before (signoff sim at tt with the first cut's satin_bias and satin_buffer, extracted integrator and storage bank). The wake of the planted reference-switch fault failed at fs_hot in the same way, with ref held by leakage alone; with ref seeded at 1.5 V by a nodeset, which starts the iterations only and leaves a driven ref where it was, the faulted wake converges and misses pedestal_settle by 32.8 fC at fs_hot (signoff sim on a patched copy at fs_hot).

Bus reset of bias_wake through a level shifter
  bias_wake stopped with 'timestep too small' at 3.6 us at ff, 70 C and 3.0 V, at a bus-reset edge, with trouble at the branch of the bench's ideal reset_b source (make crossings, schematic satin_bias). Driving the bus switches through the kit's buffer and a level shifter, as in the channel, let that crossing run through, but the shifter's edges on the bench's 1 ohm rail then moved the vbp consumers' currents outside their 1e-3 band at every reset, so settle_us gave no value at any corner, and the run stopped at 2.04 us at ss_cold and ff_hot (bias_wake, every corner, schematic). The bench keeps its ideal reset sources, and the crossing stays open.

Floating column in power and supply_step
  With the buffer's 8 pF on out merged beside the follower-loop reference, the asleep operating point of power failed at tt, and that of supply_step at ff_hot and in mismatch samples 2 and 7 (gmin and source stepping, then the transient operating point; signoff sim of the whole satin configuration on the merged design at commit 97ca29f, extracted integrator and storage bank), so active_power, sleep_current and supply_step gave no value there. A disabled buffer leaves out between off devices, and gmin equal to 1/rshunt did not help power. As in wake, both benches now start the column at 0 V as an initial condition, and power reads 0.634 mW and 0.411 uA at tt and supply_step 0.430 fC at ff_hot (signoff sim at one corner each, extracted integrator and storage bank; the same figures in the CI run at commit 780e524).

Time points at the control edges
  CI took 2621 s and 2793 s on 8 cores against 30 min, and satin's benches took about 17,000 core-seconds (CI runs at commits 780e524 and 8052706). In wake's first 8 us at tt each control edge took 200 to 700 time points, in steps of 30 to 50 ps for about 10 ns after the edge, while the quiet stretches ran at tmax (ngspice rusage on the bench's deck, extracted integrator and storage bank, the other blocks schematic). The step there is held by the truncation-error bound, not by Newton. With trtol 50 in place of the default 7 the same 8 us took 2048 time points against 3518, and the whole bench 7542 against 11,805. pedestal_error_fc moved from 0.0745 to 0.0765 fC at tt, supply_step's frames by under 1e-5 fC, droop not at all (12 uV at tt, 70 C), power not at all (0.634 mW, 0.411 uA) and the sigma of flat's frame_gain_dev_pct from 0.0052 to 0.0058 % over two samples (signoff sim at tt at commit 75b2cc5 with and without the option). ramp, at the default reltol of 1e-3, then stopped with 'timestep too small' at vdda, at 22.3 us at tt and 31.8 us at ss_cold, and with trtol 20 at 1.37 us at tt. With reltol 1e-4, as flat has it, ramp runs through at tt, ss_cold and fs_hot, and so does ramp_1us at ss_cold, now with steps of up to 50 ns, where at reltol 1e-3 it needed 10 ns (see Ramp across the buffer's slew). inl reads 0.2730 % at tt against 0.2732 % before, 0.2401 % at ss_cold and 0.4078 % at fs_hot (signoff sim at one corner each on the decks of commit a4294f1, extracted integrator and storage bank, the other blocks schematic). Every transient bench of the channel and of the storage bank now runs at trtol 50. exposure's time points did not move with it, because there the 10 ns clock of the cosimulation sets the step, so exposure now reads one pattern exposure with its gain and pedestal fitted to the record, and no dark exposure (8 frames at every corner, worst frame 0.015 to 0.092 % of full scale, in 12,137 time points at tt against 23,890, signoff sim at each corner on the decks of commit a4294f1, extracted integrator and storage bank), and wake takes its gain frame straight after the frame 3 us after wake and no longer reads a frame 40 us after wake, which no row judged (4358 time points against 11,805). At reltol 1e-5, trtol 200 takes another third of the time points off wake and supply_step (3067 against 4358 and 5498 against 8328 at tt), and moved pedestal_error_fc by at most 0.011 fC (0.0183 against 0.0073 fC at ss_cold) and supply_step's figure by at most 0.004 fC (0.434 against 0.430 fC at ff_hot) from the figures at trtol 50 (signoff sim at each corner at commit 00027fb, against the CI run at that commit). At reltol 1e-4, trtol 200 stopped ramp at tt and ss_cold, flat in both of two samples and the model's transistor record with 'timestep too small' at vdda (signoff sim at tt), so those keep trtol 50, and wake, supply_step, droop, power and bias_wake take 200.

Model droop from the read run
  The model first took each held node's droop from its drift during the hold of the read block run. That drift is not leakage: it follows the recovery of vhigh and the switch gates after each store edge, and the model then predicted about 0.6 mV more change over a 100 us hold than the droop bench reads (model bench and droop at tt, by hand). Droop now comes from a leakage operating point of its own, in which a source holds each held node at a level and its current is read, awake and asleep, at the corner's temperature and at 70 C (benches/model_leakage.sp). That run needs abstol 1e-14 and reltol 1e-5, because at fs_hot the awake operating point otherwise converged to a state with the bias off.

State register recoded by synthesis
  The stock flow's yosys recoded the sequencer's phase register to one-hot, which gave 46 flip-flops in place of the RTL's 38 and renamed the state bits (flow/run by hand). The flow now skips yosys's state-machine pass (SYNTH_ARGS = -nofsm in flow/config.mk), so the four phase bits keep their encoding and names, and the RTL is unchanged.

Power while reading
  The power bench averaged the eight integration windows with output_enable tied low, so active_power never included the column buffer. Run through an exposure and its readout from the sequencer record, the channel drew 1.158 mW while output_enable was high and 0.728 mW over both awake phases at tt (power, signoff sim at commit 5e1cae7, extracted integrator and storage bank). With the rail split by block the readout took 162 uA in the buffer, 126 uA in the integrator and 51 uA in the bias, with 10 uA of iref (power deck run by hand at tt). The integrator has no work while the buffer reads, so satin_bias now gives it a tail line of its own (vbp_ota), switched from vbp to vdda while output_enable is high, and a NOR of sleep and output_enable for its sleep switches. That left 0.744 mW (power, tt, schematic). The buffer's load must carry the column, the capacitor on out and the Miller capacitor at the first stage's 5.7 V/us. With an 80 uA load and 8 pF still on out the column was 9.9 to 248 mV short 300 ns after enable from 0 V, with 5 pF 0.34 to 4.9 mV, and with 4 pF 9 to 193 uV with 70.5 deg or more of phase margin (buffer_settle and buffer_loop, schematic, five corners). The buffer now has the 80 uA load and 4 pF on out. The channel draws 0.623 mW reading, 0.634 mW integrating and 0.621 mW over the exposure and its readout at tt, and the reading noise term rises by 58 to 69 e- to 846 to 1025 e- (signoff run at commit 76ce004, extracted integrator and storage bank).

Reads between frames
  With the integrator asleep while the buffer reads, supply_step read 16.8 fC at tt (signoff sim, extracted integrator and storage bank). The bench read each frame at once and reset the next 180 ns after output_enable fell. Turning the OTA off moves its pair's gate and well charge onto ref and, through the closed reference switch, onto vref, which dipped by 15 mV when output_enable rose and rose by 86 mV when it fell (supply_step's readout run, tt), and its 4 us filter held the error into the next frame. The sequencer never integrates after a read without a sleep and a wake with kick, which bypasses that filter. A frame woken 140 ns after a readout read 73 uV from the settled channel, against 71 uV with the buffer and integrator before the change (a copy of the wake deck run by hand at tt with a readout before the wake). supply_step now runs four exposures in slot order, each read at once and then put to sleep, and wake stores its gain frame in slot 2 and reads both frames after it. In the first version of the new supply_step the rising step's reference was the frame after the falling step, which still carries that step's transient, and it read 0.592 fC at tt. Each stepped frame and the frame after it are now compared with the same slot of an exposure whose rail did not step, the rising step against an exposure held at the lower rail, which reads 0.314 fC at tt (supply_step, signoff sim, extracted integrator and storage bank).

Steps across the slewing column
  With the 80 uA buffer, flat in mismatch samples 4 and 8 stopped with 'timestep too small' at vdda about 95 ns after output_enable rose, while the buffer slewed the column up from 0 V, supply_step did the same at sf_cold 136 ns after output_enable, and ramp_1us at ff_hot 70 ns after the readout's wake (signoff run at commit 76ce004, extracted integrator and storage bank). A tmax of 40 ns in place of 50 ns let all four run through, and so did an 85 uA load for the two flat samples but not for ramp_1us (decks run by hand). flat, ramp_1us and supply_step now run at tmax 40 ns.

Column level at output_enable
  The datasheet did not say where the column may sit when output_enable rises. The benches start it at 0 V, and each later read finds it where the read before left it, inside the signal range. A column left near vdda by another driver was seen to spoil the first read of a readout, because the buffer is still slewing the column down when read 1 closes. The operating conditions now give the range that the benches cover, and the bench comments say that the benches start the column at 0 V rather than that it sits there after sleep.

Wait after power-up
  The datasheet did not say how long the channel must sleep after the rails come up before its first exposure. With vdda, vddl and the iref rail ramped from 0 V in 1 us and no initial condition, the first two frames read 14.4 fC from those of a settled channel after 10 us asleep, 1.16 fC after 60 us, 0.145 fC after 100 us and 0.093 fC after 150 us or 200 us (copies of benches/power_up.sp woken at those times, tt, extracted integrator and storage bank). vref and vhigh start near 0 V and reach their asleep levels about 100 us after the ramp. The sequencing section then asked for 150 us, from runs at tt alone (see Wait after power-up at fs_hot).

Wait after power-up at fs_hot
  The 150 us wait was taken from power_up at tt alone. Run at the five corners, the first two frames after it read 7.69 fC from those of a settled channel at fs_hot, against pedestal_settle's 0.36 fC, and 0.055 to 0.121 fC at the other four (make power_up at commit 3f45b0d, extracted integrator and storage bank, other blocks schematic). After the ramp the filtered gate of the vref mirror starts near vdda and falls asleep with a time constant of about 440 us at fs_hot, so at a wake 150 us after the ramp it is at 2.12 V against 1.30 V awake. During the kick vref_bus then lags (1.24 V 1 us after the wake, against 1.61 V after 400 us asleep), the storage bank's clamp pulls vhigh down with it to 1.42 V, and vhigh's weak pull-up brings it back only to 1.54 V by frame 1, below vref (1.67 V), so the PMOS switches on the held nodes are not off (copies of the deck run by hand at fs_hot woken at 150, 250 and 400 us, the same views; after 250 us the gate is at 1.70 V and vhigh at 1.89 V at frame 1). At fs_hot waits of 175, 200 and 225 us missed (3.34, 0.93 and 1.03 fC), 250 us held (0.285 fC) and 275 to 600 us held (0.242 to 0.264 fC) (power_up with signoff sim --at twake, same commit and views). The datasheet now asks for 250 us and power_up runs at the five corners, judged against 0.36 fC. At 250 us sf_cold stopped with 'timestep too small' while the buffer slewed the column, at tmax 50 ns and at 40 ns, and power_up's first run now uses tmax 30 ns. The circuit was not changed.
