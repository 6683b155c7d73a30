# Hand model tests

import math
import re

import numpy as np
import pytest

from decks import run_deck
from milliamp_sizer import model
from milliamp_sizer.model import ModelError

BOLTZMANN = 1.380649e-23


def within(value, expected, rel):
    return abs(value - expected) <= rel * abs(expected)


def hold(label, value, expected, rel):
    """Hold value within rel of expected, and check that the comparison refuses a miss just past rel."""
    print(f"  {label}: {value:.6g} against {expected:.6g}, within {rel:g} relative")
    assert within(value, expected, rel), label
    assert not within(expected * (1 + 1.1 * rel), expected, rel), label
    assert not within(2 * value, expected, rel) and not within(value / 2, expected, rel), label


def hold_absolute(label, value, expected, tolerance):
    """Hold value within tolerance of expected, and check that a miss just past it is refused."""
    print(f"  {label}: {value:.6g} against {expected:.6g}, within {tolerance:g}")
    assert abs(value - expected) <= tolerance, label
    assert not abs(expected + 1.1 * tolerance - expected) <= tolerance, label
    assert not abs(2 * value - expected) <= tolerance and not abs(value / 2 - expected) <= tolerance, label


# Worked examples of the course notes

@pytest.mark.parametrize("cl, unity, margin", [(2e-12, 79.6e6, 87.1), (1e-12, 159e6, 84.3)])
def test_load_compensation_example(cl, unity, margin):
    print(f"checking the load-compensation example at {cl * 1e12:g} pF")
    fu = model.unity_gain_frequency(1e-3, cl)
    second = model.folding_pole(2e-3, 0.0, 200e-15)
    hold("unity-gain frequency", fu, unity, 0.005)
    hold("second pole", second, 1.59e9, 0.005)
    hold("pole of the same node", model.pole(2e-3, 200e-15), 1.59e9, 0.005)

    # Hand calculation: 0.5 mS of output conductance on the node raises the pole by a quarter
    hold("second pole with the node's output conductance", model.folding_pole(2e-3, 0.0, 200e-15, 0.5e-3),
         1.99e9, 0.005)
    hold_absolute("phase margin", model.phase_margin(fu, [second]), margin, 0.2)


def test_phase_margin_adds_zeros_and_sums_poles():
    print("checking that zeros lead and every non-dominant pole lags")
    fu = 30e6
    hold_absolute("no poles", model.phase_margin(fu, []), 90.0, 1e-9)
    hold_absolute("pole at fu", model.phase_margin(fu, [fu]), 45.0, 1e-9)
    hold_absolute("poles at fu and at 1.73 fu", model.phase_margin(fu, [fu, fu * math.sqrt(3)]), 15.0, 1e-9)
    hold_absolute("pole and zero at fu", model.phase_margin(fu, [fu], [fu]), 90.0, 1e-9)


def test_swing_and_current_example():
    print("checking swing and supply current at 1.8 V with 0.15 V a device")
    hold("telescopic swing", model.telescopic_swing(1.8, 0.15), 1.05, 1e-9)
    hold("folded swing", model.folded_swing(1.8, 0.15), 1.2, 1e-9)
    hold("folded supply over tail current", model.folded_current_ratio(1.5), 2.5, 1e-9)
    hold("telescopic swing at 0.1 V a device", model.telescopic_swing(1.8, 0.1), 1.3, 1e-9)
    hold("telescopic swing at 0.35 V a device", model.telescopic_swing(1.8, 0.35), 0.05, 1e-9)
    with pytest.raises(ModelError, match="leave no swing"):
        model.telescopic_swing(1.8, 0.37)


def test_telescopic_input_window_example():
    print("checking the telescopic input window")
    low, high = model.telescopic_input_window(0.15, 0.6, 1.35, 0.6, 0.45)
    hold("low end", low, 0.75, 1e-9)
    hold("high end", high, 1.2, 1e-9)
    low, high = model.telescopic_input_window(0.59, 0.6, 1.35, 0.6, 0.45)
    hold("window width at a 0.59 V tail", high - low, 0.01, 1e-9)
    with pytest.raises(ModelError, match="input window is empty"):
        model.telescopic_input_window(0.61, 0.6, 1.35, 0.6, 0.45)


