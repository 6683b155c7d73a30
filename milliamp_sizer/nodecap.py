# Node capacitance of the extracted block

import json
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import cells, model, tables
from . import extracted as reader

EXTRACTED = Path("build/extracted/ota_fc.spice")
SIZING = Path("build/ota_fc/sizing.json")
OUT = Path("build/ota_fc/nodecap.md")
CORNER = "tt"
MODEL = "ngspice"
CONTRIBUTORS = 3
CHECK_FREQUENCY = 1e6
CHECK_PERCENT = 0.5
GROUND_NAMES = ("0", "gnd")

# Nodes of the hand model, their nets in the block and the sizing key of their assumed capacitance
PLOAD = cells.CELLS["ota_fc_pload"]["instance"]
NODES = {
    "F1": ("f1", "c_fold"),
    "F2": ("f2", "c_fold"),
    "X": ("x", "c_mirror"),
    "S1": (f"{PLOAD}_s1", "c_source"),
    "S2": (f"{PLOAD}_s2", "c_source"),
    "TAIL": ("tail", None),
    "OUT": ("OUT", "c_out"),
}

# Nodes that share one pole or doublet of the hand model
FOLDING = ("F1", "F2")
SOURCES = ("S1", "S2")

PREDICTION_KEYS = ("gm1", "c_out", "ugf", "gm7", "gmbs7", "c_fold", "g_fold", "gm10", "c_mirror", "gm9", "gmbs9",
                   "c_source", "pm_deg")

PRINTED = re.compile(r"^\s*nodecap_(\d+)\s*=\s*(\S+)\s*$")


class NodeCapError(reader.ExtractedError):
    """An input the measurement cannot read, or a node it cannot find."""


@dataclass(frozen=True)
class Row:
    node: str
    net: str
    assumed: float
    added: float
    contributors: tuple
    measured: float


# Netlist reading

def read_netlist(path):
    """Read a flat extracted netlist of kit devices, whose capacitors may carry scale suffixes."""
    path = Path(path)
    if not path.is_file():
        raise NodeCapError(f"{path} does not exist; run signoff extract first")
    return reader.read_netlist(path, NodeCapError, spice_values=True, kit_only=True)


# Sums

def node_capacitance(netlist, net):
    """Return a net's wiring capacitance in F and its share on each other net, largest first.

    A capacitor whose two ends the wire resistors join is internal to the net and is left out.
    """
    key = netlist.net(net)
    shares = {}
    for capacitor in netlist.capacitors:
        first, second = capacitor.ends
        if first == second or key not in capacitor.ends:
            continue
        other = second if first == key else first
        shares[other] = shares.get(other, 0.0) + capacitor.farads
    ranked = sorted(shares.items(), key=lambda item: (-item[1], netlist.spelling(item[0])))
    return sum(shares.values()), tuple((netlist.spelling(other), farads) for other, farads in ranked)


# ngspice cross-check

