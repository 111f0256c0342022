Behavioural model
=================

The model in model/ follows one frame through the channel as a chain of stages: the pedestal that the integrator starts from after reset release, the integrator's transfer from charge to output, the store path onto Cs, the hold, the read share onto the bus, and the column buffer. Each stage is an equation with a few parameters, and every parameter is fitted to a short transistor run of the blocks concerned at the same corner. The drawn blocks (satin_integrator and satin_storage) enter those runs as their extracted netlists, and the other blocks as schematics, exactly as the signoff configuration simulates them. The model bench then predicts an eight-frame ramp record and compares it with a transistor run of the whole channel on the same record.

The code is numpy and scipy only. model/chain.py holds the equations, model/blocks.py the block runs and their fits, model/measure.py the reads of the simulator's output, model/bench.py the command bench, model/records.py the long records, and model/plots.py the datasheet plots.

Equations
---------

A frame is released at time :math:`t_r` after wake, its signal current :math:`I` starts at :math:`t_{on}`, and its store switch opens at :math:`t_s`. The integrator starts from

.. math::

   V_0(t_r) = v_{ref}(t_r) + P, \qquad
   v_{ref}(t) = v_\infty + a_1 e^{-(t - t_k)/\tau_1} + a_2 e^{-(t - t_k)/\tau_2}

where :math:`t_k` is the end of the kick and :math:`P` the step at reset release, taken against vref. The output follows the charge through a low-order transfer and the loop's lag :math:`\tau_i`:

.. math::

   V_{out}(t) = V_0 + F(q), \qquad F(q) = g_1 q + g_2 q^2 + g_3 q^3, \qquad
   q = I\,(t - t_{on} - \tau_i) + I_{det}\,(t - t_{on})

with :math:`q` in pC and :math:`I_{det}` the bench detector's leakage (5 pA at 25 C, doubling every 7 K). The held node follows the output by the store lag :math:`\tau_s` and takes an offset that is linear in the level (the store switch's residual charge after its dummies):

.. math::

   V_h = V_{out}(t_s - \tau_s) + s_0 + s_1 V_{out}(t_s - \tau_s)

Over a hold of length :math:`t_h` the held node moves at a rate set by its net leakage:

.. math::

   V_h(t_h) = V_h + (d_0 + d_1 V_h)\, t_h, \qquad d_0 + d_1 V = I_{leak}(V) / C_s

At the end of a read the bus carries the share of the held node against the bus reset level, and the buffer copies it to the column:

.. math::

   V_{bus} = r_0 + r_1 V_h + r_2 V_h^2 + (1 - r_1)\,(v_{bus}(t) - v_{bus,run}), \qquad
   V_{col} = b_0 + b_1 V_{bus} + b_2 V_{bus}^2

Here :math:`r_1` is the read share :math:`C_s/(C_s + C_{bus})`, :math:`v_{bus}(t)` is vref_bus after the readout's wake, fitted like vref, and :math:`v_{bus,run}` is vref_bus in the block run that measured the share. Because the current flows through the whole frame of length :math:`T`, the lags appear as a per-frame gain, and the gain of a frame from charge to column is

.. math::

   G = g_1 \left(1 - \frac{\tau_i + \tau_s}{T}\right) r_1\, b_1

A frame whose charge ends more than :math:`\tau_i + \tau_s` before the store opens reads :math:`(\tau_i + \tau_s)/T` of its signal above the ramp's line.

Input-referred noise is the root sum of squares of the kT/C of the reset on Cf and of the reference-side reset on Cd, the bus reset, the detector's shot noise, and the .noise integrals (1 kHz to 10 GHz) of the integrating and reading states, divided by the gains of the same runs. The store and read switches' kT/C lie inside the .noise integrals. ngspice has no periodic noise analysis, so this is an estimate from .noise:

