# satin-frame

satin-frame is an eight-frame integrating X-ray pixel channel on IHP SG13G2. A differential-input integrator, whose reference input carries a matched reset switch and a dummy capacitor, stores eight frames on their own capacitors and reads them through a follower onto a 2 pF column.

```
 detector        satin_integrator                   satin_storage                satin_buffer
 0.3 pF + leak   Cf 1.8 pF, TG reset                8 x (store TG + dummies,      two-stage Miller
 in ──────────── (-) telescopic OTA, 120 uA ─ out ── Cs 1 pF, read TG), vhigh  ── bus ── follower ── out ── 2 pF column
 vref ── TG ─── (+) ref, dummy Cd to vssa           + bus reset TG to vref_bus
        satin_bias: iref 10 uA in, sleep, kick ── vref (vssa-referenced), vref_bus, keeper, vbp
        21 x satin_level_shifter: 1.2 V controls from satin_sequencer (sg13g2_stdcell) to 3.3 V switches
```

## Results

Figures from `.ci/run` on a clean clone at commit 780e524 on 23 December 2026 (17:15 to 17:59 UTC, 2621 s on 8 cores, over the 30 min that CI should take; see signoff/pending, ci_wall_time). The run at commit 8052706 (18:30 to 19:17 UTC, 2793 s) gave the same figures and verdicts. The integrator and the storage bank are simulated from their extracted layouts, the bias, buffer and level shifters from their schematics. satin ended SIGNOFF OPEN, with everything that failed on the pending list, and satin_integrator and satin_storage each ended SIGNOFF PASS (DRC, LVS, their own two rows and, for the integrator, the planted missing via). The planted reference-switch fault was caught by pedestal_settle at every corner (5.7 to 65.2 fC).

| Row | Limit | Worst figure | Corner | View | Run | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 8 frames | 8 frames | tt | extracted integrator and storage | CI at 780e524 | met |
| function | at least 8 frames | 8 frames | all five | extracted integrator and storage | CI at 780e524 | met |
| pedestal_settle | at most 0.36 fC | 0.220 fC | fs_hot | extracted integrator and storage | CI at 780e524 | met |
| pedestal_settle_mismatch | at most 0.36 fC | 0.095 fC | tt, 8 samples | extracted integrator and storage | CI at 780e524 | met |
| supply_step | at most 0.36 fC | 0.455 fC (0.419 at best, ss_cold) | tt | extracted integrator and storage | CI at 780e524 | unmet, pending |
| supply_step_mismatch | at most 0.36 fC | 0.475 fC | tt, 8 samples | extracted integrator and storage | CI at 780e524 | unmet, pending |
| inl | at most 0.5 % | 0.398 % | fs_hot | extracted integrator and storage | CI at 780e524 | met |
| noise | at most 2200 e- | 1733 e- | fs_hot, 70 C | extracted integrator and storage | CI at 780e524 | met |
| droop | at most 250 uV | 98 uV | fs_hot, 70 C | extracted integrator and storage | CI at 780e524 | met |
| active_power | at most 0.66 mW | 0.634 mW | tt | extracted integrator and storage | CI at 780e524 | met |
| sleep_current | at most 1 uA | 0.411 uA | tt | extracted integrator and storage | CI at 780e524 | met |
| integrator_stability | at least 60 deg | 65.9 deg | ff_hot | extracted integrator and storage | CI at 780e524 | met |
| buffer_stability | at least 60 deg | 70.8 deg | ff_hot | schematic | CI at 780e524 | met |
| wake_startup | at most 2.5 us | 2.00 us | ss_cold | schematic | CI at 780e524 | met |
| level_shifter_skew | at most 10 ns | 0.22 ns | fs_hot | schematic | CI at 780e524 | met |
| read_settle | at most 50 uV | 14.8 uV | fs_hot | schematic | CI at 780e524 | met |
| inl_1us (stretch) | at most 0.5 % | 0.99 % | fs_hot | extracted integrator and storage | CI at 780e524 | unmet |
| gain_mismatch (stretch) | sigma at most 0.1 % | 0.0047 % | tt, 8 samples | extracted integrator and storage | CI at 780e524 | met |

The largest noise term is the integrating term, the OTA and store path to the held node with kT/Cs (987 e- at fs_hot), with the reading term next (959 e-); vref is 490 to 530 e- over the corners (noise, CI at 780e524, extracted integrator and storage). With every block from its schematic, noise reads 1587 to 1644 e- at tt, ss_cold, ff_hot and sf_cold, and at fs_hot the schematic run's operating point failed and gave no value (signoff sim noise --schematic at commit 780e524). supply_step misses at every corner because the filters of the vref mirror gate and of vref carry a rail step into the next frame (doc/failures.rst, Reference from a follower loop). active_power is the channel while it integrates, with the column buffer disabled; while the buffer reads, the channel draws 1.15 mW (power deck run by hand at tt with output_enable held high, schematic, commit 42d1af2; doc/signal_path.rst). The model and the sequencer's own bench, reset test and flow are not built yet and stand in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | runs the exposure bench at tt and prints the eight frames |
| `make test` | runs what CI runs: the pytest tests under tests/, then `signoff run` on every configuration in signoff/, side by side |
| `make sim BENCH=name` | runs one bench at tt |
| `make model` | runs the model bench at tt: block runs, fitted model and its agreement with a transistor ramp record (doc/model.rst) |
| `make model_records` | the model's long records (64-level linearity in 2 us and 1 us frames, 100 wake-sleep cycles, a 2 ms hold at ff_hot, charge ending early), written to doc/model.rst |
| `make model_plots` | the datasheet's model curves under doc/ |
| `make sequencer` | the sequencer's self-checking testbench and reset test (tb/README.rst) |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at the slow and fast corners (flow/README.rst) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Icarus Verilog, Python 3 with numpy, scipy and pytest, Yosys, OpenROAD with OpenROAD-flow-scripts (FLOW_HOME) and the IHP SG13G2 PDK (PDK_ROOT). Only a run whose last line is SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which CI prints.
