# Sizing tests

import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from milliamp_sizer import cli, resistors, sizing, spec
from milliamp_sizer.sizing import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
AIMED_LVT = CASES / "spec_vicm09" / "ota_fc_lvt.toml"


@pytest.fixture(scope="module")
def default_spec():
    return spec.read_spec(ROOT / "specs" / "ota_fc.toml")


@pytest.fixture(scope="module")
def aimed_spec(default_spec):
    """Return the default specification with its extra capacitance found from a 24 MHz aim."""
    aimed = copy.deepcopy(default_spec)
    aimed.topology = {key: value for key, value in aimed.topology.items() if key != "extra_capacitance"}
    aimed.topology["ugf_aim"] = 24e6
    return aimed


@pytest.fixture(scope="module")
def default_design(default_spec):
    print("sizing the default specification")
    return sizing.size(default_spec)


def corner(specification, name):
    return next(entry for entry in specification.corners if entry.name == name)


# The default sizing

def test_default_sizing_holds_its_budget(default_spec, default_design):
    devices = default_design["devices"]
    assert [f"M{index}" for index in range(1, 12)] == [name for name in devices if not name.startswith(("MB", "MS"))]
    figures = default_design["predictions"]["tt"]["ngspice"]
    print(f"tt: {figures['supply'] * 1e6:.1f} uA against a budget of {default_spec.current * 1e6:.1f} uA")
    assert figures["supply"] == pytest.approx(default_spec.current, rel=0.03, abs=0)

    # Hold the folding current above the input current at every corner
    for by_model in default_design["predictions"].values():
        for entry in by_model.values():
            assert entry["branch"] >= 1.15 * entry["tail"] / 2
    for name in ("M1", "M2"):
        assert devices[name]["fingers"] % 4 == 0

    # Keep every amplifier finger, and each bias leg that mirrors one, in the model bin that the tables hold
    for name, device in devices.items():
        if not name.startswith("MS"):
            assert 5.0 <= device["w_um"] / device["fingers"] <= 7.0, name

    # Mirror the tail and sinks from one reference finger each, each finger carrying a little less than its diode
    assert devices["M3"]["w_um"] / devices["M3"]["fingers"] == devices["MB3"]["w_um"]
    assert devices["M4"]["w_um"] / devices["M4"]["fingers"] == devices["MB6"]["w_um"]
    for name, diode in (("M3", "MB3"), ("M4", "MB6")):
        share = devices[name]["current"] / (devices[name]["fingers"] * devices[diode]["current"])
        print(f"{name} carries {share:.3f} of its fingers' reference")
        assert 0.85 < share < 1.0


def test_every_row_is_judged_at_every_corner(default_spec, default_design):
    assert set(default_design["predictions"]) == {entry.name for entry in default_spec.corners}
    for by_model in default_design["predictions"].values():
        assert set(by_model) == {"ngspice", "silicon"}
    for name, verdict in default_design["rows"].items():
        print(f"{name}: {verdict['worst']:.4g} {verdict['unit']} at {verdict['corner']} ({verdict['resistor_model']})")
    assert set(default_design["rows"]) == set(sizing.ROW_FIGURES)
    assert default_design["predicted_misses"] == [name for name, verdict in default_design["rows"].items()
                                                  if not verdict["meets"]]


# Noise of the review's plain sizing (finding R1)

def test_plain_sizing_predicts_the_review_noise():
    plain = spec.read_spec(CASES / "review_plain_sizing.toml")
    design = sizing.build_design(plain, extra=2e-12)
    sink = design["devices"]["M4"]

    # Hold the review's 1 um sinks at about 80 uA, which take 85 um because each finger carries less than its diode
    print(f"sinks {sink['w_um']:g}/{sink['l_um']:g} um at {sink['current'] * 1e6:.1f} uA")
    assert sink["l_um"] == 1.0
    assert sink["current"] == pytest.approx(80e-6, rel=0.1, abs=0)
    for name, by_model in sizing.predict_all(design, plain.corners).items():
        figures = by_model["ngspice"]
        noise = figures["noise_100k"] * 1e9
        share = figures["noise_shares"]["sink"] * 1e9
        print(f"{name}: {noise:.1f} nV/rtHz, sinks {share:.1f}, sink current {figures['sink'] * 1e6:.0f} uA")

        # Hold it to the review's 34 to 48 nV/rtHz, far from the first plan's 12 to 16
        assert 34 / 1.1 <= noise <= 48 * 1.1
        assert share ** 2 > 0.8 * noise ** 2


