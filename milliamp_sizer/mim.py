# Layout engine of MIM capacitor arrays

import math
from dataclasses import dataclass

from .layout import Capacitor, Drawing, LayoutError, Placement, Tcl, check_placements, validate

GENERATOR = "sky130::sky130_fd_pr__cap_mim_m3_1"

# Geometry of the kit's one-unit generator cell around its MIM layer, in nm
BOTTOM_SURROUND = 200
CONTACT_REACH = 1660
TOP_INSET = 195
CONTACT_STRIP_INSET = 20

# Kit rules, in nm
CAPM_SPACING = 840
M4_SPACING = 300
M4_WIDE_SPACING = 400

# Space the cells on one shared metal3 bottom plate, where capm.2b's 1.2 um between separate plates does not apply.
# Each cell's bottom-plate contact on metal4 faces the next column's top plate, which is wide metal.
ROW_GAP = CAPM_SPACING - 2 * BOTTOM_SURROUND
COLUMN_GAP = max(0, M4_WIDE_SPACING - CONTACT_STRIP_INSET - BOTTOM_SURROUND - TOP_INSET)

# Top-plate wiring, in nm
STRAP = 1000
BUS = 1000
BUS_GAP = M4_SPACING
TAB = 1000


@dataclass(frozen=True)
class Unit:
    """One placed generator cell: its capacitor, its generator cell's index, its slot and its box."""

    capacitor: Capacitor
    generator: int
    row: int
    column: int
    box: Placement

    @property
    def mim(self):
        return (self.box.left + BOTTOM_SURROUND, self.box.bottom + BOTTOM_SURROUND,
                self.box.right - CONTACT_REACH, self.box.top - BOTTOM_SURROUND)

    @property
    def top_plate(self):
        left, bottom, right, top = self.mim
        return left + TOP_INSET, bottom + TOP_INSET, right - TOP_INSET, top - TOP_INSET


@dataclass(frozen=True)
class Plan:
    """Placed units and plate wiring of a MIM array, in nm from the bottom plate's lower left corner."""

    sizes: tuple
    units: tuple
    columns: int
    rows: int
    sheet: tuple
    straps: tuple
    bus: tuple
    outline: tuple
    top: str
    bottom: str


def cell_size(w_um, l_um):
    """Return the width and height of the generator's cell of one unit, in nm."""
    return round(w_um * 1000) + BOTTOM_SURROUND + CONTACT_REACH, round(l_um * 1000) + 2 * BOTTOM_SURROUND


def check(cell):
    """Refuse a cell that the MIM array cannot draw, naming the cause."""
    validate(cell)
    if not cell.capacitors:
        raise LayoutError(f"{cell.name} has no MIM units to draw")
    others = [part.name for part in cell.devices + cell.resistors]
    if others:
        raise LayoutError(f"{cell.name}: the MIM array draws capacitors only, but the cell also holds "
                          f"{', '.join(others)}")
    first = cell.capacitors[0]
    for part in cell.capacitors:
        if (part.top, part.bottom) != (first.top, first.bottom):
            raise LayoutError(f"{cell.name}: {part.name} joins {part.top} and {part.bottom}, but the array ties "
                              f"every top plate to {first.top} and every bottom plate to {first.bottom}")
    if first.top == first.bottom:
        raise LayoutError(f"{cell.name}: {first.name} has both plates on {first.top}")
    plates = {first.top, first.bottom}
    for port in cell.ports:
        if port not in plates:
            raise LayoutError(f"{cell.name}: the port {port} has no plate to carry its label")
    for net in (first.top, first.bottom):
        if net not in cell.ports:
            raise LayoutError(f"{cell.name}: the plate net {net} is no port of the cell")
    return cell


