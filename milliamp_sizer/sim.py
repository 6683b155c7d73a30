# ngspice runs of the block at a corner

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import tables

PARAMETER_FILES = {"nominal": "nom", "high": "high", "low": "low"}
RESCAP_FILES = {"nominal": "typical", "high": "high", "low": "low"}
FIGURE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INNER_NET = re.compile(r"\b([vV]\(\s*[^.()\s]+\.)([^()\s]+)(\s*\))")


class SimError(RuntimeError):
    """An ngspice run that failed, or printed what the reader cannot use."""


def corner_header(corner, models=None):
    """Return the model, temperature and parameter lines of a corner, as signoff writes them."""
    models = Path(models) if models else tables.kit_folder()
    res, cap = corner.res, corner.cap
    if res not in PARAMETER_FILES or cap not in PARAMETER_FILES:
        raise SimError(f"corner {corner.name}: unknown resistor or capacitor corner {res}, {cap}")
    if (res == "nominal") != (cap == "nominal"):
        raise SimError(f"corner {corner.name}: the kit pairs a nominal resistor only with a nominal capacitor")
    rescap = f"res_{RESCAP_FILES[res]}__cap_{RESCAP_FILES[cap]}"
    continuous = models / "continuous"
    includes = [continuous / f"parameters_fet_{corner.process}.spice",
                continuous / f"parameters_res_{PARAMETER_FILES[res]}.spice",
                continuous / f"parameters_cap_{PARAMETER_FILES[cap]}.spice",
                *(continuous / f"models_{kind}.spice"
                  for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
                models / "corners" / f"{corner.process}.spice",
                models / "corners" / corner.process / "specialized_cells.spice",
                models / "rescap" / f"{rescap}.spice", models / "rescap" / f"{rescap}__lin.spice"]
    for path in includes:
        if not path.is_file():
            raise SimError(f"corner {corner.name}: the kit has no {path}")
    lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res {res}, cap {cap}",
             *(f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")),
             ".param mc_mm_switch=0", ".param mc_pr_switch=0",
             *(f".include {path}" for path in includes),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".param vicm={corner.vicm:g}",
             f".param vocm={corner.vocm:g}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", osdi=None):
    """Run one deck in its own folder on one thread and return what ngspice printed; osdi names a compiled model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tables.write_spiceinit(tables.kit_folder(), folder)
    if osdi is not None:
        with open(folder / ".spiceinit", "a") as handle:
            handle.write(f"osdi {Path(osdi).resolve()}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        return tables.run_ngspice(path, folder, f"{name}.log")
    except tables.TableError as error:
        raise SimError(str(error)) from None


def figures(log):
    """Collect every 'name = number' line that a run printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def is_flat(netlist):
    """Tell whether a netlist holds the block as one flat subcircuit, as an extraction writes it."""
    text = Path(netlist).read_text()
    return len(re.findall(r"^\s*\.subckt\s", text, re.IGNORECASE | re.MULTILINE)) == 1


def flat_probes(text):
    """Spell each inner net of a bench's probes as a flat extraction names it: v(xdut.x1.n) becomes v(xdut.x1_n)."""
    return INNER_NET.sub(lambda match: match.group(1) + match.group(2).replace(".", "_") + match.group(3), text)


def bench_deck(deck_path, netlist, corner, models=None):
    """Put a corner's header and the netlist under a bench's title line; the bench keeps the rest."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimError(f"{deck_path} has no title line")

    # Reach inner nets under the names that a flat extracted netlist keeps
    body = lines[1:]
    if is_flat(netlist):
        body = [flat_probes(line) for line in body]
    return "\n".join([lines[0], corner_header(corner, models), f".include {Path(netlist).resolve()}", *body]) + "\n"


def each_corner(function, corners, jobs=None):
    """Call function(corner) for every corner in parallel and return the results by corner name."""
    with ThreadPoolExecutor(max_workers=jobs or len(corners)) as pool:
        futures = {corner.name: pool.submit(function, corner) for corner in corners}
        return {name: future.result() for name, future in futures.items()}


def run_bench(deck_path, netlist, corners, folder, jobs=None, osdi=None):
    """Run a bench at each corner, one folder and one thread a run, and return its figures by corner."""
    bench = Path(deck_path).stem
    folder = Path(folder)

    def one(corner):
        log = run(bench_deck(deck_path, netlist, corner), folder / f"{bench}-{corner.name}", bench, osdi)
        found = figures(log)
        if not found:
            raise SimError(f"{bench} at {corner.name} printed no figure")
        return found

    return each_corner(one, corners, jobs)


def missed_bounds(results, bounds):
    """List every bound that a corner's figure misses; a figure that a corner did not print misses too."""
    missed = []
    for corner, found in results.items():
        for name, (kind, limit) in bounds.items():
            if name not in found:
                missed.append(f"{name} at {corner}: not printed")
            elif kind == "max" and not found[name] <= limit:
                missed.append(f"{name} = {found[name]:.6g} at {corner}, over {limit:g}")
            elif kind == "min" and not found[name] >= limit:
                missed.append(f"{name} = {found[name]:.6g} at {corner}, under {limit:g}")
    return missed
