# Agreement sweep of the hand model against ngspice

import json
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import netlist, op, sim, sizing, spec

TOLERANCE = 0.25
REQUIRED = 24
CORNER = "tt"
UGF_AIM = 24e6

# Grid: current budgets, then loads with their cascode lengths, then fold ratios
BUDGETS = (200e-6, 240e-6, 280e-6)
LOADS = ((2e-12, "standard", None), (1e-12, "high_gain", 1.0))
FOLD_RATIOS = (1.2, 1.65, 2.1, 2.55, 3.0)

# Compared figures: label, unit and how each is read from the prediction and the simulation
FIGURES = ("gm1", "ugf", "excess_phase", "noise")
UNITS = {"gm1": "mS", "ugf": "MHz", "excess_phase": "deg", "noise": "nV/rtHz"}


class SweepError(ValueError):
    """A sweep point that cannot be sized, simulated or compared."""


def grid():
    """Return the 30 points of the fixed grid, each a name and its specification settings."""
    points = []
    for budget in BUDGETS:
        for load, gain, cascode_l in LOADS:
            for fold in FOLD_RATIOS:
                name = f"i{budget * 1e6:.0f}_{gain}_f{fold:g}"
                settings = {"budget.current": budget, "load.capacitance": load, "topology.fold_ratio": fold,
                            "topology.ugf_aim": UGF_AIM}
                if cascode_l is not None:
                    settings["roles.ncascode.l_um"] = cascode_l
                    settings["roles.pcascode.l_um"] = cascode_l
                points.append((name, settings))
    return points


def finite(value, what):
    """Return value as a float, or raise if it is missing, not a number or not finite."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SweepError(f"{what} is not a finite number: {value!r}")
    return float(value)


def difference(predicted, simulated, what="figure"):
    """Return the prediction's difference from the simulation as a fraction of the simulation."""
    predicted = finite(predicted, f"{what} prediction")
    simulated = finite(simulated, f"{what} simulation")
    if simulated == 0:
        raise SweepError(f"{what} simulation is zero, so no relative difference exists")
    return (predicted - simulated) / abs(simulated)


def within(predicted, simulated, tolerance=TOLERANCE, what="figure"):
    return abs(difference(predicted, simulated, what)) <= tolerance


def compare(prediction, loop, noise, gm1):
    """Return each figure's predicted and simulated value from one point's runs."""
    return {
        "gm1": (prediction["gm1"] * 1e3, gm1 * 1e3),
        "ugf": (prediction["ugf"] / 1e6, loop["ugf_mhz"]),
        "excess_phase": (90 - prediction["pm_deg"], 90 - loop["pm_deg"]),
        "noise": (prediction["noise_100k"] * 1e9, noise["vn_100k_nv"]),
    }


def judge(rows, tolerance=TOLERANCE, required=REQUIRED):
    """Count the points within tolerance for each figure and find its worst miss.

    Each row is a dict with the point's name and either its figures or its error. A point with an
    error, or a figure that cannot be compared, counts against every figure and fails the sweep.
    """
    summary = {"figures": {}, "broken": [], "passed": True}
    for row in rows:
        if row.get("error"):
            summary["broken"].append((row["name"], row["error"]))
    for figure in FIGURES:
        count, misses, largest = 0, [], None
        for row in rows:
            if row.get("error"):
                continue
            try:
                predicted, simulated = row["figures"][figure]
                fraction = difference(predicted, simulated, f"{row['name']} {figure}")
            except (KeyError, TypeError, ValueError) as error:
                summary["broken"].append((row["name"], f"{figure}: {error}"))
                continue
            if largest is None or abs(fraction) > abs(largest[3]):
                largest = (row["name"], predicted, simulated, fraction)
            if abs(fraction) <= tolerance:
                count += 1
            else:
                misses.append((row["name"], predicted, simulated, fraction))
        worst = max(misses, key=lambda miss: abs(miss[3])) if misses else None
        summary["figures"][figure] = {"within": count, "of": len(rows), "misses": misses, "worst": worst,
                                      "largest": largest}
        if count < required:
            summary["passed"] = False
    if summary["broken"]:
        summary["passed"] = False
    return summary


