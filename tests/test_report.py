# Report tests

import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from milliamp_sizer import op, report, spec
from milliamp_sizer.report import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BUILD = ROOT / "build" / "ota_fc"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0] if corner.name == "tt")


# Differences and marks

@pytest.mark.parametrize("sign", [1, -1])
def test_mark_just_either_side_of_25_percent(sign):
    print(f"simulation {'over' if sign > 0 else 'under'} the prediction")
    inside = report.difference(100.0, 100.0 + sign * 24.99)
    past = report.difference(100.0, 100.0 + sign * 25.01)
    print(f"  {inside:+.2f} percent: {report.difference_cell(inside)}; {past:+.2f} percent: {report.difference_cell(past)}")
    assert inside == pytest.approx(sign * 24.99) and past == pytest.approx(sign * 25.01)
    assert not report.past_limit(inside) and "**" not in report.difference_cell(inside)
    assert report.past_limit(past) and report.difference_cell(past).startswith("**")


def test_difference_keeps_its_sign_for_a_negative_prediction():
    assert report.difference(-2.0, -1.0) == pytest.approx(50.0)
    assert report.difference(-2.0, -3.0) == pytest.approx(-50.0)


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, None)])
def test_zero_or_broken_values_have_no_difference(predicted, simulated):
    with pytest.raises(ReportError):
        report.difference(predicted, simulated)


# Figures read from a run

LOG = "Doing analysis at TEMP = 27.000000\nunity = 2.6e+07\ngain_db = 6.192422e+01\nugf_mhz = 2.633424e+01\npm_deg = 7.1323e+01\n"


