# Guard-ring test layouts

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 0.005

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

CUT = 0.17
CUT_PITCH = 0.5
TAP_WIDTH = 0.34
IMPLANT_ENCLOSURE = 0.125

# Boxes (left, bottom, right, top) in um
NWELL_BOX = (-5.7, -4.0, 5.7, 4.0)
NTAP_OUTER = (-4.0, -3.0, 4.0, 3.0)
PTAP_OUTER = (-7.0, -5.5, 7.0, 5.5)
PAIR_X = (-1.5, 1.5)
# Gate place inside the well but outside the n-tap ring
OUTSIDE_NTAP_X = 4.8

# NMOS cell, with no well
NMOS_X = (-1.5, 1.5)
NMOS_RING_OUTER = (-4.0, -3.0, 4.0, 3.0)
# Gate place just clear of the NMOS ring and its implant, used on either side
OUTSIDE_NMOS_RING_X = 5.5

# NMOS devices below the pair, inside or outside an outer p-tap ring around both
MIXED_OUTER = (-9.0, -11.5, 9.0, 7.5)
MIXED_NMOS_Y = -8.5
OUTSIDE_MIXED_Y = -13.5

# Left edge of the cut that starts a contact-free stretch
STRETCH_START = -1.0


@dataclass(frozen=True)
class PairCase:
    """One synthetic layout; the defaults give a good pair."""

    gate_xs: tuple = PAIR_X
    ntap_gap: bool = False
    ptap_gap: bool = False
    ntap_cuts: bool = True
    ptap_cuts: bool = True
    # Give the bottom side of "ntap" or "ptap" a contact-free stretch of this length in um
    stretch: tuple = None
    top: str = "pair"


@dataclass(frozen=True)
class NmosCase:
    """One synthetic NMOS layout in one p-tap ring; the defaults give a good cell."""

    gate_xs: tuple = NMOS_X
    gap: bool = False
    cuts: bool = True
    # Give the bottom side of the ring a contact-free stretch of this length in um
    stretch: float = None
    top: str = "nmos"


@dataclass(frozen=True)
class MixedCase:
    """A pair with its rings beside NMOS devices; the defaults put both in an outer p-tap ring."""

    pair: PairCase = PairCase(top="mixed")
    nmos_outside: bool = False


def to_dbu(value):
    return int(round(value / DBU))


def box(left, bottom, right, top):
    return db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))


def cut_at(x, y):
    """A licon1 cut centered on (x, y) um."""
    half = CUT / 2
    return box(x - half, y - half, x + half, y + half)


def snap(value):
    return round(value / GRID) * GRID


def ring_region(outer):
    """A TAP_WIDTH wide rectangular ring with the given outer box."""
    left, bottom, right, top = outer
    inner = (left + TAP_WIDTH, bottom + TAP_WIDTH, right - TAP_WIDTH, top - TAP_WIDTH)
    return db.Region(box(*outer)) - db.Region(box(*inner))


def side_positions(start, end):
    """Cut centers from start to end, both included, at most CUT_PITCH apart."""
    count = max(1, math.ceil((end - start) / CUT_PITCH))
    return [snap(start + (end - start) * i / count) for i in range(count + 1)]


def ring_cuts(outer, stretch_length=None):
    """licon1 cuts along the centerline of the ring with outer box outer."""
    half = TAP_WIDTH / 2
    left, bottom, right, top = outer
    left, bottom, right, top = left + half, bottom + half, right - half, top - half
    centers = set()
    for x in side_positions(left, right):
        centers.add((x, bottom))
        centers.add((x, top))
    for y in side_positions(bottom, top):
        centers.add((left, y))
        centers.add((right, y))
    if stretch_length is not None:
        start = STRETCH_START
        end = STRETCH_START + stretch_length
        centers = {
            (x, y)
            for x, y in centers
            if y != bottom or x + CUT / 2 < start - CUT or x - CUT / 2 > end + CUT
        }
        centers.add((start - CUT / 2, bottom))
        centers.add((end + CUT / 2, bottom))
    return [cut_at(x, y) for x, y in sorted(centers)]


def gap_slot(outer):
    """A one-grid slot across the right side of the ring, at mid height."""
    left, bottom, right, top = outer
    mid = snap((bottom + top) / 2)
    return db.Region(box(right - TAP_WIDTH - 0.1, mid, right + 0.1, mid + GRID))


def make_pfet(layout):
    """A pfet subcell: p+ diffusion, a poly gate across it, two contacts."""
    cell = layout.create_cell("pfet")
    cell.shapes(layout.layer(*DIFF)).insert(box(-0.6, -1.0, 0.6, 1.0))
    cell.shapes(layout.layer(*PSDM)).insert(box(-0.725, -1.125, 0.725, 1.125))
    cell.shapes(layout.layer(*POLY)).insert(box(-0.15, -1.3, 0.15, 1.3))
    cuts = cell.shapes(layout.layer(*LICON1))
    cuts.insert(cut_at(-0.4, 0.0))
    cuts.insert(cut_at(0.4, 0.0))
    return cell


