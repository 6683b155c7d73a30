# Binding rows of ota_fc with the bias resistor's body scaled for silicon's temperature coefficient

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import resistors, sim, spec  # noqa: E402

# Cases: three corners of the specification and crossings of its operating range
SPECIFIED = ("ss_cold", "ss_hot", "ff_hot")
CROSSINGS = {
    "ss_hot_1v89_lowres": dict(process="ss", vdd=1.89, temp=125.0, res="low", cap="high"),
    "ff_cold_1v71_high": dict(process="ff", vdd=1.71, temp=-40.0, res="high", cap="high"),
    "tt_cold_1v71_high": dict(process="tt", vdd=1.71, temp=-40.0, res="high", cap="high"),
    "ff_cold_1v89_high": dict(process="ff", vdd=1.89, temp=-40.0, res="high", cap="high"),
    "tt_cold_1v89_high": dict(process="tt", vdd=1.89, temp=-40.0, res="high", cap="high"),
    "ss_cold_1v89_low": dict(process="ss", vdd=1.89, temp=-40.0, res="low", cap="low"),
}
CHOSEN = (*SPECIFIED, *CROSSINGS)

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
LENGTH = re.compile(r"(\bl=)('?)([0-9.eE+-]+)('?)")
DEFAULT_NETLIST = ROOT / "build" / "extracted" / "ota_fc.spice"


def body_factor(corner):
    """Return silicon's res_xhigh_po body over the one ngspice simulates, from the kit's tc1 and tc2 at the corner."""
    res = resistors.corner_of(corner.res)
    return resistors.temperature_factor(*resistors.body_coefficients(res), corner.temp, resistors.XHIGH_TNOM)


def statements(lines):
    """Yield the first and one-past-last line of every statement, continuation lines included."""
    start = 0
    while start < len(lines):
        end = start + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        yield start, end
        start = end


def scaled_netlist(netlist, factor, path):
    """Copy the netlist with the body of every res_xhigh_po_0p35 instance lengthened by factor.

    The drawn length holds the kit's trim besides the body, so only the rest is scaled. An instance is found by its
    model, because an extraction numbers it (X267) where the schematic names it xRB1.
    """
    lines = Path(netlist).read_text().splitlines(keepends=True)
    pieces, found = [], []
    for start, end in statements(lines):
        statement = "".join(lines[start:end])
        words = statement.replace("\n+", " ").split()
        if MODEL not in words or words[0].startswith("*"):
            pieces.append(statement)
            continue
        lengths = LENGTH.findall(statement)
        if not words[0].lower().startswith("x") or len(lengths) != 1:
            raise SystemExit(f"run.py: the res_xhigh_po_0p35 instance on line {start + 1} of {netlist} "
                             f"needs one length")
        length = float(lengths[0][2])
        body = length - resistors.XHIGH_LENGTH_TRIM * 1e6
        if body <= 0:
            raise SystemExit(f"run.py: the res_xhigh_po_0p35 instance on line {start + 1} of {netlist} "
                             f"is {length:g} um long, which leaves no body")
        scaled = length + body * (factor - 1)
        found.append((length, scaled))
        pieces.append(LENGTH.sub(lambda match: f"{match.group(1)}{match.group(2)}{scaled:.4f}{match.group(4)}",
                                 statement))
    if not found:
        raise SystemExit(f"run.py: {netlist} holds no res_xhigh_po_0p35 instance")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(pieces))
    return found


def corners(limits):
    """Return the cases: the specified corners and the crossings, with the limits' vicm and vocm."""
    named = {corner.name: corner for corner in spec.read_limits(limits)[0]}
    base = named["ss_hot"]
    for name, values in CROSSINGS.items():
        named[name] = spec.Corner(name=name, vicm=base.vicm, vocm=base.vocm, **values)
    return [named[name] for name in CHOSEN]


def table(chosen, binding, results):
    """Return the table's lines, a case a line with each binding row, and the count of figures past their bound."""
    lines = ["| case | process | supply (V) | temperature (C) | resistors and capacitors | "
             + " | ".join(f"{row.name} ({row.unit})" for row in binding) + " |",
             "|---" * (len(binding) + 5) + "|"]
    misses = 0
    for corner in chosen:
        cells = []
        for row in binding:
            bench, key = row.figure.split(".")
            if key not in results.get(corner.name, {}):
                raise SystemExit(f"run.py: the {bench} bench printed no {key} at {corner.name}")
            value = results[corner.name][key]
            missed = row.margin(value) < 0
            misses += missed
            cells.append(f"**{value:.4g}**" if missed else f"{value:.4g}")
        passives = corner.res if corner.res == corner.cap else f"{corner.res} resistors, {corner.cap} capacitors"
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {passives} | "
                     + " | ".join(cells) + " |")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the binding rows with the bias resistor scaled by its tc")
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "ota_fc.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "tc_scaled"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--unscaled", action="store_true",
                        help="run the same cases with the resistor as ngspice simulates it")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        raise SystemExit(f"run.py: no netlist {args.netlist}; run signoff extract signoff/ota_fc.toml ota_fc first")
    out = Path(args.out)
    rows = spec.read_limits(args.limits)[1]
    binding = [rows[name] for name in spec.BINDING_ROWS]

    # Copy the netlist once a case, scaled for its temperature and resistor corner
    chosen = corners(args.limits)
    for corner in chosen:
        factor = 1.0 if args.unscaled else body_factor(corner)
        found = scaled_netlist(args.netlist, factor, out / corner.name / "ota_fc.spice")
        for before, after in found:
            print(f"{corner.name}: res_xhigh_po of {before:g} um drawn as {after:.4f} um, its body scaled by "
                  f"{factor:.4f}")

    # Run every bench at every case, one thread a run, the swing bench first as the longest
    benches = sorted({row.figure.split(".")[0] for row in binding}, key=lambda bench: bench != "swing")
    runs = [(bench, corner) for bench in benches for corner in chosen]

    def one(run):
        bench, corner = run
        netlist = out / corner.name / "ota_fc.spice"
        found = sim.run_bench(ROOT / "benches" / f"{bench}.sp", netlist, [corner], out / corner.name, jobs=1)
        print(f"{corner.name}: {bench} bench done")
        return corner.name, found[corner.name]

    results = {corner.name: {} for corner in chosen}
    with ThreadPoolExecutor(args.jobs or os.cpu_count()) as pool:
        for name, figures in pool.map(one, runs):
            results[name].update(figures)

    # Print every case with each binding row against the specification's bound
    lines, misses = table(chosen, binding, results)
    print("\n" + "\n".join(lines))
    bounds = ", ".join(f"{row.name} {'>=' if row.minimum is not None else '<='} "
                       f"{row.minimum if row.minimum is not None else row.maximum:g} {row.unit}" for row in binding)
    print(f"\nBounds: {bounds}. A figure in bold misses its bound; {misses} do.")

if __name__ == "__main__":
    main()
