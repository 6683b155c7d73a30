# Sizing of the folded-cascode OTA

import functools
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import model, resistors, tables

RESISTOR_MODELS = ("ngspice", "silicon")
BIAS_LEGS = 5
NOISE_FREQUENCY = 1e5
SWING_STEP = 0.005
COARSE = 4
LEG_UNITS = 3
MIRROR_PASSES = 4
BIAS_PASSES = 2
GRID_UM = 0.01
MIRROR_FINGER_MIN_UM = 5.0


class SizingError(ValueError):
    """A specification that the budget cannot meet, naming the row, corner and shortfall."""


@dataclass
class Device:
    name: str
    role: str
    model: str
    w_um: float
    l_um: float
    fingers: int
    current: float

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@functools.lru_cache(maxsize=None)
def table(device, pair):
    return tables.load_table(device, pair)


def look(device, pair, l_um, vds, current, w_um, vsb=0.0):
    """Look one device up and return its point scaled to its width and current."""
    point = table(device, pair).lookup(l_um * 1e-6, vds, current / (w_um * 1e-6), vsb)
    width = w_um * 1e-6
    return {
        "vgs": point.vgs, "gm": point.gm_w * width, "gds": point.gds_w * width,
        "gmbs": point.gmbs_id * current, "cgg": point.cgg_w * width, "cdd": point.cdd_w * width,
        "cgd": point.cgd_w * width, "css": point.css_w * width,
        "vdsat": point.vdsat, "vth": point.vth, "gm_id": point.gm_id,
        "sid": {frequency: value * width for frequency, value in point.noise_sid_w.items()},
    }


# MIM capacitor

@functools.lru_cache(maxsize=None)
def mim_parameters(corner):
    """Read the MIM area capacitance (F/um^2) and edge growth (um) of a capacitor corner from the kit."""
    name = {"nominal": "nom", "high": "high", "low": "low"}.get(corner)
    if name is None:
        raise SizingError(f"unknown capacitor corner {corner}")
    path = tables.kit_folder() / "continuous" / f"parameters_cap_{name}.spice"
    text = path.read_text()
    values = {}
    for key in ("ca", "dw"):
        found = re.search(rf"sw_cap_mim_{key}\s*=\s*\{{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}}", text)
        if not found:
            raise SizingError(f"{path} has no sw_cap_mim_{key} line that this reader understands")
        values[key] = float(found.group(1)) + float(found.group(2))
    return values["ca"], values["dw"] * 1e6


def mim_capacitance(side_um, units, corner):
    area, growth = mim_parameters(corner)
    return units * area * (side_um + growth) ** 2


def mim_units(capacitance, side_max_um):
    """Split a nominal capacitance into equal square units no larger than side_max_um."""
    if capacitance <= 0:
        return {"capacitance": 0.0, "units": 0, "side_um": 0.0}
    area, growth = mim_parameters("nominal")
    largest = area * (side_max_um + growth) ** 2
    units = math.ceil(capacitance / largest - 1e-9)
    side = round(math.sqrt(capacitance / units / area) - growth, 2)
    return {"capacitance": mim_capacitance(side, units, "nominal"), "units": units, "side_um": side}


# Device sizes

def fingered(name, role, device, current, l_um, density, finger_max, multiple=1):
    """Size a device for a current at a density, in the fewest fingers of at most finger_max um."""
    width = current * 1e6 / density
    fingers = max(multiple, math.ceil(width / finger_max / multiple - 1e-9) * multiple)
    finger = round(width / fingers / GRID_UM) * GRID_UM
    if finger < 0.42:
        raise SizingError(f"{name} ({role}) needs fingers of {finger:.3f} um, under the kit's 0.42 um")
    return Device(name, role, device, round(finger * fingers, 4), l_um, fingers, current)


def density_at_vgs(device, pair, l_um, vgs, vds, vsb=0.0):
    """Return the ID/W (A/m) at which a device of table length l_um shows vgs."""
    data = table(device, pair).data
    lengths = np.round(data["l"] * 1e6, 6)
    if l_um not in lengths:
        raise SizingError(f"bias legs need a table length, not {l_um} um")
    index = int(np.nonzero(lengths == l_um)[0][0])
    column = int(np.argmin(np.abs(data["vds"] - vds)))
    body = int(np.argmin(np.abs(data["vsb"] - vsb)))
    return float(np.exp(np.interp(vgs, data["vgs"], np.log(np.maximum(data["id_w"][index, body, column], 1e-30)))))


def _curve_at_length(device, pair, index, vds, vsb):
    curves = table(device, pair)._slice(index, min(max(vds, tables.VDS_STEP), tables.VDS_MAX), min(vsb, 0.4))
    return np.log(np.maximum(curves["id_w"], 1e-30))


def _length_weights(device, pair, l_um):
    """Return (index, weight) pairs that interpolate a length in log L between the tables' lengths."""
    lengths = table(device, pair).data["l"] * 1e6
    if not lengths[0] - 1e-9 <= l_um <= lengths[-1] + 1e-9:
        raise SizingError(f"{device}: L = {l_um:g} um is outside the tables' {lengths[0]:g} to {lengths[-1]:g} um")
    upper = int(np.searchsorted(lengths, l_um - 1e-9))
    if abs(lengths[upper] - l_um) <= 1e-9:
        return [(upper, 1.0)]
    fraction = math.log(l_um / lengths[upper - 1]) / math.log(lengths[upper] / lengths[upper - 1])
    return [(upper - 1, 1 - fraction), (upper, fraction)]


def density_at(device, pair, l_um, vgs, vds, vsb=0.0):
    """Return the ID/W (A/m) of a device at vgs and vds, in saturation or in the linear region."""
    vgs_grid = table(device, pair).data["vgs"]
    log_density = sum(weight * float(np.interp(vgs, vgs_grid, _curve_at_length(device, pair, index, vds, vsb)))
                      for index, weight in _length_weights(device, pair, l_um))
    return math.exp(log_density)


