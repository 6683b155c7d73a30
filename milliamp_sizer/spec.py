# Sizing specification reader

import copy
import hashlib
import json
import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import tables

ROLES = ("input", "tail", "sink", "ncascode", "pcascode", "source")
CASCODE_BIAS_FORMS = ("diode", "replica")
BINDING_ROWS = ("dc_gain", "ugf", "phase_margin", "input_noise", "supply_current", "output_swing")


class SpecError(ValueError):
    """A specification or limits file that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    vicm: float
    vocm: float

    @property
    def pair(self):
        for name, (process, temp) in tables.PAIRS.items():
            if process == self.process and temp == self.temp:
                return name
        raise SpecError(f"corner {self.name}: no gm/ID table at {self.process} {self.temp:g} C")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool

    def margin(self, value):
        """Return how far value lies inside the row's bound (negative when it misses)."""
        if self.minimum is not None:
            return value - self.minimum
        return self.maximum - value


@dataclass(frozen=True)
class Role:
    name: str
    device: str
    l_um: float
    id_per_w: float


@dataclass
class Spec:
    path: Path
    block: str
    vdd: float
    load: float
    current: float
    topology: dict
    roles: dict
    bias: dict
    startup: dict
    corners: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)
    limits: Path | None = None


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{what} {path} is garbled: {error}") from None


def _number(table, key, where, positive=True):
    if key not in table:
        raise SpecError(f"{where} lacks the key {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}.{key} must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{where}.{key} must be positive, not {value!r}")
    return float(value)


def _section(table, key, where):
    if key not in table or not isinstance(table[key], dict):
        raise SpecError(f"{where} lacks the section [{key}]")
    return table[key]


def read_limits(path):
    """Read the corners and rows of a locked limits file."""
    data = _read_toml(path, "limits file")
    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        where = f"corner[{index}]"
        for key in ("name", "process"):
            if key not in entry:
                raise SpecError(f"{where} lacks the key {key}")
        params = entry.get("params", {})
        corners.append(Corner(
            name=entry["name"], process=entry["process"], vdd=_number(entry, "vdd", where),
            temp=_number(entry, "temp", where, positive=False), res=entry.get("res", "nominal"),
            cap=entry.get("cap", "nominal"), vicm=_number(params, "vicm", f"{where}.params"),
            vocm=_number(params, "vocm", f"{where}.params")))
    if not corners:
        raise SpecError(f"limits file {path} names no corner")
    rows = {}
    for index, entry in enumerate(data.get("spec", [])):
        where = f"spec[{index}]"
        for key in ("name", "figure"):
            if key not in entry:
                raise SpecError(f"{where} lacks the key {key}")
        minimum = _number(entry, "min", where, positive=False) if "min" in entry else None
        maximum = _number(entry, "max", where, positive=False) if "max" in entry else None
        if minimum is None and maximum is None:
            raise SpecError(f"{where} ({entry['name']}) has neither min nor max")
        rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("unit", ""), minimum, maximum,
                                  bool(entry.get("stretch", False)))
    missing = [name for name in BINDING_ROWS if name not in rows]
    if missing:
        raise SpecError(f"limits file {path} lacks the rows {', '.join(missing)}")
    return corners, rows


def limits_file(data, path):
    """Return the limits file that a specification's data names, relative to the folder of path."""
    if "limits" not in data or not isinstance(data["limits"], str):
        raise SpecError(f"specification {path} lacks the key limits")
    return Path(os.path.normpath(Path(path).parent / data["limits"]))


def read_spec(path):
    """Read a sizing specification and the limits file it names."""
    return parse_spec(_read_toml(path, "specification"), path)


