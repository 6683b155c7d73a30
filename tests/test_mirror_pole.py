# Mirror pole against ngspice

import math
import re
import subprocess
from pathlib import Path

import pytest

from decks import CASES, run_deck
from milliamp_sizer import model, sizing, spec
from milliamp_sizer.netlist import STRIP_UM, text_number

ROOT = Path(__file__).resolve().parent.parent
DECK = "mirror_pole_s5.sp"
POLE_TOLERANCE = 0.10
CONDUCTANCE_TOLERANCE = 0.10
CURRENT_TOLERANCE = 0.02
FIGURES = ("vbp2", "vsd10", "vsd8", "vsg10", "vdsat10", "vdsat8", "id10", "id11", "id8", "gm10", "gm8", "gmbs8",
           "cgg10", "cgg11", "cdd8", "z_low", "z_peak", "f_pole", "f_pole_peak", "c_low")


class DeckOutputError(ValueError):
    """A deck run that printed a figure garbled, not at all, or not finite."""


def mirror_figures(printed):
    """Return the deck's figures, refusing a run that left any of them out or unreadable."""
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise DeckOutputError(f"{DECK} printed no {', '.join(missing)}")
    broken = [name for name in FIGURES if not math.isfinite(printed[name])]
    if broken:
        raise DeckOutputError(f"{DECK} printed {', '.join(broken)} as a value that is not finite")
    return {name: printed[name] for name in FIGURES}


def within(value, expected, rel):
    return abs(value - expected) <= rel * abs(expected)


def instances(name, device, drain, gate, source):
    """Write one kit instance a finger, with the netlist's widths, junction areas and perimeters."""
    width = round(device["w_um"] / device["fingers"], 4)
    area, perimeter = text_number(width * STRIP_UM / 2), text_number(width + STRIP_UM)
    line = (f"{drain} {gate} {source} vdd sky130_fd_pr__{device['model']} w={text_number(width)} "
            f"l={text_number(device['l_um'])} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}")
    return [f"x{name.lower()}_{finger} {line}" for finger in range(device["fingers"])]


def finger_list(device):
    return " ".join(str(finger) for finger in range(device["fingers"]))


@pytest.fixture(scope="module")
def sized():
    print("sizing specs/ota_fc.toml")
    specification = spec.read_spec(ROOT / "specs" / "ota_fc.toml")
    design = sizing.size(specification)
    tt = next(corner for corner in specification.corners if corner.name == "tt")
    for name in ("M10", "M11", "M8"):
        device = design["devices"][name]
        print(f"  {name}: {device['model']} W = {device['w_um']:g} um in {device['fingers']} fingers, "
              f"L = {device['l_um']:g} um")
    return design, tt


@pytest.fixture(scope="module")
def predicted(sized):
    """Return the sizer's mirror figures at tt, with gm8 from the same lookup that predict() makes."""
    design, tt = sized
    figures = design["predictions"]["tt"]["ngspice"]
    branch, source_vsd, m8_vsd = figures["branch"], figures["source_vsd"], float(figures["m8_vsd"])

    # Repeat the sizer's lookups of M10, M8 and M6, whose drain is also on X
    m10, m8, m6 = (design["devices"][name] for name in ("M10", "M8", "M6"))
    fold = figures["fold_node"]
    point10 = sizing.look(m10["model"], tt.pair, m10["l_um"], source_vsd, branch, m10["w_um"])
    point8 = sizing.look(m8["model"], tt.pair, m8["l_um"], m8_vsd, branch, m8["w_um"], min(source_vsd, 0.4))
    point6 = sizing.look(m6["model"], tt.pair, m6["l_um"], max(tt.vdd - point10["vgs"] - fold, 0.02), branch,
                         m6["w_um"], min(fold, 0.4))
    capacitance = 2 * point10["cgg"] + point8["cdd"] + point6["cdd"]
    assert model.mirror_doublet(point10["gm"], capacitance)[0] == pytest.approx(figures["mirror_pole"], rel=1e-9), \
        "the lookups here no longer match predict()"

    print(f"  predicted at tt: branch {branch * 1e6:.2f} uA, source_vsd {source_vsd * 1e3:.1f} mV, "
          f"m8_vsd {m8_vsd * 1e3:.1f} mV")
    print(f"  predicted gm10 {point10['gm'] * 1e3:.4f} mS, gm8 {point8['gm'] * 1e3:.4f} mS")
    print(f"  predicted node capacitance {capacitance * 1e15:.1f} fF: cgg10 {point10['cgg'] * 1e15:.1f} fF twice, "
          f"cdd8 {point8['cdd'] * 1e15:.1f} fF and cdd6 {point6['cdd'] * 1e15:.1f} fF")
    print(f"  predicted mirror pole {figures['mirror_pole'] / 1e6:.1f} MHz")

    # Take M6's drain off for the deck, which holds the mirror alone
    alone = capacitance - point6["cdd"]
    print(f"  the mirror alone: {alone * 1e15:.1f} fF, pole {model.mirror_doublet(point10['gm'], alone)[0] / 1e6:.1f} MHz")
    return {"branch": branch, "source_vsd": source_vsd, "gm10": figures["gm10"], "gm8": point8["gm"],
            "capacitance": alone, "pole": model.mirror_doublet(point10["gm"], alone)[0]}


