# milliamp-sizer

milliamp-sizer turns a specification file and a current budget into a sized, netlisted, simulated and laid-out operational transconductance amplifier on SKY130 (sky130A). The first block is `ota_fc`, a PMOS-input folded-cascode OTA with a constant-gm bias and its own 2 pF load at 1.8 V. A telescopic and a fully differential variant follow.

The sizer stands on gm/ID tables of the kit's `nfet_01v8` and `pfet_01v8` at the specification's five process and temperature pairs. It sizes every device of `ota_fc`, its bias and its start-up branch from the specification file and a current budget, and predicts each binding row at every corner. The sizing is written out as the block's SPICE netlist by an Hdl21 generator, or by a Jinja2 template when Hdl21 will not import. The block is laid out as five cells, the amplifier's three matched arrays `ota_fc_pair`, `ota_fc_nfold` and `ota_fc_pload`, the bias cell `ota_fc_bias` and the capacitor array `ota_fc_cap`, and a top level that places and routes them, and the specification is judged on the extracted block. Each cell's layout is Magic Tcl written by the project's layout engine from the same parameters as its SPICE schematic, so the two views always agree.

## Quick start

On a fresh machine of the project's kind, run these from the repository's root:

| command | what it does |
|---|---|
| `make` | builds the project's venvs and the gm/ID tables, sizes `ota_fc` on the default specification, writes its netlist, each cell's schematic and layout and the top level, runs the block's operating point at every corner, runs the guard-ring and bias-resistor checks, and measures the wiring capacitance of the extracted block's signal nodes |
| `make test` | builds what the tests read and runs the tests with pytest |

Both need `PDK_ROOT` (the folder that holds `sky130A`) and `PYTHON_EXE` (a Python with the `klayout` module) in the environment. `make test` and the guard-ring check stop at once without `PYTHON_EXE`, and `.ci/run` stops before its first step, naming each variable that is not set.

Then sign the design off:

```sh
signoff run signoff/ota_fc.toml
```

The last line of that run is the verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which also names every part not built yet.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table; `signoff extract` also writes the extracted bias cell and block that the bias-resistor check and `msizer nodecap` read |
| Magic (`magic`) with the sky130A kit under `$PDK_ROOT` | drawing layouts from the kit's device generators and writing GDS |
| KLayout's Python module in `$PYTHON_EXE` | the guard-ring check |
| ngspice | the tables, the operating point and `msizer sim`; `signoff` simulates with it too |
| netgen | used by `signoff` for LVS |
| OpenVAF (`openvaf`) | compiling the behavioural model for ngspice |
| xschem | the test that netlists the block's symbol |
| Python 3.11 with `venv` | the `msizer` command and the tests; `make` installs numpy, matplotlib, Jinja2, pytest and klayout into `.venv`, and hdl21 7.0.0 into `.venv-hdl21` |

## gm/ID tables

