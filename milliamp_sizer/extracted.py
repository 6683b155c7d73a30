# Flat extracted netlist reader

import math
import re
from dataclasses import dataclass
from pathlib import Path

PREFIX = "sky130_fd_pr__"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)$", re.IGNORECASE)
UNITS = {"c": ("", "f"), "r": ("", "ohm")}


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read, or a net it does not hold."""


@dataclass(frozen=True)
class Instance:
    line: int
    name: str
    nodes: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Capacitor:
    name: str
    ends: tuple
    farads: float


@dataclass
class Netlist:
    """One extracted cell, whose instance nodes and capacitor ends are the keys of the joined nets."""

    path: Path
    cell: str
    ports: list
    instances: list
    capacitors: list
    names: dict
    spellings: dict
    joins: int
    error: type

    def net(self, name):
        """Return the key of a named net, which the extraction may spell in either case."""
        key = self.names.get(name.lower())
        if key is None:
            raise self.error(f"{self.path} holds no net {name}")
        return key

    def spelling(self, key):
        names = [self.spellings[name] for name, root in self.names.items() if root == key]
        return min(names, key=lambda name: (len(name), name))


# Lines and values

def logical_lines(path, error=ExtractedError):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"cannot read {path}: {problem}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise error(f"{path} line {number} continues no line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def plain_number(text):
    """Return a finite number as float reads it, with no scale suffix."""
    try:
        value = float(text)
    except ValueError:
        raise ExtractedError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise ExtractedError(f"{text!r} is not a finite number")
    return value


def spice_value(text, kind="c"):
    """Return a SPICE value in SI units, with its scale suffix and an optional unit of its element kind."""
    found = VALUE.match(text)
    units = UNITS[kind]
    if not found or found.group(3).lower() not in units:
        raise ExtractedError(f"{text!r} is not a {'capacitance' if kind == 'c' else 'resistance'}")
    number = float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(number) or number < 0:
        raise ExtractedError(f"{text!r} is not a finite value of zero or more")
    return number


def _instance(path, number, words, error):
    """Split an X line into its nodes, its model and its parameters."""
    positional = [word for word in words if "=" not in word]
    if len(positional) < 4 or words[:len(positional)] != positional:
        raise error(f"{path} line {number}: not an instance of NAME NODES MODEL PARAMETERS")
    parameters = {}
    for word in words[len(positional):]:
        key, _, setting = word.partition("=")
        if not key or not setting or key.lower() in parameters:
            raise error(f"{path} line {number}: cannot read the parameters of {words[0]}: {word!r}")
        parameters[key.lower()] = setting
    return positional[1:-1], positional[-1], parameters


# Netlist

def read_netlist(path, error=ExtractedError, spice_values=False, kit_only=False):
    """Read a flat extracted netlist, joining the nets that wire resistors (parasitics rc) split.

    Every problem is raised as error, a subclass of ExtractedError. C and R values are plain numbers unless
    spice_values lets them carry scale suffixes, and kit_only refuses an X line of anything but a kit device.
    """
    path = Path(path)
    cell = None
    ended = False
    instances = []
    capacitors = []
    joins = []
    for number, line in logical_lines(path, error):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and cell is None and len(words) >= 2:
            cell, ports = words[1], words[2:]
        elif head == ".ends" and cell is not None and not ended:
            ended = True
        elif cell is None or ended or head.startswith("."):
            raise error(f"{path} line {number} is not understood: {line}")
        elif head[0] == "x":
            nodes, model, parameters = _instance(path, number, words, error)
            if kit_only and not model.lower().startswith(PREFIX):
                raise error(f"{path} line {number}: {words[0]} is a {model}, not a kit device, "
                            "so the netlist is not flat")
            instances.append((number, words[0], nodes, model, parameters))
        elif head[0] in "cr" and len(words) == 4:
            try:
                amount = spice_value(words[3], head[0]) if spice_values else plain_number(words[3])
            except ExtractedError as problem:
                raise error(f"{path} line {number}: {problem}") from None
            if head[0] == "c":
                capacitors.append((words[0], words[1], words[2], amount))
            else:
                joins.append((words[1], words[2]))
        else:
            raise error(f"{path} line {number} is not understood: {line}")
    if cell is None or not ended:
        raise error(f"{path} holds no whole .subckt")

    # Join nets through wire resistors
    parent = {}
    spellings = {}

    def root(name):
        spellings.setdefault(name.lower(), name)
        name = name.lower()
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for first, second in joins:
        parent[root(first)] = root(second)

    # Key every port, terminal and capacitor end by its joined net
    for node in ports:
        root(node)
    keyed = [Instance(number, name, tuple(root(node) for node in nodes), model, parameters)
             for number, name, nodes, model, parameters in instances]
    elements = [Capacitor(name, (root(first), root(second)), farads) for name, first, second, farads in capacitors]
    names = {name: root(name) for name in parent}
    return Netlist(path, cell, ports, keyed, elements, names, spellings, len(joins), error)
