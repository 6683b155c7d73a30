# Agreement sweep of the hand model against ngspice

import hashlib
import json
import math
import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import netlist, op, sim, sizing, spec, tables

TOLERANCE = 0.25
REQUIRED = 24
CORNER = "tt"
UGF_AIM = 24e6
PACKAGE = Path(__file__).parent
BENCHES = ("loop", "noise")
RESULT = "sweep.json"

# Grid: current budgets, then loads with their cascode lengths, then fold ratios. The least budget still reaches
# the unity-gain frequency at a fold ratio of 3, and the largest keeps the worst crossing's supply current in limits.
BUDGETS = (190e-6, 220e-6, 250e-6)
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


def aimed(data):
    """Return a specification's data that finds its extra capacitance from an aim, which each point then sets."""
    topology = {key: value for key, value in data["topology"].items() if key != "extra_capacitance"}
    topology.setdefault("ugf_aim", UGF_AIM)
    return dict(data, topology=topology)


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


def size_and_netlist(data, folder, path="auto"):
    """Write a specification's data from spec.read_data to folder, size it and netlist it.

    Return the specification, the sizing and the netlist.
    """
    folder.mkdir(parents=True, exist_ok=True)
    spec_path = spec.write_data(data, folder / "ota_fc.toml")
    parsed = spec.read_spec(spec_path)
    design = sizing.size(parsed)
    sizing_path = sizing.write_sizing(design, folder, spec_path)
    spice = folder / "ota_fc.spice"
    netlist.write_netlist(sizing_path, spice, path=path)
    return parsed, design, spice


def run_point(name, settings, default, root, folder):
    """Size, netlist and simulate one point at tt, and return its compared figures."""
    parsed, design, spice = size_and_netlist(spec.with_settings(default, settings), folder)
    corner = next(entry for entry in parsed.corners if entry.name == CORNER)

    # Run the loop and noise benches and the operating point
    loop, noise = (sim.run_bench(root / "benches" / f"{bench}.sp", spice, [corner], folder / "runs", jobs=1)[CORNER]
                   for bench in BENCHES)
    point = op.run_corner(spice, corner, design["devices"], folder / "runs" / f"op-{CORNER}")
    gm1 = point["devices"]["M1"]["gm"] * design["devices"]["M1"]["fingers"]
    return compare(design["predictions"][CORNER]["ngspice"], loop, noise, gm1)


def run(spec_path, root, out, jobs=None, points=None):
    """Run every point of the grid, one thread a run, and return the rows and their summary."""
    default = aimed(spec.read_data(spec_path))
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


def write(rows, summary, out, parts=None):
    """Write sweep.md and sweep.json, stamped with the inputs' digests when they are given."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sweep.md").write_text(markdown(rows, summary))
    result = {"rows": rows, "summary": summary}
    if parts is not None:
        result = {"stamp": stamp(parts), "inputs": parts, **result}

    # Replace the result whole, so that an interrupted write leaves no half a file
    partial = out / f"{RESULT}.partial"
    partial.write_text(json.dumps(result, indent=1, default=str))
    partial.replace(out / RESULT)
    return out / "sweep.md"


def digest(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()


def file_digest(path):
    """Return the digest of a file's bytes, or a note that it cannot be read."""
    try:
        return digest(Path(path).read_bytes())
    except FileNotFoundError:
        return "missing"
    except OSError as error:
        return f"unreadable: {error.strerror}"


def package_digest(package=PACKAGE):
    """Return one digest over every .py and .j2 file of the package, in order of relative path."""
    package = Path(package)
    files = {path.relative_to(package).as_posix(): path for path in package.rglob("*")
             if path.suffix in (".py", ".j2") and path.is_file()}
    return digest("".join(f"{name}\0{file_digest(files[name])}\n" for name in sorted(files)))


def limits_path(spec_path):
    """Return the limits file that a specification names, or None when it names none."""
    try:
        return spec.limits_file(tomllib.loads(Path(spec_path).read_text()), spec_path)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, spec.SpecError):
        return None


