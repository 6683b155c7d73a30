# Cells of ota_fc

import re

from . import layout

BLOCK_PORTS = ("VDD", "VSS", "INP", "INN", "OUT")


# Each cell's ports, the block's nets on them, its devices' drain, gate, source and body, and how they are drawn
CELLS = {
    "ota_fc_pair": {
        "instance": "xPAIR",
        "title": "input pair",
        "ports": {"INP": "INP", "INN": "INN", "D1": "F1", "D2": "F2", "TAIL": "TAIL", "VSS": "VSS"},
        "devices": {"M1": ("D1", "INP", "TAIL", "TAIL"), "M2": ("D2", "INN", "TAIL", "TAIL")},
        "groups": (layout.Group(("M1", "M2"), "centroid"),),
        "well": "nwell", "body": "TAIL",
    },
    "ota_fc_nfold": {
        "instance": "xNFOLD",
        "title": "folding sinks and NMOS cascodes",
        "ports": {name: name for name in ("F1", "F2", "X", "OUT", "VBN", "VBN2", "VSS")},
        "devices": {"M4": ("F1", "VBN", "VSS", "VSS"), "M5": ("F2", "VBN", "VSS", "VSS"),
                    "M6": ("X", "VBN2", "F1", "VSS"), "M7": ("OUT", "VBN2", "F2", "VSS")},
        "groups": (layout.Group(("M4", "M5"), "centroid"), layout.Group(("M6", "M7"), "mirror")),
        "well": "psub", "body": "VSS",
    },
    "ota_fc_pload": {
        "instance": "xPLOAD",
        "title": "tail, PMOS cascodes and low-voltage cascode mirror",
        "ports": {name: name for name in ("TAIL", "VP", "X", "OUT", "VBP2", "VDD", "VSS")},
        "devices": {"M3": ("TAIL", "VP", "VDD", "VDD"), "M8": ("X", "VBP2", "S1", "VDD"),
                    "M9": ("OUT", "VBP2", "S2", "VDD"), "M10": ("S1", "X", "VDD", "VDD"),
                    "M11": ("S2", "X", "VDD", "VDD")},
        "groups": (layout.Group(("M3",), "split"), layout.Group(("M10", "M11"), "centroid"),
                   layout.Group(("M8", "M9"), "mirror")),
        "well": "nwell", "body": "VDD",
    },
    "ota_fc_bias": {
        "instance": "xBIAS",
        "title": "beta-multiplier bias, cascode-bias legs and start-up",
        "ports": {name: name for name in ("VP", "VBN", "VBN2", "VBP2", "VDD", "VSS")},
        "devices": {"MB1": ("VN", "VN", "VSS", "VSS"), "MB2": ("VP", "VN", "RS", "VSS"),
                    "MB3": ("VP", "VP", "VDD", "VDD"), "MB4": ("VN", "VP", "VDD", "VDD"),
                    "MB5": ("VBN", "VP", "VDD", "VDD"), "MB6": ("VBN", "VBN", "VSS", "VSS"),
                    "MB7": ("VBN2", "VP", "VDD", "VDD"), "MB8": ("VBN2", "VBN2", "VSS", "VSS"),
                    "MB9": ("VBP2", "VN", "VSS", "VSS"), "MB10": ("VBP2", "VBP2", "VDD", "VDD"),
                    "MS1": ("VDD", "ST", "VN", "VSS"), "MS2": ("ST", "VN", "VSS", "VSS")},
        "replica": {"MB8": ("VBN2", "VBN2", "RN", "VSS"), "MB11": ("RN", "VBN2", "VSS", "VSS"),
                    "MB10": ("VBP2", "VBP2", "RP", "VDD"), "MB12": ("RP", "VBP2", "VDD", "VDD")},
        "resistors": {"RB1": ("RS", "RM", "VSS"), "RB2": ("RM", "VSS", "VSS")},
        "groups": (layout.Group(("MB1", "MB2", "MB9", "MS2"), "interdigitated"),
                   layout.Group(("MB3", "MB4", "MB5", "MB7"), "interdigitated"),
                   *(layout.Group((name,), "interdigitated") for name in ("MB6", "MB8", "MB11", "MB10", "MB12", "MS1"))),
        "well": "both", "body": "VDD",
    },
    "ota_fc_cap": {
        "instance": "xCAP",
        "title": "load and extra output capacitance",
        "ports": {"OUT": "OUT", "VSS": "VSS"},
        "devices": {},
        "banks": (("CL", "load"), ("CX", "extra")),
        "groups": (),
        "well": "psub", "body": "VSS",
    },
}
CELL_NAMES = tuple(CELLS)
BIAS = "ota_fc_bias"
CAP = "ota_fc_cap"
PULLUP_ROLE = "start-up pull-up"
STARTUP_ROLE = "start-up"

# Names that the bias cell holds beyond its fixed devices: the pull-up stack and its nets
PULLUP_NAME = re.compile(r"MS\d+")
PULLUP_NET = re.compile(r"SU\d+")


def cell_of(device):
    """Return the cell that holds a device, or None for a device of the block's own level."""
    for name, entry in CELLS.items():
        if device in entry["devices"] or device in entry.get("replica", ()) or device in entry.get("resistors", ()):
            return name
    if PULLUP_NAME.fullmatch(device):
        return BIAS
    return None


def path_of(device):
    """Return the hierarchical prefix of a device inside the block, such as 'xpload.'."""
    cell = cell_of(device)
    return f"{CELLS[cell]['instance'].lower()}." if cell else ""


