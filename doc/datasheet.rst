satin-frame datasheet
=====================

satin-frame is one channel of an integrating X-ray pixel detector on IHP SG13G2. It integrates the
hole current of one 150 um detector pixel of about 0.3 pF, stores eight frames on their own
capacitors, and reads them one at a time onto a shared 2 pF column. Between exposures the channel
sleeps with its frames held, and 3 us after it wakes it integrates a frame whose pedestal lies within
0.36 fC (one 8 keV X-ray) of its settled value.

Design
------

The integrator is a PMOS-input telescopic OTA with a wide-swing cascoded NMOS mirror load, with a tail
of 120 uA by design. Its inverting input carries the detector, the 1.8 pF feedback capacitor Cf and a
transmission-gate reset switch to the output. Its reference input (ref) carries an identical reset
switch to vref, driven by the same level shifter, and a dummy capacitor Cd to vssa equal to Cf plus
the detector. A charge that the switches, the wells or a rail step put on both inputs therefore
appears as common mode. What still reaches the pedestal from a rail step is the supply_step
row, which is not met (see Not built or not met).

vref (1.504 V at tt, supply_step in the CI run at commit f375614, schematic satin_bias) is iref times a kit rppd resistor, referenced to vssa and filtered. A wake-up
kick bypasses the filters for the first 2 us of each wake. vref_bus is a separate copy that resets
the column bus before each read. Asleep, the bias is off, a keeper (0.23 uA on the rail in bias_wake at tt, CI at f375614, schematic) holds vref inside
the signal range, reset and bus_reset stay closed and a sleep switch ties the integrator output to
the keeper, so every open switch stays reverse-biased and the held frames keep their charge.

Each of the eight frames is tracked on a 1 pF cap_cmim capacitor Cs through a store switch with
half-size dummies on the held side. Every PMOS switch on a held node turns off at vhigh, about
0.5 V above vref, to avoid gate-induced drain leakage into the held node. Before each read the bus is
reset to vref_bus, and the read switch then shares Cs with the bus. A two-stage Miller follower, sized for 40 uA and 117 uA,
drives the column, and leaves it at high impedance while disabled, as an output shared
with other channels must.

Twenty-one cross-coupled level shifters take the 1.2 V controls of the sequencer to the 3.3 V
switches. The sequencer (rtl/satin_sequencer.sv) is synthesised in sg13g2_stdcell on vddl and runs
at 50 MHz.

.. figure:: satin_integrator_layout.png

   Drawn integrator (layout/satin_integrator.py): common-centroid input pair, interdigitated mirror,
   Cf and Cd side by side in one orientation.

.. figure:: satin_storage_layout.png

   Drawn storage bank (layout/satin_storage.py): eight Cs in a row with a dummy at each end and equal
   wiring to every slot.

Pins
----

The channel (cells/satin_channel.spice) has these ports. Controls are 1.2 V logic levels on vddl.

============== ========= ==========================================================================
Pin            Direction Function
============== ========= ==========================================================================
in             in        detector node, holes flow in
out            out       column output, high impedance while output_enable is low
iref           in        10 uA bias current into the channel
vdda           supply    analog rail, 3.3 V
vssa           supply    analog ground
vddl           supply    logic rail of the level shifters' inputs, 1.2 V
sleep          in        bias off, channel asleep
kick           in        bypasses the bias filters during wake
reset          in        closes both integrator reset switches
store1..8      in        store switch of slot k closed, slot k tracks the integrator
read1..8       in        read switch of slot k closed, slot k shares onto the bus
bus_reset      in        bus reset to vref_bus
output_enable  in        column buffer enabled
============== ========= ==========================================================================

The sequencer's ports, phase table and timing in cycles are given in tb/README.rst, and its flow
in flow/README.rst.

Operating conditions
--------------------

============================ ================= ==================================================
Quantity                     Range             Note
============================ ================= ==================================================
analog rail vdda             3.0 to 3.6 V      3.3 V typical
logic rail vddl              1.08 to 1.32 V    1.2 V typical, 1.08 V with 3.6 V at 0 C included
temperature                  0 to 70 C
bias current iref            10 uA             from a current source on its own rail
detector                     0.3 pF            leakage 5 pA at 25 C, doubling every 7 K
column load                  2 pF
full-scale charge            1.4 pC            0.78 V at the integrator output at tt (model block run, CI at f375614)
clock                        50 MHz            20 ns a cycle
============================ ================= ==================================================

The corners simulated are tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, resistors wcs, capacitors bcs),
ff_hot (3.6 V, 70 C, resistors and capacitors bcs), sf_cold (3.6 V, 1.08 V logic, 0 C) and fs_hot
(3.0 V, 70 C, resistors and capacitors wcs). Noise and droop are judged at 70 C at each of them.

Sequencing
----------

start_exposure wakes the channel, precharges slot 1 from the reset level during the last 9 cycles of
the 150-cycle wake, integrates and stores eight frames of frame_cycles each, and puts the channel
back to sleep. start_readout wakes it again, reads the eight slots in order, and puts it to sleep.
Every switch that opens does so at least one cycle before the switch that takes its place closes.