def test_figures_read_from_a_log():
    found = report.read_figures(LOG, ("gain_db", "ugf_mhz", "pm_deg"), "loop")
    print(found)
    assert found == {"gain_db": 61.92422, "ugf_mhz": 26.33424, "pm_deg": 71.323}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("pm_deg = 7.1323e+01\n", ""), "printed no pm_deg"),
    (LOG.replace("7.1323e+01", "7.13.23"), "unparsed line"),
    (LOG.replace("7.1323e+01", "nan"), "unparsed line"),
    (LOG.replace("7.1323e+01", "7.1323e+01 deg"), "unparsed line"),
    (LOG + "pm_deg = 70\n", "twice"),
    (LOG.replace("7.1323e+01", "1e999"), "pm_deg = inf"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(ReportError, match=message) as error:
        report.read_figures(log, ("gain_db", "ugf_mhz", "pm_deg"), "loop")
    print(error.value)


def test_missing_simulated_figure_fails_the_comparison():
    figures = {figure.key: 1.0 for figure in report.FIGURES}
    predictions = {"tt": {"ngspice": figures, "silicon": figures}}
    rows = report.compare(predictions, {"tt": dict(figures)}, ["tt"])
    assert len(rows) == len(report.FIGURES) and all(row["difference"] == 0 for row in rows)
    for key in ("fold_pole", "noise_sink", "supply"):
        broken = {name: value for name, value in figures.items() if name != key}
        with pytest.raises(ReportError, match=f"no simulated {key} at tt"):
            report.compare(predictions, {"tt": broken}, ["tt"])
        print(f"without {key}: fails")
    with pytest.raises(ReportError, match="swing at tt"):
        report.compare(predictions, {"tt": dict(figures, swing=math.nan)}, ["tt"])


def test_missing_prediction_fails():
    prediction = json.loads((BUILD / "sizing.json").read_text())["predictions"]["tt"]["ngspice"]
    assert report.predicted_figures(prediction, "tt", "ngspice")["excess_phase"] == pytest.approx(90 - prediction["pm_deg"])
    with pytest.raises(ReportError, match="no prediction mirror_pole at tt"):
        report.predicted_figures({key: value for key, value in prediction.items() if key != "mirror_pole"}, "tt", "ngspice")


def test_missing_section_or_row_fails():
    figures = {figure.key: 1.0 for figure in report.FIGURES}
    rows = report.compare({"tt": {"ngspice": figures, "silicon": figures}}, {"tt": figures}, ["tt"])
    noise = {"tt": {"total_100k": 2e-8, "at_100k": {group: 1e-8 for group in report.GROUPS}}}
    context = {"block": "ota_fc", "command": "msizer report", "sizing": "s", "netlist": "n", "path": "hdl21",
               "runs": "r", "bench_runs": None, "op_points": None}
    text = report.markdown(rows, ["tt"], context, noise, {"Loop": "report_loop.png"})
    print(f"report of {len(text.splitlines())} lines")
    assert "from the report's own runs of the benches in `r`" in text
    read = report.markdown(rows, ["tt"], dict(context, bench_runs="spec", extracted="e"), noise, {})
    assert "from the sign-off runs in `spec`" in read and "the same flat ota_fc as `e`" in read

    # Name each row's netlist in its last column
    extracted = report.markdown([dict(row, netlist="extracted") if row["figure"].key == "ugf" else row for row in rows],
                                ["tt"], context, noise, {})
    assert "| unity-gain frequency (MHz) | tt | 0.000001000 | 0.000001000 | 0.000001000 | +0.0 | extracted |" in extracted
    assert "| gm of M1 (mS) | tt | 1000 | 1000 | 1000 | +0.0 | schematic |" in extracted
    with pytest.raises(ReportError, match="## Poles"):
        report.check_sections(text.replace("## Poles", "## Other"), ["tt"])
    row = next(line for line in text.splitlines() if line.startswith("| gm of M7 (mS) | tt |"))
    with pytest.raises(ReportError, match="gm7 at tt"):
        report.check_sections(text.replace(row + "\n", ""), ["tt"])


# Netlist path line

@pytest.mark.parametrize("path", ["hdl21", "jinja2"])
def test_netlist_path_is_read(tmp_path, path):
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text(f"* ota_fc\n* netlist path: {path}\n.subckt ota_fc VDD VSS INP INN OUT\n.ends\n")
    assert report.netlist_path(netlist) == path


@pytest.mark.parametrize("header", ["* ota_fc\n", "* ota_fc\n* netlist path: verilog\n", "* ota_fc\n* netlist path:\n"])
def test_netlist_without_its_path_line_fails(tmp_path, header):
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text(header + ".subckt ota_fc VDD VSS INP INN OUT\n.ends\n")
    with pytest.raises(ReportError, match="netlist path") as error:
        report.netlist_path(netlist)
    print(error.value)
    with pytest.raises(ReportError, match="does not exist"):
        report.netlist_path(tmp_path / "missing.spice")


def test_built_netlist_names_its_path():
    assert report.netlist_path(BUILD / "ota_fc.spice") in ("hdl21", "jinja2")


# Poles

def test_pole_of_a_hand_case(tt, tmp_path):
    # Hand calculation: F2 is 10 kohm with 1 pF and X is 0.5 mS with 2 pF, each a single pole
    expected = {"F2": 1 / (2 * math.pi * 10e3 * 1e-12), "X": 0.5e-3 / (2 * math.pi * 2e-12)}
    for node, pole in expected.items():
        found = report.run_pole(CASES / "report_pole_standin.sp", tt, node, tmp_path / node)
        print(f"{node}: {found / 1e6:.3f} MHz against {pole / 1e6:.3f} MHz by hand")
        assert found == pytest.approx(pole, rel=0.01)


def test_pole_of_an_impedance_that_rises_first(tt, tmp_path):
    # Hand calculation: Z = (R + sL) || 1/(sC), with its zero R/L at 10 MHz and its resonance near 31.6 MHz
    resistance, inductance, capacitance = 1e3, 15.9155e-6, 1.59155e-12
    frequencies = np.geomspace(1e4, 1e10, 600001)
    s = 2j * np.pi * frequencies
    magnitude = np.abs((resistance + s * inductance) / (1 + s * capacitance * (resistance + s * inductance)))
    peak = int(np.argmax(magnitude))
    expected = frequencies[peak + int(np.argmax(magnitude[peak:] < magnitude[peak] / math.sqrt(2)))]
    from_low = frequencies[peak + int(np.argmax(magnitude[peak:] < resistance / math.sqrt(2)))]
    print(f"by hand: |Z| peaks {magnitude[peak] / resistance:.3f} times its 1 kohm at {frequencies[peak] / 1e6:.2f} MHz, "
          f"falls 3 dB from the peak at {expected / 1e6:.3f} MHz and from 1 kohm at {from_low / 1e6:.3f} MHz")

    found = report.impedance_run(CASES / "report_pole_rising.sp", tt, "F2", tmp_path)
    print(f"run: {found['pole_hz'] / 1e6:.3f} MHz from the peak, {found['from_low_hz'] / 1e6:.3f} MHz from 10 kHz")
    assert found["pole_hz"] == pytest.approx(expected, rel=0.01)
    assert found["from_low_hz"] == pytest.approx(from_low, rel=0.01)
    assert found["peak_ratio"] == pytest.approx(magnitude[peak] / resistance, rel=0.01)
    assert abs(from_low / expected - 1) > 0.25


def test_fall_that_never_comes_fails():
    rising = np.array([[1e4, 1.0], [1e5, 1.5], [1e6, 2.0]])
    with pytest.raises(ReportError, match="never falls"):
        report.fall_frequency(rising, 2.0)
    falling = np.array([[1e4, 2.0], [1e5, 2.0], [1e6, 1.0]])
    # Hand calculation: 2/root 2 lies half way from 2 to 1 in log magnitude, so half a decade past 100 kHz
    assert report.fall_frequency(falling, 2.0) == pytest.approx(10 ** 5.5, rel=1e-9)


def test_pole_curve_missing_or_garbled_fails(tt, tmp_path, monkeypatch):
    def writes(text):
        def run(deck, folder, name):
            if text is not None:
                (Path(folder) / report.POLE_CURVE).write_text(text)
            return ""
        return run

    for text, message in ((None, "wrote no"), ("1e4 1.0\n2e4 oops\n", "unparsed line"),
                          ("1e4 1.0\n2e4 1.0\n", "under a decade")):
        monkeypatch.setattr(report.sim, "run", writes(text))
        with pytest.raises(ReportError, match=message) as error:
            report.impedance_run(CASES / "report_pole_standin.sp", tt, "F2", tmp_path / "garbled")
        print(f"refused: {error.value}")


def test_pole_source_goes_into_the_block_only(tmp_path):
    copy = report.pole_netlist(CASES / "report_pole_standin.sp", "F2", tmp_path / "block.spice")
    lines = copy.read_text().splitlines()
    inserted = lines.index("ireport_f2 0 F2 dc 0 ac 1")
    assert lines[inserted + 1] == ".ends ota_fc" and lines[inserted - 1] == "cmirror X VDD 2p"
    with pytest.raises(ReportError, match="no node S9"):
        report.pole_netlist(CASES / "report_pole_standin.sp", "S9", tmp_path / "none.spice")
    pair_only = tmp_path / "pair_only.spice"
    pair_only.write_text(".subckt ota_fc_pair INP INN D1 F2 TAIL VSS\nr1 F2 VSS 1k\n.ends\n")
    with pytest.raises(ReportError, match="0 subcircuits ota_fc"):
        report.pole_netlist(pair_only, "F2", tmp_path / "other.spice")


# Noise shares

def test_noise_shares_of_two_resistor_groups(tt, tmp_path):
    groups = {"series": ["r.xdut.rseries"], "shunt": ["r.xdut.rshunt_0", "r.xdut.rshunt_1"]}
    bench = report.noise_share_bench(tmp_path / "benches")
    found = report.run_noise_shares(bench, CASES / "report_noise_standin.sp", tt, tmp_path / "run", groups)

    # Hand calculation: the series 10 kohm is at the input itself, and the shunt 30 kohm's noise
    # current works into 10 kohm || 30 kohm, which the divider's 0.75 refers to 10 kohm at the input
    four_kt = 4 * BOLTZMANN * (tt.temp + 273.15)
    series = math.sqrt(four_kt * 10e3)
    shunt = math.sqrt(four_kt / 30e3) * 10e3
    for group, expected in (("series", series), ("shunt", shunt)):
        print(f"{group}: {found['at_100k'][group] * 1e9:.4f} nV/rtHz against {expected * 1e9:.4f} by hand")
        assert found["at_100k"][group] == pytest.approx(expected, rel=1e-3)
    assert found["total_100k"] == pytest.approx(math.hypot(series, shunt), rel=1e-3)
    assert found["vn_100k_nv"] == pytest.approx(math.hypot(series, shunt) * 1e9, rel=1e-3)
    assert np.allclose(found["groups"]["shunt"], shunt, rtol=1e-3)

    # A finger the run does not hold fails
    vectors = report.read_raw(tmp_path / "run" / "noise_devices.raw")
    with pytest.raises(ReportError, match="no output noise vectors of r.xdut.rshunt_2"):
        report.group_noise(vectors, {"shunt": ["r.xdut.rshunt_0", "r.xdut.rshunt_2"]})


def test_truncated_raw_file_fails(tt, tmp_path):
    bench = report.noise_share_bench(tmp_path / "benches")
    report.run_noise_shares(bench, CASES / "report_noise_standin.sp", tt, tmp_path / "run", {"series": ["r.xdut.rseries"]})
    raw = tmp_path / "run" / "noise_devices.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    print(f"cut 8 bytes off {raw.name}")
    with pytest.raises(ReportError, match="holds .* values"):
        report.read_raw(raw)
    with pytest.raises(ReportError, match="was not written"):
        report.read_raw(tmp_path / "run" / "missing.raw")


# Benches

def test_benches_write_what_the_report_reads(tmp_path):
    for bench, (name, _) in report.CURVES.items():
        assert f"wrdata {name} " in (report.BENCHES / f"{bench}.sp").read_text()
        print(f"{bench}.sp writes {name}")
    noise = report.noise_share_bench(tmp_path / "benches").read_text().splitlines()
    assert "noise v(out) vinp dec 50 1 1meg 1" in noise and f"write {report.NOISE_FILE}" in noise
    print(f"the noise-share copy keeps each device's noise and writes {report.NOISE_FILE}")


# The block at tt

def test_block_noise_groups_and_poles_at_tt(tt, tmp_path):
    sizing = json.loads((BUILD / "sizing.json").read_text())
    netlist = BUILD / "ota_fc.spice"
    groups = report.block_groups(sizing["devices"])
    print("running the noise, the two pole runs and the two impedance runs in unity feedback of the block at tt")
    with ThreadPoolExecutor(max_workers=3) as pool:
        bench = report.noise_share_bench(tmp_path / "benches")
        noise = pool.submit(report.run_noise_shares, bench, netlist, tt, tmp_path / "noise", groups)
        poles = {key: pool.submit(report.run_pole, netlist, tt, node, tmp_path / node) for key, node in report.POLE_NODES.items()}
        free = {key: pool.submit(report.impedance_run, netlist, tt, node, tmp_path / f"{node}-free", out_held=False)
                for key, node in report.POLE_NODES.items()}
        noise, poles = noise.result(), {key: future.result() for key, future in poles.items()}
        free = {key: future.result() for key, future in free.items()}
    prediction = sizing["predictions"]["tt"]["ngspice"]
    for group, value in noise["at_100k"].items():
        print(f"  {group}: {value * 1e9:.2f} nV/rtHz, predicted {prediction['noise_shares'][group] * 1e9:.2f}")
        assert 0 < value < noise["total_100k"]
    # Hold each pole to the impedance of its node with OUT free in unity feedback, and to the prediction
    for key, value in poles.items():
        print(f"  {key}: {value / 1e6:.1f} MHz with OUT held, {free[key]['pole_hz'] / 1e6:.1f} MHz with OUT free, "
              f"predicted {prediction[key] / 1e6:.1f}")
        assert value == pytest.approx(free[key]["pole_hz"], rel=0.10)
        assert prediction[key] == pytest.approx(value, rel=report.LIMIT / 100)
    assert sum(len(names) for names in groups.values()) == 2 * sum(sizing["devices"][name]["fingers"] for name in ("M1", "M4", "M10"))


def test_netlist_of_another_sizing_fails(tmp_path):
    devices = json.loads((BUILD / "sizing.json").read_text())["devices"]
    report.check_netlist(BUILD / "ota_fc.spice", devices)
    text = (BUILD / "ota_fc.spice").read_text()
    fewer = tmp_path / "fewer.spice"
    fewer.write_text(text.replace("XM1_1 ", "XM1_1b ", 1).replace("XM1_1b", "* XM1_1", 1))
    with pytest.raises(ReportError, match="holds M1 as"):
        report.check_netlist(fewer, devices)
    longer = dict(devices, M7=dict(devices["M7"], l_um=devices["M7"]["l_um"] * 2))
    with pytest.raises(ReportError, match="holds M7 as") as error:
        report.check_netlist(BUILD / "ota_fc.spice", longer)
    print(error.value)


def test_command_fails_on_a_netlist_without_its_path_line(tmp_path, capsys):
    from milliamp_sizer import cli

    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text((BUILD / "ota_fc.spice").read_text().replace("* netlist path: ", "* path: "))
    code = cli.main(["report", "--netlist", str(netlist), "--out", str(tmp_path / "out"), "--corner", "tt"])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and "netlist path" in error and not (tmp_path / "out" / "report.md").exists()
    assert cli.main(["report", "--corner", "nowhere", "--out", str(tmp_path / "out")]) == 1


# Sign-off runs read from their folder, DIR/BENCH/CORNER, with hand-written logs and files

SIGNOFF_LOGS = {
    "loop": "gain_at_10          =  6.192422e+01\nunity               =  2.633424e+07\n"
            "phase_at_unity      =  -1.086770e+02 at= 2.633424e+07\ngain_db = 6.1924220000e+01\nugf_mhz = 2.6334240000e+01\npm_deg = 7.1323000000e+01\n",
    "noise": "No. of Data Rows : 301\nvn_100k_nv = 1.9886891529e+01\nvn_int_uv = 1.9638032969e+01\n",
    "swing": "vdd#branch                        -0.000207479\nswing_v = 1.1512159875e+00\n"
             "swing_low_v = 3.3288420715e-01\nswing_high_v = 1.4841001947e+00\npeak_gain_db = 6.1929474354e+01\n",
    "dc": "idd_ua = 2.3022323822e+02\n",
}
# The stand-in block with its case, spacing and line breaks changed and comments added, all of which the check ignores
RESTYLED = {"eamp OUT VSS INP INN 1000": "* gain stage\nEAMP  out vss\n+ inp INN   1000 $ open loop",
            "rfold F2 VSS 10k": "RFOLD f2 VSS 10K\n"}


def write_signoff_runs(folder, corners):
    """Lay out a complete set of sign-off runs of the pole stand-in, as signoff run leaves them."""
    cells = (CASES / "report_pole_standin.sp").read_text()
    curve = "\n".join(f"{index:e} {0.1 * index:e} {1000 - index:e}" for index in range(1, 11)) + "\n"
    for bench, log in SIGNOFF_LOGS.items():
        deck = (report.BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
        for corner in corners:
            run = folder / bench / corner
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"\nCircuit: * run at {corner}\n\nDoing analysis at TEMP = 27.000000\n{log}"
                                         "Note: Simulation executed from .control section\n")
            (run / "run.sp").write_text(f"* run at {corner}\n.include cells.spice\n" + "\n".join(line.strip() for line in deck))
            restyled = cells
            if bench == "swing":
                for old, new in RESTYLED.items():
                    restyled = restyled.replace(old, new)
            (run / "cells.spice").write_text(restyled)
            if bench in report.CURVES:
                (run / report.CURVES[bench][0]).write_text(curve)


@pytest.fixture
def signoff_runs(tmp_path):
    corners = [corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0]
               if corner.name in ("tt", "ss_hot")]
    folder = tmp_path / "spec"
    write_signoff_runs(folder, [corner.name for corner in corners])
    return lambda: report.read_bench_runs(folder, CASES / "report_pole_standin.sp", corners), folder


