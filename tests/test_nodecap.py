# Node capacitance tests

import json
import math
from pathlib import Path

import pytest

from milliamp_sizer import cli, nodecap, sizing, spec
from milliamp_sizer.nodecap import NodeCapError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "nodecap"
BLOCK = CASES / "block.spice"
BLOCK_RC = CASES / "block_rc.spice"
FF = 1e-15

# Hand sums of the case in fF, and the largest three contributors of two of its nodes
SUMS = {"OUT": 229.0, "f2": 24.5, "tail": 6.5, "f1": 8.0, "x": 20.0, "xpload_s1": 15.0, "xpload_s2": 10.0}
LARGEST = {"OUT": [("VSS", 200.0), ("f2", 15.0), ("xpload_s2", 9.0)],
           "f2": [("OUT", 15.0), ("VSS", 4.0), ("tail", 3.5)]}

# Hand figures: UGF 20 MHz on 4 pF, folding pole 100 MHz, mirror doublet 200 MHz, cascode doublet 400 MHz
TWO_PI = 2 * math.pi
FIGURES = {
    "gm1": TWO_PI * 20e6 * 4e-12, "c_out": 4e-12, "ugf": 20e6,
    "gm7": TWO_PI * 100e6 * 1e-12 * 0.8, "gmbs7": TWO_PI * 100e6 * 1e-12 * 0.15,
    "g_fold": TWO_PI * 100e6 * 1e-12 * 0.05, "c_fold": 1e-12,
    "gm10": TWO_PI * 200e6 * 1e-12, "c_mirror": 1e-12,
    "gm9": TWO_PI * 400e6 * 0.5e-12, "gmbs9": 0.0, "c_source": 0.5e-12,
    "pm_deg": 90 - math.degrees(math.atan(0.2) + math.atan(0.1) + math.atan(0.05) - math.atan(0.05)
                                - math.atan(0.025)),
}


def write_sizing(folder, figures=FIGURES):
    path = folder / "sizing.json"
    worst = {"corner": "tt", "resistor_model": "ngspice"}
    path.write_text(json.dumps({"predictions": {"tt": {"ngspice": figures}},
                                "rows": {"ugf": worst, "phase_margin": worst}}))
    return path


