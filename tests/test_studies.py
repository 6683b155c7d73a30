# Tests of the study scripts' helpers: the tc-scaled netlist copy and the variants' settings

import importlib.util
import tomllib
from pathlib import Path

import pytest

from milliamp_sizer import spec

ROOT = Path(__file__).resolve().parents[1]


def load(relative):
    """Import a study script as a module."""
    path = ROOT / relative
    loaded = importlib.util.spec_from_file_location(path.parent.name + "_run", path)
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


tc_scaled = load("studies/tc_scaled/run.py")
attempts = load("studies/attempts/run.py")
pole_impedance = load("studies/pole_impedance/run.py")
convergence = load("studies/convergence/run.py")
extracted_compare = load("studies/extracted/compare.py")

HDL21 = """* two resistors
.subckt ota_fc VDD VSS INP INN OUT
xRB1
+ RS RM VSS 
+ sky130_fd_pr__res_xhigh_po_0p35
+ l='1.18' 

xRB2
+ RM VSS VSS 
+ sky130_fd_pr__res_generic_nd
+ w='1' l='124.98' m='1' 
.ends ota_fc
"""

NETLIST = """* two resistors
.subckt ota_fc VDD VSS INP INN OUT
xRB1 RS RM VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.18
xRB2 RM VSS VSS sky130_fd_pr__res_generic_nd w=1 l=124.98
.ends ota_fc
"""

BIAS_CELL = """* two resistors in the bias cell
.subckt ota_fc_bias VP VBN VBN2 VBP2 VDD VSS
XRB1 RS RM VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=1.18
XRB2 RM VSS VSS sky130_fd_pr__res_generic_nd w=1 l=124.98
.ends ota_fc_bias
"""


# Scaled netlist copy