def parse_spec(data, path):
    """Check a specification's data, read as if from path, and read the limits file it names."""
    path = Path(path)
    limits = limits_file(data, path)
    corners, rows = read_limits(limits)

    # Read the amplifier roles
    roles_table = _section(data, "roles", "specification")
    roles = {}
    for name in ROLES:
        where = f"roles.{name}"
        entry = _section(roles_table, name, "specification roles")
        if "device" not in entry:
            raise SpecError(f"{where} lacks the key device")
        try:
            device = tables.device(entry["device"]).name
        except tables.TableError as error:
            raise SpecError(f"{where}.device: {error}") from None
        roles[name] = Role(name, device, _number(entry, "l_um", where), _number(entry, "id_per_w", where))
    unknown = sorted(set(roles_table) - set(ROLES))
    if unknown:
        raise SpecError(f"specification roles has unknown roles {', '.join(unknown)}")

    # Read the remaining sections
    topology = _section(data, "topology", "specification")
    for key in ("fold_ratio", "vdsat_margin", "finger_max_um", "mim_side_max_um"):
        _number(topology, key, "topology")

    # Take the extra output capacitance as given, or find it from the unity-gain aim
    if "extra_capacitance" in topology:
        _number(topology, "extra_capacitance", "topology", positive=False)
        if topology["extra_capacitance"] < 0:
            raise SpecError(f"topology.extra_capacitance must not be negative, not {topology['extra_capacitance']!r}")
    else:
        _number(topology, "ugf_aim", "topology")
    if "source_margin" in topology:
        _number(topology, "source_margin", "topology")
    if topology.get("cascode_bias", "diode") not in CASCODE_BIAS_FORMS:
        raise SpecError(f"topology.cascode_bias must be one of {', '.join(CASCODE_BIAS_FORMS)}, "
                        f"not {topology['cascode_bias']!r}")
    if topology["fold_ratio"] <= 1:
        raise SpecError("topology.fold_ratio must exceed 1, so the folding current exceeds the input current")
    bias = _section(data, "bias", "specification")
    for key in ("l_um", "reference", "core_ratio", "core_id_per_w", "nd_width_um"):
        _number(bias, key, "bias")
    for key in ("device", "mirror_device"):
        if key not in bias:
            raise SpecError(f"bias lacks the key {key}")
    if "nd_share" in bias:
        _number(bias, "nd_share", "bias")
    startup = _section(data, "startup", "specification")
    for key in ("injector_w_um", "injector_l_um", "pullup_w_um", "pullup_l_um", "pullup_stack"):
        _number(startup, key, "startup")
    if startup["pullup_stack"] != int(startup["pullup_stack"]):
        raise SpecError(f"startup.pullup_stack must be a whole number, not {startup['pullup_stack']!r}")
    for key in ("injector_device", "pullup_device"):
        if key not in startup:
            raise SpecError(f"startup lacks the key {key}")
        try:
            startup[key] = tables.device(startup[key]).name
        except tables.TableError as error:
            raise SpecError(f"startup.{key}: {error}") from None
    return Spec(
        path=path, block=data.get("block", path.stem), vdd=_number(_section(data, "supply", "specification"),
                                                                     "nominal", "supply"),
        load=_number(_section(data, "load", "specification"), "capacitance", "load"),
        current=_number(_section(data, "budget", "specification"), "current", "budget"),
        topology=topology, roles=roles, bias=bias, startup=startup, corners=corners, rows=rows, limits=limits)


def with_settings(data, settings, add=False):
    """Return a copy of a specification's data with each dotted key of settings set.

    With add=True a key that the section lacks is added, for the optional keys of [topology].
    """
    data = copy.deepcopy(data)
    for dotted, value in settings.items():
        *sections, key = dotted.split(".")
        table = data
        for section in sections:
            if not isinstance(table.get(section), dict):
                raise SpecError(f"the specification has no section {section} for the key {dotted}")
            table = table[section]
        if key not in table and not add:
            raise SpecError(f"the specification has no key {dotted}")
        table[key] = value
    return data


def to_toml(data, prefix=""):
    """Write a specification's data back as TOML lines: scalars first, then each table."""
    lines = []
    scalars = {key: value for key, value in data.items() if not isinstance(value, dict)}
    if prefix and scalars:
        lines.append(f"[{prefix}]")
    for key, value in scalars.items():
        lines.append(f"{key} = {json.dumps(value) if isinstance(value, str) else repr(value)}")
    for key, value in data.items():
        if isinstance(value, dict):
            lines.append("")
            lines.extend(to_toml(value, f"{prefix}.{key}" if prefix else key))
    return lines


