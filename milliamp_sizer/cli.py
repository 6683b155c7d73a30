# msizer command line

import argparse
import sys
from pathlib import Path

from . import pair, tables
from .magic import run_script


def _pair_params(args):
    return pair.PairParams(finger_w_um=args.finger_w, l_um=args.l, fingers=args.fingers).validate()


def _add_pair_options(parser):
    parser.add_argument("--cell", default=pair.CELL, choices=[pair.CELL])
    parser.add_argument("--out", default=None, help="output folder (default build/CELL)")
    parser.add_argument("--finger-w", type=float, default=pair.PairParams.finger_w_um, help="finger width in um")
    parser.add_argument("--l", type=float, default=pair.PairParams.l_um, help="gate length in um")
    parser.add_argument("--fingers", type=int, default=pair.PairParams.fingers, help="fingers per device")


def _prepare(args):
    params = _pair_params(args)
    folder = Path(args.out or f"build/{args.cell}")
    folder.mkdir(parents=True, exist_ok=True)
    return params, folder


def command_netlist(args):
    params, folder = _prepare(args)
    path = folder / f"{args.cell}.spice"
    path.write_text(pair.schematic(params))
    print(f"msizer netlist: wrote {path}")


def command_layout(args):
    params, folder = _prepare(args)
    script = folder / f"{args.cell}.tcl"
    script.write_text(pair.layout_tcl(params))

    # Remove the last run's views, because Magic's load would draw over a saved cell
    for stale in [*folder.glob("*.mag"), folder / f"{args.cell}.gds"]:
        stale.unlink(missing_ok=True)
    print(f"msizer layout: wrote {script}; running Magic")
    run_script(script, folder)
    gds = folder / f"{args.cell}.gds"
    if not gds.is_file():
        raise RuntimeError(f"Magic wrote no {gds}; see {folder / 'magic.log'}")
    left, bottom, right, top = pair.outline(params)
    print(f"msizer layout: wrote {gds}, {right - left:.3f} x {top - bottom:.3f} um to the outer edge of the p-tap ring")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="msizer", description="Size, netlist and lay out OTAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write a cell's SPICE schematic")
    _add_pair_options(netlist)
    netlist.set_defaults(handler=command_netlist)
    layout = commands.add_parser("layout", help="write a cell's Magic script and run it to GDS")
    _add_pair_options(layout)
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
    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (ValueError, RuntimeError) as error:
        print(f"msizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
