# Hand model of the folded-cascode OTA

import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Roles of the input noise sum
NOISY_ROLES = ("input", "sink", "source")
CASCODE_ROLES = ("ncascode", "pcascode")


class ModelError(ValueError):
    """An input the hand model cannot use, or a figure it cannot decide."""


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, not {number}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ModelError(f"{name} must be positive, not {number:g}")
    return number


def _non_negative(name, value):
    number = _number(name, value)
    if number < 0:
        raise ModelError(f"{name} must not be negative, not {number:g}")
    return number


def _frequencies(name, values):
    try:
        items = list(values)
    except TypeError:
        raise ModelError(f"{name} must be a list of frequencies in Hz, not {values!r}") from None
    return [_positive(f"{name}[{index}]", value) for index, value in enumerate(items)]


# Poles and phase margin

def unity_gain_frequency(gm, cl):
    """Return gm / (2 pi CL) in Hz, the unity-gain frequency of a load-compensated stage.

    See Folded-cascode and telescopic op amps, Load compensation.
    """
    return _positive("gm", gm) / (2 * math.pi * _positive("cl", cl))


def feedback_input_capacitance(cgg, cgd):
    """Return the capacitance that the inverting input device puts on OUT in unity feedback.

    The gate-drain part counts whole, because the folding node barely moves. The rest goes to the
    tail and the well, which follow half the input, so it counts half.
    """
    _non_negative("cgg", cgg)
    _non_negative("cgd", cgd)
    if cgd > cgg:
        raise ModelError(f"cgd of {cgd:.4g} F exceeds cgg of {cgg:.4g} F")
    return (cgg + cgd) / 2


def pole(gm, c):
    """Return the pole in Hz of a node of conductance gm (S) and capacitance c (F)."""
    return _positive("gm", gm) / (2 * math.pi * _positive("c", c))


def folding_pole(gm_cascode, gmbs_cascode, c_fold, g_other=0.0):
    """Return the second pole in Hz, at the folding node (drains of M1 and M4, source of M6).

    The node's conductance is the NMOS cascode's gm + gmbs, plus g_other, the output conductance
    of the devices on the node. See Folded-cascode and telescopic op amps, Load compensation, and
    its first worked example.
    """
    conductance = (_positive("gm_cascode", gm_cascode) + _non_negative("gmbs_cascode", gmbs_cascode)
                   + _non_negative("g_other", g_other))
    return conductance / (2 * math.pi * _positive("c_fold", c_fold))


def mirror_doublet(gm_mirror, c_mirror):
    """Return (pole, zero) in Hz of the PMOS low-voltage cascode mirror that folds one side over.

    Give gm_mirror as the mirror device's gm10, never the cascode's gm8. The node's conductance is
    gm10 seen through M8 (0.99 gm10 in an ngspice run of the mirror), about half of gm8, so gm8
    would place the pole twice too high. Half the signal bypasses the mirror, which puts the zero
    at twice the pole.
    """
    frequency = _positive("gm_mirror", gm_mirror) / (2 * math.pi * _positive("c_mirror", c_mirror))
    return frequency, 2 * frequency


def output_cascode_doublet(gm_cascode, gmbs_cascode, c_source):
    """Return (pole, zero) in Hz of the source node of the output-side PMOS cascode M9.

    Only the mirrored half of the signal passes M9, while the other half reaches OUT through the
    NMOS cascode, so the node's pole comes with a zero at twice its frequency, as in the mirror.
    """
    frequency = folding_pole(gm_cascode, gmbs_cascode, c_source)
    return frequency, 2 * frequency


def phase_margin(fu, poles, zeros=()):
    """Return the phase margin in degrees at the unity-gain frequency fu (Hz).

    poles are the non-dominant left-half-plane poles and zeros the left-half-plane zeros, all
    in Hz. The dominant pole at the output gives the first 90 deg. See Folded-cascode and
    telescopic op amps, Load compensation, and its first worked example.
    """
    fu = _positive("fu", fu)
    lag = sum(math.degrees(math.atan(fu / frequency)) for frequency in _frequencies("poles", poles))
    lead = sum(math.degrees(math.atan(fu / frequency)) for frequency in _frequencies("zeros", zeros))
    return 90.0 - lag + lead


