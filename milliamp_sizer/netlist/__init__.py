# ota_fc netlist writer

import json
import subprocess
from pathlib import Path

from .. import cells, layout, pair

GENERATOR = Path(__file__).with_name("hdl21_ota_fc.py")
TEMPLATE = "ota_fc.spice.j2"
HDL21_PYTHON = Path(".venv-hdl21/bin/python")
HDL21_PACKAGES = ("hdl21",)
STRIP_UM = 0.29
PORTS = ("VDD", "VSS", "INP", "INN", "OUT")

# Devices that the cells place by name; the pull-up stack goes by role
AMPLIFIER = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11")
BIAS = ("MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MB7", "MB8", "MB9", "MB10")
REPLICA = ("MB11", "MB12")
STARTUP = ("MS1", "MS2")


class NetlistError(RuntimeError):
    """A sizing that cannot be netlisted, or a generator that failed."""


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist; run msizer size first")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is garbled: {error}") from None
    check_sizing(sizing)
    return sizing


def check_sizing(sizing):
    """Refuse a sizing with an unknown device, a missing one, or half a start-up branch."""
    for key in ("block", "devices", "bias", "load", "extra"):
        if key not in sizing:
            raise NetlistError(f"the sizing lacks {key}")
    devices = sizing["devices"]
    pullups = [name for name, device in devices.items() if device.get("role") == cells.PULLUP_ROLE]
    unknown = sorted(set(devices) - set(AMPLIFIER) - set(BIAS) - set(REPLICA) - set(STARTUP) - set(pullups))
    if unknown:
        raise NetlistError(f"the sizing names devices that ota_fc has no place for: {', '.join(unknown)}")
    missing = sorted((set(AMPLIFIER) | set(BIAS)) - set(devices))
    if missing:
        raise NetlistError(f"the sizing lacks {', '.join(missing)}")
    if (REPLICA[0] in devices) != (REPLICA[1] in devices):
        raise NetlistError("the sizing holds only one of the replica stacks (MB11 and MB12)")
    present = [name in devices for name in STARTUP] + [bool(pullups)]
    if any(present) and not all(present):
        raise NetlistError("the sizing holds only part of the start-up branch (MS1, MS2 and the pull-up stack)")


def hdl21_status(python):
    """Return the Hdl21 versions in a venv, or None and the reason it will not import."""
    python = Path(python)
    if not python.is_file():
        return None, f"{python} does not exist"
    probe = ("import importlib.metadata as m, hdl21; "
             f"print(' '.join(m.version(name) for name in {HDL21_PACKAGES!r}))")
    result = subprocess.run([str(python), "-c", probe], capture_output=True, text=True)
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines()
        return None, lines[-1] if lines else f"exit status {result.returncode}"
    return dict(zip(HDL21_PACKAGES, result.stdout.split())), ""


def from_hdl21(sizing_path, python):
    """Run the Hdl21 generator in its venv on the cells of cells.py and keep its ota_fc subcircuit."""
    placements = [{"name": name, "instance": entry["instance"], "title": entry["title"], "ports": entry["ports"]}
                  for name, entry in cells.CELLS.items()]
    result = subprocess.run([str(python), str(GENERATOR), str(sizing_path), json.dumps(placements)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"the Hdl21 generator failed: {result.stderr.strip()}")
    lines = result.stdout.splitlines()
    starts = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    ends = [index for index, line in enumerate(lines) if line.upper().startswith(".ENDS")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("the Hdl21 generator did not print exactly one subcircuit")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"


def text_number(value):
    return format(round(float(value), 4), ".10g")


def template_context(sizing):
    return {"block": sizing["block"], "placements": [cells.instance_line(name) for name in cells.CELL_NAMES]}


def from_jinja2(sizing):
    """Render the ota_fc subcircuit from the Jinja2 template."""
    import jinja2

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent), undefined=jinja2.StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(TEMPLATE).render(**template_context(sizing))


def cell_schematics(sizing):
    """Return the subcircuits of ota_fc's cells, each written from the same parameters as its layout."""
    texts = []
    for name in cells.CELL_NAMES:
        try:
            if name == pair.CELL:
                texts.append(pair.schematic(pair.params_from_sizing(sizing)))
            else:
                texts.append(layout.schematic(cells.build(name, sizing, drawing=False)))
        except ValueError as error:
            raise NetlistError(f"{name} cannot be written from the sizing: {error}") from None
    return "\n".join(texts)


def write_netlist(sizing_path, out_path, hdl21_python=HDL21_PYTHON, path="auto"):
    """Write the block's netlist; return the path that ran ('hdl21' or 'jinja2') and why."""
    if path not in ("auto", "hdl21", "jinja2"):
        raise NetlistError(f"unknown netlist path {path}")
    sizing = read_sizing(sizing_path)
    schematics = cell_schematics(sizing)

    # Prefer Hdl21, and fall back only when its venv will not import
    versions, reason = (None, "the Jinja2 path was asked for") if path == "jinja2" else hdl21_status(hdl21_python)
    if versions:
        body = from_hdl21(sizing_path, hdl21_python)
        used = "hdl21"
        how = ("through the Hdl21 generator (" +
               ", ".join(f"{name} {version}" for name, version in versions.items()) + ")")
    elif path == "hdl21":
        raise NetlistError(f"the Hdl21 venv {hdl21_python} will not import: {reason}")
    else:
        body = from_jinja2(sizing)
        used = "jinja2"
        how = f"through the Jinja2 template, because the Hdl21 venv {hdl21_python} would not import ({reason})"

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* {sizing['block']}: PMOS-input folded-cascode OTA with its bias, start-up and load",
              f"* Generated by msizer netlist from {sizing_path} {how}.",
              f"* netlist path: {used}", ""]
    out_path.write_text("\n".join(header) + schematics + "\n" + body)

    # Hold the written netlist against the sizing
    from .check import check_netlist
    check_netlist(out_path, sizing)
    return used, how