def check_deck(netlist, nets):
    """Return a deck of the netlist's capacitors alone that drives each net in turn at AC and grounds the rest."""
    keys = [netlist.net(net) for net in nets]
    for net, key in zip(nets, keys):
        if key in GROUND_NAMES:
            raise NodeCapError(f"net {net} is ground in ngspice and cannot be driven")

    # Name the nets n0, n1 and so on, because an extracted name may hold a character that ngspice reads otherwise
    ends = sorted({end for capacitor in netlist.capacitors for end in capacitor.ends} | set(keys))
    nodes = {key: "0" if key in GROUND_NAMES else f"n{index}" for index, key in enumerate(ends)}
    sources = {key: f"v{index}" for index, key in enumerate(ends) if key not in GROUND_NAMES}

    # Write the capacitors and a 0 V source on every net
    lines = [f"* capacitors of {netlist.path}"]
    for index, capacitor in enumerate(netlist.capacitors):
        first, second = capacitor.ends
        if first != second:
            lines.append(f"c{index} {nodes[first]} {nodes[second]} {capacitor.farads:.9e}")
    lines += [f"{sources[key]} {nodes[key]} 0 dc 0 ac 0" for key in sources]

    # Raise one source to 1 V at a time
    lines.append(".control")
    for index, key in enumerate(keys):
        source = sources[key]
        lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
                  f"let nodecap_{index} = mag(i({source})) / (2 * pi * {CHECK_FREQUENCY:g})",
                  f"print nodecap_{index}", f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist, nets, folder=None):
    """Return the capacitance in F that one ngspice run reads at each net, as |I| / (2 pi f) at 1 V."""
    nets = list(nets)
    with tempfile.TemporaryDirectory(prefix="nodecap-") as scratch:
        run = Path(folder or scratch)
        run.mkdir(parents=True, exist_ok=True)

        # Write a start-up file of one line, because the deck holds no kit device and needs none of the kit's
        (run / ".spiceinit").write_text("set num_threads=1\n")
        deck = run / "nodecap.sp"
        deck.write_text(check_deck(netlist, nets))
        try:
            log = tables.run_ngspice(deck, run, "nodecap.log")
        except tables.TableError as error:
            raise NodeCapError(f"the ngspice cross-check failed: {error}") from None

    # Read one printed figure a net
    found = {}
    for line in log.splitlines():
        printed = PRINTED.match(line)
        if printed:
            found[int(printed.group(1))] = float(printed.group(2))
    missing = [net for index, net in enumerate(nets) if index not in found]
    if missing:
        raise NodeCapError(f"the ngspice cross-check printed nothing for {', '.join(missing)}")
    return {net: found[index] for index, net in enumerate(nets)}


# Sizing and the hand model

def read_sizing(path):
    """Return the sizing's predictions and the corners where its ugf and phase_margin rows are worst."""
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NodeCapError(f"cannot read {path}: {error}") from None
    predictions = design.get("predictions") if isinstance(design, dict) else None
    rows = design.get("rows") if isinstance(design, dict) else None
    if not isinstance(predictions, dict) or not isinstance(rows, dict):
        raise NodeCapError(f"{path} has no predictions and rows")
    binding = {}
    for row in ("ugf", "phase_margin"):
        verdict = rows.get(row)
        if not isinstance(verdict, dict) or "corner" not in verdict or "resistor_model" not in verdict:
            raise NodeCapError(f"{path} has no worst corner of the {row} row")
        binding[row] = (verdict["corner"], verdict["resistor_model"])
    return predictions, binding


def prediction(predictions, corner, model_name, path=SIZING):
    """Return one corner's figures under one resistor model, holding every figure the estimate needs."""
    by_model = predictions.get(corner)
    figures = by_model.get(model_name) if isinstance(by_model, dict) else None
    if not isinstance(figures, dict):
        known = ", ".join(f"{name}/{entry}" for name, models in predictions.items() for entry in models)
        raise NodeCapError(f"{path} has no prediction at {corner} ({model_name}); it holds {known}")
    missing = [key for key in PREDICTION_KEYS if not isinstance(figures.get(key), (int, float))]
    if missing:
        raise NodeCapError(f"{path} at {corner} ({model_name}) lacks {', '.join(missing)}; "
                           "rebuild it with msizer size")

    # Refuse a sizing whose stored poles no longer give its own figures
    ugf, pm = estimate(figures, {})
    if not math.isclose(ugf, figures["ugf"], rel_tol=1e-9) or not math.isclose(pm, figures["pm_deg"], abs_tol=1e-6):
        raise NodeCapError(f"{path} at {corner} ({model_name}): the hand model gives {ugf / 1e6:.4f} MHz and "
                           f"{pm:.4f} deg from its figures, where the sizing holds {figures['ugf'] / 1e6:.4f} MHz "
                           f"and {figures['pm_deg']:.4f} deg; rebuild it with msizer size")
    return figures


