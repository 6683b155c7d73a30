# Binding rows with the tc-scaled bias resistor

ngspice drops the temperature coefficient of the res_xhigh_po body (case S2 of the design review), so the bias current that signoff simulates at the hot and cold corners is not the one silicon would draw. This study runs the chosen design with the body's length scaled by the kit's tc1 and tc2 instead: 1.178 times at -40 C and 0.784 times at 125 C. It runs the loop, noise, swing and dc benches of `benches/`, unchanged, on a scaled copy of the netlist at four corners, and prints every binding row there against the specification's bound.

| corner | process | supply | temperature | resistors and capacitors | body length |
|---|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high | 1.178 times |
| `ss_hot` | ss | 1.71 V | 125 C | high | 0.784 times |
| `ff_hot` | ff | 1.89 V | 125 C | low | 0.784 times |
| `ss_lowres_hot_hv` | ss | 1.89 V | 125 C | low resistors, high capacitors | 0.784 times |

The first three are corners of the specification. The fourth is the crossing of plan-review case T1, where the current is highest.

## Running the study

From the repository root, after `make netlist`, run:

```
.venv/bin/python studies/tc_scaled/run.py
```

`--netlist` points at another netlist, `--out` at another run folder (default `build/tc_scaled/`), and `--jobs` sets how many ngspice runs go at once (default one a core). Each run has its own folder and one thread. The script stops if the netlist does not hold exactly one res_xhigh_po_0p35 instance `xRB1` with one length and no multiplier.

## Result

The run of `.venv/bin/python studies/tc_scaled/run.py --jobs 4` on 2026-12-26 on the default sizing (attempt 3 of the design review) printed:

| row | ss_cold | ss_hot | ff_hot | ss_lowres_hot_hv | bound |
|---|---|---|---|---|---|
| dc_gain (dB) | 60.4 | 60.9 | 62.3 | 62.4 | >= 60 |
| ugf (MHz) | 21.3 | 24.9 | 38.1 | 32.8 | >= 20 |
| phase_margin (deg) | 73.5 | 76.3 | 73.8 | 76.4 | >= 65 |
| input_noise (nV/rtHz) | 14.3 | 18.5 | 17 | 16.3 | <= 25 |
| supply_current (uA) | 165 | 291 | 362 | 388 | <= 400 |
| output_swing (V) | 1.17 | **0.926** | 1.05 | 1.03 | >= 1 |

A figure in bold misses its bound. Every row holds at every run but the swing at ss_hot, which also misses on the specification's own corners. The same study on a first form of attempt 3, with the sinks 5 mV nearer their vdsat, read 59.998 dB at ss_cold, and the sinks' margin was raised to 37.5 mV for it.

The run of 2026-12-25 on attempt 2 held every row there but the swing at ss_hot (0.932 V), with 369 uA at the low-resistor crossing.
