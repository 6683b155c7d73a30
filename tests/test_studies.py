# Tests of the study scripts' helpers: the tc-scaled netlist copy and the variants' settings

import importlib.util
import tomllib
from pathlib import Path

import pytest

from milliamp_sizer import resistors, sizing, spec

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

EXTRACTED = """* ota_fc, extracted by Magic
.subckt ota_fc VDD VSS INP INN OUT
X87 net_264_265_61_325 xbias_rm VSS sky130_fd_pr__res_generic_nd w=1 l=9.81
X267 xbias_rs xbias_rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.18
.ends ota_fc
"""


@pytest.mark.parametrize("netlist, written", [(NETLIST, "l={}\n"), (HDL21, "l='{}' \n"), (BIAS_CELL, "l={}\n"),
                                              (EXTRACTED, "l={}\n")])
@pytest.mark.parametrize("factor, expected", [(1.178, "1.3795"), (0.784, "0.9379")])
def test_resistor_body_is_scaled(tmp_path, netlist, written, factor, expected):
    # Scale the 1.1208 um body of a 1.18 um resistor, and keep the kit's 0.0592 um trim as it is
    print(f"scaling the res_xhigh_po body of 1.18 um by {factor}")
    source = tmp_path / "in.spice"
    source.write_text(netlist)
    found = tc_scaled.scaled_netlist(source, factor, tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    assert found == [(1.18, pytest.approx(0.0592 + 1.1208 * factor))]
    assert written.format(expected) in text
    # Leave the model resistor and every other line alone
    assert text.replace(written.format(expected), written.format("1.18")) == netlist


def test_scaled_body_simulates_as_silicon_s_body(tmp_path):
    # Compare ngspice's body of the scaled copy with silicon's body of the drawn length, from the resistor models
    corner = next(entry for entry in tc_scaled.corners(ROOT / "signoff" / "ota_fc.limits.toml")
                  if entry.name == "ss_cold")
    factor = tc_scaled.body_factor(corner)
    source = tmp_path / "in.spice"
    source.write_text(EXTRACTED)
    (_, scaled), = tc_scaled.scaled_netlist(source, factor, tmp_path / "out.spice")
    copied = resistors.xhigh_po_parts(scaled * 1e-6, "high", -40.0, "ngspice")[0]
    silicon = resistors.xhigh_po_parts(1.18e-6, "high", -40.0, "silicon")[0]
    print(f"factor {factor:.4f}: ngspice body of the copy {copied:.1f} ohm, silicon body {silicon:.1f} ohm")
    assert copied == pytest.approx(silicon, rel=2e-4, abs=0)


def test_every_res_xhigh_po_segment_is_scaled(tmp_path):
    text = EXTRACTED.replace(".ends", "X268 xbias_rm n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.0\n.ends")
    source = tmp_path / "in.spice"
    source.write_text(text)
    found = tc_scaled.scaled_netlist(source, 0.784, tmp_path / "out.spice")
    print(f"segments {found}")
    assert [before for before, _ in found] == [1.18, 2.0]
    assert "l=0.9379\n" in (tmp_path / "out.spice").read_text()


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("_0p35", "_0p69"), "holds no res_xhigh_po_0p35"),
    ("", "holds no res_xhigh_po_0p35"),
    (HDL21.replace("l='1.18' ", ""), "needs one length"),
    (NETLIST.replace("l=1.18", "l=1.18 l=1.2"), "needs one length"),
    (EXTRACTED.replace("l=1.18", "l=0.05"), "leaves no body"),
])
def test_missing_or_garbled_resistor_fails(tmp_path, text, message):
    source = tmp_path / "in.spice"
    source.write_text(text)
    with pytest.raises(SystemExit, match=message):
        tc_scaled.scaled_netlist(source, 0.784, tmp_path / "out.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        tc_scaled.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)])


def test_body_factor_by_hand():
    # Take tc1 from the corner's sheet resistance and both coefficients from 25 C, as the kit's model does
    cases = {case.name: case for case in tc_scaled.corners(ROOT / "signoff" / "ota_fc.limits.toml")}
    assert list(cases) == list(tc_scaled.CHOSEN)
    hand = {"ss_cold": 1 + (1.47e-3 + 5e-7 * 2300) * 65 + 2.7e-6 * 65 ** 2,
            "ss_hot_1v89_lowres": 1 - (1.47e-3 + 5e-7 * 1700) * 100 + 2.7e-6 * 100 ** 2,
            "ss_cold_1v89_low": 1 + (1.47e-3 + 5e-7 * 1700) * 65 + 2.7e-6 * 65 ** 2}
    for name, value in hand.items():
        print(f"{name}: body factor {tc_scaled.body_factor(cases[name]):.4f}, by hand {value:.4f}")
        assert tc_scaled.body_factor(cases[name]) == pytest.approx(value, rel=1e-9, abs=0)
    assert tc_scaled.body_factor(cases["ff_cold_1v71_high"]) > 1 > tc_scaled.body_factor(cases["ss_hot"])
    crossing = cases["ff_cold_1v71_high"]
    assert (crossing.process, crossing.vdd, crossing.temp, crossing.res, crossing.cap) == ("ff", 1.71, -40.0, "high",
                                                                                          "high")


def test_table_marks_a_figure_just_past_its_bound():
    cases = tc_scaled.corners(ROOT / "signoff" / "ota_fc.limits.toml")[:2]
    rows = spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[1]
    binding = [rows[name] for name in spec.BINDING_ROWS]
    met = {"gain_db": 60.0, "ugf_mhz": 20.0, "pm_deg": 65.0, "vn_100k_nv": 25.0, "idd_ua": 400.0, "swing_v": 1.0}
    past = {"gain_db": 59.99, "ugf_mhz": 19.99, "pm_deg": 64.99, "vn_100k_nv": 25.01, "idd_ua": 400.1,
            "swing_v": 0.999}
    for first, second in ((met, past), (past, met)):
        lines, misses = tc_scaled.table(cases, binding, {cases[0].name: first, cases[1].name: second})
        print("\n".join(lines))
        assert misses == 6
        assert lines[2 if first is past else 3].count("**") == 12
        assert "**" not in lines[3 if first is past else 2]

    # Refuse a case whose bench printed no figure
    short = {key: value for key, value in past.items() if key != "ugf_mhz"}
    with pytest.raises(SystemExit, match="printed no ugf_mhz"):
        tc_scaled.table(cases, binding, {cases[0].name: met, cases[1].name: short})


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


def test_listed_attempt3_nd4_is_the_default_specification():
    from milliamp_sizer import explore

    listed = tomllib.loads((ROOT / "studies" / "attempt3" / "variants.toml").read_text())
    default = tomllib.loads((ROOT / "specs" / "ota_fc.toml").read_text())
    variant = next(v for v in listed["variant"] if v["name"] == "attempt3_nd4")
    assert spec.with_settings(default, variant["set"]) == default

    # Hold every setting that the search moves, and every bias setting of the base, to the variant
    searched = explore.base_settings(default, ROOT / "specs" / "ota_fc.toml")
    assert set(searched) | set(listed["base"]) == set(variant["set"])


def test_listed_base_gives_the_search_s_points_their_own_bias():
    listed = tomllib.loads((ROOT / "studies" / "attempt3" / "variants.toml").read_text())
    default = spec.read_data(ROOT / "specs" / "ota_fc.toml")
    variant = next(v for v in listed["variant"] if v["name"] == "attempt3")
    data = spec.with_settings(spec.with_settings(default, listed["base"], add=True), variant["set"])
    parsed = spec.parse_spec(data, ROOT / "specs" / "ota_fc.toml")
    design = sizing.build_design(parsed)
    print(f"attempt3: reference {design['bias']['reference'] * 1e6:g} uA, res_xhigh_po {design['bias']['xhigh_um']} um, "
          f"res_generic_nd {design['bias']['nd_um']} um")
    assert (design["bias"]["xhigh_um"], design["bias"]["nd_um"]) == (1.12, 117.74)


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
