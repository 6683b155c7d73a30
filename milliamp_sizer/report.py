# Prediction against simulation report

import json
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells as block_cells
from . import op, sim
from .netlist import spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
LIMIT = 25.0
NOISE_FREQUENCY = 1e5
AMPLIFIER = ("M1", "M4", "M7", "M9", "M10")
GROUPS = {"input": ("M1", "M2"), "sink": ("M4", "M5"), "source": ("M10", "M11")}
GROUP_LABELS = {"input": "input pair M1/M2", "sink": "sinks M4/M5", "source": "current sources M10/M11"}
POLE_NODES = {"fold_pole": "F2", "mirror_pole": "X"}
NETLIST_PATH = re.compile(r"^\*\s*netlist path:\s*(\S+)\s*$")
SUBCIRCUIT = "ota_fc"
CELLS = (SUBCIRCUIT, *block_cells.CELL_NAMES)
HALF_POWER = 1 / math.sqrt(2)

# Benches whose runs the report reads, with the figures each prints and the curve each writes beside its log
BENCH_FIGURES = {
    "loop": ("gain_db", "ugf_mhz", "pm_deg"),
    "noise": ("vn_100k_nv",),
    "swing": ("swing_v", "swing_low_v", "swing_high_v", "peak_gain_db"),
    "dc": ("idd_ua",),
}
BENCH_NAMES = ", ".join(list(BENCH_FIGURES)[:-1]) + " and " + list(BENCH_FIGURES)[-1]
CURVES = {"loop": ("loop_curve.txt", 3), "swing": ("swing_curve.txt", 3)}
NOISE_FILE = "noise_devices.raw"

# Lines of the noise bench that the report's noise-share copy extends. The bench itself keeps no device noise,
# because every finger's noise at every frequency is about 15 MB a run.
NOISE_EDITS = (("noise v(out) vinp dec 50 1 1meg", "noise v(out) vinp dec 50 1 1meg 1"),
               ("setplot noise1", f"setplot noise1\nset filetype=binary\nwrite {NOISE_FILE}"))

# Files of one run in the folders that signoff run leaves, DIR/BENCH/CORNER
SIGNOFF_LOG = "run.log"
SIGNOFF_DECK = "run.sp"
SIGNOFF_CELLS = "cells.spice"

# The block in unity feedback at its operating point, driven by the current source that pole_netlist
# puts inside the block, with OUT held at AC ground unless OUT_HOLD is dropped
POLE_DECK = """ota_fc pole at node NODE, driven inside the block
vdd vdd 0 {vdd}
vinp inp 0 {vicm}
xdut vdd 0 inp inn out ota_fc
vshift out inn {vocm - vicm}

* Hold OUT at AC ground with 1 F, which an operating point does not see
OUT_HOLD

.control
ac dec POINTS 10k 100g
let magnitude = mag(v(xdut.NODE))
set wr_singlescale
wrdata POLE_CURVE magnitude
.endc

.end
"""
POLE_POINTS = 100
POLE_CURVE = "pole_curve.txt"


class ReportError(RuntimeError):
    """A report that lacks a figure, a line, a file or a section, and so cannot be written."""


@dataclass(frozen=True)
class Figure:
    key: str
    label: str
    unit: str
    scale: float
    section: str


FIGURES = (
    *(Figure(f"gm{name[1:]}", f"gm of {name}", "mS", 1e3, "Transconductance") for name in AMPLIFIER),
    Figure("ugf", "unity-gain frequency", "MHz", 1e-6, "Loop"),
    Figure("pm_deg", "phase margin", "deg", 1.0, "Loop"),
    Figure("excess_phase", "excess phase", "deg", 1.0, "Loop"),
    Figure("gain_db", "gain", "dB", 1.0, "Loop"),
    Figure("fold_pole", "folding pole (F2)", "MHz", 1e-6, "Poles"),
    Figure("mirror_pole", "mirror pole (X)", "MHz", 1e-6, "Poles"),
    Figure("swing_low", "swing low edge", "V", 1.0, "Swing"),
    Figure("swing_high", "swing high edge", "V", 1.0, "Swing"),
    Figure("swing", "swing", "V", 1.0, "Swing"),
    Figure("noise_100k", "input noise at 100 kHz", "nV/rtHz", 1e9, "Noise"),
    *(Figure(f"noise_{group}", f"share of the {label}", "nV/rtHz", 1e9, "Noise")
      for group, label in GROUP_LABELS.items()),
    Figure("supply", "supply current", "uA", 1e6, "Supply current"),
)
SECTIONS = tuple(dict.fromkeys(figure.section for figure in FIGURES))

# Bench whose run gives each figure; the others come from the operating points and the report's own runs
FIGURE_BENCHES = {"ugf": "loop", "pm_deg": "loop", "excess_phase": "loop", "gain_db": "loop", "swing_low": "swing",
                  "swing_high": "swing", "swing": "swing", "noise_100k": "noise", "supply": "dc"}
