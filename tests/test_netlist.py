# Netlist writer tests

import copy
import json
import re
import subprocess
import sys
import venv
from pathlib import Path

import pytest

from milliamp_sizer import cells, cli, layout, netlist, pair, sim, sizing, spec, tables
from milliamp_sizer.netlist import NetlistError, check, spice

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
KIT_PREFIX = "sky130_fd_pr__"


@pytest.fixture(scope="module")
def reference_sizing(tmp_path_factory):
    print("sizing the default specification")
    folder = tmp_path_factory.mktemp("sizing")
    design = sizing.size(spec.read_spec(ROOT / "specs" / "ota_fc.toml"))
    return sizing.write_sizing(design, folder, "specs/ota_fc.toml")


@pytest.fixture(scope="module")
def both_paths(reference_sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for path in ("hdl21", "jinja2"):
        print(f"writing the reference sizing through the {path} path")
        out = folder / path / "ota_fc.spice"
        used, _ = netlist.write_netlist(reference_sizing, out, hdl21_python=HDL21_PYTHON, path=path)
        assert used == path
        paths[path] = spice.read(out.read_text())
    return paths


def test_both_paths_give_the_same_circuit(both_paths):
    hdl21 = spice.comparable(both_paths["hdl21"])
    jinja2 = spice.comparable(both_paths["jinja2"])
    assert set(hdl21) == set(jinja2) == {"ota_fc", *cells.CELL_NAMES}
    for name in hdl21:
        ports, instances = hdl21[name]
        other_ports, other_instances = jinja2[name]
        print(f"{name}: {len(instances)} instances")
        assert ports == other_ports
        assert sorted(instances) == sorted(other_instances)
        for instance, value in instances.items():
            assert value == other_instances[instance], instance


def test_both_paths_simulate_alike(reference_sizing, tmp_path):
    parsed = spec.read_spec(ROOT / "specs" / "ota_fc.toml")
    corner = next(entry for entry in parsed.corners if entry.name == "ss_cold")
    gains = {}
    for path in ("hdl21", "jinja2"):
        out = tmp_path / path / "ota_fc.spice"
        netlist.write_netlist(reference_sizing, out, hdl21_python=HDL21_PYTHON, path=path)
        print(f"running the loop bench at ss_cold on the {path} netlist")
        found = sim.run_bench(ROOT / "benches" / "loop.sp", out, [corner], tmp_path / path / "runs")
        gains[path] = found["ss_cold"]["gain_db"]
        print(f"  gain {gains[path]:.3f} dB")
    assert gains["hdl21"] == pytest.approx(gains["jinja2"], abs=0.05)


def test_block_holds_the_sizing(both_paths, reference_sizing):
    design = json.loads(reference_sizing.read_text())
    block = both_paths["hdl21"]["ota_fc"]
    assert block.ports == ("VDD", "VSS", "INP", "INN", "OUT")

    # Place each cell once, on the nets that cells.py gives it
    for name, entry in cells.CELLS.items():
        placed = [item for item in block.instances.values() if item.model == name]
        print(f"{name}: placed as {', '.join(item.name for item in placed)}")
        assert [item.name for item in placed] == [entry["instance"]]
        assert placed[0].nodes == tuple(entry["ports"].values())
        assert both_paths["hdl21"][name].ports == tuple(entry["ports"])

    # Sum each device's fingers in its own cell back to the sizing's width
    for name, device in design["devices"].items():
        holder = both_paths["hdl21"][cells.cell_of(name) or "ota_fc"]
        fingers = [item for key, item in holder.instances.items() if key.upper().startswith(f"X{name}_")]
        print(f"{name}: {len(fingers)} fingers in {holder.name}")
        assert len(fingers) == device["fingers"], name
        assert sum(item.params["w"] for item in fingers) == pytest.approx(device["w_um"], abs=0.01 * len(fingers))
        assert {item.params["l"] for item in fingers} == {device["l_um"]}
        assert {item.model for item in fingers} == {KIT_PREFIX + device["model"]}

    # Check the bias resistors and the MIM banks in their cells
    bias = design["bias"]
    resistors = both_paths["hdl21"]["ota_fc_bias"].instances
    assert resistors["XRB1"].model == KIT_PREFIX + "res_xhigh_po_0p35"
    assert resistors["XRB1"].params == {"w": 0.35, "l": bias["xhigh_um"]}
    assert resistors["XRB1"].nodes == ("RS", "RM", "VSS")
    assert resistors["XRB2"].params == {"w": bias["nd_width_um"], "l": bias["nd_um"]}
    caps = list(both_paths["hdl21"]["ota_fc_cap"].instances.values())
    assert {item.model for item in caps} == {KIT_PREFIX + "cap_mim_m3_1"}
    assert len(caps) == design["load"]["units"] + design["extra"]["units"]
    assert {item.nodes for item in caps} == {("OUT", "VSS")}


@pytest.mark.parametrize("path", ["hdl21", "jinja2"])
def test_block_holds_only_its_five_cells(both_paths, path):
    block = both_paths[path]["ota_fc"]
    print(f"{path}: ota_fc holds {', '.join(block.instances)}")
    assert list(block.instances) == ["xPAIR", "xNFOLD", "xPLOAD", "xBIAS", "xCAP"]
    assert [item.model for item in block.instances.values()] == list(cells.CELL_NAMES)


def test_block_has_no_ideal_element_and_no_multiplier(both_paths):
    for path, subckts in both_paths.items():
        for subckt in subckts.values():
            for instance in subckt.instances.values():
                assert instance.name[0].lower() == "x", f"{path}: {instance.name} is not a subcircuit instance"
                assert instance.model.startswith(KIT_PREFIX) or instance.model in subckts, instance.model
                if instance.model in subckts:
                    assert "m" not in instance.params and "mult" not in instance.params, instance.name


def test_pair_cell_follows_the_sizing(reference_sizing):
    params = pair.params_from_sizing(json.loads(reference_sizing.read_text()))
    first = json.loads(reference_sizing.read_text())["devices"]["M1"]
    assert params.fingers == first["fingers"]
    assert params.finger_w_um * params.fingers == pytest.approx(first["w_um"], abs=0.01 * params.fingers)


# The input pair's model

@pytest.mark.parametrize("path", ["hdl21", "jinja2"])
@pytest.mark.parametrize("model", list(tables.DEVICES))
def test_input_model_reaches_the_pair_cell(reference_sizing, tmp_path, model, path):
    def name_model(design):
        for name in pair.PAIR_DEVICES:
            design["devices"][name]["model"] = model

    print(f"netlisting an input pair of {model} through the {path} path")
    design_path = edited(reference_sizing, tmp_path, name_model)
    out = tmp_path / "ota_fc.spice"
    used, _ = netlist.write_netlist(design_path, out, hdl21_python=HDL21_PYTHON, path=path)
    assert used == path
    cell = spice.read(out.read_text())[pair.CELL]
    assert {instance.model for instance in cell.instances.values()} == {KIT_PREFIX + model}
    check.check_netlist(out, json.loads(design_path.read_text()))


# The netlist check

@pytest.fixture(scope="module")
def checked_netlist(reference_sizing, tmp_path_factory):
    print("writing the reference sizing through the jinja2 path for the check")
    out = tmp_path_factory.mktemp("checked") / "ota_fc.spice"
    netlist.write_netlist(reference_sizing, out, path="jinja2")
    return out


def toggle_lvt(line):
    model = next(token for token in line.split() if token.startswith(KIT_PREFIX))
    other = model[:-len("_lvt")] if model.endswith("_lvt") else model + "_lvt"
    return [line.replace(model, other)]


def nudge(field):
    def change(line):
        return [re.sub(rf"\b{field}=(\S+)", lambda found: f"{field}={float(found.group(1)) + 0.01:.10g}", line,
                       flags=re.IGNORECASE)]
    return change


def spare(line):
    return [line, "xSPARE_0" + line[line.index(" "):]]


def transistor(line):
    return [line, "xSPARE_0 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1"]


def ideal(line):
    return [line, "rleak OUT VSS 1g"]


@pytest.mark.parametrize("instance, change, message", [
    ("XM4_1", toggle_lvt, r"M4 finger 1 \(XM4_1\): model is sky130_fd_pr__\w+ in the netlist, sky130_fd_pr__"),
    ("XM1_2", nudge("w"), r"M1 finger 2 \(XM1_2\): w is [\d.]+ in the netlist, [\d.]+ in the sizing"),
    ("XMB2_1", nudge("l"), r"MB2 finger 1 \(XMB2_1\): l is [\d.]+ in the netlist, [\d.]+ in the sizing"),
    ("XM6_1", lambda line: [], r"M6 finger 1 \(xM6_1\) is missing from ota_fc_nfold"),
    ("XM4_1", spare, r"xSPARE_0 in ota_fc_nfold is a sky130_fd_pr__\w+ that no device of the sizing accounts for"),
    ("XMB1_0", spare, r"xSPARE_0 in ota_fc_bias is a sky130_fd_pr__\w+ that no device of the sizing accounts for"),
    ("xCAP", transistor, r"xSPARE_0 in ota_fc is a sky130_fd_pr__nfet_01v8 that no device of the sizing accounts for"),
    ("xCAP", ideal, r"rleak in ota_fc is an ideal element that neither the sizing nor the cells account for"),
    ("XMB2_0", lambda line: [line.replace(" RS VSS ", " VSS VSS ")],
     r"MB2 finger 0 \(XMB2_0\): nodes are VP VN VSS VSS in the netlist, VP VN RS VSS in the cells"),
    ("XRB1", nudge("l"), r"RB1 \(XRB1\) in ota_fc_bias: l is ([\d.]+) in the netlist, (?!\1)[\d.]+ in the sizing"),
    ("XRB2", nudge("w"), r"RB2 \(XRB2\) in ota_fc_bias: w is ([\d.]+) in the netlist, (?!\1)[\d.]+ in the sizing"),
    ("XRB1", lambda line: [line.replace("xhigh_po_0p35", "xhigh_po_0p69")],
     r"RB1 \(XRB1\) in ota_fc_bias: model is sky130_fd_pr__res_xhigh_po_0p69 in the netlist, "
     r"sky130_fd_pr__res_xhigh_po_0p35 in the sizing"),
    ("XRB2", lambda line: [], r"RB2 \(xRB2\) is missing from ota_fc_bias"),
    ("XCL_0", lambda line: [], r"ota_fc_cap holds (\d+) MIM units but the sizing has (?!\1)\d+; CL_0 \(xCL_0\) is "
                               r"missing from ota_fc_cap"),
    ("XCX_0", spare, r"ota_fc_cap holds (\d+) MIM units but the sizing has (?!\1)\d+.*xSPARE_0 in ota_fc_cap is a "
                     r"sky130_fd_pr__cap_mim_m3_1 that neither the sizing nor the cells account for"),
    ("XCX_0", nudge("l"), r"CX_0 \(XCX_0\) in ota_fc_cap: l is [\d.]+ in the netlist, [\d.]+ in the sizing"),
    ("XCL_0", lambda line: [line + " m=2"], r"CL_0 \(XCL_0\) in ota_fc_cap: m is 2 in the netlist, 1 for one finger"),
], ids=["model", "w", "l", "missing-finger", "extra-transistor-in-cell", "extra-transistor-in-bias",
        "extra-transistor-in-block", "ideal-element-in-block", "bias-device-on-other-nodes", "rb1-length",
        "rb2-width", "rb1-model", "rb2-missing", "mim-unit-missing", "mim-unit-extra", "mim-unit-length",
        "mim-unit-multiplied"])
def test_check_refuses_an_edited_netlist(checked_netlist, reference_sizing, tmp_path, instance, change, message):
    lines = checked_netlist.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[:1] == [instance])
    lines[index:index + 1] = change(lines[index])
    out = tmp_path / "ota_fc.spice"
    out.write_text("\n".join(lines) + "\n")
    print(f"checking a netlist with {instance} edited")
    with pytest.raises(NetlistError, match=message):
        check.check_netlist(out, json.loads(reference_sizing.read_text()))


