# Bias resistor model tests

import re
import subprocess
from pathlib import Path

import pytest

from milliamp_sizer import resistors, tables
from milliamp_sizer.resistors import ResistorError

CASES = Path(__file__).resolve().parent / "cases"
TEMPERATURES = (-40, 27, 125)
NUMBER = r"(-?[0-9.]+(?:e-?[0-9]+)?)"
XHIGH_LENGTH = 20e-6
ND_LENGTH = 20e-6
ND_WIDTH = 1e-6  # above the kit generator's minimum of 0.42 um

# Tolerances of the simulation, drift and hand checks
SIMULATION_TOLERANCE = 0.005
DRIFT_TOLERANCE = 0.02
HAND_TOLERANCE = 0.002


def run_deck(folder, deck_name, **values):
    """Fill a resistor deck of tests/cases, run it and return its xhigh_po and nd resistances by temperature."""
    models = tables.kit_folder()
    folder.mkdir(parents=True, exist_ok=True)
    tables.write_spiceinit(models, folder)
    deck = folder / deck_name
    temperatures = " ".join(str(temperature) for temperature in TEMPERATURES)
    deck.write_text((CASES / deck_name).read_text() % dict(values, models=models, temperatures=temperatures,
                                                            xhigh_length=f"{XHIGH_LENGTH * 1e6:g}",
                                                            nd_length=f"{ND_LENGTH * 1e6:g}",
                                                            nd_width=f"{ND_WIDTH * 1e6:g}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # Collect the printed resistances under the temperature echoed before them
    readings = {}
    temperature = None
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            continue
        if words[0] == "temperature":
            temperature = int(words[2])
            readings[temperature] = {}
        elif words[0] in ("xhigh", "nd") and temperature is not None:
            readings[temperature][words[0]] = float(words[2])
    for temperature in TEMPERATURES:
        assert set(readings.get(temperature, {})) == {"xhigh", "nd"}, f"no resistances at {temperature} C"
    return readings


def check_against_ngspice(readings, corner, process):
    """Hold both resistors to ngspice at every temperature, and the xhigh_po's drift to its heads."""
    room = resistors.xhigh_po_resistance(XHIGH_LENGTH, corner, 27, "ngspice")
    for temperature in TEMPERATURES:
        reading = readings[temperature]
        xhigh = resistors.xhigh_po_resistance(XHIGH_LENGTH, corner, temperature, "ngspice")
        nd = resistors.nd_resistance(ND_LENGTH, ND_WIDTH, corner, temperature, model="ngspice", process=process)
        print(f"  {temperature:4d} C: xhigh_po {reading['xhigh']:.1f} ohm simulated, {xhigh:.1f} modelled "
              f"({xhigh / reading['xhigh'] - 1:+.4%}); nd {reading['nd']:.3f} ohm simulated, {nd:.3f} modelled "
              f"({nd / reading['nd'] - 1:+.4%})")
        assert xhigh == pytest.approx(reading["xhigh"], rel=SIMULATION_TOLERANCE, abs=0)
        assert nd == pytest.approx(reading["nd"], rel=SIMULATION_TOLERANCE, abs=0)

        # Compare the change from 27 C, which only the heads make in ngspice
        if temperature != 27:
            simulated = reading["xhigh"] - readings[27]["xhigh"]
            modelled = xhigh - room
            print(f"         xhigh_po drift from 27 C {simulated:+.3f} ohm simulated, {modelled:+.3f} modelled")
            assert modelled == pytest.approx(simulated, rel=DRIFT_TOLERANCE, abs=0)


def kit_text(*parts):
    return tables.kit_folder().joinpath(*parts).read_text()


def corner_value(text, name):
    """Return a parameter of a kit parameter file at corner_factor = 1."""
    match = re.search(rf"^\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text, re.M)
    assert match, f"{name} not found"
    return float(match[1]) + float(match[2])


def library_section(text, name):
    match = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}$", text, re.M | re.S)
    assert match, f"section {name} not found"
    return match[1]


def squeezed(text):
    return re.sub(r"\s+", "", text)


# Constants against the kit's files

def test_library_sections_carry_the_resistor_corners():
    text = kit_text("sky130.lib.spice")
    sections = re.findall(r"^\.lib (\S+)$", text, re.M)
    for corner, name in resistors.PARAMETER_FILES.items():
        carriers = [section for section in sections if f"continuous/{name}" in library_section(text, section)]
        print(f"{corner}: {name} is loaded by sections {', '.join(carriers)}")

        # Confirm that only tt FETs come with high or low resistors, which resistor_process.sp works around
        if corner != "nominal":
            assert all(".include continuous/parameters_fet_tt.spice" in library_section(text, section)
                       for section in carriers)
    for corner, section in resistors.LIBRARY_SECTIONS.items():
        body = library_section(text, section)
        print(f"section {section} ({corner}) loads {resistors.PARAMETER_FILES[corner]} with tt FETs")
        assert f".include continuous/{resistors.PARAMETER_FILES[corner]}" in body
        assert ".include continuous/parameters_fet_tt.spice" in body
        assert ".param corner_factor=1" in body


def test_sheet_resistances_match_the_kit():
    for corner, sheet in resistors.SHEETS.items():
        text = kit_text("continuous", resistors.PARAMETER_FILES[corner])
        kit = (corner_value(text, "sw_sky130_fd_pr__res_xhigh_po_rs"), corner_value(text, "sw_poly_head_res"),
               corner_value(text, "sw_rdn"))
        print(f"{corner}: xhigh_po {kit[0]:g} ohm/sq, head factor {kit[1]:g}, n+ diffusion {kit[2]:g} ohm/sq")
        assert (sheet.xhigh_po, sheet.poly_head, sheet.ndiff) == pytest.approx(kit, rel=1e-12, abs=0)
    for process, shift in resistors.ACTIVE_CD.items():
        kit = corner_value(kit_text("continuous", f"parameters_fet_{process}.spice"), "sw_activecd")
        print(f"{process}: sw_activecd {kit:g} m")
        assert shift == pytest.approx(kit, rel=1e-12, abs=1e-15)


def test_xhigh_po_formulas_match_the_kit():
    wrapper = squeezed(kit_text("rescap", "sky130_fd_pr__model__res.model.spice"))
    match = re.search(r"\.subcktsky130_fd_pr__res_xhigh_po_0p35r0r1submult=1l=1"
                      r"x0r0r1subsky130_fd_pr__res_xhigh_pol=lw=([0-9.]+)mult=mult", wrapper)
    assert match, "res_xhigh_po_0p35 wrapper not found"
    assert resistors.XHIGH_WIDTH == pytest.approx(float(match[1]) * 1e-6, rel=1e-12, abs=0)

    # Read the subcircuit's geometry and coefficients
    text = kit_text("continuous", "models_resistors.spice")
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    subcircuit = squeezed(text[start:text.index(".ends sky130_fd_pr__res_xhigh_po", start)])
    patterns = {
        "leff": r"leff=\{l-([0-9.]+)\}",
        "weff": r"weff=\{w-([0-9.]+)\+2\*sw_polycd\}",
        "rhead0": r"rhead0=\{([0-9.]+)/\(weff-([0-9.]+)\*max\(([0-9.]+)-w,0\)\+([0-9.]+)\)\}",
        "rbody0": r"rbody0=\{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-([0-9.]+)\*max\(([0-9.]+)-w,0\)\)\}",
        "resbody": rf"\.modelresbodyrtc1=\{{{NUMBER}-{NUMBER}\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                   rf"tc2={NUMBER}tnom={NUMBER}",
        "reshead": rf"\.modelresheadrtc1={NUMBER}tc2={NUMBER}tnom={NUMBER}",
    }
    kit = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, subcircuit)
        assert match, f"{name} not found in sky130_fd_pr__res_xhigh_po"
        kit[name] = [float(value) for value in match.groups()]
        print(f"{name}: {kit[name]}")
    ours = {
        "leff": [resistors.XHIGH_LENGTH_TRIM * 1e6],
        "weff": [resistors.XHIGH_WIDTH_TRIM * 1e6],
        "rhead0": [resistors.HEAD_SPREAD * 1e6, resistors.CROWDING_SLOPE, resistors.CROWDING_WIDTH * 1e6,
                   resistors.HEAD_WIDTH * 1e6],
        "rbody0": [resistors.CROWDING_SLOPE, resistors.CROWDING_WIDTH * 1e6],
        "resbody": [resistors.BODY_TC1_OFFSET, -resistors.BODY_TC1_SLOPE, resistors.BODY_TC2,
                    resistors.XHIGH_TNOM],
        "reshead": [resistors.HEAD_TC1, resistors.HEAD_TC2, resistors.XHIGH_TNOM],
    }
    for name, values in ours.items():
        assert values == pytest.approx(kit[name], rel=1e-9, abs=0), name

    # Check that the heads scale with sw_poly_head_res and that the body depends on its voltage
    assert "rhead={rhead0*sw_poly_head_res*" in subcircuit
    assert "rend1r0t1resheadr={rhead}" in subcircuit and "rend2t2r1resheadr={rhead}" in subcircuit
    assert re.search(r"rbodyt1t2resbodyr=\{rbody\*\(.*v\(t1,t2\)", subcircuit)


def test_nd_model_matches_the_kit():
    text = kit_text("continuous", "models_resistors.spice")
    values = {name: float(re.search(rf"^\.param\s+{name}\s*=\s*([-0-9.eE]+)", text, re.M)[1])
              for name in ("tc1rsn", "tc2rsn")}
    values["nfom_dw"] = float(re.search(r"^\+ nfom_dw = ([0-9.]+)u", text, re.M)[1]) * 1e-6
    model = squeezed(re.search(r"^\.model rndiff r .*$", text, re.M)[0])
    print(f"rndiff: {model}, {values}")
    assert model == '.modelrndiffrtc1={tc1rsn}tc2={tc2rsn}rsh={sw_rdn}dw={"-sw_activecd-nfom_dw/2"}tref=30'
    assert resistors.NDIFF_TREF == 30
    assert [resistors.NDIFF_TC1, resistors.NDIFF_TC2, resistors.NFOM_DW] == pytest.approx(
        [values["tc1rsn"], values["tc2rsn"], values["nfom_dw"]], rel=1e-9, abs=0)
    subcircuit = squeezed(re.search(r"^\.subckt  sky130_fd_pr__res_generic_nd .*?^\.ends", text, re.M | re.S)[0])
    assert "r0t1t2rndiffw={w}l={l}" in subcircuit


# Models against ngspice

@pytest.mark.parametrize("corner", resistors.CORNERS)
def test_library_section_matches_ngspice(tmp_path, corner):
    section = resistors.LIBRARY_SECTIONS[corner]
    print(f"section {section} ({corner} resistors, tt FETs), 1 V across each resistor")
    readings = run_deck(tmp_path, "resistor_corner.sp", section=section)
    check_against_ngspice(readings, corner, "tt")


@pytest.mark.parametrize("process, corner", [("ss", "high"), ("ff", "low")])
def test_process_and_corner_pair_matches_ngspice(tmp_path, process, corner):
    print(f"{process} FETs with {corner} resistors, loaded file by file")
    name = resistors.PARAMETER_FILES[corner].removeprefix("parameters_res_").removesuffix(".spice")
    readings = run_deck(tmp_path, "resistor_process.sp", process=process, resistor=name)
    check_against_ngspice(readings, corner, process)


# Silicon model against a hand calculation

def test_silicon_body_follows_the_kit_coefficients():
    # Work out the nominal corner at 25 C in microns and ohms
    body_length = 20 - 0.0592                       # 19.9408 um
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)   # 0.271152 um
    body = 2000 * body_length / width               # 147082.08 ohm
    heads = 2 * 188.2 / (width + 1.41)              # 223.894 ohm
    tc1 = -1.47e-3 - 5e-7 * 2000                    # -2.47e-3 /K
    tc2 = 2.7e-6

    # Scale the body and the heads from tnom = 25 C
    # body factor: 1.1719575 at -40 C, 0.9950708 at 27 C, 0.78 at 125 C
    # head factor: 0.973025 at -40 C, 0.999088 at 27 C, 0.827 at 125 C
    hand = {}
    for temperature in TEMPERATURES:
        delta = temperature - 25
        hand[temperature] = (body * (1 + tc1 * delta + tc2 * delta ** 2)
                             + heads * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2))
    for temperature in TEMPERATURES:
        model = resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", temperature, "silicon")
        print(f"{temperature:4d} C: hand {hand[temperature]:.1f} ohm, model {model:.1f} ohm")
        assert model == pytest.approx(hand[temperature], rel=HAND_TOLERANCE, abs=0)

    # Hold the ratios to 27 C to the study's figures, which took dT from 27 C
    room = resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", 27, "silicon")
    hot = resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", 125, "silicon") / room
    cold = resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", -40, "silicon") / room
    study_hot = 1 + tc1 * 98 + tc2 * 98 ** 2        # 0.78387
    study_cold = 1 + tc1 * -67 + tc2 * 67 ** 2      # 1.17761
    print(f"ratio to 27 C: {hot:.4f} at 125 C (study {study_hot:.4f}), {cold:.4f} at -40 C (study {study_cold:.4f})")
    assert hot == pytest.approx(study_hot, rel=HAND_TOLERANCE, abs=0)
    assert cold == pytest.approx(study_cold, rel=HAND_TOLERANCE, abs=0)
    assert hot == pytest.approx(0.784, rel=HAND_TOLERANCE, abs=0)
    assert cold == pytest.approx(1.178, rel=HAND_TOLERANCE, abs=0)


