# Layout engine of matched transistor arrays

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

STYLES = ("centroid", "mirror", "split")
WELLS = ("nwell", "psub")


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

    @property
    def kit_model(self):
        return DEVICES[self.model].model

    @property
    def polarity(self):
        return DEVICES[self.model].polarity


@dataclass(frozen=True)
class Group:
    """One or two devices drawn together in arrays of two rows around a drain channel.

    centroid: two devices of one source in ABBA over BAAB units of two fingers.
    mirror: two devices of equal size, the first in the top rows and the second in the bottom rows.
    split: one device shared out over both rows.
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
    if len(set(names)) != len(names):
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
        if not FINGER_W_UM - 1e-9 <= device.finger_w_um <= BIN_MAX_UM + 1e-9:
            raise LayoutError(f"{cell.name}: {device.name} has fingers of {device.finger_w_um:g} um, outside the "
                              f"tables' bin of {FINGER_W_UM:g} to {BIN_MAX_UM:g} um")
        for label, value in (("finger width", device.finger_w_um), ("length", device.l_um)):
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise LayoutError(f"{cell.name}: {device.name} has a {label} of {value} um, off the 0.01 um grid")
        wanted = -1 if cell.well == "nwell" else +1
        if device.polarity != wanted:
            kind = "PMOS in an n-well" if cell.well == "nwell" else "NMOS in the substrate"
            raise LayoutError(f"{cell.name} draws {kind} and cannot draw {device.name}, a {device.model}")
    if not drawing:
        return cell
    placed = [name for group in cell.groups for name in group.devices]
    if sorted(placed) != sorted(names):
        raise LayoutError(f"{cell.name}: the groups place {', '.join(placed)} but the cell holds {', '.join(names)}")
    for group in cell.groups:
        check_group(cell, group)
    return cell


def check_group(cell, group):
    if group.style not in STYLES:
        raise LayoutError(f"{cell.name}: style must be one of {', '.join(STYLES)}, got {group.style!r}")
    devices = [cell.device(name) for name in group.devices]
    count = 1 if group.style == "split" else 2
    if len(devices) != count:
        raise LayoutError(f"{cell.name}: a {group.style} group holds {count} device(s), got {len(devices)}")
    first = devices[0]
    for other in devices[1:]:
        if (other.model, other.finger_w_um, other.l_um, other.fingers) != \
                (first.model, first.finger_w_um, first.l_um, first.fingers):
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
    for device in cell.devices:
        w = device.finger_w_um
        l = device.l_um

        # Give each finger half of every strip it shares, gate edge included
        area = w * STRIP / 2000
        perimeter = w + STRIP / 1000
        for finger in range(device.fingers):
            lines.append(
                f"X{device.name}_{finger} {device.drain} {device.gate} {device.source} {device.body} "
                f"{device.kit_model} L={l:g} W={w:g} nf=1 "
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
    total = device.fingers * len(group.devices)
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
    else:
        device = devices[0]
        rows = 2 * count
        shares = [device.fingers // rows + (1 if k < device.fingers % rows else 0) for k in range(rows)]
        for index in range(count):
            arrays.append(tuple([(device, bool(k % 2)) for k in range(shares[2 * index + side])] for side in (0, 1)))
    return arrays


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
    tcl: str
    outline: tuple
    area_um2: float
    fingers: int
    dummies: int


class _Array:
    """One placed array: bottom row, drain channel and top row, with their gate buses."""

    def __init__(self, name, top, bottom, body):
        self.name = name
        self.rows = {"top": place_row(top, body), "bottom": place_row(bottom, body)}
        self.device = top[0][0]
        self.geometry = GATE_CONTACTS[self.device.polarity]
        self.w = round(self.device.finger_w_um * 1000)
        self.length = round(self.device.l_um * 1000)

        # Order the channel buses: the top row's own nets, the net both rows share, the bottom row's own nets
        nets = {side: [] for side in self.rows}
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
        self.gates = {}
        for side, row in self.rows.items():
            self.gates[side] = []
            for device, _ in row.fingers:
                if device.gate not in self.gates[side]:
                    self.gates[side].append(device.gate)
        self.joiners = [net for net in self.gates["top"] if net in self.gates["bottom"]]

        # Span the rows
        xs = [strip.x for row in self.rows.values() for strip in row.strips]
        self.left = min(xs) - STRIP // 2
        self.right = max(xs) + STRIP // 2

    def gate_stack(self, side):
        count = len(self.gates[side])
        return self.geometry.contact_high + GATE_BUS_GAP + count * BUS + (count - 1) * BUS_GAP

    def channel(self):
        count = len(self.buses)
        return 2 * CHANNEL_MARGIN + count * BUS + (count - 1) * BUS_GAP

    def height(self):
        return self.gate_stack("bottom") + 2 * self.w + self.channel() + self.gate_stack("top")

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

    # Lay out each group's arrays, bottom to top
    arrays = []
    for group in cell.groups:
        for index, (top, bottom) in enumerate(group_rows(cell, group)):
            arrays.append(_Array(f"{'/'.join(group.devices)} array {index + 1}", top, bottom, cell.body))

    # Make one generator cell per array and side
    generator = "magic::gencell_makecell sky130::{model} nf 1 topc {top} botc {bottom} w {w:g} l {l:g} " \
                "guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 1"
    for index, array in enumerate(arrays):
        device = array.device
        for side, (top, bottom) in (("top", (1, 0)), ("bottom", (0, 1))):
            tcl.emit(f"set finger_{side}_{index} [" + generator.format(
                model=device.kit_model, top=top, bottom=bottom, w=device.finger_w_um, l=device.l_um) + "]")
    tcl.emit(f"load {cell.name}")
    tcl.emit("box 0 0 0 0")

    # Stack the arrays and find the nets that more than one array holds
    y = 0
    placements = []
    for array in arrays:
        array.bottom = y
        array.top = y + array.height()
        y = array.top + ARRAY_GAP
    users = {}
    for index, array in enumerate(arrays):
        for net in [net for net, _ in array.buses] + array.gates["top"] + array.gates["bottom"]:
            users.setdefault(net, set()).add(index)
    riser_left = max(array.right for array in arrays) + RISER_MARGIN
    risers = {}
    for net in sorted(users, key=lambda name: min(users[name])):
        if len(users[net]) > 1:
            risers[net] = riser_left + len(risers) * (RISER + RISER_GAP) + RISER // 2
    riser_spans = {net: [] for net in risers}
    labels = {}

    # Plan the inner ring around the arrays and their risers
    content_left = min(array.left_columns()[3] for array in arrays)
    content_right = (max(risers.values()) + RISER // 2) if risers else max(array.right for array in arrays)
    ring = (content_left - RING_MARGIN - RING, -RING_MARGIN - RING,
            content_right + RING_MARGIN + RING, arrays[-1].top + RING_MARGIN + RING)

    for index, array in enumerate(arrays):
        left = _draw_array(tcl, array, index, risers, riser_spans, labels, cell.body, ring)
        placements.append(Placement(array.name, left, array.bottom, array.right, array.top))
    check_placements(placements)

    # Draw the risers between the arrays that share a net
    for net, x in risers.items():
        ys = riser_spans[net]
        tcl.paint("metal3", x - RISER // 2, min(ys) - RISER // 2, x + RISER // 2, max(ys) + RISER // 2)
        labels.setdefault(net, ("metal3", x - RISER // 2, min(ys) - RISER // 2, x + RISER // 2,
                                min(ys) + RISER // 2))

    # Draw the inner ring on the body net
    tap, contact = ("nsubdiff", "nsubdiffcont") if cell.well == "nwell" else ("psubdiff", "psubdiffcont")
    _tap_ring(tcl, ring, tap, contact)

    # Run a tap across the ring between arrays, so no diffusion stands farther than the latch-up distance from one
    for lower, upper in zip(arrays, arrays[1:]):
        middle = (lower.top + upper.bottom) // 2
        low, high = middle - RING // 2, middle + RING // 2
        inset = (RING - CONTACT) // 2
        tcl.paint(tap, ring[0], low, ring[2], high)
        tcl.paint(contact, ring[0] + RING + TAP_CLEAR, low + inset, ring[2] - RING - TAP_CLEAR, high - inset)
        tcl.paint("li", ring[0], low, ring[2], high)

    # Tie each dummy through both its strips to the inner ring at the row's middle
    for array in arrays:
        for side, row in array.rows.items():
            low, high = array.row_span[side]
            middle = (low + high) // 2
            left, right = row.dummies
            tcl.paint("li", ring[0] + RING // 2, middle - LI_JUMPER // 2, left.inner + CONTACT // 2,
                      middle + LI_JUMPER // 2)
            tcl.paint("li", right.inner - CONTACT // 2, middle - LI_JUMPER // 2, ring[2] - RING // 2,
                      middle + LI_JUMPER // 2)
    outline = ring

    # Draw the well and the outer p-tap ring of a PMOS cell
    if cell.well == "nwell":
        well = (ring[0] - WELL_ENCLOSURE, ring[1] - WELL_ENCLOSURE, ring[2] + WELL_ENCLOSURE, ring[3] + WELL_ENCLOSURE)
        tcl.paint("nwell", *well)
        outline = (well[0] - PTAP_SPACING - RING, well[1] - PTAP_SPACING - RING,
                   well[2] + PTAP_SPACING + RING, well[3] + PTAP_SPACING + RING)
        _tap_ring(tcl, outline, "psubdiff", "psubdiffcont")

    # Label the ports on metal
    middle = (outline[1] + outline[3]) // 2
    ring_net = cell.substrate
    labels.setdefault(ring_net, ("metal1", outline[0], middle - BUS, outline[0] + RING, middle + BUS))
    for port in cell.ports:
        if port not in labels:
            raise LayoutError(f"{cell.name}: the port {port} has no metal to carry its label")
        tcl.label(port, *labels[port])

    # Write the views
    tcl.emit("select top cell")
    tcl.emit("writeall force")
    tcl.emit(f"gds write {gds_name}")
    tcl.emit("quit -noprompt")
    width = outline[2] - outline[0]
    height = outline[3] - outline[1]
    fingers = sum(len(row.fingers) for array in arrays for row in array.rows.values())
    dummies = sum(len(row.dummies) for array in arrays for row in array.rows.values())
    return Drawing(tcl.text(), tuple(value / 1000 for value in outline), width * height / 1e6, fingers, dummies)


def _tap_ring(tcl, ring, tap, contact):
    tcl.ring(tap, *ring, RING)
    tcl.ring_contacts(contact, *ring, RING)
    tcl.ring("li", *ring, RING)
    tcl.ring_contacts("mcon", *ring, RING)
    tcl.ring("metal1", *ring, RING)


def _draw_array(tcl, array, index, risers, riser_spans, labels, body, ring):
    """Draw one array with its channel, gate buses and connections to the risers; return its left edge."""
    geometry = array.geometry
    w = array.w
    half = STRIP // 2

    # Place the rows around the channel
    bottom_low = array.bottom + array.gate_stack("bottom")
    bottom_high = bottom_low + w
    top_low = bottom_high + array.channel()
    top_high = top_low + w
    array.row_span = {"top": (top_low, top_high), "bottom": (bottom_low, bottom_high)}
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
        labels.setdefault(net, ("metal2", channel_left, top - BUS, channel_left + 2 * BUS, top))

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
            labels.setdefault(net, ("metal1", left, low_bus, left + 2 * BUS, high_bus))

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
