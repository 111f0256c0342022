satin-frame datasheet
=====================

satin-frame is one channel of an integrating X-ray pixel detector on IHP SG13G2. It integrates the
hole current of one 150 um detector pixel of about 0.3 pF, stores eight frames on their own
capacitors, and reads them one at a time onto a shared 2 pF column. Between exposures the channel
sleeps with its frames held, and 3 us after it wakes it integrates a frame whose pedestal lies within
0.36 fC (one 8 keV X-ray) of its settled value.

Design
------

The integrator is a PMOS-input telescopic OTA with a wide-swing cascoded NMOS mirror load, taking
120 uA. Its inverting input carries the detector, the 1.8 pF feedback capacitor Cf and a
transmission-gate reset switch to the output. Its reference input (ref) carries an identical reset
switch to vref, driven by the same level shifter, and a dummy capacitor Cd to vssa equal to Cf plus
the detector. A charge that the switches, the wells or a rail step put on both inputs therefore
appears as common mode, and the pedestal does not follow the bias or the supply.

vref (1.50 V at tt) is iref times a kit rppd resistor, referenced to vssa and filtered. A wake-up
kick bypasses the filters for the first 2 us of each wake. vref_bus is a separate copy that resets
the column bus before each read. Asleep, the bias is off, a keeper of about 0.2 uA holds vref inside
the signal range, reset and bus_reset stay closed and a sleep switch ties the integrator output to
the keeper, so every open switch stays reverse-biased and the held frames keep their charge.

Each of the eight frames is tracked on a 1 pF cap_cmim capacitor Cs through a store switch with
half-size dummies on the held side. Every PMOS switch on a held node turns off at vhigh, about
0.5 V above vref, to avoid gate-induced drain leakage into the held node. Before each read the bus is
reset to vref_bus, and the read switch then shares Cs with the bus. A two-stage Miller follower of
40 uA and 117 uA drives the column, and leaves it at high impedance while disabled, as an output shared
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
full-scale charge            1.4 pC            0.78 V at the integrator output at tt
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