.. math::

   q_n^2 = kT C_f + kT \frac{C_f^2}{C_d} + \left(\frac{C_f}{C_s}\right)^2 kT C_{bus}
   + q I_{det} T + q_{n,int}^2 + q_{n,read}^2

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Measured by
   * - :math:`v_\infty, a_1, a_2, \tau_1, \tau_2`
     - vref after wake, two exponentials scanned over 50 ns to 200 us
     - front-end run, vref from the end of the kick to the end of the run
   * - :math:`v_{bus}(t)`
     - vref_bus after wake, fitted the same way
     - front-end run
   * - :math:`P`
     - start level over vref at release (pedestal step), mean of the eight dark frames
     - front-end run, output at each dark frame's store time, less the leakage charge
   * - :math:`g_1, g_2, g_3, \tau_i`
     - integrator transfer and lag, the lag scanned in 0.02 ns steps and the transfer fitted at each
     - front-end run, the 1.4 pC frame from 40 ns after its current starts to its end
   * - shifter delay and edge
     - delay of a level-shifted control, and its edge, for the read run's controls
     - front-end run, reset_h and reset_hb at the nine releases
   * - :math:`\tau_s`
     - store lag, relative to the 1.2 V store control edge
     - read run, the slots stored from a falling input
   * - :math:`s_0, s_1`
     - held offset against level
     - read run, the slots stored from a flat input
   * - :math:`d_0, d_1`
     - held-node rate against level, awake and asleep, at the corner's temperature and at 70 C
     - leakage run, current of a source holding each held node
   * - :math:`r_0, r_1, r_2`
     - bus at the end of a read against the held level before it
     - read run, eight reads in the record's timing
   * - :math:`b_0, b_1, b_2`
     - column against bus at the end of a read
     - read run, the same reads
   * - :math:`C_f, C_d, C_s`
     - cmim sizes in the netlist at 1.5 fF/um2, scaled 0.9 or 1.1 at the bcs and wcs cap corners
     - the netlist that signoff hands to the bench
   * - :math:`C_{bus}`
     - :math:`C_s (1/r_1 - 1)`
     - read run
   * - :math:`q_{n,int}, q_{n,read}`
     - .noise at the tracking slot in the integrating state and at the column in the reading state
     - the two noise runs, each divided by its own gain

Block runs
----------

Every run is a deck under benches/ whose title line comes first. The bench puts the kit header ($SIGNOFF_HEADER), the block netlists ($SIGNOFF_NETLIST) and benches/satin_fixture.spice ahead of its body and runs it in its own folder under $SIGNOFF_DIR. Control times come from the same control record as the transistor record. In the front-end run the controls are PWL sources on vddl through sg13g2_buf_1 and a satin_level_shifter, as in the channel. That run also measures its level shifter's delay from the 1.2 V edge to the middle of the 3.3 V swing, on out and out_b, and its 10 to 90 % fall time. The read run drives the bank's 18 control pairs directly at 3.3 V with that delay and edge, each through 1 kohm of rppd, because 18 shifters and buffers made the run five times longer. Every deck sets num_threads=1 and gives its transients a tmax of 10 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Blocks and loads
     - Sequence
   * - front end
     - benches/model_frontend.sp
     - satin_bias, satin_integrator, the bench detector, 2 kohm of rppd and 1 pF of cmim as the tracking slot, the disabled satin_buffer on vbp and vref_bus
     - starts asleep, wakes and kicks as the record does, eight dark frames at the record's release times, then a ninth frame with 0.7 uA for 2 us starting 300 ns after release
   * - read
     - benches/model_read.sp
     - satin_bias awake, satin_storage driven from a source through 1.4 kohm of rppd with 0.75 pF on in, satin_buffer on the 2 pF column
     - the eight slots stored in 400 ns at the record's eight levels (odd slots from a flat input, even slots from an input falling at 0.39 V/us), then the record's readout
   * - leakage
     - benches/model_leakage.sp
     - satin_bias, satin_storage with each held node held by a source, satin_buffer disabled
     - operating points awake and asleep, at the corner's temperature and at 70 C
   * - noise, integrating
     - benches/model_noise_integrating.sp
     - satin_bias, satin_integrator with reset open and the tracking slot, noiseless 1 Gohm paths across Cf and from ref to vref
     - .ac at 10 kHz for the gain, .noise at the slot
   * - noise, reading
     - benches/model_noise_reading.sp
     - satin_bias, satin_storage with read1 closed, satin_buffer on the column, noiseless 1 Gohm paths from the bus and the other held nodes to vref_bus
     - .noise at the column

