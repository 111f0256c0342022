# satin-frame

satin-frame is an eight-frame integrating X-ray pixel channel on IHP SG13G2. A differential-input integrator, whose reference input carries a matched reset switch and a dummy capacitor, stores eight frames on their own capacitors and reads them through a follower onto a 2 pF column.

```
 detector        satin_integrator                   satin_storage               satin_buffer
 0.3 pF + leak   Cf 1.8 pF, TG reset                8 x (store TG + dummies,     two-stage Miller
 in ──────────── (-) telescopic OTA ── out ───────── rppd, Cs 1 pF, read TG)  ── bus ── follower ── out ── 2 pF column
 vref ── TG ─── (+) ref, dummy Cd to vssa           + bus reset TG to vref_bus
        satin_bias: iref 10 uA in, sleep, kick ── vref (vssa-referenced), vref_bus, keeper, vbp
        21 x satin_level_shifter: 1.2 V controls from satin_sequencer (sg13g2_stdcell) to 3.3 V switches
```

## Results

Figures from `signoff run signoff/satin.toml` on the schematic (no layout is drawn yet). The run is the project's CI run; only rows with a measured figure are listed, every other row stands in signoff/pending with its reason.

| Row | Limit | Worst figure | Corner | View | Run |
|---|---|---|---|---|---|
| buffer_stability | at least 60 deg | 66.1 deg | ff_hot | schematic | signoff run signoff/satin.toml |

The exposure bench (function_typical) does not yet reach a result, because its transient stops 10 ns after wake with a time step too small.

## Use

| Command | What it does |
|---|---|
| `make` | runs the exposure bench at tt and prints the eight frames |
| `make test` | runs what CI runs: `signoff run` on every configuration in signoff/ |

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Icarus Verilog and the IHP SG13G2 PDK. Only a run whose last line is SIGNOFF PASS is signed off. Open items are listed in signoff/pending, which CI prints.