def size_and_netlist(data, root, folder, path="auto"):
    """Write a specification's data to folder, size it and netlist it; return the spec, sizing and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    spec_path = folder / "ota_fc.toml"
    spec_path.write_text("\n".join(spec.to_toml(data)) + "\n")
    parsed = spec.read_spec(spec_path, root)
    design = sizing.size(parsed)
    sizing_path = sizing.write_sizing(design, folder, spec_path)
    spice = folder / "ota_fc.spice"
    netlist.write_netlist(sizing_path, spice, path=path)
    return parsed, design, spice


def run_point(name, settings, default, root, folder):
    """Size, netlist and simulate one point at tt, and return its compared figures."""
    parsed, design, spice = size_and_netlist(spec.with_settings(default, settings), root, folder)
    corner = next(entry for entry in parsed.corners if entry.name == CORNER)

    # Run the loop and noise benches and the operating point
    loop = sim.run_bench(root / "benches" / "loop.sp", spice, [corner], folder / "runs", jobs=1)[CORNER]
    noise = sim.run_bench(root / "benches" / "noise.sp", spice, [corner], folder / "runs", jobs=1)[CORNER]
    point = op.run_corner(spice, corner, design["devices"], folder / "runs" / f"op-{CORNER}")
    gm1 = point["devices"]["M1"]["gm"] * design["devices"]["M1"]["fingers"]
    return compare(design["predictions"][CORNER]["ngspice"], loop, noise, gm1)


def run(spec_path, root, out, jobs=None, points=None):
    """Run every point of the grid, one thread a run, and return the rows and their summary."""
    default = tomllib.loads(Path(spec_path).read_text())
    points = points or grid()
    out = Path(out)

    def one(entry):
        name, settings = entry
        try:
            figures = run_point(name, settings, default, Path(root), out / name)
        except Exception as error:  # a point that fails to size or simulate fails the sweep
            print(f"sweep: {name}: {type(error).__name__}: {error}")
            return {"name": name, "settings": settings, "error": f"{type(error).__name__}: {error}"}
        print(f"sweep: {name} done")
        return {"name": name, "settings": settings, "figures": figures}

    with ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        rows = list(pool.map(one, points))
    return rows, judge(rows)


def markdown(rows, summary, tolerance=TOLERANCE, required=REQUIRED):
    """Return the sweep's table of every point and its list of misses."""
    lines = ["# Agreement sweep", "",
             f"Each point is sized from the default specification with the settings in its name (budget in uA, "
             f"cascode lengths, fold ratio) and simulated at {CORNER} on the schematic. A figure within "
             f"{tolerance:.0%} of ngspice counts as agreeing, and each figure must agree on {required} of "
             f"{len(rows)} points.", "",
             "| point | " + " | ".join(f"{figure} ({UNITS[figure]}) predicted / simulated" for figure in FIGURES) + " |",
             "|---" * (len(FIGURES) + 1) + "|"]
    for row in rows:
        if row.get("error"):
            lines.append(f"| {row['name']} | " + " | ".join("failed" for _ in FIGURES) + " |")
            continue
        cells = []
        for figure in FIGURES:
            predicted, simulated = row["figures"][figure]
            fraction = difference(predicted, simulated)
            mark = "" if abs(fraction) <= tolerance else " **miss**"
            cells.append(f"{predicted:.3g} / {simulated:.3g} ({fraction:+.0%}){mark}")
        lines.append(f"| {row['name']} | " + " | ".join(cells) + " |")
    lines += ["", "| figure | points within | largest difference |", "|---|---|---|"]
    for figure in FIGURES:
        entry = summary["figures"][figure]
        largest = entry["largest"]
        text = (f"{largest[0]}: {largest[1]:.3g} predicted, {largest[2]:.3g} simulated ({largest[3]:+.0%})"
                if largest else "none compared")
        lines.append(f"| {figure} | {entry['within']} of {entry['of']} | {text} |")
    lines += ["", "Misses:", ""]
    misses = [(figure, miss) for figure in FIGURES for miss in summary["figures"][figure]["misses"]]
    lines += [f"- {figure} at {name}: {predicted:.3g} predicted, {simulated:.3g} simulated ({fraction:+.0%})"
              for figure, (name, predicted, simulated, fraction) in misses] or ["- none"]
    for name, error in summary["broken"]:
        lines.append(f"- {name} could not be compared: {error}")
    verdict = "passed" if summary["passed"] else "failed"
    lines += ["", f"The sweep {verdict}."]
    return "\n".join(lines) + "\n"


def write(rows, summary, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.md").write_text(markdown(rows, summary))
    (out / "sweep.json").write_text(json.dumps({"rows": rows, "summary": summary}, indent=1, default=str))
    return out / "sweep.md"