====================== ==================== ===================================================
Phase                  Cycles               Controls
====================== ==================== ===================================================
wake, kick             100                  sleep low, kick high, reset and bus_reset closed
wake                   50                   kick low; the last 9 cycles precharge slot 1
integrate frame k      frame_cycles (100)   reset open, store k closed
store open             1                    store k opens
reset close            1                    reset closes
precharge slot k+1     9                    store k+1 closed, reset closed
settle                 15                   reset and bus_reset closed, then sleep
readout wake           150                  as the exposure's wake, output_enable from its end
bus reset before read  15                   bus_reset closed, output_enable high
read gap               1                    bus_reset open
read k                 20                   read k closed, sample on the last cycle
read open              1                    read k open, then bus_reset closes
====================== ==================== ===================================================

A 2 us exposure takes 243 + 8 x 100 cycles (20.9 us) and a readout 461 cycles (9.2 us).

Area
----

The drawn blocks' areas are those of their layouts as signoff's lvs check reads them
(``signoff run signoff/satin_integrator.toml --only lvs`` and the same for satin_storage, at commit
75b2cc5). The other blocks are not drawn. Their areas are estimated as 1.3 times the larger of their
cap_cmim area and their resistor and gate area, since cap_cmim lies on Metal5 and TopMetal1 and can
sit over the devices. The sequencer's figures come from its routed database (flow/run at commit
f579efb).

==================================== ============ ============================================
Block                                Area (um2)   Source
==================================== ============ ============================================
satin_integrator                     15,123       drawn, lvs
satin_storage                        15,169       drawn, lvs
satin_bias                           about 17,500 estimate: 12,738 um2 cmim, 12,231 um2 resistors
satin_buffer                         about 15,600 estimate: 12,019 um2 cmim
21 x satin_level_shifter             about 2,500  estimate: 120 um2 a shifter
satin_sequencer, standard cells      4,964        routed, cell area without fill
satin_sequencer, core                12,470       routed
whole channel with its sequencer     about 78,000 sum of the above, core of the sequencer
==================================== ============ ============================================

The channel therefore takes about 3.5 times the 22,500 um2 of a 150 um pixel. Most of it is
capacitance: Cf, Cd and the eight Cs of the signal path (7,900 um2 of cmim, the two dummy Cs aside), the
reference's 10 pF gate filter, and the buffer's Miller and output capacitors. A pixel-pitch channel
needs a denser capacitor or a reference and a column buffer shared between pixels.

Electrical characteristics
--------------------------

Every figure below comes from ``.ci/run`` on a clean clone at commit f375614 (24 December 2026), as signoff's spec/values.csv of each configuration gives it, and the table is generated from that file by doc/characteristics.py. In the channel's rows the integrator and the storage bank are their extracted layouts and the other blocks their schematics. The sequencer's rows come from its RTL and its routed database, and level_shifter_skew and read_settle judge the schematic level shifter and column buffer alone. Minimum and maximum are taken over the five corners, or over the eight samples of a mismatch row, and typical is tt. In the drawn blocks' own configurations the extracted integrator alone has 65.2 to 69.5 deg of phase margin and the extracted storage bank alone droops by 20 to 36 uV at 70 C, against the same limits.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Minimum
     - Typical (tt)
     - Maximum
     - Where
     - View
     - Run
   * - pedestal_settle
     - at most 0.36
     - fC
     - 0.01831
     - 0.0785
     - 0.2217
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - pedestal_settle_mismatch
     - at most 0.36
     - fC
     - 0.07446
     - 
     - 0.09059
     - tt, 8 samples
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - supply_step
     - at most 0.36
     - fC
     - 0.4212
     - 0.4549
     - 0.4549
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - supply_step_mismatch
     - at most 0.36
     - fC
     - 0.4366
     - 
     - 0.4749
     - tt, 8 samples
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - inl
     - at most 0.5
     - %
     - 0.239
     - 0.273
     - 0.4078
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - noise
     - at most 2200
     - e- rms
     - 1599
     - 1661
     - 1733
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - droop
     - at most 250
     - uV
     - 12
     - 12
     - 98
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - active_power
     - at most 0.66
     - mW
     - 0.6338
     - 0.6338
     - 0.6338
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - sleep_current
     - at most 1
     - uA
     - 0.4106
     - 0.4106
     - 0.4106
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - function_typical
     - at least 8
     - frames
     - 8
     - 8
     - 8
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - function
     - at least 8
     - frames
     - 8
     - 8
     - 8
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - integrator_stability
     - at least 60
     - deg
     - 65.85
     - 67.32
     - 70.21
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - buffer_stability
     - at least 60
     - deg
     - 70.75
     - 72.68
     - 73.06
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - wake_startup
     - at most 2.5
     - us
     - 2.003
     - 2.003
     - 2.004
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - model_agreement
     - at most 0.3
     - % FS
     - 0.019
     - 0.02457
     - 0.05597
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - sequencer_bench
     - at most 0
     - 
     - 0
     - 0
     - 0
     - tt
     - RTL, Icarus
     - CI at f375614
   * - sequencer_reset
     - at most 0
     - 
     - 0
     - 0
     - 0
     - tt
     - RTL, Icarus
     - CI at f375614
   * - flow_setup_slack
     - at least 0
     - ns
     - 12.96
     - 12.96
     - 12.96
     - tt
     - routed sequencer
     - CI at f375614
   * - flow_hold_slack
     - at least 0
     - ns
     - 0.1212
     - 0.1212
     - 0.1212
     - tt
     - routed sequencer
     - CI at f375614
   * - flow_violations
     - at most 0
     - 
     - 0
     - 0
     - 0
     - tt
     - routed sequencer
     - CI at f375614
   * - gain_mismatch (stretch)
     - sigma at most 0.1
     - %
     - 0.005167
     - 0.005167
     - 0.005167
     - tt, sigma of 8 samples, 1 samples
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - inl_1us (stretch)
     - at most 0.5
     - %
     - 0.5382
     - 0.6349
     - 0.9892
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at f375614
   * - level_shifter_skew
     - at most 10
     - ns
     - 0.1441
     - 0.1735
     - 0.2165
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - schematic level shifter
     - CI at f375614
   * - read_settle
     - at most 50
     - uV
     - 10
     - 12
     - 14.8
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - schematic column buffer
     - CI at f375614

