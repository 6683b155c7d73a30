# Layout engine of matched transistor arrays and resistor chains

import math
from dataclasses import dataclass, field

from .tables import DEVICES, FINGER_W_UM

# Fingers within the model bin that the tables were swept in
BIN_MAX_UM = 7.0

# Geometry of the kit's one-finger generator cell with guard 0, in nm
STRIP = 290
CONTACT = 170
CONTACT_INSET = 60
DIFF_SPACING = 270
POLY_SPACING = 210
POLY_PAD_MIN = 330


@dataclass(frozen=True)
class GateContact:
    """Where the generator puts a gate contact, measured from the diffusion's edge."""

    offset: int
    contact_low: int
    contact_high: int
    pad_low: int
    pad_high: int


# The generator centres the cell on diffusion and gate contact together, so the diffusion sits off centre
GATE_CONTACTS = {+1: GateContact(155, 190, 360, 110, 440), -1: GateContact(180, 235, 405, 155, 485)}

# Routing, in nm
BUS = 400
BUS_GAP = 300
CHANNEL_MARGIN = 500
VIA = 260
VIA2 = 280
PAD = 480
MCON = 170
LI_JUMPER = 300
GATE_BUS_GAP = 400
CONNECTOR_GAP = 600
RISER = 400
RISER_GAP = 400
RISER_MARGIN = 800
ARRAY_GAP = 1700
TAP_CLEAR = 300
RING = 500
RING_MARGIN = 600
WELL_ENCLOSURE = 300
PTAP_SPACING = 500
CORNER_CLEAR = 700
MAX_ROW_UM = 60.0
RESISTOR_GAP = 600
RESISTOR_MODEL_GAP = 2000
MAX_SEGMENT_UM = 10.0

STYLES = ("centroid", "mirror", "split", "interdigitated")
WELLS = ("nwell", "psub", "both")

# Kit limits of the drawn passives, from the Magic generators' defaults, in um
KIT_MIN_W_UM = 0.42
MIM_SIDE_UM = (2.0, 30.0)
RESISTOR_MODELS = {"res_xhigh_po_0p35": {"w": (0.35, 0.35), "l_min": 0.5},
                   "res_generic_nd": {"w": (0.42, None), "l_min": 2.1}}


