# Convergence of the DC benches

The swing bench of `ota_fc` used to take 13 to 15 minutes a corner, because nearly every point of its DC sweep needed dynamic gmin stepping. A closed-loop servo form of the same sweep was no faster, so the slowness was not the open loop. This study finds what stops Newton, and the figures below come from its scripts.

## The cause

ngspice runs a `.dc` sweep differently in HSPICE compatibility mode. Normally it solves each point by Newton iteration started from the previous point, and falls back to a full operating point only when that fails. With `ngbehavior=hs` it runs a full operating point at every point instead, started from the junctions' initial voltages, so every point is a cold start. Both the kit's `spinit` and `signoff` set `ngbehavior=hsa`, which the kit needs for its `nf` and `W` handling, so every deck of the project runs in that mode. A cold start of this block needs gmin stepping at four of the five corners, and so does every point of a sweep.

The ngspice source shows this in the `.dc` driver (`dctrcurv.c`), which calls `CKTop` with `MODEINITJCT` at every point when `newcompat.hs` is set and `NIiter` otherwise.

No part of the netlist is the cause. Every structural change below still needs gmin stepping at nearly every point, and only the start-up file without `ngbehavior=hsa`, or a transient, which starts each time point from the last, converges directly.

## The runs

`run.py` writes the block through both netlist paths and holds OUT at eleven levels from 0.85 V to 0.95 V by unity feedback through a shift, as the swing bench does. It counts the points that needed gmin stepping in each variant, each run on one thread in its own folder. The diagnostic copies (bias replaced by sources, ideal resistors, one instance a role) exist only in this study.

| variant | corner | analysis | points | gmin steppings | CPU time (s) |
|---|---|---|---|---|---|
| Hdl21 path as before, sizes quoted | ss_hot | dc | 11 | 9 | 4.5 |
| Hdl21 path, sizes literal | ss_hot | dc | 11 | 10 | 3.2 |
| Jinja2 path | ss_hot | dc | 11 | 11 | 3.4 |
| one kit instance a role, with nf | ss_hot | dc | 11 | 9 | 0.5 |
| without the MIM units | ss_hot | dc | 11 | 11 | 3.5 |
| kit resistors replaced by ideal ones | ss_hot | dc | 11 | 11 | 3.3 |
| bias replaced by sources | ss_hot | dc | 11 | 10 | 3.6 |
| spinit without ngbehavior=hsa | ss_hot | dc | 11 | 1 | 3.3 |
| models of tt | tt | dc | 11 | 11 | 3.4 |
| models of ss_cold | ss_cold | dc | 11 | 10 | 4.1 |
| models of ff_hot | ff_hot | dc | 11 | 0 | 1.2 |
| models of ff_cold | ff_cold | dc | 11 | 11 | 3.4 |
| eleven separate op runs | ss_hot | op | 11 | 11 | 3.2 |
| transient ramp over the same levels | ss_hot | tran | 1008 | 1 | 3.0 |

The table is from `.venv/bin/python studies/convergence/run.py --jobs 4` on 2026-12-25. The one gmin stepping of the transient and of the run without `hsa` is the initial operating point. The CPU time includes about 1 s of model loading a run.

## The fix

The swing bench (`benches/swing.sp`) now ramps the level of OUT across the supply in a 2 ms transient, with OUT held by unity feedback through the shift. It resamples the run on a 1 us grid and takes the gain as the first-order difference of OUT over that of INP - INN. It converges at every time point, and only its initial operating point uses gmin stepping. The run of `.venv/bin/python studies/convergence/swing_compare.py --corner ss_hot tt` on 2026-12-25 ran the open-loop bench and the new one on the same netlist. At ss_hot the open-loop bench read the edges at 0.40346 V and 1.34116 V and the new bench at 0.40318 V and 1.34196 V, 0.28 mV and 0.80 mV apart, and at tt they were 0.10 mV and 0.80 mV apart. That run took 9 min 34 s, nearly all of it the open-loop bench. `bench_times.py` (below) timed every bench at every corner before and after in one run, and the README's section Benches gives its table. The old swing bench took 73 s of CPU at ff_hot, where a cold start converges without gmin stepping, and 513 s to 713 s at the other corners, and the new one 5.3 s to 5.5 s.

Its tolerances are `reltol=1e-6 vntol=1e-9 abstol=1e-14`, because each 1 us step moves INP - INN by about a microvolt. `tests/test_benches.py::test_swing_bench_tolerances_are_tight_enough` runs the block at tt with these tolerances and with ten times tighter ones and a four times finer grid, and holds the edges within 0.5 mV. A quadratic derivative overshot by 15 percent where a stand-in's gain turned sharply, and so did a difference over ngspice's own short steps there, which is why the bench resamples and takes first-order differences.

## The netlist paths

The same search found why the two netlist paths simulated 0.26 dB apart. `paths.py` prints the threshold voltage, gds and gm of every transistor finger after an operating point at ss_cold, and compares each path with the Jinja2 one.

The Hdl21 netlist quoted every size (`w='5'`), and ngspice takes a quoted size as an expression. In HSPICE mode it picks a device's model bin from its literal sizes, and without them it bins like a parameter-valued size, landing in the lower bin where two meet. The 5 um sinks moved from `nshort_model.11` (5 um to 7 um) to `nshort_model.19` (3 um to 5 um), and the 0.5 um PMOS cascodes and mirror devices moved across the L bin edge. In the quoted form M8 and M9 differed by up to 6.8 percent in gds and M10 and M11 by 1.3 percent. The Hdl21 generator now writes plain numbers through its own netlister.

The Hdl21 path also wrote `nrd=0 nrs=0`, so its devices lost the diffusion resistance of the kit's default 0.14 / w squares, which the Jinja2 path and an extracted netlist keep. The generator now writes the kit's squares, and the SPICE reader no longer takes `nrd=0` for a kit default. After both changes every one of the 1263 values agrees within 1e-6, and the loop bench at ss_cold reads 60.761 dB against 60.743 dB (`tests/test_netlist.py::test_both_paths_simulate_alike`).

## Running the study

From the repository root, after `make netlist`, run:

```
.venv/bin/python studies/convergence/run.py
.venv/bin/python studies/convergence/paths.py
.venv/bin/python studies/convergence/bench_times.py
.venv/bin/python studies/convergence/swing_compare.py --corner ss_hot tt
```

`run.py` writes `build/convergence/convergence.md`, and `--jobs` sets how many runs go at once. `paths.py` prints the largest differences of each device (`--corner` picks another corner). `bench_times.py` runs every bench of `benches/` at every corner twice, as it stood at commit f67d862 on the Hdl21 netlist with quoted sizes and as it stands now, and writes `build/bench_times/bench_times.md` with the CPU time of each run. It exits with 1 if a bench now takes more than 60 s at a corner. `swing_compare.py` runs the open-loop swing bench of commit f67d862 and the current one on the same netlist at the corners you name, prints each edge's difference, and exits with 1 if an edge moved by more than 5 mV.