def read_text(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return nodecap.read_netlist(path)


def total_ff(netlist, net):
    return nodecap.node_capacitance(netlist, net)[0] / FF


# Sums

def test_case_sums_by_hand():
    netlist = nodecap.read_netlist(BLOCK)
    for net, hand in SUMS.items():
        total, contributors = nodecap.node_capacitance(netlist, net)
        print(f"{net}: {total / FF:.4f} fF by the reader, {hand} fF by hand")
        assert total / FF == pytest.approx(hand, rel=1e-12)
        assert sum(farads for _, farads in contributors) == pytest.approx(total, rel=1e-12)
    for net, hand in LARGEST.items():
        found = [(name, farads / FF) for name, farads in nodecap.node_capacitance(netlist, net)[1][:3]]
        print(f"{net}: largest {found}")
        assert [name for name, _ in found] == [name for name, _ in hand]
        assert [farads for _, farads in found] == pytest.approx([farads for _, farads in hand], rel=1e-12)


def test_nets_match_in_either_case():
    netlist = nodecap.read_netlist(BLOCK)
    print("reading OUT as out and xpload_s2 as XPLOAD_S2")
    assert total_ff(netlist, "out") == pytest.approx(SUMS["OUT"], rel=1e-12)
    assert total_ff(netlist, "XPLOAD_S2") == pytest.approx(SUMS["xpload_s2"], rel=1e-12)
    assert netlist.spelling(netlist.net("xPLOAD_s2")) == "xpload_s2"


def test_coupling_counted_once_on_each_net(tmp_path):
    text = BLOCK.read_text()
    line = "Cw1 OUT f2 1.5e-14\n"
    assert line in text

    print("removing the 15 fF coupling of OUT and f2")
    removed = read_text(tmp_path, text.replace(line, ""))
    assert total_ff(removed, "OUT") == pytest.approx(SUMS["OUT"] - 15, rel=1e-12)
    assert total_ff(removed, "f2") == pytest.approx(SUMS["f2"] - 15, rel=1e-12)
    assert total_ff(removed, "tail") == pytest.approx(SUMS["tail"], rel=1e-12)

    print("adding a second 15 fF coupling of f2 and OUT, written the other way round")
    doubled = read_text(tmp_path, text.replace(line, line + "Cw99 f2 OUT 15f\n"))
    assert total_ff(doubled, "OUT") == pytest.approx(SUMS["OUT"] + 15, rel=1e-12)
    assert total_ff(doubled, "f2") == pytest.approx(SUMS["f2"] + 15, rel=1e-12)
    assert dict(nodecap.node_capacitance(doubled, "OUT")[1])["f2"] / FF == pytest.approx(30, rel=1e-12)


@pytest.mark.parametrize("values", [(3, 5), (5, 3)])
def test_largest_contributors_in_both_orders(tmp_path, values):
    first, second = values
    text = (".subckt cut a b\n"
            f"C0 n b {first}f\nC1 n c {second}f\nC2 d n 4f\nC3 n a 1f\nC4 a e 50f\n"
            ".ends cut\n")
    netlist = read_text(tmp_path, text)
    ranked = nodecap.node_capacitance(netlist, "n")[1]
    print(f"b {first} fF, c {second} fF: ranked {[(name, round(farads / FF, 3)) for name, farads in ranked]}")
    larger, smaller = ("b", "c") if first > second else ("c", "b")
    assert [name for name, _ in ranked[:nodecap.CONTRIBUTORS]] == [larger, "d", smaller]
    assert ranked[-1][0] == "a"


# Refusals

def test_missing_file_fails(tmp_path):
    print("reading a netlist that does not exist")
    with pytest.raises(NodeCapError, match="does not exist"):
        nodecap.read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, reason", [
    ("Cw3 f2 VSS 4e-15", "Cw3 f2 VSS 4e-15x", "not a capacitance"),
    ("Cw3 f2 VSS 4e-15", "Cw3 f2 4e-15", "not understood"),
    ("Cw3 f2 VSS 4e-15", "Cw3 f2 VSS -4e-15", "zero or more"),
    ("Cw3 f2 VSS 4e-15", "Cw3 f2 VSS 4e-15 m=2", "not understood"),
    ("Cw3 f2 VSS 4e-15", "Q3 f2 VSS 4e-15", "not understood"),
    ("Cw3 f2 VSS 4e-15", ".param scale=2", "not understood"),
    ("Cw3 f2 VSS 4e-15", "X9 f2 VSS ota_fc_nfold", "not a kit device"),
    ("Cw3 f2 VSS 4e-15", "X9 f2 VSS sky130_fd_pr__nfet_01v8 w=", "cannot read the parameters"),
    (".ends ota_fc", "", "no whole .subckt"),
])
def test_garbled_line_fails(tmp_path, old, new, reason):
    text = BLOCK.read_text()
    assert old in text
    print(f"replacing {old!r} with {new!r}")
    with pytest.raises(NodeCapError, match=reason):
        read_text(tmp_path, text.replace(old, new))


def test_missing_node_fails(tmp_path):
    # Drop every line on f1, with the continuation of X1's parameters
    lines = BLOCK.read_text().splitlines(keepends=True)
    dropped = {index for index, line in enumerate(lines) if " f1 " in line}
    dropped |= {index + 1 for index in dropped if index + 1 < len(lines) and lines[index + 1].startswith("+")}
    text = "".join(line for index, line in enumerate(lines) if index not in dropped)
    netlist = read_text(tmp_path, text)
    print("asking for f1 in a netlist without it")
    with pytest.raises(NodeCapError, match="holds no net f1"):
        nodecap.node_capacitance(netlist, "f1")


def test_rc_pieces_join_their_net():
    netlist = nodecap.read_netlist(BLOCK_RC)
    print(f"{netlist.joins} wire resistors join f2, f2__1 and f2__2")
    assert netlist.joins == 2
    assert netlist.net("f2__1") == netlist.net("f2__2") == netlist.net("f2")
    assert netlist.spelling(netlist.net("f2__2")) == "f2"
    for net, hand in SUMS.items():
        print(f"{net}: {total_ff(netlist, net):.4f} fF, {hand} fF by hand")
        assert total_ff(netlist, net) == pytest.approx(hand, rel=1e-12)
    assert dict(nodecap.node_capacitance(netlist, "tail")[1])["f2"] / FF == pytest.approx(3.5, rel=1e-12)


