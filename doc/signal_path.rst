Signal path
===========

The integrator and the store path together lag an ideal -1/(s Cf) integrator by (Cf + Cload)/(beta gm) plus the store time constant, and a frame that ends with current flowing reads low by that current times the lag. The OTA therefore takes 120 uA and a wide, short input pair, whose gm near 1 mS at 70 C is close to what a thick-oxide PMOS gives at that current. The NMOS mirror is narrow and short, so that its gm and noise stay near 0.4 of the pair's and its pole stays far above the loop's crossing. The store switch drives Cs directly, without a series resistor. At a fixed total lag the OTA's white noise on the held node falls only as gm rises, so the lag is not cut further by the store path.

Between the opening of store k and the closing of store k+1 no Cs loads the output, and without a load of its own the OTA of candidate C has 41 deg of phase margin in reset at tt. A 0.75 pF capacitor on out keeps it at 63.9 deg or more at every corner, at the cost of about 1 ns of lag.

Every PMOS switch on a held node turns off at vhigh, about 0.5 V above vref, instead of at vdda. With its gate at vdda over a held level near 0.5 V, a PMOS switch leaks about 2 pA per um of width into the held node at ff_hot by gate-induced drain leakage. vhigh comes from a PMOS clamp in its own well, with its gate on vref and a pull-up of 0.1 to 0.2 uA, and a local inverter between vhigh and vssa drives each held-side PMOS gate. Each PMOS stays reverse-biased by about 0.5 V at the dark level.

Lag, gm and noise
-----------------

Lag is the excess group delay at 500 kHz in the integrating state. Noise is the integrating term of the noise bench (OTA and store path to the held node, including kT/Cs), input-referred, with its white part. Every figure is a schematic figure from a run of the noise bench made by hand during sizing, at 70 C, with gm from the same operating point, and with the first cut's satin_bias and satin_buffer. The OTA current is the tail current at tt. With candidate C the channel draws 0.564 mW while integrating and 0.36 uA asleep (power bench, tt, schematic), against 0.66 mW and 1 uA.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Corner
     - OTA current (uA)
     - Pair gm, mirror gm (mS)
     - Integrator lag (ns)
     - Store lag (ns)
     - Sum (ns)
     - Integrating noise, white part (e- rms)
   * - First cut: 80u/1u pair, 60u/2u mirror, 1u/2u switch and 3.2 kohm rppd
     - tt
     - 60
     - 0.29, 0.30
     - 13.5
     - 6.2
     - 19.8
     - 1247, 1207
   * - A: 400u/0.45u pair, 40u/2u mirror, store path of the first cut
     - tt
     - 120
     - 0.98, 0.39
     - 4.63
     - 6.24
     - 10.87
     - 982, 959
   * - B: A with the 1u/2u switch straight onto Cs
     - tt
     - 120
     - 0.98, 0.41
     - 4.63
     - 3.02
     - 7.65
     - 1095, 1078
   * - C: B with a 1u store PMOS and a 0.3u read PMOS, both off at vhigh
     - tt
     - 120
     - 0.98, 0.41
     - 4.62
     - 3.34
     - 7.96
     - 1080, 1063
   * - D: C with a 20u/1u mirror, 0.5u NMOS cascodes and 0.75 pF on out
     - tt
     - 120
     - 0.98, 0.41
     - 5.78
     - 3.34
     - 9.12
     - 1026, 1002
   * - D
     - ss_cold
     - 120
     -
     - 5.45
     - 5.68
     - 11.12
     - 921, 893
   * - D
     - ff_hot
     - 120
     -
     - 5.44
     - 2.13
     - 7.56
     - 1022, 1003
   * - D
     - sf_cold
     - 120
     -
     - 5.75
     - 2.86
     - 8.61
     - 1041, 1017
   * - D
     - fs_hot
     - 120
     -
     - 6.13
     - 5.33
     - 11.46
     - 1025, 995

The lag sum stays above the 5 ns that was budgeted for it, because the loop alone lags (Cf + Cload)/(beta gm), 5.4 to 6.1 ns at 120 uA, and a faster store path would raise the integrating noise past its share. The 2 us INL is met with it (ramp), and the 1 us stretch row is not.

