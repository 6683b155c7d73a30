# Bias cell tests

import copy
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from generated import generated_shapes
from milliamp_sizer import cells, layout

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "ota_fc" / "sizing.json"


def sizing():
    assert SIZING.is_file(), f"{SIZING} missing: run make size first"
    return json.loads(SIZING.read_text())


def nfet(name, fingers, drain, gate="G", source="VSS", finger_w=5.0, l=1.0):
    return layout.Device(name, "nfet_01v8", finger_w, l, fingers, drain, gate, source, "VSS")


def row_names(fingers):
    return [device.name for device, _ in fingers]


# Refusals of what the generators cannot draw

@pytest.mark.parametrize("finger_w", [4.99, 7.01])
def test_bias_device_outside_the_bin_is_refused(finger_w):
    design = sizing()
    design["devices"]["MB3"]["w_um"] = finger_w * design["devices"]["MB3"]["fingers"]
    print(f"refusing MB3 at {finger_w} um a finger")
    with pytest.raises(layout.LayoutError, match=f"MB3 has fingers of {finger_w:g} um, outside the tables' bin"):
        cells.build("ota_fc_bias", design)


@pytest.mark.parametrize("finger_w, drawn", [(0.41, False), (0.42, True)])
def test_startup_device_is_held_to_the_kit_not_the_bin(finger_w, drawn):
    design = sizing()
    design["devices"]["MS1"]["w_um"] = finger_w
    print(f"MS1 at {finger_w} um")
    if drawn:
        assert cells.build("ota_fc_bias", design).device("MS1").finger_w_um == finger_w
        return
    with pytest.raises(layout.LayoutError, match="MS1 has fingers of 0.41 um, outside the kit's 0.42 um"):
        cells.build("ota_fc_bias", design)


@pytest.mark.parametrize("key, value, message", [
    ("xhigh_um", 0.49, "RB1 is 0.49 um long, under the kit's res_xhigh_po_0p35 generator's shortest body of 0.5 um"),
    ("nd_um", 2.09, "RB2 is 2.09 um long, under the kit's res_generic_nd generator's shortest body of 2.1 um"),
    ("nd_width_um", 0.41, "RB2 is 0.41 um wide, but the kit's res_generic_nd generator draws at least 0.42 um"),
    ("nd_um", 117.745, "RB2 has a length of 117.745 um, off the 0.01 um grid"),
])
def test_resistor_the_generator_cannot_draw_is_refused(key, value, message):
    design = sizing()
    design["bias"][key] = value
    print(f"refusing {key} = {value}")
    with pytest.raises(layout.LayoutError, match=re.escape(message)):
        cells.build("ota_fc_bias", design)


@pytest.mark.parametrize("key, value", [("xhigh_um", 0.5), ("nd_um", 2.1), ("nd_width_um", 0.42)])
def test_resistor_at_the_generator_limit_is_drawn(key, value):
    design = sizing()
    design["bias"][key] = value
    assert "res_" in layout.build(cells.build("ota_fc_bias", design)).tcl


def test_xhigh_width_is_fixed_by_the_kit():
    cell = cells.build("ota_fc_bias", sizing(), drawing=False)
    wide = replace(cell.resistors[0], w_um=0.69)
    with pytest.raises(layout.LayoutError, match="RB1 is 0.69 um wide, but the kit's res_xhigh_po_0p35 generator draws "
                                                 "0.35 um"):
        layout.validate(replace(cell, resistors=(wide, cell.resistors[1])))


def test_chain_that_does_not_start_on_the_body_is_refused():
    cell = cells.build("ota_fc_bias", sizing())
    loose = tuple(replace(part, body="VSS", minus="RX" if part.name == "RB2" else part.minus) for part in cell.resistors)
    with pytest.raises(layout.LayoutError, match="one chain that starts on the body net VSS, and 0 resistors"):
        layout.build(replace(cell, resistors=loose))


def test_group_of_both_polarities_is_refused():
    cell = cells.build("ota_fc_bias", sizing())
    groups = (layout.Group(cell.groups[0].devices + ("MB3",), "interdigitated"),
              layout.Group(("MB4", "MB5", "MB7"), "interdigitated"), *cell.groups[2:])
    with pytest.raises(layout.LayoutError, match="mixes NMOS and PMOS"):
        layout.validate(replace(cell, groups=groups))