@pytest.mark.parametrize("netlist, written", [(NETLIST, "l={}\n"), (HDL21, "l='{}' \n"), (BIAS_CELL, "l={}\n")])
@pytest.mark.parametrize("factor, expected", [(1.178, "1.39"), (0.784, "0.9251")])
def test_resistor_body_is_scaled(tmp_path, netlist, written, factor, expected):
    print(f"scaling the res_xhigh_po body of 1.18 um by {factor}")
    source = tmp_path / "in.spice"
    source.write_text(netlist)
    before, after = tc_scaled.scaled_netlist(source, factor, tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    assert before == 1.18 and after == pytest.approx(1.18 * factor)
    assert written.format(expected) in text
    # Leave the model resistor and every other line alone
    assert text.replace(written.format(expected), written.format("1.18")) == netlist


@pytest.mark.parametrize("text", [NETLIST.replace("xRB1", "xRX1"), NETLIST.replace("l=1.18", "l=1.18 m=2"),
                                  NETLIST + NETLIST.splitlines(keepends=True)[2], HDL21.replace("l='1.18' ", ""),
                                  HDL21.replace("_0p35", "_0p69"), BIAS_CELL.replace("XRB2 RM", "xrb1 RM")])
def test_missing_or_doubled_resistor_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    with pytest.raises(SystemExit, match="expected one res_xhigh_po_0p35"):
        tc_scaled.scaled_netlist(source, 0.784, tmp_path / "out.spice")


def test_scale_by_temperature():
    # Scale up at the cold end and down at the hot end, as the kit's positive tc1 makes the body
    corners = tc_scaled.corners(ROOT / "signoff" / "ota_fc.limits.toml")
    assert [corner.name for corner in corners] == list(tc_scaled.CHOSEN)
    factors = {corner.name: tc_scaled.SCALE[corner.temp] for corner in corners}
    assert factors["ss_cold"] > 1 > factors["ss_hot"] == factors["ff_hot"] == factors["ss_lowres_hot_hv"]
    extra = corners[-1]
    assert (extra.process, extra.vdd, extra.temp, extra.res) == ("ss", 1.89, 125.0, "low")


# Convergence study's probes and variants

def test_convergence_probes_follow_the_bias_cell():
    print(f"convergence probes: {convergence.MB2_FINGER}, {', '.join(map(convergence.node_probe, convergence.PROBES))}")
    assert convergence.MB2_FINGER == "@m.xdut.xbias.xmb2_0.msky130_fd_pr__nfet_01v8[id]"
    assert [convergence.node_probe(node) for node in convergence.PROBES] == [
        "v(xdut.vp)", "v(xdut.xbias.vn)", "v(xdut.vbn)", "v(xdut.vbn2)", "v(xdut.vbp2)", "v(xdut.xbias.rs)",
        "v(xdut.xbias.rm)"]


def test_convergence_variants_edit_the_bias_cell():
    text = convergence.with_ideal_resistors(BIAS_CELL, {"rs": 0.3, "rm": 0.1, "mb2": 1e-5})
    print(text)
    assert "RB1 RS RM 20000\n" in text and "RB2 RM VSS 10000\n" in text and "sky130_fd_pr__res" not in text
    block = BIAS_CELL + ".subckt ota_fc VDD VSS INP INN OUT\nxBIAS VP VBN VBN2 VBP2 VDD VSS ota_fc_bias\n.ends ota_fc\n"
    held = convergence.with_bias_sources(block, {"vp": 1.1, "vbn": 0.5, "vbn2": 0.8, "vbp2": 0.6})
    print(held)
    assert "RB" not in held.upper() and "xBIAS" not in held
    assert held.splitlines()[-5:] == ["VHOLD_VP VP VSS 1.100000", "VHOLD_VBN VBN VSS 0.500000",
                                      "VHOLD_VBN2 VBN2 VSS 0.800000", "VHOLD_VBP2 VBP2 VSS 0.600000", ".ends ota_fc"]


# Variants' settings

def test_settings_applied_and_written_back():
    default = tomllib.loads((ROOT / "specs" / "ota_fc.toml").read_text())
    changed = spec.with_settings(default, {"roles.sink.l_um": 4.0, "budget.current": 2e-4})
    assert changed["roles"]["sink"]["l_um"] == 4.0 and changed["budget"]["current"] == 2e-4
    assert default["budget"]["current"] != 2e-4, "the default must not change"
    assert tomllib.loads("\n".join(spec.to_toml(changed))) == changed


@pytest.mark.parametrize("key", ["roles.sinks.l_um", "budget.currents"])
def test_unknown_setting_fails(key):
    default = tomllib.loads((ROOT / "specs" / "ota_fc.toml").read_text())
    with pytest.raises(spec.SpecError, match="has no"):
        spec.with_settings(default, {key: 1.0})


def test_listed_attempt2_is_the_study_s_copy_of_attempt_2():
    listed = tomllib.loads((ROOT / "studies" / "attempts" / "variants.toml").read_text())
    default = tomllib.loads((ROOT / "studies" / "attempts" / "attempt2.toml").read_text())
    variant = next(v for v in listed["variant"] if v["name"] == "attempt2")
    assert spec.with_settings(spec.with_settings(default, listed["base"]), variant["set"]) == default


def test_listed_attempt3_is_the_default_specification():
    from milliamp_sizer import explore

    listed = tomllib.loads((ROOT / "studies" / "attempt3" / "variants.toml").read_text())
    default = tomllib.loads((ROOT / "specs" / "ota_fc.toml").read_text())
    variant = next(v for v in listed["variant"] if v["name"] == "attempt3")
    assert spec.with_settings(default, variant["set"], add=True) == default

    # Hold every setting that the search moves to the variant, so that none is left to the default
    searched = explore.base_settings(default, ROOT / "specs" / "ota_fc.toml")
    assert set(variant["set"]) == set(searched)


def test_optional_key_is_added_only_when_asked():
    default = tomllib.loads((ROOT / "specs" / "ota_fc.toml").read_text())
    with pytest.raises(spec.SpecError, match="has no key topology.ugf_aim"):
        spec.with_settings(default, {"topology.ugf_aim": 24e6})
    added = spec.with_settings(default, {"topology.ugf_aim": 24e6}, add=True)
    assert added["topology"]["ugf_aim"] == 24e6 and "ugf_aim" not in default["topology"]
    with pytest.raises(spec.SpecError, match="has no section"):
        spec.with_settings(default, {"nosection.key": 1.0}, add=True)


# Devices on F2 from an operating point

def test_f2_terms_by_hand_and_a_missing_print_fails(tmp_path, monkeypatch):
    devices = {name: {"model": "nfet_01v8", "fingers": 2} for name in ("M2", "M5", "M7")}
    quantities = ("cdd", "cgdo", "capbd", "cgs", "cds", "cbs", "cgso", "capbs", "cgg", "cgbo", "gm", "gmbs", "gds")
    values = dict(zip(quantities, (10e-15, 1e-15, 2e-15, -30e-15, 12e-15, -5e-15, 3e-15, 4e-15, 40e-15, 0.0,
                                   1e-3, 0.2e-3, 0.01e-3)))

    def printed(dropped=None):
        lines = []
        for name in devices:
            probe = f"@m.xdut.{pole_impedance.cells.path_of(name)}x{name}_0.msky130_fd_pr__nfet_01v8"
            lines += [f"{probe}[{quantity}] = {value:g}" for quantity, value in values.items() if quantity != dropped]
        return "\n".join(lines)

    corner = spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0][0]
    monkeypatch.setattr(pole_impedance.sim, "run", lambda deck, folder, name: printed())
    terms, conductance = pole_impedance.f2_terms(tmp_path / "block.spice", {"devices": devices}, corner, tmp_path)

    # Hand calculation, two fingers each: a drain is 2 x 13 fF, M7's source 2 x (23 + 3 + 4) fF
    print(f"terms {terms}, conductance {conductance}")
    assert terms["M2 drain"] == pytest.approx(26e-15) and terms["M5 drain"] == pytest.approx(26e-15)
    assert terms["M7 source"] == pytest.approx(60e-15)
    assert conductance["gm7 + gmbs7"] == pytest.approx(2.4e-3)
    assert conductance["gds of M2, M5 and M7"] == pytest.approx(0.06e-3)

    monkeypatch.setattr(pole_impedance.sim, "run", lambda deck, folder, name: printed("capbs"))
    with pytest.raises(SystemExit, match="printed no"):
        pole_impedance.f2_terms(tmp_path / "block.spice", {"devices": devices}, corner, tmp_path)


