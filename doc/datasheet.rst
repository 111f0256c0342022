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

vref (1.504 V at tt, supply_step in the CI run at commit 45b658b, schematic satin_bias) is iref times a kit rppd resistor, referenced to vssa and filtered. A wake-up
kick bypasses the filters for the first 2 us of each wake. vref_bus is a separate copy that resets
the column bus before each read. Asleep, the bias is off, a keeper (0.23 uA on the rail in bias_wake at tt, CI at 45b658b, schematic) holds vref inside
the signal range, reset and bus_reset stay closed and a sleep switch ties the integrator output to
the keeper, so every open switch stays reverse-biased and the held frames keep their charge.

Each of the eight frames is tracked on a 1 pF cap_cmim capacitor Cs through a store switch with
half-size dummies on the held side. Every PMOS switch on a held node turns off at vhigh, about
0.5 V above vref, to avoid gate-induced drain leakage into the held node. Before each read the bus is
reset to vref_bus, and the read switch then shares Cs with the bus. A two-stage Miller follower, sized for 40 uA and 80 uA,
drives the column, and leaves it at high impedance while disabled, as an output shared
with other channels must. While output_enable is high the integrator sleeps: satin_bias takes its tail
gate from vbp to vdda and closes its sleep switches, so that a readout draws the bias and the column
buffer only.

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
column at output_enable rise 0 V to 1.7 V      the benches start the column at 0 V, and each later read finds it in the signal range
full-scale charge            1.4 pC            0.78 V at the integrator output at tt (model block run, CI at f375614)
clock                        50 MHz            20 ns a cycle
============================ ================= ==================================================

A column left near vdda by another driver when output_enable rises was seen to spoil the first read of a
readout, because the buffer is still slewing the column down when read 1 closes.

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

The integrator sleeps while output_enable is high, and its sleep moves vref by millivolts, which the
vref filter holds for microseconds. A frame must therefore follow a wake with kick, as every frame of
start_exposure does. A frame integrated after a read without a sleep and a wake between them read
16.8 fC off at tt (doc/failures.rst, Reads between frames).

After the rails enter their range the channel must sleep, with the sequencer in reset, for at least
250 us before the first start_exposure, for a 1 us ramp of vdda, vddl and the iref rail. Its first two
frames then lie within 0.228 fC of those of a settled channel at every corner, against
pedestal_settle's 0.36 fC: 0.091 fC at tt, 0.066 at ss_cold, 0.077 at ff_hot, 0.125 at sf_cold and
0.228 at fs_hot (power_up, ``make power_up`` at commit d6e008e, extracted integrator and storage bank,
other blocks schematic). 250 us is the shortest of the waits run that holds at all five corners. A
first wake 150 us after the ramp was seen to fail at fs_hot (7.69 fC), and so did waits of 175, 200
and 225 us there (3.34, 0.93 and 1.03 fC), while 275 to 600 us held (0.242 to 0.264 fC), and at
400 us the other four corners read 0.073 to 0.121 fC (power_up at commit 3f45b0d, run with
``signoff sim --at twake``, tmax 50 ns, the same views). After a fast ramp vref and the storage bank's vhigh start
near 0 V and the filtered gate of the vref mirror near vdda; asleep, vref and vhigh reach their
levels within about 150 us, and the gate falls with a time constant of about 440 us at fs_hot (2.13 V
after 150 us and 1.70 V after 250 us, against 1.30 V awake; the deck run by hand at fs_hot, the same views).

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
satin_buffer                         about 12,200 estimate: 9,353 um2 cmim
21 x satin_level_shifter             about 2,500  estimate: 120 um2 a shifter
satin_sequencer, standard cells      4,964        routed, cell area without fill
satin_sequencer, core                12,470       routed
whole channel with its sequencer     about 75,000 sum of the above, core of the sequencer
==================================== ============ ============================================

The channel therefore takes about 3.3 times the 22,500 um2 of a 150 um pixel. Most of it is
capacitance: Cf, Cd and the eight Cs of the signal path (7,900 um2 of cmim, the two dummy Cs aside), the
reference's 10 pF gate filter, and the buffer's Miller and output capacitors. A pixel-pitch channel
needs a denser capacitor or a reference and a column buffer shared between pixels.

Electrical characteristics
--------------------------

