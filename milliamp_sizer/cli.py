# msizer command line

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

from . import pair, tables
from .magic import run_script

SIZING = Path("build/ota_fc/sizing.json")
CELL_CHOICES = (pair.CELL, "ota_fc_nfold", "ota_fc_pload", "ota_fc_bias", "ota_fc_cap")


def _pair_params(args, layout):
    from . import netlist

    params = pair.params_from_sizing(netlist.read_sizing(args.sizing))
    overrides = {"finger_w_um": args.finger_w, "l_um": args.l, "fingers": args.fingers}
    return replace(params, **{key: value for key, value in overrides.items() if value is not None}).validate(layout)


def _add_pair_options(parser, cells=(pair.CELL,)):
    parser.add_argument("--cell", default=cells[0], choices=list(cells))
    parser.add_argument("--out", default=None, help="output folder (default build/CELL)")
    _add_sizing_option(parser)
    _add_spec_option(parser)
    parser.add_argument("--finger-w", type=float, default=None, help="pair finger width in um (default: the sizing's)")
    parser.add_argument("--l", type=float, default=None, help="pair gate length in um (default: the sizing's)")
    parser.add_argument("--fingers", type=int, default=None, help="pair fingers per device (default: the sizing's)")


def _specification(args):
    """Return the specification that the sizing records, refusing another --spec or a file changed since."""
    from . import spec

    return spec.recorded(args.sizing, args.spec)


def _corners(args, specification):
    """Return the specification's corners that --corner names, all of them by default."""
    unknown = sorted(set(args.corner or []) - {corner.name for corner in specification.corners})
    if unknown:
        raise ValueError(f"unknown corners {', '.join(unknown)}")
    return [corner for corner in specification.corners if not args.corner or corner.name in args.corner]


def _add_sizing_option(parser):
    parser.add_argument("--sizing", default=str(SIZING), help=f"sizing file (default {SIZING})")


def _add_spec_option(parser, what=""):
    parser.add_argument("--spec", default=None,
                        help=f"specification{what}, which must be the one the sizing records (default: that one)")


def _add_corner_options(parser, corners="corners (default all)"):
    """Add the specification that names the corners, the sizing that records it, and the corners to run."""
    _add_spec_option(parser, " that names the corners")
    _add_sizing_option(parser)
    parser.add_argument("--corner", nargs="+", default=None, help=corners)


def _prepare(args, layout):
    params = _pair_params(args, layout)
    folder = Path(args.out or f"build/{args.cell}")
    folder.mkdir(parents=True, exist_ok=True)
    return params, folder


def _pair_sizing(args, params):
    """Return the sizing with the command line's pair overrides in M1 and M2."""
    from . import netlist

    design = netlist.read_sizing(args.sizing)
    for name in pair.PAIR_DEVICES:
        device = design["devices"][name]
        if args.finger_w is not None or args.fingers is not None:
            device["fingers"] = params.fingers
            device["w_um"] = params.finger_w_um * params.fingers
        if args.l is not None:
            device["l_um"] = params.l_um
    return design


