# Design-space search of ota_fc

import concurrent.futures
import json
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from . import model, sim, sizing, spec, tables

# Search space
LENGTH_MIN_UM = 0.35
INPUT_LENGTH_MIN_UM = 0.5
DENSITY_RANGE = (0.05, 2.0)
MIRROR_FINGER_UM = (sizing.MIRROR_FINGER_MIN_UM, 7.0)
MIRROR_UNIT_FINGERS = 6
FOLD_RANGE = (1.2, 3.0)
MARGIN_RANGE = (0.01, 0.08)
EXTRA_RANGE = (0.0, 4e-12)
BUDGET_LOW = 150e-6
BIAS_FORMS = spec.CASCODE_BIAS_FORMS
MIRROR_ROLES = ("tail", "sink")

# Search schedule
PARENTS = 8
BATCH = 64
SEED = 1
COUNT = 800

# Candidate runs
FRONT_CANDIDATES = 2
BENCHES = ("loop", "noise", "swing", "dc")
OUTPUT = Path("build/explore")


class ExploreError(ValueError):
    """A search that cannot run, or whose current budget meets some row at no point."""


# Reasons that a point cannot be sized, which the search keeps with the point
SIZING_ERRORS = (sizing.SizingError, spec.SpecError, tables.TableError, model.ModelError)


# Specification data

def polarity(device):
    return tables.device(device).polarity


def role_devices(base_device):
    """Return the devices of the same polarity as a role's device in the base specification."""
    return [name for name, entry in tables.DEVICES.items() if entry.polarity == polarity(base_device)]


def role_lengths(device, role):
    least = INPUT_LENGTH_MIN_UM if role == "input" else LENGTH_MIN_UM
    return [length for length in tables.device(device).lengths_um if length >= least]


# Sampling

def _log_uniform(rng, low, high):
    return float(math.exp(rng.uniform(math.log(low), math.log(high))))


def mirror_density(reference, fingers, finger_um):
    return round(reference * 1e6 / (fingers * finger_um), 6)


def base_settings(base, spec_path):
    """Return the base specification's own point as dotted settings, its extra capacitance made explicit.

    A point that cannot be sized keeps the specification's own extra capacitance or UGF aim, so that its
    evaluation gives the reason.
    """
    parsed = spec.parse_spec(base, spec_path)
    settings = {}
    for role in spec.ROLES:
        for field in ("device", "l_um", "id_per_w"):
            settings[f"roles.{role}.{field}"] = base["roles"][role][field]
    topology = base["topology"]
    settings["topology.fold_ratio"] = float(topology["fold_ratio"])
    settings["topology.vdsat_margin"] = float(topology["vdsat_margin"])
    settings["topology.source_margin"] = float(topology.get("source_margin", topology["vdsat_margin"]))
    settings["topology.cascode_bias"] = topology.get("cascode_bias", "diode")
    settings["budget.current"] = float(base["budget"]["current"])
    try:
        design = sizing.build_design(parsed)
    except SIZING_ERRORS:
        return settings
    settings["topology.extra_capacitance"] = round(design["extra"]["capacitance"], 16)
    return settings


def sample(rng, base, budgets):
    """Draw one point of the design space as dotted settings."""
    reference = base["bias"]["reference"]
    settings = {}
    for role in spec.ROLES:
        device = str(rng.choice(role_devices(base["roles"][role]["device"])))
        settings[f"roles.{role}.device"] = device
        settings[f"roles.{role}.l_um"] = float(rng.choice(role_lengths(device, role)))
        if role in MIRROR_ROLES:
            fingers = int(rng.integers(1, MIRROR_UNIT_FINGERS + 1))
            settings[f"roles.{role}.id_per_w"] = mirror_density(reference, fingers, rng.uniform(*MIRROR_FINGER_UM))
        else:
            settings[f"roles.{role}.id_per_w"] = round(_log_uniform(rng, *DENSITY_RANGE), 6)
    settings["topology.fold_ratio"] = round(float(rng.uniform(*FOLD_RANGE)), 4)
    settings["topology.vdsat_margin"] = round(float(rng.uniform(*MARGIN_RANGE)), 4)
    settings["topology.source_margin"] = round(float(rng.uniform(*MARGIN_RANGE)), 4)
    settings["topology.cascode_bias"] = str(rng.choice(BIAS_FORMS))
    settings["topology.extra_capacitance"] = round(float(rng.uniform(*EXTRA_RANGE)), 16)
    settings["budget.current"] = round(float(rng.uniform(*budgets)), 9)
    return settings