The noise runs check only that their output sits within 10 mV of its reference at the operating point. The saturation of every OTA device is checked by the noise bench, not here.

Model bench
-----------

The bench is the command ``python3 -m model.bench``, listed in signoff/satin.toml with the blocks that it simulates, and it runs at every corner of signoff/satin.limits.toml. It makes the control record RECORD_model of the Makefile from the sequencer RTL if it is not built yet (build/benches/model_controls.spice), runs the block runs, fits the parameters and writes them to parameters.json in its own folder. It then runs the transistor record and compares. No result passes from one corner, run or bench to another.

The transistor record (benches/model_record.sp) is the whole channel, cells/satin_channel.spice with its blocks from the netlist, with the bench detector, iref source and 2 pF column. It holds one exposure of eight 2 us frames of 0, 0.2 ... 1.4 pC and one readout, with the controls played as PWL exactly as in ramp. Each frame's current starts 3 ns after its reset edge and stops 10 ns after its store edge, and equals the frame's charge over 2 us. The options are those of ramp (trtol 50, reltol 1e-4, steps of up to 50 ns). The record runs 30.9 us.

The column is read 2 ns before the end of each read, as ramp reads it. Full scale is the transistor record's column swing from frame 1 to frame 8, scaled to 1.4 pC, and the error of each frame is the model's absolute column level less the transistors', as a percentage of full scale. The bench prints the worst of the eight as agreement_pct_fs, each frame's error, and each stage's level in the model and on transistors (integrator output at the store edge, held node after the store, held node before the read, bus and column), so that a missed figure shows which stage is off. It prints no agreement figure and exits non-zero when a run fails, when ngspice reports an error or a failed operating point, when a sample falls outside a run, or when an output is missing or garbled.

Agreement
---------

Every figure below is from the model bench run by ``signoff sim signoff/satin.toml model --corner CORNER`` at commit ed5b5e7, with the extracted integrator and storage bank and the other blocks as schematics. The tt and ff_hot runs are the ones made by make model_linearity and make model_hold. Command times are wall times on one core, with up to three such runs and other simulations sharing the machine. At tt the transistor record took 129 and 137 s in two runs, the front-end run 17 and 22 s, and the read run 8 and 11 s. The limit is 0.3 % FS.

.. list-table::
   :header-rows: 1

   * - Corner
     - agreement_pct_fs (% FS)
     - Worst frame
     - Full scale (mV)
     - Command time (s)
   * - tt
     - 0.0254
     - 1
     - 694.5
     - 167
   * - ss_cold
     - 0.0202
     - 1
     - 763.5
     - 184
   * - ff_hot
     - 0.0546
     - 7
     - 763.8
     - 167
   * - sf_cold
     - 0.0249
     - 8
     - 694.7
     - 188
   * - fs_hot
     - 0.0159
     - 8
     - 636.8
     - 176

With the transistor record at ramp's options, at commit b1b0d2d, the bench gave 0.0246, 0.0190, 0.0560, 0.0267 and 0.0220 % FS at tt, ss_cold, ff_hot, sf_cold and fs_hot, in 136 to 160 s each with five runs sharing the machine, and the patched copy below gave 14.30 % FS at tt (signoff sim by hand, extracted integrator and storage bank, the other blocks schematic).

The CI run on a clean clone at commit f375614 gave the same five figures, in 150 to 211 s a corner with eight runs sharing the machine, and the planted fault below gave 14.29 to 14.30 % FS at every corner.

The planted fault tests/faults/store4_store5_crossed.patch crosses the store4 and store5 controls in satin_channel. The block runs do not use satin_channel, so the model is unchanged while the record's frames 4 and 5 trade slots. On a patched copy of the project the bench gave 14.30 % FS at tt (commit ed5b5e7), with frame 4 at +14.28 % FS and frame 5 at -14.30 % FS, and 14.29 % FS at ff_hot (commit 6c4fdd1, before the read run's controls were changed).