HEADINGS = ("## Summary", "## Past 25 percent", *(f"## {section}" for section in SECTIONS))


# Differences

def difference(predicted, simulated):
    """Return how far the simulation lies from the prediction, in percent of the prediction."""
    for name, value in (("prediction", predicted), ("simulation", simulated)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ReportError(f"the {name} {value!r} is not a finite number")
    if predicted == 0:
        raise ReportError("a prediction of zero has no difference in percent")
    return 100 * (simulated - predicted) / abs(predicted)


def past_limit(percent):
    return abs(percent) > LIMIT


def difference_cell(percent):
    text = f"{percent:+.1f}"
    return f"**{text} !**" if past_limit(percent) else text


# Readers

def netlist_path(netlist):
    """Return the netlist path (hdl21 or jinja2) named in a netlist's header."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"{netlist} does not exist; run msizer netlist first")
    for line in netlist.read_text().splitlines():
        match = NETLIST_PATH.match(line.strip())
        if match:
            if match.group(1) not in ("hdl21", "jinja2"):
                raise ReportError(f"{netlist} names an unknown netlist path {match.group(1)}")
            return match.group(1)
    raise ReportError(f"{netlist} has no '* netlist path:' line, so the report cannot say which path wrote it")


def check_netlist(netlist, devices):
    """Fail unless every device of the sizing has its finger count, width and length in the netlist."""
    try:
        subckts = spice.read(Path(netlist).read_text())
    except spice.SpiceError as error:
        raise ReportError(f"{netlist}: {error}") from None
    for name, device in devices.items():
        cell = block_cells.cell_of(name) or SUBCIRCUIT
        if cell not in subckts:
            raise ReportError(f"{netlist} has no subcircuit {cell}")
        fingers = [instance for key, instance in subckts[cell].instances.items()
                   if re.fullmatch(rf"x{name}_\d+", key, re.IGNORECASE)]
        width = sum(instance.params.get("w", 0.0) for instance in fingers)
        lengths = {instance.params.get("l") for instance in fingers}
        if (len(fingers) != device["fingers"] or not math.isclose(width, device["w_um"], rel_tol=1e-3)
                or lengths != {device["l_um"]}):
            raise ReportError(f"{netlist} holds {name} as {len(fingers)} fingers, {width:g} um wide and "
                              f"{', '.join(map(str, sorted(lengths, key=str)))} um long, where the sizing has "
                              f"{device['fingers']}, {device['w_um']:g} um and {device['l_um']:g} um; "
                              "run msizer netlist on this sizing first")


def read_figures(log, names, what):
    """Pick the named figures out of a run's log; a missing, doubled, garbled or non-finite one fails."""
    found = {}
    for line in log.splitlines():
        name, separator, _ = line.partition("=")
        name = name.strip().lower()
        if not separator or name not in names:
            continue
        match = sim.FIGURE.match(line)
        if not match:
            raise ReportError(f"{what}: unparsed line '{line.strip()}'")
        if name in found:
            raise ReportError(f"{what} printed {name} twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ReportError(f"{what} printed {name} = {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{what} printed no {', '.join(missing)}")
    return found


def read_columns(path, columns, what):
    """Read a wrdata file of a known column count; a missing, empty or non-finite file fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ReportError(f"{what}: unparsed line in {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ReportError(f"{what}: {path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                          f"not rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise ReportError(f"{what}: {path} holds a value that is not finite")
    return data


def read_raw(path):
    """Read a real, binary ngspice raw file into a vector for each variable name."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} was not written")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise ReportError(f"{path} is not a binary ngspice raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = {}
    for index, line in enumerate(lines):
        key, separator, value = line.partition(":")
        if separator and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if line.strip() == "Variables:":
            first = index + 1
            break
    else:
        raise ReportError(f"{path} has no variable list")
    if fields.get("Flags") != "real" or "No. Variables" not in fields or "No. Points" not in fields:
        raise ReportError(f"{path} is not a real raw file with its variable and point counts")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = []
    for line in lines[first:first + count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise ReportError(f"{path}: unparsed variable line '{line.strip()}'")
        names.append(words[1])
    if len(names) != count:
        raise ReportError(f"{path} lists {len(names)} of its {count} variables")
    values = np.frombuffer(body, dtype="<f8")
    if values.size != count * points:
        raise ReportError(f"{path} holds {values.size} values, not {count} variables of {points} points")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def device_noise(vectors, name):
    """Return one device's output noise density; ngspice names a MOS onoise.NAME and a resistor onoise_NAME."""
    found = [vectors[key] for key in (f"onoise.{name}", f"onoise_{name}") if key in vectors]
    if len(found) != 1:
        raise ReportError(f"the noise run has {'no' if not found else 'two'} output noise vectors of {name}")
    return found[0]


def group_noise(vectors, groups):
    """Sum each group's output noise power and refer it to the input by the bench's own gain."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise ReportError(f"the noise run has no {name}")
    if not np.all(vectors["inoise_spectrum"] > 0):
        raise ReportError("the noise run's input-referred spectrum is not positive")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    shares = {}
    for group, names in groups.items():
        if not names:
            raise ReportError(f"noise group {group} has no devices")
        power = sum(device_noise(vectors, name) ** 2 for name in names)
        shares[group] = np.sqrt(power) / gain
    return shares


def noise_at(vectors, vector, frequency=NOISE_FREQUENCY):
    """Return a noise vector's value at a frequency that must be on the run's grid."""
    frequencies = vectors["frequency"]
    index = int(np.argmin(np.abs(frequencies / frequency - 1)))
    if abs(frequencies[index] / frequency - 1) > 1e-6:
        raise ReportError(f"the noise run's grid misses {frequency:g} Hz")
    return float(vector[index])


def block_groups(devices):
    """Name every finger of each device group as ngspice names it inside the bench's xdut."""
    groups = {}
    for group, members in GROUPS.items():
        groups[group] = []
        for name in members:
            if name not in devices:
                raise ReportError(f"the sizing has no device {name}")
            device, inside = devices[name], block_cells.path_of(name)
            groups[group] += [f"m.xdut.{inside}x{name}_{finger}.msky130_fd_pr__{device['model']}".lower()
                              for finger in range(device["fingers"])]
    return groups


# Pole decks

def pole_netlist(netlist, node, path, held=()):
    """Copy the block's netlist with an AC current source into node inside the ota_fc subcircuit.

    Each net of held gets 1 F to ground, which holds it at AC ground without moving the operating point.
    """
    lines = Path(netlist).read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{SUBCIRCUIT}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ReportError(f"{netlist} holds {len(starts)} subcircuits {SUBCIRCUIT}, not one")
    end = next((index for index in range(starts[0] + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise ReportError(f"{netlist}: the subcircuit {SUBCIRCUIT} has no .ends")
    words = {word.upper() for line in lines[starts[0] + 1:end] if not line.lstrip().startswith("*")
             for word in line.replace("+", " ").split()}
    for net in (node, *held):
        if net.upper() not in words:
            raise ReportError(f"{netlist}: the subcircuit {SUBCIRCUIT} has no node {net}")
    lines[end:end] = [f"ireport_{node.lower()} 0 {node} dc 0 ac 1", *(f"chold_{net.lower()} {net} 0 1" for net in held)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def fall_frequency(curve, reference):
    """Return the first frequency after the curve's peak at which it falls to reference over root 2.

    The crossing is interpolated in log frequency and log magnitude; a curve that never falls so far fails.
    """
    frequencies, magnitudes = curve[:, 0], curve[:, 1]
    target = reference * HALF_POWER
    for index in range(int(np.argmax(magnitudes)), len(magnitudes) - 1):
        upper, lower = magnitudes[index], magnitudes[index + 1]
        if upper >= target > lower:
            fraction = math.log(upper / target) / math.log(upper / lower)
            return float(math.exp(math.log(frequencies[index])
                                  + fraction * math.log(frequencies[index + 1] / frequencies[index])))
    raise ReportError(f"the impedance never falls to {target:.4g} after its peak")


def impedance_run(netlist, corner, node, folder, out_held=True, held=()):
    """Run the impedance at node and read its 3 dB fall from its peak, and from its 10 kHz value.

    The impedance at F2 rises before it falls, because the cascode gate line follows the node through
    M7's gate-source capacitance, and so does that at X, because S1 inside the mirror's diode loop lags.
    A fall read from the 10 kHz value would then lie well past the node's pole.
    """
    folder = Path(folder)
    block = pole_netlist(netlist, node, folder / f"block_{node.lower()}.spice", held)
    deck = folder / f"pole_{node.lower()}_bench.sp"
    deck.write_text(POLE_DECK.replace("NODE", node.lower()).replace("POINTS", str(POLE_POINTS))
                    .replace("POLE_CURVE", POLE_CURVE)
                    .replace("OUT_HOLD", "cground out 0 1" if out_held else "* OUT free, loaded by its own capacitors"))
    what = f"the {node} pole run at {corner.name}"
    sim.run(sim.bench_deck(deck, block, corner), folder, f"pole_{node.lower()}")
    curve = read_columns(folder / POLE_CURVE, 2, what)
    if len(curve) <= POLE_POINTS:
        raise ReportError(f"{what}: {POLE_CURVE} holds {len(curve)} points, under a decade")
    low = curve[0, 1]
    peak = int(np.argmax(curve[:, 1]))
    return {"pole_hz": fall_frequency(curve, curve[peak, 1]), "peak_hz": float(curve[peak, 0]),
            "peak_ratio": float(curve[peak, 1] / low), "flat_decade": float(curve[POLE_POINTS, 1] / low),
            "from_low_hz": fall_frequency(curve, low) if curve[-1, 1] < low * HALF_POWER else math.nan}


def run_pole(netlist, corner, node, folder):
    """Return the frequency at which |v(node)| falls 3 dB below its peak, with OUT at AC ground."""
    found = impedance_run(netlist, corner, node, folder)

    # Refuse a node that is not flat a decade above the start, where its low-frequency value is read
    if abs(found["flat_decade"] - 1) > 0.01:
        raise ReportError(f"the {node} pole run at {corner.name}: |v({node})| moves "
                          f"{abs(found['flat_decade'] - 1) * 100:.1f} percent in the first decade, so it has no "
                          "low-frequency value")
    return found["pole_hz"]


# Bench runs

def noise_results(path, groups):
    """Read a noise run's device noise file into its spectrum and each group's input noise."""
    vectors = read_raw(path)
    shares = group_noise(vectors, groups)
    return {"frequency": vectors["frequency"], "total": vectors["inoise_spectrum"], "groups": shares,
            "at_100k": {group: noise_at(vectors, share) for group, share in shares.items()},
            "total_100k": noise_at(vectors, vectors["inoise_spectrum"])}


def bench_results(bench, log, folder, what):
    """Read one run of a bench, its figures from its log and its curve from its folder."""
    found = read_figures(log, BENCH_FIGURES[bench], what)
    if bench in CURVES:
        name, columns = CURVES[bench]
        found["curve"] = read_columns(Path(folder) / name, columns, what)
    return found


def run_bench(bench, netlist, corner, folder):
    """Run a bench of benches/ unchanged at a corner in its own folder and read its results."""
    folder = Path(folder)
    log = sim.run(sim.bench_deck(BENCHES / f"{bench}.sp", netlist, corner), folder, bench)
    return bench_results(bench, log, folder, f"the {bench} run at {corner.name}")


def noise_share_bench(folder):
    """Copy the noise bench with the lines that keep and write every device's noise."""
    lines = (BENCHES / "noise.sp").read_text().splitlines()
    for old, new in NOISE_EDITS:
        if lines.count(old) != 1:
            raise ReportError(f"benches/noise.sp has {lines.count(old)} lines '{old}', not one")
        lines[lines.index(old)] = new
    path = Path(folder) / "noise_shares.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_noise_shares(bench, netlist, corner, folder, groups):
    """Run the noise-share copy at a corner and return its figures, its spectrum and each group's share."""
    folder = Path(folder)
    log = sim.run(sim.bench_deck(bench, netlist, corner), folder, "noise_shares")
    found = read_figures(log, BENCH_FIGURES["noise"], f"the noise-share run at {corner.name}")
    return found | noise_results(folder / NOISE_FILE, groups)


# Sign-off runs

def normalized(line):
    return " ".join(line.lower().split())


def cell_lines(path, cell):
    """Return a subcircuit's ports and its lines by instance name, in lower case with single spaces."""
    try:
        lines = [line for _, line in spice.logical_lines(Path(path).read_text())]
    except spice.SpiceError as error:
        raise ReportError(f"{path}: {error}") from None
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise ReportError(f"{path} holds {len(starts)} subcircuits {cell}, not one")
    end = next((index for index in range(starts[0] + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"),
               None)
    if end is None:
        raise ReportError(f"{path}: the subcircuit {cell} has no .ends")
    ports = normalized(" ".join(lines[starts[0]].split()[2:]))
    instances = {}
    for line in lines[starts[0] + 1:end]:
        name = line.split()[0].lower()
        if name in instances:
            raise ReportError(f"{path}: the subcircuit {cell} holds {name} twice")
        instances[name] = normalized(line)
    return ports, instances


def check_same_cells(cells, netlist, shown=None):
    """Fail unless a run's cells hold ota_fc and each of its cells with the ports and instance lines of the netlist."""
    shown = shown or netlist
    for cell in CELLS:
        (ports, instances), (expected_ports, expected) = cell_lines(cells, cell), cell_lines(netlist, cell)
        if ports != expected_ports:
            raise ReportError(f"{cells} holds {cell} with ports '{ports}', where {shown} has '{expected_ports}'")
        differences = [f"{name} reads '{instances.get(name, 'nothing')}' there and '{expected.get(name, 'nothing')}' "
                       f"in {shown}" for name in sorted(set(instances) | set(expected))
                       if instances.get(name) != expected.get(name)]
        if differences:
            raise ReportError(f"{cells} holds another {cell} than {shown}: {len(differences)} instance lines differ, "
                              f"first {differences[0]}")


def subcircuits(path):
    """Return the names of the subcircuits that a netlist defines, in lower case."""
    try:
        lines = [line for _, line in spice.logical_lines(Path(path).read_text())]
    except spice.SpiceError as error:
        raise ReportError(f"{path}: {error}") from None
    return {line.lower().split()[1] for line in lines if line.lower().split()[:1] == [".subckt"] and len(line.split()) > 1}


def run_netlist(cells, netlist, extracted=None, shown=None):
    """Return which netlist a sign-off run simulated, "schematic" or "extracted"; fail on another block.

    signoff simulates the schematic's cells while the block has no layout, and the extracted block, flat, once it
    has one.
    """
    if set(CELLS[1:]) & subcircuits(cells):
        check_same_cells(cells, netlist, shown)
        return "schematic"
    if extracted is None or not Path(extracted).is_file():
        raise ReportError(f"{cells} holds the block flat, as extracted, and there is no extracted netlist "
                          f"{extracted or ''} to hold it to; give --extracted")
    if cell_lines(cells, SUBCIRCUIT) != cell_lines(extracted, SUBCIRCUIT):
        raise ReportError(f"{cells} holds another extracted {SUBCIRCUIT} than {extracted}; run signoff run again")
    return "extracted"


def deck_lines(text):
    """Return a deck's statements in lower case with single spaces, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = normalized(line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def check_bench_deck(deck, bench):
    """Fail unless a run's deck holds every line of the bench in order, so that a run of an older bench is refused."""
    wanted = deck_lines("\n".join(Path(bench).read_text().splitlines()[1:]))
    held = iter(deck_lines(Path(deck).read_text()))
    for line in wanted:
        if not any(line == found for found in held):
            raise ReportError(f"{deck} was not run from the current {Path(bench).name}: it lacks the line '{line}' "
                              "or holds it out of order; run signoff run again")


def read_bench_runs(folder, netlist, corners, shown=None, extracted=None):
    """Read the loop, noise, swing and dc runs that signoff run left in folder, as DIR/BENCH/CORNER.

    Each bench's results name the netlist that its run simulated under "netlist".
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"the sign-off runs {folder} do not exist; run signoff run first")
    results = {corner.name: {} for corner in corners}
    for bench in BENCH_FIGURES:
        files = [SIGNOFF_LOG, SIGNOFF_DECK, SIGNOFF_CELLS, CURVES[bench][0] if bench in CURVES else None]
        for corner in corners:
            run = folder / bench / corner.name
            if not run.is_dir():
                raise ReportError(f"the sign-off runs in {folder} have no {bench} run at {corner.name}: "
                                  f"{run} does not exist")

            # Refuse a run that lacks a file, ran another bench or simulated another block
            for name in filter(None, files):
                if not (run / name).is_file():
                    raise ReportError(f"the sign-off {bench} run at {corner.name} has no {name} in {run}")
            check_bench_deck(run / SIGNOFF_DECK, BENCHES / f"{bench}.sp")
            simulated = run_netlist(run / SIGNOFF_CELLS, netlist, extracted, shown)

            log = (run / SIGNOFF_LOG).read_text(errors="replace")
            what = f"the sign-off {bench} run at {corner.name} ({run / SIGNOFF_LOG})"
            results[corner.name][bench] = bench_results(bench, log, run, what) | {"netlist": simulated}
    return results


# Runs

def run_all(sizing, netlist, corners, folder, jobs=None, report=print, bench_runs=None, shown=None, op_points=None,
            extracted=None):
    """Run every deck the report needs at every corner, one folder and one thread a run.

    With bench_runs, the loop, noise, swing and dc figures come from the runs that signoff run left there, and
    only the operating point, the pole runs and the noise-share runs are simulated. Without it, the noise figure
    comes from the noise-share run, which is the noise bench with each device's noise kept. With op_points, the
    operating points are those that msizer op kept for the same netlist.
    """
    folder = Path(folder)
    devices = sizing["devices"]
    groups = block_groups(devices)
    shares_bench = noise_share_bench(folder / "benches")

    # Read the sign-off runs before any simulation, so that a missing or stale one fails at once
    read = {}
    if bench_runs:
        read = read_bench_runs(bench_runs, netlist, corners, shown, extracted)
        kinds = sorted({runs[bench]["netlist"] for runs in read.values() for bench in BENCH_FIGURES})
        report(f"msizer report: read the {BENCH_NAMES} runs of the {' and '.join(kinds)} netlist at {len(corners)} "
               f"corners from {bench_runs}")
    if op_points:
        try:
            read_points = op.read_points(op_points, netlist, corners, devices)
        except op.OpError as error:
            raise ReportError(str(error)) from None
        for name, point in read_points.items():
            read.setdefault(name, {})["op"] = point
        report(f"msizer report: read the operating points at {len(corners)} corners from {op_points}")

    def runs_of(corner):
        runs = {
            "noise_shares": lambda: run_noise_shares(shares_bench, netlist, corner,
                                                     folder / f"noise_shares-{corner.name}", groups),
            **{key: (lambda node=node: run_pole(netlist, corner, node, folder / f"pole_{node.lower()}-{corner.name}"))
               for key, node in POLE_NODES.items()},
        }
        if not op_points:
            runs["op"] = lambda: op.run_corner(netlist, corner, devices, folder / f"op-{corner.name}")
        if not bench_runs:
            runs.update({bench: (lambda bench=bench: run_bench(bench, netlist, corner, folder / f"{bench}-{corner.name}"))
                         for bench in BENCH_FIGURES if bench != "noise"})
        return runs

    # Start the swing runs first, the slowest of a corner
    tasks = [(corner.name, name, function) for corner in corners for name, function in runs_of(corner).items()]
    tasks.sort(key=lambda task: task[1] != "swing")
    workers = jobs or os.cpu_count() or 1
    report(f"msizer report: {len(tasks)} ngspice runs on {workers} workers in {folder}")
    start = time.monotonic()
    results, failures = {corner.name: {} for corner in corners}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function): (corner, name) for corner, name, function in tasks}
        for future in as_completed(futures):
            corner, name = futures[future]
            try:
                results[corner][name] = future.result()
                report(f"  {name} at {corner} done at {time.monotonic() - start:.0f} s")
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(f"{name} at {corner}: {error}")
                report(f"  {name} at {corner} FAILED: {error}")
    if failures:
        raise ReportError(f"{len(failures)} run(s) failed: " + "; ".join(sorted(failures)))
    # Join each corner's noise figure, its own or the sign-off's, to the shares of its noise-share run
    for name, found in results.items():
        found.update(read.get(name, {}))
        shares = found.pop("noise_shares")
        found["noise"] = shares | found.get("noise", {})
    return results


def simulated_figures(runs, devices):
    """Turn one corner's runs into the report's figures in SI units."""
    point = runs["op"]["devices"]
    loop, noise = runs["loop"], runs["noise"]
    values = {f"gm{name[1:]}": abs(point[name]["gm"]) * devices[name]["fingers"] for name in AMPLIFIER}
    values.update({
        "ugf": loop["ugf_mhz"] * 1e6, "pm_deg": loop["pm_deg"], "excess_phase": 90 - loop["pm_deg"],
        "gain_db": loop["gain_db"],
        **{key: runs[key] for key in POLE_NODES},
        "swing_low": runs["swing"]["swing_low_v"], "swing_high": runs["swing"]["swing_high_v"],
        "swing": runs["swing"]["swing_v"],
        "noise_100k": noise["vn_100k_nv"] * 1e-9,
        **{f"noise_{group}": value for group, value in noise["at_100k"].items()},
        "supply": runs["dc"]["idd_ua"] * 1e-6,
    })
    return values


def figure_netlists(runs):
    """Name the netlist behind each figure of one corner: a sign-off run's own, else the schematic."""
    return {figure.key: runs.get(FIGURE_BENCHES.get(figure.key), {}).get("netlist", "schematic")
            for figure in FIGURES}


def predicted_figures(prediction, corner, model):
    """Pick the report's figures out of one corner's prediction; a missing one fails."""
    def value(key, table=prediction):
        if key not in table:
            raise ReportError(f"the sizing has no prediction {key} at {corner} ({model} resistor)")
        return table[key]

    shares = value("noise_shares")
    values = {key: value(key) for key in ("gm1", "gm4", "gm7", "gm9", "gm10", "ugf", "pm_deg", "gain_db",
                                          "fold_pole", "mirror_pole", "swing_low", "swing_high", "swing",
                                          "noise_100k", "supply")}
    values["excess_phase"] = 90 - values["pm_deg"]
    values.update({f"noise_{group}": value(group, shares) for group in GROUPS})
    return values


# Markdown

def compare(predictions, simulations, corners):
    """Set each figure's prediction against its simulation at every corner; a missing figure fails."""
    rows = []
    for figure in FIGURES:
        for corner in corners:
            entry = {"figure": figure, "corner": corner}
            for name, source in (("ngspice", predictions[corner]["ngspice"]),
                                 ("silicon", predictions[corner]["silicon"]), ("simulated", simulations[corner])):
                if figure.key not in source:
                    raise ReportError(f"no {name} {figure.key} at {corner}")
                entry[name] = source[figure.key]
            try:
                entry["difference"] = difference(entry["ngspice"], entry["simulated"])
            except ReportError as error:
                raise ReportError(f"{figure.key} at {corner}: {error}") from None
            rows.append(entry)
    return rows


def _number(value, figure):
    """Give a figure in its unit to four significant digits, without an exponent."""
    scaled = value * figure.scale
    if scaled == 0:
        return "0"
    return f"{scaled:.{max(0, 3 - math.floor(math.log10(abs(scaled))))}f}"


def source(context):
    """Say where the simulated figures came from, the report's own runs or the runs it read."""
    if context["bench_runs"]:
        text = (f"The {BENCH_NAMES} figures come from the sign-off runs in `{context['bench_runs']}`, whose "
                f"`cells.spice` holds the same {', '.join(CELLS[:-1])} and {CELLS[-1]} as `{context['netlist']}` "
                f"or, in a run of the extracted block, the same flat {SUBCIRCUIT} as `{context['extracted']}`.")
    else:
        text = f"The {BENCH_NAMES} figures come from the report's own runs of the benches in `{context['runs']}`."
    if context["op_points"]:
        text += (f" The operating points are those that msizer op kept in `{context['op_points']}` for the same "
                 "netlist.")
    else:
        text += " The operating points are the report's own runs."
    return text + f" The pole runs and the noise shares are the report's own, in `{context['runs']}`."


def markdown(rows, corners, context, noise, plots):
    """Write the report; a section or a row that does not come out fails."""
    lines = [f"# {context['block']} prediction against simulation", "",
             f"Written by `{context['command']}` from `{context['sizing']}` and `{context['netlist']}`, whose "
             f"netlist was written by the **{context['path']}** path. Each prediction is the hand model's under "
             "ngspice's resistor model, with the silicon resistor beside it. Each simulation is a run at the "
             "corner of the netlist that its row names, the schematic or the extracted block. The difference is the simulation less the prediction, in percent of the "
             f"prediction, and is bold with a ! past {LIMIT:g} percent.", "", source(context), ""]

    # Sum up the differences
    lines += ["## Summary", "", "Difference in percent of the ngspice-resistor prediction.", "",
              "| figure | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    by_key = {(row["figure"].key, row["corner"]): row for row in rows}
    for figure in FIGURES:
        cells = [difference_cell(by_key[figure.key, corner]["difference"]) for corner in corners]
        lines.append(f"| {figure.label} | {figure.unit} | " + " | ".join(cells) + " |")

    # List every figure past the limit
    past = [row for row in rows if past_limit(row["difference"])]
    lines += ["", "## Past 25 percent", ""]
    if past:
        lines += ["| corner | figure | predicted | simulated | difference (%) |", "|---|---|---|---|---|"]
        for row in sorted(past, key=lambda row: -abs(row["difference"])):
            figure = row["figure"]
            lines.append(f"| {row['corner']} | {figure.label} ({figure.unit}) | {_number(row['ngspice'], figure)} | "
                         f"{_number(row['simulated'], figure)} | {difference_cell(row['difference'])} |")
    else:
        lines.append(f"No figure lies more than {LIMIT:g} percent from its prediction.")

    # Give each section its table
    for section in SECTIONS:
        lines += ["", f"## {section}", ""]
        if section in plots:
            lines += [f"![{section}]({plots[section]})", ""]
        if section == "Noise":
            lines += ["The simulated shares are each group's output noise at 100 kHz, summed over the fingers of "
                      "both devices and referred to INP by the noise bench's own gain. The rest of the input noise "
                      "comes from the cascodes, the tail and the bias:", "",
                      "| corner | rest (nV/rtHz) | rest, share of the noise power (%) |", "|---|---|---|"]
            for corner in corners:
                total = noise[corner]["total_100k"]
                rest = max(total ** 2 - sum(value ** 2 for value in noise[corner]["at_100k"].values()), 0.0)
                lines.append(f"| {corner} | {math.sqrt(rest) * 1e9:.2f} | {100 * rest / total ** 2:.1f} |")
            lines.append("")
        lines += ["| figure | corner | predicted, ngspice R | predicted, silicon R | simulated | difference (%) | "
                  "simulated on |", "|---|---|---|---|---|---|---|"]
        for row in rows:
            figure = row["figure"]
            if figure.section == section:
                lines.append(f"| {figure.label} ({figure.unit}) | {row['corner']} | {_number(row['ngspice'], figure)} | "
                             f"{_number(row['silicon'], figure)} | {_number(row['simulated'], figure)} | "
                             f"{difference_cell(row['difference'])} | {row.get('netlist', 'schematic')} |")
    text = "\n".join(lines) + "\n"
    check_sections(text, corners)
    return text


def check_sections(text, corners):
    """Fail on a report that lacks a heading or a figure's row at a corner."""
    lines = text.splitlines()
    missing = [heading for heading in HEADINGS if heading not in lines]
    for figure in FIGURES:
        for corner in corners:
            if not any(line.startswith(f"| {figure.label} ({figure.unit}) | {corner} |") for line in lines):
                missing.append(f"{figure.key} at {corner}")
    if missing:
        raise ReportError(f"the report lacks {', '.join(missing)}")


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_loop(curves, path):
    plt = _pyplot()
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for corner, data in curves.items():
        gain_axis.semilogx(data[:, 0], data[:, 1], label=corner)
        phase_axis.semilogx(data[:, 0], data[:, 2], label=corner)
    gain_axis.axhline(0, color="black", linewidth=0.8)
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend()
    figure.suptitle("ota_fc loop gain in unity feedback")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_noise(noise, predictions, path):
    plt = _pyplot()
    figure, axes = plt.subplots(1, len(noise), figsize=(3.8 * len(noise) + 0.6, 4.4), sharey=True, squeeze=False)
    for axis, (corner, data) in zip(axes[0], noise.items()):
        axis.loglog(data["frequency"], data["total"] * 1e9, color="black", label="total")
        axis.plot(NOISE_FREQUENCY, predictions[corner]["noise_100k"] * 1e9, "x", color="black")
        for group, density in data["groups"].items():
            line, = axis.loglog(data["frequency"], density * 1e9, label=GROUP_LABELS[group])
            axis.plot(NOISE_FREQUENCY, predictions[corner][f"noise_{group}"] * 1e9, "x", color=line.get_color())
        axis.axvline(NOISE_FREQUENCY, color="grey", linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("input-referred noise (nV/rtHz)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("ota_fc input-referred noise by device group, x the prediction at 100 kHz")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_swing(swings, path):
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(8, 5))
    for corner, found in swings.items():
        data = found["curve"]
        line, = axis.plot(data[:, 1], 20 * np.log10(np.maximum(data[:, 2], 1e-3)), label=corner)
        for edge in (found["swing_low_v"], found["swing_high_v"]):
            axis.axvline(edge, color=line.get_color(), linestyle=":")
        axis.hlines(found["peak_gain_db"] - 20 * math.log10(2), found["swing_low_v"], found["swing_high_v"],
                    color=line.get_color(), linestyle="--")
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("open-loop gain (dB)")
    axis.set_title("ota_fc open-loop gain against output, 6 dB window dotted")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Whole report

def write_report(sizing_path, netlist, corners, out, command, jobs=None, report=print, bench_runs=None, op_points=None,
                 extracted=None):
    """Run every deck, or read the bench runs from bench_runs, compare and write report.md with its plots into out."""
    sizing_path, netlist, out = Path(sizing_path), Path(netlist), Path(out)
    path = netlist_path(netlist)
    if not sizing_path.is_file():
        raise ReportError(f"{sizing_path} does not exist; run msizer size first")
    sizing = json.loads(sizing_path.read_text())
    for key in ("block", "devices", "predictions"):
        if key not in sizing:
            raise ReportError(f"{sizing_path} has no {key}")
    names = [corner.name for corner in corners]
    predictions = {}
    for name in names:
        if name not in sizing["predictions"]:
            raise ReportError(f"{sizing_path} holds no prediction at {name}")
        predictions[name] = {model: predicted_figures(sizing["predictions"][name].get(model, {}), name, model)
                             for model in ("ngspice", "silicon")}
    report(f"msizer report: {netlist} ({path} path) at {', '.join(names)}")

    # Clear the last report and its runs, so that nothing of them can stand in for this one
    plots = {"Loop": "report_loop.png", "Noise": "report_noise.png", "Swing": "report_swing.png"}
    for stale in ("report.md", *plots.values()):
        (out / stale).unlink(missing_ok=True)
    folder = out / "report_runs"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # Run on a copy, so that a netlist written during the runs cannot mix into them
    check_netlist(netlist, sizing["devices"])
    copy = folder / netlist.name
    copy.write_text(netlist.read_text())
    check_netlist(copy, sizing["devices"])

    # Simulate and compare
    runs = run_all(sizing, copy, corners, folder, jobs, report, bench_runs, shown=netlist, op_points=op_points,
                   extracted=extracted)
    simulations = {name: simulated_figures(runs[name], sizing["devices"]) for name in names}
    rows = compare(predictions, simulations, names)
    for row in rows:
        row["netlist"] = figure_netlists(runs[row["corner"]])[row["figure"].key]

    # Draw the plots beside the report
    plot_loop({name: runs[name]["loop"]["curve"] for name in names}, out / plots["Loop"])
    plot_noise({name: runs[name]["noise"] for name in names}, {name: predictions[name]["ngspice"] for name in names},
               out / plots["Noise"])
    plot_swing({name: runs[name]["swing"] for name in names}, out / plots["Swing"])
    for plot in plots.values():
        if not (out / plot).is_file() or (out / plot).stat().st_size == 0:
            raise ReportError(f"the plot {out / plot} was not written")

    context = {"block": sizing["block"], "command": command, "sizing": sizing_path,
               "netlist": netlist, "path": path, "runs": folder, "bench_runs": bench_runs, "op_points": op_points,
               "extracted": extracted}
    text = markdown(rows, names, context, {name: runs[name]["noise"] for name in names}, plots)
    target = out / "report.md"
    target.write_text(text)
    return target, rows
