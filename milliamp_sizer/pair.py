# Input pair cell ota_fc_pair

from dataclasses import dataclass

from .tables import DEVICES

CELL = "ota_fc_pair"
PORTS = ("INP", "INN", "D1", "D2", "TAIL", "VSS")
PAIR_DEVICES = ("M1", "M2")

# Geometry of the kit's pfet generator with guard 0, in nm
STRIP = 290
CONTACT = 170
CONTACT_INSET = 60
GATE_OFFSET = 180
POLYCONT_LOW = 235
POLYCONT_HIGH = 405

# Routing, in nm
BUS = 400
BUS_GAP = 300
CHANNEL_MARGIN = 500
VIA = 260
MCON = 170
LI_JUMPER = 300
GATE_BUS_GAP = 400
CONNECTOR_GAP = 600
RING = 500
RING_MARGIN = 600
WELL_ENCLOSURE = 300
PTAP_SPACING = 500
CORNER_CLEAR = 700


@dataclass(frozen=True)
class PairParams:
    finger_w_um: float = 10.0
    l_um: float = 1.0
    fingers: int = 16
    model: str = "pfet_01v8"

    def validate(self, layout=True):
        """Refuse a size the schematic cannot hold, or with layout=True one the generator cannot draw."""
        if self.model not in DEVICES:
            raise ValueError(f"model must be one of {', '.join(DEVICES)}, got {self.model!r}")
        if layout and DEVICES[self.model].polarity > 0:
            raise ValueError(f"the layout draws a PMOS pair in an n-well and cannot draw {self.model}")
        if self.fingers < 4 or self.fingers % 4:
            raise ValueError(f"fingers must be a multiple of 4 and at least 4, got {self.fingers}")
        shortest = DEVICES[self.model].lengths_um[0]
        if self.l_um < shortest:
            raise ValueError(f"l_um must be at least the kit's {shortest} um for {self.model}, got {self.l_um}")
        if layout and self.l_um < 0.5:
            raise ValueError(f"l_um must be at least 0.5 for the gate contacts to fit, got {self.l_um}")
        if self.finger_w_um < 1.0:
            raise ValueError(f"finger_w_um must be at least 1.0, got {self.finger_w_um}")
        for name, value in (("finger_w_um", self.finger_w_um), ("l_um", self.l_um)):
            if abs(value * 100 - round(value * 100)) > 1e-6:
                raise ValueError(f"{name} must be on a 0.01 um grid, got {value}")
        return self

    @property
    def kit_model(self):
        return DEVICES[self.model].model

    @property
    def w_nm(self):
        return int(round(self.finger_w_um * 1000))

    @property
    def l_nm(self):
        return int(round(self.l_um * 1000))

    @property
    def units_per_row(self):
        return self.fingers // 2