def test_sign_off_runs_give_their_figures(signoff_runs):
    read, _ = signoff_runs
    found = read()
    print(f"read {', '.join(found['tt'])} at {', '.join(found)}")
    for corner in ("tt", "ss_hot"):
        runs = found[corner]
        assert runs["loop"]["gain_db"] == 61.92422 and runs["loop"]["pm_deg"] == 71.323
        assert runs["swing"]["swing_low_v"] == 0.33288420715 and runs["dc"]["idd_ua"] == 230.22323822
        assert runs["noise"]["vn_100k_nv"] == 19.886891529
        assert runs["loop"]["curve"].shape == runs["swing"]["curve"].shape == (10, 3)


@pytest.mark.parametrize("change, message", [
    (lambda folder: shutil.rmtree(folder / "swing" / "ss_hot"), "have no swing run at ss_hot"),
    (lambda folder: (folder / "loop" / "tt" / "loop_curve.txt").unlink(), "loop run at tt has no loop_curve.txt"),
    (lambda folder: (folder / "dc" / "tt" / "run.log").unlink(), "dc run at tt has no run.log"),
    (lambda folder: replace_in(folder / "loop" / "ss_hot" / "run.log", "7.1323000000e+01", "7.13.23"),
     "unparsed line 'pm_deg = 7.13.23'"),
    (lambda folder: replace_in(folder / "dc" / "tt" / "run.log", "idd_ua = ", "idd = "), "printed no idd_ua"),
    (lambda folder: replace_in(folder / "noise" / "tt" / "cells.spice", "rfold F2 VSS 10k", "rfold F2 VSS 12k"),
     "noise/tt/cells.spice holds another ota_fc than .*rfold reads 'rfold f2 vss 12k'"),
    (lambda folder: replace_in(folder / "dc" / "ss_hot" / "cells.spice", "rpair F2 VSS 1k", "rpair F1 VSS 1k"),
     "holds another ota_fc_pair than .*rpair"),
    (lambda folder: replace_in(folder / "loop" / "tt" / "cells.spice", "rpload X VDD 1k", "rpload X VDD 2k"),
     "holds another ota_fc_pload than .*rpload"),
    (lambda folder: replace_in(folder / "swing" / "tt" / "run.sp", "wrdata swing_curve.txt", "* wrdata swing_curve.txt"),
     "was not run from the current swing.sp"),
], ids=["missing corner", "missing curve", "missing log", "garbled figure", "missing figure",
        "other instance", "other pair instance", "other load cell instance", "older bench"])