def gate_voltage(device, pair, l_um, vds, current, w_um, vsb=0.0):
    """Return the VGS at which a device carries current at vds, without the noise tables' density bounds."""
    density = current / (w_um * 1e-6)
    data = table(device, pair)
    vgs_grid = data.data["vgs"]
    vds = min(max(vds, tables.VDS_STEP), tables.VDS_MAX)
    total = 0.0
    for index, weight in _length_weights(device, pair, l_um):
        for row, row_weight in data._vsb_rows(min(max(vsb, 0.0), 0.4)):
            if row_weight < 1e-12:
                continue
            curve = np.log(np.maximum(data._row(index, vds, row)["id_w"], 1e-30))
            if not curve[0] < math.log(density) < curve[-1]:
                raise SizingError(f"{device} at L = {l_um:g} um cannot carry {density:.3g} uA/um at VDS = {vds:.3f} V "
                                  f"within the tables' VGS")
            total += weight * row_weight * float(np.interp(math.log(density), curve, vgs_grid))
    return total


def diode_vgs(device, pair, current, vsb=0.0):
    """Return the VGS of a diode-connected device carrying current with its source at vsb."""
    vgs = 0.6
    for _ in range(3):
        vgs = gate_voltage(device.model, pair, device.l_um, vgs, current, device.w_um, vsb)
    return vgs


def mirror_current(device, pair, vgs, vds):
    """Return the current of a mirror output device (a sizing entry) at its gate and drain voltages."""
    return density_at(device["model"], pair, device["l_um"], vgs, vds) * device["w_um"] * 1e-6


