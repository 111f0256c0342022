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

Figures from `make test` (`signoff run signoff/satin.toml`) on the schematic, run at commit 566b625 on 22 December 2026 (18:29 to 18:49 UTC, 20 min on 8 cores); no layout is drawn yet, so every figure is a schematic figure. The worst corner is the one that signoff reports for each row.

| Row | Limit | Worst figure | Corner | View | Status |
|---|---|---|---|---|---|
| function_typical | at least 8 frames | 8 frames | tt | schematic | met |
| function | at least 8 frames | 8 frames | all five | schematic | met |
| pedestal_settle | at most 0.36 fC | 0.277 fC | fs_hot | schematic | met |
| pedestal_settle_mismatch | at most 0.36 fC | 0.045 fC | tt, 8 samples | schematic | met |
| supply_step | at most 0.36 fC | 51.4 fC | ss_cold | schematic | unmet, pending |
| supply_step_mismatch | at most 0.36 fC | 1.07 fC | tt, 8 samples | schematic | unmet, pending |
| inl | at most 0.5 % | 1.05 % | fs_hot | schematic | unmet, pending |
| noise | at most 2200 e- | 3731 e- | fs_hot, 70 C | schematic | unmet, pending |
| droop | at most 250 uV | 1035 uV (no value at sf_cold) | ff_hot, 70 C | schematic | unmet, pending |
| active_power | at most 0.66 mW | 0.365 mW | tt | schematic | met |
| sleep_current | at most 1 uA | 0.228 uA | tt | schematic | met |
| integrator_stability | at least 60 deg | 87.7 deg | ff_hot | schematic | met |
| buffer_stability | at least 60 deg | 67.6 deg | ff_hot | schematic | met |
| wake_startup | at most 2.5 us | 2.00 us | ff_hot | schematic | met |
| level_shifter_skew | at most 10 ns | 0.19 ns | fs_hot | schematic | met |
| read_settle | at most 50 uV | 6 uV | ff_hot | schematic | met |
| inl_1us (stretch) | at most 0.5 % | 0.088 % | ss_cold | schematic | met |
| gain_mismatch (stretch) | sigma at most 0.1 % | no value: 1 of 8 samples stopped | tt, 8 samples | schematic | not measured |

The model, the sequencer's own bench, reset test and flow, the layouts and the planted faults are not built yet and stand in signoff/pending.

## Use

| Command | What it does |
|---|---|
| `make` | runs the exposure bench at tt and prints the eight frames |
| `make test` | runs what CI runs: `signoff run` on every configuration in signoff/ |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Icarus Verilog and the IHP SG13G2 PDK. Only a run whose last line is SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which CI prints.
