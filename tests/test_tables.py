# gm/ID table tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import run_deck
from milliamp_sizer import tables
from milliamp_sizer.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
BOLTZMANN = 1.380649e-23


def built_table(name, pair):
    path = tables.table_path(name, pair, TABLES)
    assert path.is_file(), f"{path} missing: run make tables first"
    return tables.load_table(name, pair, TABLES)


def run_case(folder, deck_name, **values):
    return run_deck(folder, deck_name, kit=True, **values)


def device_values(name, pair, l_um, vds, density, width_um, fingers, vsb=0.0):
    dev = tables.device(name)
    process, temp = tables.PAIRS[pair]
    sign = dev.polarity
    return dict(process=process, temp=temp, vd=sign * vds, vb=-sign * vsb, model=dev.model, w=width_um, l=l_um,
                nf=fingers, ad=round(width_um * 0.145, 6), pd=round(width_um + fingers * 0.29, 6),
                vg_stop=sign * 1.8, vg_step=sign * 0.0005, current=density * width_um * 1e-6, sign=sign)


def thermal(gm, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) * (2 / 3) * gm


# Table against a direct operating point

DIRECT_POINTS = [
    ("nfet_01v8", "tt27", 0.5, 0.55, 2.0),
    ("nfet_01v8", "ss-40", 0.5, 0.55, 2.0),
    ("pfet_01v8", "tt27", 1.0, 0.55, 0.5),
    ("pfet_01v8", "ss-40", 1.0, 0.55, 0.5),
    ("nfet_01v8_lvt", "ss125", 0.75, 0.55, 0.5),
    ("pfet_01v8_lvt", "ff125", 0.5, 0.55, 0.5),
]


@pytest.mark.parametrize("name, pair, l_um, vds, density", DIRECT_POINTS)
def test_lookup_matches_direct_operating_point(tmp_path, name, pair, l_um, vds, density):
    print(f"looking {name} {pair} up at L = {l_um} um, VDS = {vds} V, {density} uA/um")
    point = built_table(name, pair).lookup(l_um * 1e-6, vds, density)

    # Simulate 20 um in four fingers at the same density
    width = 20.0
    print("running the same point directly in ngspice")
    direct = run_case(tmp_path, "device_op.sp", **device_values(name, pair, l_um, vds, density, width, 4))
    assert direct["id"] == pytest.approx(density * width * 1e-6, rel=1e-3, abs=0)
    width_m = width * 1e-6
    checks = {
        "gm": (point.gm_w * width_m, direct["gm"]),
        "gds": (point.gds_w * width_m, direct["gds"]),
        "cgg": (point.cgg_w * width_m, direct["cgg"]),
        "cdd": (point.cdd_w * width_m, direct["cdd"]),
        "css": (point.css_w * width_m, direct["css"]),
    }
    for label, (table_value, direct_value) in checks.items():
        print(f"  {label}: table {table_value:.4g}, direct {direct_value:.4g}")
        assert table_value == pytest.approx(direct_value, rel=0.02, abs=0), label
    assert point.vgs == pytest.approx(direct["vgs"], abs=2e-3)
    assert point.vth == pytest.approx(direct["vth"], abs=2e-3)
    assert point.vdsat == pytest.approx(direct["vdsat"], rel=0.02, abs=0)


# Body effect between the tables' VSB points

@pytest.mark.parametrize("name, pair, l_um, vds, density, vsb", [
    ("nfet_01v8", "tt27", 4.0, 0.6, 0.0466, 0.054),
    ("nfet_01v8", "ss125", 0.75, 0.6, 0.5, 0.15),
    ("pfet_01v8", "tt27", 0.5, 0.75, 0.32, 0.1),
])
def test_lookup_between_vsb_points_matches_direct_operating_point(tmp_path, name, pair, l_um, vds, density, vsb):
    point = built_table(name, pair).lookup(l_um * 1e-6, vds, density, vsb)
    print(f"running {name} {pair} at VSB = {vsb} V directly in ngspice")
    direct = run_case(tmp_path, "device_op.sp", **device_values(name, pair, l_um, vds, density, 20.0, 4, vsb))
    print(f"  vgs: table {point.vgs:.4f} V, direct {direct['vgs']:.4f} V")

    # Hold VGS within 1.5 mV, which straight-line interpolation in VSB misses by 2 to 3 mV
    assert point.vgs == pytest.approx(direct["vgs"], abs=1.5e-3)


