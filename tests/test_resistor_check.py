# Bias resistor check tests

import json
import re
from pathlib import Path

import pytest

from milliamp_sizer import cells, cli, resistor_check

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "resistor_check"
EXTRACTED = (FIXTURES / "rchain.spice").read_text()

# Sizing of the fixture's chain, whose four res_generic_nd segments Magic drew at 29.44 um
SIZING = {"xhigh_um": 1.12, "nd_um": 117.76, "nd_width_um": 1.0}
RB1_SEGMENT = "X1"
RB2_SEGMENTS = ("X2", "X4", "X0", "X3")


def set_lengths(text, lengths):
    """Return the netlist with new l values on the named instances."""
    for name, length in lengths.items():
        text, count = re.subn(rf"^({name} .* l=)\S+$", rf"\g<1>{length:.6f}", text, flags=re.MULTILINE)
        assert count == 1, f"no single {name} line"
    return text


def rb1_length(error_percent):
    """Return the RB1 length that is off the sizing's resistance by error_percent."""
    low, high = 1.0, 2.0
    slope = (resistor_check.segment_ohms("res_xhigh_po_0p35", high, 0.35)
             - resistor_check.segment_ohms("res_xhigh_po_0p35", low, 0.35)) / (high - low)
    return SIZING["xhigh_um"] + error_percent / 100 * resistor_check.segment_ohms(
        "res_xhigh_po_0p35", SIZING["xhigh_um"], 0.35) / slope


def rb2_lengths(error_percent):
    return {name: 29.44 * (1 + error_percent / 100) for name in RB2_SEGMENTS}


def run_case(tmp_path, text, sizing=None, bias=SIZING):
    """Write a netlist and a sizing, run the check and return its exit code and printed lines."""
    extracted = tmp_path / "case.spice"
    if text is not None:
        extracted.write_text(text)
    if sizing is None:
        sizing = tmp_path / "sizing.json"
        sizing.write_text(json.dumps({"bias": bias}))
    lines = []
    code = resistor_check.run(extracted, sizing, write=lines.append)
    for line in lines:
        print(f"  {line}")
    return code, lines


def test_fixtures_pass(tmp_path):
    for name in ("rchain.spice", "rchain_rc.spice"):
        print(f"checking the extracted fixture {name}")
        code, lines = run_case(tmp_path, (FIXTURES / name).read_text())
        assert code == 0 and lines[-1] == "RESISTOR CHECK PASS"
        assert any(re.match(r"RB2 +res_generic_nd +4 +117\.760 +1\.000 ", line) for line in lines)


def test_bias_cell(tmp_path):
    bias = {"xhigh_um": 1.12, "nd_um": 117.74, "nd_width_um": 1.0}
    print("checking the bias cell's extraction against the default sizing")
    code, lines = run_case(tmp_path, (FIXTURES / "ota_fc_bias.spice").read_text(), bias=bias)
    assert code == 0 and lines[-1] == "RESISTOR CHECK PASS"
    assert any(re.match(r"RB2 +res_generic_nd +12 +117\.740 ", line) for line in lines)

    print("checking it against a sizing with RB1 at 1.14 um")
    code, lines = run_case(tmp_path, (FIXTURES / "ota_fc_bias.spice").read_text(), bias=dict(bias, xhigh_um=1.14))
    assert code == 1 and lines[-1].startswith("RESISTOR CHECK FAIL: RB1 -1.80 percent")


def test_sizing_read_apart_from_the_layout_writer(tmp_path, monkeypatch):
    print("holding RB1 drawn at 0.9 um to the sizing file, never to the layout writer's reading of it")
    monkeypatch.setattr(cells, "resistors", lambda sizing: pytest.fail("the check read the layout writer's values"))
    code, lines = run_case(tmp_path, set_lengths(EXTRACTED, {RB1_SEGMENT: 0.9}))
    assert code == 1 and lines[-1].startswith("RESISTOR CHECK FAIL: RB1 -20.")