def solve(function, low, high, what):
    """Bisect function for its zero between low and high, which must bracket it."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"{what} has no solution between {low:g} and {high:g} V")
    for _ in range(30):
        middle = (low + high) / 2
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


# Beta-multiplier reference

def reference_current(bias, pair, resistance, core_share=1.0, near=None, drains=(0.5, 0.5)):
    """Solve VGS(MB1) = VGS(MB2) + I R for MB2's current I, both devices read from the tables.

    MB1 carries core_share times I, the ratio of the PMOS mirror's output MB4 to its diode MB3, and drains
    gives the VDS of MB1 and of MB2. A current near the answer, from an earlier solve, narrows the bisection
    when it brackets the answer.
    """
    device, l_um = bias["device"], bias["l_um"]
    unit_w = bias["unit_w_um"]
    ratio = bias["core_ratio"]

    def excess(current):
        first = look(device, pair, l_um, drains[0], current * core_share, unit_w)
        drop = current * resistance
        second = look(device, pair, l_um, max(drains[1] - drop, 0.05), current, unit_w * ratio, vsb=min(drop, 0.4))
        return first["vgs"] - second["vgs"] - drop

    low = tables.DENSITY_FLOOR * 1.0001 * unit_w * ratio * 1e-6
    high = 5e-6 * unit_w
    steps = 40
    if near is not None and low < near / 1.2 and near * 1.2 < high and excess(near / 1.2) > 0 > excess(near * 1.2):
        low, high, steps = near / 1.2, near * 1.2, 30
    elif excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"the beta-multiplier has no running point between {low * 1e6:.3g} and "
                          f"{high * 1e6:.3g} uA with R = {resistance / 1e3:.3g} kohm at {pair}")

    # Bisect in log current
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def core_loop(m, bias, pair, reference, vdd):
    """Return (share, tail_gate, core_gate): MB4's current over its diode MB3's, MB3's VSG and MB1's VGS."""
    core, l_um, unit_w = bias["device"], bias["l_um"], bias["unit_w_um"]
    tail_gate = diode_vgs(Device(**m["MB3"]), pair, reference)
    share, core_gate = 1.0, 0.5
    for _ in range(BIAS_PASSES):
        core_gate = look(core, pair, l_um, core_gate, reference * share, unit_w)["vgs"]
        share = mirror_current(m["MB4"], pair, tail_gate, vdd - core_gate) / reference
    return share, tail_gate, core_gate


def bias_point(m, bias, pair, resistance, vdd, where):
    """Return the bias's branch currents and gate voltages, each mirror output read at its own drain voltage.

    A low-threshold PMOS mirror sits at a VSG well under its outputs' VSD and has a low output resistance,
    so each output carries 10 percent or more over its diode, and the beta-multiplier's loop raises the
    reference further.
    """
    sink_diode = Device(**m["MB6"])

    # Close the core's loop with MB4's share of MB3's current, each core device at its own VDS
    share, reference, drains = 1.0, None, (0.5, 0.5)
    for _ in range(BIAS_PASSES):
        reference = reference_current(bias, pair, resistance, share, reference, drains)
        share, tail_gate, core_gate = core_loop(m, bias, pair, reference, vdd)
        drains = (core_gate, vdd - tail_gate)
    reference = reference_current(bias, pair, resistance, share, reference, drains)
    share, tail_gate, core_gate = core_loop(m, bias, pair, reference, vdd)

    # Mirror the sink leg and the cascode legs at their diodes' voltages
    sink_leg = reference
    currents = {"n": reference * bias.get("vbn2_units", 1), "p": reference * share * bias.get("vbp2_units", 1)}
    for _ in range(BIAS_PASSES):
        sink_leg = mirror_current(m["MB5"], pair, tail_gate, vdd - diode_vgs(sink_diode, pair, sink_leg))
        vbn2, vsg_leg = leg_gates(m, pair, currents, where)
        currents = {"n": mirror_current(m["MB7"], pair, tail_gate, vdd - vbn2),
                    "p": mirror_current(m["MB9"], pair, core_gate, vdd - vsg_leg)}
    vbn2, vsg_leg = leg_gates(m, pair, currents, where)
    return {"reference": reference, "core": reference * share, "sink_leg": sink_leg, "vbn2_leg": currents["n"],
            "vbp2_leg": currents["p"], "tail_gate": tail_gate, "sink_gate": diode_vgs(sink_diode, pair, sink_leg),
            "vbn2": vbn2, "vsg_leg": vsg_leg}


def resistor_lengths(resistance, bias):
    """Split the bias resistance into res_xhigh_po and res_generic_nd.

    The res_generic_nd part over the res_xhigh_po part is the specification's nd_share, or else the ratio that
    makes silicon's sum flat at 27 C.
    """
    width = bias["nd_width_um"] * 1e-6
    nd_share = bias.get("nd_share")

    # Find the ratio that cancels the slopes near 27 C, unless the specification gives one
    def slope(function):
        return (function(60.0) - function(-6.0)) / 66.0 / function(27.0)

    if nd_share is None:
        xhigh_slope = slope(lambda temp: resistors.xhigh_po_resistance(10e-6, "nominal", temp, "silicon"))
        nd_slope = slope(lambda temp: resistors.nd_resistance(50e-6, width, "nominal", temp))
        if xhigh_slope >= 0 or nd_slope <= 0:
            raise SizingError("the kit's resistors do not have opposite temperature coefficients")
        nd_share = -xhigh_slope / nd_slope
    xhigh_target = resistance / (1 + nd_share)
    nd_target = resistance - xhigh_target

    # Bisect the drawn length from 0.5 um to 10 mm
    def solve(function, target):
        low, high = 0.5e-6, 1e-2
        if function(low) > target:
            raise SizingError(f"a bias resistor of {target / 1e3:.3g} kohm is shorter than 0.5 um")
        if function(high) < target:
            raise SizingError(f"a bias resistor of {target / 1e3:.3g} kohm needs more than 10 mm")
        for _ in range(80):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if function(middle) < target else (low, middle)
        return round(high * 1e6, 2)

    xhigh_um = solve(lambda length: resistors.xhigh_po_resistance(length, "nominal", 27.0, "ngspice"), xhigh_target)
    nd_um = solve(lambda length: resistors.nd_resistance(length, width, "nominal", 27.0, "ngspice"), nd_target)
    return xhigh_um, nd_um, nd_share


def bias_resistance(bias, corner, resistor_model):
    res = resistors.corner_of(corner.res if corner.res != "nominal" else None)
    return resistors.bias_resistance(bias["xhigh_um"] * 1e-6, bias["nd_um"] * 1e-6, bias["nd_width_um"] * 1e-6,
                                     res, corner.temp, resistor_model, corner.process)


# Predictions

def predict(design, corner, resistor_model):
    """Predict every figure of the block at one corner under one resistor model."""
    pair = corner.pair
    devices = design["devices"]
    bias = design["bias"]
    vdd, vicm, vocm = corner.vdd, corner.vicm, corner.vocm
    m = devices

    # Currents from the reference
    resistance = bias_resistance(bias, corner, resistor_model)
    legs = bias_point(m, bias, pair, resistance, vdd, corner.name)
    reference, tail_gate, sink_gate = legs["reference"], legs["tail_gate"], legs["sink_gate"]
    vbn2, vsg_leg = legs["vbn2"], legs["vsg_leg"]

    def device_point(name, vds, current, vsb=0.0):
        dev = m[name]
        return look(dev["model"], pair, dev["l_um"], vds, current, dev["w_um"], vsb)

    # Read the tail and the sinks at their own drain voltages, because their diodes sit at VGS
    tail = reference * bias["tail_ratio"]
    sink = legs["sink_leg"] * bias["sink_ratio"]
    tail_vsd = vdd - vicm - device_point("M1", 0.5, tail / 2)["vgs"]
    for _ in range(MIRROR_PASSES):
        half = tail / 2
        branch = sink - half
        if branch <= 0:
            raise SizingError(f"slew at {corner.name}: the sinks carry {sink * 1e6:.3g} uA, less than the input's "
                              f"{half * 1e6:.3g} uA")
        fold, source_vsd = cascode_nodes(m, pair, vbn2, vsg_leg, branch, vdd, vocm, corner.name)
        tail_node = vicm + device_point("M1", max(vdd - tail_vsd - fold, 0.02), half)["vgs"]
        tail_vsd = vdd - tail_node
        if tail_vsd < 0.02:
            raise SizingError(f"headroom at {corner.name}: the tail has {tail_vsd:.3f} V across it at vicm {vicm:g} V")
        tail = mirror_current(m["M3"], pair, tail_gate, tail_vsd)
        sink = mirror_current(m["M4"], pair, sink_gate, fold)
    half = tail / 2
    branch = sink - half
    if branch <= 0:
        raise SizingError(f"slew at {corner.name}: the sinks carry {sink * 1e6:.3g} uA, less than the input's "
                          f"{half * 1e6:.3g} uA")
    fold, source_vsd = cascode_nodes(m, pair, vbn2, vsg_leg, branch, vdd, vocm, corner.name)
    m4 = device_point("M4", fold, sink)

    # Input pair and tail
    m1 = device_point("M1", max(tail_node - fold, 0.02), half)
    tail_node = vicm + m1["vgs"]
    if tail_node - fold < 0.02:
        raise SizingError(f"output_swing at {corner.name}: the input pair has {tail_node - fold:.3f} V across it")
    m1 = device_point("M1", tail_node - fold, half)
    tail_vsd = vdd - tail_node
    if tail_vsd < 0.02:
        raise SizingError(f"headroom at {corner.name}: the tail has {tail_vsd:.3f} V across it at vicm {vicm:g} V")
    m3 = device_point("M3", tail_vsd, tail)

    # Current sources and cascodes
    m10 = device_point("M10", source_vsd, branch)
    m7 = device_point("M7", max(vocm - fold, 0.02), branch, vsb=min(fold, 0.4))
    m9 = device_point("M9", max(vdd - source_vsd - vocm, 0.02), branch, vsb=min(source_vsd, 0.4))
    m8 = device_point("M8", max(m10["vgs"] - source_vsd, 0.02), branch, vsb=min(source_vsd, 0.4))

    # Gain
    r_down = model.cascode_resistance(m7["gm"], m7["gmbs"], m7["gds"], 1 / (m4["gds"] + m1["gds"]))
    r_up = model.cascode_resistance(m9["gm"], m9["gmbs"], m9["gds"], 1 / m10["gds"])
    r_out = model.output_resistance(r_up, r_down)
    gain = model.dc_gain(m1["gm"], r_out)

    # Bandwidth and phase
    load = mim_capacitance(design["load"]["side_um"], design["load"]["units"], corner.cap)
    extra = (mim_capacitance(design["extra"]["side_um"], design["extra"]["units"], corner.cap)
             if design["extra"]["units"] else 0.0)
    c_out = load + extra + m7["cdd"] + m9["cdd"] + model.feedback_input_capacitance(m1["cgg"], m1["cgd"])
    ugf = model.unity_gain_frequency(m1["gm"], c_out)
    c_fold = m1["cdd"] + m4["cdd"] + m7["css"]
    fold_pole = model.folding_pole(m7["gm"], m7["gmbs"], c_fold, m1["gds"] + m4["gds"] + m7["gds"])
    m6 = device_point("M6", max(vdd - m10["vgs"] - fold, 0.02), branch, vsb=min(fold, 0.4))
    c_mirror = 2 * m10["cgg"] + m8["cdd"] + m6["cdd"]
    mirror_pole, mirror_zero = model.mirror_doublet(m10["gm"], c_mirror)
    cascode_pole, cascode_zero = model.output_cascode_doublet(m9["gm"], m9["gmbs"], m10["cdd"] + m9["css"])
    margin_deg = model.phase_margin(ugf, (fold_pole, mirror_pole, cascode_pole), (mirror_zero, cascode_zero))

    # Noise at 100 kHz
    drain_noise = {"input": m1["sid"][NOISE_FREQUENCY], "sink": m4["sid"][NOISE_FREQUENCY],
                   "source": m10["sid"][NOISE_FREQUENCY]}
    noise = math.sqrt(model.input_noise_psd(m1["gm"], drain_noise))
    shares = {role: math.sqrt(value) for role, value in model.input_noise_shares(m1["gm"], drain_noise).items()}

    # Swing from gds against VDS
    low, high = swing_edges(m, pair, m1, m4, m10, fold, vdd, source_vsd, branch)

    # Supply current and slew
    supply = tail + 2 * branch + sum(legs[key] for key in ("reference", "core", "sink_leg", "vbn2_leg", "vbp2_leg"))
    slew = model.slew_rate(tail, branch, c_out)
    return {
        "corner": corner.name, "resistor_model": resistor_model, "resistance": resistance,
        "reference": reference, "tail": tail, "branch": branch, "sink": sink,
        "gm1": m1["gm"], "gm_id1": m1["gm_id"], "gm4": m4["gm"], "gm7": m7["gm"], "gm9": m9["gm"],
        "gm10": m10["gm"], "fold_node": fold, "tail_node": tail_node, "source_vsd": source_vsd,
        "vbn2": vbn2, "vbp2": vdd - vsg_leg, "sink_margin": fold - m4["vdsat"], "source_margin": source_vsd - m10["vdsat"],
        "tail_headroom": tail_vsd - m3["vdsat"], "m8_vsd": m10["vgs"] - source_vsd, "m8_vdsat": m8["vdsat"],
        "gain_db": model.db(gain), "r_out": r_out, "c_out": c_out, "ugf": ugf, "c_fold": c_fold, "c_mirror": c_mirror,
        "fold_pole": fold_pole,
        "mirror_pole": mirror_pole, "mirror_zero": mirror_zero, "cascode_pole": cascode_pole,
        "cascode_zero": cascode_zero, "c_source": m10["cdd"] + m9["css"], "gmbs7": m7["gmbs"], "gmbs9": m9["gmbs"],
        "g_fold": m1["gds"] + m4["gds"] + m7["gds"],
        "pm_deg": margin_deg, "noise_100k": noise, "noise_shares": shares,
        "swing_low": low, "swing_high": high, "swing": high - low,
        "supply": supply, "slew": slew,
    }


def swing_edges(m, pair, m1, m4, m10, fold, vdd, source_vsd, branch, full=False):
    """Sweep the output and return the 6 dB edges of gm1 times the output resistance.

    The gain is taken on a coarse grid first and then on the fine grid only around the peak and the two
    crossings, which gives the fine grid's edges for a gain with one peak; full=True takes every point.
    """
    ncascode, pcascode = m["M7"], m["M9"]
    top = vdd - source_vsd
    outputs = np.arange(fold + 0.02, top - 0.02 + 1e-9, SWING_STEP)
    gains = {}

    def gain(index):
        if index not in gains:
            out = outputs[index]
            down = look(ncascode["model"], pair, ncascode["l_um"], out - fold, branch, ncascode["w_um"], min(fold, 0.4))
            up = look(pcascode["model"], pair, pcascode["l_um"], top - out, branch, pcascode["w_um"],
                      min(source_vsd, 0.4))
            r_down = model.cascode_resistance(down["gm"], down["gmbs"], down["gds"], 1 / (m4["gds"] + m1["gds"]))
            r_up = model.cascode_resistance(up["gm"], up["gmbs"], up["gds"], 1 / m10["gds"])
            gains[index] = model.dc_gain(m1["gm"], model.output_resistance(r_up, r_down))
        return gains[index]

    last = outputs.size - 1
    if full or outputs.size < 3 * COARSE:
        indices = range(outputs.size)
    else:
        # Take the coarse grid, then the fine grid around its peak and each coarse crossing of half the peak
        coarse = sorted(set(range(0, last, COARSE)) | {last})
        values = [gain(index) for index in coarse]
        peak = coarse[int(np.argmax(values))]
        for index in range(max(peak - COARSE, 0), min(peak + COARSE, last) + 1):
            gain(index)
        half = max(gains.values()) / 2
        for position in range(len(coarse) - 1):
            low, high = coarse[position], coarse[position + 1]
            if (gains[low] >= half) != (gains[high] >= half):
                for index in range(max(low - COARSE, 0), min(high + COARSE, last) + 1):
                    gain(index)
        indices = sorted(gains)
    return model.swing_6db(outputs[list(indices)], np.array([gain(index) for index in indices]))


# Sizing

ROW_FIGURES = {
    "dc_gain": ("gain_db", 1.0, "dB"),
    "ugf": ("ugf", 1e-6, "MHz"),
    "phase_margin": ("pm_deg", 1.0, "deg"),
    "input_noise": ("noise_100k", 1e9, "nV/rtHz"),
    "supply_current": ("supply", 1e6, "uA"),
    "output_swing": ("swing", 1.0, "V"),
}


def unit_finger(name, role, reference, finger_max):
    """Return the finger width (um) and finger count of the unit that carries the reference at a role's density.

    A unit wider than one finger is split into equal fingers, each within the tables' bin.
    """
    width = reference * 1e6 / role.id_per_w
    fingers = max(1, math.floor(width / MIRROR_FINGER_MIN_UM + 1e-9))
    finger = round(width / fingers / GRID_UM) * GRID_UM
    if not MIRROR_FINGER_MIN_UM - 1e-9 <= finger <= finger_max + 1e-9:
        raise SizingError(f"{name} ({role.name}) mirrors the reference in a unit of {width:.2f} um, which no count of "
                          f"fingers from {MIRROR_FINGER_MIN_UM:g} to {finger_max:g} um (the tables' bin) makes up; "
                          f"set its id_per_w to at most {reference * 1e6 / MIRROR_FINGER_MIN_UM:.3g} and outside the "
                          f"gaps between whole counts of fingers")
    return round(finger, 4), fingers


def mirror_shares(spec, reference, tail_unit, sink_unit):
    """Return what one tail unit and one sink unit carry at tt, as fractions of the reference.

    Each diode sits at VGS while its mirror's output sits near vdsat (the sinks) or across the tail's
    headroom, so each unit carries less than its diode. The sinks' drain is taken at vdsat plus the margin.
    The sink diode carries what its leg source, a tail unit at VDD less the diode's VGS, gives it.
    """
    tt = next((corner for corner in spec.corners if corner.process == "tt"), None)
    if tt is None:
        raise SizingError("the specification has no tt corner to size at")
    pair = tt.pair
    units = {}
    for role, (finger, count) in (("tail", tail_unit), ("sink", sink_unit)):
        entry = spec.roles[role]
        units[role] = Device(role, role, entry.device, finger * count, entry.l_um, count, reference)
    tail_gate = diode_vgs(units["tail"], pair, reference)
    sink_diode = reference
    for _ in range(BIAS_PASSES):
        sink_diode = mirror_current(asdict(units["tail"]), pair, tail_gate,
                                    tt.vdd - diode_vgs(units["sink"], pair, sink_diode))
    gates = {"tail": tail_gate, "sink": diode_vgs(units["sink"], pair, sink_diode)}

    # Read each unit at its output's drain voltage
    entry_input, sink_entry = spec.roles["input"], spec.roles["sink"]
    drains = {"tail": tt.vdd - tt.vicm - table(entry_input.device, pair).lookup(entry_input.l_um * 1e-6, 0.5,
                                                                                  entry_input.id_per_w).vgs,
              "sink": table(sink_entry.device, pair).lookup(sink_entry.l_um * 1e-6, 0.3, sink_entry.id_per_w).vdsat
              + spec.topology["vdsat_margin"]}
    shares = []
    for role in ("tail", "sink"):
        if drains[role] < tables.VDS_STEP:
            raise SizingError(f"headroom at tt: the {role} has {drains[role]:.3f} V across it")
        shares.append(mirror_current(asdict(units[role]), pair, gates[role], drains[role]) / reference)
    return shares


def size_devices(spec, legs=BIAS_LEGS):
    """Turn the budget, the fold ratio and each role's density into devices and bias ratios.

    legs counts the reference currents that the bias draws from the budget.
    """
    topology = spec.topology
    roles = spec.roles
    bias = dict(spec.bias)
    reference = bias["reference"]
    tail = (spec.current - legs * reference) / (1 + topology["fold_ratio"])
    if tail <= 0:
        raise SizingError(f"supply_current at tt: the bias takes {legs * reference * 1e6:.3g} uA of the "
                          f"{spec.current * 1e6:.3g} uA budget")
    finger_max = topology["finger_max_um"]

    # Mirror the tail and sinks from the reference in whole unit fingers, so each ratio is a finger count
    tail_role, sink_role = roles["tail"], roles["sink"]
    tail_finger, tail_unit = unit_finger("M3", tail_role, reference, finger_max)
    sink_finger, sink_unit = unit_finger("M4", sink_role, reference, finger_max)
    tail_share, sink_share = mirror_shares(spec, reference, (tail_finger, tail_unit), (sink_finger, sink_unit))
    tail_units = max(2, round(tail / (reference * tail_share)))
    tail = tail_units * reference * tail_share
    half = tail / 2
    sink_units = math.ceil((1 + topology["fold_ratio"]) * half / (reference * sink_share) - 1e-9)
    sink = sink_units * reference * sink_share
    branch = sink - half

    # Amplifier devices
    devices = {"M1": None, "M2": None,
               "M3": Device("M3", "tail", tail_role.device, round(tail_finger * tail_unit * tail_units, 4),
                            tail_role.l_um, tail_unit * tail_units, tail)}
    for name in ("M4", "M5"):
        devices[name] = Device(name, "sink", sink_role.device, round(sink_finger * sink_unit * sink_units, 4),
                               sink_role.l_um, sink_unit * sink_units, sink)
    # Give the common-centroid pairs whole shared-drain units in each of two rows, so fingers come in fours
    plan = [("M1", "input", half, 4), ("M2", "input", half, 4), ("M6", "ncascode", branch, 1),
            ("M7", "ncascode", branch, 1), ("M8", "pcascode", branch, 1), ("M9", "pcascode", branch, 1),
            ("M10", "source", branch, 4), ("M11", "source", branch, 4)]
    for name, role, current, multiple in plan:
        entry = roles[role]
        devices[name] = fingered(name, role, entry.device, current, entry.l_um, entry.id_per_w, finger_max, multiple)

    # Beta-multiplier core and mirror legs, each leg one unit finger of the device it mirrors
    core = bias["device"]
    unit = fingered("MB1", "reference diode", core, reference, bias["l_um"], bias["core_id_per_w"], finger_max)
    bias["unit_w_um"] = unit.w_um
    ratio = int(bias["core_ratio"])
    devices["MB1"] = unit
    devices["MB2"] = Device("MB2", "reference, K times MB1", core, unit.w_um * ratio, unit.l_um,
                            unit.fingers * ratio, reference)
    for name, role in (("MB3", "reference mirror diode"), ("MB4", "reference mirror"), ("MB5", "sink leg source"),
                       ("MB7", "VBN2 leg source")):
        devices[name] = Device(name, role, tail_role.device, round(tail_finger * tail_unit, 4), tail_role.l_um,
                               tail_unit, reference)
    devices["MB6"] = Device("MB6", "sink diode", sink_role.device, round(sink_finger * sink_unit, 4), sink_role.l_um,
                            sink_unit, reference)
    devices["MB9"] = Device("MB9", "VBP2 leg sink", core, unit.w_um, unit.l_um, unit.fingers, reference)
    bias["tail_ratio"] = tail_units
    bias["sink_ratio"] = sink_units
    return devices, bias


def _diode_leg(name, role, dev, pair, current, voltage, finger_max, narrow=False):
    """Size a diode that shows voltage at current, lengthened until its fingers reach the bin.

    When no length brings it into the bin it is None, or with narrow=True the diode at the longest length.
    """
    lengths = [length for length in tables.device(dev.model).lengths_um if length >= dev.l_um]
    if not lengths:
        raise SizingError(f"{name}: no table length reaches the cascode's {dev.l_um:g} um")
    for length in lengths:
        density = density_at_vgs(dev.model, pair, length, voltage, voltage)
        width = current * 1e6 / density
        if width / math.ceil(width / finger_max) >= MIRROR_FINGER_MIN_UM:
            return fingered(name, role, dev.model, current, length, density, finger_max)
    if not narrow:
        return None
    if current * 1e6 / density < 0.42:
        raise SizingError(f"{name}: even at {length:g} um the diode is under the kit's 0.42 um at {voltage:.3f} V")
    return fingered(name, role, dev.model, current, length, density, finger_max)


def _replica_legs(names, cascode, current_source, pair, reference, gate, finger_max, last=False):
    """Size a replica stack: the cascode's replica as a diode over the current source's replica in the linear region.

    The cascode replica runs near the cascode's density, so its VGS follows the cascode's at every corner.
    The lower device takes the source's model, with its gate on the stack's top, and is sized so that its
    VDS equals the source's vdsat plus the margin at tt.
    """
    top_name, top_role, bottom_name, bottom_role = names

    # Draw the cascode replica in the cascode's own fingers, so both fall in the same model bin
    finger = cascode.w_um / cascode.fingers
    count = max(1, round(reference / cascode.current * cascode.fingers))
    top = Device(top_name, top_role, cascode.model, round(finger * count, 4), cascode.l_um, count, reference)
    middle = solve(lambda voltage: voltage + diode_vgs(top, pair, reference, voltage) - gate, 0.005, gate - 0.05,
                   f"{top_name}'s source voltage at tt")

    # Lengthen the source replica until its fingers reach the tables' bin, because a narrow device strays from them
    lengths = [length for length in tables.device(current_source.model).lengths_um if length >= current_source.l_um]
    for length in lengths:
        density = density_at(current_source.model, pair, length, gate, middle)
        width = reference * 1e6 / density
        if width / math.ceil(width / finger_max) >= MIRROR_FINGER_MIN_UM:
            break
    else:
        if not last:
            return None
    bottom = fingered(bottom_name, bottom_role, current_source.model, reference, length, density, finger_max)
    return top, bottom, middle


def size_cascode_legs(devices, spec, tt, margin, source_margin=None):
    """Size the legs that set VBN2 and VBP2 at tt, as long diodes or as replica stacks."""
    source_margin = margin if source_margin is None else source_margin
    pair = tt.pair
    reference = spec.bias["reference"]
    sink, ncascode = devices["M4"], devices["M6"]
    source, pcascode = devices["M10"], devices["M8"]
    branch = ncascode.current
    fold = look(sink.model, pair, sink.l_um, 0.3, sink.current, sink.w_um)["vdsat"] + margin
    vbn2 = fold + look(ncascode.model, pair, ncascode.l_um, tt.vocm - fold, branch, ncascode.w_um, fold)["vgs"]
    source_vsd = look(source.model, pair, source.l_um, 0.3, branch, source.w_um)["vdsat"] + source_margin
    vsg_leg = source_vsd + look(pcascode.model, pair, pcascode.l_um, tt.vdd - source_vsd - tt.vocm, branch,
                                pcascode.w_um, source_vsd)["vgs"]
    finger_max = spec.topology["finger_max_um"]
    voltages = {"vbn2": vbn2, "vbp2": tt.vdd - vsg_leg}
    replica = spec.topology.get("cascode_bias", "diode") == "replica"

    # Give each leg the fewest units of the reference that bring its devices into the tables' bin
    legs = {}
    plans = ((("MB8", "VBN2 diode", "VBN2 cascode replica", "MB11", "VBN2 sink replica"), ncascode, sink, vbn2, "rn",
              "vbn2_units"),
             (("MB10", "VBP2 diode", "VBP2 cascode replica", "MB12", "VBP2 source replica"), pcascode, source, vsg_leg,
              "rp", "vbp2_units"))
    for (top_name, diode_role, replica_role, bottom_name, bottom_role), cascode, current_source, gate, key, units_key \
            in plans:
        for units in range(1, LEG_UNITS + 1):
            last = units == LEG_UNITS
            if replica:
                found = _replica_legs((top_name, replica_role, bottom_name, bottom_role), cascode, current_source, pair,
                                      reference * units, gate, finger_max, last)
                if found:
                    top, bottom, middle = found
                    legs[top.name], legs[bottom.name] = top, bottom
                    voltages[key] = middle
            else:
                found = _diode_leg(top_name, diode_role, cascode, pair, reference * units, gate, finger_max)
                if found is None and last:
                    # Keep a diode that no count brings into the bin at one unit, narrow
                    found = _diode_leg(top_name, diode_role, cascode, pair, reference, gate, finger_max, narrow=True)
                    units = 1
                if found:
                    legs[found.name] = found
            if found:
                voltages[units_key] = units
                break
    return legs, voltages


def leg_gates(m, pair, currents, where):
    """Return (vbn2, vsg_leg), the gate voltages that the cascode legs give at their currents."""
    if "MB11" in m:
        gates = {}
        for side, top_name, bottom_name in (("n", "MB8", "MB11"), ("p", "MB10", "MB12")):
            top, bottom, current = Device(**m[top_name]), m[bottom_name], currents[side]
            middle = solve(lambda voltage: density_at(bottom["model"], pair, bottom["l_um"],
                                                      voltage + diode_vgs(top, pair, current, voltage), voltage)
                           * bottom["w_um"] * 1e-6 - current, 0.005, 0.6, f"the VB{side.upper()}2 replica stack at {where}")
            gates[side] = middle + diode_vgs(top, pair, current, middle)
        return gates["n"], gates["p"]
    return diode_vgs(Device(**m["MB8"]), pair, currents["n"], 0.0), diode_vgs(Device(**m["MB10"]), pair, currents["p"], 0.0)


def cascode_nodes(m, pair, vbn2, vsg_leg, branch, vdd, vocm, where):
    """Return (fold, source_vsd): where the cascode gates hold the folding and source nodes at a corner."""
    ncascode, pcascode = m["M7"], m["M9"]

    # Walk each cascode's source to where its VGS closes the loop
    fold = source_vsd = 0.15
    for _ in range(6):
        fold = vbn2 - gate_voltage(ncascode["model"], pair, ncascode["l_um"], vocm - fold, branch,
                                   ncascode["w_um"], min(max(fold, 0.0), 0.4))
        source_vsd = vsg_leg - gate_voltage(pcascode["model"], pair, pcascode["l_um"], vdd - source_vsd - vocm, branch,
                                            pcascode["w_um"], min(max(source_vsd, 0.0), 0.4))
    for name, value in (("folding node", fold), ("source node", source_vsd)):
        if value < 0.02:
            raise SizingError(f"output_swing at {where}: the cascode bias leaves the {name} {value * 1e3:.0f} mV from "
                              f"its rail")
    return fold, source_vsd


def size_startup(spec, devices):
    """Size the start-up injector, its pull-down (one finger of MB1) and the weak pull-up stack."""
    startup = spec.startup
    unit = devices["MB1"]
    parts = {"MS1": Device("MS1", "start-up injector", startup["injector_device"], startup["injector_w_um"],
                           startup["injector_l_um"], 1, 0.0),
             "MS2": Device("MS2", "start-up pull-down", unit.model, round(unit.finger_w_um, 4), unit.l_um, 1, 0.0)}
    for index in range(int(startup["pullup_stack"])):
        name = f"MS{3 + index}"
        parts[name] = Device(name, "start-up pull-up", startup["pullup_device"], startup["pullup_w_um"],
                             startup["pullup_l_um"], 1, 0.0)
    return parts


def design_dict(devices, bias, spec, load, extra):
    return {
        "block": spec.block, "vdsat_margin": spec.topology["vdsat_margin"],
        "source_margin": spec.topology.get("source_margin", spec.topology["vdsat_margin"]),
        "cascode_bias": spec.topology.get("cascode_bias", "diode"),
        "devices": {name: asdict(dev) for name, dev in devices.items()},
        "bias": bias, "load": load, "extra": extra,
    }


def predict_all(design, corners):
    return {corner.name: {name: predict(design, corner, name) for name in RESISTOR_MODELS} for corner in corners}


def judge(predictions, rows):
    """Take each binding row's worst prediction over corners and resistor models."""
    verdicts = {}
    for row_name, (key, scale, unit) in ROW_FIGURES.items():
        row = rows[row_name]
        worst = None
        for corner_name, by_model in predictions.items():
            for model_name, figures in by_model.items():
                value = figures[key] * scale
                if worst is None or row.margin(value) < row.margin(worst[0]):
                    worst = (value, corner_name, model_name)
        value, corner_name, model_name = worst
        verdicts[row_name] = {"worst": value, "corner": corner_name, "resistor_model": model_name, "unit": unit,
                              "min": row.minimum, "max": row.maximum, "meets": row.margin(value) >= 0,
                              "shortfall": max(0.0, -row.margin(value))}
    return verdicts