# Noise of the review's weak-inversion sink (finding R1)

def test_drain_noise_of_review_sink(tmp_path):
    current, width = 77e-6, 80.0
    point = built_table("nfet_01v8", "tt27").lookup(1e-6, 0.3, current / (width * 1e-6))
    width_m = width * 1e-6
    noise = point.noise_sid_w[1e5] * width_m
    ratio = noise / thermal(point.gm_w * width_m, 27)
    print(f"table: {noise:.3g} A^2/Hz at 100 kHz, {ratio:.1f} times 4kT(2/3)gm")

    # Hold the table to the review's figures and to a direct .noise run
    assert noise == pytest.approx(3.8e-22, rel=0.10, abs=0)
    assert ratio == pytest.approx(26, rel=0.15, abs=0)
    direct = run_case(tmp_path, "device_noise.sp", **device_values("nfet_01v8", "tt27", 1.0, 0.3, current / width_m,
                                                                   width, 16))
    print(f"direct: {direct['sid_100k']:.3g} A^2/Hz at 100 kHz, {direct['sid_1k']:.3g} at 1 kHz")
    assert noise == pytest.approx(direct["sid_100k"], rel=0.10, abs=0)
    assert point.noise_sid_w[1e3] * width_m == pytest.approx(direct["sid_1k"], rel=0.10, abs=0)


def test_tolerances_catch_a_factor_of_two():
    # Give every approx abs=0, because its default absolute margin of 1e-12 swallows noise and capacitance
    assert not 2 * 3.8e-22 == pytest.approx(3.8e-22, rel=0.10, abs=0)
    assert not 26 / 2 == pytest.approx(26, rel=0.15, abs=0)
    assert not 1.03e-13 == pytest.approx(1e-13, rel=0.02, abs=0)
    assert 1.01e-13 == pytest.approx(1e-13, rel=0.02, abs=0)


# Non-monotonic pfet gm/ID at ss -40 C (finding R8)

def test_density_lookup_finds_the_right_vsg_where_gm_id_repeats(tmp_path):
    table = built_table("pfet_01v8", "ss-40")
    data = table.data
    length = list(np.round(data["l"] * 1e6, 3)).index(1.0)
    column = int(np.argmin(np.abs(data["vds"] - 0.9)))
    gm_id = data["gm_id"][length, 0, column].astype(float)
    vsg = data["vgs"]

    # Find every VSG where gm/ID passes 21 /V
    above = gm_id - 21 > 0
    crossings = [index for index in range(1, vsg.size) if above[index] != above[index - 1]]
    print(f"gm/ID = 21 /V at VSG {[round(float(vsg[index]), 2) for index in crossings]}")
    assert len(crossings) == 3

    # Look the third crossing up by its density and hold it to a direct sweep
    density = float(data["id_w"][length, 0, column][crossings[2]])
    point = table.lookup(1e-6, 0.9, density)
    direct = run_case(tmp_path, "device_op.sp", **device_values("pfet_01v8", "ss-40", 1.0, 0.9, density, 20.0, 4))
    print(f"{density:.3g} uA/um: table VSG {point.vgs:.4f} V, direct {direct['vgs']:.4f} V")
    assert point.vgs == pytest.approx(direct["vgs"], abs=2e-3)
    for other in crossings[:2]:
        assert abs(point.vgs - vsg[other]) > 0.04


# Saved quantities survive every reset (plan review, case T5)

