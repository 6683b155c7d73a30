# msizer command line

import argparse
import sys
from pathlib import Path

from . import pair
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="msizer", description="Size, netlist and lay out OTAs on SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write a cell's SPICE schematic")
    _add_pair_options(netlist)
    netlist.set_defaults(handler=command_netlist)
    layout = commands.add_parser("layout", help="write a cell's Magic script and run it to GDS")
    _add_pair_options(layout)
    layout.set_defaults(handler=command_layout)
    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except (ValueError, RuntimeError) as error:
        print(f"msizer: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
