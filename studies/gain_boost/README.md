# Gain boost

The plan's third attempt at the swing row of `ota_fc` was gain-boosted cascodes. This study checks it on attempt 2 with ideal boosters before any booster amplifier is designed. Each of the four cascodes gets its own gate net, driven by an ideal voltage-controlled source:

V(gate) = Vbias + 30 (Vrest - V(source))

Vbias is the cascode's original gate bias net and Vrest the rest voltage of its source node at the same corner, read from an operating point of the unboosted block with OUT held at vocm. At that point every booster's input is zero, so the boosted block rests where the plain one does.

| cascode | type | bias net | source node |
|---|---|---|---|
| M6 | NMOS | VBN2 | F1 |
| M7 | NMOS | VBN2 | F2 |
| M8 | PMOS | VBP2 | S1 |
| M9 | PMOS | VBP2 | S2 |

The ideal sources exist only in the study's copy of the netlist and never in the block. They are placed inside the cell that holds each cascode (`ota_fc_nfold` for M6 and M7, `ota_fc_pload` for M8 and M9), because S1 and S2 are internal nodes of `ota_fc_pload`. Every finger keeps its line, and only its gate node changes.

## Running the study

From the repository root, after `make netlist`, run:

```
.venv/bin/python studies/gain_boost/run.py
```

The script copies `build/ota_fc/ota_fc.spice` into `build/gain_boost/plain/` first, so a new netlist written during the run cannot change it. For each corner it runs the plain block's operating point, writes the boosted copy to `build/gain_boost/boosted-<corner>/`, and runs the operating point again on it. It stops if the boosters move F1, F2, S1, S2, X or OUT by more than 0.1 mV. It then runs the unchanged swing bench (`benches/swing.sp`) on both netlists, and reads the peak gain from the curve the bench writes (`swing_curve.txt`). The swing bench takes the gain as a difference quotient along a transient, so each run is followed by a 1 Hz AC run with OUT held at the two edges and at the peak. The table gives the AC gain at each edge in dB from the AC gain at the peak, which should read close to -6 dB.

Every ngspice run has its own folder and one thread, and `--jobs` sets how many go at once (default 4). `--corner` takes other corners from the sign-off limits file (default `ss_hot tt`), `--netlist` another netlist and `--out` another run folder. The table is also written to `build/gain_boost/gain_boost.md`.

## Result

The run of 2026-12-26 on the netlist of attempt 2 printed:

| corner | netlist | peak gain (dB) | low edge (V) | high edge (V) | window (V) | AC at the edges (dB) |
|---|---|---|---|---|---|---|
| ss_hot | plain | 61.3 | 0.403 | 1.342 | 0.939 | -5.98, -6.01 |
| ss_hot | boosted | 89.4 | 0.555 | 1.340 | 0.786 | -6.00, -5.96 |
| tt | plain | 61.9 | 0.333 | 1.484 | 1.151 | -5.97, -6.00 |
| tt | boosted | 90.0 | 0.327 | 1.473 | 1.146 | -6.09, -5.96 |

Boosting raises the peak gain by 28 dB and does not widen the window at either corner. At tt the window stays within 5 mV. At ss_hot it narrows by 0.153 V from the low side, where the boosted gain is already 6 dB under its peak at 0.555 V, while the high edge moves by 2 mV. The AC runs confirm both edges within 0.1 dB, so the narrowing is not an artefact of the transient. Gain boosting therefore cannot close the 1.0 V swing row, and it is recorded as a dropped candidate.

The design review of the ota_fc plan (section Third turn, finding U1) had read this case before the swing bench and the netlist's sizes changed (case U2 there), with the peak gain rising from 61.7 dB to 89.8 dB and the window moving from 0.946 V to 0.948 V at ss_hot. The present bench and netlist read the peak gains within 0.4 dB and the plain window within 7 mV of those figures, but a narrower window with the boosters.