The noise bench measures the lag at out near vref, which is the dark level, where the store switch conducts least. At ss_cold and fs_hot vref is near 1.65 V with the rail at 3.0 V, so the store NMOS has little overdrive there and the store lag grows to 5.3 to 5.7 ns.

Read path
---------

The reading term is the column noise in the reading state of the noise bench, referred to the input through the read share and the buffer. It comes from three sources of about equal weight. The read TG's own thermal noise reaches the column across the buffer's bandwidth, whose unity-gain frequency the 400 ns settle and the first read after wake at fs_hot hold near 5 MHz. The buffer's first stage adds about kT over its Miller capacitance, and its output node about kT over the capacitance on out (the column and the buffer's own capacitor). Each pF of either lowers the noise only with more slew current.

The figures below are schematic figures, with the reading term from runs of the reading state of the noise bench made by hand at 70 C with the extracted integrator and storage bank, and the rest from buffer_loop and buffer_settle, all run by hand while the buffer was sized, the 117 uA row at commit 42d1af2 and the rows above it on the commits before it. The design's row is described below the table. Current is the buffer's draw from the rail while enabled at tt, including its bias line, gm is taken from the reading state at tt and 70 C, and settling is the error 400 ns after the 0.8 V step.

.. list-table::
   :header-rows: 1

   * - Buffer
     - Current (uA)
     - Pair gm, output gm (mS)
     - Miller, on out (pF)
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Settling, tt and fs_hot (uV)
     - Reading term, tt and fs_hot (e- rms)
   * - First cut: 11.7 uA tail, 12u/0.5u pair, 25.7 uA load
     - 42
     - 0.069, 0.35
     - 2.4, none
     - 4.7
     - 71.6
     - 6, 16
     - 1501, 1616
   * - 18.5 uA tail, 15u/0.5u pair, 42 uA load
     - 65
     - 0.099, 0.61
     - 3, 1
     - 5.3
     - 75.4
     - 4, 11
     - 1243, 1352
   * - 33 uA tail, 30u/0.5u pair, 79 uA load
     - 115
     - 0.18, 1.14
     - 7, 2.5
     - 4.3
     - 76.0
     - 19, 70
     - 941, 1033
   * - 40 uA tail, 36u/0.5u pair, 79 uA load
     - 123
     - 0.22, 1.14
     - 7, 2.5
     - 5.2
     - 73.5
     - 10, 16
     - 970, 1071
   * - 40 uA tail, 36u/0.5u pair, 117 uA load
     - 161
     - 0.22, 1.58
     - 7, 8
     - 5.1
     - 72.7
     - 12, 15
     - 861, 956
   * - The design: 40 uA tail, 36u/0.5u pair, 80 uA load
     - 125
     - 0.24, 1.36
     - 7, 4
     - 5.1
     - 72.7
     - 10, 13.7
     - 927, 1025

The design's row comes from buffer_loop, buffer_settle and noise in the signoff run at commit 76ce004, with its gm from buffer_loop's operating point at tt and 27 C. The 117 uA load drew the channel to 1.158 mW while it read, against the 0.66 mW limit (power, signoff sim at commit 5e1cae7). The integrator now sleeps while output_enable is high, and the load carries just the column, the 4 pF on out and the Miller capacitor at the first stage's slew rate (doc/failures.rst, Power while reading). The power bench measures the channel while it integrates, when the buffer is disabled and only its bias line draws current (2.5 uA and its copy), and while it reads. The buffer's cap_cmim (Miller, on out and on the bias line) takes 9,353 um2, against 2,300 um2 for the first cut's.

Held-node leakage
-----------------

The droop bench holds eight levels from the dark level to full scale for 100 us asleep at 70 C. Its figures below are schematic figures from runs made by hand on candidate C, whose storage bank is that of D.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held levels (V)
     - Largest change (uV)
     - Largest leakage at Cs of 1 pF (pA)
   * - tt
     - 0.74 to 1.51
     - 2.1
     - 0.02
   * - ss_cold
     - 0.80 to 1.66
     - 24
     - 0.24
   * - ff_hot
     - 0.50 to 1.36
     - 34
     - 0.34
   * - fs_hot
     - 0.96 to 1.66
     - 49
     - 0.49
