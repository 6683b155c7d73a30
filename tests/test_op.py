# Operating point tests

import json
import math
from pathlib import Path

import pytest

from milliamp_sizer import netlist, op, sim, sizing, spec
from milliamp_sizer.op import OpError

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
SUPPLY_FED = ("M3", "M10", "M11", "MB3", "MB4", "MB5", "MB7", "MB10")


def point(id_, vgs, vds, vth, vdsat):
    return {"id": id_, "vgs": vgs, "vds": vds, "vth": vth, "vdsat": vdsat, "gm": 1e-6}


# Regions

@pytest.mark.parametrize("sign", [1, -1])
def test_region_just_either_side_of_vdsat(sign):
    print(f"polarity {sign:+d}")
    assert op.region(point(sign * 1e-6, sign * 0.6, sign * 0.2001, sign * 0.5, sign * 0.2)) == "saturation"
    assert op.region(point(sign * 1e-6, sign * 0.6, sign * 0.1999, sign * 0.5, sign * 0.2)) == "linear"
    assert op.margin(point(sign * 1e-6, sign * 0.6, sign * 0.25, sign * 0.5, sign * 0.2)) == pytest.approx(0.05)


def test_region_off_needs_both_a_tiny_current_and_a_gate_under_threshold():
    assert op.region(point(0.99e-9, 0.3, 0.5, 0.5, 0.05)) == "off"
    assert op.region(point(1.01e-9, 0.3, 0.5, 0.5, 0.05)) == "saturation"
    assert op.region(point(0.99e-9, 0.51, 0.5, 0.5, 0.05)) == "saturation"


def test_missing_or_broken_values_fail():
    devices = {"M3": {"model": "pfet_01v8"}}
    printed = {"idd": 1e-4, "v(out)": 0.9, **{op.node_probe(node): 0.5 for node in op.NODES}}
    printed.update({f"{op.probe('M3', devices['M3'])}[{name}]": 1.0 for name in op.PARAMETERS})
    assert op.read_point(printed, devices)["devices"]["M3"]["vds"] == 1.0
    for key, value in (("idd", None), ("v(xdut.tail)", None), (f"{op.probe('M3', devices['M3'])}[vdsat]", math.nan)):
        broken = dict(printed)
        if value is None:
            broken.pop(key)
        else:
            broken[key] = value
        with pytest.raises(OpError):
            op.read_point(broken, devices)


def test_probes_name_devices_and_nodes_inside_their_cells():
    assert op.probe("M10", {"model": "pfet_01v8"}) == "@m.xdut.xpload.xm10_0.msky130_fd_pr__pfet_01v8"
    assert op.probe("M6", {"model": "nfet_01v8"}) == "@m.xdut.xnfold.xm6_0.msky130_fd_pr__nfet_01v8"
    assert op.probe("M1", {"model": "pfet_01v8_lvt"}) == "@m.xdut.xpair.xm1_0.msky130_fd_pr__pfet_01v8_lvt"
    assert op.probe("MB2", {"model": "nfet_01v8"}) == "@m.xdut.xbias.xmb2_0.msky130_fd_pr__nfet_01v8"
    assert op.probe("MS1", {"model": "nfet_01v8"}) == "@m.xdut.xbias.xms1_0.msky130_fd_pr__nfet_01v8"
    assert op.node_probe("s1") == "v(xdut.xpload.s1)" and op.node_probe("f2") == "v(xdut.f2)"
    assert [op.node_probe(node) for node in ("vn", "st", "vp", "vbn2")] == [
        "v(xdut.xbias.vn)", "v(xdut.xbias.st)", "v(xdut.vp)", "v(xdut.vbn2)"]
    deck = op.deck("ota_fc.spice", spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0][0],
                   {"M11": {"model": "pfet_01v8"}})
    print(deck)
    assert "print v(xdut.xpload.s2)" in deck and "print @m.xdut.xpload.xm11_0.msky130_fd_pr__pfet_01v8[gm]" in deck


def test_figures_read_only_whole_numbers():
    log = "idd = 1.5e-04\nv(xdut.tail) = 1.2\nnoise = nan\nwarning: x = 3 volts\n"
    assert sim.figures(log) == {"idd": 1.5e-4, "v(xdut.tail)": 1.2}