# Series pair

def test_series_pair_is_flat_in_silicon_and_not_in_ngspice():
    # Size the nd for 1.7 times the xhigh_po in silicon at 27 C
    xhigh_room = resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", 27, "silicon")
    nd_length = 1.7 * xhigh_room / resistors.nd_resistance(1.0, ND_WIDTH, "nominal", 27, model="silicon")
    print(f"xhigh_po {XHIGH_LENGTH * 1e6:g} um in series with nd {nd_length * 1e6:.1f} um by {ND_WIDTH * 1e6:g} um")

    silicon, ngspice, xhigh = {}, {}, {}
    for temperature in TEMPERATURES:
        silicon[temperature] = resistors.bias_resistance(XHIGH_LENGTH, nd_length, ND_WIDTH, "nominal",
                                                         temperature, "silicon")
        ngspice[temperature] = resistors.bias_resistance(XHIGH_LENGTH, nd_length, ND_WIDTH, "nominal",
                                                         temperature, "ngspice")
        xhigh[temperature] = resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", temperature, "silicon")
    for temperature in TEMPERATURES:
        print(f"{temperature:4d} C: silicon {silicon[temperature] / 1e3:.2f} kohm "
              f"({silicon[temperature] / silicon[27]:.4f} of 27 C), ngspice {ngspice[temperature] / 1e3:.2f} kohm "
              f"({ngspice[temperature] / ngspice[27]:.4f}), xhigh_po alone in silicon "
              f"{xhigh[temperature] / xhigh[27]:.4f}")

    # Compare the spread over temperature
    def spread(values):
        return max(values.values()) / min(values.values()) - 1

    print(f"spread: silicon pair {spread(silicon):.2%}, ngspice pair {spread(ngspice):.2%}, "
          f"xhigh_po alone {spread(xhigh):.2%}")
    assert spread(silicon) < 0.1 * spread(xhigh)
    assert ngspice[125] > silicon[125]
    assert ngspice[125] / ngspice[27] > 1.05