def command_netlist(args):
    from .netlist.check import check_netlist

    _specification(args)
    if args.cell == pair.CELL:
        params, folder = _prepare(args, layout=False)
        path = folder / f"{args.cell}.spice"
        path.write_text(pair.schematic(params))
        print(f"msizer netlist: wrote {path}")
        check_netlist(path, _pair_sizing(args, params), pair.PAIR_DEVICES)
        print(f"msizer netlist: {path} holds M1 and M2 of {args.sizing}")
        return

    from . import cells, layout, netlist, sizing

    if any(value is not None for value in (args.finger_w, args.l, args.fingers)):
        raise ValueError(f"--finger-w, --l and --fingers shape ota_fc_pair only; {args.cell} takes its sizes from "
                         "the sizing")
    folder = Path(args.out or f"build/{args.cell}")
    path = folder / f"{args.cell}.spice"

    # Write a cell of the amplifier from the same parameters as its layout
    if args.cell in cells.CELLS:
        design = netlist.read_sizing(args.sizing)
        text = layout.schematic(cells.build(args.cell, design, drawing=False))
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"msizer netlist: wrote {path}")
        devices = cells.devices_of(args.cell, design)
        check_netlist(path, design, devices)
        print(f"msizer netlist: {path} holds {', '.join(devices) or 'no transistor'} of {args.sizing}")
        return

    # Write the block with its cells
    used, how = netlist.write_netlist(args.sizing, path, hdl21_python=args.hdl21_python, path=args.path)
    print(f"msizer netlist: wrote {path} {how}")
    print(f"msizer netlist: {path} holds every device of {args.sizing}")

    # Say in sizing.md which path wrote the netlist, when the netlist lies beside it
    if path.parent.resolve() != Path(args.sizing).parent.resolve():
        return
    design = json.loads(Path(args.sizing).read_text())
    markdown = Path(args.sizing).with_suffix(".md")
    markdown.write_text(sizing.sizing_markdown(design, netlist={"path": used, "how": how, "file": str(path)}))
    print(f"msizer netlist: noted the {used} path in {markdown}")


def command_layout(args):
    from . import cells, layout, netlist, top

    _specification(args)
    folder = Path(args.out or f"build/{args.cell}")
    cell = None
    if args.cell == pair.CELL:
        params, folder = _prepare(args, layout=True)
        cell = pair.cell(params)
    elif any(value is not None for value in (args.finger_w, args.l, args.fingers)):
        raise ValueError(f"--finger-w, --l and --fingers shape ota_fc_pair only; {args.cell} takes its sizes "
                         "from the sizing")
    elif args.cell != top.BLOCK:
        cell = cells.build(args.cell, netlist.read_sizing(args.sizing))
    folder.mkdir(parents=True, exist_ok=True)
    if cell is None:
        # Place and route the cells that make layout drew from the same sizing
        floor = top.plan(netlist.read_sizing(args.sizing))
        for name in top.ORDER:
            if not (folder.parent / name / f"{name}.mag").is_file():
                raise RuntimeError(f"no layout of {name} in {folder.parent / name}; run msizer layout --cell {name}")
        drawing = top.build(None, floor=floor)
    elif cell.capacitors:
        from . import mim

        drawing = mim.build(cell)
    else:
        drawing = layout.build(cell)
    script = folder / f"{args.cell}.tcl"
    script.write_text(drawing.tcl)

    # Remove the last run's views, because Magic's load would draw over a saved cell
    for stale in [*folder.glob("*.mag"), folder / f"{args.cell}.gds"]:
        stale.unlink(missing_ok=True)
    print(f"msizer layout: wrote {script}; running Magic")
    run_script(script, folder)
    gds = folder / f"{args.cell}.gds"
    if not gds.is_file():
        raise RuntimeError(f"Magic wrote no {gds}; see {folder / 'magic.log'}")
    left, bottom, right, upper = drawing.outline
    if cell is None:
        held = f"{len(top.ORDER)} cells ({floor.cell_area_um2:.0f} um2 of cells) over {len(floor.tracks)} nets " \
            f"on {1 + max(track.index for track in floor.tracks.values())} tracks"
    elif cell.capacitors:
        held = f"{len(cell.capacitors)} MIM units"
    else:
        held = f"{drawing.fingers} fingers and {drawing.dummies} dummies"
    print(f"msizer layout: wrote {gds}, {right - left:.3f} x {upper - bottom:.3f} um ({drawing.area_um2:.0f} um2) to "
          f"its outer edge, {held}")