def test_broken_sign_off_run_fails(signoff_runs, change, message):
    read, folder = signoff_runs
    change(folder)
    with pytest.raises(ReportError, match=message) as error:
        read()
    print(str(error.value)[:160])


FLAT = "* ota_fc, extracted by Magic\n.subckt ota_fc VDD VSS INP INN OUT\neamp OUT VSS INP INN 1000\nCw0 OUT VSS 1f\n.ends\n"


def flatten_runs(folder, benches=("loop", "dc")):
    """Put a flat extracted block into some benches' runs, as signoff run leaves them once the layout exists."""
    for bench in benches:
        for run in (folder / bench).iterdir():
            (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{FLAT}")


def test_extracted_runs_are_read_and_named(signoff_runs, tmp_path):
    read, folder = signoff_runs
    flatten_runs(folder)
    extracted = tmp_path / "ota_fc.spice"
    extracted.write_text(FLAT.replace("Cw0 OUT VSS 1f", "cw0  out vss 1F"))
    corners = [corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0]
               if corner.name in ("tt", "ss_hot")]
    found = report.read_bench_runs(folder, CASES / "report_pole_standin.sp", corners, extracted=extracted)
    kinds = {bench: found["tt"][bench]["netlist"] for bench in report.BENCH_FIGURES}
    print(f"netlists at tt: {kinds}")
    assert kinds == {"loop": "extracted", "noise": "schematic", "swing": "schematic", "dc": "extracted"}

    # Name each figure's netlist: the loop's and the supply's extracted, the operating point's the schematic
    netlists = report.figure_netlists(found["tt"])
    assert netlists["ugf"] == netlists["pm_deg"] == netlists["supply"] == "extracted"
    assert netlists["swing"] == netlists["noise_100k"] == netlists["gm1"] == netlists["fold_pole"] == "schematic"