# Slew and the folding current (finding R4)

def test_output_cascode_doublet_by_hand():
    # Take 1 mS plus 0.2 mS over 1 pF: 191.0 MHz, with the zero an octave above
    pole, zero = model.output_cascode_doublet(1e-3, 0.2e-3, 1e-12)
    assert pole == pytest.approx(1.2e-3 / (2 * math.pi * 1e-12), rel=1e-12)
    assert pole == pytest.approx(190.99e6, rel=1e-4)
    assert zero == pytest.approx(2 * pole, rel=1e-12)
    with pytest.raises(ModelError, match="c_fold"):
        model.output_cascode_doublet(1e-3, 0.0, 0.0)


def test_feedback_input_capacitance():
    # Count the gate-drain part whole and the rest half
    assert model.feedback_input_capacitance(1.0e-12, 0.2e-12) == pytest.approx(0.6e-12, rel=1e-12)
    assert model.feedback_input_capacitance(1.0e-12, 0.0) == pytest.approx(0.5e-12, rel=1e-12)
    assert model.feedback_input_capacitance(1.0e-12, 1.0e-12) == pytest.approx(1.0e-12, rel=1e-12)
    with pytest.raises(ModelError, match="exceeds cgg"):
        model.feedback_input_capacitance(1.0e-12, 1.001e-12)
    with pytest.raises(ModelError, match="cgd"):
        model.feedback_input_capacitance(1.0e-12, -1e-15)


def test_slew_takes_the_smaller_current():
    print("checking slew with the fold below and above the tail current")
    hold("fold below tail", model.slew_rate(100e-6, 80e-6, 2e-12), 40e6, 1e-9)
    hold("tail below fold", model.slew_rate(100e-6, 150e-6, 2e-12), 50e6, 1e-9)


def test_slew_refuses_a_fold_at_or_below_the_input_current():
    print("checking that the fold must exceed half the tail current")
    tail = 100e-6
    with pytest.raises(ModelError, match="i_fold .* must exceed the input device's current"):
        model.slew_rate(tail, tail / 2, 2e-12)
    with pytest.raises(ModelError, match="i_fold"):
        model.slew_rate(tail, 40e-6, 2e-12)
    hold("fold just past the limit", model.slew_rate(tail, tail / 2 * 1.001, 2e-12), 25.025e6, 1e-9)


# Gain

def test_cascode_and_output_resistance():
    print("checking the cascode's drain resistance and the DC gain")
    r_cascode = model.cascode_resistance(1e-3, 0.2e-3, 10e-6, 100e3)
    hold("cascode resistance", r_cascode, 12.2e6, 1e-9)
    hold("body effect left out", model.cascode_resistance(1e-3, 0.0, 10e-6, 100e3), 10.2e6, 1e-9)
    hold("parallel resistance", model.output_resistance(5e6, 20e6), 4e6, 1e-9)
    hold("DC gain", model.dc_gain(1e-3, 5e6), 5000, 1e-9)
    hold_absolute("DC gain in dB", model.db(5000), 73.979, 1e-3)


# Noise

SINK_NOISE = 3.8e-22
DRAIN_NOISE = {"input": 2e-23, "sink": SINK_NOISE, "source": 1.5e-22}


def test_thermal_drain_noise():
    print("checking 4kT(2/3)gm of 1 mS at 27 C")
    hold("thermal noise", model.thermal_drain_noise(1e-3, 27), 1.10507e-23, 1e-4)
    hold("gamma of 1", model.thermal_drain_noise(1e-3, 27, gamma=1.0), 4 * BOLTZMANN * 300.15 * 1e-3, 1e-9)


def test_input_noise_sum():
    print("checking the input-referred noise of both halves")
    total = model.input_noise_psd(0.6e-3, DRAIN_NOISE)
    hold("input noise", total, 3.05556e-15, 1e-5)
    shares = model.input_noise_shares(0.6e-3, DRAIN_NOISE)
    hold("sink share", shares["sink"], 2 * SINK_NOISE / 0.36e-6, 1e-9)
    hold("sum of shares", sum(shares.values()), total, 1e-12)


