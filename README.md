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

Figures from `.ci/run` on a clean clone at commit 45b658b on 24 December 2026 (2188 s on 8 cores, over the 30 min that CI should take; doc/run_time.rst and signoff/pending, ci_wall_time). The integrator and the storage bank are simulated from their extracted layouts, the bias, buffer and level shifters from their schematics. satin ended SIGNOFF OPEN, with everything that failed on the pending list, and satin_integrator and satin_storage each ended SIGNOFF PASS (DRC, LVS, their own row and, for the integrator, the planted missing via). The four planted faults were caught: the reference switch on reset_b by pedestal_settle at every corner (4.49 to 50.2 fC), store4 and store5 crossed by model_agreement at every corner (14.29 to 14.30 % FS), frame 8 stored in slot 7 by the sequencer bench (9 failures), and the missing via on Cd by LVS. The datasheet is doc/datasheet.rst.

| Row | Limit | Worst figure | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical | at least 8 frames | 8 frames | tt | extracted integrator and storage, other blocks schematic | met |
| function | at least 8 frames | 8 frames | every corner | extracted integrator and storage, other blocks schematic | met |
| pedestal_settle | at most 0.36 fC | 0.1537 fC | fs_hot | extracted integrator and storage, other blocks schematic | met |
| pedestal_settle_mismatch | at most 0.36 fC | 0.1007 fC | tt, 8 samples (sample 2) | extracted integrator and storage, other blocks schematic | met |
| supply_step | at most 0.36 fC | 0.3931 fC | fs_hot | extracted integrator and storage, other blocks schematic | unmet, pending |
| supply_step_mismatch | at most 0.36 fC | 0.3421 fC | tt, 8 samples (sample 3) | extracted integrator and storage, other blocks schematic | met |
| inl | at most 0.5 % | 0.3997 % | fs_hot | extracted integrator and storage, other blocks schematic | met |
| noise | at most 2200 e- rms | 1771 e- rms | fs_hot, 70 C | extracted integrator and storage, other blocks schematic | met |
| droop | at most 250 uV | 101 uV | fs_hot, 70 C | extracted integrator and storage, other blocks schematic | met |
| active_power | at most 0.66 mW | 0.6338 mW | tt | extracted integrator and storage, other blocks schematic | met |
| active_power_reading | at most 0.66 mW | 0.6230 mW | tt | extracted integrator and storage, other blocks schematic | met |
| sleep_current | at most 1 uA | 0.4100 uA | tt | extracted integrator and storage, other blocks schematic | met |
| integrator_stability | at least 60 deg | 65.86 deg | ff_hot | extracted integrator and storage, other blocks schematic | met |
| buffer_stability | at least 60 deg | 70.55 deg | ff_hot | extracted integrator and storage, other blocks schematic | met |
| wake_startup | at most 2.5 us | 2.004 us | ss_cold | extracted integrator and storage, other blocks schematic | met |
| model_agreement | at most 0.3 % FS | 0.05591 % FS | ff_hot | extracted integrator and storage, other blocks schematic | met |
| sequencer_bench | at most 0 | 0 | tt | RTL, Icarus | met |
| sequencer_reset | at most 0 | 0 | tt | RTL, Icarus | met |
| flow_setup_slack | at least 0 ns | 12.96 ns | tt | routed sequencer | met |
| flow_hold_slack | at least 0 ns | 0.1212 ns | tt | routed sequencer | met |
| flow_violations | at most 0 | 0 | tt | routed sequencer | met |
| level_shifter_skew | at most 10 ns | 0.2165 ns | fs_hot | schematic | met |
| read_settle | at most 50 uV | 13.7 uV | fs_hot | schematic | met |
| inl_1us | at most 0.5 % | 0.9876 % | fs_hot | extracted integrator and storage, other blocks schematic | unmet (stretch) |
| gain_mismatch | at most 0.1 % | 0.003046 % | tt, 8 samples | extracted integrator and storage, other blocks schematic | met (stretch) |
| satin_integrator: integrator_stability | at least 60 deg | 65.2 deg | ff_hot | extracted satin_integrator alone | met |
| satin_storage: droop | at most 250 uV | 36 uV | ss_cold, 70 C | extracted satin_storage alone | met |

The power bench runs one exposure of 2 us frames and its readout from the sequencer's record at tt. The analog rail, with iref counted on its own rail, takes 0.634 mW while the channel integrates (active_power), 0.623 mW while output_enable is high through the readout (active_power_reading), and 0.621 mW on average over the awake time of the exposure and its readout (same run). The integrator sleeps while the column buffer reads, so every frame follows a wake with kick, as the sequencer runs it.

The model agrees with the transistor ramp record within 0.016 to 0.056 % of full scale at tt, ss_cold, ff_hot, sf_cold and fs_hot (model_agreement, same run). Beside the transistor figures at tt it gives:

| Quantity at tt | Model | Transistors |
|---|---|---|
| column gain of a 2 us frame | 496.1 mV/pC (record full scale over 1.4 pC) | 497.9 mV/pC (ramp) |
| INL of the plain ramp | 0.019 % (curvature of each stage, 64 levels) | 0.030 % (ramp, inl_ramp_pct) |
| 1.4 pC ending 300 ns before the store opens | 0.246 % above the ramp's line | 0.273 % (ramp, inl_early_charge_pct) |
| pedestal 3 us after wake | 0.070 fC from its value 18.5 us after wake | 0.0886 fC from the settled run (wake) |
| noise at 27 C | 1490 e- rms | noise is judged at 70 C only (1695 e- rms at tt) |

The model's figures of INL, early charge and pedestal are from its long records at commit ed5b5e7 (doc/model.rst); the gain and noise from the model bench in the CI run. The largest noise terms are the integrating term, the OTA and store path to the held node with kT/Cs (996 e- at worst), and the reading term (1025 e- at fs_hot); vref is 490 to 530 e- over the corners (noise, same run). supply_step misses at fs_hot because vref moves with the rail at DC and the filters of the vref mirror gate and of vref carry a rail step into the next frame (doc/failures.rst, Follower wells asleep and Reference from a follower loop).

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
| `make power_up` | the first two frames after the rails come up from 0 V and the channel sleeps for the datasheet's least wait, against the settled channel and pedestal_settle's 0.36 fC, at the five corners (doc/datasheet.rst, Sequencing) |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Icarus Verilog, Python 3 with numpy, scipy and pytest, Yosys, OpenROAD with OpenROAD-flow-scripts (FLOW_HOME) and the IHP SG13G2 PDK (PDK_ROOT). Only a run whose last line is SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which CI prints.