# Swing, current and input range

def _swing(vdd, vdsat, devices):
    vdd = _positive("vdd", vdd)
    vdsat = _positive("vdsat", vdsat)
    if isinstance(devices, bool) or not isinstance(devices, numbers.Integral) or devices < 1:
        raise ModelError(f"devices must be a positive whole number, not {devices!r}")
    swing = vdd - devices * vdsat
    if swing <= 0:
        raise ModelError(f"{devices} devices of vdsat {vdsat:g} V leave no swing from vdd of {vdd:g} V")
    return swing


def telescopic_swing(vdd, vdsat, devices=5):
    """Return the single-ended output swing in V when devices saturated devices share vdd.

    See Folded-cascode and telescopic op amps, second worked example.
    """
    return _swing(vdd, vdsat, devices)


def folded_swing(vdd, vdsat, devices=4):
    """Return the folded cascode's single-ended output swing in V.

    See Folded-cascode and telescopic op amps, second worked example.
    """
    return _swing(vdd, vdsat, devices)


def folded_current_ratio(fold_ratio):
    """Return the supply current over the tail current.

    Each folding branch carries fold_ratio times one input device's current. See Folded-cascode
    and telescopic op amps, second worked example.
    """
    return 1.0 + _positive("fold_ratio", fold_ratio)


def telescopic_input_window(vtail, vgs, vcasc_gate, vgs_casc, vth):
    """Return (low, high) in V, the input common-mode range of a telescopic cascode.

    The low end keeps the tail saturated and the high end keeps the pair saturated below the
    drains that the cascodes hold. See Folded-cascode and telescopic op amps, third worked
    example.
    """
    low = _positive("vtail", vtail) + _positive("vgs", vgs)
    high = _positive("vcasc_gate", vcasc_gate) - _positive("vgs_casc", vgs_casc) + _positive("vth", vth)
    if low >= high:
        raise ModelError(f"the input window is empty: its low end {low:g} V is not below its high end {high:g} V")
    return low, high


def slew_rate(i_tail, i_fold, cl):
    """Return the slew rate in V/s, the smaller of the tail and one folding branch's current over CL.

    A folding current at or below the input device's current (i_tail / 2) is refused, because
    the folding devices would cut off while slewing and recover slowly. See Folded-cascode and
    telescopic op amps, Slew rate.
    """
    i_tail = _positive("i_tail", i_tail)
    i_fold = _positive("i_fold", i_fold)
    cl = _positive("cl", cl)
    if i_fold <= i_tail / 2:
        raise ModelError(f"i_fold of {i_fold:g} A must exceed the input device's current of {i_tail / 2:g} A "
                         "(half of i_tail), or the folding devices cut off while slewing")
    return min(i_tail, i_fold) / cl


# Gain

def cascode_resistance(gm, gmbs, gds, r_source):
    """Return the resistance in ohms looking into the drain of a cascode whose source sees r_source."""
    gm = _positive("gm", gm)
    gmbs = _non_negative("gmbs", gmbs)
    gds = _positive("gds", gds)
    r_source = _positive("r_source", r_source)
    return (1 + (gm + gmbs) / gds) * r_source + 1 / gds


def output_resistance(r_up, r_down):
    """Return the output resistance in ohms, r_up in parallel with r_down."""
    r_up = _positive("r_up", r_up)
    r_down = _positive("r_down", r_down)
    return r_up * r_down / (r_up + r_down)


def dc_gain(gm_input, r_out):
    """Return the DC gain magnitude in V/V."""
    return _positive("gm_input", gm_input) * _positive("r_out", r_out)


def db(value):
    return 20 * math.log10(_positive("value", value))


# Noise

def thermal_drain_noise(gm, temp_c, gamma=2 / 3):
    """Return the thermal drain-current noise 4 k T gamma gm in A^2/Hz at temp_c in Celsius."""
    gm = _positive("gm", gm)
    temp_c = _number("temp_c", temp_c)
    if temp_c <= -ZERO_CELSIUS:
        raise ModelError(f"temp_c of {temp_c:g} C is not above absolute zero")
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * _positive("gamma", gamma) * gm


