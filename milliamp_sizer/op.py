# Operating point of the sized block

import hashlib
import json
import math
from pathlib import Path

from . import cells, sim

PARAMETERS = ("id", "vgs", "vds", "vth", "vdsat", "gm")
NODES = ("tail", "f1", "f2", "x", "s1", "s2", "vp", "vn", "vbn", "vbn2", "vbp2", "st")
OFF_CURRENT = 1e-9


class OpError(RuntimeError):
    """An operating point that could not be run or read."""


# Roles of the replica stacks' lower devices, which are sized to run in the linear region
LINEAR_ROLES = ("sink replica", "source replica")


def probe(name, device):
    """Return the ngspice name of a device's first finger inside the bench's xdut."""
    return f"@m.xdut.{cells.path_of(name)}x{name}_0.msky130_fd_pr__{device['model']}".lower()


def node_probe(node):
    """Return the ngspice name of a block node's voltage inside the bench's xdut."""
    return f"v(xdut.{cells.node_path(node)})"


def deck(netlist, corner, devices, models=None):
    lines = [f"ota_fc operating point at {corner.name}", sim.corner_header(corner, models),
             f".include {Path(netlist).resolve()}", "",
             "* Inputs at vicm, OUT held at vocm by unity feedback through a vocm - vicm shift",
             "vdd vdd 0 {vdd}", "vcm cm 0 {vicm}", "xdut vdd 0 cm inn out ota_fc", "vshift out inn {vocm - vicm}",
             "", ".control", "op", "let idd = -i(vdd)", "print idd v(out)"]
    lines += [f"print {node_probe(node)}" for node in NODES]
    for name, device in devices.items():
        lines += [f"print {probe(name, device)}[{parameter}]" for parameter in PARAMETERS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_point(printed, devices):
    """Pick each device's values out of a run's figures; a missing or non-finite value is an error."""
    def value(key):
        if key not in printed:
            raise OpError(f"the run printed no {key}")
        if not math.isfinite(printed[key]):
            raise OpError(f"the run printed {key} = {printed[key]}")
        return printed[key]

    point = {"idd": value("idd"), "out": value("v(out)"),
             "nodes": {node: value(node_probe(node)) for node in NODES}, "devices": {}}
    for name, device in devices.items():
        point["devices"][name] = {parameter: value(f"{probe(name, device)}[{parameter}]") for parameter in PARAMETERS}
    return point


def region(values):
    """Name a device's region from its current, VDS and vdsat, whatever its polarity."""
    if abs(values["id"]) < OFF_CURRENT and abs(values["vgs"]) < abs(values["vth"]):
        return "off"
    return "saturation" if abs(values["vds"]) >= abs(values["vdsat"]) else "linear"


def margin(values):
    return abs(values["vds"]) - abs(values["vdsat"])


def run_corner(netlist, corner, devices, folder):
    log = sim.run(deck(netlist, corner, devices), folder, "op")
    return read_point(sim.figures(log), devices)


def run_all(netlist, corners, devices, folder, jobs=None):
    """Run the operating point at every corner, one folder and one thread a run."""
    folder = Path(folder)
    return sim.each_corner(lambda corner: run_corner(netlist, corner, devices, folder / f"op-{corner.name}"),
                           corners, jobs)


def markdown(points, corners, sizing, command, netlist):
    devices = sizing["devices"]
    lines = [f"# {sizing['block']} operating point", "",
             f"Written by `{command}` from `{netlist}`. Each corner is one ngspice `.op` of the block with both "
             "inputs at vicm and OUT held at vocm by unity feedback through a vocm - vicm shift. Values are those of "
             "each device's first finger. The margin is |VDS| less vdsat, and a device whose margin is negative is "
             "in the linear region.", ""]
    for corner in corners:
        point = points[corner.name]
        tail = point["devices"]["M3"]
        lines += [f"## {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)", "",
                  f"The block draws {point['idd'] * 1e6:.1f} uA from VDD and OUT rests at {point['out']:.3f} V. "
                  f"The tail M3 has {margin(tail) * 1e3:.0f} mV of headroom over its vdsat "
                  f"({abs(tail['vds']):.3f} V across it, vdsat {abs(tail['vdsat']):.3f} V), with TAIL at "
                  f"{point['nodes']['tail']:.3f} V.", "",
                  "| device | role | ID (uA) | VGS - Vth (mV) | VDS (V) | vdsat (V) | margin (mV) | region |",
                  "|---|---|---|---|---|---|---|---|"]
        for name, values in point["devices"].items():
            lines.append(f"| {name} | {devices[name]['role']} | {abs(values['id']) * 1e6:.3f} | "
                         f"{(abs(values['vgs']) - abs(values['vth'])) * 1e3:.0f} | {abs(values['vds']):.3f} | "
                         f"{abs(values['vdsat']):.3f} | {margin(values) * 1e3:.0f} | {region(values)} |")
        outside = [name for name, values in point["devices"].items() if region(values) != "saturation"]
        stacks = [name for name in outside if devices[name]["role"].endswith(LINEAR_ROLES)]
        amplifier = [name for name in outside if not devices[name]["role"].startswith("start-up")
                     and name not in stacks]
        startup = [name for name in outside if name not in amplifier and name not in stacks]
        lines += ["", "Not in saturation: " + (", ".join(amplifier) if amplifier else "none") +
                  " of the amplifier and bias; " + (", ".join(startup) if startup else "none") +
                  " of the start-up branch." +
                  (f" The replica stacks' lower devices ({', '.join(stacks)}) run in the linear region by design."
                   if stacks else ""), ""]
    return "\n".join(lines)


def netlist_digest(netlist):
    return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()


def write_op(sizing_path, netlist, corners, out, command, jobs=None):
    sizing = json.loads(Path(sizing_path).read_text())
    points = run_all(netlist, corners, sizing["devices"], Path(out).parent / "runs", jobs)
    Path(out).write_text(markdown(points, corners, sizing, command, netlist))

    # Keep the points with the netlist's digest, so that msizer report can read them instead of running them again
    kept = {"netlist_sha256": netlist_digest(netlist), "points": points}
    Path(out).with_suffix(".json").write_text(json.dumps(kept, indent=1))
    return points


def read_points(path, netlist, corners, devices):
    """Read the points that msizer op kept; another netlist's, a missing corner or a missing value fails."""
    path = Path(path)
    try:
        kept = json.loads(path.read_text())
    except FileNotFoundError:
        raise OpError(f"{path} does not exist; run msizer op first") from None
    except (OSError, ValueError) as error:
        raise OpError(f"{path} is garbled: {error}") from None
    if not isinstance(kept, dict) or not isinstance(kept.get("points"), dict):
        raise OpError(f"{path} holds no points")
    if kept.get("netlist_sha256") != netlist_digest(netlist):
        raise OpError(f"{path} holds the points of another netlist than {netlist}; run msizer op again")
    points = {}
    for corner in corners:
        point = kept["points"].get(corner.name)
        if not isinstance(point, dict):
            raise OpError(f"{path} holds no point at {corner.name}")

        # Check every value as a fresh run's is checked
        printed = {"idd": point.get("idd"), "v(out)": point.get("out")}
        printed |= {node_probe(node): (point.get("nodes") or {}).get(node) for node in NODES}
        for name, device in devices.items():
            values = (point.get("devices") or {}).get(name) or {}
            printed |= {f"{probe(name, device)}[{key}]": values.get(key) for key in PARAMETERS}
        try:
            points[corner.name] = read_point({key: value for key, value in printed.items()
                                              if isinstance(value, (int, float))}, devices)
        except OpError as error:
            raise OpError(f"{path} at {corner.name}: {error}") from None
    return points