@pytest.mark.parametrize("extracted, message", [
    (None, "holds the block flat, as extracted"),
    ("missing", "holds the block flat, as extracted"),
    (FLAT.replace("1f", "2f"), "holds another extracted ota_fc than"),
], ids=["no netlist", "missing netlist", "other extraction"])
def test_extracted_runs_without_their_netlist_fail(signoff_runs, tmp_path, extracted, message):
    _, folder = signoff_runs
    flatten_runs(folder, ("swing",))
    path = None
    if extracted is not None:
        path = tmp_path / "ota_fc.spice"
        if extracted != "missing":
            path.write_text(extracted)
    corners = [corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0] if corner.name == "tt"]
    with pytest.raises(ReportError, match=message) as error:
        report.read_bench_runs(folder, CASES / "report_pole_standin.sp", corners, extracted=path)
    print(str(error.value)[:160])


def replace_in(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_command_fails_on_missing_sign_off_runs(tmp_path, capsys):
    from milliamp_sizer import cli

    out = tmp_path / "out"
    code = cli.main(["report", "--bench-runs", str(tmp_path / "spec"), "--corner", "tt", "--out", str(out)])
    error = capsys.readouterr().err
    print(error.strip())
    assert code == 1 and f"the sign-off runs {tmp_path / 'spec'} do not exist" in error
    assert not (out / "report.md").exists() and not list((out / "report_runs").glob("op-*"))


# Operating points kept by msizer op

def kept_points(path, netlist, corners, devices, change=None):
    """Write the file that msizer op keeps, with one value a corner, and apply a change to its data."""
    point = {"idd": 230e-6, "out": 0.9, "nodes": {node: 0.5 for node in op.NODES},
             "devices": {name: {key: 1e-4 for key in op.PARAMETERS} for name in devices}}
    kept = {"netlist_sha256": op.netlist_digest(netlist), "points": {corner.name: json.loads(json.dumps(point))
                                                                       for corner in corners}}
    if change:
        change(kept)
    path.write_text(json.dumps(kept))
    return path


@pytest.fixture
def kept(tmp_path):
    corners = [corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0]
               if corner.name in ("tt", "ss_hot")]
    devices = {"M1": {"model": "pfet_01v8"}, "M4": {"model": "nfet_01v8"}}
    netlist = tmp_path / "ota_fc.spice"
    netlist.write_text(".subckt ota_fc VDD VSS INP INN OUT\n.ends ota_fc\n")
    return tmp_path, netlist, corners, devices


