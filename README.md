# milliamp-sizer

milliamp-sizer turns a specification file and a current budget into a sized, netlisted, simulated and laid-out operational transconductance amplifier on SKY130 (sky130A). The first block is `ota_fc`, a PMOS-input folded-cascode OTA with a constant-gm bias and its own 2 pF load at 1.8 V. A telescopic and a fully differential variant follow.

The first cell that exists is the block's input pair, `ota_fc_pair`. Its layout is Magic Tcl written by Python from the same parameters as its SPICE schematic, so the two views always agree.

## Quick start

On a fresh machine of the project's kind, run these from the repository's root:

| command | what it does |
|---|---|
| `make` | builds the project's venv, the pair's schematic and layout, and runs the guard-ring check |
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
| Python 3.11 with `venv` | the `msizer` command and the tests; `make` installs pytest and klayout into `.venv` |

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
| `layout/` | layout checks run with KLayout |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/design_review.rst` | the design review's findings and the test or run that covers each |
| `studies/` | short simulation studies run by hand, each with its own guide and run script |
| `tests/` | pytest tests, with the planted faults that `signoff run` applies in `tests/faults/` |
| `build/` | everything built, never committed |

CI runs `bash .ci/run`, which installs what it uses, runs `make test`, builds every netlist and layout with `make`, runs `signoff run signoff/ota_fc.toml` and prints `signoff/pending`.