def command_tables(args):
    folder = Path(args.out)
    paths = tables.build_tables(args.device, args.pair, folder=folder, jobs=args.jobs, force=args.force)

    # Redraw each plot whose table is newer
    for path in paths:
        plot = path.with_suffix(".png")
        if args.force or not plot.is_file() or plot.stat().st_mtime < path.stat().st_mtime:
            tables.plot_table(tables.Table.load(path), plot)
            print(f"msizer tables: drew {plot}")


def command_lookup(args):
    point = tables.lookup(args.device, args.pair, args.l * 1e-6, args.vds, args.id_per_w, args.vsb,
                          folder=Path(args.tables), kit=args.kit)
    print(f"{tables.device(args.device).name} {args.pair}: L = {args.l:g} um, VDS = {args.vds:g} V, "
          f"VSB = {args.vsb:g} V, ID/W = {args.id_per_w:g} uA/um")
    print(f"vgs = {point.vgs:.4f} V")
    print(f"gm/id = {point.gm_id:.3f} /V")
    print(f"gm/gds = {point.gm_gds:.2f}")
    print(f"gm/w = {point.gm_w:.4g} uS/um")
    print(f"cgg/w = {point.cgg_w * 1e9:.4f} fF/um")
    print(f"cdd/w = {point.cdd_w * 1e9:.4f} fF/um")
    print(f"css/w = {point.css_w * 1e9:.4f} fF/um")
    print(f"vth = {point.vth:.4f} V")
    print(f"vdsat = {point.vdsat:.4f} V")
    for frequency, density in point.noise_sid_w.items():
        print(f"sid/w at {frequency:g} Hz = {density * 1e-6:.4g} A^2/Hz/um")


def command_size(args):
    from . import sizing, spec

    specification = spec.read_spec(args.spec)
    print(f"msizer size: sizing {specification.block} from {args.spec} at {len(specification.corners)} corners")
    design = sizing.size(specification)
    path = sizing.write_sizing(design, Path(args.out or f"build/{specification.block}"), args.spec)
    print(f"msizer size: wrote {path} and {path.with_suffix('.md')}")
    for name, verdict in design["rows"].items():
        state = "meets" if verdict["meets"] else f"misses by {verdict['shortfall']:.3g}"
        print(f"  {name}: worst {verdict['worst']:.4g} {verdict['unit']} at {verdict['corner']} "
              f"({verdict['resistor_model']}), {state}")
    aim = design.get("ugf_aim")
    if aim and not aim["meets"]:
        print(f"  ugf_aim: {aim['aim']:g} MHz not reached, {aim['reached']:.4g} MHz at {aim['corner']} "
              f"({aim['resistor_model']}) with no extra capacitance, a predicted miss")


def command_op(args):
    from . import op

    corners = _corners(args, _specification(args))
    print(f"msizer op: running {args.netlist} at {', '.join(corner.name for corner in corners)}")
    command = "msizer op" + "".join(f" --corner {name}" for name in args.corner or [])
    points = op.write_op(args.sizing, args.netlist, corners, args.out, command, args.jobs)
    for name, point in points.items():
        tail = point["devices"]["M3"]
        print(f"  {name}: {point['idd'] * 1e6:.1f} uA, tail headroom {op.margin(tail) * 1e3:.0f} mV")
    print(f"msizer op: wrote {args.out}")


def _bound(text):
    name, separator, value = text.partition("=")
    if not separator or not name:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    try:
        return name.lower(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} has no number after =") from None


