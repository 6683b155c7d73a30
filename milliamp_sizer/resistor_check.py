# Bias resistor check

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import cells, resistors
from . import extracted as reader

EXTRACTED = Path("build/extracted/ota_fc_bias.spice")
SIZING = Path("build/ota_fc/sizing.json")
LIMIT_PERCENT = 1.0

# Resistor corner of the comparison: nominal sheets at 27 C in the ngspice model, tt FETs
CORNER = "nominal"
TEMP_C = 27.0
MODEL = "ngspice"
PROCESS = "tt"

XHIGH = "res_xhigh_po_0p35"
XHIGH_WIDTH_UM = resistors.XHIGH_WIDTH * 1e6
CHECKED_MODELS = (XHIGH, "res_generic_nd")

# Model and sizing keys of length and width of each bias resistor
SIZING_KEYS = {"RB1": (XHIGH, "xhigh_um", None), "RB2": ("res_generic_nd", "nd_um", "nd_width_um")}
RESISTOR_PARAMETERS = ("l", "w", "m", "mult")


class CheckError(reader.ExtractedError):
    """An input that keeps the check from running: a missing or garbled file, or a resistor that cannot be traced."""


@dataclass(frozen=True)
class Segment:
    name: str
    model: str
    ends: tuple
    l_um: float
    w_um: float
    multiplier: float

    @property
    def dummy(self):
        return self.ends[0] == self.ends[1]


@dataclass
class Netlist(reader.Netlist):
    segments: list
    others: dict


@dataclass(frozen=True)
class Expected:
    name: str
    model: str
    plus: str
    minus: str
    l_um: float
    w_um: float


@dataclass(frozen=True)
class Result:
    name: str
    model: str
    segments: tuple
    extracted_ohms: float
    sizing_ohms: float

    @property
    def error_percent(self):
        return 100 * (self.extracted_ohms - self.sizing_ohms) / self.sizing_ohms

    @property
    def passed(self):
        return abs(self.error_percent) <= LIMIT_PERCENT


# Netlist reading

def _number(path, number, text):
    try:
        return reader.plain_number(text)
    except reader.ExtractedError as error:
        raise CheckError(f"{path} line {number}: {error}") from None


def _segment(path, instance):
    number, name, nodes, parameters = instance.line, instance.name, instance.nodes, instance.parameters
    short = instance.model[len(reader.PREFIX):]
    if len(nodes) != 3:
        raise CheckError(f"{path} line {number}: {name} ({short}) has {len(nodes)} nodes, not 3")
    ends = nodes[:2]

    # Keep another resistor's nets only, which fail the trace if they touch a chain
    if short not in CHECKED_MODELS:
        return Segment(name, short, ends, math.nan, math.nan, 1.0)
    unknown = sorted(set(parameters) - set(RESISTOR_PARAMETERS))
    if unknown:
        raise CheckError(f"{path} line {number}: {name} has the unknown parameter {', '.join(unknown)}")
    if "l" not in parameters:
        raise CheckError(f"{path} line {number}: {name} has no l")
    values = {word: _number(path, number, text) for word, text in parameters.items()}

    # Take the fixed width of res_xhigh_po_0p35, which Magic leaves out of the line
    if short == XHIGH:
        width = values.get("w", XHIGH_WIDTH_UM)
        if not math.isclose(width, XHIGH_WIDTH_UM, abs_tol=1e-6):
            raise CheckError(f"{path} line {number}: {name} has w={width:g}, but {XHIGH} is "
                             f"{XHIGH_WIDTH_UM:g} um wide")
    elif "w" in values:
        width = values["w"]
    else:
        raise CheckError(f"{path} line {number}: {name} has no w")
    multiplier = values.get("m", 1.0) * values.get("mult", 1.0)
    if min(values["l"], width, multiplier) <= 0:
        raise CheckError(f"{path} line {number}: {name} has a size or multiplier that is not positive")
    return Segment(name, short, ends, values["l"], width, multiplier)