def mutate(rng, parent, base, budgets, scale=1.0):
    """Return a neighbour of a point: each setting moves with probability 0.15, at least one always."""
    settings = dict(parent)
    reference = base["bias"]["reference"]
    keys = list(settings)
    chosen = [key for key in keys if rng.random() < 0.15] or [keys[int(rng.integers(len(keys)))]]
    for key in chosen:
        value = settings[key]
        *_, role, field = key.split(".") if key.startswith("roles.") else (None, None, key)
        if key.startswith("roles.") and field == "device":
            devices = role_devices(value)
            settings[key] = str(rng.choice(devices))
            lengths = role_lengths(settings[key], role)
            length_key = f"roles.{role}.l_um"
            settings[length_key] = min(lengths, key=lambda length: abs(length - settings[length_key]))
        elif key.startswith("roles.") and field == "l_um":
            lengths = role_lengths(settings[f"roles.{role}.device"], role)
            index = lengths.index(value) if value in lengths else 0
            settings[key] = lengths[int(np.clip(index + rng.choice((-1, 1)), 0, len(lengths) - 1))]
        elif key.startswith("roles.") and role in MIRROR_ROLES:
            width = reference * 1e6 / value * math.exp(rng.normal(0, 0.2 * scale))
            fingers = int(np.clip(math.floor(width / MIRROR_FINGER_UM[0]), 1, MIRROR_UNIT_FINGERS))
            finger = float(np.clip(width / fingers, *MIRROR_FINGER_UM))
            settings[key] = mirror_density(reference, fingers, finger)
        elif key.startswith("roles."):
            settings[key] = round(float(np.clip(value * math.exp(rng.normal(0, 0.25 * scale)), *DENSITY_RANGE)), 6)
        elif key == "topology.fold_ratio":
            settings[key] = round(float(np.clip(value + rng.normal(0, 0.2 * scale), *FOLD_RANGE)), 4)
        elif key in ("topology.vdsat_margin", "topology.source_margin"):
            settings[key] = round(float(np.clip(value + rng.normal(0, 0.01 * scale), *MARGIN_RANGE)), 4)
        elif key == "topology.cascode_bias":
            settings[key] = str(rng.choice(BIAS_FORMS))
        elif key == "topology.extra_capacitance":
            settings[key] = round(float(np.clip(value + rng.normal(0, 0.3e-12 * scale), *EXTRA_RANGE)), 16)
        elif key == "budget.current":
            settings[key] = round(float(np.clip(value * math.exp(rng.normal(0, 0.08 * scale)), *budgets)), 9)
    return settings


def distinct(rng, settings, seen, base, budgets, tries=20):
    """Move a point until it differs from every point drawn before, so no point is sized twice."""
    for _ in range(tries):
        key = json.dumps(settings, sort_keys=True)
        if key not in seen:
            seen.add(key)
            return settings
        settings = mutate(rng, settings, base, budgets)
    raise ExploreError(f"the search drew a point it had already sized {tries} times in a row")


# Margins and ranking