def node_path(node):
    """Return the hierarchical name of a block node, which is inside a cell when no port carries it."""
    for name, entry in CELLS.items():
        nets = {net for group in ("devices", "replica", "resistors") for terminals in entry.get(group, {}).values()
                for net in terminals}
        if name == BIAS and PULLUP_NET.fullmatch(node.upper()):
            nets.add(node.upper())
        if node.upper() in nets and node.upper() not in entry["ports"]:
            return f"{entry['instance'].lower()}.{node.lower()}"
    return node.lower()


def instance_line(cell):
    """Return the block's SPICE line that places a cell."""
    entry = CELLS[cell]
    return f"{entry['instance']} {' '.join(entry['ports'].values())} {cell}"


def devices_of(cell, sizing=None):
    """Return the devices a cell holds, which for the bias cell depend on the sizing's form of it."""
    if cell == BIAS and sizing is not None:
        return tuple(bias_terminals(sizing))
    return tuple(CELLS[cell]["devices"])


def pullup_terminals(index, stack):
    """Return the drain, gate, source and body of the index-th pull-up of a stack from VDD down to ST."""
    source = "VDD" if index == 0 else f"SU{index}"
    drain = "ST" if index == stack - 1 else f"SU{index + 1}"
    return drain, "VSS", source, "VDD"


def bias_terminals(sizing):
    """Return the terminals of every bias device of a sizing, in the sizing's order.

    The schematic keeps that order because ngspice draws each finger's mismatch in the order of the lines.
    """
    entry = CELLS[BIAS]
    devices = sizing["devices"]
    replica = "MB11" in devices and "MB12" in devices
    pullups = [name for name, device in devices.items() if device.get("role") == PULLUP_ROLE]
    terminals = {}
    for name in devices:
        if name in pullups:
            terminals[name] = pullup_terminals(pullups.index(name), len(pullups))
        elif replica and name in entry["replica"]:
            terminals[name] = entry["replica"][name]
        elif name in entry["devices"] or name in entry["replica"]:
            terminals[name] = entry["devices"][name]
    return terminals


def build(cell, sizing, drawing=True):
    """Return the engine's Cell for one of ota_fc's cells at a sizing's sizes, checked for drawing or schematic."""
    if cell not in CELLS:
        raise layout.LayoutError(f"unknown cell {cell}; the cells are {', '.join(CELLS)}")
    entry = CELLS[cell]
    if cell == CAP:
        return layout.validate(layout.Cell(cell, entry["title"], tuple(entry["ports"]), (), (), entry["well"],
                                           entry["body"], capacitors=capacitors(sizing)), drawing=drawing)
    try:
        terminals = bias_terminals(sizing) if cell == BIAS else entry["devices"]
    except (KeyError, TypeError, AttributeError) as error:
        raise layout.LayoutError(f"the sizing gives no usable bias devices for {cell}: {error!r}") from None
    devices = []
    for name, (drain, gate, source, body) in terminals.items():
        try:
            sized = sizing["devices"][name]
            fingers = int(sized["fingers"])
            binned = not str(sized.get("role", "")).startswith(STARTUP_ROLE)
            devices.append(layout.Device(name, sized["model"], round(sized["w_um"] / fingers, 4), sized["l_um"],
                                         fingers, drain, gate, source, body, binned))
        except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
            raise layout.LayoutError(f"the sizing gives no usable {name} for {cell}: {error!r}") from None
    if cell != BIAS:
        return layout.validate(layout.Cell(cell, entry["title"], tuple(entry["ports"]), tuple(devices),
                                           entry["groups"], entry["well"], entry["body"]), drawing=drawing)

    # Keep the bias groups of the devices this sizing holds, and stack the pull-ups in a group of their own
    groups = []
    for group in entry["groups"]:
        held = tuple(name for name in group.devices if name in terminals)
        if held:
            groups.append(layout.Group(held, group.style))
    pullups = tuple(name for name in terminals if PULLUP_NAME.fullmatch(name) and name not in entry["devices"])
    if pullups:
        groups.append(layout.Group(pullups, "interdigitated"))
    return layout.validate(layout.Cell(cell, entry["title"], tuple(entry["ports"]), tuple(devices), tuple(groups),
                                       entry["well"], entry["body"], resistors=resistors(sizing)), drawing=drawing)


def resistors(sizing):
    """Return the bias resistors RB1 (res_xhigh_po_0p35) and RB2 (res_generic_nd) at the sizing's sizes."""
    nets = CELLS[BIAS]["resistors"]
    try:
        bias = sizing["bias"]
        return (layout.Resistor("RB1", "res_xhigh_po_0p35", 0.35, round(float(bias["xhigh_um"]), 4), *nets["RB1"]),
                layout.Resistor("RB2", "res_generic_nd", round(float(bias["nd_width_um"]), 4),
                                round(float(bias["nd_um"]), 4), *nets["RB2"]))
    except (KeyError, TypeError, ValueError) as error:
        raise layout.LayoutError(f"the sizing gives no usable bias resistor for {BIAS}: {error!r}") from None


def capacitors(sizing):
    """Return the MIM units of the load and the extra capacitance, each a square of its bank's side."""
    units = []
    for prefix, key in CELLS[CAP]["banks"]:
        try:
            bank = sizing[key]
            side = round(float(bank["side_um"]), 4)
            count = int(bank["units"])
        except (KeyError, TypeError, ValueError) as error:
            raise layout.LayoutError(f"the sizing gives no usable {key} capacitance for {CAP}: {error!r}") from None
        units += [layout.Capacitor(f"{prefix}_{index}", side, side, "OUT", "VSS") for index in range(count)]
    return tuple(units)