def command_sim(args):
    from . import sim

    corners = _corners(args, _specification(args))
    if not Path(args.netlist).is_file():
        raise ValueError(f"{args.netlist} does not exist; run msizer netlist first")
    bench = Path(args.deck).stem
    print(f"msizer sim: running {args.deck} on {args.netlist} at {', '.join(corner.name for corner in corners)}")
    results = sim.run_bench(args.deck, args.netlist, corners, Path(args.out).parent / "runs", args.jobs)
    for name, found in results.items():
        print(f"  {bench} {name}: " + ", ".join(f"{key} = {value:.6g}" for key, value in found.items()))

    # Merge into the results file, bench by bench and corner by corner
    path = Path(args.out)
    merged = json.loads(path.read_text()) if path.is_file() else {}
    merged.setdefault(bench, {}).update(results)
    path.write_text(json.dumps(merged, indent=1) + "\n")
    print(f"msizer sim: wrote {path}")
    bounds = {name: ("max", value) for name, value in args.max} | {name: ("min", value) for name, value in args.min}
    missed = sim.missed_bounds(results, bounds)
    for line in missed:
        print(f"msizer sim: bound missed: {line}")
    if missed:
        raise RuntimeError(f"{bench} missed {len(missed)} bound(s)")


def command_sweep(args):
    from . import sweep

    points = sweep.grid()
    print(f"msizer sweep: {len(points)} points at {sweep.CORNER} from {args.spec}")

    # Read the last result back while every input is unchanged, and judge it again
    parts = sweep.inputs(args.spec, Path.cwd(), points)
    rows, reason = (None, "--force asks for a whole run") if args.force else sweep.stored(args.out, parts, points)
    if rows is None:
        print(f"msizer sweep: {reason}; running every point")
        rows, summary = sweep.run(args.spec, Path.cwd(), args.out, args.jobs, points)
    else:
        print(f"msizer sweep: inputs unchanged since {Path(args.out) / sweep.RESULT}; reading its result")
        summary = sweep.judge(rows)
    path = sweep.write(rows, summary, args.out, parts)
    for figure, entry in summary["figures"].items():
        largest = entry["largest"]
        text = f", largest difference {largest[3]:+.0%} at {largest[0]}" if largest else ""
        print(f"  {figure}: {entry['within']} of {entry['of']} within {sweep.TOLERANCE:.0%}{text}")
    print(f"msizer sweep: wrote {path}")
    if not summary["passed"]:
        failed = [figure for figure, entry in summary["figures"].items() if entry["within"] < sweep.REQUIRED]
        broken = [name for name, _ in summary["broken"]]
        print(f"msizer sweep: agreement failed: under {sweep.REQUIRED} points within for "
              f"{', '.join(failed) or 'no figure'}; points not compared: {', '.join(broken) or 'none'}")
        raise RuntimeError("the agreement sweep failed")


def command_explore(args):
    from . import explore, spec

    points = explore.search(args.spec, count=args.count, seed=args.seed, jobs=args.jobs,
                            budget_max=args.budget_max, budget_min=args.budget_min)
    rows = spec.read_spec(args.spec).rows
    command = f"msizer explore {args.spec} --count {args.count} --seed {args.seed}"
    for option, value in (("--budget-min", args.budget_min), ("--budget-max", args.budget_max)):
        if value is not None and (option != "--budget-min" or value != explore.BUDGET_LOW):
            command += f" {option} {value:g}"
    if args.simulate:
        command += f" --simulate {args.simulate}"

    # Write the tables before a row that no point meets stops the command
    try:
        explore.check_rows(points, rows)
    except explore.ExploreError:
        explore.write(points, rows, args.out, command)
        raise
    candidates = None
    sized = [point for point in points if not point.get("error")]
    if args.simulate:
        base = spec.read_data(args.spec)
        candidates = explore.simulate(explore.choose(points, args.simulate), base, Path.cwd(), args.out, args.jobs)
        candidates = explore.simulated_order(candidates)
    explore.write(points, rows, args.out, command, candidates)
    print(f"msizer explore: wrote {Path(args.out) / 'ranked.md'}, front.md, front.png and points.json"
          + (" and candidates.md" if candidates else ""))
    best = sized[0]
    print(f"msizer explore: best point {best['index']} scores {best['score']:+.4f}, binding at "
          f"{best['binding'][0]} {best['binding'][1]}")
    for candidate in candidates or []:
        relative, name, corner_name = candidate["score"]
        missed = explore.missed_rows(candidate["simulated"])
        print(f"  {candidate['name']} (point {candidate['point']['index']}): simulated {relative:+.4f}, "
              f"binding at {name} {corner_name}, misses {', '.join(missed) or 'no row'}")
    if candidates:
        print(f"msizer explore: the best simulated candidate is {candidates[0]['name']}")


