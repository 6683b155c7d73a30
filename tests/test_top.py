# Tests of the top level of ota_fc: placement, channel tracks and pins

import json
from dataclasses import replace
from pathlib import Path

import pytest

from milliamp_sizer import cells, top
from milliamp_sizer.layout import Drawing, LayoutError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "ota_fc" / "sizing.json"
GDS = ROOT / "build" / "ota_fc" / "ota_fc.gds"


def sizing():
    assert SIZING.is_file(), f"{SIZING} missing: run make size first"
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def drawings():
    print("drawing the five cells from the default sizing")
    return top.cell_drawings(sizing())


def run(net, left, right):
    return top.Track(net, left, right)


# Track sharing

@pytest.mark.parametrize("gap, shared", [(top.TRACK_GAP, True), (top.TRACK_GAP - 1, False)])
def test_runs_share_a_track_only_a_full_gap_apart(gap, shared):
    # Put two runs exactly the gap apart, and one nm closer, in both orders
    for first, second in (("A", "B"), ("B", "A")):
        tracks = {first: run(first, 0, 1000), second: run(second, 1000 + gap, 3000)}
        count = top.assign_tracks(tracks)
        print(f"gap {gap} nm, {first} first: {count} track(s)")
        assert (count == 1) == shared
        assert tracks["A"].index != tracks["B"].index or shared


def test_first_nets_take_the_top_tracks_whatever_their_order():
    # Give OUT the right end of the channel and another net the left end of the same span, in both orders
    for names in (("OUT", "ZZ"), ("ZZ", "OUT")):
        tracks = {name: run(name, 0, 5000) for name in names}
        top.assign_tracks(tracks)
        print(f"{names}: OUT on track {tracks['OUT'].index}, ZZ on track {tracks['ZZ'].index}")
        assert tracks["OUT"].index == 0 and tracks["ZZ"].index == 1


# Floorplan of the default sizing

def test_default_floorplan(drawings):
    floor = top.plan(None, drawings)
    print(f"outline {floor.outline} nm, {floor.area_um2:.0f} um2 with {floor.cell_area_um2:.0f} um2 of cells")

    # Place the cells in the row's order, a gap apart, their bottom edges on one line
    placements = [floor.placements[name] for name in top.ORDER]
    for left, right in zip(placements, placements[1:]):
        assert right.left - left.right == top.CELL_GAP
    assert {placement.bottom for placement in placements} == {floor.row_bottom}
    assert floor.cell_area_um2 == pytest.approx(sum(drawing.area_um2 for drawing in drawings.values()))

    # Drop every pin but the ground's onto its net's track, and run each track over all its stubs
    ground_pins = sum(1 for name in top.ORDER for port in drawings[name].pins
                      if cells.CELLS[name]["ports"][port] == top.GROUND)
    assert ground_pins == len(top.ORDER)
    assert len(floor.stubs) == sum(len(drawing.pins) for drawing in drawings.values()) - ground_pins
    for stub in floor.stubs:
        if stub.net == top.SUPPLY:
            continue
        track = floor.tracks[stub.net]
        assert track.left <= stub.x - top.TRACK // 2 and stub.x + top.TRACK // 2 <= track.right, stub

    # Keep the channel's tracks apart and under the row, OUT on the top one
    assert floor.tracks["OUT"].index == 0
    for a in floor.tracks.values():
        assert a.top <= floor.row_bottom - top.CHANNEL_MARGIN
        for b in floor.tracks.values():
            if a.net < b.net and a.index == b.index:
                assert a.right + top.TRACK_GAP <= b.left or b.right + top.TRACK_GAP <= a.left, (a, b)
    assert floor.supply[3] + top.TRACK_GAP <= min(track.bottom for track in floor.tracks.values())

    # Carry the block's signal ports to the left edge, where the top cell labels them
    for net in ("INP", "INN", "OUT"):
        assert floor.tracks[net].left == 0


def test_folding_nodes_and_mirror_sides_are_routed_alike(drawings):
    floor = top.plan(None, drawings)
    tracks = floor.tracks
    spans = {net: tracks[net].right - tracks[net].left for net in ("F1", "F2")}
    print(f"F1 and F2 runs: {spans} nm on tracks {tracks['F1'].index} and {tracks['F2'].index}")
    assert abs(spans["F1"] - spans["F2"]) <= 2 * top.STUB
    assert abs(tracks["F1"].index - tracks["F2"].index) == 1


def test_another_sizing_moves_the_cells(drawings):
    # Make the pair 10 um wider and check every cell to its right moves by as much
    floor = top.plan(None, drawings)
    wider = dict(drawings)
    left, bottom, right, upper = wider["ota_fc_pair"].outline
    wider["ota_fc_pair"] = replace(wider["ota_fc_pair"], outline=(left, bottom, right + 10, upper))
    moved = top.plan(None, wider)
    for name in top.ORDER[1:]:
        assert moved.placements[name].left - floor.placements[name].left == 10000, name
    assert moved.outline[2] - floor.outline[2] == 10000


# Refused inputs

def test_pin_off_the_bottom_edge_is_refused(drawings):
    broken = dict(drawings)
    drawing = broken["ota_fc_nfold"]
    layer, x1, y1, x2, y2 = drawing.pins["F1"]
    broken["ota_fc_nfold"] = replace(drawing, pins={**drawing.pins, "F1": (layer, x1, y1 + 1, x2, y2 + 1)})
    with pytest.raises(LayoutError, match="does not lie on the cell's bottom edge"):
        top.plan(None, broken)


def test_signal_pin_on_first_metal_is_refused(drawings):
    broken = dict(drawings)
    drawing = broken["ota_fc_nfold"]
    layer, *box = drawing.pins["F1"]
    broken["ota_fc_nfold"] = replace(drawing, pins={**drawing.pins, "F1": ("metal1", *box)})
    with pytest.raises(LayoutError, match="the channel takes metal3 and metal4"):
        top.plan(None, broken)


def test_missing_block_port_is_refused(drawings):
    broken = dict(drawings)
    drawing = broken["ota_fc_pair"]
    broken["ota_fc_pair"] = replace(drawing, pins={port: pin for port, pin in drawing.pins.items() if port != "INN"})
    with pytest.raises(LayoutError, match="INN"):
        top.plan(None, broken)


# Script and layout

def test_script_places_each_cell_and_labels_the_ports(drawings):
    floor = top.plan(None, drawings)
    drawing = top.build(None, floor=floor)
    assert isinstance(drawing, Drawing)
    tcl = drawing.tcl
    for name in top.ORDER:
        assert f"getcell {name} child 0 0 parent" in tcl
        assert f"identify {cells.CELLS[name]['instance']}" in tcl
    for port in cells.BLOCK_PORTS:
        assert f"label {port} c {drawing.pins[port][0]}\nport make" in tcl
        assert drawing.pins[port][1] == 0, port
    assert tcl.rstrip().endswith("gds write ota_fc.gds\nquit -noprompt")


def test_built_layout_exists():
    # Read the block's GDS that make layout wrote
    assert GDS.is_file(), f"{GDS} missing: run make layout first"
    assert GDS.stat().st_size > 0
    print(f"{GDS.name}: {GDS.stat().st_size} bytes")