The limits are the specification's. A row is met when its worst figure is within its limit at every
corner and sample, and a stretch row gates nothing. Noise is an estimate from .noise plus the
computed kT/C of the resets and of the storage capacitors, because ngspice has no periodic noise
analysis. Its largest terms are the integrating term, from the OTA and the store path to the held node
with kT/Cs, and the reading term, from the read switch and the column buffer (noise bench, printed per
term). active_power is the channel while it integrates, with the column buffer disabled. While the
buffer reads, the channel draws 1.15 mW (power deck run by hand at tt with output_enable held high,
schematic, commit 42d1af2), and the mean over one exposure and readout has not been computed.

The sequencer's rows come from its own testbench and flow, at one corner because they are RTL
simulation and a timing run that covers the slow and fast Liberty corners itself.

Model
-----

The behavioural model (doc/model.rst) follows a frame through the pedestal after wake, the
integrator's transfer and lag, the store lag and injection, the hold, the read share and the column
buffer, with every parameter fitted to short block runs at the same corner. It predicts the absolute
column level of each frame of an eight-frame ramp record of 0 to 1.4 pC within 0.019 to 0.056 % of full
scale of a transistor run of the same record (model_agreement, CI at f375614). Records too long for CI
run on the model alone and are listed in doc/model.rst (model, make targets at commit ed5b5e7): linearity over 64 levels (0.019 % in 2 us
and 1 us frames, curvature only), 100 wake-sleep cycles, a 2 ms hold at ff_hot (348 uV at worst) and
frames whose charge ends before the store opens.

Curves
------

The curves come from the model with parameters from block runs at tt, made by model/plots.py
(``make model_plots``), and each plot says so.

.. figure:: model_pedestal_wake.png

   Pedestal against time after wake, from its value 24 us after wake.

.. figure:: model_inl.png

   Integral nonlinearity over 0 to 1.4 pC against the endpoint line, in 2 us and 1 us frames.

.. figure:: model_noise_terms.png

   Input-referred noise terms of the model at tt and 27 C. The noise row is judged at 70 C by the
   noise bench.

.. figure:: model_droop.png

   Change of three held levels over a 2 ms hold asleep at 70 C, tt.

Not built or not met
--------------------

- supply_step and supply_step_mismatch are missed at every corner and in every sample
  (0.421 to 0.455 fC at the corners, 0.437 to 0.475 fC in the samples against 0.36 fC). vref moves by -89 to -150 uV per 100 mV of rail at DC (supply_step, same run), because
  the wells of the vref follower pair sit on vdda, and the filters of the vref mirror gate and of vref
  carry a step into the next frame (doc/failures.rst, Follower wells asleep and Reference from a
  follower loop).
- pedestal_settle is judged against a settled run whose shunts (rshunt 1e13) hold the filtered gate of
  the vref mirror 24 to 35 uV low (operating point of satin_bias alone, doc/failures.rst), which makes the figure about 0.1 fC better than a channel awake
  for milliseconds would give (signoff/pending, wake_settled_shunt).
- inl_1us (stretch) is missed in 1 us frames (0.538 to 0.989 %), because the integrator loop and store
  path lag 7.4 to 11.4 ns together (noise, CI at f375614) against the 3.5 ns that 1 us frames need.
- The reading noise term is over its 900 e- share at ss_cold and fs_hot (929 and 959 e-, noise, CI at f375614), inside the noise row.
- bias_wake at ff, 70 C and 3.0 V gave no value (make crossings at commit bc7e0fc, schematic, doc/crossings.rst), and the crossings have not been run since.
- The channel, at about 78,000 um2 with its sequencer, does not fit a 150 um pixel (see Area).
- The flow's ``make lvs`` fails as installed and is not run, so the sequencer's layout is not checked
  against its netlist.
- CI takes longer than the 30 min it should (doc/run_time.rst).