@pytest.fixture(scope="module")
def simulated(sized, predicted, tmp_path_factory):
    design, tt = sized
    devices = design["devices"]
    lines = (instances("M10", devices["M10"], "s1", "x", "vdd") + instances("M8", devices["M8"], "x", "vbp2", "s1")
             + instances("M11", devices["M11"], "s2", "x", "vdd"))
    kit_models = {f"model{name[1:]}": f"sky130_fd_pr__{devices[name]['model']}" for name in ("M10", "M11", "M8")}

    # Hold M11's drain where S2 sits in the amplifier, so that M11 is biased like M10
    # The deck sweeps VBP2 and keeps the value that puts M10 at source_vsd; the sizing's VBP2 only starts it.
    values = dict(process=tt.process, temp=tt.temp, vdd=tt.vdd, vbp2=design["bias"]["vbp2"],
                  vs2=tt.vdd - predicted["source_vsd"], branch=predicted["branch"],
                  source_vsd=predicted["source_vsd"], instances="\n".join(lines),
                  m10_fingers=finger_list(devices["M10"]), m11_fingers=finger_list(devices["M11"]),
                  m8_fingers=finger_list(devices["M8"]), **kit_models)
    print(f"running {DECK} at {tt.process} {tt.temp:g} C with {len(lines)} finger instances")
    figures = mirror_figures(run_deck(tmp_path_factory.mktemp("mirror_pole"), DECK, kit=True, **values))
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")

    # Sum the node capacitance from the operating point
    figures["capacitance"] = figures["cgg10"] + figures["cgg11"] + figures["cdd8"]
    print(f"  node capacitance from the operating point {figures['capacitance'] * 1e15:.1f} fF, "
          f"seen at 1 MHz {figures['c_low'] * 1e15:.1f} fF")
    print(f"  |v(X)| peaks {20 * math.log10(figures['z_peak'] / figures['z_low']):.2f} dB over its 1 kHz value")
    print(f"  VBP2 solved at {figures['vbp2']:.4f} V; the sizing's VBP2 leg gives {design['bias']['vbp2']:.4f} V")
    return figures


# Bias of the deck

def test_deck_carries_the_branch_current(predicted, simulated):
    print(f"M10 carries {simulated['id10'] * 1e6:.3f} uA against the branch's {predicted['branch'] * 1e6:.3f} uA")
    assert within(simulated["id10"], predicted["branch"], CURRENT_TOLERANCE)
    print(f"M10 sits at {simulated['vsd10'] * 1e3:.1f} mV against source_vsd {predicted['source_vsd'] * 1e3:.1f} mV")
    assert simulated["vsd10"] == pytest.approx(predicted["source_vsd"], abs=2e-3)


# Conductance and pole of node X