@pytest.mark.parametrize("pair", list(tables.PAIRS))
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_no_slice_is_constant_along_vgs(name, pair):
    data = built_table(name, pair).data
    print(f"checking {name} {pair} for constant slices")
    for key in ("id_w", "gm_id", "cgg_w"):
        spread = np.ptp(data[key].astype(float), axis=-1)
        assert np.all(spread > 0), f"{key} is constant along VGS somewhere"
    for index in range(1, data["l"].size):
        assert not np.allclose(data["id_w"][index], data["id_w"][index - 1]), f"L slices {index - 1} and {index} equal"


@pytest.mark.parametrize("pair", list(tables.PAIRS))
@pytest.mark.parametrize("name", list(tables.DEVICES))
def test_plot_drawn(name, pair):
    plot = tables.table_path(name, pair, TABLES).with_suffix(".png")
    assert plot.is_file() and plot.read_bytes()[:4] == b"\x89PNG"


# Lookup limits

# Noise biases start above the leakage at VGS = 0

def synthetic_densities(leakage):
    """Return table arrays whose ID/W rises exponentially from the given leakage at VGS = 0."""
    shape = (1, len(tables.VSB_VALUES), tables.VDS_GRID.size, tables.VGS_GRID.size)
    curve = leakage * np.exp(tables.VGS_GRID / 0.08)
    return {"id_w": np.broadcast_to(curve, shape).copy()}


@pytest.mark.parametrize("leakage, first", [(0.001, tables.DENSITY_FLOOR * 0.99), (0.05, 0.05 * 1.05 * 0.99)])
def test_noise_biases_start_above_the_leakage(leakage, first):
    print(f"picking noise biases over a curve that leaks {leakage} uA/um at VGS = 0")
    (length, vgs), = tables.noise_biases(synthetic_densities(leakage), [1.0])
    found = leakage * np.exp(vgs[0] / 0.08)
    print(f"  first bias at VGS = {vgs[0]:.4f} V, {found:.4g} uA/um against {first:.4g}")
    assert len(vgs) == tables.NOISE_DENSITIES
    assert vgs[0] > 0
    assert found == pytest.approx(first, rel=1e-3)


def test_density_floor():
    table = built_table("nfet_01v8", "tt27")
    table.lookup(1e-6, 0.6, 0.0201)
    with pytest.raises(TableError, match="below the floor of 0.02 uA/um"):
        table.lookup(1e-6, 0.6, 0.0199)


def test_density_above_the_table():
    table = built_table("nfet_01v8", "tt27")
    top = float(table.data["id_w"][-1, 0, 0, -1])
    table.lookup(8e-6, 0.02, top * 0.999)
    with pytest.raises(TableError, match="above the table's top"):
        table.lookup(8e-6, 0.02, top * 1.001)


@pytest.mark.parametrize("l_um, vds, vsb, message", [
    (0.149, 0.6, 0.0, "L of 0.149 um is outside"),
    (8.01, 0.6, 0.0, "L of 8.01 um is outside"),
    (1.0, 0.019, 0.0, "VDS of 0.019 V is outside"),
    (1.0, 1.81, 0.0, "VDS of 1.81 V is outside"),
    (1.0, 0.6, -0.01, "VSB of -0.01 V is outside"),
    (1.0, 0.6, 0.41, "VSB of 0.41 V is outside"),
])
def test_point_outside_the_table(l_um, vds, vsb, message):
    with pytest.raises(TableError, match=message):
        built_table("pfet_01v8", "tt27").lookup(l_um * 1e-6, vds, 1.0, vsb)


@pytest.mark.parametrize("l_um, vds, vsb", [(0.15, 0.6, 0.0), (8.0, 0.6, 0.0), (1.0, 0.02, 0.0),
                                             (1.0, 1.8, 0.0), (1.0, 0.6, 0.4)])
def test_point_on_the_table_edge(l_um, vds, vsb):
    point = built_table("pfet_01v8", "tt27").lookup(l_um * 1e-6, vds, 1.0, vsb)
    assert point.gm_id > 0