def test_unequal_segments_summing_right(tmp_path):
    print("splitting RB2 into segments of 40, 30, 27.76 and 20 um")
    text = set_lengths(EXTRACTED, dict(zip(RB2_SEGMENTS, (40, 30, 27.76, 20))))
    code, lines = run_case(tmp_path, text)
    assert code == 0 and lines[-1] == "RESISTOR CHECK PASS"


@pytest.mark.parametrize("resistor", ["RB1", "RB2"])
@pytest.mark.parametrize("error_percent, code", [(-1.05, 1), (1.05, 1), (-0.95, 0), (0.95, 0)])
def test_limit(tmp_path, resistor, error_percent, code):
    print(f"drawing {resistor} {error_percent:+.2f} percent off the sizing")
    lengths = {RB1_SEGMENT: rb1_length(error_percent)} if resistor == "RB1" else rb2_lengths(error_percent)
    found, lines = run_case(tmp_path, set_lengths(EXTRACTED, lengths))
    assert found == code
    if code:
        assert lines[-1].startswith(f"RESISTOR CHECK FAIL: {resistor} {error_percent:+.2f} percent")
    else:
        assert lines[-1] == "RESISTOR CHECK PASS"


@pytest.mark.parametrize("rb1, rb2, first", [(2.0, -3.0, "RB2"), (-3.0, 2.0, "RB1")])
def test_worse_first(tmp_path, rb1, rb2, first):
    print(f"drawing RB1 {rb1:+g} and RB2 {rb2:+g} percent off")
    text = set_lengths(EXTRACTED, {RB1_SEGMENT: rb1_length(rb1), **rb2_lengths(rb2)})
    code, lines = run_case(tmp_path, text)
    second, errors = ("RB1", (rb2, rb1)) if first == "RB2" else ("RB2", (rb1, rb2))
    assert code == 1
    assert lines[-1].startswith(f"RESISTOR CHECK FAIL: {first} {errors[0]:+.2f} percent, "
                                f"{second} {errors[1]:+.2f} percent")


def test_shorted_segment_fails(tmp_path):
    print("shorting the RB2 segment X4, which leaves three in the chain")
    text = re.sub(r"^X4 .*\n", "", EXTRACTED, flags=re.MULTILINE).replace("net_4_5_n15_235", "net_7_5_14_72")
    code, lines = run_case(tmp_path, text)
    assert code == 1 and lines[-1].startswith("RESISTOR CHECK FAIL: RB2 -25.00 percent")


def test_hand_calculation():
    # RB1 at tt: 2000 ohm/sq over (1.12 - 0.0592) um / 0.271152 um = 3.91220 squares is 7824.39 ohm, plus
    # heads of 2 x 188.2 ohm um / (0.271152 + 1.41) um = 223.894 ohm at 25 C, times 0.999088 at 27 C
    print("holding RB1 and RB2 of the default sizing to the hand figures")
    assert resistor_check.segment_ohms("res_xhigh_po_0p35", 1.12, 0.35) == pytest.approx(7824.39 + 223.69, rel=1e-5)

    # RB2 at tt: 120 ohm/sq over 117.74 um / (1 + 0.017) um = 115.772 squares
    assert resistor_check.segment_ohms("res_generic_nd", 117.74, 1.0) == pytest.approx(13892.63, rel=1e-5)


def mos_tap(text):
    return text.replace(".ends", "X9 VSS VSS net_4_5_n15_235 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n.ends")


