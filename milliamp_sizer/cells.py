# Cells of ota_fc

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
}
CELL_NAMES = tuple(CELLS)


def cell_of(device):
    """Return the cell that holds a device, or None for a device of the block's own level."""
    for name, entry in CELLS.items():
        if device in entry["devices"]:
            return name
    return None


def path_of(device):
    """Return the hierarchical prefix of a device inside the block, such as 'xpload.'."""
    cell = cell_of(device)
    return f"{CELLS[cell]['instance'].lower()}." if cell else ""


def node_path(node):
    """Return the hierarchical name of a block node, which is inside a cell when no port carries it."""
    for entry in CELLS.values():
        nets = {net for terminals in entry["devices"].values() for net in terminals}
        if node.upper() in nets and node.upper() not in entry["ports"]:
            return f"{entry['instance'].lower()}.{node.lower()}"
    return node.lower()


def instance_line(cell):
    """Return the block's SPICE line that places a cell."""
    entry = CELLS[cell]
    return f"{entry['instance']} {' '.join(entry['ports'].values())} {cell}"


def devices_of(cell):
    return tuple(CELLS[cell]["devices"])


def build(cell, sizing, drawing=True):
    """Return the engine's Cell for one of ota_fc's cells at a sizing's sizes, checked for drawing or schematic."""
    if cell not in CELLS:
        raise layout.LayoutError(f"unknown cell {cell}; the cells are {', '.join(CELLS)}")
    entry = CELLS[cell]
    devices = []
    for name, (drain, gate, source, body) in entry["devices"].items():
        try:
            sized = sizing["devices"][name]
            fingers = int(sized["fingers"])
            devices.append(layout.Device(name, sized["model"], round(sized["w_um"] / fingers, 4), sized["l_um"],
                                         fingers, drain, gate, source, body))
        except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
            raise layout.LayoutError(f"the sizing gives no usable {name} for {cell}: {error!r}") from None
    return layout.validate(layout.Cell(cell, entry["title"], tuple(entry["ports"]), tuple(devices), entry["groups"],
                                       entry["well"], entry["body"]), drawing=drawing)