def build_design(spec, extra=None):
    """Size every device and the bias resistor; with no extra capacitance given, pick it for the UGF aim."""
    tt = next((corner for corner in spec.corners if corner.process == "tt"), None)
    if tt is None:
        raise SizingError("the specification has no tt corner to size at")
    margin = spec.topology["vdsat_margin"]
    devices, bias = size_devices(spec)
    legs, voltages = size_cascode_legs(devices, spec, tt, margin, spec.topology.get("source_margin"))

    # Take the legs' extra units of the reference out of the budget, and size again
    units = voltages["vbn2_units"] + voltages["vbp2_units"]
    if units > 2:
        devices, bias = size_devices(spec, BIAS_LEGS - 2 + units)
        legs, voltages = size_cascode_legs(devices, spec, tt, margin, spec.topology.get("source_margin"))
    for name, key in (("MB7", "vbn2_units"), ("MB9", "vbp2_units")):
        leg = devices[name]
        devices[name] = Device(leg.name, leg.role, leg.model, round(leg.w_um * voltages[key], 4), leg.l_um,
                               leg.fingers * voltages[key], leg.current * voltages[key])
    devices.update(legs)
    devices.update(size_startup(spec, devices))
    bias.update(voltages)

    # Set the bias resistor for the reference current at tt, with MB1 carrying MB4's share of it
    reference = bias["reference"]
    share, tail_gate, core_gate = core_loop({name: asdict(dev) for name, dev in devices.items()}, bias, tt.pair,
                                            reference, tt.vdd)
    core_first = look(bias["device"], tt.pair, bias["l_um"], core_gate, reference * share, bias["unit_w_um"])
    resistance = 1.0
    for _ in range(6):
        drop = min(reference * resistance, 0.4)
        second = look(bias["device"], tt.pair, bias["l_um"], max(tt.vdd - tail_gate - drop, 0.05), reference,
                      bias["unit_w_um"] * bias["core_ratio"], drop)
        resistance = (core_first["vgs"] - second["vgs"]) / reference
    bias["resistance"] = resistance
    bias["xhigh_um"], bias["nd_um"], bias["nd_share"] = resistor_lengths(resistance, bias)
    load = mim_units(spec.load, spec.topology["mim_side_max_um"])
    if extra is None:
        extra = spec.topology.get("extra_capacitance")
    if extra is not None:
        return design_dict(devices, bias, spec, load, mim_units(extra, spec.topology["mim_side_max_um"]))

    # Find the extra output capacitance that holds the UGF aim at the weakest corner
    aim = spec.topology["ugf_aim"]
    bare = predict_all(design_dict(devices, bias, spec, load, mim_units(0, 1)), spec.corners)
    needed = []
    for corner in spec.corners:
        load_here = mim_capacitance(load["side_um"], load["units"], corner.cap)
        for figures in bare[corner.name].values():
            capacitance = figures["gm1"] / (2 * math.pi * aim)
            needed.append(((capacitance - (figures["c_out"] - load_here)) / (load_here / load["capacitance"])
                           - load["capacitance"], corner.name, figures))
    ugf_row = spec.rows["ugf"]
    weakest = min((figures["ugf"], corner_name) for _, corner_name, figures in needed)
    if weakest[0] < ugf_row.minimum * 1e6:
        raise SizingError(f"ugf at {weakest[1]}: {weakest[0] / 1e6:.2f} MHz with no extra capacitance, "
                          f"{ugf_row.minimum - weakest[0] / 1e6:.2f} MHz short of {ugf_row.minimum:g} MHz; "
                          f"raise the current budget or the input pair's gm/ID")
    least = min(item[0] for item in needed)
    design = design_dict(devices, bias, spec, load, mim_units(max(least, 0.0), spec.topology["mim_side_max_um"]))

    # Mark an aim above the bare UGF at the weakest corner, which no extra capacitance can reach
    design["ugf_aim"] = {"aim": aim * 1e-6, "unit": "MHz", "meets": least >= 0}
    return design