def test_markdown_lists_devices_outside_saturation():
    corners = [corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0] if corner.name == "tt"]
    devices = {"M3": {"role": "tail"}, "M10": {"role": "source"}, "MS1": {"role": "start-up injector"}}
    points = {"tt": {"idd": 1e-4, "out": 0.9, "nodes": {"tail": 1.2},
                     "devices": {"M3": point(-5e-6, -0.8, -0.6, -0.5, -0.15),
                                 "M10": point(-5e-6, -0.8, -0.1, -0.5, -0.15),
                                 "MS1": point(1e-12, 0.1, 1.0, 0.6, 0.05)}}}
    text = op.markdown(points, corners, {"block": "ota_fc", "devices": devices}, "msizer op", "x.spice")
    print(text)
    assert "Not in saturation: M10 of the amplifier and bias; MS1 of the start-up branch." in text
    assert "The tail M3 has 450 mV of headroom" in text


# Corner header

def test_corner_header_follows_the_corner():
    corners = {corner.name: corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0]}
    header = sim.corner_header(corners["ss_hot"])
    assert "parameters_fet_ss.spice" in header and "parameters_res_high.spice" in header
    assert "rescap/res_high__cap_high.spice" in header and ".temp 125" in header and ".param vdd=1.71" in header
    assert "rescap/res_typical__cap_typical__lin.spice" in sim.corner_header(corners["tt"])
    with pytest.raises(sim.SimError, match="nominal resistor only"):
        sim.corner_header(corners["tt"].__class__(**{**corners["tt"].__dict__, "cap": "high"}))
    with pytest.raises(sim.SimError, match="has no"):
        sim.corner_header(corners["tt"].__class__(**{**corners["tt"].__dict__, "process": "nokit"}))


# One real operating point at tt, checked against the node voltages of the same run

@pytest.fixture(scope="module")
def tt_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    specification = spec.read_spec(ROOT / "specs" / "ota_fc.toml")
    design = sizing.size(specification)
    sizing_path = sizing.write_sizing(design, folder, "specs/ota_fc.toml")
    netlist.write_netlist(sizing_path, folder / "ota_fc.spice", hdl21_python=HDL21_PYTHON)
    tt = next(corner for corner in specification.corners if corner.name == "tt")
    print("running the operating point at tt")
    return op.run_corner(folder / "ota_fc.spice", tt, design["devices"], folder / "run"), design, tt


def diffusion_drop(device, values):
    """Return the most that a finger's drain and source diffusion can drop, from the kit's squares and sheet."""
    width = device["w_um"] / device["fingers"]
    squares = 2 * 0.14 / width
    sheet = 361 / width + 1489
    return abs(values["id"]) * squares * sheet


def test_device_voltages_agree_with_node_voltages(tt_point):
    result, design, tt = tt_point
    nodes, devices = result["nodes"], result["devices"]

    # Hold each device's own voltage under the node voltages by no more than its diffusion's drop, with 3 uV for
    # the printed digits
    for name, quantity, across in (("M4", "vds", nodes["f1"]), ("M3", "vds", tt.vdd - nodes["tail"]),
                                   ("M10", "vds", tt.vdd - nodes["s1"]), ("M6", "vgs", nodes["vbn2"] - nodes["f1"])):
        drop = diffusion_drop(design["devices"][name], devices[name])
        inside = abs(devices[name][quantity])
        print(f"{name}: |{quantity}| {inside:.6f} V across nodes at {across:.6f} V, diffusion drop up to {drop * 1e6:.1f} uV")
        assert -3e-6 <= across - inside <= drop + 3e-6, name
    assert result["out"] == pytest.approx(tt.vocm, abs=0.01)


def test_supply_current_is_the_sum_of_the_devices_fed_from_vdd(tt_point):
    result, design, _ = tt_point
    fed = sum(abs(result["devices"][name]["id"]) * design["devices"][name]["fingers"] for name in SUPPLY_FED)
    pullup = abs(result["devices"]["MS3"]["id"])
    print(f"idd {result['idd'] * 1e6:.2f} uA, devices {(fed + pullup) * 1e6:.2f} uA")
    assert result["idd"] == pytest.approx(fed + pullup, rel=0.002, abs=0)


def test_currents_follow_the_sizing_at_tt(tt_point):
    result, design, _ = tt_point
    predicted = design["predictions"]["tt"]["ngspice"]
    tail = abs(result["devices"]["M3"]["id"]) * design["devices"]["M3"]["fingers"]
    print(f"tail {tail * 1e6:.1f} uA against {predicted['tail'] * 1e6:.1f} uA predicted")
    assert tail == pytest.approx(predicted["tail"], rel=0.1, abs=0)