# Schematic against extracted figures

def write_values(path, lines, netlist):
    import csv

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([*line, netlist] for line in lines)
    return str(path)


def test_compare_sets_each_corner_side_by_side(tmp_path, capsys):
    schematic = write_values(tmp_path / "s.csv", [("ugf", "tt", 27.4, "MHz"), ("ugf", "ss_hot", 22.66, "MHz"),
                                                  ("offset", "tt, sigma of 40 samples", 1.819, "mV")], "schematic")
    extracted = write_values(tmp_path / "e.csv", [("ugf", "tt", 25.26, "MHz"), ("ugf", "ss_hot", 21.05, "MHz"),
                                                  ("area", "the bounding box of ota_fc", 33718, "um2")], "extracted")
    extracted_compare.main(["--schematic", schematic, "--extracted", extracted])
    text = capsys.readouterr().out
    print(text)
    assert "| ugf | MHz | 27.4 / 25.26 |  | 22.66 / 21.05 |  |  |" in text
    assert "| offset | mV | 1.819 / - |" in text
    assert "area (um2) at the bounding box of ota_fc: - / 3.372e+04" in text


@pytest.mark.parametrize("schematic_kind, extracted_kind, line, message", [
    ("extracted", "extracted", ("ugf", "tt", 1, "MHz"), "hold runs of extracted"),
    ("schematic", "schematic", ("ugf", "tt", 1, "MHz"), "only runs of the schematic"),
    ("schematic", "extracted", ("ugf", "tt", "", "MHz"), "lacks value"),
    ("schematic", "extracted", ("ugf", "tt", "2.1.3", "MHz"), "not a number"),
])
def test_compare_refuses_mixed_or_garbled_values(tmp_path, schematic_kind, extracted_kind, line, message):
    schematic = write_values(tmp_path / "s.csv", [line], schematic_kind)
    extracted = write_values(tmp_path / "e.csv", [line], extracted_kind)
    with pytest.raises(SystemExit, match=message):
        extracted_compare.main(["--schematic", schematic, "--extracted", extracted])


def test_compare_refuses_a_figure_given_twice(tmp_path):
    schematic = write_values(tmp_path / "s.csv", [("ugf", "tt", 1, "MHz"), ("ugf", "tt", 2, "MHz")], "schematic")
    extracted = write_values(tmp_path / "e.csv", [("ugf", "tt", 1, "MHz")], "extracted")
    with pytest.raises(SystemExit, match="given twice"):
        extracted_compare.main(["--schematic", schematic, "--extracted", extracted])