def without_fingers(name):
    def drop(text):
        return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"X{name}_"))
    return drop


NFOLD = cells.instance_line("ota_fc_nfold")
BIAS = cells.instance_line("ota_fc_bias")
CAP = cells.instance_line("ota_fc_cap")


def moved_to_block(text):
    """Move the first finger of MB1 from ota_fc_bias into the block."""
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XMB1_0 "))
    finger = lines.pop(index)
    end = next(number for number, line in enumerate(lines) if line.lower() == ".ends ota_fc")
    lines.insert(end, finger)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XM4_1 ", "XM4_1 F1 w=5 l ", 1), "does not parse"),
    (lambda text: text.replace(".ends ota_fc_pair", ""), "does not parse"),
    (lambda text: text.split(".ends ota_fc_pair")[1], "has no subcircuit ota_fc_pair"),
    (lambda text: text.replace("xPAIR ", "xPAIR2 INP INN F1 F2 TAIL VSS ota_fc_pair\nxPAIR ", 1),
     "places ota_fc_pair 2 times"),
    (lambda text: text.replace(NFOLD, NFOLD + "\n" + NFOLD.replace("xNFOLD", "xNFOLD2"), 1),
     "places ota_fc_nfold 2 times instead of once"),
    (lambda text: text.replace(NFOLD, "", 1), "places ota_fc_nfold 0 times instead of once"),
    (without_fingers("M6"), r"M6 has 0 instances in ota_fc_nfold but \d+ fingers in the sizing"),
    (lambda text: text.replace(NFOLD, NFOLD.replace("F1 F2", "F2 F1"), 1),
     "xNFOLD in ota_fc ties ota_fc_nfold to F2 F1 X OUT VBN VBN2 VSS instead of F1 F2 X OUT VBN VBN2 VSS"),
    (lambda text: text.replace(".subckt ota_fc_pload TAIL VP", ".subckt ota_fc_pload VP TAIL", 1),
     "ota_fc_pload has the ports VP TAIL X OUT VBP2 VDD VSS instead of TAIL VP X OUT VBP2 VDD VSS"),
    (moved_to_block, r"MB1 has (\d+) instances in ota_fc_bias but (?!\1)\d+ fingers in the sizing; "
                     r"MB1 finger 0 \(xMB1_0\) is missing from ota_fc_bias.*"
                     r"XMB1_0 in ota_fc is a finger of MB1, which belongs in ota_fc_bias"),
    (lambda text: text.replace(BIAS, "", 1), "places ota_fc_bias 0 times instead of once"),
    (lambda text: text.replace(CAP, CAP + "\n" + CAP.replace("xCAP", "xCAP2"), 1),
     "places ota_fc_cap 2 times instead of once"),
    (lambda text: text.replace(BIAS, BIAS.replace("VBN VBN2", "VBN2 VBN"), 1),
     "xBIAS in ota_fc ties ota_fc_bias to VP VBN2 VBN VBP2 VDD VSS instead of VP VBN VBN2 VBP2 VDD VSS"),
    (lambda text: text.replace(".subckt ota_fc_cap OUT VSS", ".subckt ota_fc_cap VSS OUT", 1),
     "ota_fc_cap has the ports VSS OUT instead of OUT VSS"),
    (lambda text: text.split(".ends ota_fc_bias")[1], "has no subcircuit ota_fc_bias"),
], ids=["garbled-line", "open-subcircuit", "missing-pair-cell", "pair-placed-twice", "nfold-placed-twice",
        "nfold-not-placed", "nfold-without-m6", "nfold-on-swapped-nets", "pload-ports-reordered",
        "bias-device-in-block", "bias-not-placed", "cap-placed-twice", "bias-on-swapped-nets", "cap-ports-swapped",
        "missing-bias-cell"])