def make_nfet(layout):
    """An nfet subcell: n+ diffusion, a poly gate across it, two contacts."""
    cell = layout.create_cell("nfet")
    cell.shapes(layout.layer(*DIFF)).insert(box(-0.6, -1.0, 0.6, 1.0))
    cell.shapes(layout.layer(*NSDM)).insert(box(-0.725, -1.125, 0.725, 1.125))
    cell.shapes(layout.layer(*POLY)).insert(box(-0.15, -1.3, 0.15, 1.3))
    cuts = cell.shapes(layout.layer(*LICON1))
    cuts.insert(cut_at(-0.4, 0.0))
    cuts.insert(cut_at(0.4, 0.0))
    return cell


def place(top, device, xs, y=0.0):
    """Place one instance of device at each x, all at height y, in um."""
    for x in xs:
        trans = db.Trans(db.Vector(to_dbu(x), to_dbu(y)))
        top.insert(db.CellInstArray(device.cell_index(), trans))


def add_ring(layout, top, outer, implant, gap, cuts, stretch_length):
    tap = ring_region(outer)
    if gap:
        slot = gap_slot(outer)
        tap -= slot
    top.shapes(layout.layer(*TAP)).insert(tap)
    top.shapes(layout.layer(*implant)).insert(
        ring_region(outer).sized(to_dbu(IMPLANT_ENCLOSURE))
    )
    if cuts:
        licon = db.Region()
        for cut in ring_cuts(outer, stretch_length):
            licon.insert(cut)
        if gap:
            licon = licon.not_interacting(slot)
        top.shapes(layout.layer(*LICON1)).insert(licon)


def build_pair(case=PairCase(), layout=None):
    """Build case into layout (a new one by default); return the layout."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = DBU
    top = layout.create_cell(case.top)
    if case.gate_xs:
        place(top, make_pfet(layout), case.gate_xs)
    top.shapes(layout.layer(*NWELL)).insert(box(*NWELL_BOX))
    stretch_ring, stretch_length = case.stretch or (None, None)
    add_ring(
        layout, top, NTAP_OUTER, NSDM, case.ntap_gap, case.ntap_cuts,
        stretch_length if stretch_ring == "ntap" else None,
    )
    add_ring(
        layout, top, PTAP_OUTER, PSDM, case.ptap_gap, case.ptap_cuts,
        stretch_length if stretch_ring == "ptap" else None,
    )
    return layout


def build_nmos(case=NmosCase()):
    """Build case into a new layout; return the layout."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(case.top)
    if case.gate_xs:
        place(top, make_nfet(layout), case.gate_xs)
    add_ring(layout, top, NMOS_RING_OUTER, PSDM, case.gap, case.cuts, case.stretch)
    return layout


def build_mixed(case=MixedCase()):
    """Build case into a new layout; return the layout."""
    layout = build_pair(case.pair)
    top = layout.cell(case.pair.top)
    y = OUTSIDE_MIXED_Y if case.nmos_outside else MIXED_NMOS_Y
    place(top, make_nfet(layout), NMOS_X, y)
    add_ring(layout, top, MIXED_OUTER, PSDM, False, True, None)
    return layout


def write_layout(path, layout):
    path = Path(path)
    layout.write(str(path))
    return path


def write_pair(path, case=PairCase()):
    """Write case as a GDS file at path; return the path."""
    return write_layout(path, build_pair(case))


def write_nmos(path, case=NmosCase()):
    """Write case as a GDS file at path; return the path."""
    return write_layout(path, build_nmos(case))


def write_mixed(path, case=MixedCase()):
    """Write case as a GDS file at path; return the path."""
    return write_layout(path, build_mixed(case))


def write_two_tops(path):
    """A good pair next to an unrelated second top cell."""
    layout = build_pair(PairCase())
    stray = layout.create_cell("stray")
    stray.shapes(layout.layer(*POLY)).insert(box(0.0, 0.0, 1.0, 1.0))
    return write_layout(path, layout)


# Two regions side by side, centered at -REGION_X and +REGION_X
REGION_X = 8.0
SHARED_PTAP_OUTER = (-15.5, -5.5, 15.5, 5.5)

# NMOS ring to the right of a PMOS region at x = 0, apart or sharing the p-tap ring's right side
NMOS_BESIDE_X = 12.0
NMOS_ABUT_X = PTAP_OUTER[2] - TAP_WIDTH - NMOS_RING_OUTER[0]

# One wide well with two n-tap rings side by side
WIDE_NWELL_BOX = (-10.0, -4.0, 10.0, 4.0)
SPLIT_NTAP_OUTERS = ((-9.0, -3.0, -1.0, 3.0), (1.0, -3.0, 9.0, 3.0))
SPLIT_GATE_X = (-5.0, 5.0)
WIDE_PTAP_OUTER = (-11.3, -5.5, 11.3, 5.5)

