# milliamp-sizer

milliamp-sizer turns a specification file and a current budget into a sized, netlisted, simulated and laid-out operational transconductance amplifier on SKY130 (sky130A). The first block is `ota_fc`, a PMOS-input folded-cascode OTA with a constant-gm bias and its own 2 pF load at 1.8 V. A telescopic and a fully differential variant follow.

The first cell that exists is the block's input pair, `ota_fc_pair`. Its layout is Magic Tcl written by Python from the same parameters as its SPICE schematic, so the two views always agree. The sizer stands on gm/ID tables of the kit's `nfet_01v8` and `pfet_01v8` at the specification's five process and temperature pairs. It sizes every device of `ota_fc` and its bias from the specification file and a current budget, and predicts each binding row at every corner.

## Quick start

On a fresh machine of the project's kind, run these from the repository's root:

| command | what it does |
|---|---|
| `make` | builds the project's venv and the gm/ID tables, sizes `ota_fc` on the default specification, builds the pair's schematic and layout, and runs the guard-ring check |
| `make test` | builds what the tests read and runs the tests with pytest |

Then sign the design off:

```sh
signoff run signoff/ota_fc.toml
```

The last line of that run is the verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which also names every part not built yet.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| Magic (`magic`) with the sky130A kit under `$PDK_ROOT` | drawing layouts from the kit's device generators and writing GDS |
| KLayout's Python module in `$PYTHON_EXE` | the guard-ring check |
| netgen, ngspice | used by `signoff` for LVS and simulation |
| Python 3.11 with `venv` | the `msizer` command and the tests; `make` installs numpy, matplotlib, pytest and klayout into `.venv` |

## gm/ID tables

`msizer tables` (or `make tables`) characterises `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` with the kit's combined ngspice models at the five process and temperature pairs of the specification.

| pair | process | temperature |
|---|---|---|
| `tt27` | tt | 27 C |
| `ss-40` | ss | -40 C |
| `ss125` | ss | 125 C |
| `ff-40` | ff | -40 C |
| `ff125` | ff | 125 C |

Each table is one ngspice deck that holds one 5 um finger for each of 13 lengths from 0.15 um to 8 um, and sweeps VGS from 0 to 1.8 V in 10 mV steps and VDS from 20 mV to 1.8 V in 20 mV steps at VSB of 0, 0.2 and 0.4 V. Voltages and currents are magnitudes for both devices. The finger has the junctions that Magic extracts for an inner finger (ad = as = 0.145 W, pd = ps = W + 0.29 um). A second deck runs `.noise` at VDS = 0.3 V, where the current sources sit, at five current densities a length from 20 nA/um to the top of the sweep, and records the drain-current noise at 1 kHz, 10 kHz, 100 kHz and 1 MHz. The decks run in parallel, each in its own folder under `build/tables/runs/` on one thread, and the results go to `build/tables/DEVICE_PAIR.npz` with a plot beside each (`DEVICE_PAIR.png`: gm/ID against ID/W, gm/gds and fT against gm/ID, one curve a length, at |VDS| = 0.9 V). A table is rebuilt only when its deck, the table code or a file of the kit's combined models has changed, and `--force` rebuilds it anyway.

Every length is a separate device with a literal size, because the kit's model bins meet exactly at W = 5 um and at most of the table's lengths. A parameter-valued L (the usual `alterparam` loop) lands in the lower of two bins there, while a netlist or an extraction with a literal size lands in the upper one, and at ss -40 C the two disagree on gds by 6 percent. Each run folder's `.spiceinit` also sets `num_threads=1`, because this ngspice ignores `OMP_NUM_THREADS` and starts a second, spinning thread. With eight runs at once, that thread made each run ten times slower.

Look a point up by its current density:

```sh
.venv/bin/msizer lookup nfet_01v8 --pair tt27 --l 1 --vds 0.6 --id-per-w 0.5
```

| option | meaning |
|---|---|
| `DEVICE` | `nfet_01v8` or `pfet_01v8`, with or without the `sky130_fd_pr__` prefix |
| `--pair` | one of the five pairs |
| `--l` | gate length in um, from 0.15 to 8, interpolated in log L between the table's lengths |
| `--vds` | drain-source voltage magnitude in V, from 0.02 to 1.8 |
| `--id-per-w` | drain current density in uA/um, at least 0.02 (20 nA/um) |
| `--vsb` | source-body voltage magnitude in V, from 0 to 0.4 (default 0) |