def plan(cell):
    """Place a cell's units in a near-square array on one bottom plate and run the top-plate wiring."""
    check(cell)
    parts = cell.capacitors
    sizes = []
    for part in parts:
        if (part.w_um, part.l_um) not in sizes:
            sizes.append((part.w_um, part.l_um))
    columns = math.ceil(math.sqrt(len(parts)))
    rows = math.ceil(len(parts) / columns)

    # Size each column and row to its largest cell
    widths = [0] * columns
    heights = [0] * rows
    for index, part in enumerate(parts):
        width, height = cell_size(part.w_um, part.l_um)
        row, column = divmod(index, columns)
        widths[column] = max(widths[column], width)
        heights[row] = max(heights[row], height)
    lefts = [sum(widths[:column]) + column * COLUMN_GAP for column in range(columns)]
    bottoms = [sum(heights[:row]) + row * ROW_GAP for row in range(rows)]

    # Align each cell with its slot's lower left corner, so one strap fits every top plate of a column
    units = []
    for index, part in enumerate(parts):
        width, height = cell_size(part.w_um, part.l_um)
        row, column = divmod(index, columns)
        box = Placement(part.name, lefts[column], bottoms[row], lefts[column] + width, bottoms[row] + height)
        units.append(Unit(part, sizes.index((part.w_um, part.l_um)), row, column, box))
    check_placements([unit.box for unit in units])
    sheet = (0, 0, lefts[-1] + widths[-1], bottoms[-1] + heights[-1])

    # Run a strap down each column's top plates to a bus below the bottom plate, at the cell's bottom edge
    bus_bottom = -BUS_GAP - BUS
    straps = []
    for column in range(columns):
        members = [unit for unit in units if unit.column == column]
        left = members[0].top_plate[0]
        for unit in members:
            plate = unit.top_plate
            if plate[2] - left < STRAP:
                raise LayoutError(f"{cell.name}: the top plate of {unit.capacitor.name} is narrower than the "
                                  f"{STRAP / 1000:g} um strap")
        straps.append((left, bus_bottom, left + STRAP, members[-1].top_plate[3]))
    bus = (straps[0][0], bus_bottom, straps[-1][2], bus_bottom + BUS)
    outline = (0, bus_bottom, sheet[2], sheet[3])
    return Plan(tuple(sizes), tuple(units), columns, rows, sheet, tuple(straps), bus, outline, parts[0].top,
                parts[0].bottom)


def build(cell, gds_name=None):
    """Return the Drawing of a MIM array: the Magic Tcl script that draws it and writes its GDS."""
    array = plan(cell)
    gds_name = gds_name or f"{cell.name}.gds"
    tcl = Tcl()
    tcl.emit("drc off")
    tcl.emit(f"load {cell.name}")

    # Make one generator cell per distinct unit size
    for index, (w, l) in enumerate(array.sizes):
        tcl.emit(f"set unit_{index} [magic::gencell_makecell {GENERATOR} w {w:g} l {l:g} nx 1 ny 1 "
                 "dummy 0 square 0 ccov 100 bconnect 1 tconnect 1]")
    tcl.emit(f"load {cell.name}")
    tcl.emit("box 0 0 0 0")

    # Place every unit by its centre, which is the generator cell's origin
    for unit in array.units:
        box = unit.box
        x = (box.left + box.right) // 2
        y = (box.bottom + box.top) // 2
        tcl.emit(f"getcell $unit_{unit.generator} child 0 0 parent {x / 1000:.3f}um {y / 1000:.3f}um")

    # Share one bottom plate and join the top plates
    tcl.paint("metal3", *array.sheet)
    for strap in array.straps:
        tcl.paint("metal4", *strap)
    tcl.paint("metal4", *array.bus)

    # Bring the bottom plate down to the cell's bottom edge beside the bus, and on to metal1 there
    bottom = array.outline[1]
    tcl.paint("metal3", 0, bottom, TAB, 0)
    tcl.via2(TAB // 2, bottom + TAB // 2)
    tcl.paint("metal2", 0, bottom, TAB, bottom + TAB)
    tcl.via(TAB // 2, bottom + TAB // 2)
    tcl.paint("metal1", 0, bottom, TAB, bottom + TAB)

    # Label the ports at the bottom edge: the top plates on the bus, the bottom plate on its metal1 tab
    bus = array.bus
    pins = {array.top: ("metal4", bus[0], bus[1], bus[2], bus[3]),
            array.bottom: ("metal1", 0, bottom, TAB, bottom + TAB)}
    for port in cell.ports:
        tcl.label(port, *pins[port])

    # Write the views
    tcl.emit("select top cell")
    tcl.emit("writeall force")
    tcl.emit(f"gds write {gds_name}")
    tcl.emit("quit -noprompt")
    left, bottom, right, top = array.outline
    area = (right - left) * (top - bottom) / 1e6
    return Drawing(tcl.text(), tuple(value / 1000 for value in array.outline), area, len(array.units), 0,
                   {port: pins[port] for port in cell.ports})
