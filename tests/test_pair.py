# Input pair generator tests

import json
import re
from dataclasses import replace
import subprocess
import sys
from pathlib import Path

import pytest

from milliamp_sizer import layout, pair

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "ota_fc_pair" / "ota_fc_pair.gds"
SIZING = ROOT / "build" / "ota_fc" / "sizing.json"


def centroid(rows, letter):
    places = [(column, row) for row, pattern in enumerate(rows) for column, unit in enumerate(pattern) if unit == letter]
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


@pytest.mark.parametrize("units", [2, 4, 6, 8, 12])
def test_rows_share_one_centroid(units):
    print(f"checking ABBA over BAAB with {units} units a row")
    top, bottom = layout.row_patterns(units)
    assert len(top) == len(bottom) == units
    assert top.count("A") == top.count("B") == bottom.count("A") == units // 2
    assert all(a != b for a, b in zip(top, bottom))
    assert centroid((top, bottom), "A") == centroid((top, bottom), "B")


def test_default_rows():
    assert layout.row_patterns(8) == ("ABBAABBA", "BAABBAAB")


@pytest.mark.parametrize("fingers", [0, 2, 14, 18])
def test_finger_count_must_fill_both_rows(fingers):
    print(f"rejecting {fingers} fingers")
    with pytest.raises(ValueError, match="multiple of 4"):
        pair.PairParams(fingers=fingers).validate()


def test_length_limit():
    print("drawing the pair at the kit's shortest length")
    pair.PairParams(l_um=0.15).validate()
    assert "L=0.15 " in pair.schematic(pair.PairParams(l_um=0.15))
    assert " l 0.15 " in pair.layout_tcl(pair.PairParams(l_um=0.15))
    with pytest.raises(ValueError, match="kit's 0.15 um"):
        pair.PairParams(l_um=0.14).validate(layout=False)

    # Hold the low-threshold pfet to its own shortest length
    with pytest.raises(ValueError, match="kit's 0.35 um for pfet_01v8_lvt"):
        pair.PairParams(l_um=0.25, model="pfet_01v8_lvt").validate(layout=False)


def test_width_limit_and_grid():
    pair.PairParams(finger_w_um=5.0).validate()
    with pytest.raises(ValueError, match="outside the tables' bin"):
        pair.PairParams(finger_w_um=4.99).validate()
    pair.PairParams(finger_w_um=4.99).validate(layout=False)
    with pytest.raises(ValueError, match="0.01 um grid"):
        pair.PairParams(finger_w_um=6.005).validate()


def test_schematic_devices():
    text = pair.schematic(pair.PairParams())
    assert ".subckt ota_fc_pair INP INN D1 D2 TAIL VSS" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 32
    for name, drain, gate in (("XM1_", "D1", "INP"), ("XM2_", "D2", "INN")):
        fingers = [d for d in devices if d[0].startswith(name)]
        assert len(fingers) == 16
        assert all(d[1:6] == [drain, gate, "TAIL", "TAIL", "sky130_fd_pr__pfet_01v8"] for d in fingers)
        widths = [float(re.search(r"W=([\d.]+)", " ".join(d)).group(1)) for d in fingers]
        assert sum(widths) == pytest.approx(96.0)
    assert not re.search(r"\sm=", text)


def test_script_places_every_finger_and_port():
    params = pair.PairParams()
    script = pair.layout_tcl(params)
    assert script.count("getcell ") == 2 * params.fingers + 4
    for port in pair.PORTS:
        assert re.search(rf"^label {port} c metal[123]$", script, re.MULTILINE), port
    assert "gds write ota_fc_pair.gds" in script


def test_outline_matches_hand_calculation():
    # Hand sum for 16 fingers of 6/1 um: the finger pitch is 1.29 um and each row with
    # its two dummies spans 19 strips. The left side adds 0.9 um to the first drain
    # jumper, 1.0 um to the second and 1.0 um to each of the two gate joiners. Each
    # side adds 1.1 um to the n-tap ring, 0.3 um of well and 1.0 um to the p-tap ring. The right side holds
    # five metal3 risers of 0.4 um, 0.4 um apart and 0.8 um from the array, one for each port but the ring's VSS.
    pitch = 1.0 + 0.29
    array = 18 * pitch + 0.29
    risers = 0.8 + 5 * 0.4 + 4 * 0.4
    width = array + 0.9 + 3 * 1.0 + risers + 2 * (1.1 + 0.3 + 1.0)
    rows = 2 * 6.0 + 4.2
    height = rows + 2 * (0.405 + 1.5 + 1.1 + 0.3 + 1.0)
    left, bottom, right, top = pair.outline(pair.PairParams())
    assert right - left == pytest.approx(width, abs=1e-6)
    assert top - bottom == pytest.approx(height, abs=1e-6)


def test_built_gds_matches_outline():
    print(f"reading {GDS}")
    assert GDS.is_file(), f"{GDS} missing: run make layout first"
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.cell("ota_fc_pair")
    assert cell is not None
    metal1 = layout.layer(68, 20)
    box = db.Region(cell.begin_shapes_rec(metal1)).bbox()
    left, bottom, right, top = pair.outline(pair.params_from_sizing(json.loads(SIZING.read_text())))
    assert box.left * layout.dbu == pytest.approx(left, abs=1e-3)
    assert box.right * layout.dbu == pytest.approx(right, abs=1e-3)
    assert box.bottom * layout.dbu == pytest.approx(bottom, abs=1e-3)
    assert box.top * layout.dbu == pytest.approx(top, abs=1e-3)


