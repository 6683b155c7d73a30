# Layout engine tests

import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from generated import generated_shapes
from milliamp_sizer import cells, layout, magic

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "ota_fc" / "sizing.json"


def device(name, model="pfet_01v8", finger_w=6.0, l=1.0, fingers=8, drain=None, gate="G", source="S", body="B"):
    return layout.Device(name, model, finger_w, l, fingers, drain or f"D{name}", gate, source, body)


def centroid_cell(fingers=8, finger_w=6.0, model="pfet_01v8", l=1.0, well="nwell"):
    devices = (device("MA", model, finger_w, l, fingers, gate="GA", source="B"),
               device("MB", model, finger_w, l, fingers, gate="GB", source="B"))
    return layout.Cell("test_cell", "test pair", ("DMA", "DMB", "GA", "GB", "B", "VSS"), devices,
                       (layout.Group(("MA", "MB"), "centroid"),), well, "B")


def sizing():
    assert SIZING.is_file(), f"{SIZING} missing: run make size first"
    return json.loads(SIZING.read_text())


# Refusals

@pytest.mark.parametrize("fingers", [2, 6, 9, 10])
def test_centroid_refuses_a_count_that_is_no_multiple_of_4(fingers):
    print(f"refusing {fingers} fingers a device in a common-centroid array")
    with pytest.raises(layout.LayoutError, match=f"{fingers} fingers each, which cannot be placed common-centroid"):
        layout.build(centroid_cell(fingers))


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_centroid_takes_a_multiple_of_4(fingers):
    drawing = layout.build(centroid_cell(fingers))
    assert drawing.fingers == 2 * fingers


@pytest.mark.parametrize("finger_w", [4.99, 7.01, 10.0])
def test_fingers_outside_the_bin_are_refused(finger_w):
    print(f"refusing fingers of {finger_w} um")
    with pytest.raises(layout.LayoutError, match=f"fingers of {finger_w:g} um, outside the tables' bin of 5 to 7 um"):
        layout.build(centroid_cell(finger_w=finger_w))


@pytest.mark.parametrize("finger_w", [5.0, 7.0])
def test_fingers_at_the_bin_edges_are_drawn(finger_w):
    assert "gencell_makecell" in layout.build(centroid_cell(finger_w=finger_w)).tcl


def test_schematic_takes_fingers_outside_the_bin():
    # Hold only the drawing to the bin, because a sweep may simulate any finger width
    text = layout.schematic(centroid_cell(finger_w=10.0))
    assert text.count(" W=10 ") == 16


def test_unknown_model_is_refused():
    with pytest.raises(layout.LayoutError, match="MA is a 'nokit_pfet', not one of"):
        layout.build(centroid_cell(model="nokit_pfet"))


@pytest.mark.parametrize("model, well", [("nfet_01v8", "nwell"), ("pfet_01v8", "psub")])
def test_device_of_the_wrong_polarity_for_the_well_is_refused(model, well):
    with pytest.raises(layout.LayoutError, match=f"cannot draw MA, a {model}"):
        layout.build(centroid_cell(model=model, well=well))


def test_centroid_of_two_sources_is_refused():
    cell = centroid_cell()
    devices = (cell.devices[0], replace(cell.devices[1], source="OTHER"))
    with pytest.raises(layout.LayoutError, match="different sources"):
        layout.build(replace(cell, devices=devices))


def test_group_that_misses_a_device_is_refused():
    cell = centroid_cell()
    extra = device("MC", fingers=4)
    with pytest.raises(layout.LayoutError, match="the groups place MA, MB but the cell holds MA, MB, MC"):
        layout.build(replace(cell, devices=cell.devices + (extra,)))


@pytest.mark.parametrize("fingers, drawn", [(1, False), (2, True)])
def test_split_row_needs_a_finger_for_each_row(fingers, drawn):
    lone = device("MA", fingers=fingers, source="B")
    cell = layout.Cell("test_cell", "one device", ("DMA", "G", "B", "VSS"), (lone,), (layout.Group(("MA",), "split"),),
                       "nwell", "B")
    if drawn:
        assert layout.build(cell).fingers == 2
        return
    with pytest.raises(layout.LayoutError, match="1 finger, too few to share out over two rows"):
        layout.build(cell)