def read_netlist(path):
    """Read a flat extracted netlist, and sort its resistor segments from the terminals of every other device."""
    netlist = reader.read_netlist(path, CheckError)

    # Sort resistor segments from the terminals of every other device
    segments = []
    others = {}
    for instance in netlist.instances:
        if instance.model.startswith(reader.PREFIX + "res_"):
            segments.append(_segment(netlist.path, instance))
        else:
            for node in instance.nodes:
                others.setdefault(node, []).append(instance.name)
    return Netlist(**vars(netlist), segments=segments, others=others)


# Chain tracing

def trace(netlist, resistor, taken):
    """Return the segments of one resistor in order, from its plus net along a series chain to its minus net."""
    name, model = resistor.name, resistor.model
    for net in (resistor.plus, resistor.minus):
        if net.lower() not in netlist.names:
            raise CheckError(f"{name} is missing: {netlist.path} holds no net {net}")
    start, end = netlist.net(resistor.plus), netlist.net(resistor.minus)
    chain = []
    node = start
    while True:
        used = taken | {segment.name for segment in chain}
        touching = [segment for segment in netlist.segments
                    if node in segment.ends and segment.name not in used and not segment.dummy]
        if node == start:
            if not touching:
                raise CheckError(f"{name} is missing: no resistor segment on {resistor.plus}")
            if len(touching) > 1:
                raise CheckError(f"{name}: {len(touching)} resistor segments start on {resistor.plus} "
                                 f"({', '.join(segment.name for segment in touching)}), so the chain is ambiguous")
        elif netlist.others.get(node) or len(touching) != 1:
            where = f"{netlist.spelling(node)} after {', '.join(segment.name for segment in chain)}"
            if not touching and not netlist.others.get(node):
                raise CheckError(f"{name}: the chain from {resistor.plus} stops at {where}, short of {resistor.minus}")
            joined = [segment.name for segment in touching] + netlist.others.get(node, [])
            listed = ", ".join(joined[:4]) + (f" and {len(joined) - 4} more" if len(joined) > 4 else "")
            raise CheckError(f"{name}: the chain from {resistor.plus} branches at {where} to {listed}, "
                             f"short of {resistor.minus}")

        # Step along the next segment
        segment = touching[0]
        if segment.model != model:
            raise CheckError(f"{name}: {segment.name} on {netlist.spelling(node)} is a {segment.model}, not a {model}")
        chain.append(segment)
        node = segment.ends[1] if segment.ends[0] == node else segment.ends[0]
        if node == end:
            return tuple(chain)
        if node == start:
            raise CheckError(f"{name}: the chain from {resistor.plus} returns to it")


def segment_ohms(model, l_um, w_um, multiplier=1.0):
    """Return one segment's resistance at tt, its heads included for res_xhigh_po_0p35."""
    try:
        if model == XHIGH:
            ohms = resistors.xhigh_po_resistance(l_um * 1e-6, CORNER, TEMP_C, MODEL)
        else:
            ohms = resistors.nd_resistance(l_um * 1e-6, w_um * 1e-6, CORNER, TEMP_C, MODEL, PROCESS)
    except resistors.ResistorError as error:
        raise CheckError(f"{model} of l={l_um:g} w={w_um:g}: {error}") from None
    return ohms / multiplier


def block_net(net, instance=None):
    """Return the name of a bias cell's net in a netlist that holds the cell as instance, or as its top cell."""
    if instance is None:
        return net
    ports = cells.CELLS[cells.BIAS]["ports"]
    return ports[net] if net in ports else f"{instance}_{net}"


def read_sizing(path, instance=None):
    """Return RB1 and RB2 at the sizing's own values, apart from the layout writer's reading of them."""
    try:
        sizing = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    bias = sizing.get("bias") if isinstance(sizing, dict) else None
    if not isinstance(bias, dict):
        raise CheckError(f"{path} has no bias entry")

    # Read each length and width, the fixed width of res_xhigh_po_0p35 aside
    values = {}
    for key in sorted({key for _, length, width in SIZING_KEYS.values() for key in (length, width) if key}):
        value = bias.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"{path} has no usable bias.{key}: {value!r}")
        values[key] = float(value)
    nets = cells.CELLS[cells.BIAS]["resistors"]
    return [Expected(name, model, *(block_net(net, instance) for net in nets[name][:2]), values[length],
                     values[width] if width else XHIGH_WIDTH_UM)
            for name, (model, length, width) in SIZING_KEYS.items()]