CANNOT_RUN = {
    "missing netlist": (None, None, "No such file"),
    "missing sizing": (EXTRACTED, "absent.json", "No such file"),
    "garbled number": (EXTRACTED.replace("l=1.12", "l=1.1.2"), None, "'1.1.2' is not a number"),
    "garbled line": (EXTRACTED.replace(".ends", "Q7 a b\n.ends"), None, "is not understood: Q7 a b"),
    "cut line": (EXTRACTED.replace("X1 RS rm VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.12", "X1 RS"), None,
                 "not an instance"),
    "missing RB1": (re.sub(r"^X1 .*\n", "", EXTRACTED, flags=re.MULTILINE), None, "RB1 is missing"),
    "missing RB2 segment": (re.sub(r"^X4 .*\n", "", EXTRACTED, flags=re.MULTILINE), None,
                            "RB2: the chain from RM stops at"),
    "unexpected model": (EXTRACTED.replace("res_xhigh_po_0p35", "res_high_po_0p35"), None,
                         "X1 on RS is a res_high_po_0p35, not a res_xhigh_po_0p35"),
    "RB1 on the nd model": (EXTRACTED.replace("VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.12",
                                              "VSS sky130_fd_pr__res_generic_nd w=1 l=1.12"), None,
                            "is a res_generic_nd, not a res_xhigh_po_0p35"),
    "wide xhigh": (EXTRACTED.replace("l=1.12", "w=0.69 l=1.12"), None, "w=0.69"),
    "chain tapped": (mos_tap(EXTRACTED), None, "branches at"),
    "stray segment": (EXTRACTED.replace(".ends", "X9 a b VSS sky130_fd_pr__res_generic_nd w=1 l=3\n.ends"), None,
                      "X9 (res_generic_nd, a to b) is in none of RB1, RB2"),
    "missing sizing key": (EXTRACTED, {"nd_um": 117.76, "nd_width_um": 1.0}, "no usable bias.xhigh_um: None"),
    "garbled sizing value": (EXTRACTED, dict(SIZING, nd_um="long"), "no usable bias.nd_um: 'long'"),
    "no subcircuit end": (EXTRACTED.replace(".ends rchain", ""), None, "holds no whole .subckt"),
}


@pytest.mark.parametrize("case", CANNOT_RUN)
def test_cannot_run(tmp_path, case):
    print(f"running on a {case}")
    text, sizing, says = CANNOT_RUN[case]
    if isinstance(sizing, dict):
        code, lines = run_case(tmp_path, text, bias=sizing)
    else:
        code, lines = run_case(tmp_path, text, sizing=tmp_path / sizing if sizing else None)
    assert code == 2
    assert lines[-1].startswith("RESISTOR CHECK FAIL: cannot run:") and says in lines[-1]


def test_command_line(tmp_path, capsys):
    print("running msizer check-resistors on a pass, a fail and a missing netlist")
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"bias": SIZING}))
    failing = tmp_path / "failing.spice"
    failing.write_text(set_lengths(EXTRACTED, rb2_lengths(-2.0)))
    assert cli.main(["check-resistors", "--extracted", str(FIXTURES / "rchain.spice"), "--sizing", str(sizing)]) == 0
    for path, code in ((failing, 1), (tmp_path / "absent.spice", 2)):
        with pytest.raises(SystemExit) as stop:
            cli.main(["check-resistors", "--extracted", str(path), "--sizing", str(sizing)])
        assert stop.value.code == code
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if line.startswith("RESISTOR CHECK")] == [
        "RESISTOR CHECK PASS", "RESISTOR CHECK FAIL: RB2 -2.00 percent against the sizing, past 1 percent",
        f"RESISTOR CHECK FAIL: cannot run: cannot read {tmp_path / 'absent.spice'}: [Errno 2] No such file or "
        f"directory: '{tmp_path / 'absent.spice'}'"]


def test_block_netlist_is_read_through_the_bias_instance(tmp_path):
    # Rename the fixture's nets as the block's extraction spells them, with the bias cell as xBIAS
    text = re.sub(r"\bRS\b", "xbias_rs", EXTRACTED)
    text = re.sub(r"\brm\b", "xbias_rm", text)
    extracted = tmp_path / "block.spice"
    extracted.write_text(text)
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"bias": SIZING}))
    for instance, code in (("xBIAS", 0), (None, 2)):
        lines = []
        print(f"checking the block's netlist with the bias cell as {instance}")
        assert resistor_check.run(extracted, sizing, write=lines.append, instance=instance) == code
        print(f"  {lines[-1]}")
    assert lines[-1].startswith("RESISTOR CHECK FAIL: cannot run") and "RS" in lines[-1]

    # Keep the bias cell's ports under the block's own names
    assert resistor_check.block_net("VSS", "xBIAS") == "VSS"
    assert resistor_check.block_net("RM", "xBIAS") == "xBIAS_RM"