def test_cli_rejects_bad_size(tmp_path):
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "netlist", "--cell", "ota_fc_pair",
                             "--fingers", "6", "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "fingers must be a multiple of 4" in result.stderr
    assert not (tmp_path / "ota_fc_pair.spice").exists()


def test_cli_refuses_pair_options_for_the_block(tmp_path):
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "netlist", "--fingers", "8",
                             "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "shape ota_fc_pair only" in result.stderr
    assert not (tmp_path / "ota_fc.spice").exists()


def test_rebuild_starts_from_an_empty_cell(tmp_path):
    print("drawing a label-free copy over a saved cell")
    folder = tmp_path / "pair"
    folder.mkdir()
    (folder / "ota_fc_pair.mag").write_text(
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal5 >>\nrect 0 0 400 400\n<< end >>\n")
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "layout", "--out", str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(folder / "ota_fc_pair.gds"))
    metal5 = layout.layer(72, 20)
    assert db.Region(layout.cell("ota_fc_pair").begin_shapes_rec(metal5)).is_empty()


def test_params_from_a_broken_sizing():
    with pytest.raises(ValueError, match="no input pair"):
        pair.params_from_sizing({"devices": {}})
    first = {"model": "pfet_01v8", "w_um": 80.0, "l_um": 1.0, "fingers": 8}
    with pytest.raises(ValueError, match="different sizes"):
        pair.params_from_sizing({"devices": {"M1": first, "M2": dict(first, w_um=80.08)}})
    assert pair.params_from_sizing({"devices": {"M1": first, "M2": dict(first)}}) == pair.PairParams(10.0, 1.0, 8)


def test_params_carry_the_sizing_model():
    first = {"model": "pfet_01v8_lvt", "w_um": 80.0, "l_um": 1.0, "fingers": 8}
    params = pair.params_from_sizing({"devices": {"M1": first, "M2": dict(first)}})
    assert params == pair.PairParams(10.0, 1.0, 8, "pfet_01v8_lvt")
    assert " sky130_fd_pr__pfet_01v8_lvt L=1 W=10 " in pair.schematic(params)
    params = replace(params, finger_w_um=6.0)
    assert "gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt " in pair.layout_tcl(params)
    unnamed = {key: value for key, value in first.items() if key != "model"}
    with pytest.raises(ValueError, match="no input pair M1: KeyError\\('model'\\)"):
        pair.params_from_sizing({"devices": {"M1": unnamed, "M2": dict(unnamed)}})


def test_pair_of_two_models_is_refused():
    first = {"model": "pfet_01v8", "w_um": 80.0, "l_um": 1.0, "fingers": 8}
    with pytest.raises(ValueError, match="M1 a pfet_01v8 and M2 a pfet_01v8_lvt"):
        pair.params_from_sizing({"devices": {"M1": first, "M2": dict(first, model="pfet_01v8_lvt")}})


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "nokit_pfet"])
def test_unknown_model_is_refused(model):
    print(f"rejecting the model {model}")
    with pytest.raises(ValueError, match="model must be one of nfet_01v8, pfet_01v8"):
        pair.PairParams(model=model).validate(layout=False)


@pytest.mark.parametrize("model", ["nfet_01v8", "nfet_01v8_lvt"])
def test_layout_refuses_an_nmos_pair(model):
    params = pair.PairParams(model=model)
    assert f" sky130_fd_pr__{model} " in pair.schematic(params)
    with pytest.raises(ValueError, match=f"PMOS pair in an n-well and cannot draw {model}"):
        params.validate(layout=True)
    with pytest.raises(ValueError, match="PMOS pair in an n-well"):
        pair.layout_tcl(params)


def test_cli_checks_the_pair_cell_with_overrides(tmp_path):
    design = json.loads(SIZING.read_text())
    for name in pair.PAIR_DEVICES:
        design["devices"][name]["model"] = "pfet_01v8_lvt"
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(design))
    for overrides in ([], ["--fingers", "8", "--l", "1"]):
        print(f"netlisting the low-threshold pair with {' '.join(overrides) or 'the sizing alone'}")
        result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "netlist", "--cell", "ota_fc_pair",
                                 "--sizing", str(sizing_path), "--out", str(tmp_path), *overrides],
                                capture_output=True, text=True, cwd=ROOT)
        assert result.returncode == 0, result.stderr
        assert "holds M1 and M2" in result.stdout
        assert "sky130_fd_pr__pfet_01v8_lvt" in (tmp_path / "ota_fc_pair.spice").read_text()


def test_schematic_junctions_match_extraction_convention():
    # Magic gives a finger of 6 um that shares two 0.29 um strips ad = 0.87 and pd = 6.29
    text = pair.schematic(pair.PairParams())
    first = next(line for line in text.splitlines() if line.startswith("XM1_0 "))
    assert "ad=0.87 as=0.87 pd=6.29 ps=6.29" in first