def size(spec):
    """Size the block from a specification and predict every row at every corner."""
    design = build_design(spec)
    predictions = predict_all(design, spec.corners)
    verdicts = judge(predictions, spec.rows)

    # Refuse a budget that breaks the rows it sets
    for corner_name, by_model in predictions.items():
        for figures in by_model.values():
            if figures["tail_headroom"] < 0:
                raise SizingError(f"headroom at {corner_name}: the tail sits {-figures['tail_headroom'] * 1e3:.0f} mV "
                                  f"inside its vdsat at vicm; lower the input pair's VSG")
    current = verdicts["supply_current"]
    if not current["meets"]:
        raise SizingError(f"supply_current at {current['corner']}: {current['worst']:.1f} uA under the "
                          f"{current['resistor_model']} resistor model, {current['shortfall']:.1f} uA over "
                          f"{current['max']:g} uA; lower the current budget")
    design["predictions"] = predictions
    design["rows"] = verdicts
    design["predicted_misses"] = [name for name, verdict in verdicts.items() if not verdict["meets"]]

    # Give the UGF aim the figure reached at the weakest corner, and list an aim that is not reached
    if "ugf_aim" in design:
        reached = min((figures["ugf"], corner_name, model_name) for corner_name, by_model in predictions.items()
                      for model_name, figures in by_model.items())
        design["ugf_aim"].update(reached=reached[0] * 1e-6, corner=reached[1], resistor_model=reached[2])
        if not design["ugf_aim"]["meets"]:
            design["predicted_misses"].append("ugf_aim")
    return design


