# Binding rows of ota_fc with the bias resistor's body scaled for silicon's temperature coefficient

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import sim, spec  # noqa: E402

# Length factor of res_xhigh_po at each temperature, from the kit's tc1 and tc2
SCALE = {-40.0: 1.178, 125.0: 0.784}

# The four runs of the design: three of the specification's corners and ss with low resistors at 1.89 V
EXTRA = {"ss_lowres_hot_hv": dict(process="ss", vdd=1.89, temp=125.0, res="low", cap="high")}
CHOSEN = ("ss_cold", "ss_hot", "ff_hot", "ss_lowres_hot_hv")

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
LENGTH = re.compile(r"(\bl=)('?)([0-9.eE+-]+)('?)")


def scaled_netlist(netlist, factor, path):
    """Copy the netlist with the res_xhigh_po body's length multiplied by factor.

    The instance is xRB1 of ota_fc_bias on one line, or on continuation lines as the flat Hdl21 netlists wrote it.
    """
    lines = Path(netlist).read_text().splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:1]] == ["xrb1"]]
    if len(starts) != 1:
        raise SystemExit(f"run.py: expected one res_xhigh_po_0p35 instance xRB1 in {netlist}, found {len(starts)}")
    end = starts[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    statement = "".join(lines[starts[0]:end])
    lengths = LENGTH.findall(statement)
    if MODEL not in statement.split() or len(lengths) != 1 or " m=" in statement or "mult=" in statement:
        raise SystemExit(f"run.py: expected one res_xhigh_po_0p35 instance xRB1 in {netlist} with one l and no multiplier")
    length = float(lengths[0][2])
    scaled = LENGTH.sub(lambda match: f"{match.group(1)}{match.group(2)}{length * factor:.4g}{match.group(4)}", statement)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(lines[:starts[0]]) + scaled + "".join(lines[end:]))
    return length, length * factor


def corners(limits):
    """Return the four corners: three from the limits and the extra one, with the limits' vicm and vocm."""
    named = {corner.name: corner for corner in spec.read_limits(limits)[0]}
    base = named["ss_hot"]
    for name, values in EXTRA.items():
        named[name] = spec.Corner(name=name, vicm=base.vicm, vocm=base.vocm, **values)
    return [named[name] for name in CHOSEN]


def main():
    parser = argparse.ArgumentParser(description="Run the binding rows with the bias resistor scaled by its tc")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "ota_fc" / "ota_fc.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "ota_fc.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "build" / "tc_scaled"))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args()
    out = Path(args.out)
    rows = spec.read_limits(args.limits)[1]
    binding = [rows[name] for name in spec.BINDING_ROWS]

    # Copy the netlist once a corner, scaled for its temperature
    chosen = corners(args.limits)
    for corner in chosen:
        factor = SCALE[corner.temp]
        before, after = scaled_netlist(args.netlist, factor, out / corner.name / "ota_fc.spice")
        print(f"{corner.name}: res_xhigh_po body {before:g} um scaled by {factor} to {after:.4g} um")

    # Run every bench at every corner, one thread a run, the swing bench first as the longest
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

    # Print every binding row at every run against the specification's bound
    print("\n| row | " + " | ".join(CHOSEN) + " | bound |")
    print("|---" * (len(CHOSEN) + 2) + "|")
    for row in binding:
        key = row.figure.split(".")[1]
        cells = []
        for corner in CHOSEN:
            value = results[corner][key]
            cells.append(f"**{value:.3g}**" if row.margin(value) < 0 else f"{value:.3g}")
        bound = f">= {row.minimum:g}" if row.minimum is not None else f"<= {row.maximum:g}"
        print(f"| {row.name} ({row.unit}) | " + " | ".join(cells) + f" | {bound} |")
    print("\nA figure in bold misses its bound.")


if __name__ == "__main__":
    main()