class LayoutError(ValueError):
    """A cell that the engine cannot draw, naming the cause."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    finger_w_um: float
    l_um: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str
    binned: bool = True

    @property
    def kit_model(self):
        return DEVICES[self.model].model

    @property
    def polarity(self):
        return DEVICES[self.model].polarity


@dataclass(frozen=True)
class Resistor:
    """A kit resistor of one body, which the drawing may split into straight segments in series."""

    name: str
    model: str
    w_um: float
    l_um: float
    plus: str
    minus: str
    body: str

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"


@dataclass(frozen=True)
class Capacitor:
    """One cap_mim_m3_1 unit, top plate first."""

    name: str
    w_um: float
    l_um: float
    top: str
    bottom: str

    @property
    def kit_model(self):
        return "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Group:
    """One or two devices drawn together in arrays of two rows around a drain channel.

    centroid: two devices of one source in ABBA over BAAB units of two fingers.
    mirror: two devices of equal size, the first in the top rows and the second in the bottom rows.
    split: one device shared out over both rows.
    interdigitated: devices of one size and any finger counts, each row's fingers mirrored about its middle.
    """

    devices: tuple
    style: str


@dataclass(frozen=True)
class Cell:
    name: str
    title: str
    ports: tuple
    devices: tuple
    groups: tuple
    well: str
    body: str
    substrate: str = "VSS"
    resistors: tuple = ()
    capacitors: tuple = ()

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise LayoutError(f"{self.name} has no device {name}")


# Checks

def validate(cell, drawing=True):
    """Refuse a cell that the schematic cannot hold, or with drawing=True one the engine cannot draw."""
    if cell.well not in WELLS:
        raise LayoutError(f"{cell.name}: well must be one of {', '.join(WELLS)}, got {cell.well!r}")
    names = [device.name for device in cell.devices]
    every = names + [part.name for part in cell.resistors + cell.capacitors]
    if len(set(every)) != len(every):
        raise LayoutError(f"{cell.name}: a device name appears twice")
    for device in cell.devices:
        if device.model not in DEVICES:
            raise LayoutError(f"{cell.name}: {device.name} is a {device.model!r}, not one of {', '.join(DEVICES)}")
        shortest = DEVICES[device.model].lengths_um[0]
        if device.l_um < shortest - 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} has l {device.l_um:g} um, under the kit's "
                              f"{shortest:g} um for {device.model}")
        if device.fingers < 1:
            raise LayoutError(f"{cell.name}: {device.name} has {device.fingers} fingers")
        if not drawing:
            continue

        # Hold the table-sized devices to the bin, and the start-up devices, which no table sizes, to the kit
        if device.binned and not FINGER_W_UM - 1e-9 <= device.finger_w_um <= BIN_MAX_UM + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} has fingers of {device.finger_w_um:g} um, outside the "
                              f"tables' bin of {FINGER_W_UM:g} to {BIN_MAX_UM:g} um")
        if not device.binned and not KIT_MIN_W_UM - 1e-9 <= device.finger_w_um <= BIN_MAX_UM + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} has fingers of {device.finger_w_um:g} um, outside the "
                              f"kit's {KIT_MIN_W_UM:g} um to the bin's {BIN_MAX_UM:g} um")
        for label, value in (("finger width", device.finger_w_um), ("length", device.l_um)):
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise LayoutError(f"{cell.name}: {device.name} has a {label} of {value} um, off the 0.01 um grid")
        wanted = {"nwell": -1, "psub": +1}.get(cell.well, device.polarity)
        if device.polarity != wanted:
            kind = "PMOS in an n-well" if cell.well == "nwell" else "NMOS in the substrate"
            raise LayoutError(f"{cell.name} draws {kind} and cannot draw {device.name}, a {device.model}")
    for part in cell.resistors:
        check_resistor(cell, part)
    for part in cell.capacitors:
        check_capacitor(cell, part, drawing)
    if not drawing:
        return cell
    placed = [name for group in cell.groups for name in group.devices]
    if sorted(placed) != sorted(names):
        raise LayoutError(f"{cell.name}: the groups place {', '.join(placed)} but the cell holds {', '.join(names)}")
    for group in cell.groups:
        check_group(cell, group)
    return cell


def check_resistor(cell, part):
    if part.model not in RESISTOR_MODELS:
        raise LayoutError(f"{cell.name}: {part.name} is a {part.model!r}, not one of {', '.join(RESISTOR_MODELS)}")
    limits = RESISTOR_MODELS[part.model]
    low, high = limits["w"]
    if part.w_um < low - 1e-9 or (high is not None and part.w_um > high + 1e-9):
        allowed = f"{low:g} um" if high == low else f"at least {low:g} um"
        raise LayoutError(f"{cell.name}: {part.name} is {part.w_um:g} um wide, but the kit's {part.model} "
                          f"generator draws {allowed}")
    if part.l_um < limits["l_min"] - 1e-9:
        raise LayoutError(f"{cell.name}: {part.name} is {part.l_um:g} um long, under the kit's {part.model} "
                          f"generator's shortest body of {limits['l_min']:g} um")

    # Keep both sizes on the 0.01 um grid, because the generator centres the body and each half must fall on 5 nm
    for label, value in (("width", part.w_um), ("length", part.l_um)):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise LayoutError(f"{cell.name}: {part.name} has a {label} of {value} um, off the 0.01 um grid")


def check_capacitor(cell, part, drawing):
    if not drawing:
        return
    low, high = MIM_SIDE_UM
    for label, value in (("width", part.w_um), ("length", part.l_um)):
        if not low - 1e-9 <= value <= high + 1e-9:
            raise LayoutError(f"{cell.name}: {part.name} has a {label} of {value:g} um, outside the kit's "
                              f"cap_mim_m3_1 of {low:g} to {high:g} um")
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise LayoutError(f"{cell.name}: {part.name} has a {label} of {value} um, off the 0.01 um grid")


def check_group(cell, group):
    if group.style not in STYLES:
        raise LayoutError(f"{cell.name}: style must be one of {', '.join(STYLES)}, got {group.style!r}")
    devices = [cell.device(name) for name in group.devices]
    count = {"split": 1, "interdigitated": len(devices)}.get(group.style, 2)
    if len(devices) != count or not devices:
        raise LayoutError(f"{cell.name}: a {group.style} group holds {count} device(s), got {len(devices)}")
    if len({device.polarity for device in devices}) > 1:
        raise LayoutError(f"{cell.name}: the group of {', '.join(group.devices)} mixes NMOS and PMOS")
    first = devices[0]
    for other in devices[1:]:
        counted = group.style != "interdigitated"
        if (other.model, other.finger_w_um, other.l_um, other.fingers if counted else 0) != \
                (first.model, first.finger_w_um, first.l_um, first.fingers if counted else 0):
            raise LayoutError(f"{cell.name}: {first.name} and {other.name} differ in model or size, "
                              f"which one {group.style} array cannot draw")
    if group.style == "split" and first.fingers < 2:
        raise LayoutError(f"{cell.name}: {first.name} has {first.fingers} finger, too few to share out over two rows")
    if group.style == "centroid":
        if first.source != devices[1].source:
            raise LayoutError(f"{cell.name}: {first.name} and {devices[1].name} have different sources, "
                              "which shared-source units cannot hold")
        if first.fingers % 4:
            raise LayoutError(f"{cell.name}: {first.name} and {devices[1].name} have {first.fingers} fingers each, "
                              "which cannot be placed common-centroid in two rows of two-finger units; "
                              "give them a multiple of 4")


# Schematic

def schematic(cell):
    """Return the SPICE schematic of a cell, one instance a finger."""
    validate(cell, drawing=False)
    lines = [f"* {cell.name}: {cell.title}",
             "* Written by milliamp_sizer.layout from the same parameters as the layout.",
             f".subckt {cell.name} {' '.join(cell.ports)}"]
    for part in cell.devices + cell.resistors + cell.capacitors:
        if isinstance(part, Resistor):
            lines.append(f"X{part.name} {part.plus} {part.minus} {part.body} {part.kit_model} "
                         f"w={part.w_um:g} l={part.l_um:g}")
            continue
        if isinstance(part, Capacitor):
            lines.append(f"X{part.name} {part.top} {part.bottom} {part.kit_model} w={part.w_um:g} l={part.l_um:g}")
            continue
        w = part.finger_w_um
        l = part.l_um

        # Give each finger half of every strip it shares, gate edge included
        area = w * STRIP / 2000
        perimeter = w + STRIP / 1000
        for finger in range(part.fingers):
            lines.append(
                f"X{part.name}_{finger} {part.drain} {part.gate} {part.source} {part.body} "
                f"{part.kit_model} L={l:g} W={w:g} nf=1 "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


# Rows

def row_patterns(units):
    """Return the unit letters of the top and bottom rows (ABBA over BAAB)."""
    top = "".join("ABBA"[k % 4] for k in range(units))
    bottom = "".join("B" if letter == "A" else "A" for letter in top)
    return top, bottom


def arrays_for(cell, group):
    """Return how many two-row arrays a group is spread over, keeping rows under MAX_ROW_UM."""
    device = cell.device(group.devices[0])
    pitch = device.l_um + STRIP / 1000
    total = sum(cell.device(name).fingers for name in group.devices)
    for count in range(1, total + 1):
        if group.style == "centroid" and device.fingers % (4 * count):
            continue
        if group.style == "mirror" and device.fingers % count:
            continue
        if math.ceil(total / (2 * count)) * pitch <= MAX_ROW_UM:
            return count
    return 1


def group_rows(cell, group):
    """Return each array of a group as (top fingers, bottom fingers), a finger being (device, drain on the left)."""
    devices = [cell.device(name) for name in group.devices]
    count = arrays_for(cell, group)
    arrays = []
    if group.style == "centroid":
        per_row = devices[0].fingers // (2 * count)
        top, bottom = row_patterns(per_row)
        letters = {"A": devices[0], "B": devices[1]}
        for _ in range(count):
            arrays.append(tuple([finger for letter in pattern for finger in ((letters[letter], False),
                                                                             (letters[letter], True))]
                                for pattern in (top, bottom)))
    elif group.style == "mirror":
        per_row = devices[0].fingers // count
        for _ in range(count):
            arrays.append(tuple([(device, bool(k % 2)) for k in range(per_row)] for device in devices))
    elif group.style == "interdigitated":
        rows = interdigitated_rows(devices, count)
        for index in range(count):
            arrays.append(tuple(oriented(rows[2 * index + side]) if 2 * index + side < len(rows) else []
                                for side in (0, 1)))
    else:
        device = devices[0]
        rows = 2 * count
        shares = [device.fingers // rows + (1 if k < device.fingers % rows else 0) for k in range(rows)]
        for index in range(count):
            arrays.append(tuple([(device, bool(k % 2)) for k in range(shares[2 * index + side])] for side in (0, 1)))
    return arrays


def interdigitated_rows(devices, count):
    """Return the devices of each row, every device's fingers shared out evenly and each row mirrored about its middle.

    A lone finger takes one row. Devices of one finger each keep their order, so a series stack shares its strips.
    """
    total = sum(device.fingers for device in devices)
    if total == 1:
        return [[devices[0]]]
    rows = 2 * count
    if all(device.fingers == 1 for device in devices):
        size = math.ceil(total / rows)
        return [devices[start:start + size] for start in range(0, total, size)] + [[]] * (rows - math.ceil(total / size))

    # Share each device out, its odd fingers going to the rows that hold the fewest so far
    shares = [{} for _ in range(rows)]
    for device in devices:
        for row in range(rows):
            shares[row][device.name] = device.fingers // rows
        for _ in range(device.fingers % rows):
            row = min(range(rows), key=lambda k: (sum(shares[k].values()), k))
            shares[row][device.name] += 1

    # Mirror each row: half of every even share on each side, the odd fingers around the middle
    by_name = {device.name: device for device in devices}
    placed = []
    for share in shares:
        halves = {name: count // 2 for name, count in share.items()}
        left = []
        while any(halves.values()):
            for name in halves:
                if halves[name]:
                    left.append(by_name[name])
                    halves[name] -= 1
        middle = []
        for position, name in enumerate(name for name, count in share.items() if count % 2):
            if position % 2:
                middle.insert(0, by_name[name])
            else:
                middle.append(by_name[name])
        placed.append(left + middle + left[::-1])
    return placed


def oriented(devices):
    """Return a row's fingers, each turned so that it shares a strip with the finger before it where the nets allow."""
    fingers = []
    previous = None
    for device in devices:
        drain_left = previous == device.drain and previous != device.source
        fingers.append((device, drain_left))
        previous = device.source if drain_left else device.drain
    return fingers