def relative_margins(predictions, rows):
    """Return, for every binding row and corner, the worse resistor model's margin over the limit's magnitude."""
    margins = {}
    for row_name, (key, scale, _) in sizing.ROW_FIGURES.items():
        row = rows[row_name]
        bound = row.minimum if row.minimum is not None else row.maximum
        for corner_name, by_model in predictions.items():
            worst = None
            for model_name, figures in by_model.items():
                value = figures[key] * scale
                if not math.isfinite(value):
                    raise ExploreError(f"{row_name} at {corner_name} under the {model_name} model is {value}")
                relative = row.margin(value) / abs(bound)
                if worst is None or relative < worst["relative"]:
                    worst = {"relative": relative, "value": value, "model": model_name}
            margins.setdefault(row_name, {})[corner_name] = worst
    return margins


def score(margins):
    """Return the worst relative margin over every row and corner, with its row and corner."""
    worst = None
    for row_name, by_corner in margins.items():
        for corner_name, entry in by_corner.items():
            if worst is None or entry["relative"] < worst[0]:
                worst = (entry["relative"], row_name, corner_name)
    return worst


def row_worst(margins, row_name):
    corner_name = min(margins[row_name], key=lambda name: margins[row_name][name]["relative"])
    return corner_name, margins[row_name][corner_name]


def next_binding(margins, row_name="output_swing"):
    """Return the worst relative margin over every row but row_name, with its row and corner."""
    return score({name: by_corner for name, by_corner in margins.items() if name != row_name})


def rank(points):
    """Order points by their worst relative margin, best first, and the points that failed to size last."""
    def key(point):
        if point.get("error"):
            return (1, 0.0, point["index"])
        return (0, -point["score"], point["index"])
    return sorted(points, key=key)


def front(points, row_name="output_swing"):
    """Return the points that no other point beats on both row_name's margin and the next binding row's."""
    sized = [point for point in points if not point.get("error")]
    result = []
    for point in sized:
        own = (row_worst(point["margins"], row_name)[1]["relative"], next_binding(point["margins"], row_name)[0])
        beaten = False
        for other in sized:
            theirs = (row_worst(other["margins"], row_name)[1]["relative"],
                      next_binding(other["margins"], row_name)[0])
            if theirs[0] >= own[0] and theirs[1] >= own[1] and theirs != own:
                beaten = True
                break
        if not beaten:
            result.append(point)
    return sorted(result, key=lambda point: row_worst(point["margins"], row_name)[1]["relative"])


def unmet_rows(points, rows):
    """Return, for each row that no sized point meets at every corner, the best point's worst corner and figure."""
    sized = [point for point in points if not point.get("error")]
    unmet = {}
    for row_name in sizing.ROW_FIGURES:
        best = max(sized, key=lambda point: row_worst(point["margins"], row_name)[1]["relative"], default=None)
        if best is None:
            continue
        corner_name, entry = row_worst(best["margins"], row_name)
        if entry["relative"] < 0:
            unmet[row_name] = (corner_name, entry, best["index"])
    return unmet


def check_rows(points, rows):
    """Fail a search that sized no point, or in which some row is met at every corner by no point."""
    sized = [point for point in points if not point.get("error")]
    if not sized:
        reasons = sorted({point["error"] for point in points})
        raise ExploreError(f"none of the {len(points)} points could be sized, so no point meets "
                           f"{', '.join(sizing.ROW_FIGURES)}; the first reason: {reasons[0]}")
    missed = []
    for row_name, (corner_name, entry, index) in unmet_rows(points, rows).items():
        unit = sizing.ROW_FIGURES[row_name][2]
        missed.append(f"{row_name} at {corner_name}: no point of the search meets it; the best, point {index}, "
                      f"reads {entry['value']:.4g} {unit} ({entry['relative'] * 100:+.1f} percent of the limit)")
    if missed:
        raise ExploreError("; ".join(missed))


def missed_rows(margins):
    """Return the rows that miss their limit at some corner."""
    return [row_name for row_name, by_corner in margins.items()
            if any(entry["relative"] < 0 for entry in by_corner.values())]


# Evaluation

