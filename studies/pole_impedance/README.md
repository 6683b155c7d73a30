# Folding and mirror poles from the node impedance

The hand model puts the folding pole at F2 and the mirror pole at X. Until this study, `msizer report` read each pole at +91 to +112 percent (F2) and +35 to +48 percent (X) from the prediction at every corner of attempt 3. This study decides which of the two was wrong. It injects a 1 A AC current into the node inside `ota_fc` and reads |v(node)|, the node's impedance, in three setups:

| setup | OUT | cascode gate line of the node |
|---|---|---|
| `out_held` | held at AC ground by 1 F, as the report's pole run does | free |
| `unity_feedback` | free in unity feedback, loaded by the block's own capacitors | free |
| `gate_held` | held at AC ground | held at AC ground by 1 F (VBN2 for F2, VBP2 for X), as the hand model takes it |

Each setup's pole is read twice. It is read where |Z| falls 3 dB below its 10 kHz value, which is how the report read it until now, and where |Z| falls 3 dB below its peak.

## Running the study

From the repository root, after `make netlist`, run:

```
.venv/bin/python studies/pole_impedance/run.py --jobs 2
```

`--sizing` and `--netlist` point at another sizing and its netlist, `--corner` runs some corners only, and `--out` sets another run folder (default `build/pole_impedance/`). Each run has its own folder and one thread. The runs are `milliamp_sizer.report.impedance_run`, the same code as the report's pole runs.

## Result

The run of `.venv/bin/python studies/pole_impedance/run.py --jobs 2` on 2026-12-26 used the default sizing and the corrected hand model. The folding node's capacitance in that model is M7's source, and its conductance includes the output conductance of M2, M5 and M7. The mirror node's capacitance includes M6's drain. The run printed:

| corner | node | predicted (MHz) | setup | peak over 10 kHz value | 3 dB from 10 kHz (MHz) | 3 dB from peak (MHz) | peak reading over prediction |
|---|---|---|---|---|---|---|---|
| tt | F2 | 180.4 | out_held | 1.24 | 281.7 | 199.7 | +10.7 percent |
| tt | F2 | 180.4 | unity_feedback | 2.50 | 621.7 | 205.5 | +14.0 percent |
| tt | F2 | 180.4 | gate_held | 1.00 | 184.7 | 184.7 | +2.4 percent |
| tt | X | 325.4 | out_held | 2.11 | 578.1 | 375.4 | +15.4 percent |
| tt | X | 325.4 | unity_feedback | 4.15 | 953.9 | 374.7 | +15.2 percent |
| tt | X | 325.4 | gate_held | 2.39 | 621.3 | 409.8 | +25.9 percent |
| ss_hot | F2 | 175.3 | out_held | 1.28 | 271.4 | 185.7 | +5.9 percent |
| ss_hot | F2 | 175.3 | unity_feedback | 2.55 | 591.0 | 192.1 | +9.6 percent |
| ss_hot | F2 | 175.3 | gate_held | 1.00 | 181.6 | 181.6 | +3.6 percent |
| ss_hot | X | 292.8 | out_held | 2.01 | 522.7 | 347.4 | +18.6 percent |
| ss_hot | X | 292.8 | unity_feedback | 3.96 | 860.8 | 345.8 | +18.1 percent |
| ss_hot | X | 292.8 | gate_held | 2.15 | 563.8 | 384.8 | +31.4 percent |
| ss_cold | F2 | 136.1 | out_held | 1.17 | 210.8 | 163.7 | +20.3 percent |
| ss_cold | F2 | 136.1 | unity_feedback | 2.39 | 479.9 | 165.2 | +21.4 percent |
| ss_cold | F2 | 136.1 | gate_held | 1.00 | 134.8 | 134.8 | -0.9 percent |
| ss_cold | X | 285.2 | out_held | 2.06 | 504.1 | 329.1 | +15.4 percent |
| ss_cold | X | 285.2 | unity_feedback | 4.03 | 832.3 | 329.2 | +15.4 percent |
| ss_cold | X | 285.2 | gate_held | 2.38 | 544.5 | 360.0 | +26.2 percent |
| ff_hot | F2 | 241.4 | out_held | 1.34 | 380.8 | 244.5 | +1.3 percent |
| ff_hot | F2 | 241.4 | unity_feedback | 2.65 | 818.0 | 257.3 | +6.6 percent |
| ff_hot | F2 | 241.4 | gate_held | 1.00 | 252.6 | 252.6 | +4.7 percent |
| ff_hot | X | 370.7 | out_held | 2.10 | 663.6 | 433.6 | +17.0 percent |
| ff_hot | X | 370.7 | unity_feedback | 4.15 | 1093.7 | 430.7 | +16.2 percent |
| ff_hot | X | 370.7 | gate_held | 2.35 | 711.1 | 472.0 | +27.3 percent |
| ff_cold | F2 | 183.1 | out_held | 1.21 | 289.6 | 213.9 | +16.8 percent |
| ff_cold | F2 | 183.1 | unity_feedback | 2.45 | 649.4 | 219.9 | +20.1 percent |
| ff_cold | F2 | 183.1 | gate_held | 1.00 | 184.6 | 184.6 | +0.8 percent |
| ff_cold | X | 371.0 | out_held | 2.17 | 658.1 | 422.3 | +13.8 percent |
| ff_cold | X | 371.0 | unity_feedback | 4.22 | 1088.7 | 423.0 | +14.0 percent |
| ff_cold | X | 371.0 | gate_held | 2.62 | 705.3 | 453.9 | +22.3 percent |