`msizer tables` (or `make tables`) characterises `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and their low-threshold forms `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` with the kit's combined ngspice models at the five process and temperature pairs of the specification. The specification may give any of the four to a role.

| pair | process | temperature |
|---|---|---|
| `tt27` | tt | 27 C |
| `ss-40` | ss | -40 C |
| `ss125` | ss | 125 C |
| `ff-40` | ff | -40 C |
| `ff125` | ff | 125 C |

Each table is one ngspice deck that holds one 5 um finger for each of 13 lengths from 0.15 um to 8 um (10 lengths from the kit's shortest 0.35 um for the low-threshold pfet), and sweeps VGS from 0 to 1.8 V in 10 mV steps and VDS from 20 mV to 1.8 V in 20 mV steps at VSB of 0, 0.2 and 0.4 V. Voltages and currents are magnitudes for both devices. The finger has the junctions that Magic extracts for an inner finger (ad = as = 0.145 W, pd = ps = W + 0.29 um). A second deck runs `.noise` at VDS = 0.3 V, where the current sources sit, at five current densities a length from 20 nA/um to the top of the sweep (from 5 percent above the current at VGS = 0 where that is higher, as for the short low-threshold pfet at ff125), and records the drain-current noise at 1 kHz, 10 kHz, 100 kHz and 1 MHz. The decks run in parallel, each in its own folder under `build/tables/runs/` on one thread, and the results go to `build/tables/DEVICE_PAIR.npz` with a plot beside each (`DEVICE_PAIR.png`: gm/ID against ID/W, gm/gds and fT against gm/ID, one curve a length, at |VDS| = 0.9 V). A table is rebuilt only when its deck, the table code or a file of the kit's combined models has changed, and `--force` rebuilds it anyway.

Every length is a separate device with a literal size, because the kit's model bins meet exactly at W = 5 um and at most of the table's lengths. A parameter-valued L (the usual `alterparam` loop) lands in the lower of two bins there, while a netlist or an extraction with a literal size lands in the upper one, and at ss -40 C the two disagree on gds by 6 percent. Each run folder's `.spiceinit` also sets `num_threads=1`, because this ngspice ignores `OMP_NUM_THREADS` and starts a second, spinning thread. With eight runs at once, that thread made each run ten times slower.

Look a point up by its current density:

```sh
.venv/bin/msizer lookup nfet_01v8 --pair tt27 --l 1 --vds 0.6 --id-per-w 0.5
```

| option | meaning |
|---|---|
| `DEVICE` | `nfet_01v8`, `pfet_01v8`, `nfet_01v8_lvt` or `pfet_01v8_lvt`, with or without the `sky130_fd_pr__` prefix |
| `--pair` | one of the five pairs |
| `--l` | gate length in um, from 0.15 to 8 (0.35 to 8 for the low-threshold pfet), interpolated in log L between the table's lengths |
| `--vds` | drain-source voltage magnitude in V, from 0.02 to 1.8 |
| `--id-per-w` | drain current density in uA/um, at least 0.02 (20 nA/um) |
| `--vsb` | source-body voltage magnitude in V, from 0 to 0.4 (default 0) |

It prints VGS, gm/ID, gm/gds, gm/W, Cgg/W (intrinsic gate capacitance plus the three overlaps), Cdd/W (intrinsic drain capacitance, gate-drain overlap and the drain junction), Css/W (the source's own capacitance, the negative sum of the source column's gate, drain and body terms of the charge matrix, plus the gate-source overlap and the source junction), vth, vdsat, and the drain noise per um of width at the four frequencies. The noise is interpolated as SID/gm^2 over log density and scaled by the point's gm^2, so it stands for VDS = 0.3 V at any VDS you give. Lookups go by ID/W because the pfet's gm/ID is not monotonic in VSG at ss -40 C (at L = 1 um it reaches 21 /V at three values of VSG). Between two VSB points a lookup finds the point at the density in each VSB row and blends the two in the square root of 0.85 V + VSB, which the body effect follows. A straight line in VSB had put VGS up to 4 mV low between the rows, and three points between them now lie within 1 mV of a direct ngspice operating point (`tests/test_tables.py::test_lookup_between_vsb_points_matches_direct_operating_point`). A density below 20 nA/um or above the sweep, an L, VDS or VSB outside the table, a missing or garbled table, an unknown device and any kit other than sky130A are errors. In Python, `milliamp_sizer.tables.lookup()` takes the same point in SI units (L in m, ID/W in A/m, which equals uA/um).

On this machine's 8 cores `msizer tables --force` built all twenty tables in 41 s on 2026-12-25, 55 s with the plots (the ten of the two standard devices took 28 s to 35 s before the low-threshold devices were added). `python studies/table_speed/run.py` times one table against a plain loop that starts ngspice once per bias point, in the same run. Its run on 2026-12-25 built the nfet tt27 table (635,310 DC points and 65 noise points) in 15.0 s, against 2.83 s a point for the loop, a ratio of about 120,000.

## Sizing

`msizer size specs/ota_fc.toml` (or `make size`) sizes `ota_fc` and writes `build/ota_fc/sizing.json` and a short `build/ota_fc/sizing.md`. The specification file holds the supply, the 2 pF load, the current budget and the topology choices, and names the locked limits file, from which the sizer reads the rows, the corners, vicm and vocm. The limits path is read relative to the specification's own folder, not the working folder, so `specs/ota_fc.toml` names `../signoff/ota_fc.limits.toml`.

| section | holds |
|---|---|
| `limits` | the limits file, relative to the specification's folder |
| `[budget] current` | all current from VDD at tt under ngspice's resistor model, bias included |
| `[topology]` | the folding branch current over the input device's (`fold_ratio`, above 1), the VDS margin of the sinks over their vdsat (`vdsat_margin`) and of the current sources (`source_margin`, the sinks' when left out), the form of the cascode bias legs (`cascode_bias`, `"diode"` or `"replica"`), the extra output capacitance (`extra_capacitance` in F) or the unity-gain frequency aimed at the weakest corner (`ugf_aim`) from which the sizer finds it, the widest finger and the largest MIM unit |
| `[roles.NAME]` | device, gate length and ID/W of each amplifier role (input, tail, sink, ncascode, pcascode, source) |
| `[bias]` | the beta-multiplier's device, length, reference current, device ratio K, density of its unit device, the width of its res_generic_nd and, optionally, the resistance of its res_generic_nd over that of its res_xhigh_po_0p35 (`nd_share`) |
| `[startup]` | device and size of the start-up injector, and device, size and count of the pull-up stack |

The sizer splits the budget into the tail, the folding branches and the bias legs, each leg one or more units of the reference current. The tail and the sinks are whole numbers of a mirror unit, the fingers that carry the reference current at the role's density, and their bias legs are one such unit. A unit is one finger, or several equal fingers when the density asks for more than 7 um, and every finger sits in the model bin from 5 um to 7 um that the tables hold. A density whose unit no whole count of such fingers makes up (from 7 um to 10 um, or from 14 um to 15 um) is an error. Each unit's diode sits at VGS while the tail sits across its headroom and the sinks sit near vdsat, so a sink finger carries about 7 percent less than its diode at tt. The sink diode MB6 in turn carries what its leg source MB5, a tail unit, passes at VDD less MB6's VGS. The sizer reads that share from the tables at tt and counts the units so that the tail, the folding branches (`fold_ratio` times the input device's current) and the budget hold in current, not only in finger ratios. The other devices get their current over their role's density, in the fewest fingers of at most 7 um, and the input devices a multiple of four fingers, which the common-centroid pair needs. The beta-multiplier's resistor is set so that its reference current runs at tt with MB1 carrying what the PMOS mirror output MB4 passes at its own VSD, and is split between res_xhigh_po_0p35 and res_generic_nd in the specification's `nd_share`, or else in the ratio that cancels their temperature slopes in silicon (about 1.73). The extra MIM capacitance on OUT is the specification's `extra_capacitance`, or else the one that runs the weakest corner at the aimed unity-gain frequency.

The legs that set VBN2 and VBP2 are sized at tt to hold the sinks and the current sources at their vdsat plus their margins, in one of two forms:

| `cascode_bias` | VBN2 leg (VBP2 leg alike) |
|---|---|
| `"diode"` | a diode (MB8) at the NMOS cascode's model, lengthened over the tables' lengths until its fingers reach the bin |
| `"replica"` | a replica of the NMOS cascode (MB8, in the cascode's own fingers, gate and drain on VBN2) over a device of the sink's model (MB11, gate on VBN2) that runs in the linear region, sized so that its VDS is the sinks' vdsat plus the margin; the cascode replica's VGS follows the cascode's over process and temperature |

A leg that cannot reach the bin at the reference current takes two or three units of it (the default sizing's VBN2 diode is one 5.42/8 um finger at 5.2 uA), because a narrow device strays from the tables by about 10 mV of VGS, and only a leg that no count brings into the bin stays narrow. `msizer op` lists MB11 and MB12 as running in the linear region by design.

A narrow finger has its own threshold in the kit's models. An operating point of a sizing whose mirror legs were single narrow fingers (1.67 um against the tail's 6.31 um fingers) ran the tail at 63 percent of its predicted current at tt, and with a 1.4/1.5 um VBP2 diode it held the current sources 37 mV inside their vdsat. Unit fingers and the lengthened diodes brought the tail to within 10 percent of the prediction and both sets of devices to 26 mV to 53 mV over their vdsat at every corner (`msizer op`, below).

At every corner, under both resistor models, the sizer then solves the beta-multiplier for its running current with the tables (`milliamp_sizer.resistors` gives the resistance ngspice simulates and the one silicon would have, with the res_xhigh_po body scaled by the kit's tc1 and tc2), reads every mirror output of the bias and the amplifier at its own drain voltage, solves the cascode legs for the folding and source nodes, and predicts from the hand model (`milliamp_sizer.model`) the gain, the unity-gain frequency, the folding, mirror and PMOS cascode poles, the phase margin, the input noise at 100 kHz with each device's share, the swing and the supply current. Each binding row is judged at its worst corner and resistor model. A budget that cannot reach the unity-gain frequency at the weakest corner, that passes the supply current limit, or that leaves the tail without headroom at vicm is an error naming the row, the corner and the shortfall. Other rows that the model predicts will miss are printed and listed in `sizing.json` under `predicted_misses`. The bias mirrors matter most with a low-threshold tail device. Its diode MB3 sits at a VSG well under the VSD of its outputs, and its output resistance is low. The sizer once took every mirror output of the bias at its diode's current. On `tests/cases/spec_vicm09/ota_fc_lvt_tail.toml` (input pair and tail `pfet_01v8_lvt`, vicm 0.9 V) it then predicted 239.9 uA at tt, while an operating point of the sized block read 302.7 uA, with MB4 at 11 percent and MB5 at 12 percent over MB3 and the reference at 2.82 uA against 2.5 uA (`msizer size`, `msizer netlist` and `msizer op` on 2026-12-26). The sizer now also sets the bias resistor and the sink units for those ratios. The same specification then gave a block that read 243.9 uA at tt against 244.6 uA predicted and a budget of 238.4 uA, with the reference at 2.487 uA. `tests/test_sizing.py::test_low_threshold_tail_supply_matches_an_operating_point` sizes that specification and holds the supply current within 5 percent of an operating point at tt, the reference within 3 percent and the supply current within 5 percent of the budget. An `ugf_aim` above the unity-gain frequency that the weakest corner reaches with no extra capacitance cannot be met, so none is added and `ugf_aim` joins the predicted misses. `msizer size` then prints the aim with the figure reached, its corner and its resistor model, which `sizing.json` keeps under `ugf_aim`.

`sizing.json` also records the specification it was sized from, under `specification`:

| key | holds |
|---|---|
| `path` | the specification's path as given to `msizer size`, which `spec` also holds |
| `relative` | the same file, relative to the folder of `sizing.json` |
| `sha256` | the SHA-256 of the specification file |
| `limits` | the `path`, `relative` and `sha256` of its limits file |

`msizer netlist`, `op`, `sim`, `report` and `layout` take the specification that the sizing records. They look for it from the folder of `sizing.json` first, so the record holds when you run from another folder or copy the whole tree. Their `--spec` option may only name that same file. A `--spec` that names another file, a specification or limits file whose SHA-256 differs from the record, and a sizing without the record all end the command with `msizer: error:` and exit code 1 before any file is written or any simulation starts. Run `msizer size` again after you change the specification or its limits.

The hand model follows the course notes on folded-cascode and telescopic op amps (sections Load compensation and Slew rate) and CMOS Circuit Design, Layout, and Simulation (section 21.2.2). The output capacitance is the load, the extra MIM capacitance, the drains of M7 and M9, and the gate of the inverting input device, which the unity-feedback loop hangs on OUT (its gate-drain part whole and the rest half, because the tail follows half the input). The folding pole is gm7 + gmbs7, with the output conductance of M2, M5 and M7, over the capacitance of F2: the drains of M2 and M5 and the source of M7, whose own capacitance Css comes from the tables. The mirror pole is gm10 over the capacitance of X (the gates of M10 and M11 and the drains of M8 and M6), with its zero at twice the pole. The pole at the source of the output-side PMOS cascode M9 (the drain of M11 and M9's Css) also comes with a zero at twice its frequency, because only the mirrored half of the signal passes M9. Each node's cascode gate is taken at AC ground, so neither the rise of F2's impedance as VBN2 follows it nor the lag of S1 inside the mirror's diode loop is in the model (section Report). The swing is the output range over which gm1 times the output resistance, with each cascode's gds read from the tables at its VDS, stays within 6 dB of its peak. The input noise sums the drain noise of the input devices, the sinks and the current sources, and the cascodes add none.

The run of `msizer size specs/ota_fc.toml` on 2026-12-26 on the default specification predicted these worst figures:

| row | worst prediction | corner | resistor model | predicted |
|---|---|---|---|---|
| dc_gain | 61.3 dB | ss_cold | silicon | meets |
| ugf | 24.9 MHz | ss_hot | ngspice | meets |
| phase_margin | 71.3 deg | ff_cold | silicon | meets |
| input_noise | 19.6 nV/rtHz | ss_hot | ngspice | meets |
| supply_current | 343 uA | ff_hot | silicon | meets |
| output_swing | 0.905 V | ss_hot | silicon | misses by 0.095 V |

The default specification is attempt 3 of the design review (section Attempts at ss_hot of `doc/design_review.rst`): the widest point of the design-space search's swing front at which the hand model holds every other row, with its sinks 7.5 mV further over their vdsat. Its reference, its budget and every role's density are 4 percent higher than the search's, so the same widths carry 4 percent more current, and its bias resistor holds four parts of res_generic_nd to one of res_xhigh_po (`nd_share = 4.0`), so that silicon's resistance rises by 12 percent from -40 C to 125 C. Both hold the unity-gain frequency at -40 C with high resistors and capacitors under silicon's resistor (case T2b of the design review, `studies/tc_scaled/`). The benches below give the simulated figures. Against them the hand model reads the gain 0.5 dB high at its worst (61.3 dB predicted at ss_cold, 60.8 dB simulated at ss_hot), the phase margin 1.5 deg high (69.8 deg at ff_cold), the unity-gain frequency 7 percent high at ss_hot under ngspice's resistor (23.4 MHz simulated) and the swing at ss_hot 33 mV low under the silicon resistor and 22 mV low under ngspice's (0.938 V simulated). Before the folding-node capacitance was corrected (finding V4 of the design review) the model read the phase margin 3.0 deg low. It now reads it high, because the cascode gate lines VBN2 and VBP2 follow their nodes near the unity-gain frequency and the model holds them at AC ground. `studies/attempts/` sizes and simulates the variants that led to attempt 2, `studies/attempt3/` the candidates toward attempt 3, and `studies/tc_scaled/` runs the binding rows with the bias resistor scaled for silicon's temperature coefficient; each has its own guide.

## Design-space search

`msizer explore specs/ota_fc.toml` searches the settings of a specification for the sizing with the most margin. Each point is sized and predicted by the hand model at every corner under both resistor models, and scored by its worst margin over the six binding rows and five corners, each margin taken relative to its limit (swing 50 mV short of 1.0 V scores -0.05, gain 1.2 dB over 60 dB +0.02). These settings are searched:

| setting | range |
|---|---|
| each role's device | the two devices of its polarity, standard and low-threshold |
| each role's length | the tables' lengths from 0.35 um (from 0.5 um for the input pair, the range of the searches recorded in the design review) |
| each role's ID/W | 0.05 to 2 uA/um; the tail and sinks in mirror units of one to six fingers of 5 um to 7 um |
| `fold_ratio` | 1.2 to 3 |
| `vdsat_margin`, `source_margin` | 10 mV to 80 mV |
| `cascode_bias` | `"diode"` or `"replica"` |
| `extra_capacitance` | 0 to 4 pF |
| `[budget] current` | 150 uA up to the budget at which the specification's own point draws the supply row's 400 uA at its worst crossing under both resistor models, or up to 400 uA itself when that point cannot be sized |

The search sizes `--count` points (default 800) from `--seed` (default 1), so the same command gives the same points. The first is the specification's own point and a quarter are drawn at random. The rest move one or more settings of the eight best points found so far, by less as the search goes on, and a point drawn twice is moved again so that no point is sized twice. It runs as many points at once as there are cores (`--jobs` sets fewer) and prints its progress after each 64. A point that cannot be sized, such as a mirror unit between whole finger counts or a device outside the tables, is kept with its reason and ranked last. The specification's own point is kept the same way. Its predicted supply current then cannot bound the budget, so the search takes the supply row's limit as the largest budget and prints a line saying so. This happens at vicm 0.9 V with the standard input pair, which leaves the tail no headroom, while points with the low-threshold pair still size. `--budget-max` and `--budget-min` narrow the budgets.

It writes to `build/explore/` (`--out` elsewhere):

| file | holds |
|---|---|
| `ranked.md` | the 20 best points with their worst figure of each row and where, their bias form, fold ratio, budget and extra capacitance, the devices of the best ten, and the reasons of the points that could not be sized |
| `front.md`, `front.png` | the front of the worst swing against the worst margin of the other rows: the points that no other point beats on both |
| `points.json` | every point with its settings, margins and predicted figures |
| `candidates.md`, `candidates.json` | with `--simulate K`, the simulated and predicted figures of K candidates at every corner |

`--simulate K` netlists K candidates and runs the loop, noise, swing and dc benches at every corner, one thread a run. The candidates are the two widest front points at which the model holds every other row, and then the best-ranked points, each new arrangement of devices and lengths taken before a second point of one already taken. They are listed by the rows they miss in simulation, fewest first, and then by their worst simulated margin, and the command names the first. When some row is met at every corner by no point of the search, the command writes its tables, prints `msizer: error:` with each such row, its worst corner and the best point's figure, and exits with 1. When no point could be sized at all, the error names every binding row and the first reason. Each candidate's specification is written to its own folder with its limits path rewritten to reach the same limits file.

The run of `time .venv/bin/msizer explore specs/ota_fc.toml` on 2026-12-26 took 1 min 41 s of wall time on this machine's 8 cores, with 10 min 42 s of user time, and printed:

```
msizer explore: 800 points from seed 1, budgets 150.0 to 273.7 uA
msizer explore: 64 of 800 points (base and random), best -0.099 (output_swing at ss_hot)
msizer explore: 128 of 800 points (random), best -0.099 (output_swing at ss_hot)
msizer explore: 192 of 800 points (random), best -0.099 (output_swing at ss_hot)
msizer explore: 256 of 800 points (random), best -0.099 (output_swing at ss_hot)
msizer explore: 320 of 800 points (local), best -0.070 (dc_gain at ss_cold)
msizer explore: 384 of 800 points (local), best -0.040 (output_swing at ss_hot)
msizer explore: 448 of 800 points (local), best -0.040 (output_swing at ss_hot)
msizer explore: 512 of 800 points (local), best -0.034 (dc_gain at ss_cold)
msizer explore: 576 of 800 points (local), best -0.032 (dc_gain at ss_cold)
msizer explore: 640 of 800 points (local), best -0.031 (dc_gain at ss_cold)
msizer explore: 704 of 800 points (local), best -0.031 (dc_gain at ss_cold)
msizer explore: 768 of 800 points (local), best -0.031 (dc_gain at ss_cold)
msizer explore: 800 of 800 points (local), best -0.029 (dc_gain at ss_cold)
msizer explore: wrote build/explore/ranked.md, front.md, front.png and points.json
msizer explore: best point 784 scores -0.0295, binding at dc_gain ss_cold
```

No point holds both the gain and a 1.0 V swing. The run of `msizer explore studies/attempts/attempt2.toml --simulate 8` on 2026-12-26, which starts from attempt 2, took about 3.5 min, and every one of its eight simulated candidates missed the gain at ss_cold and the swing at ss_hot. Attempt 3 of the design review is the widest front candidate with its sinks 7.5 mV further over their vdsat (`studies/attempt3/`).

## Netlist

`msizer netlist` (part of `make netlist`) reads `build/ota_fc/sizing.json` and writes `build/ota_fc/ota_fc.spice`. It holds the five cells `ota_fc_pair`, `ota_fc_nfold`, `ota_fc_pload`, `ota_fc_bias` and `ota_fc_cap` (section Cells and their layout), each written from the same parameters as its layout, and the block `ota_fc` with ports VDD, VSS, INP, INN and OUT. The block places the cells as xPAIR, xNFOLD, xPLOAD, xBIAS and xCAP and holds nothing else. `make netlist` also writes each cell on its own as `build/CELL/CELL.spice`.

| net | joins |
|---|---|
| TAIL | the pair's sources and well, drain of the tail M3 |
| F1, F2 | the folding nodes: pair drains, sinks M4 and M5, sources of the NMOS cascodes M6 and M7 |
| X | drains of M6 and M8, gates of the mirror devices M10 and M11 |
| S1, S2 | inside `ota_fc_pload`: drains of M10 and M11, sources of the PMOS cascodes M8 and M9 |
| VP | the beta-multiplier's PMOS gates, which also drive the tail |
| VN | inside `ota_fc_bias`: the beta-multiplier's NMOS gates |
| RS, RM | inside `ota_fc_bias`: the source of MB2 and the joint of res_xhigh_po_0p35 (RB1) and res_generic_nd (RB2) |
| VBN, VBN2, VBP2 | the sink gates and the two wide-swing cascode gates |
| RN, RP | inside `ota_fc_bias`, with replica stacks only: the joints of MB8 and MB11 and of MB10 and MB12 |
| ST, SU1 to SU3 | inside `ota_fc_bias`: the start-up gate and the joints of its pull-up stack |

A bench reaches a device or a node inside a cell by its hierarchical name, such as `v(xdut.xpload.s1)`, `v(xdut.xbias.vn)` or `@m.xdut.xnfold.xm6_0.msky130_fd_pr__nfet_01v8[gm]`. `milliamp_sizer/cells.py` gives these names (`cell_of`, `path_of` and `node_path`), and `msizer op` and `msizer report` probe through it. The operating point keeps its node and device keys unchanged (`s1`, `M6`).

Every transistor is one kit instance a finger (`nf=1`), with the junctions of an inner finger as in the tables, and every MIM unit of the load and of the extra capacitance is its own instance with its top plate on OUT. No instance of the project's own cells carries `m=`, and the block holds no ideal element. The start-up branch is an nfet injector (MS1, 0.42/8 um) from VDD into VN whose gate ST is pulled up by a stack of four 0.42/8 um pfets and pulled down by one finger of MB1 (MS2). While the bias sits at zero current, ST is high and MS1 lifts VN. Once VN runs, MS2 holds ST near VSS and MS1 is off with its gate below its source. The stack then draws about 0.34 uA at tt.

Once the netlist is written, `msizer netlist` reads it back with the project's SPICE reader and holds it against the sizing (`milliamp_sizer/netlist/check.py`). Every device of `sizing.json` must appear as exactly its `fingers` instances, `xNAME_0` upward, in the cell that holds it: M1 and M2 in `ota_fc_pair`, M4 to M7 in `ota_fc_nfold`, M3 and M8 to M11 in `ota_fc_pload`, and the bias and start-up devices in `ota_fc_bias`, on the nets that `cells.py` gives them. RB1 and RB2 must carry the sizing's model, width and length, and `ota_fc_cap` exactly the sizing's MIM units of the load and the extra capacitance, each with its side. Each instance must carry the sizing's model, a width of `w_um / fingers` rounded to 4 decimals and the sizing's length, within 1e-6 um, and no `nf`, `m` or `mult` other than 1. Each cell must have its own ports in order, the block must place each cell exactly once on the nets that `cells.py` names, and no kit nfet or pfet may stand in the netlist that the sizing does not list. A disagreement, a missing subcircuit or a line that the reader cannot parse fails the command with exit code 1 and a message that names the device, the finger and both values. The netlist that failed is left in place for you to read. `msizer netlist --cell ota_fc_pair` checks M1 and M2 the same way, with any `--fingers`, `--finger-w` and `--l` in place of the sizing's. `msizer netlist --cell ota_fc_nfold`, `--cell ota_fc_pload`, `--cell ota_fc_bias` and `--cell ota_fc_cap` write and check their cells from the sizing alone.

The generator is `milliamp_sizer/netlist/hdl21_ota_fc.py`, an Hdl21 module that places the five cells, each declared as an `h.ExternalModule` with the ports that `cells.py` gives it, and writes the block through vlsirtools' SPICE netlister. It runs in its own venv, `.venv-hdl21`, as a subprocess. Every device of the block is written by the layout engine's schematic writer, so the two paths differ only in how the block's five instance lines are written. The generator once built the bias and the load from sky130-hdl21's primitives, and the package is no longer installed. Because Hdl21's netlister quotes every value (`w='5'`) and ngspice bins a quoted size like a parameter, the cells' sizes never pass through it. `tests/test_netlist.py::test_both_paths_simulate_alike` holds the loop gain of the two paths at ss_cold within 0.05 dB, and `studies/convergence/paths.py` compares the vth, gds and gm of every finger. When that venv does not import `hdl21`, the same block comes from the Jinja2 template `milliamp_sizer/netlist/ota_fc.spice.j2`. The netlist's header and `sizing.md` say which path ran and why. A test writes the default sizing both ways and holds the two to the same devices, nets, models and sizes, read by the project's SPICE reader rather than compared as text. `--path hdl21` or `--path jinja2` forces one path, and `--hdl21-python` points at another venv.

## Operating point

`msizer op` (part of `make`) runs one ngspice `.op` of the block at each corner of the specification that the sizing records, with both inputs at vicm and OUT held at vocm by unity feedback through a vocm - vicm shift. It writes `build/ota_fc/op.md`, and keeps the points with the netlist's SHA-256 in `build/ota_fc/op.json` for `msizer report`. The table gives for every device its current, VGS - Vth, VDS, vdsat, the margin of VDS over vdsat and its region, the tail's headroom, and the devices not in saturation. `--corner tt ss_cold` runs some corners only. Each run has its own folder under `build/ota_fc/runs/` and one thread. The model, temperature and parameter lines of a corner are those that `signoff` writes for the same corner.

The run of `msizer op` in `make` on 2026-12-26 found every amplifier and bias device in saturation at all five corners. The tail has 232 mV of headroom over its vdsat at ss_cold and 435 mV at tt. The sinks sit 29 mV to 47 mV and the current sources 19 mV to 29 mV above their vdsat. Only the start-up branch is out of saturation, as designed: MS1 is off and MS2 and the lower three pull-up devices are in the linear region.

## Benches

Each row of the specification is judged by a plain ngspice deck in `benches/`. A deck instantiates `ota_fc`, feeds it from `{vdd}`, biases its inputs at `{vicm}` and prints `name = value`. It holds no models, so `signoff` and `msizer sim` run the same file.

| bench | circuit | prints |
|---|---|---|
| `loop` | one loop from OUT to INN through the vocm - vicm shift and a Tian probe; a voltage-injection and a current-injection AC run are combined into the loop gain | `gain_db` at 10 Hz, `ugf_mhz`, `pm_deg` |
| `noise` | `.noise` in unity feedback, referred to INP | `vn_100k_nv`, `vn_int_uv` from 1 Hz to 1 MHz, and the density at 10 Hz, 1 kHz and 1 MHz |
| `dc` | operating point in unity feedback | `idd_ua`, all current from VDD |
| `swing` | OUT held by unity feedback through a shift that ramps its level from 0.05 V to 50 mV under VDD in a 2 ms transient; on a 1 us grid the gain is the step of OUT over the step of INP - INN | `swing_v`, the output range around the peak where the gain stays above half its peak, with its edges and the peak gain |
| `slew` | unity feedback, INP stepped by 0.3 V each way | `slew_vus`, the slower of the two edges between 20 and 80 percent |
| `supply` | three copies in unity feedback with a ripple at 1 MHz on INP, on VDD and on both inputs | `psrr_1m_db` and `cmrr_1m_db`, each referred to the input through the closed-loop gain |
| `offset` | operating point in unity feedback, one mismatch sample a run | `vos_mv`, INP - INN |

`signoff run` runs every bench at the five corners, and the offset row over 40 mismatch samples at tt. Every other row is judged without mismatch. Mismatch moves the bias current, and with it the gain and the unity-gain frequency, and some mismatch samples at tt fail the gain row. `msizer sim benches/NAME.sp` runs one on `build/ota_fc/ota_fc.spice` without mismatch. Each bench is held to a stand-in with a known answer in `tests/test_benches.py`: a 70 dB two-pole amplifier for the loop, a softly clipping amplifier and a gain of 1000 that turns to 490 or 510 outside a window for the swing, a current-limited stage for the slew, a 10 kohm resistor for the noise, and known supply current, rejection and offset. `tests/test_noise_checks.py` drives the block with a trnoise source sized from the 100 kHz density and compares the density of 1 ms of OUT with it. The source steps every 200 ns, which keeps its density flat far past the 50 kHz to 200 kHz band that is compared, and the file's three tests took 80 s on 2026-12-26, where the transient test alone had taken 259 s with 50 ns steps (`pytest --durations`). The same file checks the integrated noise against the spectrum and a 1/f plus white fit.

The runs of `signoff sim signoff/ota_fc.toml BENCH --schematic` for each bench on 2026-12-26, in a copy of the tree, gave these figures on the schematic of the default sizing:

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| dc_gain (dB) | 61.54 | 60.79 | 60.87 | 62.09 | 62.11 | >= 60 |
| ugf (MHz) | 28.53 | 23.35 | 24.88 | 34.85 | 38.13 | >= 20 |
| phase_margin (deg) | 74.05 | 76.27 | 73.27 | 73.74 | 69.78 | >= 65 |
| input_noise (nV/rtHz) | 15.62 | 19.05 | 13.33 | 17.72 | 12.27 | <= 25 |
| supply_current (uA) | 249.4 | 271.3 | 193 | 329 | 240 | <= 400 |
| output_swing (V) | 1.134 | 0.9375 | 1.155 | 1.068 | 1.298 | >= 1.0 |
| slew (V/us, stretch) | 17.96 | 16.44 | 12.96 | 25.57 | 20.65 | >= 50 |
| psrr (dB, stretch) | 55.88 | 54.9 | 53.66 | 58.27 | 57.51 | >= 40 |
| integrated_noise (uVrms, stretch) | 16.91 | 20.41 | 14.39 | 19.17 | 13.39 | <= 20 |

The offset row read a sigma of 1.81 mV over its 40 samples at tt, against 2 mV, with the 0.5 um pair (attempt 2's 0.75 um pair read 1.57 mV). The kit draws each finger's mismatch in the order of the netlist's lines, so a netlist with other lines is another draw of the 40 samples (1.72 mV for the extracted block in the same day's sign-off run). Every binding row holds at every corner but the swing, which misses at ss_hot by 62 mV, and `signoff/pending` carries it with its worst figure.

### Convergence and bench times

Every deck of the project runs in ngspice's HSPICE compatibility mode, because the kit's start-up file and `signoff` both set `ngbehavior=hsa`. In that mode a `.dc` sweep solves every point as a cold operating point, and a cold start of this block needs gmin stepping at four of the five corners. The old open-loop swing bench therefore needed gmin stepping at nearly all of its 2600 to 3000 points at those corners. The swing bench now sweeps in a transient, which starts each time point from the last one, and its tolerances (`reltol=1e-6 vntol=1e-9 abstol=1e-14`) are held by a test that tightens them ten times on the block at tt and moves each edge by less than 0.5 mV. On the same netlist at ss_hot it read the edges at 0.4032 V and 1.3420 V, against 0.4035 V and 1.3412 V from the open-loop bench (`.venv/bin/python studies/convergence/swing_compare.py --corner ss_hot tt`, 2026-12-25). `studies/convergence/README.md` gives the runs that found the cause.

The run of `.venv/bin/python studies/convergence/bench_times.py --jobs 4` on 2026-12-25 ran every bench at every corner in one run, as it stood at commit f67d862 (before) and as it stands now (after). Before is the old bench on the Hdl21 netlist with quoted sizes, after is the current bench on the current netlist. Each figure is the CPU time in seconds of one ngspice run on one thread, model loading included. Every bench now stays under 60 s a corner, the start-up bench the closest at 50 s. The other benches also load in half the time, because ngspice keeps only the model bins that literal sizes pick.

| bench | form | tt | ss_hot | ss_cold | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|---|
| dc | before | 2.5 | 2.4 | 2.4 | 2.3 | 2.5 | 2.5 |
| dc | after | 1.1 | 1.1 | 1.2 | 0.9 | 1.1 | 1.2 |
| loop | before | 3.0 | 3.0 | 3.3 | 2.8 | 2.9 | 3.3 |
| loop | after | 1.5 | 1.6 | 1.8 | 1.3 | 1.6 | 1.8 |
| noise | before | 2.7 | 2.7 | 2.8 | 2.8 | 2.9 | 2.9 |
| noise | after | 1.3 | 1.3 | 1.4 | 1.1 | 1.3 | 1.4 |
| offset | before | 3.2 | 2.6 | 2.7 | 2.5 | 2.7 | 3.2 |
| offset | after | 1.1 | 1.1 | 1.2 | 0.9 | 1.0 | 1.2 |
| slew | before | 12.0 | 12.2 | 11.9 | 11.6 | 11.9 | 12.2 |
| slew | after | 10.2 | 10.8 | 10.5 | 10.3 | 10.7 | 10.8 |
| startup | before | 59.6 | 51.6 | 59.4 | 56.3 | 52.5 | 59.6 |
| startup | after | 44.5 | 44.5 | 49.1 | 50.3 | 45.2 | 50.3 |
| supply | before | 15.7 | 12.3 | 14.8 | 14.9 | 19.1 | 19.1 |
| supply | after | 3.5 | 3.6 | 3.8 | 2.8 | 3.6 | 3.8 |
| swing | before | 539.9 | 512.6 | 712.5 | 73.1 | 600.8 | 712.5 |
| swing | after | 5.5 | 5.4 | 5.5 | 5.5 | 5.3 | 5.5 |

The start-up bench has since been rewritten to start one copy of the block three times (see Start-up), and takes 11 to 14 s a corner on the extracted block.

## Start-up

`benches/startup.sp` starts one copy of the block three times, in unity feedback with its inputs at vicm. The first run starts at full supply with VP at VDD and VN at 0 V by `.ic`, so its beta-multiplier starts from zero current. The second ramps the supply from 0 V in 1 us and the third in 1 ms, with VP and VN at the 0 V that they have on a discharged supply. `alterparam` and `reset` set the supply between runs. One copy runs three times because three copies in one transient took six to seven times as long a time point as one. VN lies inside the bias cell (`v(xblock.xbias.vn)`), and VP is the block's net, because it is a port of `xBIAS`. On the extracted block both `signoff` and `msizer sim` reach VN under the name that the flat netlist keeps (`v(xblock.xbias_vn)`). ngspice ignores an initial condition on a node that does not exist with only a warning, and `signoff` voids such a run, so two tests run the bench on stand-ins, one with VN inside an `xBIAS` and one flat with VN as `xbias_vn`, and fail on that warning.

The bench prints the running supply current from an operating point at full supply, the time after each start (after the end of each ramp) when the supply current is back within 5 percent of that value for good, and the largest distance of OUT from its running value at the end of the three runs. The time is read at the first time point after the last one outside the band. A pulse source that drives nothing forces a time point every 200 ns for the 40 us after the supply is full, so a start-up within that window reads at most 200 ns late, while elsewhere the step may grow to 10 us. The output has 1 Gohm to ground, because OUT and INN float near zero supply and the time step collapsed there at ff_hot.

`signoff run` holds it at all five corners: stretch rows in `signoff/ota_fc.toml` print each figure in the specification table and make `signoff` run the bench, and goals bound their worst values on the extracted block (`spec.startup_fast_ramp` and the others: 20 us for each start-up, 10 mV for OUT, at least 50 uA of running current). While designing, run one corner:

```sh
signoff sim signoff/ota_fc.toml startup --corner ss_cold
```

The bench took 88 to 115 s a corner on the extracted block when it held three copies of the block with a 200 ns maximum step, and takes 11 to 14 s now (`signoff sim signoff/ota_fc.toml startup --corner C` at each corner on 2026-12-26, three at a time, on the layout of commit ab2f1ec). Every figure moved by less than 200 ns but the time after the fast ramp at ff_cold, 2.935 us before and 2.711 us now. Near that crossing the old samples stood 200 ns apart, and the last one outside the band, at -5.1 percent, read 195 ns late.

| corner | before (s) | after (s) | after the 1 us ramp (us) | after the 1 ms ramp (us) | from zero current (us) |
|---|---|---|---|---|---|
| tt | 106.0 | 11.1 | 2.994 | 0 | 2.998 |
| ss_cold | 88.5 | 13.6 | 4.200 | 0 | 3.985 |
| ss_hot | 103.7 | 12.7 | 3.079 | 0 | 3.056 |
| ff_cold | 111.6 | 11.9 | 2.711 | 0 | 2.662 |
| ff_hot | 115.0 | 11.4 | 2.200 | 0 | 2.214 |

The planted fault `startup_removed` (`tests/faults/startup_removed.patch`) leaves the branch out of the sizing, and its build remakes the netlist and every layout. `signoff` cannot catch a fault on a goal or a stretch row, so its command extracts the block and runs `msizer sim`, which runs the same bench on the extracted netlist at ss_cold and fails when a figure passes its bound:

```sh
signoff extract signoff/ota_fc.toml ota_fc
.venv/bin/msizer sim benches/startup.sp --netlist build/extracted/ota_fc.spice --corner ss_cold --max settle_zero_us=20
```

`msizer sim DECK` runs any bench of `benches/` on `build/ota_fc/ota_fc.spice`, or the netlist that `--netlist` names, at the corners you name, by default every corner of the specification that the sizing records (`--sizing`, default `build/ota_fc/sizing.json`), one folder and one thread a run, prints every `name = value` it prints, merges them into `build/ota_fc/results.json`, and exits 1 when a `--max` or `--min` bound is missed or a bound's figure is missing. On a netlist that holds one subcircuit, as an extraction writes it, it spells every probe of an inner net as that netlist names it, so `v(xblock.xbias.vn)` becomes `v(xblock.xbias_vn)`.

## Report

`msizer report` sets every figure that the sizer predicts against a simulation at every corner of the specification, of the extracted block where the sign-off's runs of it are given and of the schematic otherwise. Once `make size netlist` has written the sizing and the netlist, run it from the repository's root:

```sh
.venv/bin/msizer report
```

It writes `build/ota_fc/report.md` with three plots beside it. `report_loop.png` shows the loop gain and phase against frequency, one curve a corner. `report_noise.png` shows the input-referred noise density against frequency with each device group's part, and marks the predictions at 100 kHz. `report_swing.png` shows the open-loop gain against OUT and marks each corner's 6 dB window. The last lines of the run list every figure more than 25 percent from its prediction.

| option | meaning |
|---|---|
| `--sizing` | sizing file (default `build/ota_fc/sizing.json`) |
| `--netlist` | netlist of the block (default `build/ota_fc/ota_fc.spice`) |
| `--out` | folder of the report, its plots and its runs (default `build/ota_fc`) |
| `--corner` | corners to run, such as `--corner tt ss_hot` (default all of the specification's) |
| `--jobs` | ngspice runs at once (default one a core) |
| `--spec` | specification that names the corners, which must be the one the sizing records (default that one) |
| `--bench-runs` | the `spec` folder that `signoff run` leaves, such as `build/signoff/ota_fc/spec`, whose loop, noise, swing and dc runs the report reads instead of running them |
| `--op-points` | the points that `msizer op` keeps beside its table, such as `build/ota_fc/op.json`, which the report reads instead of running the operating point |
| `--extracted` | the extracted block that the sign-off's runs simulated once the block has its layout (default `build/signoff/ota_fc/netlists/ota_fc.spice`, where `signoff run` leaves it) |

Each corner takes seven ngspice runs, each in its own folder under `build/ota_fc/report_runs/` on one thread. The loop, swing and dc benches run unchanged, the same files that `signoff` runs. The loop bench writes `loop_curve.txt` and the swing bench `swing_curve.txt`, so every run of a bench leaves the curve that the report plots. The noise figures and each device group's share come from a copy of the noise bench that keeps every device's noise and writes it to `noise_devices.raw`. The bench itself does not, because that file is about 15 MB a run. The operating point is that of `msizer op`. The report runs on a copy of the netlist, and refuses a netlist whose fingers, widths or lengths differ from the sizing's.

When `signoff run` has just simulated the same netlist, you can give the report its runs with `--bench-runs build/signoff/ota_fc/spec`, as CI does. The report then reads the loop, noise, swing and dc figures and curves of every corner from `DIR/BENCH/CORNER/` and runs only the operating point, the two pole runs and the noise-share run. It refuses a missing corner folder, a missing `run.log`, `cells.spice` or curve file, and a figure that the log does not print or prints garbled. It also refuses a run whose `cells.spice` holds an `ota_fc` or `ota_fc_pair` whose ports or instance lines differ from the netlist's, comments, blank lines, case and spacing aside, and a run whose `run.sp` lacks a line of the current bench, which was made with an older bench. Once the block has its layout, `signoff` simulates the extracted block, and a run's `cells.spice` holds it flat, as one `ota_fc` and no cells. The report then holds that `ota_fc` to the one in `--extracted` in the same way, and refuses the run when the file is missing or holds another extraction. With `--op-points build/ota_fc/op.json` the report also reads the operating points that `msizer op` kept, with the SHA-256 of the netlist they were run on, and refuses them for another netlist, a missing corner or a missing value. The report says in its opening lines where its figures came from, and the last column of each table names the netlist that each figure was simulated on. The loop, noise, swing and dc figures are the extracted block's when the sign-off ran on it. The transconductances, the poles and the noise shares always come from the schematic, because they probe devices by their names and put a source inside the block, which the extraction renumbers and flattens.

| figure | prediction in `sizing.json` | simulation |
|---|---|---|
| gm of M1, M4, M7, M9 and M10 | `gm1`, `gm4`, `gm7`, `gm9`, `gm10` | the operating point's gm of the first finger times the finger count |
| unity-gain frequency, phase margin, gain | `ugf`, `pm_deg`, `gain_db` | the loop bench's `ugf_mhz`, `pm_deg` and `gain_db` |
| excess phase | 90 deg less `pm_deg` | 90 deg less the loop bench's `pm_deg` |
| folding pole, mirror pole | `fold_pole`, `mirror_pole` | the pole runs at F2 and X |
| swing edges and swing | `swing_low`, `swing_high`, `swing` | the swing bench's `swing_low_v`, `swing_high_v` and `swing_v` |
| input noise at 100 kHz | `noise_100k` | the noise bench's `vn_100k_nv` |
| shares of the input pair, the sinks and the current sources | `noise_shares` | the noise bench's per-device noise at 100 kHz |
| supply current | `supply` | the dc bench's `idd_ua` |

A pole run copies the netlist with an AC current source from ground into F2 or X inside `ota_fc`, holds the block in unity feedback at its operating point with 1 F from OUT to ground, writes |v(node)| from 10 kHz to 100 GHz at 100 points a decade, and reads the frequency where it falls to 0.707 of its peak, interpolated in log frequency and log magnitude. Neither node's impedance falls straight from its low-frequency value. At tt the impedance at F2 first rises by 24 percent near 30 MHz, because VBN2 has no AC ground and follows F2 through M7's gate-source capacitance. That at X rises to about twice its value near 300 MHz, because the current M10 returns through M8 lags by the charging of S1. A reading from the 10 kHz value, which the report took until `studies/pole_impedance/` showed the rise, lands 29 to 56 percent further out. With OUT free in unity feedback the reading from the peak moves by at most 6 percent. A node whose value moves more than 1 percent in the first decade, a curve that never falls 3 dB below its peak, and a missing or garbled curve file fail the run. For the noise shares, the noise bench's copy runs its `.noise` with a points-per-summary argument, so that ngspice keeps each device's output noise in the plot `noise1`. The report adds the noise power of every finger of M1 and M2, of M4 and M5, and of M10 and M11, and refers each sum to INP by the gain the bench itself uses, the ratio of its output to its input noise. What the three groups leave, from the cascodes, the tail and the bias, is listed below the noise table.

The report opens with a summary of the differences, figure by figure and corner by corner, and a table of every figure past 25 percent. A table for each group of figures follows, with these columns:

| column | meaning |
|---|---|
| figure | the predicted figure, with its unit |
| corner | the corner of the specification |
| predicted, ngspice R | the hand model's figure with the bias resistor that ngspice simulates |
| predicted, silicon R | the same with the resistor that silicon would have, whose xhigh_po body follows the kit's tc1 and tc2 |
| simulated | the figure from the run at the corner |
| difference (%) | the simulation less the ngspice-resistor prediction, in percent of the prediction, in bold with a ! past 25 percent either way |
| simulated on | the netlist of the run, `extracted` or `schematic` |

The report also names the netlist path, hdl21 or jinja2, from the netlist's header. A netlist without that line, a run that fails, a figure that a run does not print or prints garbled, a curve or noise file that is missing or short, a missing prediction and a missing section each stop the report with exit code 1 and a message that names what is missing. The last report and its runs are removed first, so a failed run leaves no report behind.

The run of `.venv/bin/msizer report --jobs 4` on 2026-12-26, which ran its own benches on the schematic of the default sizing, took 42 s while a sign-off ran beside it. (A report that read the sign-off's runs took 9 s on 2026-12-26, and on 2026-12-25 one that ran its own benches took 20 s, against 13 min 17 s with the old swing bench.) None of the 95 figures lies past 25 percent. The folding pole reads 2 to 19 percent and the mirror pole 14 to 19 percent above its prediction, where the report had read them 91 to 112 and 37 to 49 percent above before the pole reading and the folding-node capacitance were corrected (`studies/pole_impedance/`). The supply current agrees within 0.7 percent at every corner, since the sizer reads the bias mirrors at their own drain voltages, and the transconductances of the amplifier's devices within 2.1 percent.

| figure | corner | predicted, ngspice R | simulated | difference (%) |
|---|---|---|---|---|
| folding pole (MHz) | ss_cold | 147.1 | 175.7 | +19.4 |
| folding pole (MHz) | ff_hot | 239.3 | 243.1 | +1.6 |
| mirror pole (MHz) | ss_hot | 299.8 | 355.5 | +18.6 |
| mirror pole (MHz) | ff_cold | 382.3 | 435.5 | +13.9 |
| unity-gain frequency (MHz) | ss_cold | 27.77 | 24.88 | -10.4 |
| supply current (uA) | ff_hot | 329.2 | 329.0 | -0.0 |
| gain (dB) | ff_hot | 63.78 | 62.09 | -2.6 |
| input noise at 100 kHz (nV/rtHz) | ss_hot | 19.56 | 19.05 | -2.6 |
| swing (V) | ss_hot | 0.9153 | 0.9375 | +2.4 |
| phase margin (deg) | ff_cold | 71.36 | 69.78 | -2.2 |

Read on the extracted block, as CI reads it (`msizer report --bench-runs build/signoff/ota_fc/spec --op-points build/ota_fc/op.json` after the sign-off run of 2026-12-26), one of the 95 figures lies past 25 percent, the excess phase at ff_hot, 18.07 deg against 14.24 deg predicted (+26.9 percent). The unity-gain frequency reads 13 to 17 percent under its prediction, where the schematic read 10 percent under at worst, and the phase margin 3 to 5 percent under, because the hand model holds no wiring capacitance (see The extracted block).

## Planted faults

`signoff run` plants each fault of `signoff/ota_fc.toml` in a copy of the project, rebuilds what it touches, and requires a check that passes on the clean copy to fail on the planted one.

| fault | patch | rebuilds | must fail |
|---|---|---|---|
| `startup_removed` | the start-up branch left out of the sizing | `make size netlist layout` | `signoff extract` of the block and `msizer sim` on the start-up bench at ss_cold on the extracted netlist |
| `input_pair_min_length` | the input pair cut to 0.15 um in the specification | `make size netlist layout` | the dc_gain row on the extracted block |
| `cascode_widened` | M6 and M7 made eight times wider in the sizing | `make size netlist layout` | the phase_margin row on the extracted block |
| `pair_ntap_ring_gap`, `pair_ptap_ring_uncontacted` | a gap in the n-tap ring of every PMOS region, an outer p-tap ring without contacts | the pair's layout and the top level | the guard-ring check on the block |
| `nfold_ptap_ring_gap` | a gap in the p-tap ring of every NMOS region, which opens the ring around the lowest sink array | the layout of `ota_fc_nfold` and the top level | the guard-ring check on the block |
| `bias_resistor_short` | RB1 drawn and written at 90 percent of the sizing's length by the bias cell's data, so the cell's layout and schematic agree (80 percent of 0.6 um would be shorter than the kit's generator draws) | the schematic and the layout of `ota_fc_bias`, the block's netlist and the top level | `signoff extract` of the block and `msizer check-resistors --instance xBIAS` |
| `noise_model_cascode_gm` | the noise model refers the drain noise to the input through the NMOS cascode's gm instead of the input device's | nothing; the sweep sizes its own points | `msizer sweep` |

In the run of `signoff run signoff/ota_fc.toml --only faults` on 2026-12-25, on the sizing of attempt 1, every fault was caught. The 0.15 um pair read 55.7 to 59.3 dB of gain, against 56.0 to 59.3 dB that the hand model predicted. The wide cascodes read 63.4 deg of phase margin at ff_cold and 67.0 deg or more elsewhere, 4.5 to 5.9 deg under the clean block at each corner, where the hand model predicted 6 to 7.5 deg. At that time the pair's layout generator needed 0.5 um for the gate contacts, so the fault rebuilt only the netlist. The layout engine now draws the pair at 0.15 um, with the diffusion broken between units of two gates, and the fault's build redraws it (DRC and LVS passed on 2026-12-26 in a `signoff run --only drc,lvs` of a configuration that held only the pair, drawn and netlisted with `--l 0.15`). On the default sizing (attempt 2) the full `signoff run signoff/ota_fc.toml` of a clean-clone CI run on 2026-12-25 caught the 0.15 um pair on 54.3 to 57.1 dB and the wide cascodes on 51.0 to 59.6 deg, every corner past its bound. Before `noise_model_cascode_gm` was added, the sweep's own sizings predicted with the fault's noise model put 29 of the 30 points past 25 percent, from 24 to 71 percent under the simulated noise. The clean-clone CI run of 2026-12-25 caught it: the sweep on the planted copy held the noise within 25 percent on 1 of the 30 points, the largest difference -70 percent, and printed `msizer sweep: agreement failed`.

In the `signoff run signoff/ota_fc.toml` of 2026-12-26 on commit 956099e (with the goals and pending list of the next commit), the first with the top level, every fault was caught with its layout remade. On the extracted block the 0.15 um pair read 54.0 to 56.8 dB of gain, and the wide cascodes 54.4 to 61.7 deg of phase margin, every corner past its bound. The block without its start-up branch never started at ss_cold (each settle time read the bench's ceiling of about 1e6 us, and OUT ended 849 mV off). The ring faults failed the check on the block as on their own cells, and the short RB1 read -20.16 percent through `xBIAS`.

In the `signoff run signoff/ota_fc.toml` of 2026-12-26 on the default sizing with its 0.6 um RB1, every fault was caught again. On the extracted block the 0.15 um pair read 53.97 to 56.96 dB of gain, and the wide cascodes 54.22 to 61.67 deg of phase margin, every corner past its bound. RB1 drawn at 90 percent read -10.51 percent through `xBIAS` (`msizer check-resistors` on the planted copy, the same day).

## Agreement sweep

`msizer sweep` (part of `make`) holds the hand model against ngspice over a spread of designs. It sizes 30 points from the default specification on a fixed grid, netlists each, and simulates each at tt on the schematic with the loop and noise benches and an operating point. Each point runs in its own folder under `build/sweep/` with one thread a run, and as many points run at once as there are cores (`--jobs` sets fewer).

| axis | values |
|---|---|
| current budget | 190, 220 and 250 uA |
| load and cascode length | 2 pF with the default cascodes, 1 pF with both cascodes at L = 1 um |
| fold ratio (cascode-branch over input current) | 1.2, 1.65, 2.1, 2.55 and 3.0 |

Every point aims at 24 MHz at its weakest corner, in place of the default's own extra capacitance, and gm1 over the NMOS cascode's gm spans 0.27 to 0.71 over the grid. The budgets are currents drawn at tt, and 250 uA is the largest that keeps every point's supply current at its worst crossing under 400 uA. The sweep compares four figures: gm1 (the operating point's gm of M1 times its fingers), the unity-gain frequency, the excess phase (90 deg less the phase margin) and the input noise at 100 kHz. A figure agrees at a point when the prediction lies within 25 percent of the simulation, and the sweep passes when each figure agrees on at least 24 points. A point that fails to size or simulate, or a figure that is missing or not a finite number, fails the sweep and never counts as agreement. It writes `build/sweep/sweep.md` with every point and every miss, and `sweep.json`, and exits with 1 and the line `msizer sweep: agreement failed` when it fails.

The sweep keeps its result while its inputs are unchanged. `sweep.json` carries a stamp over every `.py` and `.j2` file of the package, the specification and its limits file, the loop and noise benches, the Hdl21 venv's versions, the tables' own stamps, the kit's model files, the ngspice version and the grid; when the stamp is equal and every point has its result, the sweep prints `msizer sweep: inputs unchanged since build/sweep/sweep.json; reading its result` and judges the stored figures again, so a stored failure still fails. A changed input or a missing, garbled or stamp-less `sweep.json` runs every point, and `--force` runs every point anyway.

The run of `.venv/bin/msizer sweep --jobs 5` on 2026-12-26 passed:

| figure | points within 25 percent | largest difference |
|---|---|---|
| gm1 | 30 of 30 | +1 percent (i250_standard_f3) |
| unity-gain frequency | 30 of 30 | +9 percent (i250_high_gain_f1.2) |
| excess phase | 30 of 30 | -13 percent (i190_standard_f3) |
| input noise at 100 kHz | 30 of 30 | +5 percent (i250_high_gain_f3) |

The excess phase had read up to 20 percent high before the folding-node capacitance was corrected (finding V4 of the design review). It now reads up to 13 percent low, because the model holds the cascode gate lines at AC ground.

The run of 2026-12-25, before the sizer read each mirror at its own drain voltage, had put gm1 up to 9 percent and the unity-gain frequency up to 18 percent high.

The first run of the same grid put the excess phase within 25 percent on only 15 points: every point with 1 um cascodes read 31 to 32 percent high. The hand model had taken the pole at M9's source as a whole pole, although only the mirrored half of the signal passes M9, so it now comes with a zero at twice its frequency, as the mirror pole does. The model also now counts the inverting input's gate capacitance on OUT, which the unity-feedback loop adds and which had left its unity-gain frequency 25 to 42 percent high on the default sizing. 

As a benchmark rather than a timed test, `time .venv/bin/msizer sweep --jobs 5` took 1 min 50 s of wall time on this machine's 8 cores on 2026-12-26, with 4 min 18 s of user time. For the tables, `python studies/table_speed/run.py` sets `msizer tables` against a plain loop that starts ngspice once a bias point in the same run, and gave a ratio of about 120,000 (section gm/ID tables).

## Cells and their layout

Every device of the block is drawn in one of five cells, each of which passes DRC, LVS and extraction on its own. The top level of `ota_fc` places and routes them (see The top level below).

| cell | devices | ports | drawn as |
|---|---|---|---|
| `ota_fc_pair` | input pair M1, M2 | INP, INN, D1, D2, TAIL, VSS | one common-centroid array in an n-well on TAIL |
| `ota_fc_nfold` | sinks M4, M5 and NMOS cascodes M6, M7 | F1, F2, X, OUT, VBN, VBN2, VSS | common-centroid sink arrays and a mirrored cascode array, in a p-tap ring on VSS |
| `ota_fc_pload` | tail M3, PMOS cascodes M8, M9 and mirror devices M10, M11 | TAIL, VP, X, OUT, VBP2, VDD, VSS | a tail array, a common-centroid mirror array and a mirrored cascode array, in an n-well on VDD |
| `ota_fc_bias` | beta-multiplier MB1 to MB4, leg devices MB5 to MB10 (and MB11, MB12 with replica stacks), start-up MS1 upward, resistors RB1 and RB2 | VP, VBN, VBN2, VBP2, VDD, VSS | interdigitated NMOS arrays and a resistor chain in a p-tap ring on VSS, below interdigitated PMOS arrays in an n-well on VDD |
| `ota_fc_cap` | MIM units of the load (CL) and of the extra capacitance (CX) | OUT, VSS | a near-square array of `cap_mim_m3_1` units on one metal3 bottom plate (VSS), top plates joined on metal4 (OUT) |

`msizer layout --cell CELL` (part of `make layout`) writes `build/CELL/CELL.tcl` from `build/ota_fc/sizing.json`, runs it in Magic and writes `build/CELL/CELL.gds`. `msizer netlist --cell CELL` writes the cell's schematic, `build/CELL/CELL.spice`, from the same parameters.

### The layout engine

`milliamp_sizer/layout.py` draws every transistor cell from data: the devices with their nets, the resistors, and groups of devices in one of four styles. The engine, not the cell, decides where each finger, strip, bus and ring goes. `milliamp_sizer/mim.py` draws the MIM array.

| style | rows |
|---|---|
| `centroid` | two devices of one source, ABBA over BAAB, where each letter is a unit of two fingers that share their drain |
| `mirror` | two devices of equal size, the first in the top row and the second in the bottom row |
| `split` | one device shared out over both rows |
| `interdigitated` | devices of one size and any finger counts, each shared out evenly over the rows, with each row mirrored about its middle. Devices of one finger each keep their order, so a series stack shares its strips. |

A group is drawn as one or more arrays. An array is a bottom row, a channel of metal2 drain buses and a top row, each row built from one-finger cells of the kit's Magic generator for the device's own model, so a low-threshold device gets its implant. Neighbouring fingers share a diffusion strip where its net allows. Elsewhere, and between gate contacts of two nets that would stand closer than the poly spacing (under 0.25 um), the diffusion is broken. Each row ends in a dummy finger at each side with every terminal on the body net. It shares the end strip when that strip is the body net and stands apart otherwise. The drains drop on metal1 to their buses, and a net that both rows drain into is joined by a metal1 jumper at the channel's left end. The gates are collected on metal1 buses outside each row and joined on metal2. A group is spread over as many arrays as keep its rows under 60 um. Nets that several arrays share run on metal3 risers at the right. The inner ring (an n-tap ring on the body net inside the n-well, or a p-tap ring for an NMOS cell) runs a tap across the cell between arrays, so that no diffusion stands farther than 15 um from a tap. An n-well cell also has a p-tap ring with metal1 on VSS around its well. A cell of both kinds (`ota_fc_bias`) is drawn as two such regions, the NMOS region at the bottom in a p-tap ring whose top side is also the bottom side of the n-well region's outer p-tap ring, and the metal3 risers run through both. Every port is labelled on metal in the top cell.

The resistors of a cell are drawn in its NMOS region as one chain from the body net, each resistor in straight vertical segments of the kit's Magic generator (guard ring off) of at most 10 um, joined alternately at the top and the bottom in metal1. The segment lengths are on a 10 nm grid and add up to the resistor's length exactly, because the generator centres each body and a half-length off the 5 nm grid would move its ends. The chain's first segment is tied to the ring in metal1, and its last end runs on metal2 to its net's riser. In the default bias cell RB2 (143.62 um) is fifteen segments of 9.57 um and 9.58 um, and RB1 one segment of 0.6 um. No segment is bent, because the generator's bends extract 0.525 um short each.

The engine refuses, with a message that names the cause:

- a common-centroid pair whose finger count is no multiple of 4 (or of 4 times its array count),
- a finger outside the tables' bin of 5 um to 7 um, or a start-up device, which no table sizes, under the kit's 0.42 um,
- a resistor shorter or narrower than the kit's generator draws (0.5 um of res_xhigh_po_0p35, whose width is fixed at 0.35 um, and 2.1 um by 0.42 um of res_generic_nd), off the 0.01 um grid, or not in one chain from the body net,
- a MIM unit side outside the kit's 2 um to 30 um,
- a model that the tables do not hold, one of the wrong polarity for the cell's well, or a group that mixes NMOS and PMOS,
- a port with no metal to carry its label, and two arrays that would overlap.

The sizer gives the common-centroid pairs, the input devices and the mirror devices M10 and M11, a multiple of four fingers. The sinks are a whole number of mirror units, which the sizer does not round to four, so a sizing whose sink count is no multiple of 4 cannot be drawn.

In the `signoff run signoff/ota_fc.toml` of 2026-12-26 on the default sizing, the five cells and the block passed DRC, LVS and extraction. The size and the fingers are those that `msizer layout` printed in the `make` before it, and the area and the wiring capacitance those that `signoff run` printed. Each transistor cell is wider than before the top level by its port risers.

| cell | size (um) | area (um2) | fingers and dummies | wiring (fF) |
|---|---|---|---|---|
| `ota_fc_pair` | 59.21 x 26.65 | 1599 | 112 and 4 | 408 |
| `ota_fc_nfold` | 70.61 x 76.66 | 5450 | 140 and 16 | 445 |
| `ota_fc_pload` | 52.39 x 60.11 | 3177 | 133 and 12 | 654 |
| `ota_fc_bias` | 60.56 x 104.50 | 6370 | 26 and 20, two resistors in 16 segments | 625 |
| `ota_fc_cap` | 48.86 x 47.32 | 2312 | four MIM units | 229 |
| `ota_fc` | 295.63 x 113.60 | 33647 | all of the above | 2462 |

The bias cell stacks each array and the resistor chain in a band as wide as its widest array, the 13-finger NMOS core, so much of its area lies empty beside the narrow arrays of one or a few fingers. Of the MIM array's wiring, 186 fF lies between OUT and VSS, where Magic counts the metal4 top-plate wiring over the metal3 bottom plate of each unit.

### The input pair

`ota_fc_pair` holds M1 (gate INP, drain D1) and M2 (gate INN, drain D2) of the model that the sizing gives M1. A sizing that gives M2 another model or size is refused. In the default sizing each is 56 fingers of 6.92/0.5 um.

| port | function |
|---|---|
| INP, INN | gates of M1 and M2 |
| D1, D2 | drains of M1 and M2 |
| TAIL | common source, n-well and n-tap ring |
| VSS | p-tap ring |

You can draw a different size of the pair with the same command, which takes what you do not give from the sizing:

```sh
.venv/bin/msizer layout --fingers 8 --finger-w 5 --l 0.5 --out build/pair_8x5
.venv/bin/msizer netlist --cell ota_fc_pair --fingers 8 --finger-w 5 --l 0.5 --out build/pair_8x5
```

The finger count must be a multiple of 4 and the finger width within the tables' bin, both on a 0.01 um grid. The gate length may go down to the kit's shortest for the model (0.35 um for `pfet_01v8_lvt`, 0.15 um for the others), so the `input_pair_min_length` fault redraws the pair at 0.15 um. The schematic takes any of the four devices, and the layout refuses an nfet, because the pair is drawn in an n-well.

### The bias cell

`ota_fc_bias` holds every bias and start-up device of the sizing and the two bias resistors. The devices that set a current ratio share an array, so each mirror output is drawn beside the diode it copies.

| array | devices | matched as |
|---|---|---|
| NMOS core | MB1, MB2 (K times MB1), MB9 (VBP2 leg sink) and MS2 (start-up pull-down), all one unit finger of MB1 | interdigitated with dummies, MB1 at the middle of the top row and MB2 around it |
| PMOS mirror | MB3 (diode), MB4, MB5 (VBN leg source) and MB7 (VBN2 leg source) | interdigitated with dummies |
| single devices | MB6 (sink diode), MB8 and MB10 (cascode-leg diodes), MB11 and MB12 (replica stacks), MS1 (start-up injector) | one array each, with dummies |
| pull-up stack | MS3 upward, in series from VDD to ST | one array, in stack order |
| resistor chain | RB2 in twelve segments, then RB1 | straight segments joined in metal1 |

The NMOS arrays and the resistors lie in the p-tap ring at the bottom, and the PMOS arrays in the n-well above. The start-up injector and the pull-ups have 0.42 um fingers, the kit's narrowest, which no table sizes, so the engine holds the start-up devices to the kit's minimum instead of the tables' bin.

### The top level

`msizer layout --cell ota_fc` (the last step of `make layout`) places the five cells that `make layout` drew and routes every net between them. It takes each cell's outline and pins from the same sizing, so another sizing gives another placement. It writes `build/ota_fc/ota_fc.tcl`, runs it in Magic, and writes `build/ota_fc/ota_fc.gds` with each cell under its instance name in the netlist (`xPAIR`, `xNFOLD`, `xCAP`, `xPLOAD`, `xBIAS`).

The cells stand in one row, 1 um apart with their bottom edges on one line, in the order `ota_fc_pair`, `ota_fc_nfold`, `ota_fc_cap`, `ota_fc_pload` and `ota_fc_bias`, so that each cell shares most of its nets with its neighbours. Every cell brings its ports to its bottom edge. A transistor cell carries each port on a metal3 riser down to that edge, and its ring's net (VSS) is the bottom side of its outer ring on metal1. The MIM array carries OUT on its metal4 top-plate bus along the bottom edge and VSS on a metal1 tab. A channel under the row holds one metal4 track for each net, 0.5 um wide and 0.5 um apart, and nets whose runs do not overlap share a track. Each pin drops to its track on a metal3 stub with a via3. VDD runs on a 2 um metal4 strap under the tracks, and VSS on a 2 um metal1 strap along the row's bottom edge, which every cell's ring abuts.

| track | nets, left to right |
|---|---|
| 0 (top) | OUT, which the capacitor's bus meets directly |
| 1 | F1, X, VBP2 |
| 2 | F2, VBN |
| 3 | INN, VBN2 |
| 4 | INP, VP |
| 5 | TAIL |

F1 and F2 run on neighbouring tracks over the same 71.8 um from the pair's risers to the sinks' risers, and X joins the cascodes in `ota_fc_nfold` to the mirror in `ota_fc_pload` on one track. S1 and S2 stay inside `ota_fc_pload`. Only the channel, below the row, carries metal3 and metal4 between cells, so nothing but the capacitor array's own plates lies over it. The top cell labels VDD and VSS on their straps and INP, INN and OUT on their tracks, all at its left edge, and labels every inner net on its track, so that a bench under a layout fault can still probe it.

The top level refuses, with a message that names the cause, a pin off its cell's bottom edge, a signal pin on another layer than metal3 or metal4, a port of the block that no cell brings out, and a placement that puts OUT on another track than the top one.

## The extracted block

`signoff run` extracts the whole block with its wiring capacitance and runs every bench of the specification on that netlist at the five corners. The table gives every row at every corner as the schematic's figure over the extracted block's. The extracted figures come from a `signoff run signoff/ota_fc.toml` of the default sizing on 2026-12-26, and the schematic's from `signoff sim signoff/ota_fc.toml BENCH --schematic` for each bench on the same netlist and day, set side by side by `studies/extracted/compare.py`.

| row | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| dc_gain | dB | 61.54 / 61.54 | 60.87 / 60.87 | 60.79 / 60.79 | 62.11 / 62.11 | 62.09 / 62.09 |
| ugf | MHz | 28.53 / 26.3 | 24.88 / 23.12 | 23.35 / 21.69 | 38.13 / 34.83 | 34.85 / 31.81 |
| phase_margin | deg | 74.05 / 72.51 | 73.27 / 71.87 | 76.27 / 74.65 | 69.78 / 68.3 | 73.74 / 71.93 |
| input_noise | nV/rtHz | 15.62 / 15.62 | 13.33 / 13.33 | 19.05 / 19.05 | 12.27 / 12.27 | 17.72 / 17.72 |
| supply_current | uA | 249.4 / 249.4 | 193 / 193 | 271.3 / 271.3 | 240 / 240 | 329 / 329 |
| output_swing | V | 1.134 / 1.134 | 1.155 / 1.155 | 0.9375 / 0.9375 | 1.298 / 1.298 | 1.068 / 1.068 |
| offset | mV | 1.805 / 1.717 |  |  |  |  |
| slew | V/us | 17.96 / 15.67 | 12.96 / 11.38 | 16.44 / 14.7 | 20.65 / 17.66 | 25.57 / 22.12 |
| psrr | dB | 55.88 / 52.57 | 53.66 / 50.43 | 54.9 / 51.67 | 57.51 / 54.35 | 58.27 / 55.05 |
| integrated_noise | uVrms | 16.91 / 16.91 | 14.39 / 14.39 | 20.41 / 20.41 | 13.39 / 13.39 | 19.17 / 19.17 |
| startup_fast_ramp | us | 2.612 / 2.893 | 3.6 / 4.06 | 2.8 / 3 | 2.416 / 2.641 | 1.946 / 2.2 |
| startup_slow_ramp | us | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| startup_zero_current | us | 2.648 / 2.918 | 3.4 / 3.8 | 2.8 / 3 | 2.385 / 2.6 | 2.096 / 2.241 |
| startup_output | mV | 8.136e-05 / 8.135e-05 | 0.000472 / 0.0004721 | 0.0003097 / 0.0003073 | 0.0002881 / 0.0002881 | 0.0004055 / 0.0004031 |
| startup_running_current | uA | 249.4 / 249.4 | 193 / 193 | 271.3 / 271.3 | 240 / 240 | 329 / 329 |

The layout leaves the gain, the noise, the supply current and the swing where they were, within 0.01 percent. It lowers the unity-gain frequency by 7 to 9 percent, the phase margin by 1.4 to 1.8 deg, the slew rate by 11 to 15 percent and the rejection of supply ripple by 3.2 to 3.3 dB. Every binding row but the swing holds on the extracted block. The swing also fails at the hot crossings at 1.71 V, lowest at ss with low resistors and capacitors, where it is under the ss_hot figure. The unity-gain frequency is worst at ss_hot (21.69 MHz against at least 20 MHz) and the phase margin at ff_cold (68.30 deg against at least 65 deg). With the res_xhigh_po body scaled for silicon's temperature coefficient (`studies/tc_scaled/`), every binding row but the swing holds at ss_cold, ss_hot, ff_hot and the six crossings of that study, and the unity-gain frequency is lowest at ff, 1.71 V, -40 C with high resistors and capacitors (20.67 MHz). The start-ups take up to 0.46 us longer, and each stays within 4.06 us. The block measures 295.6 x 113.6 um, 33647 um2 in the same run.

### Capacitance of the signal nodes

`msizer nodecap` reads the extracted block, sums the wiring capacitance at each node of the hand model and sets it beside the capacitance that the sizer assumed there. It checks every sum with a second computation, an ngspice AC run of the netlist's capacitors alone at 1 MHz with 1 V on the node and every other net held at AC ground, and fails when the two differ by more than 0.5 percent. It then adds each node's wiring to the hand model and prints what that costs in phase margin or unity-gain frequency, at tt and at the corner where the row is worst. Run it after `signoff extract signoff/ota_fc.toml ota_fc`:

```sh
.venv/bin/msizer nodecap
```

It writes `build/ota_fc/nodecap.md`. `--extracted`, `--sizing`, `--corner`, `--model` and `--out` take other inputs and another corner. The run in `make` on 2026-12-26 on the netlist of the sign-off run above printed:

| node | net | assumed (fF) | added by the layout (fF) | largest couplings (fF) | cost where the row is worst |
|---|---|---|---|---|---|
| F1 | `f1` | 1473.0 | 219.1 | F2 59.0, TAIL 50.4, VSS 29.9 | -1.62 deg at ff_cold |
| F2 | `f2` | 1473.0 | 249.0 | TAIL 64.0, F1 59.0, VSS 57.1 | -1.84 deg at ff_cold |
| X | `x` | 403.5 | 138.9 | S1 25.5, OUT 20.4, VDD 20.3 | -1.04 deg at ff_cold |
| S1 | `xpload_s1` | 576.4 | 63.2 | X 25.5, VDD 17.9, VBP2 12.5 | -0.31 deg at ff_cold |
| S2 | `xpload_s2` | 576.4 | 71.8 | OUT 23.3, VDD 22.0, VBP2 11.6 | -0.35 deg at ff_cold |
| TAIL | `tail` | none, no pole in the model | 408.5 | VSS 171.2, F2 64.0, F1 50.4 | none |
| OUT | `OUT` | 4627.3 | 311.5 | VSS 201.9, S2 23.3, X 20.4 | -1.43 MHz at ss_hot |
| all | | | | | -1.76 deg at ff_cold, -1.43 MHz at ss_hot |

The assumed figures are the sizer's at tt under ngspice's resistor (`c_fold`, `c_mirror`, `c_source` and `c_out` in `sizing.json`), which hold the devices' capacitance and, on OUT, the 2 pF load and the extra MIM capacitance, while the layout's figure is wiring alone. Device junctions are in the device models and not in it. F1 and F2 share the model's one folding pole, and S1 and S2 its one cascode doublet, so each of their rows moves that pole as if both sides carried the node's wiring. One side alone costs about half its row. The estimate of all nodes together, 1.76 deg of phase margin at ff_cold and 1.43 MHz at ss_hot, sits beside the 1.48 deg and 1.66 MHz that the extracted block lost in simulation at those corners. Most of OUT's wiring is the capacitor array's own metal4 over its metal3 bottom plate. TAIL carries the pair's risers and the longest track of the channel, 171 um from the pair to the tail device in `ota_fc_pload`.

### Area

`signoff run` measures the block at 33647 um2, against 10000 um2 in the specification's stretch row. The five cells alone take 18908 um2 (1600, 5450, 2312, 3177 and 6370 um2 for the pair, the sinks, the capacitor array, the load and the bias cell), and the row wastes the space above its shorter cells, because the bias cell stands 104.5 um tall and the pair 26.7 um. Two rows of cells would pack them tighter: the pair over the sinks (70.6 um wide), the load over the capacitor array (52.4 um wide) and the bias cell beside them come to 185.6 um by 108.4 um, and with a channel under each row (9.1 um each, as now) about 23500 um2, 30 percent less than the single row. Even so the cells alone exceed the stretch limit 1.9 times, so the stretch row needs a smaller sizing, above all a denser bias cell, whose arrays of one or a few fingers stand in a band as wide as its 13-finger core.

## Hand-over views

`msizer views` (part of `make`) writes the views that you need to use `ota_fc` in a larger design into `build/views/`, and the same files are committed in `views/`. signoff's rebuilt check holds the committed files to the ones that CI builds, so after a change of the block you must copy them over (`cp build/views/ota_fc.* views/`). Each says in its first lines that it is generated and by which command.

| view | contents |
|---|---|
| `views/ota_fc.sym` | xschem symbol with pins VDD, VSS, INP, INN and OUT in the order of the netlist's `.subckt ota_fc`, whose instance line calls the subcircuit `ota_fc` |
| `views/ota_fc.lef` | LEF abstract that Magic writes from the top cell (`lef write -hide`): each port a pin on its own metal at the block's left edge, and everything else an obstruction |
| `views/ota_fc.va` | Verilog-A behavioural model `ota_fc_va`, fitted to the extracted block's bench figures at each of the five corners, which its `corner` parameter selects (0 tt, the default, 1 ss_hot, 2 ss_cold, 3 ff_hot, 4 ff_cold) |

To use the symbol, put `views/` on xschem's library path (or place `views/ota_fc.sym` by its path) and include the block's netlist, `build/ota_fc/ota_fc.spice` or the extracted `build/extracted/ota_fc.spice`, in the testbench. The symbol is a primitive, so xschem writes only the instance line, such as `xdut vdd 0 inp inn out ota_fc`, and no subcircuit of its own. A test places the symbol in a testbench schematic, netlists it with xschem in batch, and holds the instance line to the netlist's port order. The LEF is named on the `ota_fc` cell of `signoff/ota_fc.toml`, so signoff's lef check holds it to the layout.

### The behavioural model

`ota_fc_va` simulates the block in a fraction of a second a bench. Its ports are VDD, VSS, INP, INN and OUT, in the netlist's order.

| part | modelled as | fitted to |
|---|---|---|
| input stage | a transconductance gm that limits at the tail current, `itail * tanh(gm * vid / itail)`, with vid = V(INP, INN) + `vos` | the unity-gain frequency, and the slew of the slew bench's step |
| non-dominant poles | the folding pole, then the mirror pole with its zero at twice it, in the sizer's ratios at that corner and moved together | the phase margin |
| output | the output conductance gout and capacitance cout, the sizer's output capacitance with the extracted wiring of OUT | the gain at 10 Hz, gm / gout |
| swing | an output conductance that grows by exp((V(OUT) - vhigh) / 20 mV) and exp((vlow - V(OUT)) / 20 mV), so that the gain falls to half at vlow and vhigh | the swing bench's edges |
| noise | input-referred white and 1/f noise | the noise bench at 1 kHz and 100 kHz |
| supply | a constant current from VDD to VSS | the dc bench's supply current |

`msizer views` runs the loop, noise, swing, slew and dc benches on the extracted block, `build/extracted/ota_fc.spice`, at every corner (about 25 s with one run a core), keeps their figures in `build/views/extracted.json` with the SHA-256 of the netlist, the benches, their runner and the corners, and fits the model at each corner. While those inputs are unchanged it reads the figures back instead of running the benches again. To use the model in ngspice, compile it with OpenVAF and load the library before the netlist is read, in `.spiceinit` (`osdi build/model/ota_fc.osdi`) or in a `.control` block (`pre_osdi build/model/ota_fc.osdi`):

```sh
openvaf views/ota_fc.va -o build/model/ota_fc.osdi
```

```spice
.model ota_fc_model ota_fc_va corner=0
.subckt ota_fc VDD VSS INP INN OUT
nmodel VDD VSS INP INN OUT ota_fc_model
.ends ota_fc
```

`msizer model-check` (part of `make`) compiles the model into `build/model/`, runs the same five benches on it at tt and at each corner where a figure of the extracted block is worst, and sets every figure beside the block's. It writes the table to `build/model/model_check.md` and fails when a figure passes its tolerance: 0.5 dB of gain, 5 percent of unity-gain frequency, 3 deg of phase margin, 10 percent of noise at 100 kHz, 20 mV at each swing edge, 10 percent of slew and 2 percent of supply current. It also fails on a missing or uncompilable model, missing extracted figures, and a figure that a run does not print. Each figure is one that the model was fitted to at that corner, so the comparison holds the model's form and its fit through the benches, not a prediction. The planted fault `model_cout_doubled` doubles the model's output capacitance after the fit, which halves its unity-gain frequency and slew, and must fail it.

In the `make` of 2026-12-26 on the default sizing, `msizer model-check` held every figure at all five corners, and the sign-off run that followed passed the lef check and caught the fault `model_cout_doubled`. The largest difference of each figure:

| figure | corner | model | extracted block | difference | tolerance |
|---|---|---|---|---|---|
| gain (dB) | ff_cold | 62.105 | 62.105 | -0.00001 | 0.5 |
| unity-gain frequency (MHz) | ss_hot | 21.698 | 21.690 | +0.04 % | 5 % |
| phase margin (deg) | ss_cold | 71.865 | 71.871 | -0.005 | 3 |
| noise at 100 kHz (nV/rtHz) | tt | 15.621 | 15.621 | 0.00 % | 10 % |
| swing low edge (V) | ff_cold | 0.30504 | 0.30457 | +0.0005 | 0.02 |
| swing high edge (V) | ff_hot | 1.4822 | 1.4817 | +0.0004 | 0.02 |
| slew (V/us) | ff_hot | 21.926 | 22.123 | -0.89 % | 10 % |
| supply current (uA) | tt | 249.38 | 249.38 | 0.00 % | 2 % |

The model leaves out the input capacitance and input current, the input common-mode range, common-mode and supply rejection, the cascode doublet at S1 and S2, any difference between the rising and the falling slew, the output's current limits beyond the tail current, temperature and supply between the five corners, mismatch (only the `vos` parameter, 0 by default), start-up and the shape of the noise beyond white and 1/f.

## Guard-ring check

`layout/check_guard_ring.py` reads a GDS with KLayout. It takes the PMOS gates one n-well at a time, because each well is its own net (the pair's well is on TAIL, the others on VDD). Each well fails unless one closed ring of n-tap diffusion with contacts in that well surrounds all of its gates and a closed ring of p-tap diffusion with contacts surrounds that ring. Wells may share the outer ring. Gates of one well split between two n-tap rings fail, and so does an n-tap ring that also holds another well's gates. Every NMOS gate must lie inside at least one closed p-tap ring with contacts. A ring that a tap crosses counts as closed when its holes hold the gates. Every message names the well or the gates it concerns. `make check-guard-ring` runs it on the four cells that hold MOS devices, and not on `ota_fc_cap`, and then on the whole block, where it finds three n-wells (the pair's on TAIL, the load's and the bias cell's on VDD), each in its own n-tap ring inside its own p-tap ring. You can also run it on one cell directly:

```sh
$PYTHON_EXE layout/check_guard_ring.py build/ota_fc_nfold/ota_fc_nfold.gds --cell ota_fc_nfold
```

A ring counts as contacted where every part of it lies within `--max-gap-um` (1 um by default) of a contact, measured as a DRC sizing of each contact, so a straight stretch between two contacts may be up to twice that long. The check exits 0 on a pass, 1 on a failed ring and 2 when it cannot run, for example on a missing or unreadable file or a cell with no gate.

## Bias resistor check

The bias current follows the resistance of RB1 and RB2. The sign-off match holds their drawn lengths to the schematic, so a schematic written from another sizing carries its error into the layout. It also merges series segments by length, while every res_xhigh_po segment adds its own pair of heads. `msizer check-resistors` holds the two resistors of `ota_fc_bias` to the sizing in ohms. It reads the flat netlist that `signoff extract` writes for the cell and the `bias` entry of the sizing, and follows each resistor as a series chain of segments between its nets:

| resistor | model | from | to | sizing keys |
|---|---|---|---|---|
| RB1 | `sky130_fd_pr__res_xhigh_po_0p35` | RS | RM | `xhigh_um` (width 0.35 um) |
| RB2 | `sky130_fd_pr__res_generic_nd` | RM | VSS | `nd_um`, `nd_width_um` |

`make check-resistors` (part of `make`) runs both of these steps on the bias cell and then on the whole block. You can also run them from the project's root once the layout is drawn:

```sh
signoff extract signoff/ota_fc.toml ota_fc_bias ota_fc
.venv/bin/msizer check-resistors
.venv/bin/msizer check-resistors --extracted build/extracted/ota_fc.spice --instance xBIAS
```

`--extracted` and `--sizing` take other files than `build/extracted/ota_fc_bias.spice` and `build/ota_fc/sizing.json`. In the block's netlist the bias cell's inner nets carry its instance name (`xbias_rs`, `xbias_rm`), and `--instance xBIAS` gives the check that name, while the cell's ports keep the block's names. Every segment's resistance is computed at tt (nominal sheet resistance, 27 C, the ngspice model) with the kit's sheet and end resistance, and divided by any `m` or `mult`. A chain's resistance is the sum of its segments. Every res_xhigh_po segment carries its own pair of heads, so RB1 split in two reads higher than one body of the same length. The sizing's value is computed the same way from its lengths. The check prints one row per resistor (segments, total length, width, extracted and sizing resistance, error) and passes when both resistors lie within 1 percent of the sizing. The last line is `RESISTOR CHECK PASS` (exit 0) or `RESISTOR CHECK FAIL:` followed by the failing resistors, the worse first (exit 1).

The check also fails, with exit 2, when it cannot run. This covers a missing or unreadable file, a line it cannot parse, a missing resistor, a resistor of another model on the chain, a chain that breaks or branches, a res_xhigh_po_0p35 or res_generic_nd segment in neither chain, and a missing sizing key. Magic names the internal nets in lower case (`rm`) and the joins between segments by position (`net_7_5_14_72`), so nets are matched without regard to case. The wire resistors of an extraction with `parasitics = "rc"` join their nets and are left out of the figure.

On the default sizing's cell, `msizer check-resistors` (after `signoff extract signoff/ota_fc.toml ota_fc_bias`) found RB1 as one segment of 0.6 um and RB2 as 15 segments of 143.62 um in all, and printed 4212.6 ohm for RB1 and 16946.3 ohm for RB2 in both the extracted and the sizing column. On the extracted block (`msizer check-resistors --extracted build/extracted/ota_fc.spice --instance xBIAS`, in `make` on 2026-12-26) it printed the same chains and figures. The same figures by hand:

| quantity | RB1 | RB2 |
|---|---|---|
| sheet resistance (ohm/sq) | 2000 | 120 |
| body length (um) | 0.6 less the kit's trim of 0.0592 | 143.62 |
| body width (um) | 0.35 less 0.056 and 0.0672 x 0.34 for crowding, 0.27115 | 1 plus 0.017, 1.017 |
| squares | 1.9945 | 141.22 |
| body (ohm) | 3988.9 | 16946.3 |
| heads (ohm) | 2 x 188.2 ohm um / (0.27115 + 1.41) um x 0.99909 at 27 C, 223.7 | none |
| total (ohm) | 4212.6 | 16946.3 |

## Layout of the repository

| path | contents |
|---|---|
| `milliamp_sizer/` | the Python package and its `msizer` command |
| `specs/` | sizing specifications, which read their rows and corners from the limits files in `signoff/` |
| `milliamp_sizer/netlist/` | the Hdl21 generator, the Jinja2 template, the writer that picks between them, the SPICE reader and the check of a netlist against the sizing |
| `benches/` | ngspice benches shared by `signoff` and `msizer sim` |
| `layout/` | the guard-ring check, run with KLayout |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `views/` | the block's committed hand-over views, which `msizer views` writes |
| `doc/design_review.rst` | the design review's findings and the test or run that covers each |
| `studies/` | short simulation studies and benchmarks run by hand, each with its own guide and run script |
| `tests/` | pytest tests, with the planted faults that `signoff run` applies in `tests/faults/` |
| `build/` | everything built, never committed |

## Continuous integration

CI runs `bash .ci/run` on a fresh clone. It installs what it uses, builds the tables, runs `make test`, runs the agreement sweep and `make`, runs `signoff run signoff/ota_fc.toml`, sets the predictions against the sign-off's bench runs and the operating points of `make` with `msizer report --bench-runs build/signoff/ota_fc/spec --op-points build/ota_fc/op.json`, and prints `signoff/pending`. Each step prints its start time in seconds, and `signoff run` prints the time of each of its checks. Outside the tests and `msizer views`, no deck runs twice on the same netlist at the same corner. `msizer views` runs the loop, noise, swing, slew and dc benches on the extracted block at every corner to fit the model before `signoff run` runs them. It runs them in `make test`, and `make` reads its figures back. The report's noise-share run is the noise bench with every device's noise kept, which no other step writes, and the tests run a few decks of their own on the block at tt. `make` reads the sweep's result back because its inputs are unchanged, and so does the sign-off's clean run of the sweep fault's command, while the planted copy of that fault runs the sweep whole.

The whole run must finish in 25 minutes. The table gives each step's budget and its time in three clean-clone runs of `bash .ci/run` on 2026-12-26 (commits 705866f, 8e1d4eb and fc066f1, 8 cores), read from the step banners and from the times that `signoff run` printed for its checks. The budgets are set in seconds and add up to the 25 minutes.

| step | budget | run of 705866f | run of 8e1d4eb | run of fc066f1 |
|---|---|---|---|---|
| Debian packages, EDA tools, Python venv | 40 s | 13 s | 13 s | 16 s |
| `make tables` | 140 s | 55 s | 61 s | 73 s |
| `make test` (netlists, the layouts, the views and pytest) | 430 s | 227 s | 272 s | 344 s |
| `make sweep` | 265 s | 168 s | 144 s | 179 s |
| `make` (the top level, the views and the model check, the guard-ring and bias-resistor checks on the cells and the block, and `msizer nodecap`) | 85 s | 19 s | 58 s | 37 s |
| `signoff run`: DRC, LVS, extraction, the LEF and rebuilt views, and the specification's benches on the extracted block | 245 s | 60 s | 71 s | 77 s |
| `signoff run`: the planted faults (eight, then nine, each with its layout remade) | 275 s | 181 s | 204 s | 189 s |
| `msizer report` on the sign-off's runs and the kept operating points | 20 s | 6 s | 7 s | 8 s |
| whole run | 1500 s | 711 s | 810 s | 898 s |

All three runs have the top level, whose benches run on the extracted block, and the start-up bench that starts one copy of the block three times. The run of fc066f1 is of the default sizing with its four-to-one bias resistor. The run of 8e1d4eb adds the hand-over views: `msizer views` ran five benches on the extracted block at every corner in both `make test` and `make` (about 25 s each time, and now only in `make test`), `make` also runs the model check, and the sign-off plants the fault `model_cout_doubled`. The first run with the top level, on commit ebe6923 with the old start-up bench, took 899 s, 156 s of it in the specification's benches. Before the top level, the runs of commits d574eb6 and b131223 on the schematic took 1361 s and 1166 s.

The same run before the benches converged at every point took about 35 minutes (2079 s on commit f67d862), 1051 s of it in the sign-off's specification check.