It prints VGS, gm/ID, gm/gds, gm/W, Cgg/W (intrinsic gate capacitance plus the three overlaps), Cdd/W (intrinsic drain capacitance, gate-drain overlap and the drain junction), vth, vdsat, and the drain noise per um of width at the four frequencies. The noise is interpolated as SID/gm^2 over log density and scaled by the point's gm^2, so it stands for VDS = 0.3 V at any VDS you give. Lookups go by ID/W because the pfet's gm/ID is not monotonic in VSG at ss -40 C (at L = 1 um it reaches 21 /V at three values of VSG). A density below 20 nA/um or above the sweep, an L, VDS or VSB outside the table, a missing or garbled table, an unknown device and any kit other than sky130A are errors. In Python, `milliamp_sizer.tables.lookup()` takes the same point in SI units (L in m, ID/W in A/m, which equals uA/um).

On this machine's 8 cores `msizer tables --force` built all ten tables in 28 s to 35 s. `python studies/table_speed/run.py` times one table against a plain loop that starts ngspice once per bias point, in the same run. Its run on 2026-12-25 built the nfet tt27 table (635,310 DC points and 65 noise points) in 15.0 s, against 2.83 s a point for the loop, a ratio of about 120,000.

## Sizing

`msizer size specs/ota_fc.toml` (or `make size`) sizes `ota_fc` and writes `build/ota_fc/sizing.json` and a short `build/ota_fc/sizing.md`. The specification file holds the supply, the 2 pF load, the current budget and the topology choices, and names the locked limits file, from which the sizer reads the rows, the corners, vicm and vocm.

| section | holds |
|---|---|
| `limits` | the limits file, `signoff/ota_fc.limits.toml` |
| `[budget] current` | all current from VDD at tt under ngspice's resistor model, bias included |
| `[topology]` | the folding branch current over the input device's (above 1), the VDS margin of the sinks and the current sources over their vdsat, the unity-gain frequency aimed at the weakest corner, the widest finger and the largest MIM unit |
| `[roles.NAME]` | device, gate length and ID/W of each amplifier role (input, tail, sink, ncascode, pcascode, source) |
| `[bias]` | the beta-multiplier's device, length, reference current, device ratio K, density of its unit device and the width of its res_generic_nd |

The sizer splits the budget into the tail, the folding branches and five bias legs of the reference current, and sizes each device as its current over its role's density, in the fewest fingers of at most 7 um. The tables hold a 5 um finger in the model bin from 5 um to 7 um, and every amplifier device of the default sizing lands in that bin, while the bias devices under 5 um wide take one narrower finger. The input devices get a multiple of four fingers, which the common-centroid pair needs. The beta-multiplier's resistor is set so that its reference current runs at tt, and is split between res_xhigh_po_0p35 and res_generic_nd in the ratio that cancels their temperature slopes in silicon. The diodes of the VBN2 and VBP2 legs are sized at tt to hold the sinks and the current sources at their vdsat plus the margin. The extra MIM capacitance on OUT is chosen so that the weakest corner runs at the aimed unity-gain frequency.