def estimate(figures, added):
    """Return the UGF (Hz) and phase margin (deg) with added capacitance (F) on the named nodes.

    F1 and F2 share the model's folding pole, and S1 and S2 its cascode doublet, so each pair
    moves its pole by the larger of its two nodes, as if both sides carried it.
    """
    unknown = sorted(set(added) - set(NODES))
    if unknown:
        raise NodeCapError(f"no node {', '.join(unknown)} in the hand model")
    extra = {}
    for node, farads in added.items():
        if not isinstance(farads, (int, float)) or not math.isfinite(farads) or farads < 0:
            raise NodeCapError(f"added capacitance on {node} must be a finite number of zero or more, not {farads!r}")
        extra[node] = float(farads)
    fold = max(extra.get(node, 0.0) for node in FOLDING)
    source = max(extra.get(node, 0.0) for node in SOURCES)

    fu = model.unity_gain_frequency(figures["gm1"], figures["c_out"] + extra.get("OUT", 0.0))
    fold_pole = model.folding_pole(figures["gm7"], figures["gmbs7"], figures["c_fold"] + fold, figures["g_fold"])
    mirror_pole, mirror_zero = model.mirror_doublet(figures["gm10"], figures["c_mirror"] + extra.get("X", 0.0))
    cascode_pole, cascode_zero = model.output_cascode_doublet(figures["gm9"], figures["gmbs9"],
                                                              figures["c_source"] + source)
    return fu, model.phase_margin(fu, (fold_pole, mirror_pole, cascode_pole), (mirror_zero, cascode_zero))


def cost(figures, added):
    """Return the change in UGF (Hz) and in phase margin (deg) that added capacitance makes."""
    base_ugf, base_pm = estimate(figures, {})
    ugf, pm = estimate(figures, added)
    return ugf - base_ugf, pm - base_pm


# Report

def _cost_text(figures, node, added, where=""):
    if node != "all" and NODES[node][1] is None:
        return "no pole in the model"
    ugf, pm = cost(figures, added)
    parts = [f"UGF {ugf / 1e6:+.2f} MHz"] if node in ("OUT", "all") else []
    return ", ".join(parts + [f"PM {pm:+.2f} deg"]) + where


def table(rows, figures, binding_figures, corner, model_name, binding):
    """Return the table's header and lines as lists of cells."""
    added = {row.node: row.added for row in rows if NODES[row.node][1]}
    header = ["node", "net", "assumed fF", "layout fF", "ngspice fF", "ratio", "largest contributors fF",
              f"cost at {corner} ({model_name})", "cost where the row is worst"]
    lines = []
    for row in rows:
        assumed = "none" if row.assumed is None else f"{row.assumed * 1e15:.1f}"
        ratio = "-" if row.assumed is None else f"{row.added / row.assumed:.3f}"
        contributors = ", ".join(f"{net} {farads * 1e15:.1f}" for net, farads in row.contributors[:CONTRIBUTORS])
        if row.assumed is None:
            worst = "no pole in the model"
        else:
            name = "ugf" if row.node == "OUT" else "phase_margin"
            worst = _cost_text(binding_figures[name], row.node, {row.node: row.added},
                               f" at {binding[name][0]} ({binding[name][1]})")
        lines.append([row.node, row.net, assumed, f"{row.added * 1e15:.1f}", f"{row.measured * 1e15:.1f}", ratio,
                      contributors or "none",
                      _cost_text(figures, row.node, {row.node: row.added}), worst])

    # Add every node at once
    ugf_worst, pm_worst = (cost(binding_figures[name], added) for name in ("ugf", "phase_margin"))
    worst = (f"UGF {ugf_worst[0] / 1e6:+.2f} MHz at {binding['ugf'][0]} ({binding['ugf'][1]}), "
             f"PM {pm_worst[1]:+.2f} deg at {binding['phase_margin'][0]} ({binding['phase_margin'][1]})")
    lines.append(["all", "", "", "", "", "", "", _cost_text(figures, "all", added), worst])
    return header, lines


def text_table(header, lines):
    sizes = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]
    return ["  ".join(cell.ljust(size) for cell, size in zip(line, sizes)).rstrip() for line in [header, *lines]]