# Resistor models in the predictions (findings R5 and T3, case S2)

def test_silicon_resistor_at_one_point_by_hand(default_spec, default_design):
    bias = default_design["bias"]
    hot = corner(default_spec, "ff_hot")

    # Scale the xhigh_po body by its tc1 and tc2 from 25 C, and leave the heads and the nd as ngspice has them
    body, head = resistors.xhigh_po_parts(bias["xhigh_um"] * 1e-6, "low", 27.0, "ngspice")
    tc1 = -1.47e-3 - 5e-7 * 1700.0
    tc2 = 2.7e-6
    body_hot = body * (1 + tc1 * 100 + tc2 * 100 ** 2)
    head_hot = sum(resistors.xhigh_po_parts(bias["xhigh_um"] * 1e-6, "low", 125.0, "ngspice")) - body
    nd_hot = resistors.nd_resistance(bias["nd_um"] * 1e-6, bias["nd_width_um"] * 1e-6, "low", 125.0, "silicon", "ff")
    hand = body_hot + head_hot + nd_hot
    silicon = sizing.bias_resistance(bias, hot, "silicon")
    ngspice = sizing.bias_resistance(bias, hot, "ngspice")
    print(f"ff_hot: silicon {silicon / 1e3:.3f} kohm, by hand {hand / 1e3:.3f} kohm, ngspice {ngspice / 1e3:.3f} kohm")
    assert silicon == pytest.approx(hand, rel=0.01, abs=0)
    assert silicon < ngspice

    # The weak-inversion reference current follows 1/R
    figures = default_design["predictions"]["ff_hot"]
    ratio = figures["silicon"]["reference"] / figures["ngspice"]["reference"]
    print(f"reference current ratio {ratio:.4f} against the resistance ratio {ngspice / silicon:.4f}")
    assert ratio == pytest.approx(ngspice / silicon, rel=0.03, abs=0)
    assert figures["silicon"]["supply"] > figures["ngspice"]["supply"]


def test_resistor_split_without_a_share_is_flat_in_silicon(default_spec):
    flat = copy.deepcopy(default_spec)
    flat.bias = {key: value for key, value in flat.bias.items() if key != "nd_share"}
    bias = sizing.build_design(flat)["bias"]
    values = [resistors.bias_resistance(bias["xhigh_um"] * 1e-6, bias["nd_um"] * 1e-6, bias["nd_width_um"] * 1e-6,
                                        "nominal", temp, "silicon") for temp in (-40.0, 27.0, 125.0)]
    print(f"silicon bias resistance {[round(value / 1e3, 2) for value in values]} kohm at -40, 27 and 125 C")
    assert max(values) / min(values) < 1.03
    assert 1.5 < bias["nd_share"] < 1.9


@pytest.mark.parametrize("share", [1.0, 4.0])
def test_resistor_split_takes_the_given_share(default_spec, share):
    given = copy.deepcopy(default_spec)
    given.bias = dict(given.bias, nd_share=share)
    bias = sizing.build_design(given)["bias"]

    # Compute both resistors at tt and 27 C as ngspice runs them, each within the 10 nm length grid
    xhigh = resistors.xhigh_po_resistance(bias["xhigh_um"] * 1e-6, "nominal", 27.0, "ngspice")
    nd = resistors.nd_resistance(bias["nd_um"] * 1e-6, bias["nd_width_um"] * 1e-6, "nominal", 27.0, "ngspice")
    print(f"share {share}: res_xhigh_po {bias['xhigh_um']} um, {xhigh:.0f} ohm; res_generic_nd {bias['nd_um']} um, "
          f"{nd:.0f} ohm; {bias['resistance']:.0f} ohm asked")
    assert bias["nd_share"] == share
    assert nd / xhigh == pytest.approx(share, rel=0.02, abs=0)
    assert xhigh + nd == pytest.approx(bias["resistance"], rel=0.002, abs=0)


def test_default_resistor_split_rises_with_temperature_in_silicon(default_design):
    # Hold the default's four to one split to a rise from -40 C to 125 C, which the unity-gain frequency at -40 C needs
    bias = default_design["bias"]
    values = [resistors.bias_resistance(bias["xhigh_um"] * 1e-6, bias["nd_um"] * 1e-6, bias["nd_width_um"] * 1e-6,
                                        "nominal", temp, "silicon") for temp in (-40.0, 125.0)]
    print(f"silicon bias resistance {values[0] / 1e3:.2f} kohm at -40 C and {values[1] / 1e3:.2f} kohm at 125 C")
    assert bias["nd_share"] == 4.0
    assert 1.08 < values[1] / values[0] < 1.14


