# MIM array tests

import itertools
import json
import re
from pathlib import Path

import pytest

from milliamp_sizer import cells, layout, magic, mim

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "ota_fc" / "sizing.json"


def cap_cell(*banks, ports=("OUT", "VSS"), top="OUT", bottom="VSS"):
    """Return a MIM cell of square units, one (count, side) a bank."""
    units = []
    for bank, (count, side) in enumerate(banks):
        units += [layout.Capacitor(f"C{bank}_{index}", side, side, top, bottom) for index in range(count)]
    return layout.Cell("test_cap", "test MIM array", ports, (), (), "psub", "VSS", capacitors=tuple(units))


def default_cell():
    assert SIZING.is_file(), f"{SIZING} missing: run make size first"
    return cells.build("ota_fc_cap", json.loads(SIZING.read_text()))


# Kit limits

@pytest.mark.parametrize("side", [30.01, 1.99])
def test_unit_past_the_kit_is_refused(side):
    print(f"refusing a unit of {side} um")
    with pytest.raises(layout.LayoutError, match=f"width of {side:g} um, outside the kit's cap_mim_m3_1 of 2 to 30 um"):
        mim.build(cap_cell((1, side)))


@pytest.mark.parametrize("side", [30.0, 2.0])
def test_unit_at_the_kit_limit_is_drawn(side):
    print(f"drawing a unit of {side} um")
    drawing = mim.build(cap_cell((2, side)))
    assert f"w {side:g} l {side:g} nx 1 ny 1" in drawing.tcl
    assert drawing.fingers == 2


def test_other_refusals():
    print("refusing an empty array, mixed plate nets, shorted plates and a port without a plate")
    with pytest.raises(layout.LayoutError, match="no MIM units"):
        mim.build(cap_cell())
    mixed = cap_cell((1, 10.0))
    mixed = layout.Cell(mixed.name, mixed.title, ("OUT", "VSS", "X"), (), (), "psub", "VSS",
                        capacitors=mixed.capacitors + (layout.Capacitor("CY", 10.0, 10.0, "X", "VSS"),))
    with pytest.raises(layout.LayoutError, match="CY joins X and VSS, but the array ties every top plate to OUT"):
        mim.build(mixed)
    with pytest.raises(layout.LayoutError, match="both plates on OUT"):
        mim.build(cap_cell((1, 10.0), ports=("OUT",), bottom="OUT"))
    with pytest.raises(layout.LayoutError, match="the port VDD has no plate"):
        mim.build(cap_cell((1, 10.0), ports=("OUT", "VSS", "VDD")))
    with pytest.raises(layout.LayoutError, match="the plate net VSS is no port"):
        mim.build(cap_cell((1, 10.0), ports=("OUT",)))


# Default cell

def test_default_cell_script():
    cell = default_cell()
    sizes = {(part.w_um, part.l_um) for part in cell.capacitors}
    drawing = mim.build(cell)
    tcl = drawing.tcl
    print(f"{len(cell.capacitors)} units of {len(sizes)} sizes, outline {drawing.outline} um, "
          f"{drawing.area_um2:.0f} um2")
    assert tcl.count("gencell_makecell") == len(sizes)
    for w, l in sizes:
        assert tcl.count(f"sky130_fd_pr__cap_mim_m3_1 w {w:g} l {l:g} ") == 1
    placed = re.findall(r"getcell \$unit_(\d+) child", tcl)
    assert len(placed) == len(cell.capacitors)
    assert "label OUT c metal4\nport make" in tcl
    assert "label VSS c metal1\nport make" in tcl
    assert tcl.rstrip().endswith("writeall force\ngds write ota_fc_cap.gds\nquit -noprompt")
    left, bottom, right, top = drawing.outline
    assert drawing.area_um2 == pytest.approx((right - left) * (top - bottom))

    # Put both pins on the cell's bottom edge, the top plates' on metal4 and the bottom plate's on metal1
    assert set(drawing.pins) == {"OUT", "VSS"}
    assert drawing.pins["OUT"][0] == "metal4" and drawing.pins["VSS"][0] == "metal1"
    for layer, x1, y1, x2, y2 in drawing.pins.values():
        assert y1 == round(bottom * 1000)


# Placement of unequal units

@pytest.mark.parametrize("banks", [((3, 2.0), (2, 30.0)), ((2, 30.0), (3, 2.0)),
                                   ((2, 22.21), (2, 22.57)), ((2, 22.57), (2, 22.21))])
def test_unequal_units_are_placed_apart(banks):
    cell = cap_cell(*banks)
    plan = mim.plan(cell)
    print(f"banks {banks}: {plan.rows} x {plan.columns} units, outline {plan.outline} nm")
    assert sorted(unit.capacitor.name for unit in plan.units) == sorted(part.name for part in cell.capacitors)
    for first, second in itertools.combinations(plan.units, 2):
        a, b = first.mim, second.mim
        gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
        assert gap >= mim.CAPM_SPACING, f"{first.capacitor.name} and {second.capacitor.name} are {gap} nm apart"
        layout.check_placements([first.box, second.box])
    sheet = plan.sheet
    for unit in plan.units:
        box = unit.box
        assert sheet[0] <= box.left and box.right <= sheet[2] and sheet[1] <= box.bottom and box.top <= sheet[3]

        # Keep each column's strap inside every top plate it crosses
        strap = plan.straps[unit.column]
        plate = unit.top_plate
        assert plate[0] <= strap[0] and strap[2] <= plate[2] and strap[1] <= plate[1]
    # Keep the bus below the sheet on the cell's bottom edge, where the block's channel meets it
    assert sheet[1] - plan.bus[3] >= mim.M4_SPACING
    assert plan.bus[1] == plan.outline[1]


# Magic

def test_magic_draws_the_default_cell(tmp_path):
    drawing = mim.build(default_cell())
    script = tmp_path / "ota_fc_cap.tcl"
    script.write_text(drawing.tcl)
    print(f"running Magic in {tmp_path}")
    magic.run_script(script, tmp_path, timeout=300)
    gds = tmp_path / "ota_fc_cap.gds"
    assert gds.is_file() and gds.stat().st_size > 0
    print(f"wrote {gds.name}, {gds.stat().st_size} bytes")