# A well in the hole of another well's n-tap ring
OUTER_NWELL_BOX = (-9.0, -7.0, 9.0, 7.0)
OUTER_NWELL_HOLE = (-4.5, -3.5, 4.5, 3.5)
OUTER_NTAP_OUTER = (-8.5, -6.5, 8.5, 6.5)
OUTER_GATE_X = (-6.5, 6.5)
OUTER_PTAP_OUTER = (-10.5, -8.5, 10.5, 8.5)
INNER_NWELL_BOX = (-3.5, -2.5, 3.5, 2.5)
INNER_NTAP_OUTER = (-3.0, -2.0, 3.0, 2.0)
INNER_PTAP_OUTER = (-4.3, -3.3, 4.3, 3.3)

# Two NMOS rings side by side, centered at -NMOS_PAIR_X and +NMOS_PAIR_X
NMOS_PAIR_X = 6.0
# Gate places between the two NMOS rings and beyond the right one
BETWEEN_NMOS_RINGS_X = 0.0
BEYOND_NMOS_RINGS_X = 12.0

# NMOS rings nested around the same gates
NESTED_NMOS_OUTER = (-6.0, -5.0, 6.0, 5.0)

# MIM capacitor layers
CAPM = (89, 44)
MET3 = (70, 20)
MET4 = (71, 20)


@dataclass(frozen=True)
class Ring:
    """A tap ring with its outer box in um."""

    outer: tuple
    cuts: bool = True
    gap: bool = False


@dataclass(frozen=True)
class Well:
    """An n-well with PMOS gates on y = 0 and the n-tap rings drawn in it."""

    box: tuple = NWELL_BOX
    gate_xs: tuple = PAIR_X
    holes: tuple = ()
    ntap_rings: tuple = (Ring(NTAP_OUTER),)


@dataclass(frozen=True)
class Cell:
    """Wells, p-tap rings and NMOS gates in one top cell, drawn in order or reversed, mirrored in x or not."""

    wells: tuple = ()
    ptap_rings: tuple = ()
    nmos_at: tuple = ()
    reverse: bool = False
    mirror: bool = False
    top: str = "cell"


def shifted(outer, dx):
    left, bottom, right, top = outer
    return (left + dx, bottom, right + dx, top)


def pmos_region(x, ntap=True, ntap_gap=False, gates=PAIR_X):
    """A well at x with its gates and, if ntap, its n-tap ring."""
    rings = (Ring(shifted(NTAP_OUTER, x), gap=ntap_gap),) if ntap else ()
    return Well(shifted(NWELL_BOX, x), tuple(x + gate for gate in gates), (), rings)


def gate_box(x, y=0.0):
    """The gate of a pfet or nfet placed at (x, y) um."""
    return (x - 0.15, y - 1.0, x + 0.15, y + 1.0)


def shown_box(outer, mirror=False):
    """The box as the check prints it, after the mirror of Cell."""
    left, bottom, right, top = outer
    if mirror:
        left, right = -right, -left
    return f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f})"


def build_cell(case):
    """Build case into a new layout; return the layout."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(case.top)
    pfet = make_pfet(layout) if case.wells else None
    nfet = make_nfet(layout) if case.nmos_at else None
    steps = []
    for well in case.wells:
        steps.append(lambda well=well: draw_well(layout, top, pfet, well))
    for ring in case.ptap_rings:
        steps.append(lambda ring=ring: add_ring(layout, top, ring.outer, PSDM, ring.gap, ring.cuts, None))
    for x, y in case.nmos_at:
        steps.append(lambda x=x, y=y: place(top, nfet, (x,), y))
    for step in reversed(steps) if case.reverse else steps:
        step()
    if case.mirror:
        top.transform(db.Trans(db.Trans.M90))
    return layout


def draw_well(layout, top, pfet, well):
    shape = db.Region(box(*well.box))
    for hole in well.holes:
        shape -= db.Region(box(*hole))
    top.shapes(layout.layer(*NWELL)).insert(shape)
    place(top, pfet, well.gate_xs)
    for ring in well.ntap_rings:
        add_ring(layout, top, ring.outer, NSDM, ring.gap, ring.cuts, None)


def write_cell(path, case):
    """Write case as a GDS file at path; return the path."""
    return write_layout(path, build_cell(case))


def write_mim(path):
    """A MIM capacitor with its plates and no device."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("mim")
    top.shapes(layout.layer(*CAPM)).insert(box(0.0, 0.0, 10.0, 10.0))
    top.shapes(layout.layer(*MET3)).insert(box(-1.0, -1.0, 11.0, 11.0))
    top.shapes(layout.layer(*MET4)).insert(box(0.5, 0.5, 9.5, 9.5))
    return write_layout(path, layout)