def test_cascodes_carry_no_weight():
    print("checking that cascode noise leaves the input noise unchanged")
    plain = model.input_noise_psd(0.6e-3, DRAIN_NOISE)
    loud = dict(DRAIN_NOISE, ncascode=1e-20, pcascode=1e-20)
    hold("with cascodes", model.input_noise_psd(0.6e-3, loud), plain, 1e-12)
    shares = model.input_noise_shares(0.6e-3, loud)
    assert shares["ncascode"] == 0 and shares["pcascode"] == 0


def test_doubled_sink_raises_the_total_by_its_share():
    print("checking that doubling the sink's noise adds exactly its share")
    plain = model.input_noise_psd(0.6e-3, DRAIN_NOISE)
    share = model.input_noise_shares(0.6e-3, DRAIN_NOISE)["sink"]
    doubled = model.input_noise_psd(0.6e-3, dict(DRAIN_NOISE, sink=2 * SINK_NOISE))
    hold("rise of the total", doubled - plain, share, 1e-9)


def test_noise_roles_are_checked():
    print("checking that a missing or unknown role is refused")
    for role in ("input", "sink", "source"):
        partial = {key: value for key, value in DRAIN_NOISE.items() if key != role}
        with pytest.raises(ModelError, match=f"lacks role {role}"):
            model.input_noise_psd(0.6e-3, partial)
    with pytest.raises(ModelError, match="unknown role cascode"):
        model.input_noise_psd(0.6e-3, dict(DRAIN_NOISE, cascode=1e-22))
    with pytest.raises(ModelError, match="unknown role tail"):
        model.input_noise_shares(0.6e-3, dict(DRAIN_NOISE, tail=1e-22))


# Output swing by the 6 dB rule

def flat_top(vout):
    """Return a gain of 1000 from 0.5 V to 1.3 V, with linear ramps to zero at 0.1 V and 1.7 V."""
    rising = (vout - 0.1) / 0.4
    falling = (1.7 - vout) / 0.4
    return 1000 * np.clip(np.minimum(rising, falling), 0, 1)


# Sample so that no point lands on either edge and the nearest sample misses it by 3.6 mV
VOUT = np.linspace(0.0, 1.8, 250)


def test_swing_edges_of_a_flat_top():
    print("checking the 6 dB edges of a flat top with linear ramps")
    low, high = model.swing_6db(VOUT, flat_top(VOUT))
    hold_absolute("low edge", low, 0.3, 1e-3)
    hold_absolute("high edge", high, 1.5, 1e-3)


def test_swing_stops_at_the_first_dip():
    print("checking that a second hump past a dip is left out of the range")
    gain = flat_top(VOUT)
    gain[VOUT > 1.72] = 900
    low, high = model.swing_6db(VOUT, gain)
    hold_absolute("low edge", low, 0.3, 1e-3)
    hold_absolute("high edge", high, 1.5, 1e-3)


def test_swing_edge_outside_the_sweep():
    print("checking that an edge the sweep does not reach is an error")
    gain = flat_top(VOUT)
    with pytest.raises(ModelError, match="high edge is outside the sweep"):
        model.swing_6db(VOUT, np.where(VOUT > 0.9, 1000, gain))
    with pytest.raises(ModelError, match="low edge is outside the sweep"):
        model.swing_6db(VOUT, np.where(VOUT < 0.9, 1000, gain))


@pytest.mark.parametrize("vout, gain, message", [
    (VOUT, flat_top(VOUT)[:-1], "vout holds 250 points and gain 249"),
    (VOUT[:2], flat_top(VOUT)[:2], "fewer than 3"),
    (VOUT, np.where(np.arange(250) == 120, np.nan, flat_top(VOUT)), "gain holds a value that is not finite"),
    (np.where(np.arange(250) == 60, np.nan, VOUT), flat_top(VOUT), "vout holds a value that is not finite"),
    (np.where(np.arange(250) == 60, VOUT[59], VOUT), flat_top(VOUT), "vout must increase"),
    (VOUT[::-1], flat_top(VOUT), "vout must increase"),
    (VOUT, -flat_top(VOUT), "magnitudes"),
])
def test_swing_refuses_bad_sweeps(vout, gain, message):
    print(f"checking that the sweep is refused with: {message}")
    with pytest.raises(ModelError, match=message):
        model.swing_6db(vout, gain)


# Folding pole and mirror doublet against ngspice (finding R2)