def check(extracted, sizing, instance=None):
    """Return each bias resistor's extracted and sized resistance, and the notes on what was left out."""
    expected = read_sizing(sizing, instance)
    netlist = read_netlist(extracted)
    results = []
    taken = set()
    for resistor in expected:
        chain = trace(netlist, resistor, taken)
        taken |= {segment.name for segment in chain}
        extracted_ohms = sum(segment_ohms(segment.model, segment.l_um, segment.w_um, segment.multiplier)
                             for segment in chain)
        sizing_ohms = segment_ohms(resistor.model, resistor.l_um, resistor.w_um)
        results.append(Result(resistor.name, resistor.model, chain, extracted_ohms, sizing_ohms))

    # Refuse a checked segment outside both chains, and note the shorted dummies and other resistors
    notes = []
    for segment in netlist.segments:
        if segment.name in taken:
            continue
        ends = " to ".join(netlist.spelling(key) for key in segment.ends)
        if segment.model in CHECKED_MODELS and not segment.dummy:
            raise CheckError(f"{segment.name} ({segment.model}, {ends}) is in none of "
                             f"{', '.join(resistor.name for resistor in expected)}")
        kind = "shorted dummy" if segment.dummy else "resistor off the bias chains"
        notes.append(f"{segment.name} ({segment.model}, {ends}) left out as a {kind}")
    if netlist.joins:
        notes.append(f"{netlist.joins} wire resistors joined their nets, and their ohms are left out")
    return netlist, results, notes


def table(results):
    rows = [("resistor", "model", "segments", "length um", "width um", "extracted ohm", "sizing ohm", "error %")]
    for result in results:
        widths = sorted({f"{segment.w_um:.3f}" for segment in result.segments})
        rows.append((result.name, result.model, str(len(result.segments)),
                     f"{sum(segment.l_um for segment in result.segments):.3f}", "/".join(widths),
                     f"{result.extracted_ohms:.1f}", f"{result.sizing_ohms:.1f}", f"{result.error_percent:+.3f}"))
    sizes = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(size) if column < 2 else cell.rjust(size)
                      for column, (cell, size) in enumerate(zip(row, sizes))).rstrip() for row in rows]


def verdict(results):
    failed = sorted((result for result in results if not result.passed),
                    key=lambda result: (-abs(result.error_percent), result.name))
    if not failed:
        return "RESISTOR CHECK PASS"
    errors = ", ".join(f"{result.name} {result.error_percent:+.2f} percent" for result in failed)
    return f"RESISTOR CHECK FAIL: {errors} against the sizing, past {LIMIT_PERCENT:g} percent"


def run(extracted=EXTRACTED, sizing=SIZING, write=print, instance=None):
    """Print the check's table and verdict, and return 0 on a pass, 1 on a fail and 2 when it cannot run."""
    held = f", the bias cell as {instance}" if instance else ""
    write(f"resistor check: {extracted} against {sizing}{held}, at tt ({CORNER} sheets, {TEMP_C:g} C, {MODEL} model)")
    try:
        netlist, results, notes = check(extracted, sizing, instance)
    except CheckError as error:
        write(f"RESISTOR CHECK FAIL: cannot run: {error}")
        return 2
    write(f"cell {netlist.cell}: {len(netlist.segments)} resistor segments")
    for line in table(results):
        write(line)
    for result in results:
        write(f"{result.name} chain: " + ", ".join(f"{segment.name} l={segment.l_um:g}" for segment in result.segments))
    for note in notes:
        write(f"note: {note}")
    line = verdict(results)
    write(line)
    return 0 if line.endswith("PASS") else 1