def command_report(args):
    from . import report

    corners = _corners(args, _specification(args))
    command = "msizer report" + "".join(f" --corner {name}" for name in args.corner or [])
    if args.bench_runs:
        command += f" --bench-runs {args.bench_runs}"
    if args.op_points:
        command += f" --op-points {args.op_points}"
    if args.bench_runs:
        command += f" --extracted {args.extracted}"
    path, rows = report.write_report(args.sizing, args.netlist, corners, args.out, command, args.jobs,
                                     bench_runs=args.bench_runs, op_points=args.op_points, extracted=args.extracted)
    past = [row for row in rows if report.past_limit(row["difference"])]
    print(f"msizer report: wrote {path}, {len(past)} of {len(rows)} figures past {report.LIMIT:g} percent")
    for row in past:
        print(f"  {row['figure'].key} at {row['corner']}: {row['difference']:+.1f} percent")


def command_check_resistors(args):
    from . import resistor_check

    code = resistor_check.run(args.extracted, args.sizing, instance=args.instance)
    if code:
        raise SystemExit(code)


def command_nodecap(args):
    from . import nodecap

    nodecap.run(args.extracted, args.sizing, args.corner, args.model, args.out)


def command_views(args):
    from . import views

    corners = _corners(args, _specification(args))
    try:
        views.write(args.out, args.netlist, args.layout, args.sizing, corners, args.extracted, args.jobs)
    except views.ViewError as error:
        raise RuntimeError(str(error)) from None