def test_kept_points_are_read_back(kept):
    folder, netlist, corners, devices = kept
    points = op.read_points(kept_points(folder / "op.json", netlist, corners, devices), netlist, corners, devices)
    print(f"read {', '.join(points)} with {len(points['tt']['devices'])} devices")
    assert set(points) == {"tt", "ss_hot"} and points["ss_hot"]["devices"]["M4"]["gm"] == 1e-4


@pytest.mark.parametrize("change, message", [
    (lambda kept: kept.update(netlist_sha256="0" * 64), "points of another netlist"),
    (lambda kept: kept["points"].pop("ss_hot"), "no point at ss_hot"),
    (lambda kept: kept["points"]["tt"]["devices"]["M1"].pop("gm"), "at tt: the run printed no @m.xdut.xpair.xm1_0"),
    (lambda kept: kept["points"]["tt"]["nodes"].update(x="0.7 V"), r"at tt: the run printed no v\(xdut.x\)"),
    (lambda kept: kept["points"]["tt"]["nodes"].pop("s1"), r"at tt: the run printed no v\(xdut.xpload.s1\)"),
], ids=["other netlist", "missing corner", "missing value", "garbled value", "missing inner node"])
def test_kept_points_that_cannot_serve_fail(kept, change, message):
    folder, netlist, corners, devices = kept
    path = kept_points(folder / "op.json", netlist, corners, devices, change)
    with pytest.raises(op.OpError, match=message) as error:
        op.read_points(path, netlist, corners, devices)
    print(str(error.value)[:140])


def test_missing_or_garbled_kept_points_fail(kept):
    folder, netlist, corners, devices = kept
    with pytest.raises(op.OpError, match="does not exist; run msizer op first"):
        op.read_points(folder / "missing.json", netlist, corners, devices)
    (folder / "garbled.json").write_text('{"netlist_sha256": ')
    with pytest.raises(op.OpError, match="is garbled"):
        op.read_points(folder / "garbled.json", netlist, corners, devices)
    print("a missing and a garbled file both fail")
