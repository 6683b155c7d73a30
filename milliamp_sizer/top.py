# Top level of ota_fc: floorplan and channel routing of its five cells

from dataclasses import dataclass

from . import cells, layout, mim
from .layout import Drawing, LayoutError, Placement, Tcl, check_placements

BLOCK = "ota_fc"

# Cells left to right: each shares its nets with its neighbours, and the input ports leave from the pair on the left
ORDER = ("ota_fc_pair", "ota_fc_nfold", "ota_fc_cap", "ota_fc_pload", "ota_fc_bias")

# Geometry, in nm: metal4 tracks in a channel under the row of cells, metal3 stubs down to them
CELL_GAP = 1000
TRACK = 500
TRACK_GAP = 500
CHANNEL_MARGIN = 600
STRAP = 2000
STUB = layout.RISER
VIA3 = 320
LABEL = 1000

# Nets whose tracks are placed first, top down: OUT meets the capacitor's bus above it, and the folding nodes and
# the mirror's two sides get neighbouring tracks
FIRST = ("OUT", "X", "F1", "F2")
SUPPLY = "VDD"
GROUND = "VSS"


@dataclass
class Stub:
    """A cell's pin that drops from the cell's bottom edge into the channel."""

    net: str
    cell: str
    x: int
    top: int
    layer: str


@dataclass
class Track:
    """One net's run along the channel, on metal4."""

    net: str
    left: int
    right: int
    index: int = 0
    bottom: int = 0

    @property
    def top(self):
        return self.bottom + TRACK


@dataclass
class Floorplan:
    """The placed cells, the channel's tracks and straps and the block's outline, in nm."""

    drawings: dict
    placements: dict
    origins: dict
    stubs: list
    tracks: dict
    row_bottom: int
    supply: tuple
    ground: tuple
    outline: tuple
    cell_area_um2: float = 0.0

    @property
    def area_um2(self):
        left, bottom, right, top = self.outline
        return (right - left) * (top - bottom) / 1e6


def cell_drawings(design):
    """Return the Drawing of each of the block's cells from the sizing, in the floorplan's order."""
    drawings = {}
    for name in ORDER:
        cell = cells.build(name, design)
        drawings[name] = mim.build(cell) if cell.capacitors else layout.build(cell)
    return drawings


def assign_tracks(tracks):
    """Give each track the first channel track, from the top, where it keeps TRACK_GAP from every other net's run."""
    order = [net for net in FIRST if net in tracks]
    order += sorted((net for net in tracks if net not in FIRST), key=lambda net: (tracks[net].left, net))
    taken = []
    for net in order:
        track = tracks[net]
        for index, runs in enumerate(taken):
            if all(track.right + TRACK_GAP <= other.left or other.right + TRACK_GAP <= track.left for other in runs):
                track.index = index
                runs.append(track)
                break
        else:
            track.index = len(taken)
            taken.append([track])
    return len(taken)