Every figure below comes from ``.ci/run`` on a clean clone at commit 45b658b (24 December 2026), as signoff's spec/values.csv of each configuration gives it, and the table is generated from that file by doc/characteristics.py. In the channel's rows the integrator and the storage bank are their extracted layouts and the other blocks their schematics. The sequencer's rows come from its RTL and its routed database, and level_shifter_skew and read_settle judge the schematic level shifter and column buffer alone. Minimum and maximum are taken over the five corners, or over the eight samples of a mismatch row, and typical is tt. In the drawn blocks' own configurations the extracted integrator alone has 65.2 to 69.5 deg of phase margin and the extracted storage bank alone droops by 20 to 36 uV at 70 C, against the same limits.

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
     - 0.05128
     - 0.08858
     - 0.1537
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - pedestal_settle_mismatch
     - at most 0.36
     - fC
     - 0.08658
     - 
     - 0.1007
     - tt, 8 samples
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - supply_step
     - at most 0.36
     - fC
     - 0.2838
     - 0.3139
     - 0.3931
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - supply_step_mismatch
     - at most 0.36
     - fC
     - 0.2818
     - 
     - 0.3421
     - tt, 8 samples
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - inl
     - at most 0.5
     - %
     - 0.2386
     - 0.2729
     - 0.3997
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - noise
     - at most 2200
     - e- rms
     - 1629
     - 1695
     - 1771
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - droop
     - at most 250
     - uV
     - 17
     - 17
     - 101
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - active_power
     - at most 0.66
     - mW
     - 0.6338
     - 0.6338
     - 0.6338
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - active_power_reading
     - at most 0.66
     - mW
     - 0.623
     - 0.623
     - 0.623
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - sleep_current
     - at most 1
     - uA
     - 0.41
     - 0.41
     - 0.41
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - function_typical
     - at least 8
     - frames
     - 8
     - 8
     - 8
     - tt
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - function
     - at least 8
     - frames
     - 8
     - 8
     - 8
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - integrator_stability
     - at least 60
     - deg
     - 65.86
     - 67.33
     - 70.23
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - buffer_stability
     - at least 60
     - deg
     - 70.55
     - 72.66
     - 73.01
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - wake_startup
     - at most 2.5
     - us
     - 2.003
     - 2.003
     - 2.004
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - model_agreement
     - at most 0.3
     - % FS
     - 0.01649
     - 0.02381
     - 0.05591
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - sequencer_bench
     - at most 0
     - 
     - 0
     - 0
     - 0
     - tt
     - RTL, Icarus
     - CI at 45b658b
   * - sequencer_reset
     - at most 0
     - 
     - 0
     - 0
     - 0
     - tt
     - RTL, Icarus
     - CI at 45b658b
   * - flow_setup_slack
     - at least 0
     - ns
     - 12.96
     - 12.96
     - 12.96
     - tt
     - routed sequencer
     - CI at 45b658b
   * - flow_hold_slack
     - at least 0
     - ns
     - 0.1212
     - 0.1212
     - 0.1212
     - tt
     - routed sequencer
     - CI at 45b658b
   * - flow_violations
     - at most 0
     - 
     - 0
     - 0
     - 0
     - tt
     - routed sequencer
     - CI at 45b658b
   * - gain_mismatch (stretch)
     - sigma at most 0.1
     - %
     - 0.003046
     - 0.003046
     - 0.003046
     - tt, sigma of 8 samples, 1 samples
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - inl_1us (stretch)
     - at most 0.5
     - %
     - 0.5379
     - 0.6346
     - 0.9876
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - extracted integrator and storage, other blocks schematic
     - CI at 45b658b
   * - level_shifter_skew
     - at most 10
     - ns
     - 0.1441
     - 0.1735
     - 0.2165
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - schematic level shifter
     - CI at 45b658b
   * - read_settle
     - at most 50
     - uV
     - 9
     - 10
     - 13.7
     - tt, ss_cold, ff_hot, sf_cold, fs_hot
     - schematic column buffer
     - CI at 45b658b

The limits are the specification's. A row is met when its worst figure is within its limit at every
corner and sample, and a stretch row gates nothing. Noise is an estimate from .noise plus the
computed kT/C of the resets and of the storage capacitors, because ngspice has no periodic noise
analysis. Its largest terms are the integrating term, from the OTA and the store path to the held node
with kT/Cs, and the reading term, from the read switch and the column buffer (noise bench, printed per
term). The power bench runs one exposure of 2 us frames and its readout from the sequencer's record at
tt. The analog rail, with iref counted on its own 3.3 V rail, takes 0.634 mW while the channel
integrates (active_power), 0.623 mW while output_enable is high through the readout
(active_power_reading), and 0.621 mW on average over the awake time of the exposure and its readout
(awake_mean_mw of the same run).

The sequencer's rows come from its own testbench and flow, at one corner because they are RTL
simulation and a timing run that covers the slow and fast Liberty corners itself.

Model
-----

The behavioural model (doc/model.rst) follows a frame through the pedestal after wake, the
integrator's transfer and lag, the store lag and injection, the hold, the read share and the column
buffer, with every parameter fitted to short block runs at the same corner. It predicts the absolute
column level of each frame of an eight-frame ramp record of 0 to 1.4 pC within 0.016 to 0.056 % of full
scale of a transistor run of the same record (model_agreement, CI at 45b658b). Records too long for CI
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

- supply_step is missed at fs_hot (0.393 fC against 0.36 fC) and met at the other four corners and in
  the eight mismatch samples (0.284 to 0.314 fC and 0.282 to 0.342 fC, CI at 45b658b). vref moves by -89
  to -150 uV per 100 mV of rail at DC (supply_step, same run), because the wells of the vref follower
  pair sit on vdda, and the filters of the vref mirror gate and of vref carry a step into the next frame
  (doc/failures.rst, Follower wells asleep and Reference from a follower loop).
- pedestal_settle is judged against a settled run whose shunts (rshunt 1e13) hold the filtered gate of
  the vref mirror 24 to 35 uV low (operating point of satin_bias alone, doc/failures.rst), and a settled run at rshunt 1e16 moves the figure
  to 0.016 fC at tt and 0.257 fC at fs_hot (signoff/pending, wake_settled_shunt).
- inl_1us (stretch) is missed in 1 us frames (0.538 to 0.988 %), because the integrator loop and store
  path lag 7.4 to 11.4 ns together (noise, CI at 45b658b) against the 3.5 ns that 1 us frames need.
- The reading noise term is over its 900 e- share at tt, ss_cold, sf_cold and fs_hot (927, 985, 909 and
  1025 e-, noise, CI at 45b658b), inside the noise row, since the column buffer's load and output
  capacitance were cut to bring the reading power under 0.66 mW.
- The crossings were run for the column buffer and satin_bias at commit 58b7faf and for the other blocks
  before (doc/crossings.rst).
- The channel, at about 75,000 um2 with its sequencer, does not fit a 150 um pixel (see Area).
- The flow's ``make lvs`` fails as installed and is not run, so the sequencer's layout is not checked
  against its netlist.
- CI takes longer than the 30 min it should (doc/run_time.rst).