def evaluate(job):
    """Size one point and predict every row at every corner; a point that cannot be sized records why."""
    index, settings, base, spec_path = job
    point = {"index": index, "settings": settings}
    try:
        parsed = spec.parse_spec(spec.with_settings(base, settings, add=True), spec_path)
        design = sizing.build_design(parsed)
        predictions = sizing.predict_all(design, parsed.corners)
        for corner_name, by_model in predictions.items():
            for figures in by_model.values():
                if figures["tail_headroom"] < 0:
                    raise sizing.SizingError(f"headroom at {corner_name}: the tail sits inside its vdsat")
        margins = relative_margins(predictions, parsed.rows)
    except SIZING_ERRORS as error:
        point["error"] = str(error)
        return point
    worst = score(margins)
    point.update(score=worst[0], binding=[worst[1], worst[2]], margins=margins,
                 figures={corner_name: by_model["ngspice"] | {"noise_shares": None}
                          for corner_name, by_model in predictions.items()},
                 devices={name: design["devices"][name] for name in ("M1", "M3", "M4", "M6", "M8", "M10")},
                 extra_pf=design["extra"]["capacitance"] * 1e12)
    return point


def budget_limit(base, spec_path):
    """Return the largest budget that keeps the base point's worst supply current under its limit."""
    parsed = spec.parse_spec(base, spec_path)
    design = sizing.build_design(parsed)
    predictions = sizing.predict_all(design, parsed.corners)
    worst = max(figures["supply"] for by_model in predictions.values() for figures in by_model.values())
    return parsed.current * parsed.rows["supply_current"].maximum * 1e-6 / worst


def search(spec_path, count=COUNT, seed=SEED, jobs=None, budget_max=None, budget_min=BUDGET_LOW, report=print):
    """Search count points of the design space from a fixed seed and return them ranked."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ExploreError(f"the count of points must be a positive whole number, not {count!r}")
    spec_path = Path(spec_path)
    try:
        base = tomllib.loads(spec_path.read_text())
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ExploreError(f"specification {spec_path} cannot be read: {error}") from None
    parsed = spec.parse_spec(base, spec_path)

    # Bound the budget by the supply current at the worst crossing, or by the row itself without an own point
    try:
        budget_high = budget_limit(base, spec_path)
    except SIZING_ERRORS as error:
        budget_high = parsed.rows["supply_current"].maximum * 1e-6
        report(f"msizer explore: the largest budget is the supply_current limit of {budget_high * 1e6:.1f} uA, "
               f"because the specification's own point cannot be sized ({error})")
    if budget_max is not None:
        budget_high = min(budget_high, budget_max)
    if budget_high <= budget_min:
        raise ExploreError(f"supply_current: the largest budget, {budget_high * 1e6:.1f} uA, is not above the "
                           f"search's least of {budget_min * 1e6:.1f} uA")
    budgets = (budget_min, budget_high)
    report(f"msizer explore: {count} points from seed {seed}, budgets {budget_min * 1e6:.1f} to "
           f"{budget_high * 1e6:.1f} uA")

    rng = np.random.default_rng(seed)
    points = []
    seen = set()
    jobs = jobs or os.cpu_count()
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        while len(points) < count:
            size = min(BATCH, count - len(points))
            sized = [point for point in points if not point.get("error")]

            # Start from the base point, draw at random for a quarter, then move the best points found so far
            if not points:
                first = base_settings(base, spec_path)
                first["budget.current"] = float(np.clip(first["budget.current"], *budgets))
                batch = [first] + [sample(rng, base, budgets) for _ in range(size - 1)]
                phase = "base and random"
            elif len(points) < count // 4 or len(sized) < PARENTS:
                batch = [sample(rng, base, budgets) for _ in range(size)]
                phase = "random"
            else:
                parents = rank(sized)[:PARENTS]
                scale = max(0.25, 1.0 - len(points) / count)
                batch = [mutate(rng, parents[number % PARENTS]["settings"], base, budgets, scale)
                         for number in range(size)]
                phase = "local"
            batch = [distinct(rng, settings, seen, base, budgets) for settings in batch]
            start = len(points)
            jobs_list = [(start + number, settings, base, spec_path) for number, settings in enumerate(batch)]
            points.extend(pool.map(evaluate, jobs_list))
            best = rank(points)[0]
            text = (f"best {best['score']:+.3f} ({best['binding'][0]} at {best['binding'][1]})"
                    if not best.get("error") else "none sized yet")
            report(f"msizer explore: {len(points)} of {count} points ({phase}), {text}")
    return rank(points)


# Candidate runs

def structure(point):
    """Return a point's devices, lengths and bias form, which tell its neighbours from other designs."""
    settings = point["settings"]
    return (tuple((settings[f"roles.{role}.device"], settings[f"roles.{role}.l_um"]) for role in spec.ROLES),
            settings["topology.cascode_bias"])


