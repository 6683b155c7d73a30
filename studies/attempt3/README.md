# Candidates toward attempt 3

Attempt 3 of the design review comes from the sizer's design-space search. This study sizes, netlists and simulates the search's candidates and the step taken from them, so that each is judged on every binding row at every corner and not on the hand model alone. `variants.toml` gives each variant every setting that `msizer explore` searches, and its base gives the search's points their own bias (a 2.5 uA reference and the resistor split that is flat in silicon), which the default specification no longer has. The variant `attempt3_nd4` is the default specification, which a test holds.

| variant | what it is |
|---|---|
| `best_candidate` | point 781 of `msizer explore studies/attempts/attempt2.toml --simulate 8`, the best simulated candidate by the search's rule (fewest rows missed, then the worst margin) |
| `front_candidate` | point 668 of the same run, the widest point of the swing front at which the hand model holds every other row |
| `attempt3` | `front_candidate` with the sinks 37.5 mV over their vdsat instead of 30 mV |
| `attempt3_replica` | `attempt3` with replica stacks in the cascode bias legs |
| `attempt3_nd4` | `attempt3` with its reference, budget and densities 4 percent higher, so that the same widths carry more current, and four parts of res_generic_nd to one of res_xhigh_po in the bias resistor (case T2b of the design review) |

For each variant the script sizes it, writes the netlist (Hdl21 path, with the Jinja2 template as its fallback) and runs the loop, noise, swing and dc benches at all five corners, each run in its own folder under `build/attempt3/` on one thread.

## Running the study

From the repository root, after `make tables`, run:

```
.venv/bin/python studies/attempt3/run.py
```

`--only NAME ...` runs some variants, `--variants` reads another list, `--out` writes elsewhere, and `--jobs` sets how many ngspice runs go at once (default one a core). It takes about a minute on 8 cores.

## Result

The run of `.venv/bin/python studies/attempt3/run.py --jobs 4` on 2026-12-26 printed:

| variant | dc_gain (dB) | ugf (MHz) | phase_margin (deg) | input_noise (nV/rtHz) | supply_current (uA) | output_swing (V) |
|---|---|---|---|---|---|---|
| best_candidate | **58.26 at ss_cold (57.81)** | 22.36 at ss_hot (24.18) | 68.15 at ff_cold (65.65) | 19.11 at ss_hot (19.43) | 330.2 at ff_hot (346.5) | **0.9669 at ss_hot (0.9726)** |
| front_candidate | **59.41 at ss_cold (60)** | 22.45 at ss_hot (24.14) | 69.59 at ff_cold (66.07) | 19.25 at ss_hot (19.66) | 330.3 at ff_hot (346.8) | **0.9518 at ss_hot (0.9144)** |
| attempt3 | 60.69 at ss_cold (61.17) | 22.82 at ss_hot (24.13) | 69.89 at ff_cold (66.94) | 19.24 at ss_hot (19.83) | 332.1 at ff_hot (348.5) | **0.9429 at ss_hot (0.901)** |
| attempt3_replica | **58.05 at ss_cold (58.44)** | 22.19 at ss_cold (24.13) | 69.65 at ff_cold (64.79) | 19.33 at ss_hot (20.07) | 337.6 at ff_hot (354.7) | **0.9234 at ss_hot (0.8643)** |

Each cell is the worst simulated figure, its corner and the sizer's worst prediction under either resistor model in brackets, and bold misses the bound.

The front candidate misses the gain by 0.59 dB at ss_cold, where the hand model read 60.0 dB. Moving its sinks 7.5 mV further over their vdsat gives back 1.28 dB of gain for 9 mV of swing, and `attempt3` then holds every row at every corner but the swing, 57 mV short at ss_hot. A 5 mV step had held the gain by only 0.28 dB at ss_cold, and by nothing (59.998 dB) with the bias resistor scaled for silicon (`studies/tc_scaled/`), so the step was taken at 7.5 mV. The search's best simulated candidate has 24 mV more swing and misses the gain by 1.7 dB.

The run of `.venv/bin/python studies/attempt3/run.py --only attempt3 attempt3_nd4` on 2026-12-26, after the sizer had learned to read the bias mirrors at their own drain voltages and the mirror devices had been re-fingered for the layout, printed:

| variant | dc_gain (dB) | ugf (MHz) | phase_margin (deg) | input_noise (nV/rtHz) | supply_current (uA) | output_swing (V) |
|---|---|---|---|---|---|---|
| attempt3 | 60.69 at ss_cold (61.1) | 22.66 at ss_hot (23.83) | 69.86 at ff_cold (71.31) | 19.31 at ss_hot (19.86) | 329.7 at ff_hot (357.1) | **0.9427 at ss_hot (0.9008)** |
| attempt3_nd4 | 60.79 at ss_hot (61.31) | 23.35 at ss_hot (24.93) | 69.78 at ff_cold (71.32) | 19.05 at ss_hot (19.56) | 329 at ff_hot (343.3) | **0.9375 at ss_hot (0.9047)** |

On the schematic `attempt3_nd4` gains 0.7 MHz at ss_hot for 0.08 deg of phase margin at ff_cold and 5 mV of swing. Its purpose lies off the specification's corners: with the res_xhigh_po body scaled for silicon at -40 C and high resistors and capacitors, the extracted block of `attempt3` read 18.8 MHz to 19.95 MHz and that of `attempt3_nd4` 20.67 MHz or more (`studies/tc_scaled/`).