# Reports

def write_sizing(design, folder, spec_path):
    from .spec import record

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = dict(design, spec=str(spec_path), specification=record(spec_path, folder))
    (folder / "sizing.json").write_text(json.dumps(design, indent=1, default=float) + "\n")
    (folder / "sizing.md").write_text(sizing_markdown(design))
    return folder / "sizing.json"


def sizing_markdown(design, netlist=None):
    lines = [f"# {design['block']} sizing", "",
             f"Written by `msizer size {design['spec']}` from the gm/ID tables.", "",
             "| device | role | model | W (um) | L (um) | fingers | current (uA) |",
             "|---|---|---|---|---|---|---|"]
    for dev in design["devices"].values():
        lines.append(f"| {dev['name']} | {dev['role']} | {dev['model']} | {dev['w_um']:.2f} | {dev['l_um']:g} | "
                     f"{dev['fingers']} | {dev['current'] * 1e6:.2f} |")
    bias = design["bias"]
    lines += ["", f"The bias resistor is {bias['resistance'] / 1e3:.2f} kohm at tt: res_xhigh_po_0p35 of "
              f"{bias['xhigh_um']:g} um in series with res_generic_nd of {bias['nd_um']:g} by {bias['nd_width_um']:g} um. "
              f"VBN2 is {bias['vbn2']:.3f} V and VBP2 {bias['vbp2']:.3f} V at tt.",
              "", f"The load is {design['load']['units']} MIM units of {design['load']['side_um']:g} um "
              f"({design['load']['capacitance'] * 1e12:.3f} pF) and the extra output capacitance "
              f"{design['extra']['units']} units of {design['extra']['side_um']:g} um "
              f"({design['extra']['capacitance'] * 1e12:.3f} pF), both at the nominal corner.", ""]
    aim = design.get("ugf_aim")
    if aim and aim["meets"]:
        lines += [f"The extra capacitance sets the UGF at the weakest corner, {aim['corner']} under the "
                  f"{aim['resistor_model']} resistor model, to {aim['reached']:.2f} MHz for the aim of "
                  f"{aim['aim']:g} MHz.", ""]
    elif aim:
        lines += [f"The UGF aim of {aim['aim']:g} MHz is not reached and is a predicted miss. The weakest corner, "
                  f"{aim['corner']} under the {aim['resistor_model']} resistor model, reaches {aim['reached']:.2f} MHz "
                  "with no extra capacitance, so none is added.", ""]
    lines += ["| row | worst prediction | corner | resistor model | bound | predicted |",
              "|---|---|---|---|---|---|"]
    for name, verdict in design["rows"].items():
        bound = f">= {verdict['min']:g}" if verdict["min"] is not None else f"<= {verdict['max']:g}"
        lines.append(f"| {name} | {verdict['worst']:.3g} {verdict['unit']} | {verdict['corner']} | "
                     f"{verdict['resistor_model']} | {bound} | {'meets' if verdict['meets'] else 'misses'} |")
    lines += ["", "| corner | model | gain (dB) | UGF (MHz) | PM (deg) | noise (nV/rtHz) | swing (V) | current (uA) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner_name, by_model in design["predictions"].items():
        for model_name, f in by_model.items():
            lines.append(f"| {corner_name} | {model_name} | {f['gain_db']:.1f} | {f['ugf'] / 1e6:.1f} | "
                         f"{f['pm_deg']:.1f} | {f['noise_100k'] * 1e9:.1f} | {f['swing']:.3f} | "
                         f"{f['supply'] * 1e6:.0f} |")
    if netlist:
        lines += ["", f"The netlist `{netlist['file']}` was written {netlist['how']}."]
    return "\n".join(lines) + "\n"