def held_front(points, row_name="output_swing"):
    """Return the front's points at which every row but row_name holds, widest swing first."""
    held = [point for point in front(points, row_name) if next_binding(point["margins"], row_name)[0] >= 0]
    return sorted(held, key=lambda point: -row_worst(point["margins"], row_name)[1]["relative"])


def choose(ranked, count, front_count=FRONT_CANDIDATES):
    """Pick count sized points: the front's widest points that hold every other row, then the best points.

    Among the best points each new structure is taken before a second point of one already taken.
    """
    sized = [point for point in ranked if not point.get("error")]
    chosen = held_front(sized)[:min(front_count, count)] if front_count else []
    seen = {structure(point) for point in chosen}
    for point in sized:
        if len(chosen) < count and structure(point) not in seen and point not in chosen:
            chosen.append(point)
            seen.add(structure(point))
    for point in sized:
        if len(chosen) < count and point not in chosen:
            chosen.append(point)
    return chosen


def simulated_order(candidates):
    """Order simulated candidates by the rows they miss, fewest first, and then by their worst margin."""
    def key(candidate):
        return (len(missed_rows(candidate["simulated"])), -candidate["score"][0])
    return sorted(candidates, key=key)


def candidate_data(base, point):
    return spec.with_settings(base, point["settings"], add=True)


def simulate(points, base, root, out, jobs=None, report=print):
    """Netlist each point and run the loop, noise, swing and dc benches at every corner.

    base is a specification's data from spec.read_data, and root the project that holds the benches.
    """
    from . import sweep

    root = Path(root)
    prepared = []
    for number, point in enumerate(points, 1):
        folder = Path(out) / "candidates" / f"c{number}"
        report(f"msizer explore: sizing and netlisting candidate c{number} (point {point['index']})")
        parsed, design, netlist = sweep.size_and_netlist(candidate_data(base, point), folder)
        prepared.append((f"c{number}", point, parsed, design, netlist, folder))

    # Run every bench at every corner, one thread a run, the swing runs first because they are the longest
    runs = [(name, bench, parsed, corner, netlist, folder)
            for bench in ("swing", "loop", "noise", "dc")
            for name, _, parsed, _, netlist, folder in prepared for corner in parsed.corners]

    def one(run):
        name, bench, _, corner, netlist, folder = run
        found = sim.run_bench(root / "benches" / f"{bench}.sp", netlist, [corner], folder / "runs", jobs=1)
        report(f"msizer explore: {name} {bench} at {corner.name} done")
        return name, bench, corner.name, found[corner.name]

    results = {}
    with concurrent.futures.ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        for name, bench, corner_name, figures in pool.map(one, runs):
            results.setdefault(name, {}).setdefault(bench, {})[corner_name] = figures

    candidates = []
    for name, point, parsed, design, _, folder in prepared:
        simulated = simulated_margins(results[name], parsed.rows)
        candidates.append({"name": name, "point": point, "design": design, "simulated": simulated,
                           "runs": results[name], "folder": str(folder), "score": score(simulated)})
    return candidates