# ngspice cross-check

@pytest.mark.parametrize("path", [BLOCK, BLOCK_RC])
def test_ngspice_reads_the_sum(tmp_path, path):
    netlist = nodecap.read_netlist(path)
    measured = nodecap.measure(netlist, ["f2"], tmp_path)["f2"]
    total = nodecap.node_capacitance(netlist, "f2")[0]
    print(f"{path.name} f2: ngspice {measured / FF:.4f} fF, sum {total / FF:.4f} fF, hand {SUMS['f2']} fF")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert measured == pytest.approx(total, rel=nodecap.CHECK_PERCENT / 100)
    assert measured / FF == pytest.approx(SUMS["f2"], rel=nodecap.CHECK_PERCENT / 100)


@pytest.mark.parametrize("scale, passes", [(1.004, True), (1.006, False), (0.994, False)])
def test_cross_check_limit(tmp_path, monkeypatch, scale, passes):
    measure = nodecap.measure

    def scaled(netlist, nets, folder=None):
        return {net: farads * scale for net, farads in measure(netlist, nets, folder).items()}

    monkeypatch.setattr(nodecap, "measure", scaled)
    print(f"ngspice reading scaled by {scale}")
    arguments = dict(extracted=BLOCK, sizing=write_sizing(tmp_path), out=tmp_path / "nodecap.md", write=print)
    if passes:
        nodecap.run(**arguments)
    else:
        with pytest.raises(NodeCapError, match="past 0.5 percent"):
            nodecap.run(**arguments)


# Hand model estimate

def test_hand_figures_reproduce():
    ugf, pm = nodecap.estimate(FIGURES, {})
    print(f"no wiring: {ugf / 1e6:.4f} MHz, {pm:.4f} deg against {FIGURES['pm_deg']:.4f} deg by hand")
    assert ugf == pytest.approx(20e6, rel=1e-12)
    assert pm == pytest.approx(FIGURES["pm_deg"], abs=1e-9)


def test_ugf_drop_by_hand():
    ugf, pm = nodecap.cost(FIGURES, {"OUT": 1e-12})
    print(f"1 pF on 4 pF at 20 MHz: UGF {ugf / 1e6:+.4f} MHz (hand -4), PM {pm:+.4f} deg")
    assert ugf == pytest.approx(-20e6 * 1e-12 / (4e-12 + 1e-12), rel=1e-12)
    assert ugf == pytest.approx(-4e6, rel=1e-12)
    hand = math.degrees(math.atan(0.2) - math.atan(0.16) + math.atan(0.1) - math.atan(0.08)
                        + math.atan(0.05) - math.atan(0.04) - math.atan(0.05) + math.atan(0.04)
                        - math.atan(0.025) + math.atan(0.02))
    assert pm == pytest.approx(hand, abs=1e-9)
    assert pm > 0


def test_folding_pole_by_hand():
    ugf, pm = nodecap.cost(FIGURES, {"F1": 1e-12})
    hand = math.degrees(math.atan(0.2) - math.atan(0.4))
    print(f"1 pF on the 1 pF folding node: PM {pm:+.4f} deg (hand {hand:+.4f}), UGF {ugf:+.1f} Hz")
    assert ugf == 0
    assert pm == pytest.approx(hand, abs=1e-9)
    assert pm == pytest.approx(-10.4915, abs=1e-4)


def test_mirror_doublet_by_hand():
    pm = nodecap.cost(FIGURES, {"X": 1e-12})[1]
    hand = math.degrees(math.atan(0.1) - math.atan(0.2) + math.atan(0.1) - math.atan(0.05))
    print(f"1 pF on the 1 pF mirror node: PM {pm:+.4f} deg (hand {hand:+.4f})")
    assert pm == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("pair", [nodecap.FOLDING, nodecap.SOURCES])