def markdown(header, lines, extracted, sizing, corner, model_name, summary):
    rule = ["---" if column < 2 or column > 5 else "---:" for column in range(len(header))]
    table_lines = [f"| {' | '.join(line)} |" for line in [header, rule, *lines]]
    return "\n".join([
        "# Node capacitance of ota_fc",
        "",
        f"Wiring capacitance of `{extracted}` at each node of the hand model, beside the capacitance that "
        f"`{sizing}` assumed at {corner} ({model_name}).",
        "",
        *table_lines,
        "",
        "Layout fF is the sum of every extracted capacitor with the node on one end, to VSS, VDD and every other "
        "net; device junctions are in the device models and not in it. ngspice fF is |I| / (2 pi f) of the same "
        "capacitors alone at 1 MHz, with 1 V on the node and every other net held at AC ground. Each cost adds that "
        "node's wiring alone to the hand model, and the last row adds them all. OUT is judged where the ugf row is "
        "worst, the other nodes where the phase_margin row is worst.",
        "",
        "F1 and F2 share the model's one folding pole, and S1 and S2 its one cascode doublet, so each of their rows "
        "moves that pole as if both sides carried the node's wiring, and the last row takes the larger of each "
        "pair. The cost of one side alone is about half its row.",
        "",
        *summary,
        "",
    ])


def run(extracted=EXTRACTED, sizing=SIZING, corner=CORNER, model_name=MODEL, out=OUT, write=print):
    """Measure the wiring capacitance at each node, check it with ngspice, write the table and return its rows."""
    predictions, binding = read_sizing(sizing)
    figures = prediction(predictions, corner, model_name, sizing)
    binding_figures = {row: prediction(predictions, *where, sizing) for row, where in binding.items()}
    write(f"nodecap: reading {extracted}")
    netlist = read_netlist(extracted)
    joined = f", {netlist.joins} wire resistors joined" if netlist.joins else ""
    write(f"nodecap: cell {netlist.cell}, {len(netlist.capacitors)} wiring capacitors{joined}")

    # Sum each node's capacitors
    sums = {node: node_capacitance(netlist, net) for node, (net, _) in NODES.items()}

    # Check the sums with ngspice
    write(f"nodecap: ngspice cross-check of {len(sums)} nodes at {CHECK_FREQUENCY / 1e6:g} MHz")
    measured = measure(netlist, [net for net, _ in NODES.values()])
    rows = []
    for node, (net, key) in NODES.items():
        rows.append(Row(node, netlist.spelling(netlist.net(net)), figures[key] if key else None, *sums[node],
                        measured[net]))
    for row in rows:
        if not math.isclose(row.measured, row.added, rel_tol=CHECK_PERCENT / 100, abs_tol=1e-21):
            raise NodeCapError(f"{row.node} ({row.net}): ngspice reads {row.measured * 1e15:.3f} fF where the sum is "
                               f"{row.added * 1e15:.3f} fF, past {CHECK_PERCENT:g} percent")
    write(f"nodecap: ngspice agrees with every sum within {CHECK_PERCENT:g} percent")

    # Write the table and the figures with every node added
    header, lines = table(rows, figures, binding_figures, corner, model_name, binding)
    added = {row.node: row.added for row in rows if row.assumed is not None}
    summary = []
    points = [(f"{corner} ({model_name})", figures)]
    points += [(f"{where[0]} ({where[1]}), where the {name} row is worst", binding_figures[name])
               for name, where in binding.items()]
    for label, point in points:
        ugf, pm = estimate(point, added)
        summary.append(f"Every node's wiring at {label}: UGF {point['ugf'] / 1e6:.2f} to {ugf / 1e6:.2f} MHz, "
                       f"phase margin {point['pm_deg']:.2f} to {pm:.2f} deg.")
    for line in text_table(header, lines) + summary:
        write(line)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(header, lines, extracted, sizing, corner, model_name, summary))
    write(f"nodecap: wrote {out}")
    return rows
