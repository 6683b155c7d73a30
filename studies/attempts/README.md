# Variants toward attempt 2

Attempt 1 of the design review missed the unity-gain frequency, the noise and the swing at ss_hot. This study sizes, netlists and simulates a list of variants of the default specification, so that each step toward attempt 2 is judged on every binding row at every corner and not on the hand model alone. `variants.toml` holds attempt 1's settings as a base and each variant's own settings, a dotted key naming a section and key of `specs/ota_fc.toml`. The variants start from `attempt2.toml`, a copy of the default specification as it stood until attempt 3, and a test holds the variant `attempt2` to that copy. The sizer has since been corrected to read each mirror at its own drain voltage (section Attempts at ss_hot of the design review), so a run of this study now sizes each variant with more sink fingers than the table below, which was made before.

For each variant the script runs the sizer, writes the netlist through the Jinja2 template, and runs the loop, noise and dc benches at all five corners and the swing bench at ss_hot and ff_hot. The swing bench runs unchanged. The table below was made with the earlier open-loop swing bench, whose fine sweep this study ran in 4 uV steps instead of 1 uV, which read the swing up to about 10 mV low. Each run has its own folder under `build/attempts/` and one thread.

## Running the study

From the repository root, after `make tables`, run:

```
.venv/bin/python studies/attempts/run.py
```

`--only NAME ...` runs some variants, `--variants` reads another list, `--out` writes elsewhere, and `--jobs` sets how many ngspice runs go at once (default one a core). A setting whose section or key is not in the specification stops the script.

## Result

The run of `.venv/bin/python studies/attempts/run.py --jobs 5` on 2026-12-25 printed:

| variant | dc_gain (dB) | ugf (MHz) | phase_margin (deg) | input_noise (nV/rtHz) | supply_current (uA) | output_swing (V) | swing edges at ss_hot (V) |
|---|---|---|---|---|---|---|---|
| attempt1 | 64.2 at ss_cold (62.4) | **17.6 at ss_hot (22)** | 68.3 at ff_cold (56.6) | **25.3 at ss_hot (25.2)** | 245 at ff_hot (281) | **0.84 at ss_hot (0.817)** | 0.449 to 1.289 |
| more_current | 64.2 at ss_cold (62.4) | 20.4 at ss_hot (26) | 65.2 at ff_cold (50.8) | 21.9 at ss_hot (21.8) | 317 at ff_hot (364) | **0.841 at ss_hot (0.817)** | 0.447 to 1.288 |
| ncascode_lvt | **57.4 at ss_cold (57.2)** | 20.1 at ss_hot (26) | 65.1 at ff_cold (50.9) | 21.8 at ss_hot (21.8) | 317 at ff_hot (364) | **0.905 at ss_hot (0.888)** | 0.414 to 1.318 |
| pcascode_short | 61.6 at ss_cold (59.6) | 20.3 at ss_hot (26) | 65.5 at ff_cold (57.3) | 22 at ss_hot (21.8) | 317 at ff_hot (364) | **0.891 at ss_hot (0.894)** | 0.428 to 1.318 |
| both_low_gain | **56.2 at ss_cold (55.9)** | 20 at ss_hot (26) | 65.4 at ff_cold (57.3) | 21.8 at ss_hot (21.8) | 317 at ff_hot (364) | **0.941 at ss_hot (0.941)** | 0.403 to 1.344 |
| both_low_gain_long_source | **56.5 at ss_cold (56)** | **19.7 at ss_hot (26)** | **59.3 at ff_cold (49.7)** | 21 at ss_hot (20.9) | 317 at ff_hot (364) | **0.944 at ss_hot (0.942)** | 0.407 to 1.352 |
| wide_cascodes | 60.4 at ss_cold (58.9) | 20.1 at ss_hot (26) | **61.2 at ff_cold (49.4)** | 21.6 at ss_hot (21.5) | 316 at ff_hot (364) | **0.975 at ss_hot (0.99)** | 0.400 to 1.375 |
| wide_ncascodes | 60.1 at ss_cold (58.8) | 20.1 at ss_hot (26) | **61.7 at ff_cold (54.1)** | 21.5 at ss_hot (21.5) | 316 at ff_hot (364) | **0.965 at ss_hot (0.97)** | 0.392 to 1.356 |
| short_sinks | 60.7 at ss_cold (58.9) | 20.4 at ss_hot (26) | 68.2 at ff_cold (62.5) | 23.2 at ss_hot (23.4) | 315 at ff_hot (364) | **0.938 at ss_hot (0.938)** | 0.403 to 1.341 |
| short_sinks_wide | 60.5 at ss_cold (58.8) | 20.2 at ss_hot (26) | 66.3 at ff_cold (60.5) | 22.1 at ss_hot (22.3) | 338 at ff_hot (392) | **0.954 at ss_hot (0.956)** | 0.391 to 1.345 |
| short_sinks_wide_aim | 60.5 at ss_cold (58.8) | 21.6 at ss_hot (28) | **64.8 at ff_cold (58.4)** | 22.1 at ss_hot (22.3) | 338 at ff_hot (392) | **0.954 at ss_hot (0.956)** | 0.391 to 1.345 |
| short_sinks_aim | 60.7 at ss_cold (58.9) | 20.7 at ss_hot (26.5) | 67.9 at ff_cold (62) | 23.2 at ss_hot (23.4) | 315 at ff_hot (364) | **0.938 at ss_hot (0.938)** | 0.403 to 1.341 |
| attempt2 (the default specification) | 60.7 at ss_cold (58.9) | 21.7 at ss_hot (28) | 66.9 at ff_cold (60.5) | 23.2 at ss_hot (23.4) | 315 at ff_hot (364) | **0.938 at ss_hot (0.938)** | 0.403 to 1.341 |

Each cell is the worst simulated figure, its corner and the sizer's worst prediction in brackets; bold misses the bound.

- The extra 60 uA of `more_current` brings the unity-gain frequency and the noise inside their bounds and leaves the swing where it was.
- A cascode of lower gain holds its gain closer to its vdsat: the low-threshold NMOS cascodes and the PMOS cascodes at L = 0.5 um each add 50 mV to 65 mV of swing, and together 0.1 V, but the low-threshold cascodes cost 7 dB of gain.
- Wider cascodes (`wide_cascodes`, `wide_ncascodes`) reach 0.965 V to 0.975 V and lose the phase margin at ff_cold, because their capacitance lowers the folding pole.
- Sinks at L = 3 um and 0.5 uA/um (`short_sinks`) put less capacitance on the folding node and take the phase margin back, at 0.938 V.
- `attempt2` adds a 28 MHz aim to `short_sinks`, for the unity-gain frequency at ss_cold with the tc-scaled bias resistor (`studies/tc_scaled/`).

The study's gain reads about 0.3 dB under `signoff`, which runs the Hdl21 netlist; the two netlists are equal after parsing but do not simulate alike, which `tests/test_netlist.py::test_both_paths_simulate_alike` lists as a miss.
