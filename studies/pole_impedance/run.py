# Folding and mirror poles of ota_fc from the impedance at F2 and X

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milliamp_sizer import cells, report, sim, spec  # noqa: E402

NODES = {"F2": "fold_pole", "X": "mirror_pole"}
HELD_GATE = {"F2": "VBN2", "X": "VBP2"}

# Ways to run the block: OUT held at AC ground (as the report does), OUT free in unity feedback with its own
# load, and OUT held with the node's cascode gate line also held at AC ground, as the hand model takes it
SETUPS = {
    "out_held": {"out_held": True, "gate_held": False},
    "unity_feedback": {"out_held": False, "gate_held": False},
    "gate_held": {"out_held": True, "gate_held": True},
}


def run_one(netlist, corner, node, setup, folder):
    options = SETUPS[setup]
    held = (HELD_GATE[node],) if options["gate_held"] else ()
    return report.impedance_run(netlist, corner, node, Path(folder) / f"{corner.name}-{node.lower()}-{setup}",
                                out_held=options["out_held"], held=held)


# Capacitance and conductance that each device puts on F2, from its operating point
F2_TERMS = {
    "M2 drain": ("M2", lambda v: v["cdd"] + v["cgdo"] + v["capbd"]),
    "M5 drain": ("M5", lambda v: v["cdd"] + v["cgdo"] + v["capbd"]),
    "M7 source": ("M7", lambda v: -(v["cgs"] + v["cds"] + v["cbs"]) + v["cgso"] + v["capbs"]),
    "M7 gate and drain, as the old model took them": ("M7", lambda v: v["cgg"] + v["cgso"] + v["cgdo"] + v["cgbo"]
                                                       + v["cdd"] + v["cgdo"] + v["capbd"]),
}


def f2_terms(netlist, design, corner, folder):
    """Run an operating point and return each device's capacitance on F2 and the node's conductance."""
    def probe(name):
        return f"@m.xdut.{cells.path_of(name)}x{name}_0.msky130_fd_pr__{design['devices'][name]['model']}".lower()

    quantities = ("cdd", "cgdo", "capbd", "cgs", "cds", "cbs", "cgso", "capbs", "cgg", "cgbo", "gm", "gmbs", "gds")
    lines = ["ota_fc devices on F2", sim.corner_header(corner), f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", "vcm cm 0 {vicm}", "xdut vdd 0 cm inn out ota_fc", "vshift out inn {vocm - vicm}",
             ".control", "op"]
    lines += [f"print {probe(name)}[{quantity}]" for name in ("M2", "M5", "M7") for quantity in quantities]
    lines += [".endc", ".end"]
    printed = sim.figures(sim.run("\n".join(lines) + "\n", Path(folder) / f"f2_terms-{corner.name}", "f2_terms"))

    def value(name, formula):
        values = {}
        for quantity in quantities:
            key = f"{probe(name)}[{quantity}]"
            if key not in printed:
                raise SystemExit(f"run.py: the operating point printed no {key}")
            values[quantity] = printed[key] * design["devices"][name]["fingers"]
        return formula(values)

    terms = {label: value(name, formula) for label, (name, formula) in F2_TERMS.items()}
    conductance = {"gm7 + gmbs7": value("M7", lambda v: v["gm"] + v["gmbs"]),
                   "gds of M2, M5 and M7": sum(value(name, lambda v: v["gds"]) for name in ("M2", "M5", "M7"))}
    return terms, conductance


def main():
    parser = argparse.ArgumentParser(description="Impedance at F2 and X of ota_fc at every corner")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "ota_fc" / "sizing.json"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "ota_fc" / "ota_fc.spice"))
    parser.add_argument("--corner", nargs="+", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "pole_impedance"))
    args = parser.parse_args()
    design = json.loads(Path(args.sizing).read_text())
    corners = [corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0]
               if not args.corner or corner.name in args.corner]

    # Run every corner, node and setup, one thread a run
    runs = [(corner, node, setup) for corner in corners for node in NODES for setup in SETUPS]
    print(f"running {len(runs)} impedance runs on {args.jobs} workers in {args.out}")
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda run: run_one(args.netlist, *run, args.out), runs))
    found = {(corner.name, node, setup): result for (corner, node, setup), result in zip(runs, results)}

    # Set the prediction beside each reading
    print("\n| corner | node | predicted (MHz) | setup | peak over 10 kHz | 3 dB from 10 kHz (MHz) | "
          "3 dB from peak (MHz) | peak reading over prediction |")
    print("|---|---|---|---|---|---|---|---|")
    table = []
    for corner in corners:
        for node, key in NODES.items():
            predicted = design["predictions"][corner.name]["ngspice"][key]
            for setup in SETUPS:
                result = found[(corner.name, node, setup)]
                difference = (result["pole_hz"] / predicted - 1) * 100
                table.append({"corner": corner.name, "node": node, "setup": setup, "predicted": predicted, **result})
                print(f"| {corner.name} | {node} | {predicted / 1e6:.1f} | {setup} | "
                      f"{result['peak_ratio']:.2f} | {result['from_low_hz'] / 1e6:.1f} | "
                      f"{result['pole_hz'] / 1e6:.1f} | {difference:+.1f} percent |")
    # Sum the devices on F2 at the first corner from an operating point
    corner = corners[0]
    terms, conductance = f2_terms(args.netlist, design, corner, args.out)
    print(f"\n| on F2 at {corner.name} | from the operating point |")
    print("|---|---|")
    for label, capacitance in terms.items():
        print(f"| {label} | {capacitance * 1e15:.1f} fF |")
    total = sum(terms[label] for label in ("M2 drain", "M5 drain", "M7 source"))
    node = sum(conductance.values())
    print(f"| the node, M7's source counted | {total * 1e15:.1f} fF |")
    print(f"| the node in the hand model | {design['predictions'][corner.name]['ngspice']['c_fold'] * 1e15:.1f} fF |")
    for label, value in conductance.items():
        print(f"| {label} | {value * 1e3:.3f} mS |")
    print(f"| conductance over 2 pi times the node | {node / (2 * math.pi * total) / 1e6:.1f} MHz |")

    path = Path(args.out) / "poles.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    print(f"\nrun.py: wrote {path}")


if __name__ == "__main__":
    main()