def input_noise_shares(gm_input, drain_noise):
    """Return each role's share of the input-referred noise in V^2/Hz, for both halves.

    drain_noise maps a role to the drain-current noise of one device of it in A^2/Hz. The input
    pair (input), the folding sinks M4 and M5 (sink) and the current sources M10 and M11 (source)
    must all be given, and each of them adds its current noise to the output over gm_input^2.
    The cascodes (ncascode, pcascode) may be given and carry no weight, because their noise
    current circulates within their own branch. See CMOS Circuit Design, Layout, and Simulation,
    chapter 21, Noise Performance of the Cascode Amplifier (equations 21.79 and 21.80).
    """
    gm_input = _positive("gm_input", gm_input)
    try:
        roles = list(drain_noise)
    except TypeError:
        raise ModelError(f"drain_noise must map roles to noise, not {drain_noise!r}") from None
    unknown = [role for role in roles if role not in NOISY_ROLES + CASCODE_ROLES]
    if unknown:
        raise ModelError(f"drain_noise holds unknown role {', '.join(map(str, unknown))}: "
                         f"the roles are {', '.join(NOISY_ROLES + CASCODE_ROLES)}")
    missing = [role for role in NOISY_ROLES if role not in roles]
    if missing:
        raise ModelError(f"drain_noise lacks role {', '.join(missing)}")

    shares = {}
    for role in roles:
        psd = _non_negative(f"drain_noise[{role!r}]", drain_noise[role])
        shares[role] = 2 * psd / gm_input ** 2 if role in NOISY_ROLES else 0.0
    return shares


def input_noise_psd(gm_input, drain_noise):
    """Return the input-referred noise PSD in V^2/Hz, 2 (S_input + S_sink + S_source) / gm_input^2.

    See input_noise_shares for the roles.
    """
    return sum(input_noise_shares(gm_input, drain_noise).values())


# Output swing

def _crossing(vout, gain, below, above, half):
    fraction = (half - gain[below]) / (gain[above] - gain[below])
    return float(vout[below] + fraction * (vout[above] - vout[below]))


def swing_6db(vout, gain):
    """Return (low, high) in V, where the gain around its peak falls to half the peak.

    vout must increase and gain holds the small-signal gain magnitude at each vout. Each edge is
    interpolated linearly between the two samples that straddle half the peak. An edge that the
    sweep does not reach is an error, never a pass.
    """
    try:
        vout = np.asarray(vout, dtype=float)
        gain = np.asarray(gain, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("vout and gain must be lists of numbers") from None
    if vout.ndim != 1 or gain.ndim != 1:
        raise ModelError("vout and gain must be one-dimensional")
    if vout.size != gain.size:
        raise ModelError(f"vout holds {vout.size} points and gain {gain.size}")
    if vout.size < 3:
        raise ModelError(f"vout and gain hold {vout.size} points, fewer than 3")
    for name, values in (("vout", vout), ("gain", gain)):
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(vout) > 0):
        raise ModelError("vout must increase at every point")
    if np.any(gain < 0):
        raise ModelError("gain must hold magnitudes, and one is negative")

    peak = int(np.argmax(gain))
    half = gain[peak] / 2
    if half <= 0:
        raise ModelError("gain is zero everywhere")

    # Walk out from the peak to the first sample below half on each side
    low = peak
    while low > 0 and gain[low - 1] >= half:
        low -= 1
    high = peak
    while high < gain.size - 1 and gain[high + 1] >= half:
        high += 1
    if low == 0:
        raise ModelError(f"the gain stays at or above half its peak down to vout = {vout[0]:g} V, "
                         "so the low edge is outside the sweep")
    if high == gain.size - 1:
        raise ModelError(f"the gain stays at or above half its peak up to vout = {vout[-1]:g} V, "
                         "so the high edge is outside the sweep")
    return _crossing(vout, gain, low - 1, low, half), _crossing(vout, gain, high + 1, high, half)