Long records
------------

These records run on the model alone, with parameters from a model bench run at one corner, and are made by make targets outside CI. Each target runs the model bench at its corner unless its parameters are newer than the model, its decks and the cells, then writes its section below, a failed run too.

Linearity
~~~~~~~~~

.. begin record linearity

Sixty-four levels from 0 to 1.4 pC, each in its own frame and slot, against the dark frame of that slot (model, parameters from block runs at tt, make model_linearity at commit ed5b5e7).

=====  ============  ==========  =============
Frame  Gain (mV/pC)  INL (% FS)  Worst at (pC)
=====  ============  ==========  =============
2 us   -497.06       0.0189      0.689        
1 us   -495.84       0.0188      0.689        
=====  ============  ==========  =============

.. end record linearity

Wake and sleep cycles
~~~~~~~~~~~~~~~~~~~~~

.. begin record wake_cycles

One hundred wake and sleep cycles in the record's timing (model, parameters from block runs at tt, make model_wake_cycles at commit ed5b5e7). The first frame's pedestal, 3.0 us after wake, lies 0.0704 fC from the pedestal of the last frame, 18.5 us after wake, in every cycle, and the spread over the cycles is 0.0000 fC. The block run wakes once from a long sleep, so the model repeats that wake in every cycle and carries no state of the vref mirror's gate filter from one cycle to the next. A spread between cycles can only be shown on transistors.

.. end record wake_cycles

Hold
~~~~

.. begin record hold

Eight held levels from dark to 1.4 pC, held asleep for 2 ms at 70 C (model, parameters from block runs at ff_hot, make model_hold at commit ed5b5e7). The worst change is 347.7 uV.

===============  ===========
Held level (mV)  Change (uV)
===============  ===========
1370.3           290.7      
1247.2           298.9      
1124.0           307.0      
1000.8           315.1      
877.7            323.3      
754.5            331.4      
631.4            339.6      
508.2            347.7      
===============  ===========

.. end record hold

Charge ending early
~~~~~~~~~~~~~~~~~~~

.. begin record early_charge

Frames of 1.4 pC in slot 2 whose current stops before the store opens, against the ramp's line, in % of full scale (model, parameters from block runs at tt, make model_early_charge at commit ed5b5e7). A frame whose charge ends earlier than the total lag before the store opens reads high by the lag over the frame.

=============================  ==================  ==================
Charge ends before store (ns)  2 us frames (% FS)  1 us frames (% FS)
=============================  ==================  ==================
0                              -0.0000             -0.0000           
2                              0.1002              0.2005            
5                              0.2460              0.4932            
10                             0.2460              0.4932            
20                             0.2460              0.4932            
50                             0.2460              0.4932            
100                            0.2460              0.4932            
300                            0.2460              0.4932            
500                            0.2460              0.4932            
=============================  ==================  ==================

.. end record early_charge

Plots
-----

The plots are made by model/plots.py (make model_plots) from the model with parameters from block runs at tt, and each says so.

.. image:: model_pedestal_wake.png
.. image:: model_inl.png
.. image:: model_noise_terms.png
.. image:: model_droop.png

Limits of the model
-------------------

The wake fits come from one wake after a long sleep, so the model repeats that wake after every sleep and carries no state of the vref mirror's gate filter from one cycle to the next. The fits of vref and vref_bus hold over the 23 us of the front-end run, and beyond it they are extrapolations. The record's shunts (rshunt 1e12) draw about 1.5 pA from a held node at 1.5 V. The model leaves them out, and over the record's longest hold they move a held node by under 30 uV. The lags are pure delays, so a frame whose charge ends within the lag of the store edge moves linearly between the two cases rather than along the loop's settling. The transfer fits cover the curvature of each stage and no memory from one frame to the next, so the model's INL leaves out the dark frame after full ones that the ramp bench judges. The noise terms are at the corner's temperature, so the noise row's 70 C figure comes from the noise bench.