# Tolerances

def nd_figure(temperature):
    return resistors.nd_resistance(ND_LENGTH, ND_WIDTH, "nominal", temperature, model="ngspice")


def drift_figure(temperature):
    return (resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", temperature, "ngspice")
            - resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", 27, "ngspice"))


def silicon_figure(temperature):
    return resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", temperature, "silicon")


COEFFICIENTS = [
    ("NDIFF_TC1", nd_figure, SIMULATION_TOLERANCE),
    ("NDIFF_TC2", nd_figure, SIMULATION_TOLERANCE),
    ("HEAD_TC1", drift_figure, DRIFT_TOLERANCE),
    ("HEAD_TC2", drift_figure, DRIFT_TOLERANCE),
    ("BODY_TC1_OFFSET", silicon_figure, HAND_TOLERANCE),
    ("BODY_TC1_SLOPE", silicon_figure, HAND_TOLERANCE),
    ("BODY_TC2", silicon_figure, HAND_TOLERANCE),
]


@pytest.mark.parametrize("change", (2, -1), ids=("doubled", "negated"))
@pytest.mark.parametrize("name, figure, tolerance", COEFFICIENTS, ids=[row[0] for row in COEFFICIENTS])
def test_tolerance_catches_a_wrong_coefficient(monkeypatch, name, figure, tolerance, change):
    right = [figure(temperature) for temperature in (-40, 125)]
    monkeypatch.setattr(resistors, name, change * getattr(resistors, name))
    wrong = [figure(temperature) for temperature in (-40, 125)]
    miss = max(abs(bad / good - 1) for bad, good in zip(wrong, right))
    print(f"{name} times {change}: the checked figure moves by {miss:.3%}, tolerance {tolerance:.1%}")
    assert miss > tolerance


@pytest.mark.parametrize("tolerance", (SIMULATION_TOLERANCE, DRIFT_TOLERANCE, HAND_TOLERANCE))
def test_tolerance_fails_just_past_its_limit(tolerance):
    value = 147292.0
    print(f"{tolerance:.1%}: {1 + 0.98 * tolerance:.5f} passes, {1 + 1.02 * tolerance:.5f} and "
          f"{1 - 1.02 * tolerance:.5f} fail")
    assert value * (1 + 0.98 * tolerance) == pytest.approx(value, rel=tolerance, abs=0)
    assert not value * (1 + 1.02 * tolerance) == pytest.approx(value, rel=tolerance, abs=0)
    assert not value * (1 - 1.02 * tolerance) == pytest.approx(value, rel=tolerance, abs=0)


# Error cases

def test_corner_of_maps_the_specification_field():
    for res, corner in ((None, "nominal"), ("nominal", "nominal"), ("high", "high"), ("low", "low")):
        print(f"res {res!r} is the {corner} corner")
        assert resistors.corner_of(res) == corner
    for res in ("typical", "HIGH", "hh", 1):
        with pytest.raises(ResistorError, match=r"^res must be"):
            resistors.corner_of(res)


@pytest.mark.parametrize("corner", ("typical", "hh", None, 2))
def test_unknown_corner_is_refused(corner):
    print(f"corner {corner!r}")
    with pytest.raises(ResistorError, match=r"^corner must be"):
        resistors.xhigh_po_resistance(XHIGH_LENGTH, corner, 27, "silicon")
    with pytest.raises(ResistorError, match=r"^corner must be"):
        resistors.nd_resistance(ND_LENGTH, ND_WIDTH, corner, 27)
    with pytest.raises(ResistorError, match=r"^corner must be"):
        resistors.bias_resistance(XHIGH_LENGTH, ND_LENGTH, ND_WIDTH, corner, 27, "ngspice")


@pytest.mark.parametrize("model", ("spice", "Silicon", None))
def test_unknown_model_is_refused(model):
    print(f"model {model!r}")
    with pytest.raises(ResistorError, match=r"^model must be"):
        resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", 27, model)
    with pytest.raises(ResistorError, match=r"^model must be"):
        resistors.nd_resistance(ND_LENGTH, ND_WIDTH, "nominal", 27, model=model)
    with pytest.raises(ResistorError, match=r"^model must be"):
        resistors.bias_resistance(XHIGH_LENGTH, ND_LENGTH, ND_WIDTH, "nominal", 27, model)


def test_unknown_process_is_refused():
    print("process tf")
    with pytest.raises(ResistorError, match=r"^process must be"):
        resistors.nd_resistance(ND_LENGTH, ND_WIDTH, "nominal", 27, process="tf")
    with pytest.raises(ResistorError, match=r"^process must be"):
        resistors.bias_resistance(XHIGH_LENGTH, ND_LENGTH, ND_WIDTH, "nominal", 27, "silicon", process="tf")


@pytest.mark.parametrize("value", (float("nan"), float("inf"), -float("inf"), "20e-6", None, True))
def test_non_finite_numbers_are_refused(value):
    print(f"value {value!r}")
    for call, name in (
            (lambda: resistors.xhigh_po_resistance(value, "nominal", 27, "silicon"), "length"),
            (lambda: resistors.xhigh_po_resistance(XHIGH_LENGTH, "nominal", value, "silicon"), "temp_c"),
            (lambda: resistors.nd_resistance(value, ND_WIDTH, "nominal", 27), "length"),
            (lambda: resistors.nd_resistance(ND_LENGTH, value, "nominal", 27), "width"),
            (lambda: resistors.nd_resistance(ND_LENGTH, ND_WIDTH, "nominal", value), "temp_c"),
            (lambda: resistors.bias_resistance(value, ND_LENGTH, ND_WIDTH, "nominal", 27, "silicon"),
             "xhigh_length"),
            (lambda: resistors.bias_resistance(XHIGH_LENGTH, value, ND_WIDTH, "nominal", 27, "silicon"),
             "nd_length"),
            (lambda: resistors.bias_resistance(XHIGH_LENGTH, ND_LENGTH, value, "nominal", 27, "silicon"),
             "nd_width"),
            (lambda: resistors.bias_resistance(XHIGH_LENGTH, ND_LENGTH, ND_WIDTH, "nominal", value, "silicon"),
             "temp_c")):
        with pytest.raises(ResistorError, match=rf"^{name} must be a finite number"):
            call()


def test_nd_size_limits():
    tiny = 1e-12
    for length, width in ((0.0, ND_WIDTH), (-ND_LENGTH, ND_WIDTH), (ND_LENGTH, 0.0), (ND_LENGTH, -ND_WIDTH)):
        name = "length" if length <= 0 else "width"
        print(f"nd {length:g} m by {width:g} m is refused, naming {name}")
        with pytest.raises(ResistorError, match=rf"^{name} must be positive"):
            resistors.nd_resistance(length, width, "nominal", 27)
        with pytest.raises(ResistorError, match=rf"^nd_{name} must be positive"):
            resistors.bias_resistance(XHIGH_LENGTH, length, width, "nominal", 27, "silicon")

    # Pass a tiny length and width at tt, where the kit widens the resistor by 17 nm
    print(f"nd {tiny:g} m long and {tiny:g} m wide at tt")
    assert resistors.nd_resistance(tiny, ND_WIDTH, "nominal", 27) > 0
    assert resistors.nd_resistance(ND_LENGTH, tiny, "nominal", 27) > 0

    # Refuse a width at ff that the kit's 28 nm of narrowing consumes
    narrowing = -2 * (resistors.ACTIVE_CD["ff"] + resistors.NFOM_DW / 2)
    print(f"ff narrows nd by {narrowing:g} m")
    with pytest.raises(ResistorError, match=r"^width of .* leaves no resistor at ff"):
        resistors.nd_resistance(ND_LENGTH, narrowing, "nominal", 27, process="ff")
    assert resistors.nd_resistance(ND_LENGTH, narrowing * (1 + 1e-6), "nominal", 27, process="ff") > 0


def test_xhigh_po_length_limits():
    trim = resistors.XHIGH_LENGTH_TRIM
    for length in (0.0, -XHIGH_LENGTH):
        print(f"xhigh_po {length:g} m long is refused")
        with pytest.raises(ResistorError, match=r"^length must be positive"):
            resistors.xhigh_po_resistance(length, "nominal", 27, "silicon")
        with pytest.raises(ResistorError, match=r"^xhigh_length must be positive"):
            resistors.bias_resistance(length, ND_LENGTH, ND_WIDTH, "nominal", 27, "silicon")

    # Refuse a positive length up to the kit's trim, which leaves no body
    for length in (1e-12, trim):
        print(f"xhigh_po {length:g} m long leaves no body")
        with pytest.raises(ResistorError, match=r"^length of .* leaves no body"):
            resistors.xhigh_po_resistance(length, "nominal", 27, "ngspice")
        with pytest.raises(ResistorError, match=r"^xhigh_length of .* leaves no body"):
            resistors.bias_resistance(length, ND_LENGTH, ND_WIDTH, "nominal", 27, "ngspice")
    print(f"xhigh_po {trim * (1 + 1e-6):g} m long passes")
    assert resistors.xhigh_po_resistance(trim * (1 + 1e-6), "nominal", 27, "ngspice") > 0