def command_model_check(args):
    from . import views

    corners = _corners(args, _specification(args))
    try:
        table, misses = views.check_model(args.views, args.out, corners)
    except views.ViewError as error:
        raise RuntimeError(str(error)) from None
    lines = views.check_table(table)
    for line in lines:
        print(line)
    path = Path(args.out) / "model_check.md"
    path.write_text("\n".join(lines) + "\n")
    print(f"msizer model-check: wrote {path}")
    if misses:
        raise RuntimeError("the model misses the extracted block on " +
                           ", ".join(f"{name} at {corner}" for corner, name, *_ in misses))
    print(f"msizer model-check: the model holds every figure at {', '.join(sorted({row[0] for row in table}))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="msizer", description="Size, netlist and lay out OTAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write a cell's SPICE schematic from the sizing")
    _add_pair_options(netlist, cells=("ota_fc", *CELL_CHOICES))
    netlist.add_argument("--hdl21-python", default=".venv-hdl21/bin/python",
                         help="python of the Hdl21 venv (default .venv-hdl21/bin/python)")
    netlist.add_argument("--path", default="auto", choices=["auto", "hdl21", "jinja2"],
                         help="netlist path: Hdl21 with the Jinja2 fallback (auto), or one of them")
    netlist.set_defaults(handler=command_netlist)
    layout = commands.add_parser("layout", help="write a cell's Magic script and run it to GDS")
    _add_pair_options(layout, cells=(*CELL_CHOICES, "ota_fc"))
    layout.set_defaults(handler=command_layout)
    build = commands.add_parser("tables", help="build the gm/ID and noise tables of the kit's MOS devices")
    build.add_argument("--device", nargs="+", default=list(tables.DEVICES), help="devices (default all)")
    build.add_argument("--pair", nargs="+", default=list(tables.PAIRS), help="process and temperature pairs")
    build.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    build.add_argument("--force", action="store_true", help="rebuild even when decks and models are unchanged")
    build.add_argument("--out", default=str(tables.TABLE_FOLDER), help="table folder")
    build.set_defaults(handler=command_tables)
    lookup = commands.add_parser("lookup", help="look one device point up in the tables by ID/W")
    lookup.add_argument("device", help="nfet_01v8 or pfet_01v8, with or without the kit prefix")
    lookup.add_argument("--pair", required=True, help=f"one of {', '.join(tables.PAIRS)}")
    lookup.add_argument("--l", type=float, required=True, help="gate length in um")
    lookup.add_argument("--vds", type=float, required=True, help="drain-source voltage magnitude in V")
    lookup.add_argument("--id-per-w", type=float, required=True, help="drain current density in uA/um")
    lookup.add_argument("--vsb", type=float, default=0.0, help="source-body voltage magnitude in V")
    lookup.add_argument("--kit", default=tables.KIT, help="process kit")
    lookup.add_argument("--tables", default=str(tables.TABLE_FOLDER), help="table folder")
    lookup.set_defaults(handler=command_lookup)
    sizer = commands.add_parser("size", help="size a block from its specification file")
    sizer.add_argument("spec", help="specification file, such as specs/ota_fc.toml")
    sizer.add_argument("--out", default=None, help="output folder (default build/BLOCK)")
    sizer.set_defaults(handler=command_size)
    operating = commands.add_parser("op", help="run the block's operating point and list every device's region")
    _add_corner_options(operating)
    operating.add_argument("--netlist", default="build/ota_fc/ota_fc.spice", help="netlist of the block")
    operating.add_argument("--out", default="build/ota_fc/op.md", help="report path")
    operating.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: one a corner)")
    operating.set_defaults(handler=command_op)
    simulate = commands.add_parser("sim", help="run a bench deck on the block's netlist at its corners")
    simulate.add_argument("deck", help="bench deck, such as benches/startup.sp")
    _add_corner_options(simulate)
    simulate.add_argument("--netlist", default="build/ota_fc/ota_fc.spice", help="netlist of the block")
    simulate.add_argument("--out", default="build/ota_fc/results.json", help="results file")
    simulate.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: one a corner)")
    simulate.add_argument("--max", type=_bound, action="append", default=[], metavar="NAME=VALUE",
                          help="fail when a corner prints NAME above VALUE")
    simulate.add_argument("--min", type=_bound, action="append", default=[], metavar="NAME=VALUE",
                          help="fail when a corner prints NAME below VALUE")
    simulate.set_defaults(handler=command_sim)
    reporter = commands.add_parser("report", help="set every predicted figure against its simulation at each corner")
    _add_corner_options(reporter)
    reporter.add_argument("--netlist", default="build/ota_fc/ota_fc.spice", help="netlist of the block")
    reporter.add_argument("--out", default="build/ota_fc", help="folder of report.md, its plots and its runs")
    reporter.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: cores)")
    reporter.add_argument("--bench-runs", default=None, metavar="DIR",
                          help="read the loop, noise, swing and dc runs from the spec folder that signoff run left, "
                               "such as build/signoff/ota_fc/spec, instead of running them")
    reporter.add_argument("--op-points", default=None, metavar="FILE",
                          help="read the operating points that msizer op kept for the same netlist, such as "
                               "build/ota_fc/op.json, instead of running them")
    reporter.add_argument("--extracted", default="build/signoff/ota_fc/netlists/ota_fc.spice", metavar="FILE",
                          help="the extracted block that sign-off runs of the layout simulated (default "
                               "build/signoff/ota_fc/netlists/ota_fc.spice, as signoff run leaves it)")
    reporter.set_defaults(handler=command_report)
    search = commands.add_parser("explore", help="search the design space for the sizing with the most margin")
    search.add_argument("spec", help="specification file the search starts from, such as specs/ota_fc.toml")
    search.add_argument("--count", type=int, default=800, help="points to size and predict (default 800)")
    search.add_argument("--seed", type=int, default=1, help="seed of the search (default 1)")
    search.add_argument("--budget-max", type=float, default=None, metavar="A",
                        help="cap the current budget below the supply row's bound, in A")
    search.add_argument("--budget-min", type=float, default=150e-6, metavar="A",
                        help="least current budget to try, in A (default 150e-6)")
    search.add_argument("--simulate", type=int, default=0, metavar="K",
                        help="netlist the best K points and run loop, noise, swing and dc at every corner")
    search.add_argument("--out", default="build/explore", help="output folder (default build/explore)")
    search.add_argument("--jobs", type=int, default=None, help="parallel points and runs (default: cores)")
    search.set_defaults(handler=command_explore)
    agreement = commands.add_parser("sweep", help="hold the hand model against ngspice on a grid of 30 sizings")
    agreement.add_argument("--spec", default="specs/ota_fc.toml", help="specification the points start from")
    agreement.add_argument("--out", default="build/sweep", help="run folder and report")
    agreement.add_argument("--jobs", type=int, default=None, help="parallel points (default: one a core)")
    agreement.add_argument("--force", action="store_true", help="run every point even when no input has changed")
    agreement.set_defaults(handler=command_sweep)
    resistance = commands.add_parser("check-resistors",
                                     help="hold the bias resistors of the extracted bias cell to the sizing at tt")
    resistance.add_argument("--extracted", default="build/extracted/ota_fc_bias.spice",
                            help="netlist that signoff extract wrote (default build/extracted/ota_fc_bias.spice)")
    resistance.add_argument("--instance", help="the bias cell's instance name when the netlist is the block's, "
                            "whose inner nets it prefixes (xBIAS)")
    _add_sizing_option(resistance)
    resistance.set_defaults(handler=command_check_resistors)
    wiring = commands.add_parser("nodecap", help="set the extracted wiring capacitance of each signal node beside "
                                 "the sizing's and estimate its cost in phase margin and UGF")
    wiring.add_argument("--extracted", default="build/extracted/ota_fc.spice",
                        help="block netlist that signoff extract wrote (default build/extracted/ota_fc.spice)")
    _add_sizing_option(wiring)
    wiring.add_argument("--corner", default="tt", help="corner of the sizing's predictions (default tt)")
    wiring.add_argument("--model", default="ngspice", choices=["ngspice", "silicon"],
                        help="resistor model of the predictions (default ngspice)")
    wiring.add_argument("--out", default="build/ota_fc/nodecap.md",
                        help="markdown table (default build/ota_fc/nodecap.md)")
    wiring.set_defaults(handler=command_nodecap)
    hand_over = commands.add_parser("views", help="write the block's xschem symbol, LEF abstract and Verilog-A model")
    hand_over.add_argument("--out", default="build/views", help="folder of the views (default build/views)")
    _add_corner_options(hand_over, "corners of the model (default all)")
    hand_over.add_argument("--extracted", default="build/extracted/ota_fc.spice",
                           help="extracted block that the model is fitted to (default build/extracted/ota_fc.spice)")
    hand_over.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: one a corner)")
    hand_over.add_argument("--netlist", default="build/ota_fc/ota_fc.spice",
                           help="netlist whose port order the symbol takes (default build/ota_fc/ota_fc.spice)")
    hand_over.add_argument("--layout", default="build/ota_fc",
                           help="folder of the block's saved layout, beside its cells' folders (default build/ota_fc)")
    hand_over.set_defaults(handler=command_views)
    checker = commands.add_parser("model-check", help="hold the Verilog-A model to the extracted block where it binds")
    checker.add_argument("--views", default="build/views", help="folder of the model and the extracted figures")
    checker.add_argument("--out", default="build/model", help="folder of the compiled model and its runs")
    _add_corner_options(checker, "corners to consider (default all)")
    checker.set_defaults(handler=command_model_check)
    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (ValueError, RuntimeError) as error:
        print(f"msizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
