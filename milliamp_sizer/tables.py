# gm/ID tables of the kit's MOS devices

import concurrent.futures
import hashlib
import json
import math
import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = "sky130A"
FORMAT = 1
TABLE_FOLDER = Path("build/tables")

# Lookups below this density are refused, because gm/ID is flat and noisy there
DENSITY_FLOOR = 0.02  # A/m, which is 20 nA/um

PAIRS = {
    "tt27": ("tt", 27),
    "ss-40": ("ss", -40),
    "ss125": ("ss", 125),
    "ff-40": ("ff", -40),
    "ff125": ("ff", 125),
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: int
    lengths_um: tuple


LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", +1, LENGTHS_UM),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", -1, LENGTHS_UM),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", +1, LENGTHS_UM),
    # Take the kit's shortest low-threshold pfet, 0.35 um
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", -1, LENGTHS_UM[3:]),
}

# Sweep grid, in volts, as magnitudes for both polarities
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS_STEP = 0.02
VDS_MAX = 1.8
VSB_VALUES = (0.0, 0.2, 0.4)
BODY_POTENTIAL = 0.85  # V, twice the Fermi potential

# Unit finger, with the strip-sharing junctions that Magic extracts for an inner finger
FINGER_W_UM = 5.0
STRIP_UM = 0.29

# Noise runs
NOISE_VDS = 0.3
NOISE_DENSITIES = 5
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6)

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cdd", "cgd", "vth", "vdsat", "capbd", "cgdo", "cgso", "cgbo", "cgs",
              "cds", "cbs", "capbs")
TABLE_ARRAYS = ("id_w", "gm_id", "gm_gds", "cgg_w", "cdd_w", "cgd_w", "css_w", "gmbs_id", "vth", "vdsat")
NOISE_ARRAYS = ("noise_id_w", "noise_vgs", "noise_gm_w", "noise_sid_w")
GRID_ARRAYS = ("l", "vsb", "vds", "vgs", "noise_freq")


class TableError(ValueError):
    """A table that is missing, unreadable, or asked for a point it does not hold."""


def grid(step, stop, start=0.0):
    """Return the points of an ngspice sweep from start to stop."""
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


VGS_GRID = grid(VGS_STEP, VGS_MAX)
VDS_GRID = grid(VDS_STEP, VDS_MAX, start=VDS_STEP)


def device(name):
    """Return the Device for a short or full kit name."""
    short = name.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise TableError(f"unknown device {name}: tables are built for {', '.join(sorted(DEVICES))}")
    return DEVICES[short]


def check_kit(kit):
    if kit != KIT:
        raise TableError(f"kit {kit} has no tables: this project builds tables for {KIT} only")


def kit_folder(kit=KIT):
    """Return the kit's combined ngspice model folder, or raise if it is missing."""
    check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set: the sky130A models are needed to build tables")
    folder = Path(root) / kit / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise TableError(f"{folder / 'sky130.lib.spice'} not found: the {kit} kit is incomplete")
    return folder


def table_path(name, pair, folder=TABLE_FOLDER):
    return Path(folder) / f"{device(name).name}_{pair}.npz"


def _pair(pair):
    if pair not in PAIRS:
        raise TableError(f"unknown pair {pair}: the pairs are {', '.join(PAIRS)}")
    return PAIRS[pair]


def _probe(dev, index):
    return f"@m.xm{index}.m{dev.model}"


def _instance(dev, index, drain, gate, body):
    width = FINGER_W_UM
    length = dev.lengths_um[index]
    junction = f"ad={STRIP_UM / 2 * width:g} as={STRIP_UM / 2 * width:g} pd={width + STRIP_UM:g} ps={width + STRIP_UM:g}"
    return f"xm{index} {drain} {gate} 0 {body} {dev.model} w={width:g} l={length:g} nf=1 {junction}\n"


def _header(dev, pair, models, title):
    process, temp = _pair(pair)
    return (f"{dev.name} {title} at {process} {temp} C\n"
            f".lib {models}/sky130.lib.spice {process}\n"
            f".temp {temp}\n")


