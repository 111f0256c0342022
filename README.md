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

Figures from `.ci/run` on a clean clone at commit 215fb2d on 23 December 2026 (12:33 to 13:00 UTC, about 27 min on 8 cores). The integrator and the storage bank are simulated from their extracted layouts, the bias, buffer and level shifters from their schematics. The run ended in SIGNOFF FAIL: ramp stopped at ss_cold, and the planted reference-switch fault was not caught because its wake at fs_hot did not converge. The configurations satin_integrator and satin_storage were not reached in that run; their last runs (signoff run by hand, 23 December 2026) gave SIGNOFF PASS.

| Row | Limit | Worst figure | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical | at least 8 frames | 8 frames | tt | extracted integrator and storage | met |
| function | at least 8 frames | 8 frames | all five | extracted integrator and storage | met |
| pedestal_settle | at most 0.36 fC | 0.232 fC | ss_cold | extracted integrator and storage | met |
| pedestal_settle_mismatch | at most 0.36 fC | 0.016 fC | tt, 8 samples | extracted integrator and storage | met |
| supply_step | at most 0.36 fC | 1.20 fC (no value at ss_cold) | fs_hot | extracted integrator and storage | unmet, pending |
| supply_step_mismatch | at most 0.36 fC | 1.163 fC | tt, 8 samples | extracted integrator and storage | unmet, pending |
| inl | at most 0.5 % | 0.395 % (no value at ss_cold) | fs_hot | extracted integrator and storage | no value at ss_cold, pending |
| noise | at most 2200 e- | 3577 e- (vref term 2479 e- at tt) | fs_hot, 70 C | extracted integrator and storage | unmet, pending |
| droop | at most 250 uV | 96 uV | fs_hot, 70 C | extracted integrator and storage | met |
| active_power | at most 0.66 mW | 0.564 mW | tt | extracted integrator and storage | met |
| sleep_current | at most 1 uA | 0.359 uA | tt | extracted integrator and storage | met |
| integrator_stability | at least 60 deg | 65.9 deg | ff_hot | extracted integrator and storage | met |
| buffer_stability | at least 60 deg | 69.3 deg | ff_hot | schematic | met |
| wake_startup | at most 2.5 us | 2.00 us | ff_hot | schematic | met |
| level_shifter_skew | at most 10 ns | 0.22 ns | fs_hot | schematic | met |
| read_settle | at most 50 uV | 5.1 uV | fs_hot | schematic | met |
| inl_1us (stretch) | at most 0.5 % | 0.98 % (no value at ss_cold) | fs_hot | extracted integrator and storage | unmet |
| gain_mismatch (stretch) | sigma at most 0.1 % | 0.0034 % | tt, 8 samples | extracted integrator and storage | met |

The schematic figure of noise, with no block drawn, was 2783 to 3548 e- (CI run at commit 571fb57). The largest noise term is vref, the flicker noise of the first cut's satin_bias. The model and the sequencer's own bench, reset test and flow are not built yet and stand in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | runs the exposure bench at tt and prints the eight frames |
| `make test` | runs what CI runs: `signoff run` on every configuration in signoff/ |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Icarus Verilog and the IHP SG13G2 PDK. Only a run whose last line is SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which CI prints.