At every corner, under both resistor models, the sizer then solves the beta-multiplier for its running current with the tables (`milliamp_sizer.resistors` gives the resistance ngspice simulates and the one silicon would have, with the res_xhigh_po body scaled by the kit's tc1 and tc2), and predicts from the hand model (`milliamp_sizer.model`) the gain, the unity-gain frequency, the folding, mirror and PMOS cascode poles, the phase margin, the input noise at 100 kHz with each device's share, the swing and the supply current. Each binding row is judged at its worst corner and resistor model. A budget that cannot reach the unity-gain frequency at the weakest corner, that passes the supply current limit, or that leaves the tail without headroom at vicm is an error naming the row, the corner and the shortfall. Other rows that the model predicts will miss are printed and listed in `sizing.json` under `predicted_misses`.

The hand model follows the course notes on folded-cascode and telescopic op amps (sections Load compensation and Slew rate) and CMOS Circuit Design, Layout, and Simulation (section 21.2.2). The mirror pole is gm10 over the mirror-node capacitance, with its zero at twice the pole. The swing is the output range over which gm1 times the output resistance, with each cascode's gds read from the tables at its VDS, stays within 6 dB of its peak. The input noise sums the drain noise of the input devices, the sinks and the current sources, and the cascodes add none.

The run of `make size` on 2026-12-25 on the default specification predicted these worst figures:

| row | worst prediction | corner | resistor model | predicted |
|---|---|---|---|---|
| dc_gain | 62.5 dB | ss_hot | silicon | meets |
| ugf | 22.0 MHz | ss_hot | ngspice | meets |
| phase_margin | 56.4 deg | ff_cold | ngspice | misses by 8.6 deg |
| input_noise | 25.01 nV/rtHz | ss_hot | ngspice | misses by 0.01 nV/rtHz |
| supply_current | 277 uA | ff_hot | silicon | meets |
| output_swing | 0.817 V | ss_hot | silicon | misses by 0.18 V |

The phase margin is set by the folding pole near 100 MHz (`folding_pole` in `sizing.json`). In moderate inversion, 30 mV above the model's vdsat still leaves a sink near triode. `msizer lookup nfet_01v8 --pair ff-40 --l 4 --vds 0.12 --id-per-w 0.4` gives 6.3 fF/um of drain capacitance and gm/gds of 16, so the 234 um sink puts about 1.5 pF on the folding node at ff_cold. These predictions are not yet held to simulation, because the benches and the netlist do not exist.

## The input pair

`ota_fc_pair` holds M1 (gate INP, drain D1) and M2 (gate INN, drain D2), two pfet_01v8 devices built from unit fingers. By default each device has 16 fingers of 10/1 um.

| port | function |
|---|---|
| INP, INN | gates of M1 and M2 |
| D1, D2 | drains of M1 and M2 |
| TAIL | common source, n-well and n-tap ring |
| VSS | p-tap ring |

The fingers are placed in two rows as a common-centroid array, ABBA over BAAB, where each letter is a unit of two fingers that share their drain. Every row ends in a dummy finger at each side, shorted to TAIL. The drains drop on metal1 to a channel of five metal2 buses between the rows and are joined at the channel's ends, D1 on the left and D2 on the right, so that both drains see the same wiring. In the extraction of `signoff run signoff/ota_fc.toml`, D1 and D2 each carry 31.87 fF of wiring capacitance. The gates are collected on metal1 buses outside each row and joined on metal2. An n-tap ring on TAIL surrounds the array inside its n-well, and a p-tap ring on VSS with metal1 surrounds the well. Every port is labelled on metal in the top cell.

You can draw a different size with the same command:

```sh
.venv/bin/msizer layout --fingers 8 --finger-w 5 --l 0.5 --out build/pair_8x5
.venv/bin/msizer netlist --fingers 8 --finger-w 5 --l 0.5 --out build/pair_8x5
```

The finger count must be a multiple of 4, the gate length at least 0.5 um and the finger width at least 1 um, both on a 0.01 um grid. Only the default size is signed off in CI.

## Guard-ring check

`layout/check_guard_ring.py` reads a GDS with KLayout and fails unless a closed ring of n-tap diffusion with contacts surrounds every PMOS gate inside the well, and a closed ring of p-tap diffusion with contacts surrounds the well. Run it as `make check-guard-ring` or directly:

```sh
$PYTHON_EXE layout/check_guard_ring.py build/ota_fc_pair/ota_fc_pair.gds --cell ota_fc_pair
```

A ring counts as contacted where every part of it lies within `--max-gap-um` (1 um by default) of a contact, measured as a DRC sizing of each contact, so a straight stretch between two contacts may be up to twice that long. The check exits 0 on a pass, 1 on a failed ring and 2 when it cannot run, for example on a missing or unreadable file or a cell with no PMOS gate.

## Layout of the repository

| path | contents |
|---|---|
| `milliamp_sizer/` | the Python package and its `msizer` command |
| `specs/` | sizing specifications, which read their rows and corners from the limits files in `signoff/` |
| `layout/` | layout checks run with KLayout |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/design_review.rst` | the design review's findings and the test or run that covers each |
| `studies/` | short simulation studies and benchmarks run by hand, each with its own guide and run script |
| `tests/` | pytest tests, with the planted faults that `signoff run` applies in `tests/faults/` |
| `build/` | everything built, never committed |

CI runs `bash .ci/run`, which installs what it uses, runs `make test`, builds every netlist and layout with `make`, runs `signoff run signoff/ota_fc.toml` and prints `signoff/pending`.