def dc_deck(name, pair, models):
    """Return the ngspice deck that sweeps VGS and VDS at every L and body bias."""
    dev = device(name)
    sign = dev.polarity
    lines = [_header(dev, pair, models, "gm/ID table"),
             "vd d 0 0\nvg g 0 0\nvb b 0 0\n",
             "* Give each length its own device with a literal size, because a parameter-valued L\n"
             "* lands in the lower of two model bins at the kit's bin edges, where netlists do not\n"]
    lines += [_instance(dev, index, "d", "g", "b") for index in range(len(dev.lengths_um))]
    lines.append("* Save device quantities in the deck, because a control-block save is lost at a reset\n")
    for index in range(len(dev.lengths_um)):
        names = [f"{_probe(dev, index)}[{quantity}]" for quantity in QUANTITIES]
        lines += [".save " + " ".join(names[start:start + 5]) + "\n" for start in range(0, len(names), 5)]
    lines.append(".control\nset filetype=binary\n")
    for index, vsb in enumerate(VSB_VALUES):
        lines.append(f"alter vb dc = {-sign * vsb:g}\n"
                     f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g} vd {sign * VDS_STEP:g} {sign * VDS_MAX:g} {sign * VDS_STEP:g}\n"
                     f"write dc_{index}.raw\n"
                     f"echo \"table_progress dc {index}\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def noise_deck(name, pair, models, biases):
    """Return the deck that runs .noise at each (L, VGS) of biases, a list of (length_um, [vgs, ...])."""
    dev = device(name)
    sign = dev.polarity
    lines = [_header(dev, pair, models, "drain noise table"),
             "* Hold each device's drain and read its current through vdN as the voltage of outN\n"]
    for index in range(len(dev.lengths_um)):
        lines.append(f"vd{index} d{index} 0 {sign * NOISE_VDS:g}\n"
                     f"vg{index} g{index} 0 0 ac 1\n"
                     + _instance(dev, index, f"d{index}", f"g{index}", "0")
                     + f"h{index} out{index} 0 vd{index} 1\n")
    lines.append(".control\n")
    for density in range(NOISE_DENSITIES):
        lines.append(f"* Density {density}\n")
        lines += [f"alter vg{index} dc = {sign * gate_voltages[density]:.6f}\n"
                  for index, (_, gate_voltages) in enumerate(biases)]
        lines.append("op\n")
        for index in range(len(biases)):
            lines.append(f"let id_op = {_probe(dev, index)}[id]\n"
                         f"let gm_op = {_probe(dev, index)}[gm]\n"
                         f"set id_{index} = \"$&id_op\"\n"
                         f"set gm_{index} = \"$&gm_op\"\n")
        for index, (length, gate_voltages) in enumerate(biases):
            lines.append(f"noise v(out{index}) vg{index} dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}\n"
                         "setplot noise1\n"
                         "let sid = onoise_spectrum * onoise_spectrum\n"
                         f"echo \"noise_point {length:g} {density} {gate_voltages[density]:.6f} $id_{index} $gm_{index} $&sid\"\n"
                         "echo \"noise_frequency $&frequency\"\n"
                         "destroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def read_raw(path):
    """Read an ngspice binary raw file of real vectors into a dict of arrays."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not an ngspice binary raw file")
    try:
        lines = data[:marker].decode("ascii").splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (UnicodeDecodeError, KeyError, ValueError, IndexError):
        raise TableError(f"{path} has a garbled raw header") from None
    if "real" not in fields.get("Flags", ""):
        raise TableError(f"{path} holds complex data, not a DC sweep")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise TableError(f"{path} holds {values.size} values where its header promises {count * points}")
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def _quantity(vectors, probe, quantity, path):
    for name in (f"{probe}[{quantity}]", f"i({probe}[{quantity}])", f"v({probe}[{quantity}])"):
        if name in vectors:
            return vectors[name]
    raise TableError(f"{path} lacks {probe}[{quantity}]")


def _sweep_arrays(vectors, probe, path):
    """Return each quantity of one device as an array over (VDS, VGS), magnitudes in SI."""
    shape = (VDS_GRID.size, VGS_GRID.size)
    out = {}
    for quantity in QUANTITIES:
        values = _quantity(vectors, probe, quantity, path)
        if values.size != shape[0] * shape[1]:
            raise TableError(f"{path} holds {values.size} points of {quantity}, not {shape[0] * shape[1]}")
        out[quantity] = values.reshape(shape)
    for quantity in ("id", "vth", "vdsat"):
        out[quantity] = np.abs(out[quantity])
    return out


def _table_arrays(sweeps, width_m):
    """Turn the raw quantities of one sweep into the stored per-width and ratio arrays."""
    current = np.maximum(sweeps["id"], 1e-30)
    gds = np.maximum(np.abs(sweeps["gds"]), 1e-30)
    gate = sweeps["cgg"] + sweeps["cgso"] + sweeps["cgdo"] + sweeps["cgbo"]
    drain = sweeps["cdd"] + sweeps["cgdo"] + sweeps["capbd"]

    # Take the source's own capacitance from its column of the charge matrix, which sums to zero
    source = -(sweeps["cgs"] + sweeps["cds"] + sweeps["cbs"]) + sweeps["cgso"] + sweeps["capbs"]
    return {
        "id_w": sweeps["id"] / width_m,
        "gm_id": sweeps["gm"] / current,
        "gm_gds": sweeps["gm"] / gds,
        "cgg_w": gate / width_m,
        "cdd_w": drain / width_m,
        "cgd_w": np.abs(sweeps["cgd"]) / width_m,
        "css_w": source / width_m,
        "gmbs_id": sweeps["gmbs"] / current,
        "vth": sweeps["vth"],
        "vdsat": sweeps["vdsat"],
    }


def noise_biases(arrays, lengths_um):
    """Pick NOISE_DENSITIES log-spaced densities a length at VDS = NOISE_VDS, VSB = 0, and their VGS."""
    column = int(np.argmin(np.abs(VDS_GRID - NOISE_VDS)))
    biases = []
    for index, length in enumerate(lengths_um):
        density = arrays["id_w"][index, 0, column]
        top = density[-1]

        # Start above the leakage at VGS = 0, which passes the floor for a low-threshold pfet at ff125
        bottom = max(DENSITY_FLOOR, 1.05 * float(density[0]))
        targets = np.geomspace(bottom, top, NOISE_DENSITIES)

        # Aim a hair inside both ends, so that every lookup density is bracketed
        targets[0] *= 0.99
        targets[-1] *= 0.999
        biases.append((length, [float(_invert(VGS_GRID, density, target)) for target in targets]))
    return biases


def _invert(vgs, density, target):
    """Return the VGS at which a density curve reaches target, interpolating log(ID/W)."""
    above = np.nonzero(density >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise TableError(f"ID/W of {target:.4g} uA/um is outside the swept VGS range")
    upper = above[0]
    lower = upper - 1
    if density[lower] <= 0:
        raise TableError("the table holds no positive current below the target density")
    low, high = math.log(density[lower]), math.log(density[upper])
    fraction = (math.log(target) - low) / (high - low)
    return vgs[lower] + fraction * (vgs[upper] - vgs[lower])


def _parse_noise(log_text, lengths_um):
    points = {}
    frequencies = None
    for line in log_text.splitlines():
        words = line.strip().strip('"').split()
        if not words:
            continue
        if words[0] == "noise_point":
            try:
                length, index = float(words[1]), int(words[2])
                values = [float(word) for word in words[3:]]
            except (ValueError, IndexError):
                raise TableError(f"unparsed noise line: {line.strip()}") from None
            if len(values) != 3 + len(NOISE_FREQUENCIES):
                raise TableError(f"noise line with {len(values)} values: {line.strip()}")
            points[(round(length, 6), index)] = values
        elif words[0] == "noise_frequency":
            try:
                frequencies = [float(word) for word in words[1:]]
            except ValueError:
                raise TableError(f"unparsed noise line: {line.strip()}") from None
    if (frequencies is None or len(frequencies) != len(NOISE_FREQUENCIES)
            or not np.allclose(frequencies, NOISE_FREQUENCIES, rtol=1e-6)):
        raise TableError(f"noise run reported frequencies {frequencies}, not {list(NOISE_FREQUENCIES)}")
    rows = []
    for length in lengths_um:
        row = []
        for index in range(NOISE_DENSITIES):
            key = (round(length, 6), index)
            if key not in points:
                raise TableError(f"noise run lacks L = {length:g} um, density {index}")
            row.append(points[key])
        rows.append(row)
    return np.array(rows)


def model_stamp(kit=KIT):
    """Hash the kit's combined model files, so that a changed kit forces a rebuild."""
    digest = hashlib.sha256()
    folder = kit_folder(kit)
    for path in sorted(folder.rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(folder)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def table_stamp(name, pair, models_hash, models):
    digest = hashlib.sha256()
    digest.update(dc_deck(name, pair, models).encode())
    digest.update(Path(__file__).read_bytes())
    digest.update(models_hash.encode())
    return digest.hexdigest()


def spiceinit_text(models):
    """Return the kit's ngspice start-up file, held to one thread."""
    # Set num_threads, because this ngspice ignores OMP_NUM_THREADS and its spinning second
    # thread made eight parallel runs ten times slower
    return (Path(models) / "spinit").read_text().rstrip("\n") + "\nset num_threads=1\n"


def write_spiceinit(models, folder):
    """Copy the kit's ngspice start-up file into a run folder, held to one thread."""
    (Path(folder) / ".spiceinit").write_text(spiceinit_text(models))


def run_ngspice(deck_path, folder, log_name):
    """Run a deck in batch mode on one thread; a failed or erroring run raises TableError."""
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # Hang guard only: a run that reaches it fails the build
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                                env=env, stdin=subprocess.DEVNULL, timeout=1800)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice ran past 30 minutes on {deck_path}") from None
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise TableError(f"ngspice exited {result.returncode} on {deck_path}; see {folder / log_name}")
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or "aborted" in text or "failed" in text or "no convergence" in text:
            raise TableError(f"ngspice reported '{line.strip()}' on {deck_path}; see {folder / log_name}")
    return log


def build_table(name, pair, folder=TABLE_FOLDER, kit=KIT, force=False, models_hash=None, report=print):
    """Build one device's table at one (process, temperature) pair, unless an equal one exists."""
    dev = device(name)
    process, temp = _pair(pair)
    models = kit_folder(kit)
    models_hash = models_hash or model_stamp(kit)
    stamp = table_stamp(name, pair, models_hash, models)
    out = table_path(name, pair, folder)
    # Keep an equal table, and rebuild one that will not load
    if not force and out.is_file():
        try:
            if Table.load(out).meta.get("stamp") == stamp:
                report(f"tables: {dev.name} {pair}: decks and models unchanged, kept {out}")
                return out
        except TableError:
            pass

    # Prepare the run folder
    run = Path(folder) / "runs" / f"{dev.name}_{pair}"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    write_spiceinit(models, run)
    started = time.monotonic()

    # Sweep every L and body bias
    report(f"tables: {dev.name} {pair}: dc sweeps of {len(dev.lengths_um)} lengths")
    deck = run / "dc.sp"
    deck.write_text(dc_deck(name, pair, models))
    run_ngspice(deck, run, "dc.log")
    width_m = FINGER_W_UM * 1e-6
    shape = (len(dev.lengths_um), len(VSB_VALUES), VDS_GRID.size, VGS_GRID.size)
    arrays = {key: np.empty(shape, dtype=np.float32) for key in TABLE_ARRAYS}
    for body in range(len(VSB_VALUES)):
        raw = run / f"dc_{body}.raw"
        if not raw.is_file():
            raise TableError(f"ngspice wrote no {raw}")
        vectors = read_raw(raw)
        for index in range(len(dev.lengths_um)):
            for key, values in _table_arrays(_sweep_arrays(vectors, _probe(dev, index), raw), width_m).items():
                arrays[key][index, body] = values
        raw.unlink()

    # Run the noise points
    report(f"tables: {dev.name} {pair}: noise at {NOISE_DENSITIES} densities a length")
    biases = noise_biases(arrays, dev.lengths_um)
    deck = run / "noise.sp"
    deck.write_text(noise_deck(name, pair, models, biases))
    noise = _parse_noise(run_ngspice(deck, run, "noise.log"), dev.lengths_um)

    # Store the table
    meta = {"format": FORMAT, "kit": kit, "device": dev.name, "model": dev.model, "pair": pair, "process": process,
            "temp": temp, "finger_w_um": FINGER_W_UM, "noise_vds": NOISE_VDS, "stamp": stamp,
            "junctions": "ad = as = 0.145 W, pd = ps = W + 0.29 um (an inner finger)"}
    save_table(out, meta, arrays, {
        "l": np.array(dev.lengths_um) * 1e-6,
        "vsb": np.array(VSB_VALUES),
        "vds": VDS_GRID,
        "vgs": VGS_GRID,
        "noise_freq": np.array(NOISE_FREQUENCIES),
        "noise_vgs": np.array([vgs for _, vgs in biases]),
        "noise_id_w": np.abs(noise[:, :, 1]) / width_m,
        "noise_gm_w": noise[:, :, 2] / width_m,
        "noise_sid_w": noise[:, :, 3:] / width_m,
    })
    report(f"tables: {dev.name} {pair}: wrote {out} in {time.monotonic() - started:.0f} s")
    return out


def save_table(path, meta, arrays, grids):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez_compressed(partial, meta=np.array(json.dumps(meta)), **arrays, **grids)
    partial.replace(path)


def build_tables(names, pairs, folder=TABLE_FOLDER, jobs=None, force=False, kit=KIT, report=print):
    """Build every (device, pair) table in parallel, one ngspice run a worker."""
    for name in names:
        device(name)
    for pair in pairs:
        _pair(pair)
    models_hash = model_stamp(kit)
    jobs = jobs or os.cpu_count() or 1
    work = [(name, pair) for name in names for pair in pairs]
    report(f"tables: {len(work)} tables on {min(jobs, len(work))} workers")
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_table, name, pair, folder, kit, force, models_hash, report)
                   for name, pair in work]
        paths = [future.result() for future in futures]
    report(f"tables: all {len(paths)} tables ready in {time.monotonic() - started:.0f} s")
    return paths