FOLD = dict(gm_cascode=0.85e-3, gmbs_cascode=0.15e-3, c_fold=1e-12)
MIRROR = dict(gm_mirror=0.7e-3, c_mirror=1.2e-12)


def test_folding_pole_and_mirror_doublet_against_ngspice(tmp_path):
    print("running the ideal-element deck of the folding node and the mirror path")
    figures = run_deck(tmp_path, "model_doublet.sp", **FOLD, **MIRROR)
    names = ["fold_pole"] + [f"{kind}_{index}" for kind in ("frequency", "real", "imag") for index in range(3)]
    for name in names:
        assert name in figures, f"ngspice printed no {name}"

    # Folding node
    hold("folding node against pole()", figures["fold_pole"], model.pole(1e-3, 1e-12), 0.02)
    hold("folding node against folding_pole()", figures["fold_pole"], model.folding_pole(**FOLD), 0.02)

    # Mirror path
    pole, zero = model.mirror_doublet(**MIRROR)
    for index in range(3):
        frequency = figures[f"frequency_{index}"]
        transfer = complex(figures[f"real_{index}"], figures[f"imag_{index}"])
        print(f"at {frequency:.3g} Hz")

        # Solve H (1 + j f / fp) = 1 + j f / fz, because the path's DC transfer is 1
        pole_ratio = (transfer.real - 1) / transfer.imag
        zero_ratio = transfer.imag + transfer.real * pole_ratio
        hold("mirror pole", frequency / pole_ratio, pole, 0.02)
        hold("mirror zero", frequency / zero_ratio, zero, 0.02)
        predicted = math.degrees(math.atan(frequency / zero) - math.atan(frequency / pole))
        hold("phase in degrees", math.degrees(math.atan2(transfer.imag, transfer.real)), predicted, 0.02)

        # Refuse the cascode's gm8, about twice gm10, as the node's conductance
        assert not within(frequency / pole_ratio, model.mirror_doublet(2 * MIRROR["gm_mirror"], 1.2e-12)[0], 0.02)


# Bad inputs

NAN = float("nan")


@pytest.mark.parametrize("function, arguments, name", [
    (model.unity_gain_frequency, (1e-3, 0.0), "cl"),
    (model.unity_gain_frequency, (1e-3, -2e-12), "cl"),
    (model.unity_gain_frequency, (NAN, 2e-12), "gm"),
    (model.pole, (1e-3, 0.0), "c"),
    (model.folding_pole, (2e-3, -1e-4, 200e-15), "gmbs_cascode"),
    (model.folding_pole, (2e-3, 0.0, 200e-15, -1e-4), "g_other"),
    (model.mirror_doublet, (NAN, 1.2e-12), "gm_mirror"),
    (model.phase_margin, (NAN, [1.59e9]), "fu"),
    (model.phase_margin, (79.6e6, [-1.59e9]), "poles[0]"),
    (model.phase_margin, (79.6e6, [1.59e9], [0.0]), "zeros[0]"),
    (model.slew_rate, (100e-6, 80e-6, 0.0), "cl"),
    (model.slew_rate, (float("inf"), 80e-6, 2e-12), "i_tail"),
    (model.telescopic_swing, (1.8, 0.15, 0), "devices"),
    (model.folded_swing, (-1.8, 0.15), "vdd"),
    (model.folded_current_ratio, (0.0,), "fold_ratio"),
    (model.cascode_resistance, (1e-3, 0.0, 0.0, 100e3), "gds"),
    (model.output_resistance, (5e6, -1.0), "r_down"),
    (model.dc_gain, (1e-3, float("inf")), "r_out"),
    (model.db, (0.0,), "value"),
    (model.thermal_drain_noise, (1e-3, -300.0), "temp_c"),
    (model.thermal_drain_noise, (NAN, 27.0), "gm"),
    (model.input_noise_psd, (NAN, DRAIN_NOISE), "gm_input"),
    (model.input_noise_psd, (0.6e-3, dict(DRAIN_NOISE, sink=-1e-22)), "drain_noise['sink']"),
])
def test_bad_input_names_its_argument(function, arguments, name):
    print(f"checking that {function.__name__}{arguments} is refused, naming {name}")
    with pytest.raises(ModelError, match=re.escape(name)):
        function(*arguments)