## What was wrong

Both sides were wrong.

The measurement read the wrong level. Neither node's impedance falls straight from its 10 kHz value. At F2 it rises 17 to 34 percent first, because VBN2 has no AC ground and follows F2 through M7's gate-source capacitance, which lowers M7's effective gm. At X it rises to about twice its 10 kHz value, because the current M10 returns through M8 lags by the charging of S1. A fall read from the 10 kHz value therefore lands 29 to 56 percent past the fall from the peak at F2, and 50 to 56 percent past it at X. With OUT free in unity feedback, the low-frequency value is set by the loop instead and is meaningless, yet the fall from the peak lies within 6 percent of the `out_held` reading at every corner. The report now reads each pole from the peak.

The hand model's folding-node capacitance was also too large. It counted M7's gate and drain capacitance (Cgg + Cdd) where M7's source belongs, Css from the charge matrix's source column plus the gate-source overlap and the source junction. On attempt 3 before the change that made the node 1750 fF at tt, against 1467 fF summed from an operating point's device capacitances, 19 percent too large. The model now takes Css from the tables. It also adds the output conductance of M2, M5 and M7 to the node's gm7 + gmbs7. The study sums the operating point's devices on F2 at the first corner it runs. Its run at tt on the default sizing printed:

| on F2 at tt | from the operating point |
|---|---|
| M2 drain | 112.9 fF |
| M5 drain | 946.2 fF |
| M7 source | 409.4 fF |
| M7 gate and drain, as the old model took them | 687.2 fF |
| the node, M7's source counted | 1468.4 fF |
| the node in the hand model | 1477.6 fF |
| gm7 + gmbs7 | 1.579 mS |
| gds of M2, M5 and M7 | 0.099 mS |
| conductance over 2 pi times the node | 181.9 MHz |

The 181.9 MHz of that sum lies 1.5 percent under the 184.7 MHz that the impedance run with VBN2 held read at tt, which holds the summed capacitances to a second simulation. At tt the predicted folding pole moved from 142.2 MHz (attempt 3 before the change) to 180.4 MHz. The mirror node lacked M6's drain (83 fF at tt), and the predicted mirror pole moved from 410.8 MHz to 325.4 MHz. The PMOS cascode's source node also takes M9's Css in place of its Cgg + Cdd.

With VBN2 held, the corrected folding pole lies within 5 percent of the node at every corner, so the model is right for what it assumes. The remaining +1 to +20 percent against the report's `out_held` reading comes from VBN2 following F2, which the model leaves out. The mirror pole's remaining +14 to +19 percent comes from S1, which the model also leaves out. Holding VBP2 moves the X reading further from the model, because VBP2 then no longer takes part of S1's swing.