def params_from_sizing(sizing):
    """Return the pair geometry and model of M1 in a sizing."""
    try:
        first = sizing["devices"]["M1"]
        second = sizing["devices"]["M2"]
        fingers = int(first["fingers"])
        params = PairParams(finger_w_um=round(first["w_um"] / fingers, 4), l_um=first["l_um"], fingers=fingers,
                            model=first["model"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ValueError(f"the sizing gives no input pair M1: {error!r}") from None
    if (second["w_um"], second["l_um"], second["fingers"]) != (first["w_um"], first["l_um"], first["fingers"]):
        raise ValueError("the sizing gives M1 and M2 different sizes, which the common-centroid pair cannot draw")
    if second.get("model") != first["model"]:
        raise ValueError(f"the sizing gives M1 a {first['model']} and M2 a {second.get('model')}, "
                         "which one pair cell cannot hold")
    return params.validate(layout=False)


def row_patterns(units):
    """Return the unit letters of the top and bottom rows (ABBA over BAAB)."""
    top = "".join("ABBA"[k % 4] for k in range(units))
    bottom = "".join("B" if letter == "A" else "A" for letter in top)
    return top, bottom


def schematic(params):
    """Return the SPICE schematic of the pair, one instance a finger."""
    params.validate(layout=False)
    w = params.finger_w_um
    l = params.l_um

    # Give each finger half of every strip it shares, gate edge included
    area = w * STRIP / 2000
    perimeter = w + STRIP / 1000
    lines = [
        f"* {CELL}: input pair of {params.kit_model}, {params.fingers} fingers of {w:g}/{l:g} um per device",
        "* Written by milliamp_sizer.pair from the same parameters as the layout.",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    for device, drain, gate in (("M1", "D1", "INP"), ("M2", "D2", "INN")):
        for finger in range(params.fingers):
            lines.append(
                f"X{device}_{finger} {drain} {gate} TAIL TAIL {params.kit_model} L={l:g} W={w:g} nf=1 "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
            )
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def _um(value):
    return f"{value / 1000:.3f}um"


class _Tcl:
    def __init__(self):
        self.lines = []
        self.outline = None

    def emit(self, line):
        self.lines.append(line)

    def box(self, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % 5:
                raise ValueError(f"coordinate {value} nm is off the 5 nm grid")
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

    def mcon(self, x, y):
        self.paint("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)

    def label(self, name, layer, x1, y1, x2, y2):
        self.box(x1, y1, x2, y2)
        self.emit(f"label {name} c {layer}")
        self.emit("port make")

    def text(self):
        return "\n".join(self.lines) + "\n"


def layout_tcl(params, gds_name=f"{CELL}.gds"):
    """Return the Magic Tcl script that draws the pair and writes its GDS."""
    return _draw(params, gds_name).text()


def outline(params):
    """Return the planned outer edge of the p-tap ring as (left, bottom, right, top) in um."""
    return tuple(value / 1000 for value in _draw(params, f"{CELL}.gds").outline)


def _draw(params, gds_name):
    params.validate()
    w = params.w_nm
    pitch = params.l_nm + STRIP
    units = params.units_per_row
    top_row, bottom_row = row_patterns(units)
    tcl = _Tcl()

    # Make the device cells
    tcl.emit("drc off")
    tcl.emit(f"load {CELL}")
    generator = f"magic::gencell_makecell sky130::{params.kit_model}"
    common = f"w {params.finger_w_um:g} l {params.l_um:g} guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 1"
    tcl.emit(f"set unit_top [{generator} nf 2 topc 1 botc 0 {common}]")
    tcl.emit(f"set unit_bottom [{generator} nf 2 topc 0 botc 1 {common}]")
    tcl.emit(f"set dummy_top [{generator} nf 1 topc 1 botc 0 {common}]")
    tcl.emit(f"set dummy_bottom [{generator} nf 1 topc 0 botc 1 {common}]")
    tcl.emit(f"load {CELL}")

    # Place rows, top row above the drain channel
    channel = 2 * CHANNEL_MARGIN + 5 * BUS + 4 * BUS_GAP
    bottom_low = 0
    bottom_high = w
    top_low = bottom_high + channel
    top_high = top_low + w
    rows = (
        ("top", top_row, top_low, top_high, top_low + w // 2 + GATE_OFFSET),
        ("bottom", bottom_row, bottom_low, bottom_high, bottom_low + w // 2 - GATE_OFFSET),
    )
    tcl.emit("box 0 0 0 0")
    for side, pattern, low, high, origin_y in rows:
        for unit in range(units):
            x = pitch + 2 * pitch * unit
            tcl.emit(f"getcell $unit_{side} child 0 0 parent {_um(x)} {_um(origin_y)}")
        for x in (-pitch // 2, (2 * units) * pitch + pitch // 2):
            tcl.emit(f"getcell $dummy_{side} child 0 0 parent {_um(x)} {_um(origin_y)}")

    # Name the strips of each row
    def strip_nets(pattern):
        nets = {-1: "TAIL", 2 * units + 1: "TAIL"}
        for unit, letter in enumerate(pattern):
            nets[2 * unit] = "TAIL"
            nets[2 * unit + 1] = "D1" if letter == "A" else "D2"
        nets[2 * units] = "TAIL"
        return nets

    top_nets = strip_nets(top_row)
    bottom_nets = strip_nets(bottom_row)

    # Place the channel buses, top to bottom
    bus_names = ("D1a", "D2a", "TAIL", "D1b", "D2b")
    bus_top = {}
    for index, name in enumerate(bus_names):
        bus_top[name] = top_low - CHANNEL_MARGIN - index * (BUS + BUS_GAP)
    top_bus = {"D1": "D1a", "D2": "D2a"}
    bottom_bus = {"D1": "D1b", "D2": "D2b"}

    # Cover every strip with metal1 and drop it to its bus
    half = STRIP // 2
    for strip in range(-1, 2 * units + 2):
        x = strip * pitch
        top_net = top_nets[strip]
        bottom_net = bottom_nets[strip]
        for low, high in ((top_low, top_high), (bottom_low, bottom_high)):
            tcl.paint("metal1", x - half, low, x + half, high)
            tcl.paint("mcon", x - CONTACT // 2, low + CONTACT_INSET, x + CONTACT // 2, high - CONTACT_INSET)
        if top_net == "TAIL":
            assert bottom_net == "TAIL"
            tcl.paint("metal1", x - half, bottom_high, x + half, top_low)
            tcl.via(x, bus_top["TAIL"] - BUS // 2)
            continue
        bus = top_bus[top_net]
        tcl.paint("metal1", x - half, bus_top[bus] - BUS, x + half, top_low)
        tcl.via(x, bus_top[bus] - BUS // 2)
        bus = bottom_bus[bottom_net]
        tcl.paint("metal1", x - half, bottom_high, x + half, bus_top[bus])
        tcl.via(x, bus_top[bus] - BUS // 2)

    # Join the drain buses at the ends of the channel
    array_left = -pitch - half
    array_right = (2 * units + 1) * pitch + half
    d1_left = array_left - CHANNEL_MARGIN - BUS
    d2_right = array_right + CHANNEL_MARGIN + BUS
    for name in bus_names:
        tcl.paint("metal2", d1_left, bus_top[name] - BUS, d2_right, bus_top[name])
    tcl.paint("metal1", d1_left, bus_top["D1b"] - BUS, d1_left + BUS, bus_top["D1a"])
    tcl.via(d1_left + BUS // 2, bus_top["D1a"] - BUS // 2)
    tcl.via(d1_left + BUS // 2, bus_top["D1b"] - BUS // 2)
    tcl.paint("metal1", d2_right - BUS, bus_top["D2b"] - BUS, d2_right, bus_top["D2a"])
    tcl.via(d2_right - BUS // 2, bus_top["D2a"] - BUS // 2)
    tcl.via(d2_right - BUS // 2, bus_top["D2b"] - BUS // 2)

    # Place the gate buses outside each row
    inp_left = d1_left - CONNECTOR_GAP - BUS
    inn_right = d2_right + CONNECTOR_GAP + BUS
    gate_span = params.l_nm + half
    gate_buses = {}
    for side, pattern, low, high in (("top", top_row, top_low, top_high), ("bottom", bottom_row, bottom_low, bottom_high)):
        sign = 1 if side == "top" else -1
        edge = high if side == "top" else low
        contact_near = edge + sign * POLYCONT_LOW
        contact_far = edge + sign * POLYCONT_HIGH
        inner = sorted((contact_far + sign * GATE_BUS_GAP, contact_far + sign * (GATE_BUS_GAP + BUS)))
        outer_start = contact_far + sign * (GATE_BUS_GAP + BUS + BUS_GAP)
        outer = sorted((outer_start, outer_start + sign * BUS))
        gate_buses[side] = {"INP": inner, "INN": outer}
        tcl.paint("metal1", inp_left, inner[0], array_right, inner[1])
        tcl.paint("metal1", array_left, outer[0], inn_right, outer[1])

        # Join each unit's two gate contacts and run a stub to its bus
        for unit, letter in enumerate(pattern):
            x = pitch + 2 * pitch * unit
            tcl.paint("li", x - gate_span, contact_near, x + gate_span, contact_far)
            bus = inner if letter == "A" else outer
            middle = (bus[0] + bus[1]) // 2
            tcl.paint("li", x - MCON // 2, contact_near, x + MCON // 2, middle + sign * MCON // 2)
            tcl.mcon(x, middle)

        # Tie each dummy's gate to its outer strip
        inside = edge - sign * (CONTACT_INSET + 40)
        for dummy_x, strip_x in ((-pitch // 2, -pitch), ((2 * units) * pitch + pitch // 2, (2 * units + 1) * pitch)):
            tcl.paint("li", strip_x - CONTACT // 2, inside, strip_x + CONTACT // 2, contact_far)
            tcl.paint("li", min(strip_x - CONTACT // 2, dummy_x), contact_near,
                      max(strip_x + CONTACT // 2, dummy_x), contact_far)

    # Join the two rows' gate buses
    for name, x_low, x_high in (("INP", inp_left, inp_left + BUS), ("INN", inn_right - BUS, inn_right)):
        ys = [sum(gate_buses[side][name]) // 2 for side in ("top", "bottom")]
        tcl.paint("metal2", x_low, min(ys) - BUS // 2, x_high, max(ys) + BUS // 2)
        for y in ys:
            tcl.via((x_low + x_high) // 2, y)

    # Draw the n-tap ring on TAIL inside the pair's well
    content_left = inp_left
    content_right = inn_right
    content_bottom = gate_buses["bottom"]["INN"][0]
    content_top = gate_buses["top"]["INN"][1]
    ring_left = content_left - RING_MARGIN - RING
    ring_right = content_right + RING_MARGIN + RING
    ring_bottom = content_bottom - RING_MARGIN - RING
    ring_top = content_top + RING_MARGIN + RING
    tcl.ring("nsubdiff", ring_left, ring_bottom, ring_right, ring_top, RING)
    tcl.ring_contacts("nsubdiffcont", ring_left, ring_bottom, ring_right, ring_top, RING)
    tcl.ring("li", ring_left, ring_bottom, ring_right, ring_top, RING)

    # Tie the outer dummy strips to the n-tap ring
    for low, high in ((top_low, top_high), (bottom_low, bottom_high)):
        middle = (low + high) // 2
        tcl.paint("li", ring_left + RING // 2, middle - LI_JUMPER // 2, -pitch, middle + LI_JUMPER // 2)
        tcl.paint("li", (2 * units + 1) * pitch, middle - LI_JUMPER // 2, ring_right - RING // 2, middle + LI_JUMPER // 2)

    # Draw the well and the p-tap ring on VSS
    well = (ring_left - WELL_ENCLOSURE, ring_bottom - WELL_ENCLOSURE, ring_right + WELL_ENCLOSURE, ring_top + WELL_ENCLOSURE)
    tcl.paint("nwell", *well)
    outer_left = well[0] - PTAP_SPACING - RING
    outer_bottom = well[1] - PTAP_SPACING - RING
    outer_right = well[2] + PTAP_SPACING + RING
    outer_top = well[3] + PTAP_SPACING + RING
    tcl.ring("psubdiff", outer_left, outer_bottom, outer_right, outer_top, RING)
    tcl.ring_contacts("psubdiffcont", outer_left, outer_bottom, outer_right, outer_top, RING)
    tcl.ring("li", outer_left, outer_bottom, outer_right, outer_top, RING)
    tcl.ring_contacts("mcon", outer_left, outer_bottom, outer_right, outer_top, RING)
    tcl.ring("metal1", outer_left, outer_bottom, outer_right, outer_top, RING)
    tcl.outline = (outer_left, outer_bottom, outer_right, outer_top)

    # Label the ports on metal
    inp = gate_buses["top"]["INP"]
    inn = gate_buses["top"]["INN"]
    centre = units * pitch
    tcl.label("INP", "metal1", centre - BUS, min(inp), centre + BUS, max(inp))
    tcl.label("INN", "metal1", centre - BUS, min(inn), centre + BUS, max(inn))
    for port, bus in (("D1", "D1a"), ("D2", "D2a"), ("TAIL", "TAIL")):
        tcl.label(port, "metal2", centre - BUS, bus_top[bus] - BUS, centre + BUS, bus_top[bus])
    middle = (outer_bottom + outer_top) // 2
    tcl.label("VSS", "metal1", outer_left, middle - BUS, outer_left + RING, middle + BUS)

    # Write the views
    tcl.emit("select top cell")
    tcl.emit("writeall force")
    tcl.emit(f"gds write {gds_name}")
    tcl.emit("quit -noprompt")
    return tcl
