# Second review studies

The folded-cascode OTA (`ota_fc`) depends on three devices whose behaviour the second review of the sizing plan questioned. These are the xhigh_po poly resistor, the NMOS folding sink and the PMOS low-voltage cascode mirror. Each testbench in this folder isolates one of them with the SKY130 models (sky130A, ngspice 45) and prints the figures that decide the point. The decks only measure. They change nothing in the design.

## Running the studies

From the repository root, run:

```
bash studies/second_review/run.sh
```

The script runs the three decks in order, each in its own folder under `build/second_review/` (`resistor_tc`, `sink_headroom`, `mirror_pole`). It copies the kit's ngspice init file into each folder as `.spiceinit`, because the kit's models expect the HSPICE compatibility mode that file selects, and links the kit's combined model folder there as `models`. It stops if `PDK_ROOT` is not set. Every deck runs on one thread and takes about 5 s. The figures are printed as `name = value` lines, and the full simulator output is kept in `ngspice.log` in the run folder. The script stops with an error if ngspice fails or a measurement does not resolve.

To run one deck by hand, work in a folder that holds the kit's init file as `.spiceinit` and a link named `models` to `$PDK_ROOT/sky130A/libs.tech/combined`, and call `OMP_NUM_THREADS=1 ngspice -b <deck>`. All decks load the kit's combined library through that link (`models/sky130.lib.spice`), so that no deck names the kit's place on the machine. The combined library loads several times faster than the one under `libs.tech/ngspice`.

## Resistor temperature coefficient

`resistor_tc.sp` places one `sky130_fd_pr__res_xhigh_po_0p35` (l = 20 um) with 1 V across it and its substrate at ground. It reads R = 1 V / I at -40, 27 and 125 C. The combined library has no separate `res_typical` section, so the `tt` section is used, which loads the nominal resistor parameters (2000 ohm/sq). The temperature is stepped with `option temp` in the control block because `.temp` holds a single value per run.

In the kit, the body of this device carries tc1 = -1.47e-3 - 5e-7 × Rsheet (-2.47e-3 /K at 2000 ohm/sq) and tc2 = 2.7e-6 /K² with tnom = 25 C. They sit in the `resbody` model of the `sky130_fd_pr__res_xhigh_po` subcircuit. The body resistance depends on the voltage across it, and ngspice turns such a resistor into a B source without the model's coefficients. Only the two head resistors (`reshead`, tc1 = -4.3e-4, tc2 = -1.3e-5) follow temperature. The deck computes the resistance that the body coefficients would give as R(T) = R27 (1 + tc1 ΔT + tc2 ΔT²), with ΔT taken from 27 C.

| Temperature (C) | Simulated R (kohm) | Simulated change from 27 C | R from tc1 and tc2 (kohm) | Ratio of kit R to simulated R |
|---|---|---|---|---|
| -40 | 147.286 | -0.004 % | 173.453 | 1.178 |
| 27 | 147.292 | 0 | 147.292 | 1 |
| 125 | 147.253 | -0.026 % | 115.458 | 0.784 |

The simulated resistance stays within 0.03 % over the whole range, and the small change that remains comes from the heads. The point raised in the review holds. Silicon will differ from simulation by +18 % at -40 C and -22 % at 125 C. Taking ΔT from tnom = 25 C instead moves the ratios by less than 0.02 %.

## Folding sink headroom

`sink_headroom.sp` sizes an `nfet_01v8` sink with L = 4 um at the ss corner and 125 C. With VDS = 0.3 V it sweeps VGS, finds the drain current at which gm/ID = 7.3 /V, and scales W by 82 uA over that current. Three passes converge. The deck then holds VGS at the value that gives 82 uA and sweeps VDS from 0 to 0.6 V in 1 mV steps.

| Figure | Value |
|---|---|
| W (nf = 1, L = 4 um) | 58.33 um |
| VGS | 0.7427 V |
| gm/ID at 82 uA, VDS = 0.3 V | 7.30 /V (gm = 0.60 mS) |
| ID at VDS = 0.6 V | 84.5 uA |
| vdsat from the model at VDS = 0.3 V | 0.252 V |
| gds at VDS = 0.6 V | 3.55 uS |
| VDS at which gds falls to 2 × gds(0.6 V) | 0.423 V |
| VDS at which ID reaches 95 % of ID(0.6 V) | 0.259 V |
| ID(0.1 V) / ID(0.6 V) | 0.58 |
| gds(0.1 V) / gds(0.6 V) | 105 |

At the 0.1 V budget the sink is deep in triode. It carries 58 % of its saturated current and its gds is 105 times the saturated value. The device needs about 0.26 V to reach its saturation voltage and 95 % of its current, which bears out the review's estimate of about 0.27 V. Its output conductance comes within a factor of two of the saturated value only at 0.42 V.

## Mirror node pole

`mirror_pole.sp` builds the PMOS low-voltage cascode mirror at tt and 27 C with VDD = 1.8 V. M10 (W/L = 56/1 um) has its source at VDD, its gate at node X and its drain at node S8. M8 (380/0.5 um) runs from S8 to X with its gate at VBP2 = 0.45 V from an ideal source. M11 is a copy of M10 with its drain held at 0.9 V. All bodies are at VDD. An ideal 80 uA source pulls from X to ground and carries the AC injection, and 1 pF is placed from X to ground. The deck reads gm and the intrinsic capacitances from `.op` and then sweeps |v(X) / i_in| from 1 kHz to 10 GHz.

At tt and 27 C the kit's `pfet_01v8` levels off near gm/ID = 17.5 /V for L of 0.5 um and above, and 18 /V would take about 1 mm of width at 80 uA. M8 is therefore sized for 17.1 /V.

| Device | gm/ID (/V) | gm (mS) | VSD (V) | vdsat (V) |
|---|---|---|---|---|
| M10 | 8.99 | 0.719 | 0.301 | 0.192 |
| M8 | 17.09 | 1.367 | 0.912 | 0.074 |

The mirror node capacitance is taken as Cx = 1 pF + cgg(M10) + cgg(M11) + cdd(M8). The `.op` values are intrinsic, so the overlap and junction capacitance at X (about 0.1 pF here) are not in Cx. The node conductance and the effective capacitance are read from the simulated admittance i_in / v(X), its real part at 1 kHz and its imaginary part over ω at 1 MHz.

| Figure | Value | Simulated -3 dB over this figure |
|---|---|---|
| Cx | 1.591 pF | |
| Simulated -3 dB frequency | 97.5 MHz | |
| gm10 / (2π Cx) | 71.9 MHz | 1.35 |
| gm8 / (2π Cx) | 136.8 MHz | 0.71 |
| Node conductance at X | 0.711 mS (0.99 × gm10) | |
| Effective capacitance at X | 1.232 pF | |
| Node conductance / (2π effective capacitance) | 91.9 MHz | 1.06 |

The conductance at X equals gm10 within 1.1 % and is about half of gm8, so the simulation agrees with the review and the mirror pole is set by gm10. The -3 dB frequency on its own lies 35 % above gm10 / (2π Cx) and 29 % below gm8 / (2π Cx). The capacitance that the source actually sees at X is 1.23 pF rather than 1.59 pF. Two effects can explain the difference, and the deck does not separate them: part of M10's drain charge returns to X through M8, and the S8 node has its own pole near (gm8 + gmbs8) / (2π C_S8), whose delay takes roughly gm10 C_S8 / (gm8 + gmbs8) off the capacitance at X. With the effective capacitance, gm10 predicts the -3 dB frequency within 6 %.
