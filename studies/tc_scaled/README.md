# Binding rows with the tc-scaled bias resistor

ngspice drops the temperature coefficient of the res_xhigh_po body (case S2 of the design review), so the bias current that signoff simulates away from 27 C is not the one silicon would draw. This study runs the extracted block with each res_xhigh_po body lengthened by the factor that the kit's tc1 and tc2 give it at the case's temperature and resistor corner, from the model's 25 C and with tc1 following the corner's sheet resistance (1.182 times at -40 C with high resistors, 0.795 times at 125 C with low ones). The kit's 0.0592 um trim stays as drawn. It runs the loop, noise, swing and dc benches of `benches/`, unchanged, on a scaled copy of the netlist at each case, and prints every binding row there against the specification's bound.

| case | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high |
| `ss_hot` | ss | 1.71 V | 125 C | high |
| `ff_hot` | ff | 1.89 V | 125 C | low |
| `ss_hot_1v89_lowres` | ss | 1.89 V | 125 C | low resistors, high capacitors |
| `ff_cold_1v71_high` | ff | 1.71 V | -40 C | high |
| `tt_cold_1v71_high` | tt | 1.71 V | -40 C | high |
| `ff_cold_1v89_high` | ff | 1.89 V | -40 C | high |
| `tt_cold_1v89_high` | tt | 1.89 V | -40 C | high |
| `ss_cold_1v89_low` | ss | 1.89 V | -40 C | low |

The first three are corners of the specification. `ss_hot_1v89_lowres` is the crossing of plan-review case T1, where the current is highest. The four cold crossings with high resistors and capacitors are where the unity-gain frequency is lowest with silicon's resistor, and `ss_cold_1v89_low` is where the phase margin is lowest.

## Running the study

From the repository root, after `make extract` (or `signoff extract signoff/ota_fc.toml ota_fc`), run:

```
.venv/bin/python studies/tc_scaled/run.py
```

`--netlist` points at another netlist (default the extracted block, `build/extracted/ota_fc.spice`), `--out` at another run folder (default `build/tc_scaled/`), and `--jobs` sets how many ngspice runs go at once (default one a core). `--unscaled` runs the same cases on the netlist as ngspice simulates the kit. Each run has its own folder and one thread. The script finds every res_xhigh_po_0p35 instance by its model, because an extraction numbers it, and stops when the netlist has none, when an instance has no single length or a length shorter than the trim, and when a bench prints no figure of a binding row.

## Result

The run of `.venv/bin/python studies/tc_scaled/run.py --jobs 4` on 2026-12-26 on the extracted block of the default sizing printed:

| case | process | supply (V) | temperature (C) | resistors and capacitors | dc_gain (dB) | ugf (MHz) | phase_margin (deg) | input_noise (nV/rtHz) | supply_current (uA) | output_swing (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | 60.72 | 22.1 | 71.95 | 13.6 | 184.3 | 1.16 |
| ss_hot | ss | 1.71 | 125 | high | 60.9 | 22.74 | 74.65 | 18.63 | 285.4 | **0.9284** |
| ff_hot | ff | 1.89 | 125 | low | 62.19 | 32.96 | 71.93 | 17.43 | 341.8 | 1.061 |
| ss_hot_1v89_lowres | ss | 1.89 | 125 | low resistors, high capacitors | 62.35 | 29.24 | 74.6 | 16.61 | 371.9 | 1.037 |
| ff_cold_1v71_high | ff | 1.71 | -40 | high | 60.45 | 20.67 | 72.61 | 14.23 | 172 | 1.167 |
| tt_cold_1v71_high | tt | 1.71 | -40 | high | 60.61 | 21.4 | 72.27 | 13.9 | 178.2 | 1.163 |
| ff_cold_1v89_high | ff | 1.89 | -40 | high | 60.95 | 21.39 | 72.47 | 14 | 176.9 | 1.33 |
| tt_cold_1v89_high | tt | 1.89 | -40 | high | 61.16 | 22.15 | 72.1 | 13.66 | 183.1 | 1.327 |
| ss_cold_1v89_low | ss | 1.89 | -40 | low | 62.32 | 36.06 | 67.53 | 11.87 | 249.4 | 1.291 |

A figure in bold misses its bound. Every binding row holds at every case but the swing at ss_hot, which also misses on the specification's own corners. The unity-gain frequency is lowest at `ff_cold_1v71_high` and the phase margin at `ss_cold_1v89_low`.

The same cases as ngspice runs the kit (`--unscaled`, same day) also hold every binding row but the swing at ss_hot (0.9375 V). There the unity-gain frequency is lowest at ss_hot (21.69 MHz) and the phase margin at `ss_cold_1v89_low` (67.47 deg), and the four cold crossings with high passives read 21.56 MHz to 23.14 MHz, 0.9 MHz to 1.0 MHz above their scaled figures.
