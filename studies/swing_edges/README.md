# Swing edges

The swing row binds at the hot corners, and each attempt at it needs to know which output device runs out of room first. This study runs the swing bench of `benches/` at one corner with four more prints: the VDS of M5 and M7 at the low edge of the 6 dB window, and the VSD of M9 and M11 at its high edge. It also runs the block's operating point there, and sets the simulated edges and peak gain beside the sizer's predictions in `build/ota_fc/sizing.json`.

## Running the study

From the repository root, after `make netlist`, run:

```
.venv/bin/python studies/swing_edges/run.py --corner ss_hot
```

`--sizing` and `--netlist` point at another sizing and its netlist, and `--out` at another run folder (default `build/swing_edges/`). The script stops if the swing bench no longer has the print line it adds to.

## Result

The run on 2026-12-25 on the sizing of attempt 1 of `doc/design_review.rst` printed:

| figure | simulated | predicted (ngspice resistor) | predicted (silicon resistor) |
|---|---|---|---|
| low edge (V) | 0.446 | 0.439 | 0.448 |
| high edge (V) | 1.290 | 1.277 | 1.265 |
| swing (V) | 0.844 | 0.838 | 0.817 |
| peak open-loop gain (dB) | 64.9 | 62.4 | 62.4 |

| device | VDS at vocm (V) | vdsat at vocm (V) | VDS at its edge (V) |
|---|---|---|---|
| M5 | 0.196 | 0.147 | 0.193 |
| M7 | 0.704 | 0.104 | 0.253 |
| M9 | 0.608 | 0.125 | 0.220 |
| M11 | 0.202 | 0.166 | 0.200 |

The NMOS cascode M7 reaches the low edge 0.15 V above its vdsat, the largest single loss of the 0.87 V that the four output devices take at 1.71 V.

The run on 2026-12-25 on the default sizing of attempt 2, with the swing bench that holds OUT in a transient and the Hdl21 netlist's sizes written as plain numbers, printed:

| figure | simulated | predicted (ngspice resistor) | predicted (silicon resistor) |
|---|---|---|---|
| low edge (V) | 0.403 | 0.386 | 0.394 |
| high edge (V) | 1.342 | 1.342 | 1.332 |
| swing (V) | 0.939 | 0.956 | 0.938 |
| peak open-loop gain (dB) | 61.3 | 58.9 | 59.1 |

| device | VDS at vocm (V) | vdsat at vocm (V) | VDS at its edge (V) |
|---|---|---|---|
| M5 | 0.189 | 0.142 | 0.185 |
| M7 | 0.711 | 0.088 | 0.219 |
| M9 | 0.626 | 0.099 | 0.189 |
| M11 | 0.184 | 0.148 | 0.180 |

The four output devices take 0.77 V of the 1.71 V, 0.10 V less than in attempt 1. The NMOS cascode still reaches its edge 0.13 V above its vdsat, the largest single loss. The earlier run of attempt 2, with the open-loop bench on the netlist with quoted sizes, read the edges at 0.393 V and 1.340 V (0.947 V).