# Worst-case pick

def test_judge_picks_the_worst_in_either_order(default_spec):
    rows = default_spec.rows
    figures = {key: 1.0 for key, _, _ in sizing.ROW_FIGURES.values()}
    low = dict(figures, gain_db=59.0, noise_100k=20e-9, ugf=25e6)
    high = dict(figures, gain_db=61.0, noise_100k=26e-9, ugf=21e6)
    for first, second in ((low, high), (high, low)):
        predictions = {"a": {"ngspice": first}, "b": {"ngspice": second}}
        verdicts = sizing.judge(predictions, rows)
        assert verdicts["dc_gain"]["worst"] == 59.0
        assert verdicts["input_noise"]["worst"] == pytest.approx(26.0, rel=1e-9, abs=0)
        assert verdicts["ugf"]["worst"] == pytest.approx(21.0, rel=1e-9, abs=0)
        assert not verdicts["dc_gain"]["meets"] and verdicts["dc_gain"]["shortfall"] == pytest.approx(1.0)
        assert not verdicts["input_noise"]["meets"]


def test_judge_just_past_each_bound(default_spec):
    figures = {key: 1.0 for key, _, _ in sizing.ROW_FIGURES.values()}
    on = {"a": {"ngspice": dict(figures, gain_db=60.0, noise_100k=25e-9)}}
    past = {"a": {"ngspice": dict(figures, gain_db=59.999, noise_100k=25.001e-9)}}
    assert sizing.judge(on, default_spec.rows)["dc_gain"]["meets"]
    assert sizing.judge(on, default_spec.rows)["input_noise"]["meets"]
    assert not sizing.judge(past, default_spec.rows)["dc_gain"]["meets"]
    assert not sizing.judge(past, default_spec.rows)["input_noise"]["meets"]


# Budgets that cannot be met

def test_small_budget_names_the_ugf_shortfall(aimed_spec):
    starved = copy.deepcopy(aimed_spec)
    starved.current = 90e-6
    with pytest.raises(SizingError, match=r"ugf at ss_\w+: [0-9.]+ MHz with no extra capacitance, [0-9.]+ MHz short"):
        sizing.size(starved)


def test_large_budget_names_the_current_excess(default_spec):
    greedy = copy.deepcopy(default_spec)
    greedy.current = 320e-6
    with pytest.raises(SizingError, match=r"supply_current at ff_hot: [0-9.]+ uA under the silicon resistor model, "
                                          r"[0-9.]+ uA over 400 uA"):
        sizing.size(greedy)


def test_bias_that_eats_the_budget(default_spec):
    greedy = copy.deepcopy(default_spec)
    # Take a reference just past a fifth of the budget, so that the five bias legs take all of it
    greedy.bias = dict(greedy.bias, reference=default_spec.current / sizing.BIAS_LEGS * 1.002)
    with pytest.raises(SizingError, match="supply_current at tt: the bias takes"):
        sizing.size(greedy)


def test_narrow_finger_is_an_error():
    sizing.fingered("MX", "bias", "nfet_01v8", 1e-6, 1.0, 2.3, 7.0)
    with pytest.raises(SizingError, match="MX \\(bias\\) needs fingers of 0.41"):
        sizing.fingered("MX", "bias", "nfet_01v8", 1e-6, 1.0, 2.44, 7.0)


@pytest.mark.parametrize("density, finger, fingers", [(0.5, 5.0, 1), (0.36, 6.94, 1), (0.2, 6.25, 2),
                                                      (0.125, 5.0, 4), (0.06, 5.21, 8)])
def test_mirror_unit_splits_into_fingers_of_the_bin(density, finger, fingers):
    role = spec.Role("sink", "nfet_01v8", 3.0, density)
    assert sizing.unit_finger("M4", role, 2.5e-6, 7.0) == (pytest.approx(finger), fingers)


@pytest.mark.parametrize("density", [0.51, 0.3, 0.175])
def test_mirror_unit_between_whole_finger_counts_is_an_error(density):
    role = spec.Role("sink", "nfet_01v8", 3.0, density)
    with pytest.raises(SizingError, match="M4 \\(sink\\) mirrors the reference in a unit of"):
        sizing.unit_finger("M4", role, 2.5e-6, 7.0)


# MIM capacitor against a hand calculation