def hdl21_state(python):
    """Return the Hdl21 venv's versions, or the reason it will not import, as the netlist step sees them."""
    try:
        versions, reason = netlist.hdl21_status(python)
    except OSError as error:
        versions, reason = None, f"{type(error).__name__}: {error.strerror}"
    return json.dumps({"versions": versions, "reason": reason}, sort_keys=True)


def table_stamps(root):
    """Return each table's own stamp, or a note that it is missing or will not open."""
    stamps = {}
    for name in tables.DEVICES:
        for pair in tables.PAIRS:
            path = tables.table_path(name, pair, Path(root) / tables.TABLE_FOLDER)

            # Read only the table's meta, because loading its arrays takes seconds
            try:
                with np.load(path, allow_pickle=False) as archive:
                    stamps[path.name] = json.loads(str(archive["meta"])).get("stamp", "unstamped")
            except FileNotFoundError:
                stamps[path.name] = "missing"
            except Exception as error:  # any table that will not open is an input of its own
                stamps[path.name] = f"garbled: {type(error).__name__}"
    return json.dumps(stamps, sort_keys=True)


def model_state():
    try:
        return tables.model_stamp()
    except tables.TableError as error:
        return f"unavailable: {error}"


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"unavailable: {type(error).__name__}"
    return result.stdout


def inputs(spec_path, root, points=None, package=PACKAGE, hdl21_python=netlist.HDL21_PYTHON):
    """Return a digest of each input that can change a figure of the sweep, by name.

    The run folder and the number of parallel points are left out, because neither changes a figure,
    and every path is taken relative to the project, so that a copy of the project keeps its stamp.
    """
    root = Path(root)
    limits = limits_path(spec_path)
    parts = {
        "package": package_digest(package),
        "spec": file_digest(spec_path),
        "limits": file_digest(limits) if limits else "not named",
        "benches": digest(json.dumps({bench: file_digest(root / "benches" / f"{bench}.sp") for bench in BENCHES},
                                     sort_keys=True)),
        "hdl21": digest(hdl21_state(hdl21_python)),
        "tables": digest(table_stamps(root)),
        "models": digest(model_state()),
        "ngspice": digest(ngspice_version()),
        "grid": digest(json.dumps({"corner": CORNER, "points": points or grid()}, sort_keys=True)),
    }
    return parts


def stamp(parts):
    """Return the one digest over every input's digest."""
    return digest(json.dumps(parts, sort_keys=True))


def complete(rows, points):
    """Tell whether stored rows hold one result for each point, in order, each its figures or its error."""
    if not isinstance(rows, list) or len(rows) != len(points):
        return False
    for row, (name, _) in zip(rows, points):
        if not isinstance(row, dict) or row.get("name") != name:
            return False
        if isinstance(row.get("error"), str) and row["error"]:
            continue
        figures = row.get("figures")
        if not isinstance(figures, dict) or any(figure not in figures for figure in FIGURES):
            return False
    return True


def stored(out, parts, points=None):
    """Return the last result's rows when its stamp equals that of parts, or None and why it must run.

    Only the rows are returned: the caller judges them again, so that a stored verdict is never trusted.
    """
    path = Path(out) / RESULT
    points = points or grid()

    # Read the last result
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        return None, f"no earlier result in {path}"
    except (OSError, UnicodeDecodeError, ValueError):
        return None, f"{path} is garbled"
    if not isinstance(data, dict) or not isinstance(data.get("stamp"), str):
        return None, f"{path} carries no stamp"

    # Compare its stamp and name the inputs that changed
    if data["stamp"] != stamp(parts):
        previous = data.get("inputs") if isinstance(data.get("inputs"), dict) else {}
        changed = [name for name in parts if previous.get(name) != parts[name]]
        return None, f"inputs changed since {path} ({', '.join(changed) or 'stamp'})"

    # Check that every point has its result
    if not complete(data.get("rows"), points):
        return None, f"{path} holds no complete result"
    return data["rows"], ""