@dataclass
class Strip:
    x: int
    net: str
    dummy: bool = False


@dataclass
class Dummy:
    gate: int
    inner: int
    outer: int


@dataclass
class Row:
    """Placed fingers of one row: gate centres, strips and dummies, in nm from the row's first strip."""

    fingers: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    runs: list = field(default_factory=list)


def short_gate(device):
    """Tell whether neighbouring gate contacts of different nets would be closer than the poly spacing."""
    pitch = round(device.l_um * 1000) + STRIP
    return pitch - max(round(device.l_um * 1000), POLY_PAD_MIN) < POLY_SPACING


def place_row(fingers, body):
    """Place a row's fingers left to right, sharing a strip where the nets allow and breaking the diffusion elsewhere."""
    row = Row()
    x = 0
    previous = None
    for device, drain_left in fingers:
        length = round(device.l_um * 1000)
        left_net, right_net = (device.drain, device.source) if drain_left else (device.source, device.drain)
        if previous is not None:
            last_device, last_net = previous
            shared = last_net == left_net and (last_device.gate == device.gate or not short_gate(device))
            if not shared:
                x += STRIP + DIFF_SPACING
                row.strips.append(Strip(x, left_net))
        else:
            row.strips.append(Strip(x, left_net))
        gate = x + (STRIP + length) // 2
        row.fingers.append((device, gate))
        x += STRIP + length
        row.strips.append(Strip(x, right_net))
        previous = (device, right_net)

    # Add a dummy at each end, sharing the end strip when it is the body net and the gate contacts fit
    device = fingers[0][0]
    length = round(device.l_um * 1000)
    pitch = STRIP + length
    for end, sign in ((row.strips[0], -1), (row.strips[-1], +1)):
        shared = end.net == body and not short_gate(device)
        inner = end.x if shared else end.x + sign * (STRIP + DIFF_SPACING)
        outer = inner + sign * pitch
        row.dummies.append(Dummy((inner + outer) // 2, inner, outer))
        if not shared:
            row.strips.append(Strip(inner, body, dummy=True))
        row.strips.append(Strip(outer, body, dummy=True))
    row.strips.sort(key=lambda strip: strip.x)

    # Group neighbouring fingers of one gate that share their strips into runs
    run = [row.fingers[0]]
    for (device, gate) in row.fingers[1:]:
        last_device, last_gate = run[-1]
        if device.gate == last_device.gate and gate - last_gate == pitch:
            run.append((device, gate))
        else:
            row.runs.append(run)
            run = [(device, gate)]
    row.runs.append(run)
    return row


# Drawing

def _um(value):
    return f"{value / 1000:.3f}um"


class Tcl:
    """Magic Tcl writer on a 5 nm grid."""

    def __init__(self):
        self.lines = []

    def emit(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % 5:
                raise LayoutError(f"coordinate {value} nm is off the 5 nm grid")
        self.emit(f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}")
        return x1, y1, x2, y2

    def paint(self, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.emit(f"paint {layer}")

    def ring(self, layer, left, bottom, right, top, width):
        self.paint(layer, left, top - width, right, top)
        self.paint(layer, left, bottom, right, bottom + width)
        self.paint(layer, left, bottom, left + width, top)
        self.paint(layer, right - width, bottom, right, top)

    def ring_contacts(self, layer, left, bottom, right, top, width):
        inset = (width - CONTACT) // 2
        self.paint(layer, left + CORNER_CLEAR, top - inset - CONTACT, right - CORNER_CLEAR, top - inset)
        self.paint(layer, left + CORNER_CLEAR, bottom + inset, right - CORNER_CLEAR, bottom + inset + CONTACT)
        self.paint(layer, left + inset, bottom + CORNER_CLEAR, left + inset + CONTACT, top - CORNER_CLEAR)
        self.paint(layer, right - inset - CONTACT, bottom + CORNER_CLEAR, right - inset, top - CORNER_CLEAR)

    def via(self, x, y):
        self.paint("via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via2(self, x, y):
        self.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    def mcon(self, x, y):
        self.paint("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)

    def label(self, name, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.emit(f"label {name} c {layer}")
        self.emit("port make")

    def text(self):
        return "\n".join(self.lines) + "\n"


@dataclass
class Placement:
    name: str
    left: int
    bottom: int
    right: int
    top: int


def check_placements(placements):
    """Raise LayoutError when two placed parts overlap, naming both."""
    for index, first in enumerate(placements):
        for second in placements[index + 1:]:
            if first.left < second.right and second.left < first.right and \
                    first.bottom < second.top and second.bottom < first.top:
                raise LayoutError(
                    f"{first.name} ({first.left / 1000:g}, {first.bottom / 1000:g}; {first.right / 1000:g}, "
                    f"{first.top / 1000:g} um) overlaps {second.name} ({second.left / 1000:g}, "
                    f"{second.bottom / 1000:g}; {second.right / 1000:g}, {second.top / 1000:g} um)")


@dataclass
class Drawing:
    """A cell's Magic Tcl script, its outline in um and each port's pin as (layer, x1, y1, x2, y2) in nm."""

    tcl: str
    outline: tuple
    area_um2: float
    fingers: int
    dummies: int
    pins: dict = field(default_factory=dict)


class _Array:
    """One placed array: bottom row, drain channel and top row, with their gate buses."""

    def __init__(self, name, top, bottom, body):
        self.name = name
        self.rows = {side: place_row(fingers, body) for side, fingers in (("top", top), ("bottom", bottom)) if fingers}
        self.device = top[0][0]
        self.geometry = GATE_CONTACTS[self.device.polarity]
        self.w = round(self.device.finger_w_um * 1000)
        self.length = round(self.device.l_um * 1000)

        # Order the channel buses: the top row's own nets, the net both rows share, the bottom row's own nets
        nets = {"top": [], "bottom": []}
        for side, row in self.rows.items():
            for strip in row.strips:
                if not strip.dummy and strip.net not in nets[side]:
                    nets[side].append(strip.net)
        shared = [net for net in nets["top"] if net in nets["bottom"]]
        self.middle = shared[0] if shared else None
        self.buses = [(net, "top") for net in nets["top"] if net != self.middle]
        if self.middle:
            self.buses.append((self.middle, "both"))
        self.buses += [(net, "bottom") for net in nets["bottom"] if net != self.middle]
        self.jumpers = [net for net in shared if net != self.middle]

        # Order each row's gate buses, inner first
        self.gates = {"top": [], "bottom": []}
        for side, row in self.rows.items():
            for device, _ in row.fingers:
                if device.gate not in self.gates[side]:
                    self.gates[side].append(device.gate)
        self.joiners = [net for net in self.gates["top"] if net in self.gates["bottom"]]

        # Span the rows
        xs = [strip.x for row in self.rows.values() for strip in row.strips]
        self.left = min(xs) - STRIP // 2
        self.right = max(xs) + STRIP // 2

    def gate_stack(self, side):
        if side not in self.rows:
            return 0
        count = len(self.gates[side])
        return self.geometry.contact_high + GATE_BUS_GAP + count * BUS + (count - 1) * BUS_GAP

    def row_w(self, side):
        return self.w if side in self.rows else 0

    def channel(self):
        count = len(self.buses)
        return 2 * CHANNEL_MARGIN + count * BUS + (count - 1) * BUS_GAP

    def height(self):
        return self.gate_stack("bottom") + self.row_w("bottom") + self.channel() + self.row_w("top") + \
            self.gate_stack("top")

    def nets(self):
        return [net for net, _ in self.buses] + self.gates["top"] + self.gates["bottom"]

    def left_edge(self):
        return self.left_columns()[3]

    def left_columns(self):
        """Return the left edge of each channel jumper and gate joiner, the channel's left end and the array's."""
        step = CONNECTOR_GAP + BUS
        channel_left = self.left - CHANNEL_MARGIN - BUS
        jumpers = {net: channel_left - k * step for k, net in enumerate(self.jumpers)}
        channel_left -= max(0, len(jumpers) - 1) * step
        joiners = {net: channel_left - (k + 1) * step for k, net in enumerate(self.joiners)}
        return jumpers, joiners, channel_left, min([channel_left] + list(joiners.values()))


def build(cell, gds_name=None):
    """Return the Drawing of a cell: the Magic Tcl script that draws it and writes its GDS."""
    validate(cell)
    gds_name = gds_name or f"{cell.name}.gds"
    tcl = Tcl()
    tcl.emit("drc off")
    tcl.emit(f"load {cell.name}")

    # Lay out each region's arrays bottom to top, the NMOS region first in a cell of both kinds
    regions = []
    for well in (("psub", "nwell") if cell.well == "both" else (cell.well,)):
        body = cell.substrate if cell.well == "both" and well == "psub" else cell.body
        polarity = +1 if well == "psub" else -1
        region = _Region(well, body)
        for group in cell.groups:
            if cell.device(group.devices[0]).polarity != polarity:
                continue
            for index, (top, bottom) in enumerate(group_rows(cell, group)):
                region.items.append(_Array(f"{'/'.join(group.devices)} array {index + 1}", top, bottom, body))
        if cell.resistors and well == "psub":
            region.items.append(_Chain(cell, body))
        if region.items:
            regions.append(region)
    if cell.resistors and not any(region.well == "psub" for region in regions):
        raise LayoutError(f"{cell.name}: the engine draws resistors in the substrate, not in an n-well")
    arrays = [item for region in regions for item in region.items if isinstance(item, _Array)]
    chains = [item for region in regions for item in region.items if isinstance(item, _Chain)]

    # Make one generator cell per array and side, and one per resistor segment size
    generator = "magic::gencell_makecell sky130::{model} nf 1 topc {top} botc {bottom} w {w:g} l {l:g} " \
                "guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 1"
    for index, array in enumerate(arrays):
        device = array.device
        for side, (top, bottom) in (("top", (1, 0)), ("bottom", (0, 1))):
            if side in array.rows:
                tcl.emit(f"set finger_{side}_{index} [" + generator.format(
                    model=device.kit_model, top=top, bottom=bottom, w=device.finger_w_um, l=device.l_um) + "]")
    for chain in chains:
        for key, (part, length) in chain.generators().items():
            tcl.emit(f"set {key} [magic::gencell_makecell sky130::{part.kit_model} w {part.w_um:g} "
                     f"l {length / 1000:g} nx 1 guard 0]")
    tcl.emit(f"load {cell.name}")
    tcl.emit("box 0 0 0 0")

    # Stack each region's parts, the n-well region's outer p-tap ring on the top side of the region below
    y = 0
    shift = WELL_ENCLOSURE + PTAP_SPACING + RING if {region.well for region in regions} == set(WELLS[:2]) else 0
    for position, region in enumerate(regions):
        if position:
            y = regions[position - 1].ceiling + PTAP_SPACING + WELL_ENCLOSURE + RING + RING_MARGIN
        region.floor = y - RING_MARGIN - RING
        for item in region.items:
            item.bottom = y
            item.top = y + item.height()
            y = item.top + ARRAY_GAP
        region.ceiling = region.items[-1].top + RING_MARGIN + RING

    # Find the nets that more than one part holds
    items = [item for region in regions for item in region.items]
    users = {}
    for index, item in enumerate(items):
        for net in item.nets():
            users.setdefault(net, set()).add(index)
    # Give a riser to every net that more than one part holds, and to every port but the ring's, which carries
    # the port to the cell's bottom edge
    ring_net = cell.substrate
    riser_left = max(item.right for item in items) + RISER_MARGIN
    risers = {}
    for net in sorted(users, key=lambda name: min(users[name])):
        if len(users[net]) > 1 or (net in cell.ports and net != ring_net):
            risers[net] = riser_left + len(risers) * (RISER + RISER_GAP) + RISER // 2
    riser_spans = {net: [] for net in risers}

    # Plan each region's inner ring around the parts and the risers, the substrate ring as wide as the outer one
    content_left = min(item.left_edge() for item in items)
    content_right = (max(risers.values()) + RISER // 2) if risers else max(item.right for item in items)
    for region in regions:
        wide = shift if region.well == "psub" else 0
        region.ring = (content_left - RING_MARGIN - RING - wide, region.floor,
                       content_right + RING_MARGIN + RING + wide, region.ceiling)

    placements = []
    index = 0
    for region in regions:
        for item in region.items:
            if isinstance(item, _Array):
                left = _draw_array(tcl, item, index, risers, riser_spans, region.body, region.ring)
                index += 1
            else:
                left = item.draw(tcl, risers, riser_spans, region.ring)
            placements.append(Placement(item.name, left, item.bottom, item.right, item.top))
    check_placements(placements)

    outline = None
    for region in regions:
        ring = region.ring

        # Draw the inner ring on the body net
        tap, contact = ("nsubdiff", "nsubdiffcont") if region.well == "nwell" else ("psubdiff", "psubdiffcont")
        _tap_ring(tcl, ring, tap, contact)

        # Run a tap across the ring between parts, so no diffusion stands farther than the latch-up distance from one
        for lower, upper in zip(region.items, region.items[1:]):
            middle = (lower.top + upper.bottom) // 2
            low, high = middle - RING // 2, middle + RING // 2
            inset = (RING - CONTACT) // 2
            tcl.paint(tap, ring[0], low, ring[2], high)
            tcl.paint(contact, ring[0] + RING + TAP_CLEAR, low + inset, ring[2] - RING - TAP_CLEAR, high - inset)
            tcl.paint("li", ring[0], low, ring[2], high)

        # Tie each dummy through both its strips to the inner ring at the row's middle
        for array in region.items:
            if not isinstance(array, _Array):
                continue
            for side, row in array.rows.items():
                low, high = array.row_span[side]
                middle = (low + high) // 2
                left, right = row.dummies
                tcl.paint("li", ring[0] + RING // 2, middle - LI_JUMPER // 2, left.inner + CONTACT // 2,
                          middle + LI_JUMPER // 2)
                tcl.paint("li", right.inner - CONTACT // 2, middle - LI_JUMPER // 2, ring[2] - RING // 2,
                          middle + LI_JUMPER // 2)
        edge = ring

        # Draw the well and the outer p-tap ring of a PMOS region
        if region.well == "nwell":
            well = (ring[0] - WELL_ENCLOSURE, ring[1] - WELL_ENCLOSURE, ring[2] + WELL_ENCLOSURE,
                    ring[3] + WELL_ENCLOSURE)
            tcl.paint("nwell", *well)
            edge = (well[0] - PTAP_SPACING - RING, well[1] - PTAP_SPACING - RING,
                    well[2] + PTAP_SPACING + RING, well[3] + PTAP_SPACING + RING)
            _tap_ring(tcl, edge, "psubdiff", "psubdiffcont")
        outline = edge if outline is None else (min(outline[0], edge[0]), min(outline[1], edge[1]),
                                                max(outline[2], edge[2]), max(outline[3], edge[3]))

    # Draw the risers between the parts that share a net, a port's riser on down to the cell's bottom edge
    pins = {}
    for net, x in risers.items():
        ys = riser_spans[net]
        low = outline[1] if net in cell.ports else min(ys) - RISER // 2
        tcl.paint("metal3", x - RISER // 2, low, x + RISER // 2, max(ys) + RISER // 2)
        if net in cell.ports:
            pins[net] = ("metal3", x - RISER // 2, low, x + RISER // 2, low + RISER)

    # Label the ports on metal: each riser at the bottom edge, and the ring's net on the bottom side of the ring
    pins[ring_net] = ("metal1", outline[0], outline[1], outline[2], outline[1] + RING)
    for port in cell.ports:
        if port not in pins:
            raise LayoutError(f"{cell.name}: the port {port} has no metal to carry its label")
        tcl.label(port, *pins[port])

    # Write the views
    tcl.emit("select top cell")
    tcl.emit("writeall force")
    tcl.emit(f"gds write {gds_name}")
    tcl.emit("quit -noprompt")
    width = outline[2] - outline[0]
    height = outline[3] - outline[1]
    fingers = sum(len(row.fingers) for array in arrays for row in array.rows.values())
    dummies = sum(len(row.dummies) for array in arrays for row in array.rows.values())
    return Drawing(tcl.text(), tuple(value / 1000 for value in outline), width * height / 1e6, fingers, dummies,
                   {port: pins[port] for port in cell.ports})


@dataclass
class _Region:
    """The parts of one well kind, inside one inner tap ring."""

    well: str
    body: str
    items: list = field(default_factory=list)
    floor: int = 0
    ceiling: int = 0
    ring: tuple = ()


@dataclass(frozen=True)
class SegmentShape:
    """Where the kit's generator puts a resistor segment's metal1 pad, measured from the body's end, in nm."""

    half_width: int
    outer: int
    pad_low: int
    pad_high: int
    pad_half_width: int


def segment_shape(part):
    """Return the generator's drawing of a segment of a kit resistor with guard 0.

    The pad is the part of the end's metal1 that every width covers, because the generator lengthens a narrow pad.
    """
    half = round(part.w_um * 500)
    if part.model == "res_generic_nd":
        return SegmentShape(half + 20, 515, 55, 485, max(half - 30, 180))
    return SegmentShape(175, 2080, -55, 2050, 125)


class _Chain:
    """Resistors drawn as one chain of straight vertical segments from the body net, joined in metal1."""

    def __init__(self, cell, body):
        self.name = "resistor chain"
        parts = list(cell.resistors)
        net = body
        self.segments = []
        while parts:
            following = [part for part in parts if net in (part.plus, part.minus)]
            if len(following) != 1:
                raise LayoutError(f"{cell.name}: the engine draws the resistors as one chain that starts on the body "
                                  f"net {body}, and {len(following)} resistors go on from {net}")
            part = following[0]
            parts.remove(part)
            net = part.minus if part.plus == net else part.plus
            for length in segment_lengths(part):
                self.segments.append((part, length))
        self.end = net

        # Step the columns left to right, the first on the body net
        self.xs = []
        x = 0
        previous = None
        for part, _ in self.segments:
            shape = segment_shape(part)
            if previous is not None:
                gap = RESISTOR_GAP if previous.model == part.model else RESISTOR_MODEL_GAP
                x += segment_shape(previous).half_width + gap + shape.half_width
            self.xs.append(x)
            previous = part
        self.left = -segment_shape(self.segments[0][0]).half_width - PAD
        self.right = self.xs[-1] + PAD
        self.band = max(length + 2 * segment_shape(part).outer for part, length in self.segments)

    def nets(self):
        return [self.end]

    def left_edge(self):
        return self.left

    def height(self):
        return self.band

    def generators(self):
        keys = {}
        for part, length in self.segments:
            keys.setdefault(self.key(part, length), (part, length))
        return keys

    @staticmethod
    def key(part, length):
        return f"resistor_{part.name}_{length}"

    def draw(self, tcl, risers, riser_spans, ring):
        """Place the segments, join them alternately at the top and the bottom, and return the chain's left edge."""
        entry = "bottom"
        pads = []
        for (part, length), x in zip(self.segments, self.xs):
            shape = segment_shape(part)
            extent = length // 2 + shape.outer
            middle = self.bottom + extent if entry == "bottom" else self.top - extent
            tcl.emit(f"getcell ${self.key(part, length)} child 0 0 parent {_um(x)} {_um(middle)}")

            # Note each end's pad as (x1, y1, x2, y2), entry first
            ends = {}
            for side, sign in (("top", 1), ("bottom", -1)):
                near = middle + sign * (length // 2 + shape.pad_low)
                far = middle + sign * (length // 2 + shape.pad_high)
                ends[side] = (x - shape.pad_half_width, min(near, far), x + shape.pad_half_width, max(near, far))
            exit_side = "top" if entry == "bottom" else "bottom"
            pads.append((ends[entry], ends[exit_side]))
            entry = exit_side

        # Tie the first segment to the ring and join each exit to the next entry
        first = pads[0][0]
        tcl.paint("metal1", ring[0] + RING // 2, first[1], first[2], first[3])
        for (_, leaving), (arriving, _) in zip(pads, pads[1:]):
            tcl.paint("metal1", leaving[0], max(leaving[1], arriving[1]), arriving[2], min(leaving[3], arriving[3]))

        # Run the last segment's exit on metal2 to its riser
        last = pads[-1][1]
        x = (last[0] + last[2]) // 10 * 5
        y = (last[1] + last[3]) // 10 * 5
        tcl.paint("metal1", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        tcl.via(x, y)
        right = risers[self.end] + PAD // 2 if self.end in risers else x + PAD // 2
        tcl.paint("metal2", x - PAD // 2, y - PAD // 2, right, y + PAD // 2)
        if self.end in risers:
            tcl.via2(risers[self.end], y)
            riser_spans[self.end].append(y)
        return self.left


def segment_lengths(part):
    """Return the body lengths in nm of a resistor's straight segments, each on the 10 nm grid and under MAX_SEGMENT_UM."""
    total = round(part.l_um * 1000)
    count = max(1, math.ceil(total / (MAX_SEGMENT_UM * 1000)))
    steps = total // 10
    return [(steps // count + (1 if index < steps % count else 0)) * 10 for index in range(count)]


def _tap_ring(tcl, ring, tap, contact):
    tcl.ring(tap, *ring, RING)
    tcl.ring_contacts(contact, *ring, RING)
    tcl.ring("li", *ring, RING)
    tcl.ring_contacts("mcon", *ring, RING)
    tcl.ring("metal1", *ring, RING)


def _draw_array(tcl, array, index, risers, riser_spans, body, ring):
    """Draw one array with its channel, gate buses and connections to the risers; return its left edge."""
    geometry = array.geometry
    w = array.w
    half = STRIP // 2

    # Place the rows around the channel
    bottom_low = array.bottom + array.gate_stack("bottom")
    bottom_high = bottom_low + array.row_w("bottom")
    top_low = bottom_high + array.channel()
    top_high = top_low + w
    spans = {"top": (top_low, top_high), "bottom": (bottom_low, bottom_high)}
    array.row_span = {side: spans[side] for side in array.rows}
    for side, (low, high) in array.row_span.items():
        origin = (low + high) // 2 + (geometry.offset if side == "top" else -geometry.offset)
        row = array.rows[side]
        for x in [gate for _, gate in row.fingers] + [dummy.gate for dummy in row.dummies]:
            tcl.emit(f"getcell $finger_{side}_{index} child 0 0 parent {_um(x)} {_um(origin)}")

    # Place the channel buses, top to bottom
    bus_top = {}
    for position, key in enumerate(array.buses):
        bus_top[key] = top_low - CHANNEL_MARGIN - position * (BUS + BUS_GAP)

    def bus_of(net, side):
        return (net, "both") if net == array.middle else (net, side)

    # Cover every strip with metal1 and drop it to its bus
    for side, row in array.rows.items():
        low, high = array.row_span[side]
        for strip in row.strips:
            if strip.dummy:
                continue
            x = strip.x
            tcl.paint("metal1", x - half, low, x + half, high)
            tcl.paint("mcon", x - CONTACT // 2, low + CONTACT_INSET, x + CONTACT // 2, high - CONTACT_INSET)
            top = bus_top[bus_of(strip.net, side)]
            if side == "top":
                tcl.paint("metal1", x - half, top - BUS, x + half, low)
            else:
                tcl.paint("metal1", x - half, high, x + half, top)
            tcl.via(x, top - BUS // 2)

    # Join the two halves of a net that both rows drain into
    jumpers, joiners, channel_left, left_edge = array.left_columns()
    for net, x in jumpers.items():
        upper, lower = bus_top[(net, "top")], bus_top[(net, "bottom")]
        tcl.paint("metal1", x, lower - BUS, x + BUS, upper)
        tcl.via(x + BUS // 2, upper - BUS // 2)
        tcl.via(x + BUS // 2, lower - BUS // 2)

    # Draw the channel buses, one bus of each net out to its riser when other arrays share the net
    for key, top in bus_top.items():
        net, half_name = key
        right = array.right
        first = half_name != "bottom" or (net, "top") not in bus_top
        if net in risers and first:
            right = risers[net] + RISER // 2
            tcl.via2(risers[net], top - BUS // 2)
            riser_spans[net].append(top - BUS // 2)

        # Run the body net's bus on to the ring, because isolated dummies leave no other path to it
        if net == body and first:
            right = ring[2] - RING // 2 + BUS // 2
            tcl.via(ring[2] - RING // 2, top - BUS // 2)
        tcl.paint("metal2", channel_left, top - BUS, right, top)

    # Place each row's gate buses outside it and tie every run of one gate to its bus
    gate_buses = {}
    for side, row in array.rows.items():
        sign = 1 if side == "top" else -1
        low, high = array.row_span[side]
        edge = high if side == "top" else low
        contact_near = edge + sign * geometry.contact_low
        contact_far = edge + sign * geometry.contact_high
        gate_buses[side] = {}
        for position, net in enumerate(array.gates[side]):
            start = contact_far + sign * (GATE_BUS_GAP + position * (BUS + BUS_GAP))
            gate_buses[side][net] = tuple(sorted((start, start + sign * BUS)))
        for net, (low_bus, high_bus) in gate_buses[side].items():
            left = joiners.get(net, array.left)
            right = array.right
            if net in risers:
                right = risers[net] + PAD // 2
                middle = (low_bus + high_bus) // 2
                tcl.via(risers[net], middle)
                tcl.paint("metal2", risers[net] - PAD // 2, middle - PAD // 2, risers[net] + PAD // 2, middle + PAD // 2)
                tcl.via2(risers[net], middle)
                riser_spans[net].append(middle)
            tcl.paint("metal1", left, low_bus, right, high_bus)

        length = array.length
        pad_half = max(length, POLY_PAD_MIN) // 2
        for run in row.runs:
            first, last = run[0][1], run[-1][1]
            tcl.paint("li", first - length // 2, contact_near, last + length // 2, contact_far)

            # Bridge the poly pads of a run where they would stand closer than the poly spacing
            if short_gate(array.device) and len(run) > 1:
                tcl.paint("poly", first - pad_half, edge + sign * geometry.pad_low,
                          last + pad_half, edge + sign * geometry.pad_high)
            bus = gate_buses[side][run[0][0].gate]
            middle = (bus[0] + bus[1]) // 2
            stubs = [(run[k][1] + run[k + 1][1]) // 2 for k in range(0, len(run) - 1, 2)] or [first]
            for x in stubs:
                tcl.paint("li", x - MCON // 2, contact_near, x + MCON // 2, middle + sign * MCON // 2)
                tcl.mcon(x, middle)

        # Tie each dummy's gate to its outer strip
        inside = edge - sign * (CONTACT_INSET + 40)
        for dummy in row.dummies:
            x = dummy.outer
            tcl.paint("li", x - CONTACT // 2, inside, x + CONTACT // 2, contact_far)
            tcl.paint("li", min(x - CONTACT // 2, dummy.gate), contact_near, max(x + CONTACT // 2, dummy.gate),
                      contact_far)

    # Join the two rows' buses of each shared gate on metal2
    for net, x in joiners.items():
        ys = [sum(gate_buses[side][net]) // 2 for side in ("top", "bottom")]
        tcl.paint("metal2", x, min(ys) - BUS // 2, x + BUS, max(ys) + BUS // 2)
        for y in ys:
            tcl.via(x + BUS // 2, y)
    return left_edge