def plan(design, drawings=None):
    """Place the cells in one row over a channel and route every net between them on its tracks."""
    drawings = drawings or cell_drawings(design)

    # Place the cells left to right with their bottom edges on one line
    origins, placements = {}, {}
    x = 0
    row_bottom = 0
    for name in ORDER:
        left, bottom, right, top = (round(value * 1000) for value in drawings[name].outline)
        origins[name] = (x - left, row_bottom - bottom)
        placements[name] = Placement(name, x, row_bottom, x + right - left, row_bottom + top - bottom)
        x += right - left + CELL_GAP
    check_placements(list(placements.values()))
    width = max(placement.right for placement in placements.values())

    # Drop every pin but the ground ring's into the channel, under the block's net of its port
    stubs = []
    for name in ORDER:
        net_of = cells.CELLS[name]["ports"]
        dx, dy = origins[name]
        for port, (layer, x1, y1, x2, y2) in drawings[name].pins.items():
            net = net_of[port]
            if y1 + dy != row_bottom:
                raise LayoutError(f"{name}: the {port} pin ({x1 / 1000:g}, {y1 / 1000:g} um) does not lie on the "
                                  "cell's bottom edge")
            if net == GROUND:
                continue
            if layer not in ("metal3", "metal4"):
                raise LayoutError(f"{name}: the {port} pin is on {layer}; the channel takes metal3 and metal4")
            centre = (x1 + x2) // 2 + dx
            if layer == "metal4":
                centre = x1 + dx + TRACK // 2
            stubs.append(Stub(net, name, centre, y2 + dy, layer))

    # Run a track for each signal net over its stubs, the block's ports on to the left edge
    tracks = {}
    for stub in stubs:
        if stub.net == SUPPLY:
            continue
        track = tracks.setdefault(stub.net, Track(stub.net, stub.x - TRACK // 2, stub.x + TRACK // 2))
        track.left = min(track.left, stub.x - TRACK // 2)
        track.right = max(track.right, stub.x + TRACK // 2)
    for net in cells.BLOCK_PORTS:
        if net in tracks:
            tracks[net].left = 0
    missing = [net for net in cells.BLOCK_PORTS if net not in tracks and net not in (SUPPLY, GROUND)]
    if missing:
        raise LayoutError(f"no cell has a pin on the block's port(s) {', '.join(missing)}")
    count = assign_tracks(tracks)
    if tracks["OUT"].index:
        raise LayoutError("OUT is not on the channel's top track, so the capacitor's bus cannot reach it")
    first_top = row_bottom - CHANNEL_MARGIN
    for track in tracks.values():
        track.bottom = first_top - TRACK - track.index * (TRACK + TRACK_GAP)

    # Run the supply strap under the tracks and the ground strap along the cells' bottom edges
    supply_top = first_top - count * (TRACK + TRACK_GAP) - TRACK_GAP
    supply = (0, supply_top - STRAP, width, supply_top)
    ground = (0, row_bottom - STRAP, width, row_bottom)
    outline = (0, supply[1], width, max(placement.top for placement in placements.values()))
    cell_area = sum(drawing.area_um2 for drawing in drawings.values())
    return Floorplan(drawings, placements, origins, stubs, tracks, row_bottom, supply, ground, outline, cell_area)


def build(design, gds_name=f"{BLOCK}.gds", floor=None):
    """Return the Drawing of the block: the Magic Tcl script that places and routes its cells and writes its GDS."""
    floor = floor or plan(design)
    tcl = Tcl()
    tcl.emit("drc off")

    # Find each cell's saved views in its own build folder
    for name in ORDER:
        tcl.emit(f"addpath ../{name}")
    tcl.emit(f"load {BLOCK}")
    tcl.emit("box 0 0 0 0")

    # Place each cell under its instance name in the netlist
    for name in ORDER:
        dx, dy = floor.origins[name]
        tcl.emit(f"getcell {name} child 0 0 parent {layout._um(dx)} {layout._um(dy)}")
        tcl.emit(f"identify {cells.CELLS[name]['instance']}")

    # Draw the straps
    tcl.paint("metal4", *floor.supply)
    tcl.paint("metal1", *floor.ground)

    # Draw each track, and drop each stub to its track, or to the supply strap through a column of vias
    for track in floor.tracks.values():
        tcl.paint("metal4", track.left, track.bottom, track.right, track.top)
    for stub in floor.stubs:
        if stub.net == SUPPLY:
            low, high = floor.supply[1], floor.supply[3]
            via = (low + 100, high - 100)
        else:
            track = floor.tracks[stub.net]
            low, high = track.bottom, track.top
            middle = (low + high) // 2
            via = (middle - VIA3 // 2, middle + VIA3 // 2)
        half = (TRACK if stub.layer == "metal4" else STUB) // 2
        tcl.paint(stub.layer, stub.x - half, low, stub.x + half, stub.top)
        if stub.layer == "metal3":
            tcl.paint("via3", stub.x - VIA3 // 2, via[0], stub.x + VIA3 // 2, via[1])

    # Label the block's ports at its left edge, and each inner net at its track's left end
    pins = {SUPPLY: ("metal4", 0, floor.supply[1], LABEL, floor.supply[3]),
            GROUND: ("metal1", 0, floor.ground[1], LABEL, floor.ground[3])}
    for net, track in floor.tracks.items():
        box = (track.left, track.bottom, track.left + LABEL, track.top)
        if net in cells.BLOCK_PORTS:
            pins[net] = ("metal4", *box)
        else:
            tcl.box(*box)
            tcl.emit(f"label {net} c metal4")
    for port in cells.BLOCK_PORTS:
        tcl.label(port, *pins[port])

    # Write the top cell's views; each cell's own folder holds its views
    tcl.emit("select top cell")
    tcl.emit(f"save {BLOCK}")
    tcl.emit(f"gds write {gds_name}")
    tcl.emit("quit -noprompt")
    return Drawing(tcl.text(), tuple(value / 1000 for value in floor.outline), floor.area_um2,
                   sum(drawing.fingers for drawing in floor.drawings.values()),
                   sum(drawing.dummies for drawing in floor.drawings.values()), pins)