def test_lookup_on_the_grid_returns_the_stored_value():
    table = built_table("nfet_01v8", "tt27")
    data = table.data
    length, column, row = 6, 44, 70
    density = float(data["id_w"][length, 0, column, row])
    point = table.lookup(float(data["l"][length]), float(data["vds"][column]), density)
    assert point.vgs == pytest.approx(data["vgs"][row], abs=1e-6)
    assert point.gm_id == pytest.approx(float(data["gm_id"][length, 0, column, row]), rel=1e-5, abs=0)


def test_length_between_rows_lies_between_its_neighbours():
    table = built_table("nfet_01v8", "tt27")
    short, middle, long = (table.lookup(l_um * 1e-6, 0.6, 1.0) for l_um in (0.5, 0.6, 0.75))
    for key in ("vgs", "gm_id", "gm_gds", "cgg_w"):
        low, high = sorted((getattr(short, key), getattr(long, key)))
        assert low < getattr(middle, key) < high, key


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1"])
def test_garbled_number(value):
    with pytest.raises(TableError, match="finite number"):
        built_table("nfet_01v8", "tt27").lookup(1e-6, value, 1.0)


# Names, kits and files

def test_wrong_kit_and_device():
    with pytest.raises(TableError, match="kit nokit has no tables"):
        tables.load_table("nfet_01v8", "tt27", TABLES, kit="nokit")
    with pytest.raises(TableError, match="unknown device nokit_fd_pr__nfet_01v8"):
        tables.load_table("nokit_fd_pr__nfet_01v8", "tt27", TABLES)
    with pytest.raises(TableError, match="unknown pair tt25"):
        tables.load_table("nfet_01v8", "tt25", TABLES)
    assert tables.device("sky130_fd_pr__pfet_01v8").name == "pfet_01v8"


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="not found: run msizer tables first"):
        tables.load_table("nfet_01v8", "tt27", tmp_path)


def test_garbled_table(tmp_path):
    path = tables.table_path("nfet_01v8", "tt27", tmp_path)
    path.write_bytes(os.urandom(4096))
    with pytest.raises(TableError, match="garbled"):
        tables.load_table("nfet_01v8", "tt27", tmp_path)

    # Drop one array from a good table
    good = built_table("nfet_01v8", "tt27")
    arrays = {key: value for key, value in good.data.items() if key != "gm_gds"}
    tables.save_table(path, good.meta, arrays, {})
    with pytest.raises(TableError, match="lacks gm_gds"):
        tables.load_table("nfet_01v8", "tt27", tmp_path)


def test_table_for_another_pair_is_refused(tmp_path):
    good = built_table("nfet_01v8", "tt27")
    tables.save_table(tables.table_path("nfet_01v8", "ss125", tmp_path), good.meta, good.data, {})
    with pytest.raises(TableError, match="built for pair tt27, not ss125"):
        tables.load_table("nfet_01v8", "ss125", tmp_path)


# Command line

def msizer(*words):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "milliamp_sizer.cli", *words], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def test_cli_lookup_prints_every_figure():
    result = msizer("lookup", "nfet_01v8", "--pair", "tt27", "--l", "1", "--vds", "0.6", "--id-per-w", "0.5")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for name in ("vgs", "gm/id", "gm/gds", "cgg/w", "cdd/w", "css/w", "sid/w at 1000 Hz", "sid/w at 100000 Hz",
                 "sid/w at 1e+06 Hz"):
        assert f"\n{name} = " in "\n" + result.stdout, name


@pytest.mark.parametrize("words, message", [
    (("--id-per-w", "0.0199"), "below the floor"),
    (("--l", "0.149"), "L of 0.149 um is outside"),
    (("--vds", "1.81"), "VDS of 1.81 V is outside"),
    (("--kit", "nokit"), "kit nokit has no tables"),
])
def test_cli_lookup_errors(words, message):
    base = {"--pair": "tt27", "--l": "1", "--vds": "0.6", "--id-per-w": "0.5"}
    options = dict(base, **dict(zip(words[::2], words[1::2])))
    result = msizer("lookup", "pfet_01v8", *[word for pair in options.items() for word in pair])
    assert result.returncode == 1
    assert message in result.stderr