def test_node_conductance_is_gm10(predicted, simulated):
    conductance = 1 / simulated["z_low"]
    print(f"1/|v(X)| at 1 kHz is {conductance * 1e3:.4f} mS; gm10 {simulated['gm10'] * 1e3:.4f} mS, "
          f"gm8 {simulated['gm8'] * 1e3:.4f} mS in the deck")
    assert within(conductance, simulated["gm10"], CONDUCTANCE_TOLERANCE)
    assert abs(conductance - simulated["gm10"]) < abs(conductance - simulated["gm8"])
    assert within(predicted["gm10"], simulated["gm10"], CONDUCTANCE_TOLERANCE)


# The current that M10 returns to X through M8 lags by the charging of S1, so |v(X)| rises about 3 dB
# before it falls, and its 3 dB corner is read from that peak. Read from its 1 kHz value, it lies near
# twice the pole.
def test_mirror_pole_follows_gm10(predicted, simulated):
    error = predicted["pole"] / simulated["f_pole_peak"] - 1
    print(f"predicted {predicted['pole'] / 1e6:.1f} MHz against simulated {simulated['f_pole_peak'] / 1e6:.1f} MHz "
          f"from the peak, {error * 100:+.1f} %; from the 1 kHz value {simulated['f_pole'] / 1e6:.1f} MHz")
    assert within(predicted["pole"], simulated["f_pole_peak"], POLE_TOLERANCE)
    assert not within(predicted["pole"], simulated["f_pole"], POLE_TOLERANCE)


def test_gm8_pole_would_be_caught(predicted, simulated):
    wrong = model.pole(predicted["gm8"], predicted["capacitance"])
    error = wrong / simulated["f_pole_peak"] - 1
    print(f"gm8 over the same {predicted['capacitance'] * 1e15:.1f} fF gives {wrong / 1e6:.1f} MHz against simulated "
          f"{simulated['f_pole_peak'] / 1e6:.1f} MHz, {error * 100:+.1f} %")
    assert not within(wrong, simulated["f_pole_peak"], POLE_TOLERANCE)


# Garbled or missing output

DECK_FIELDS = set(re.findall(r"%\((\w+)\)s", (CASES / DECK).read_text())) - {"models"}
GOOD = "".join(f"{name} = 1.5e-04\n" for name in FIGURES)


def printed_by(tmp_path, monkeypatch, stdout, returncode=0):
    """Run the deck through run_deck with ngspice replaced by a process that prints stdout."""
    def run(arguments, **options):
        return subprocess.CompletedProcess(arguments, returncode, stdout, "")

    monkeypatch.setattr(subprocess, "run", run)
    return run_deck(tmp_path, DECK, kit=True, **{name: 0 for name in DECK_FIELDS})


def test_whole_output_is_read(tmp_path, monkeypatch):
    print("checking that a complete output is read")
    assert mirror_figures(printed_by(tmp_path, monkeypatch, GOOD)) == {name: 1.5e-4 for name in FIGURES}


@pytest.mark.parametrize("stdout, message", [
    ("", "printed no vbp2"),
    (GOOD[:len(GOOD) // 2], "printed no .*f_pole"),
    (GOOD.replace("f_pole = 1.5e-04", "f_pole = failed"), "printed no f_pole"),
    (GOOD.replace("gm10 = 1.5e-04", "gm10 = 1.5e-04x"), "printed no gm10"),
    (GOOD.replace("cdd8 = 1.5e-04\n", ""), "printed no cdd8"),
    (GOOD.replace("z_low = 1.5e-04", "z_low = nan"), "z_low as a value that is not finite"),
])
def test_garbled_output_fails(tmp_path, monkeypatch, stdout, message):
    print(f"checking that an output missing or garbling a figure is refused ({message})")
    with pytest.raises(DeckOutputError, match=message):
        mirror_figures(printed_by(tmp_path, monkeypatch, stdout))


def test_failed_run_fails(tmp_path, monkeypatch):
    print("checking that a failed ngspice run is refused")
    with pytest.raises(AssertionError):
        printed_by(tmp_path, monkeypatch, GOOD, returncode=1)