@dataclass
class OperatingPoint:
    """One lookup, in SI units: volts, A/m for ID/W, S/m for gm/W, F/m for C/W, A^2/Hz/m for noise/W."""
    vgs: float
    id_w: float
    gm_id: float
    gm_gds: float
    cgg_w: float
    cdd_w: float
    cgd_w: float
    css_w: float
    gmbs_id: float
    vth: float
    vdsat: float
    noise_sid_w: dict = field(default_factory=dict)

    @property
    def gm_w(self):
        return self.gm_id * self.id_w

    @property
    def gds_w(self):
        return self.gm_w / self.gm_gds


class Table:
    """One device's table at one (process, temperature) pair."""

    def __init__(self, meta, data, path):
        self.meta = meta
        self.data = data
        self.path = path

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table {path} not found: run msizer tables first")
        try:
            with np.load(path, allow_pickle=False) as archive:
                data = {key: archive[key] for key in archive.files}
            meta = json.loads(str(data.pop("meta")))
        except TableError:
            raise
        except Exception as error:
            raise TableError(f"table {path} is garbled: {type(error).__name__}: {error}") from None
        missing = [key for key in (*TABLE_ARRAYS, *NOISE_ARRAYS, *GRID_ARRAYS) if key not in data]
        if missing:
            raise TableError(f"table {path} is garbled: it lacks {', '.join(missing)}")
        shape = (data["l"].size, data["vsb"].size, data["vds"].size, data["vgs"].size)
        wrong = [key for key in TABLE_ARRAYS if data[key].shape != shape]
        if wrong or meta.get("format") != FORMAT:
            raise TableError(f"table {path} is garbled: arrays {', '.join(wrong) or 'none'} off shape {shape}, "
                             f"format {meta.get('format')}")
        return cls(meta, data, path)

    def _vsb_rows(self, vsb):
        """Return the VSB rows around vsb and their weights, taken in the square root of the surface potential.

        The body effect follows that root, so a straight line in VSB misplaces VGS by 2 to 3 mV between rows.
        """
        vsb_grid = self.data["vsb"]
        k = min(max(int(np.searchsorted(vsb_grid, vsb)) - 1, 0), vsb_grid.size - 2)
        root = [math.sqrt(BODY_POTENTIAL + value) for value in (vsb, vsb_grid[k], vsb_grid[k + 1])]
        u = (root[0] - root[1]) / (root[2] - root[1])
        return ((k, 1 - u), (k + 1, u))

    def _row(self, index, vds, k):
        """Return per-width curves over VGS at one L and one VSB row, interpolated to vds."""
        vds_grid = self.data["vds"]
        j = min(max(int(np.searchsorted(vds_grid, vds)) - 1, 0), vds_grid.size - 2)
        t = (vds - vds_grid[j]) / (vds_grid[j + 1] - vds_grid[j])
        data = {key: self.data[key][index][k, j:j + 2].astype(float) for key in TABLE_ARRAYS}
        id_w = data["id_w"]
        per_width = {
            "id_w": id_w,
            "gm_w": data["gm_id"] * id_w,
            "gds_w": data["gm_id"] * id_w / data["gm_gds"],
            "gmbs_w": data["gmbs_id"] * id_w,
            "cgg_w": data["cgg_w"],
            "cdd_w": data["cdd_w"],
            "cgd_w": data["cgd_w"],
            "css_w": data["css_w"],
            "vth": data["vth"],
            "vdsat": data["vdsat"],
        }
        return {key: (1 - t) * values[0] + t * values[1] for key, values in per_width.items()}

    def _slice(self, index, vds, vsb):
        """Return per-width curves over VGS at one L, interpolated to vds and vsb, ID/W in its logarithm."""
        rows = [(self._row(index, vds, k), weight) for k, weight in self._vsb_rows(vsb) if weight >= 1e-12]
        curves = {key: sum(weight * curve[key] for curve, weight in rows) for key in rows[0][0]}
        curves["id_w"] = np.exp(sum(weight * np.log(np.maximum(curve["id_w"], 1e-30)) for curve, weight in rows))
        return curves

    def _at_length(self, index, vds, vsb, id_w):
        """Look one density up at one L, inverting each VSB row on its own and blending the results."""
        blended = {}
        for k, weight in self._vsb_rows(vsb):
            if weight < 1e-12:
                continue
            values = self._at_row(index, vds, k, id_w)
            for key, value in values.items():
                blended[key] = blended.get(key, 0.0) + weight * value
        return self._with_noise(index, blended, id_w)

    def _at_row(self, index, vds, k, id_w):
        curves = self._row(index, vds, k)
        vgs_grid = self.data["vgs"]
        if id_w > curves["id_w"][-1]:
            raise TableError(f"ID/W of {id_w:.4g} uA/um is above the table's top of {curves['id_w'][-1]:.4g} uA/um "
                             f"at L = {self.data['l'][index] * 1e6:g} um, VDS = {vds:g} V")
        vgs = _invert(vgs_grid, curves["id_w"], id_w)
        values = {key: float(np.interp(vgs, vgs_grid, curve)) for key, curve in curves.items()}
        values["vgs"] = vgs
        values["id_w"] = id_w
        return values

    def _with_noise(self, index, values, id_w):
        # Scale the recorded noise by gm^2, interpolating SID/gm^2 over log density
        densities = self.data["noise_id_w"][index]
        if not densities[0] <= id_w <= densities[-1]:
            raise TableError(f"ID/W of {id_w:.4g} uA/um is outside the noise table's "
                             f"{densities[0]:.4g} to {densities[-1]:.4g} uA/um at L = {self.data['l'][index] * 1e6:g} um")
        ratio = self.data["noise_sid_w"][index] / self.data["noise_gm_w"][index][:, None] ** 2
        noise = {}
        for column, frequency in enumerate(self.data["noise_freq"]):
            log_ratio = np.interp(math.log(id_w), np.log(densities), np.log(ratio[:, column]))
            noise[float(frequency)] = math.exp(log_ratio) * values["gm_w"] ** 2
        values["noise"] = noise
        return values

    def lookup(self, l, vds, id_w, vsb=0.0):
        """Look a point up by L (m), VDS (V), ID/W (A/m, equal to uA/um) and VSB (V)."""
        for label, value in (("L", l), ("VDS", vds), ("ID/W", id_w), ("VSB", vsb)):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{label} must be a finite number, not {value!r}")
        if id_w < DENSITY_FLOOR:
            raise TableError(f"ID/W of {id_w:.4g} uA/um is below the floor of {DENSITY_FLOOR:g} uA/um (20 nA/um)")
        lengths = self.data["l"]
        tolerance = 1e-12
        checks = (("L", l, lengths, 1e6, "um"), ("VDS", vds, self.data["vds"], 1, "V"),
                  ("VSB", vsb, self.data["vsb"], 1, "V"))
        for label, value, axis, scale, unit in checks:
            if value < axis[0] - tolerance or value > axis[-1] + tolerance:
                raise TableError(f"{label} of {value * scale:g} {unit} is outside the table's "
                                 f"{axis[0] * scale:g} to {axis[-1] * scale:g} {unit}")
        vds = min(max(vds, self.data["vds"][0]), self.data["vds"][-1])
        vsb = min(max(vsb, self.data["vsb"][0]), self.data["vsb"][-1])

        # Interpolate between neighbouring lengths in log L
        upper = int(np.searchsorted(lengths, l - tolerance))
        if upper < lengths.size and abs(lengths[upper] - l) <= tolerance:
            values = self._at_length(upper, vds, vsb, id_w)
        else:
            lower = upper - 1
            first = self._at_length(lower, vds, vsb, id_w)
            second = self._at_length(upper, vds, vsb, id_w)
            fraction = math.log(l / lengths[lower]) / math.log(lengths[upper] / lengths[lower])
            values = {key: (1 - fraction) * first[key] + fraction * second[key] for key in first if key != "noise"}
            values["noise"] = {frequency: math.exp((1 - fraction) * math.log(first["noise"][frequency])
                                                   + fraction * math.log(second["noise"][frequency]))
                               for frequency in first["noise"]}
        return OperatingPoint(
            vgs=values["vgs"], id_w=id_w, gm_id=values["gm_w"] / id_w, gm_gds=values["gm_w"] / values["gds_w"],
            cgg_w=values["cgg_w"], cdd_w=values["cdd_w"], cgd_w=values["cgd_w"], css_w=values["css_w"],
            gmbs_id=values["gmbs_w"] / id_w, vth=values["vth"], vdsat=values["vdsat"], noise_sid_w=values["noise"])