# Raw files and noise logs

def write_raw(path, names, rows, flags="real"):
    header = (f"Title: test\nDate: today\nPlotname: DC transfer characteristic\nFlags: {flags}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.array(rows, dtype="<f8").tobytes())


def test_raw_reader(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["v(v-sweep)", "@m.xm1.m[gm]"], [[0.0, 1e-6], [0.1, 2e-6], [0.2, 4e-6]])
    vectors = tables.read_raw(path)
    assert list(vectors["@m.xm1.m[gm]"]) == [1e-6, 2e-6, 4e-6]


def test_raw_reader_refuses_bad_files(tmp_path):
    path = tmp_path / "bad.raw"
    with pytest.raises(TableError, match="cannot read"):
        tables.read_raw(path)
    write_raw(path, ["a", "b"], [[0.0, 1.0], [1.0, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(TableError, match="holds 3 values where its header promises 4"):
        tables.read_raw(path)
    path.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(16))
    with pytest.raises(TableError, match="garbled raw header"):
        tables.read_raw(path)
    path.write_text("just text\n")
    with pytest.raises(TableError, match="not an ngspice binary raw file"):
        tables.read_raw(path)
    write_raw(path, ["a"], [[0.0]], flags="complex")
    with pytest.raises(TableError, match="complex"):
        tables.read_raw(path)


def noise_log(lengths, drop=None, frequencies="1000 10000 100000 1e+06", garble=None):
    lines = []
    for length in lengths:
        for index in range(tables.NOISE_DENSITIES):
            if (length, index) == drop:
                continue
            values = "0.6 1e-6 2e-5 1e-20 1e-21 1e-22 1e-23"
            if (length, index) == garble:
                values = values.replace("1e-22", "1e-22x")
            lines.append(f'"noise_point {length:g} {index} {values}"')
            lines.append(f'"noise_frequency {frequencies}"')
    return "\n".join(lines)


def test_noise_log_parsing():
    array = tables._parse_noise(noise_log([0.15, 1.0]), [0.15, 1.0])
    assert array.shape == (2, tables.NOISE_DENSITIES, 7)
    with pytest.raises(TableError, match="lacks L = 1 um, density 3"):
        tables._parse_noise(noise_log([0.15, 1.0], drop=(1.0, 3)), [0.15, 1.0])
    with pytest.raises(TableError, match="unparsed noise line"):
        tables._parse_noise(noise_log([0.15], garble=(0.15, 2)), [0.15])
    with pytest.raises(TableError, match="reported frequencies"):
        tables._parse_noise(noise_log([0.15], frequencies="1000 10000 100000"), [0.15])


# Rebuilds

def test_rebuild_only_when_decks_or_models_change(tmp_path, monkeypatch):
    good = built_table("nfet_01v8", "tt27")
    stamp = tables.table_stamp("nfet_01v8", "tt27", tables.model_stamp(), tables.kit_folder())
    tables.save_table(tables.table_path("nfet_01v8", "tt27", tmp_path), dict(good.meta, stamp=stamp), good.data, {})

    def refuse(*args):
        raise RuntimeError("ngspice would run")

    monkeypatch.setattr(tables, "run_ngspice", refuse)
    messages = []
    tables.build_table("nfet_01v8", "tt27", folder=tmp_path, report=messages.append)
    assert "unchanged" in messages[-1]
    with pytest.raises(RuntimeError, match="ngspice would run"):
        tables.build_table("nfet_01v8", "tt27", folder=tmp_path, models_hash="another kit", report=messages.append)


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        tables.kit_folder()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TableError, match="kit is incomplete"):
        tables.kit_folder()