@pytest.mark.parametrize("values", [(1e-12, 0.5e-12), (0.5e-12, 1e-12)])
def test_shared_pole_takes_the_larger_node(pair, values):
    both = nodecap.cost(FIGURES, dict(zip(pair, values)))[1]
    larger = nodecap.cost(FIGURES, {pair[0]: max(values)})[1]
    print(f"{pair[0]} {values[0] / FF:g} fF, {pair[1]} {values[1] / FF:g} fF: PM {both:+.4f} deg")
    assert both == pytest.approx(larger, abs=1e-12)
    assert both < nodecap.cost(FIGURES, {pair[0]: min(values)})[1]


def test_estimate_refuses_bad_input():
    print("adding negative wiring and a node the model lacks")
    with pytest.raises(NodeCapError, match="zero or more"):
        nodecap.estimate(FIGURES, {"X": -1e-15})
    with pytest.raises(NodeCapError, match="no node TAIL2"):
        nodecap.estimate(FIGURES, {"TAIL2": 1e-15})


def test_sizer_figures_reproduce():
    print("sizing the default specification and rebuilding each corner's UGF and phase margin")
    design = sizing.size(spec.read_spec(ROOT / "specs" / "ota_fc.toml"))
    for corner, by_model in design["predictions"].items():
        for model_name in by_model:
            figures = nodecap.prediction(design["predictions"], corner, model_name)
            print(f"  {corner} ({model_name}): c_source {figures['c_source'] / FF:.1f} fF, "
                  f"PM {figures['pm_deg']:.3f} deg")


def test_sizing_without_source_capacitance_fails(tmp_path):
    figures = {key: value for key, value in FIGURES.items() if key != "c_source"}
    print("reading a sizing written before c_source")
    with pytest.raises(NodeCapError, match="lacks c_source"):
        nodecap.prediction(nodecap.read_sizing(write_sizing(tmp_path, figures))[0], "tt", "ngspice")


def test_stale_sizing_fails(tmp_path):
    figures = dict(FIGURES, pm_deg=FIGURES["pm_deg"] + 0.5)
    print("reading a sizing whose phase margin its poles do not give")
    with pytest.raises(NodeCapError, match="rebuild it"):
        nodecap.prediction(nodecap.read_sizing(write_sizing(tmp_path, figures))[0], "tt", "ngspice")


# Command

def test_command_writes_the_table(tmp_path, capsys):
    out = tmp_path / "nodecap.md"
    code = cli.main(["nodecap", "--extracted", str(BLOCK), "--sizing", str(write_sizing(tmp_path)),
                     "--out", str(out)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed)
    assert code == 0
    text = out.read_text()
    spelled = {"F1": "f1", "F2": "f2", "X": "x", "S1": "xpload_s1", "S2": "xpload_s2", "TAIL": "tail", "OUT": "OUT"}
    assert list(spelled) == list(nodecap.NODES)
    for node, net in spelled.items():
        assert f"| {node} | {net} |" in text
    assert "| TAIL | tail | none | 6.5 | 6.5 | - |" in text
    assert "| OUT | OUT | 4000.0 | 229.0 | 229.0 | 0.057 | VSS 200.0, f2 15.0, xpload_s2 9.0 |" in text
    assert "UGF -1.08 MHz" in text


@pytest.mark.parametrize("case", ["missing file", "garbled line", "missing node", "missing corner"])
def test_command_fails(tmp_path, capsys, case):
    extracted = tmp_path / "case.spice"
    text = BLOCK.read_text()
    if case == "garbled line":
        extracted.write_text(text.replace("Cw3 f2 VSS 4e-15", "Cw3 f2 VSS four"))
    elif case == "missing node":
        extracted.write_text(text.replace("xpload_s1", "xpload_s9"))
    elif case != "missing file":
        extracted.write_text(text)
    arguments = ["nodecap", "--extracted", str(extracted), "--sizing", str(write_sizing(tmp_path)),
                 "--out", str(tmp_path / "nodecap.md")]
    if case == "missing corner":
        arguments += ["--corner", "ss_hot"]
    code = cli.main(arguments)
    error = capsys.readouterr().err
    with capsys.disabled():
        print(f"{case}: exit {code}, {error.strip()}")
    assert code == 1
    assert "msizer: error:" in error
    assert not (tmp_path / "nodecap.md").exists()
