# Bias resistor models

import math
from dataclasses import dataclass

CORNERS = ("nominal", "high", "low")
MODELS = ("ngspice", "silicon")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Kit parameter files and library sections of each resistor corner
PARAMETER_FILES = {"nominal": "parameters_res_nom.spice", "high": "parameters_res_high.spice",
                   "low": "parameters_res_low.spice"}
LIBRARY_SECTIONS = {"nominal": "tt", "high": "hh", "low": "ll"}


@dataclass(frozen=True)
class Sheet:
    xhigh_po: float
    poly_head: float
    ndiff: float


# Sheet resistances in ohm/sq, and the factor on the poly heads
SHEETS = {
    "nominal": Sheet(xhigh_po=2000.0, poly_head=1.0, ndiff=120.0),
    "high": Sheet(xhigh_po=2300.0, poly_head=1.125, ndiff=132.0),
    "low": Sheet(xhigh_po=1700.0, poly_head=0.875, ndiff=108.0),
}

# Active CD of each FET process, in metres
# The nd resistor takes its width correction from the FET parameter file, so ss widens it and ff narrows it.
ACTIVE_CD = {"tt": 0.0, "ss": 22.5e-9, "ff": -22.5e-9, "sf": 0.0, "fs": 0.0}

# res_xhigh_po_0p35 geometry, in metres
XHIGH_WIDTH = 0.35e-6
XHIGH_LENGTH_TRIM = 0.0592e-6
XHIGH_WIDTH_TRIM = 0.056e-6
CROWDING_SLOPE = 0.0672
CROWDING_WIDTH = 0.69e-6
HEAD_SPREAD = 188.2e-6  # ohm m
HEAD_WIDTH = 1.41e-6

# res_xhigh_po temperature coefficients
BODY_TC1_OFFSET = -1.47e-3
BODY_TC1_SLOPE = -5e-7  # /K per ohm/sq
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
XHIGH_TNOM = 25.0

# res_generic_nd (the rndiff model)
NDIFF_TC1 = 1.422e-3
NDIFF_TC2 = 6.569e-7
NDIFF_TREF = 30.0
NFOM_DW = 0.017e-6

# Circuit tnom of ngspice, in C
NGSPICE_TNOM = 27.0


class ResistorError(ValueError):
    """A resistor asked for at an unknown corner, model or process, or with a size or number it cannot take."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResistorError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ResistorError(f"{name} must be positive, not {value!r}")
    return value


def _choice(name, value, choices):
    if not isinstance(value, str) or value not in choices:
        raise ResistorError(f"{name} must be one of {', '.join(choices)}, not {value!r}")
    return value


def _sheet(corner):
    return SHEETS[_choice("corner", corner, CORNERS)]


def corner_of(res=None):
    """Return the resistor corner of a specification corner's res field, where an absent field is nominal."""
    if res is None:
        return "nominal"
    return _choice("res", res, CORNERS)


def temperature_factor(tc1, tc2, temp_c, reference_c):
    delta = temp_c - reference_c
    return 1 + tc1 * delta + tc2 * delta * delta


def body_coefficients(corner):
    """Return tc1 (/K) and tc2 (/K^2) of the res_xhigh_po body, which follow the corner's sheet resistance."""
    return BODY_TC1_OFFSET + BODY_TC1_SLOPE * _sheet(corner).xhigh_po, BODY_TC2


def _xhigh_po_parts(length, corner, temp_c, model, name):
    length = _positive(name, length)
    sheet = _sheet(corner)
    temp_c = _finite("temp_c", temp_c)
    _choice("model", model, MODELS)
    body_length = length - XHIGH_LENGTH_TRIM
    if body_length <= 0:
        raise ResistorError(f"{name} of {length:g} m leaves no body, because res_xhigh_po trims "
                            f"{XHIGH_LENGTH_TRIM:g} m from it")

    # Narrow the body for current crowding below 0.69 um
    # The kit adds 2 sw_polycd (in metres) to this width in microns, so the FET process leaves it unchanged.
    width = XHIGH_WIDTH - XHIGH_WIDTH_TRIM - CROWDING_SLOPE * max(CROWDING_WIDTH - XHIGH_WIDTH, 0.0)
    body = sheet.xhigh_po * body_length / width
    heads = 2 * sheet.poly_head * HEAD_SPREAD / (width + HEAD_WIDTH)

    # Apply the temperature coefficients
    # ngspice turns the voltage-dependent body into a B source and drops its coefficients, so only
    # silicon's body follows temperature. The body's voltage and substrate terms are left out, because
    # they move R by less than 0.1 percent with both ends within 1 V of the substrate.
    heads *= temperature_factor(HEAD_TC1, HEAD_TC2, temp_c, XHIGH_TNOM)
    if model == "silicon":
        body *= temperature_factor(*body_coefficients(corner), temp_c, XHIGH_TNOM)
    return body, heads


def xhigh_po_parts(length, corner, temp_c, model):
    """Return the body and the two heads together, in ohms, of one res_xhigh_po_0p35 of body length (m)."""
    return _xhigh_po_parts(length, corner, temp_c, model, "length")


def xhigh_po_resistance(length, corner, temp_c, model):
    """Return the resistance in ohms of one res_xhigh_po_0p35 of body length (m) at temp_c (C)."""
    return sum(_xhigh_po_parts(length, corner, temp_c, model, "length"))


def _nd_resistance(length, width, corner, temp_c, model, process, names):
    length = _positive(names[0], length)
    width = _positive(names[1], width)
    sheet = _sheet(corner)
    temp_c = _finite("temp_c", temp_c)
    _choice("model", model, MODELS)
    narrowing = -ACTIVE_CD[_choice("process", process, PROCESSES)] - NFOM_DW / 2
    effective_width = width - 2 * narrowing
    if effective_width <= 0:
        raise ResistorError(f"{names[1]} of {width:g} m leaves no resistor at {process}, which narrows it by "
                            f"{2 * narrowing:g} m")

    # Take the coefficients from 27 C for ngspice
    # ngspice does not know the model's tref of 30 C and ignores it with a warning.
    reference = NDIFF_TREF if model == "silicon" else NGSPICE_TNOM
    return sheet.ndiff * length / effective_width * temperature_factor(NDIFF_TC1, NDIFF_TC2, temp_c, reference)


def nd_resistance(length, width, corner, temp_c, model="silicon", process="tt"):
    """Return the resistance in ohms of one res_generic_nd of drawn length and width (m) at temp_c (C)."""
    return _nd_resistance(length, width, corner, temp_c, model, process, ("length", "width"))


def bias_resistance(xhigh_length, nd_length, nd_width, corner, temp_c, model, process="tt"):
    """Return the bias resistance in ohms of one res_xhigh_po_0p35 in series with one res_generic_nd."""
    xhigh = sum(_xhigh_po_parts(xhigh_length, corner, temp_c, model, "xhigh_length"))
    return xhigh + _nd_resistance(nd_length, nd_width, corner, temp_c, model, process, ("nd_length", "nd_width"))