def test_mim_capacitance_by_hand():
    # 2 fF/um^2 over a side grown by 0.15 um at the nominal corner
    assert sizing.mim_capacitance(22.0, 2, "nominal") == pytest.approx(2 * 2e-15 * 22.15 ** 2, rel=1e-9, abs=0)
    assert sizing.mim_capacitance(22.0, 2, "high") == pytest.approx(2 * 2.23e-15 * 22.245 ** 2, rel=1e-9, abs=0)
    load = sizing.mim_units(2e-12, 30.0)
    assert load["capacitance"] == pytest.approx(2e-12, rel=0.002, abs=0)
    assert load["side_um"] <= 30.0


# Command line

def test_cli_writes_sizing(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "size", "specs/ota_fc.toml", "--out",
                             str(tmp_path)], capture_output=True, text=True, cwd=ROOT, env=env)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    design = json.loads((tmp_path / "sizing.json").read_text())
    assert design["spec"] == "specs/ota_fc.toml"
    assert math.isfinite(design["rows"]["dc_gain"]["worst"])
    assert "| phase_margin |" in (tmp_path / "sizing.md").read_text()


def test_cli_reports_a_garbled_spec(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("limits = \n")
    result = subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", "size", str(bad)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "is garbled" in result.stderr


# Extra capacitance is set by the weakest corner

def test_extra_capacitance_follows_the_weaker_corner_in_either_order(aimed_spec, monkeypatch):
    default_spec = aimed_spec
    names = [entry.name for entry in default_spec.corners]
    load = sizing.mim_units(default_spec.load, default_spec.topology["mim_side_max_um"])
    parasitic = 0.1e-12

    def fake(gm_weak, gm_strong):
        def predict_all(design, corners):
            extra = design["extra"]["capacitance"]
            result = {}
            for index, entry in enumerate(corners):
                gm = gm_weak if index == weak else gm_strong
                c_out = sizing.mim_capacitance(load["side_um"], load["units"], entry.cap) + extra + parasitic
                figures = {"gm1": gm, "c_out": c_out, "ugf": gm / (2 * math.pi * c_out)}
                result[entry.name] = {"ngspice": figures, "silicon": figures}
            return result
        return predict_all

    aim = default_spec.topology["ugf_aim"]
    for weak in (1, len(names) - 1):
        monkeypatch.setattr(sizing, "predict_all", fake(0.6e-3, 1.2e-3))
        design = sizing.build_design(default_spec)
        weak_corner = default_spec.corners[weak]
        scale = sizing.mim_capacitance(load["side_um"], load["units"], weak_corner.cap) / load["capacitance"]
        expected = (0.6e-3 / (2 * math.pi * aim) - parasitic) / scale - load["capacitance"]
        print(f"weak corner {weak_corner.name}: extra {design['extra']['capacitance'] * 1e12:.3f} pF, "
              f"expected {expected * 1e12:.3f} pF")
        assert design["extra"]["capacitance"] == pytest.approx(expected, rel=0.005, abs=0)


# UGF aim that the sizing does not reach

def test_aim_above_the_bare_ugf_is_a_predicted_miss(tmp_path, capsys):
    print(f"sizing {AIMED_LVT.name}, whose 30 MHz aim lies above its bare UGF")
    assert cli.main(["size", str(AIMED_LVT), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    design = json.loads((tmp_path / "sizing.json").read_text())
    aim = design["ugf_aim"]
    print(f"aim {aim['aim']:g} MHz, reached {aim['reached']:.3f} MHz at {aim['corner']} ({aim['resistor_model']})")
    assert "ugf_aim" in design["predicted_misses"] and not aim["meets"]
    assert design["extra"]["units"] == 0
    assert aim["aim"] == pytest.approx(30.0) and aim["corner"] == "tt"
    weakest = min(by_model[aim["resistor_model"]]["ugf"] for by_model in design["predictions"].values())
    assert aim["reached"] == pytest.approx(weakest * 1e-6) and aim["reached"] < aim["aim"]
    assert (f"  ugf_aim: 30 MHz not reached, {aim['reached']:.4g} MHz at tt ({aim['resistor_model']}) with no extra "
            "capacitance, a predicted miss") in printed
    assert "The UGF aim of 30 MHz is not reached and is a predicted miss." in (tmp_path / "sizing.md").read_text()


def test_aim_that_is_reached_is_not_listed(tmp_path, capsys):
    print("sizing the same case with a 22 MHz aim")
    data = spec.with_settings(spec.read_data(AIMED_LVT), {"topology.ugf_aim": 22e6})
    (tmp_path / "spec").mkdir()
    path = spec.write_data(data, tmp_path / "spec" / "ota_fc.toml")
    assert cli.main(["size", str(path), "--out", str(tmp_path / "build")]) == 0
    assert "ugf_aim" not in capsys.readouterr().out
    design = json.loads((tmp_path / "build" / "sizing.json").read_text())
    aim = design["ugf_aim"]
    print(f"reached {aim['reached']:.3f} MHz with {design['extra']['capacitance'] * 1e12:.3f} pF of extra capacitance")
    assert "ugf_aim" not in design["predicted_misses"] and aim["meets"]
    assert design["extra"]["units"] > 0
    assert aim["reached"] == pytest.approx(22.0, rel=0.01)


# Mirror currents at their own drain voltages, against an operating point

def operating_point_at_tt(specification, design, spec_path, folder):
    """Write a sizing and its Jinja2 netlist to folder, and return the block's operating point at tt."""
    from milliamp_sizer import netlist, op

    sizing_path = sizing.write_sizing(design, folder, spec_path)
    spice = folder / "ota_fc.spice"
    netlist.write_netlist(sizing_path, spice, path="jinja2")
    return op.run_corner(spice, corner(specification, "tt"), design["devices"], folder / "op")


def test_mirror_currents_and_cascode_nodes_match_an_operating_point(default_spec, default_design, tmp_path):
    point = operating_point_at_tt(default_spec, default_design, "specs/ota_fc.toml", tmp_path)
    tt = corner(default_spec, "tt")
    predicted = default_design["predictions"]["tt"]["ngspice"]
    devices = default_design["devices"]
    for name, key in (("M3", "tail"), ("M5", "sink")):
        simulated = abs(point["devices"][name]["id"]) * devices[name]["fingers"]
        nominal = devices[name]["fingers"] * devices["MB3" if name == "M3" else "MB6"]["current"]
        print(f"{name}: {simulated * 1e6:.2f} uA simulated, {predicted[key] * 1e6:.2f} uA predicted, "
              f"{nominal * 1e6:.2f} uA at the diode's own share")

        # Hold each within 3 percent, half the 6 percent that the sinks lose to their low drain voltage
        assert predicted[key] == pytest.approx(simulated, rel=0.03, abs=0)

    # Hold the folding and source nodes that the cascode legs set within 5 mV of their 30 mV margins
    nodes = point["nodes"]
    print(f"F2 {nodes['f2']:.4f} V against {predicted['fold_node']:.4f} V, VDD - S2 {tt.vdd - nodes['s2']:.4f} V against "
          f"{predicted['source_vsd']:.4f} V")
    assert predicted["fold_node"] == pytest.approx(nodes["f2"], abs=0.005)
    assert predicted["source_vsd"] == pytest.approx(tt.vdd - nodes["s2"], abs=0.005)


# A low-threshold tail and its bias mirror

def test_low_threshold_tail_supply_matches_an_operating_point(tmp_path):
    spec_path = CASES / "spec_vicm09" / "ota_fc_lvt_tail.toml"
    print(f"sizing {spec_path.name}, whose tail and bias mirror are pfet_01v8_lvt")
    specification = spec.read_spec(spec_path)
    design = sizing.size(specification)
    point = operating_point_at_tt(specification, design, spec_path, tmp_path)
    predicted = design["predictions"]["tt"]["ngspice"]
    devices = design["devices"]

    def current(name):
        return abs(point["devices"][name]["id"]) * devices[name]["fingers"]

    # Show that the case has the mirror error: MB4 runs well over its diode MB3
    print(f"MB4 {current('MB4') * 1e6:.3f} uA over MB3 {current('MB3') * 1e6:.3f} uA, "
          f"MB5 {current('MB5') * 1e6:.3f} uA")
    assert current("MB4") / current("MB3") > 1.05

    # Hold the supply current within 5 percent and the reference within 3 percent
    print(f"supply {point['idd'] * 1e6:.1f} uA simulated, {predicted['supply'] * 1e6:.1f} uA predicted, "
          f"budget {specification.current * 1e6:.1f} uA")
    print(f"reference {current('MB2') * 1e6:.3f} uA simulated, {predicted['reference'] * 1e6:.3f} uA predicted")
    assert predicted["supply"] == pytest.approx(point["idd"], rel=0.05, abs=0)
    assert predicted["reference"] == pytest.approx(current("MB2"), rel=0.03, abs=0)
    assert point["idd"] == pytest.approx(specification.current, rel=0.05, abs=0)