def read_data(path):
    """Read a specification's data with its limits path made absolute, so that it can be written elsewhere."""
    data = _read_toml(path, "specification")
    data["limits"] = str(limits_file(data, path).absolute())
    return data


def write_data(data, path):
    """Write data from read_data to path, its limits path made relative to the folder of path."""
    path = Path(path)
    limits = data.get("limits")
    if not isinstance(limits, str) or not Path(limits).is_absolute():
        raise SpecError(f"the data written to {path} names its limits file as {limits!r}, which no folder anchors; "
                        "read it with spec.read_data")
    path.write_text("\n".join(to_toml(dict(data, limits=os.path.relpath(limits, path.parent)))) + "\n")
    return path


# Record of the specification in a sizing

def sha256(path, what="file"):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise SpecError(f"{what} {path} does not exist") from None
    except OSError as error:
        raise SpecError(f"{what} {path} cannot be read: {error.strerror}") from None


def record(path, folder):
    """Return the paths and SHA-256 of a specification and its limits file, as a sizing in folder keeps them."""
    path = Path(path)
    limits = limits_file(_read_toml(path, "specification"), path)
    return {"path": str(path), "relative": os.path.relpath(path, folder), "sha256": sha256(path, "specification"),
            "limits": {"path": str(limits), "relative": os.path.relpath(limits, folder),
                       "sha256": sha256(limits, "limits file")}}


def _is_record(entry):
    keys = ("path", "relative", "sha256")
    return (isinstance(entry, dict) and all(isinstance(entry.get(key), str) for key in keys)
            and isinstance(entry.get("limits"), dict) and all(isinstance(entry["limits"].get(key), str) for key in keys))


def recorded(sizing_path, given=None):
    """Return the specification that a sizing records, once it and its limits file match the record.

    given, a specification that the command line names, must be the recorded file itself.
    """
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise SpecError(f"{sizing_path} does not exist; run msizer size first")
    try:
        design = json.loads(sizing_path.read_text())
    except ValueError as error:
        raise SpecError(f"{sizing_path} is garbled: {error}") from None
    entry = design.get("specification") if isinstance(design, dict) else None
    if not _is_record(entry):
        raise SpecError(f"{sizing_path} records no specification; run msizer size again")
    named = f"{entry['path']} (sha256 {entry['sha256']})"

    # Look from the sizing's folder first, which holds when the working folder moves or the tree is copied
    candidates = [Path(os.path.normpath(sizing_path.parent / entry["relative"])), Path(entry["path"])]
    found = next((candidate for candidate in candidates if candidate.is_file()), None)
    if found is None:
        raise SpecError(f"{sizing_path} was sized from {named}, which no longer exists; run msizer size again")

    # Refuse another specification than the recorded one
    if given is not None:
        given = Path(given)
        if not given.is_file():
            raise SpecError(f"--spec names {given}, which does not exist, and {sizing_path} was sized from {named}")
        if not os.path.samefile(given, found):
            raise SpecError(f"--spec names {given} (sha256 {sha256(given)}), but {sizing_path} was sized from "
                            f"{named}; size {given} or leave out --spec")

    # Refuse a specification or limits file changed since the sizing
    current = sha256(found, "specification")
    if current != entry["sha256"]:
        raise SpecError(f"specification {found} has changed since {sizing_path} was sized from {named}: it now has "
                        f"sha256 {current}; run msizer size again")
    limits = limits_file(_read_toml(found, "specification"), found)
    current = sha256(limits, "limits file")
    if current != entry["limits"]["sha256"]:
        raise SpecError(f"limits file {limits} has changed since {sizing_path} was sized with "
                        f"{entry['limits']['path']} (sha256 {entry['limits']['sha256']}): it now has sha256 {current}; "
                        "run msizer size again")
    return read_spec(found)
