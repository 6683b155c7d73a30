# SPICE subcircuit reader

import math
import re
from dataclasses import dataclass, field

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)

# Kit defaults that a writer may or may not spell out
KIT_SQUARES_UM = 0.14
DEFAULTS = {"sa": 0.0, "sb": 0.0, "sd": 0.0, "mult": 1.0, "m": 1.0, "mf": 1.0}


class SpiceError(ValueError):
    """A netlist line that this reader does not understand."""


@dataclass
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: tuple
    instances: dict = field(default_factory=dict)


def number(text, where):
    """Parse a plain number with an optional SI suffix; expressions are refused."""
    value = text.strip().strip("'").strip()
    if value.startswith("{") and value.endswith("}"):
        value = value[1:-1].strip()
    found = NUMBER.match(value)
    if not found:
        raise SpiceError(f"{where}: {text!r} is not a plain number")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def logical_lines(text):
    """Join continuation lines and drop comments, keeping each line's first line number."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number_}: a continuation with no line before it")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        lines.append([number_, stripped])
    return [(number_, line) for number_, line in lines]


def read(text):
    """Read every subcircuit of a netlist; any other statement or a stray instance is an error."""
    subckts = {}
    current = None
    for number_, line in logical_lines(text):
        where = f"line {number_}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"{where}: .subckt {tokens[1] if len(tokens) > 1 else ''} inside {current.name}")
            if len(tokens) < 3 or any("=" in token for token in tokens[1:]):
                raise SpiceError(f"{where}: a .subckt line needs a name and ports, and no parameters")
            current = Subckt(tokens[1], tuple(tokens[2:]))
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(f"{where}: .ends with no open .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise SpiceError(f"{where}: .ends {tokens[1]} closes {current.name}")
            if current.name in subckts:
                raise SpiceError(f"{where}: {current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise SpiceError(f"{where}: {tokens[0]} is not read here")
        else:
            if current is None:
                raise SpiceError(f"{where}: {tokens[0]} stands outside any .subckt")
            instance = parse_instance(tokens, where)
            if instance.name in current.instances:
                raise SpiceError(f"{where}: {instance.name} appears twice in {current.name}")
            current.instances[instance.name] = instance
    if current is not None:
        raise SpiceError(f"{current.name} has no .ends")
    return subckts


def parse_instance(tokens, where):
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise SpiceError(f"{where}: {token!r} is not key=value")
            key = key.lower()
            if key in params:
                raise SpiceError(f"{where}: {key} is given twice")
            params[key] = number(value, f"{where} {key}")
        elif params:
            raise SpiceError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    name = tokens[0]
    if name[0].lower() == "x":
        if len(positional) < 2:
            raise SpiceError(f"{where}: {name} needs nodes and a subcircuit name")
        return Instance(name, tuple(positional[:-1]), positional[-1], params)
    return Instance(name, tuple(positional), "", params)


def kit_squares(key, value, params):
    """Tell whether nrd or nrs holds the kit's own default of 0.14 / w diffusion squares."""
    if key not in ("nrd", "nrs") or "w" not in params:
        return False
    return math.isclose(value, KIT_SQUARES_UM / params["w"], rel_tol=1e-5)


def comparable(subckts):
    """Return a case-free form of the subcircuits with spelled-out kit defaults dropped."""
    result = {}
    for subckt in subckts.values():
        instances = {}
        for instance in subckt.instances.values():
            params = {key: value for key, value in instance.params.items()
                      if not (key in DEFAULTS and value == DEFAULTS[key]) and not kit_squares(key, value, instance.params)}
            instances[instance.name.lower()] = (tuple(node.lower() for node in instance.nodes),
                                                instance.model.lower(), params)
        result[subckt.name.lower()] = (tuple(port.lower() for port in subckt.ports), instances)
    return result