def test_check_refuses_a_broken_netlist(checked_netlist, reference_sizing, tmp_path, edit, message):
    text = checked_netlist.read_text()
    out = tmp_path / "ota_fc.spice"
    out.write_text(edit(text))
    assert out.read_text() != text
    print(f"checking a netlist that should fail with {message!r}")
    with pytest.raises(NetlistError, match=message):
        check.check_netlist(out, json.loads(reference_sizing.read_text()))


def test_check_of_a_lone_cell_holds_its_passives(reference_sizing, tmp_path):
    design = json.loads(reference_sizing.read_text())
    for cell, old, new in (("ota_fc_cap", "XCX_0 ", "* XCX_0 "), ("ota_fc_bias", "XRB1 ", "* XRB1 ")):
        path = tmp_path / f"{cell}.spice"
        path.write_text(layout.schematic(cells.build(cell, design, drawing=False)).replace(old, new, 1))
        print(f"checking {cell} alone without {old.strip()}")
        with pytest.raises(NetlistError, match=rf"{old.strip()[1:]} \(x{old.strip()[1:]}\) is missing from {cell}"):
            check.check_netlist(path, design, cells.devices_of(cell, design))


def test_check_of_nothing_fails(reference_sizing, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nr1 A B 1k\n.ends other\n")
    with pytest.raises(NetlistError, match="checks nothing"):
        check.check_netlist(path, json.loads(reference_sizing.read_text()), ())


def test_check_refuses_a_missing_netlist(reference_sizing, tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        check.check_netlist(tmp_path / "none.spice", json.loads(reference_sizing.read_text()))


# The amplifier's cells

def test_hierarchical_names():
    print("naming S1 and S2 inside ota_fc_pload, the bias nets inside ota_fc_bias and each device inside its cell")
    assert cells.node_path("s1") == "xpload.s1"
    assert cells.node_path("S2") == "xpload.s2"
    assert [cells.node_path(node) for node in ("f1", "f2", "x", "tail", "vp", "vbn", "vbn2", "vbp2", "out")] == [
        "f1", "f2", "x", "tail", "vp", "vbn", "vbn2", "vbp2", "out"]
    assert [cells.node_path(node) for node in ("vn", "RS", "rm", "rn", "rp", "st", "su1", "SU12")] == [
        "xbias.vn", "xbias.rs", "xbias.rm", "xbias.rn", "xbias.rp", "xbias.st", "xbias.su1", "xbias.su12"]
    assert [cells.path_of(name) for name in ("M1", "M6", "M10", "MB2", "MB11", "MB12", "MS1", "MS9")] == [
        "xpair.", "xnfold.", "xpload.", "xbias.", "xbias.", "xbias.", "xbias.", "xbias."]
    assert [cells.cell_of(name) for name in ("M2", "M5", "M3", "MS1", "RB2", "MB10")] == [
        "ota_fc_pair", "ota_fc_nfold", "ota_fc_pload", "ota_fc_bias", "ota_fc_bias", "ota_fc_bias"]


@pytest.mark.parametrize("cell", ["ota_fc_nfold", "ota_fc_pload", "ota_fc_bias", "ota_fc_cap"])
def test_cell_netlist_follows_the_sizing(reference_sizing, tmp_path, capsys, cell):
    print(f"writing {cell} through msizer netlist")
    out = tmp_path / cell
    design = json.loads(reference_sizing.read_text())
    devices = cells.devices_of(cell, design)
    assert cli.main(["netlist", "--cell", cell, "--sizing", str(reference_sizing), "--out", str(out)]) == 0
    assert f"holds {', '.join(devices) or 'no transistor'} of" in capsys.readouterr().out
    path = out / f"{cell}.spice"
    assert path.read_text() == layout.schematic(cells.build(cell, design, drawing=False))
    check.check_netlist(path, design, devices)

    # Find the same subcircuit in the block
    block = tmp_path / "ota_fc.spice"
    netlist.write_netlist(reference_sizing, block, path="jinja2")
    alone = spice.comparable(spice.read(path.read_text()))
    assert set(alone) == {cell}
    assert alone[cell] == spice.comparable(spice.read(block.read_text()))[cell]


def test_cell_netlist_refuses_overrides_and_a_broken_sizing(reference_sizing, tmp_path, capsys):
    out = tmp_path / "nfold"
    arguments = ["netlist", "--cell", "ota_fc_nfold", "--sizing", str(reference_sizing), "--out", str(out)]
    assert cli.main([*arguments, "--fingers", "8"]) == 1
    assert "shape ota_fc_pair only; ota_fc_nfold takes its sizes from the sizing" in capsys.readouterr().err
    broken = edited(reference_sizing, tmp_path, lambda design: design["devices"].pop("M6"))
    assert cli.main(["netlist", "--cell", "ota_fc_nfold", "--sizing", str(broken), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "lacks M6" in error and not (out / "ota_fc_nfold.spice").exists()


# Fallback to the Jinja2 template

def test_broken_hdl21_venv_falls_back_and_says_so(reference_sizing, tmp_path):
    print("making a venv without Hdl21")
    broken = tmp_path / "venv"
    venv.EnvBuilder(with_pip=False).create(broken)
    out = tmp_path / "ota_fc.spice"
    used, how = netlist.write_netlist(reference_sizing, out, hdl21_python=broken / "bin" / "python")
    assert used == "jinja2"
    assert "No module named 'hdl21'" in how
    text = out.read_text()
    assert "* netlist path: jinja2" in text
    assert "through the Jinja2 template" in text.splitlines()[1]


def test_missing_hdl21_venv_falls_back_in_the_cli(reference_sizing, tmp_path):
    folder = tmp_path / "ota_fc"
    folder.mkdir()
    sizing_path = folder / "sizing.json"
    sizing_path.write_text(reference_sizing.read_text())
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "netlist", "--sizing", str(sizing_path),
                             "--out", str(folder), "--hdl21-python", str(tmp_path / "none" / "python")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "through the Jinja2 template" in result.stdout
    assert "does not exist" in (folder / "sizing.md").read_text()


def test_asking_for_hdl21_without_its_venv_fails(reference_sizing, tmp_path):
    with pytest.raises(NetlistError, match="will not import"):
        netlist.write_netlist(reference_sizing, tmp_path / "x.spice", hdl21_python=tmp_path / "python", path="hdl21")


# Refused sizings

def edited(reference_sizing, tmp_path, change):
    design = json.loads(reference_sizing.read_text())
    change(design)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(design))
    return path


@pytest.mark.parametrize("path", ["hdl21", "jinja2"])
@pytest.mark.parametrize("change, message", [
    (lambda design: design["devices"].update(M12=dict(design["devices"]["M11"], name="M12")), "no place for"),
    (lambda design: design["devices"].pop("M9"), "lacks M9"),
    (lambda design: design["devices"].pop("MS2"), "part of the start-up"),
    (lambda design: design["devices"].update(MB11=dict(design["devices"]["MB8"], role="VBN2 sink replica")),
     "only one of the replica stacks"),
])
def test_refused_sizing(reference_sizing, tmp_path, change, message, path):
    with pytest.raises(NetlistError, match=message):
        netlist.write_netlist(edited(reference_sizing, tmp_path, change), tmp_path / "x.spice",
                              hdl21_python=HDL21_PYTHON, path=path)


def test_sizing_without_startup_gives_a_block_without_it(reference_sizing, tmp_path):
    def drop(design):
        for name in [name for name, device in design["devices"].items() if device["role"].startswith("start-up")]:
            design["devices"].pop(name)

    path = edited(reference_sizing, tmp_path, drop)
    texts = {}
    for way in ("hdl21", "jinja2"):
        out = tmp_path / way / "ota_fc.spice"
        netlist.write_netlist(path, out, hdl21_python=HDL21_PYTHON, path=way)
        texts[way] = spice.comparable(spice.read(out.read_text()))
        assert not [name for name in texts[way]["ota_fc_bias"][1] if name.startswith("xms")]
        assert list(texts[way]["ota_fc"][1]) == ["xpair", "xnfold", "xpload", "xbias", "xcap"]
    assert texts["hdl21"] == texts["jinja2"]


def test_missing_or_garbled_sizing(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        netlist.write_netlist(tmp_path / "none.json", tmp_path / "x.spice")
    garbled = tmp_path / "sizing.json"
    garbled.write_text("{ devices")
    with pytest.raises(NetlistError, match="garbled"):
        netlist.write_netlist(garbled, tmp_path / "x.spice")


# The SPICE reader

def test_reader_joins_continuations_and_reads_suffixes():
    subckts = spice.read(".subckt a P Q\n* note\nx1 P Q\n+ sky130_fd_pr__nfet_01v8 w='5' l=0.5u\n.ends a\n")
    instance = subckts["a"].instances["x1"]
    assert instance.nodes == ("P", "Q")
    assert instance.params == {"w": 5.0, "l": pytest.approx(0.5e-6, rel=1e-12, abs=0)}


@pytest.mark.parametrize("text, message", [
    (".subckt a P\nx1 P m w='int((nf+1)/2) * w/nf * 0.29'\n.ends a\n", "not a plain number"),
    (".subckt a P\nx1 P m w=5 l\n.ends a\n", "follows the parameters"),
    (".subckt a P\nx1 P m w=5\n", "has no .ends"),
    ("x1 P m w=5\n", "outside any .subckt"),
    (".subckt a P\n.param w=5\n.ends a\n", "is not read here"),
    (".subckt a P\nx1 P m w=5\nx1 P m w=5\n.ends a\n", "appears twice"),
    ("+ w=5\n", "continuation with no line"),
    (".subckt a P\n.ends b\n", "closes a"),
])
def test_reader_refuses_what_it_cannot_read(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read(text)


def test_comparable_drops_only_kit_defaults():
    spelled = spice.read(".subckt a P\nx1 P m w=5 mult=1 m=1 sa=0\n.ends a\n")
    plain = spice.read(".subckt a P\nx1 P m w=5\n.ends a\n")
    doubled = spice.read(".subckt a P\nx1 P m w=5 m=2\n.ends a\n")
    assert spice.comparable(spelled) == spice.comparable(plain)
    assert spice.comparable(doubled) != spice.comparable(plain)


def test_comparable_keeps_diffusion_squares_off_the_kit_default():
    plain = spice.comparable(spice.read(".subckt a P\nx1 P m w=5\n.ends a\n"))
    for squares, default in ((0.028, True), (0.0280001, True), (0.0281, False), (0, False)):
        spelled = spice.comparable(spice.read(f".subckt a P\nx1 P m w=5 nrd={squares} nrs={squares}\n.ends a\n"))
        print(f"nrd = nrs = {squares} on a 5 um finger: {'kit default' if spelled == plain else 'kept'}")
        assert (spelled == plain) == default