def test_port_without_metal_is_refused():
    cell = replace(centroid_cell(), ports=("DMA", "DMB", "GA", "GB", "B", "VSS", "NOWHERE"))
    with pytest.raises(layout.LayoutError, match="the port NOWHERE has no metal"):
        layout.build(cell)


def test_missing_kit_fails_the_layout_command(tmp_path):
    print("drawing ota_fc_nfold with PDK_ROOT unset")
    environment = {key: value for key, value in __import__("os").environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "layout", "--cell", "ota_fc_nfold",
                             "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "ota_fc_nfold.gds").exists()


# Placement

def test_overlapping_parts_are_refused_in_either_order():
    first = layout.Placement("ota_fc_nfold", 0, 0, 10000, 10000)
    second = layout.Placement("ota_fc_pload", 9995, 5000, 20000, 20000)
    for order in ((first, second), (second, first)):
        print(f"placing {order[0].name} before {order[1].name}")
        with pytest.raises(layout.LayoutError, match="overlaps"):
            layout.check_placements(list(order))
    with pytest.raises(layout.LayoutError, match=r"ota_fc_nfold \(0, 0; 10, 10 um\) overlaps ota_fc_pload"):
        layout.check_placements([first, second])


def test_abutting_parts_are_accepted():
    layout.check_placements([layout.Placement("left", 0, 0, 10000, 10000),
                             layout.Placement("right", 10000, 0, 20000, 10000)])


def test_off_grid_coordinate_is_refused():
    with pytest.raises(layout.LayoutError, match="off the 5 nm grid"):
        layout.Tcl().box(0, 0, 1002, 1000)


# Rows

def test_rows_share_strips_of_one_net_and_break_between_others():
    source = device("MA", l=0.5, fingers=2, drain="DA", source="SA", gate="G", body="B")
    other = device("MB", l=0.5, fingers=2, drain="DB", source="SB", gate="G", body="B")
    row = layout.place_row([(source, False), (source, True), (other, False), (other, True)], "B")
    nets = [strip.net for strip in row.strips if not strip.dummy]
    assert nets == ["SA", "DA", "SA", "SB", "DB", "SB"]
    xs = [strip.x for strip in row.strips if not strip.dummy]
    pitch = 500 + layout.STRIP
    assert xs[1] - xs[0] == pitch
    assert xs[3] - xs[2] == layout.STRIP + layout.DIFF_SPACING

    # Isolate both dummies, because neither end strip is the body net
    assert all(abs(dummy.inner - dummy.outer) == pitch for dummy in row.dummies)
    assert row.dummies[0].inner == xs[0] - layout.STRIP - layout.DIFF_SPACING


def test_short_gates_of_two_nets_break_the_diffusion():
    print("placing A and B units of 0.15 um, whose gate contacts would clash across a shared strip")
    first = device("MA", l=0.15, fingers=2, drain="DA", source="S", gate="GA", body="S")
    second = device("MB", l=0.15, fingers=2, drain="DB", source="S", gate="GB", body="S")
    row = layout.place_row([(first, False), (first, True), (second, False), (second, True)], "S")
    xs = [strip.x for strip in row.strips if not strip.dummy]
    assert len(xs) == 6
    assert xs[3] - xs[2] == layout.STRIP + layout.DIFF_SPACING
    assert [len(run) for run in row.runs] == [2, 2]

    # Share the strip from 0.25 um, where the contacts stand exactly the poly spacing apart
    for length, strips in ((0.24, 6), (0.25, 5)):
        a, b = replace(first, l_um=length), replace(second, l_um=length)
        row = layout.place_row([(a, False), (a, True), (b, False), (b, True)], "S")
        assert len([strip for strip in row.strips if not strip.dummy]) == strips, length


def test_default_cells_hold_every_finger_of_the_sizing():
    design = sizing()
    for name in [name for name in cells.CELL_NAMES if name != cells.CAP]:
        cell = cells.build(name, design)
        drawing = layout.build(cell)
        expected = sum(design["devices"][device_name]["fingers"] for device_name in cells.devices_of(name, design))
        print(f"{name}: {drawing.fingers} fingers and {drawing.dummies} dummies, {drawing.area_um2:.0f} um2")
        assert drawing.fingers == expected
        assert drawing.tcl.count("getcell $finger_") == drawing.fingers + drawing.dummies
        for port in cell.ports:
            assert re.search(rf"^label {port} c metal[123]$", drawing.tcl, re.MULTILINE), (name, port)

        # Put every pin on the cell's bottom edge, where the block's channel meets it: the ring's net on metal1 and
        # every other port on its metal3 riser
        bottom = round(drawing.outline[1] * 1000)
        assert set(drawing.pins) == set(cell.ports)
        for port, (layer, x1, y1, x2, y2) in drawing.pins.items():
            assert y1 == bottom, (name, port)
            assert layer == ("metal1" if port == cell.substrate else "metal3"), (name, port)
        text = layout.schematic(cell)
        assert text.count("\nXM") == expected
        assert f".subckt {name} {' '.join(cell.ports)}" in text


def test_sink_array_is_spread_to_keep_rows_short():
    cell = cells.build("ota_fc_nfold", sizing())
    group = cell.groups[0]
    count = layout.arrays_for(cell, group)
    fingers = cell.device("M4").fingers
    pitch = cell.device("M4").l_um + layout.STRIP / 1000
    print(f"M4 and M5: {fingers} fingers each over {count} arrays")
    assert fingers % (4 * count) == 0
    assert fingers * 2 / (2 * count) * pitch <= layout.MAX_ROW_UM


def test_unknown_cell_is_refused():
    with pytest.raises(layout.LayoutError, match="unknown cell ota_fc_other"):
        cells.build("ota_fc_other", sizing())


def test_sizing_without_a_device_is_refused():
    design = sizing()
    del design["devices"]["M6"]
    with pytest.raises(layout.LayoutError, match="no usable M6 for ota_fc_nfold"):
        cells.build("ota_fc_nfold", design)


# Second source: the kit's generator and Magic's extraction

@pytest.mark.parametrize("model, l", [("nfet_01v8_lvt", 3.0), ("pfet_01v8", 0.35), ("pfet_01v8", 0.15)])
def test_gate_contact_geometry_matches_the_generator(tmp_path, model, l):
    print(f"generating one finger of {model} at {l} um")
    shapes = generated_shapes(tmp_path, f"magic::gencell_makecell sky130::sky130_fd_pr__{model} nf 1 topc 1 botc 0 "
                                        f"w 5.23 l {l} guard 0 viasrc 0 viadrn 0 viagate 0 full_metal 1")
    diffusion = shapes["pdiff" if model.startswith("p") else "ndiff"]
    low = min(rect[1] for rect in diffusion)
    high = max(rect[3] for rect in diffusion)
    left = min(rect[0] for rect in diffusion)
    contact = shapes["polycont"][0]
    geometry = layout.GATE_CONTACTS[layout.DEVICES[model].polarity]
    assert -(low + high) // 2 == geometry.offset
    assert contact[1] - high == geometry.contact_low
    assert contact[3] - high == geometry.contact_high
    assert -left == round(l * 1000) // 2 + layout.STRIP


def test_low_threshold_cell_extracts_as_its_own_model(tmp_path):
    print("drawing a small pfet_01v8_lvt pair and extracting it with Magic")
    cell = centroid_cell(fingers=4, model="pfet_01v8_lvt", l=0.5)
    (tmp_path / "test_cell.tcl").write_text(layout.build(cell).tcl)
    magic.run_script(tmp_path / "test_cell.tcl", tmp_path, timeout=300)
    (tmp_path / "extract.tcl").write_text(
        "gds read test_cell.gds\nload test_cell\nflatten flat\nload flat\nextract all\n"
        "ext2spice lvs\next2spice -o flat.spice\nquit -noprompt\n")
    magic.run_script(tmp_path / "extract.tcl", tmp_path, log_name="extract.log", timeout=300)
    devices = [line.split() for line in (tmp_path / "flat.spice").read_text().splitlines()
               if line.startswith("X")]
    models = {fields[5] for fields in devices}
    print(f"extracted {len(devices)} devices of {', '.join(sorted(models))}")
    assert models == {"sky130_fd_pr__pfet_01v8_lvt"}

    # Count the eight fingers and four dummies, all 6 um wide and 0.5 um long
    assert len(devices) == 12
    for fields in devices:
        params = dict(field.split("=") for field in fields[6:])
        assert float(params["w"]) == pytest.approx(6.0)
        assert float(params["l"]) == pytest.approx(0.5)