def load_table(name, pair, folder=TABLE_FOLDER, kit=KIT):
    """Load one table, checking that it was built for this kit, device and pair."""
    check_kit(kit)
    dev = device(name)
    _pair(pair)
    table = Table.load(table_path(name, pair, folder))
    for key, expected in (("kit", kit), ("device", dev.name), ("pair", pair)):
        if table.meta.get(key) != expected:
            raise TableError(f"table {table.path} was built for {key} {table.meta.get(key)}, not {expected}")
    return table


def lookup(name, pair, l, vds, id_w, vsb=0.0, folder=TABLE_FOLDER, kit=KIT):
    return load_table(name, pair, folder, kit).lookup(l, vds, id_w, vsb)


def plot_table(table, path, vds=0.9, vsb=0.0):
    """Draw gm/ID against ID/W, and gm/gds and fT against gm/ID, one curve a length."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = table.data
    column = int(np.argmin(np.abs(data["vds"] - vds)))
    body = int(np.argmin(np.abs(data["vsb"] - vsb)))
    figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    colours = plt.cm.viridis(np.linspace(0, 0.95, data["l"].size))
    for index, length in enumerate(data["l"]):
        id_w = data["id_w"][index, body, column].astype(float)
        gm_id = data["gm_id"][index, body, column].astype(float)
        gm_gds = data["gm_gds"][index, body, column].astype(float)
        ft = gm_id * id_w / data["cgg_w"][index, body, column] / (2 * math.pi)
        shown = id_w >= DENSITY_FLOOR
        label = f"L = {length * 1e6:g} um"
        axes[0].semilogx(id_w[shown], gm_id[shown], label=label, color=colours[index])
        axes[1].semilogy(gm_id[shown], gm_gds[shown], label=label, color=colours[index])
        axes[2].semilogy(gm_id[shown], ft[shown], label=label, color=colours[index])
    meta = table.meta
    title = f"{meta['device']} at {meta['process']} {meta['temp']} C, |VDS| = {data['vds'][column]:g} V, VSB = {data['vsb'][body]:g} V"
    for axis, (xlabel, ylabel) in zip(axes, (("ID/W (uA/um)", "gm/ID (1/V)"), ("gm/ID (1/V)", "gm/gds"),
                                             ("gm/ID (1/V)", "fT (Hz)"))):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