# Rows of the interdigitated groups

@pytest.mark.parametrize("order", [("MA", "MB"), ("MB", "MA")])
def test_interdigitated_rows_keep_every_finger_and_mirror_even_shares(order):
    devices = {"MA": nfet("MA", 2, "DA"), "MB": nfet("MB", 8, "DB", source="RS")}
    rows = layout.interdigitated_rows([devices[name] for name in order], 1)
    print(f"order {order}: {[[device.name for device in row] for row in rows]}")
    assert [sum(device.name == name for row in rows for device in row) for name in ("MA", "MB")] == [2, 8]
    for row in rows:
        names = [device.name for device in row]
        assert names == names[::-1]
        assert names[len(names) // 2] == "MA"


def test_lone_finger_takes_one_row():
    rows = layout.interdigitated_rows([nfet("MA", 1, "DA")], 1)
    assert [[device.name for device in row] for row in rows] == [["MA"]]


def test_stack_keeps_its_order_and_shares_its_strips():
    stack = [nfet(f"MS{index}", 1, f"SU{index}", source=f"SU{index - 1}") for index in range(1, 5)]
    top, bottom = layout.interdigitated_rows(stack, 1)
    assert [device.name for device in top] == ["MS1", "MS2"]
    assert [device.name for device in bottom] == ["MS3", "MS4"]
    row = layout.place_row(layout.oriented(top), "VSS")
    assert [strip.net for strip in row.strips if not strip.dummy] == ["SU0", "SU1", "SU2"]


@pytest.mark.parametrize("first, second", [("S", "D"), ("D", "S")])
def test_orientation_shares_the_strip_of_the_finger_before(first, second):
    before = nfet("MA", 1, drain="N" if first == "D" else "X", source="N" if first == "S" else "Y")
    after = nfet("MB", 1, drain="N" if second == "D" else "Z", source="N" if second == "S" else "W")
    fingers = layout.oriented([replace(before, drain="N", source="Y"), after])
    print(f"second finger {second} on the shared net: drain left {fingers[1][1]}")
    assert fingers[1][1] == (second == "D")


# Resistor segments

@pytest.mark.parametrize("length", [117.74, 10.0, 10.01, 2.1, 1.12, 59.99])
def test_segments_sum_to_the_length_on_the_grid(length):
    part = layout.Resistor("R", "res_generic_nd", 1.0, length, "A", "B", "VSS")
    lengths = layout.segment_lengths(part)
    print(f"{length} um: {lengths} nm")
    assert sum(lengths) == round(length * 1000)
    assert all(value % 10 == 0 and value <= layout.MAX_SEGMENT_UM * 1000 for value in lengths)
    assert max(lengths) - min(lengths) <= 10


def test_default_chain_draws_every_segment_once():
    design = sizing()
    drawing = layout.build(cells.build("ota_fc_bias", design))
    calls = re.findall(r"^set (resistor_\w+) \[magic::gencell_makecell sky130::sky130_fd_pr__(\w+) w (\S+) l (\S+) ",
                       drawing.tcl, re.MULTILINE)
    placed = re.findall(r"^getcell \$(resistor_\w+) ", drawing.tcl, re.MULTILINE)
    lengths = {key: float(length) for key, _, _, length in calls}
    for name, model, width, length in (("RB1", "res_xhigh_po_0p35", 0.35, design["bias"]["xhigh_um"]),
                                       ("RB2", "res_generic_nd", design["bias"]["nd_width_um"], design["bias"]["nd_um"])):
        drawn = sum(lengths[key] for key in placed if key.startswith(f"resistor_{name}_"))
        segments = sum(key.startswith(f"resistor_{name}_") for key in placed)
        print(f"{name}: {segments} segments, {drawn:.3f} um drawn against {length} um")
        assert drawn == pytest.approx(length, abs=1e-6)
        assert all(float(w) == width for _, kind, w, _ in calls if kind == model)


# The default cell

def test_default_bias_cell_holds_every_finger_and_port():
    design = sizing()
    cell = cells.build("ota_fc_bias", design)
    drawing = layout.build(cell)
    expected = sum(design["devices"][name]["fingers"] for name in cells.devices_of("ota_fc_bias", design))
    print(f"ota_fc_bias: {drawing.fingers} fingers and {drawing.dummies} dummies, {drawing.area_um2:.0f} um2")
    assert drawing.fingers == expected
    for port in cell.ports:
        assert re.search(rf"^label {port} c metal[123]$", drawing.tcl, re.MULTILINE), port
    text = layout.schematic(cell)
    assert text.count("\nXM") == expected
    assert text.count("\nXRB") == 2


def test_core_and_mirror_legs_share_their_arrays():
    cell = cells.build("ota_fc_bias", sizing())
    for group in cell.groups[:2]:
        (top, bottom), = layout.group_rows(cell, group)
        names = set(row_names(top)) | set(row_names(bottom))
        print(f"{'/'.join(group.devices)}: top {row_names(top)}, bottom {row_names(bottom)}")
        assert names == set(group.devices)
    core_top, _ = layout.group_rows(cell, cell.groups[0])[0]
    names = row_names(core_top)
    assert names[len(names) // 2] == "MB1"


def test_replica_form_and_a_sizing_without_startup_are_drawn():
    design = sizing()
    replica = copy.deepcopy(design)
    replica["devices"]["MB11"] = dict(design["devices"]["MB8"], role="VBN2 sink replica")
    replica["devices"]["MB12"] = dict(design["devices"]["MB10"], role="VBP2 source replica")
    cell = cells.build("ota_fc_bias", replica)
    assert cell.device("MB8").source == "RN" and cell.device("MB12").drain == "RP"
    assert layout.build(cell).fingers == layout.build(cells.build("ota_fc_bias", design)).fingers + 2
    bare = copy.deepcopy(design)
    for name in [name for name in bare["devices"] if name.startswith("MS")]:
        del bare["devices"][name]
    cell = cells.build("ota_fc_bias", bare)
    assert not [device for device in cell.devices if device.name.startswith("MS")]
    assert "ST" not in layout.schematic(cell)
    layout.build(cell)


def test_cell_of_both_kinds_with_one_kind_draws_one_region():
    cell = cells.build("ota_fc_bias", sizing())
    nmos = tuple(device for device in cell.devices if device.polarity > 0)
    groups = tuple(group for group in cell.groups if cell.device(group.devices[0]).polarity > 0)
    alone = replace(cell, devices=nmos, groups=groups, ports=("VP", "VSS"))
    drawing = layout.build(alone)
    print(f"NMOS half alone: {drawing.area_um2:.0f} um2")
    assert "nwell" not in drawing.tcl
    assert drawing.fingers == sum(device.fingers for device in nmos)


def test_sizing_without_the_resistor_is_refused():
    design = sizing()
    del design["bias"]["nd_um"]
    with pytest.raises(layout.LayoutError, match="no usable bias resistor for ota_fc_bias"):
        cells.build("ota_fc_bias", design)


# Second source: the kit's resistor generators

@pytest.mark.parametrize("model, width, length, body", [("res_generic_nd", 1.0, 9.81, "ndiffres"),
                                                        ("res_generic_nd", 0.42, 2.1, "ndiffres"),
                                                        ("res_xhigh_po_0p35", 0.35, 1.12, "xpolyres")])
def test_segment_shape_matches_the_generator(tmp_path, model, width, length, body):
    print(f"generating a {model} of {width} x {length} um")
    shapes = generated_shapes(tmp_path, f"magic::gencell_makecell sky130::sky130_fd_pr__{model} w {width} l {length} nx 1 "
                                  "guard 0")
    part = layout.Resistor("R", model, width, length, "A", "B", "VSS")
    shape = layout.segment_shape(part)
    half = round(length * 500)
    top = max(rect[3] for rects in shapes.values() for rect in rects if rects is not shapes.get("checkpaint"))
    pads = [rect for rect in shapes["metal1"] if rect[1] > 0]
    print(f"outer edge {top} nm, upper metal1 {min(r[1] for r in pads)} to {max(r[3] for r in pads)} nm")
    assert top == half + shape.outer
    assert min(rect[1] for rect in pads) <= half + shape.pad_low
    assert max(rect[3] for rect in pads) >= half + shape.pad_high
    assert shape.pad_half_width <= max(rect[2] for rect in shapes["metal1"]) < shape.pad_half_width + 50
    assert max(rect[2] for layer, rects in shapes.items() if layer != "checkpaint" for rect in rects) == \
        shape.half_width