def simulated_margins(runs, rows):
    """Return every binding row's simulated figure and relative margin at every corner."""
    margins = {}
    for row_name in sizing.ROW_FIGURES:
        row = rows[row_name]
        bench, key = row.figure.split(".")
        bound = row.minimum if row.minimum is not None else row.maximum
        if bench not in runs:
            raise ExploreError(f"{row_name}: the {bench} bench did not run")
        for corner_name, figures in runs[bench].items():
            if key not in figures or not math.isfinite(figures[key]):
                raise ExploreError(f"{row_name} at {corner_name}: the {bench} bench printed no {key}")
            margins.setdefault(row_name, {})[corner_name] = {
                "relative": row.margin(figures[key]) / abs(bound), "value": figures[key], "model": "ngspice"}
    return margins


# Reports

def settings_text(settings):
    parts = []
    for role in spec.ROLES:
        device = settings[f"roles.{role}.device"].replace("_01v8", "")
        parts.append(f"{role} {device} {settings[f'roles.{role}.l_um']:g}/{settings[f'roles.{role}.id_per_w']:.3g}")
    return ", ".join(parts)


def write(points, rows, out, command, candidates=None, plot=True):
    """Write the ranked table, the swing front, its plot, every point and the candidates' comparison."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "points.json").write_text(json.dumps(points, indent=1, default=float) + "\n")
    sized = [point for point in points if not point.get("error")]
    failed = len(points) - len(sized)
    order = list(sizing.ROW_FIGURES)
    units = {name: entry[2] for name, entry in sizing.ROW_FIGURES.items()}

    # Ranked table
    lines = [f"# ota_fc design-space search", "",
             f"Written by `{command}`. Each of the {len(points)} points was sized and predicted by the hand model at "
             f"every corner under both resistor models; {failed} could not be sized. A point's score is its worst "
             "margin over the binding rows and corners, each margin taken relative to its limit, so a negative "
             "score misses a row.", "",
             "| rank | point | score | binds at | " + " | ".join(f"{name} ({units[name]})" for name in order) +
             " | bias | fold | budget (uA) | extra (pF) |",
             "|---" * (len(order) + 8) + "|"]
    for number, point in enumerate(sized[:20], 1):
        cells = []
        for name in order:
            corner_name, entry = row_worst(point["margins"], name)
            cells.append(f"{entry['value']:.4g} {corner_name}")
        settings = point["settings"]
        lines.append(f"| {number} | {point['index']} | {point['score']:+.4f} | {point['binding'][0]} "
                     f"{point['binding'][1]} | " + " | ".join(cells) + f" | {settings['topology.cascode_bias']} | "
                     f"{settings['topology.fold_ratio']:.2f} | {settings['budget.current'] * 1e6:.1f} | "
                     f"{point['extra_pf']:.2f} |")
    lines += ["", "Devices of the first ten (role, device, L in um and ID/W in uA/um; margins in V):", ""]
    for number, point in enumerate(sized[:10], 1):
        settings = point["settings"]
        lines.append(f"{number}. point {point['index']}: {settings_text(settings)}; margins "
                     f"{settings['topology.vdsat_margin']:g} (sinks) and {settings['topology.source_margin']:g} "
                     "(sources)")
    errors = {}
    for point in points:
        if point.get("error"):
            reason = re.sub(r"[-+]?\d[\d.e+-]*", "#", point["error"])
            errors[reason] = errors.get(reason, 0) + 1
    if errors:
        lines += ["", "Points that could not be sized, by their reason with each number shown as #:", ""]
        lines += [f"- {reason}: {number}" for reason, number in sorted(errors.items(), key=lambda item: -item[1])]
    (out / "ranked.md").write_text("\n".join(lines) + "\n")

    # Swing front
    edge = front(points)
    lines = ["# Swing front", "",
             f"Written by `{command}`. Each point of the front has no other point with both more swing margin and "
             "more margin on the row that binds next. Margins are relative to each limit.", "",
             "| point | output_swing (V) | corner | swing margin | next row | its figure | corner | its margin |",
             "|---|---|---|---|---|---|---|---|"]
    for point in edge:
        corner_name, entry = row_worst(point["margins"], "output_swing")
        relative, row_name, next_corner = next_binding(point["margins"])
        figure = point["margins"][row_name][next_corner]["value"]
        lines.append(f"| {point['index']} | {entry['value']:.3f} | {corner_name} | {entry['relative']:+.4f} | "
                     f"{row_name} | {figure:.4g} {units[row_name]} | {next_corner} | {relative:+.4f} |")
    (out / "front.md").write_text("\n".join(lines) + "\n")
    if plot:
        plot_front(sized, edge, out / "front.png")

    # Predicted against simulated
    if candidates:
        lines = ["# Candidates simulated", "",
                 f"Written by `{command}`. The candidates are the two widest points of the swing front at which the "
                 "hand model holds every other row, and then the best points of the search, each new arrangement of "
                 "devices and lengths taken before a second point of one already taken. Each was netlisted and run "
                 "on the loop, noise, swing and dc benches at every corner, and they are listed by the rows they "
                 "miss, fewest first, and then by their worst margin, so the first is the best simulated candidate. "
                 "Each cell gives the simulated figure and, in brackets, the hand model's under the worse resistor "
                 "model.", ""]
        for candidate in candidates:
            point = candidate["point"]
            relative, row_name, corner_name = candidate["score"]
            lines += [f"## {candidate['name']} (point {point['index']})", "",
                      f"{settings_text(point['settings'])}. Predicted score {point['score']:+.4f}, simulated "
                      f"{relative:+.4f} ({row_name} at {corner_name}). Runs are in `{candidate['folder']}`.", "",
                      "| corner | " + " | ".join(f"{name} ({units[name]})" for name in order) + " |",
                      "|---" * (len(order) + 1) + "|"]
            for corner_name in candidate["simulated"]["dc_gain"]:
                cells = []
                for name in order:
                    simulated = candidate["simulated"][name][corner_name]["value"]
                    predicted = point["margins"][name][corner_name]["value"]
                    mark = "**" if candidate["simulated"][name][corner_name]["relative"] < 0 else ""
                    cells.append(f"{mark}{simulated:.4g}{mark} ({predicted:.4g})")
                lines.append(f"| {corner_name} | " + " | ".join(cells) + " |")
            lines.append("")
        lines.append("A bold figure misses its limit.")
        (out / "candidates.md").write_text("\n".join(lines) + "\n")
        (out / "candidates.json").write_text(json.dumps(
            [{key: value for key, value in candidate.items() if key != "design"} for candidate in candidates],
            indent=1, default=float) + "\n")


def plot_front(sized, edge, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def coordinates(points):
        return ([row_worst(point["margins"], "output_swing")[1]["value"] for point in points],
                [next_binding(point["margins"])[0] * 100 for point in points])

    figure, axes = plt.subplots(figsize=(7, 4.5))
    x, y = coordinates(sized)
    axes.scatter(x, y, s=6, color="0.7", label="sized points")
    x, y = coordinates(edge)
    axes.plot(x, y, "o-", color="tab:blue", label="front")
    axes.axvline(1.0, color="tab:red", linestyle="--", linewidth=1, label="output_swing limit")
    axes.axhline(0.0, color="0.3", linewidth=1)
    axes.set_xlabel("worst predicted output swing (V)")
    axes.set_ylabel("worst margin of the other rows (%)")
    axes.set_ylim(max(min(y, default=-50) - 5, -60), max(max(y, default=10) + 5, 10))
    axes.legend(loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
