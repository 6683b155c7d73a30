# Bench tests on stand-in circuits

import math
from pathlib import Path

import pytest

from milliamp_sizer import sim, spec
from milliamp_sizer.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TAU = 2e-6
RAMP = 1e-6
STEP = 200e-9
SLACK = 20e-9
DRAW = 100e-6
CHARGE = 2e6
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0] if corner.name == "tt")


def test_startup_bench_reads_a_known_rc(tt, tmp_path):
    print("running the start-up bench on an RC stand-in at tt")
    found = sim.run_bench(ROOT / "benches" / "startup.sp", CASES / "startup_standin.sp", [tt], tmp_path)["tt"]
    print(found)
    assert "IC on non-existent node" not in (tmp_path / "startup-tt" / "startup.log").read_text()

    # Hand calculation: the supply current is G VN + (VDD - VN) / R, so it is within 5 % once VDD - VN falls
    # to a fraction f = 0.05 G / (G - 1 / R) of VDD. A charging RC reaches that tau ln(1 / f) after a step,
    # and tau ln((tau / T) (exp(T / tau) - 1) / f) after the start of a linear ramp of T.
    # The bench reads the first sample back inside the band, so up to one 200 ns step late, and the
    # integration of the RC moves the crossing by a few ns.
    fraction = 0.05 * DRAW / (DRAW - 1 / CHARGE)
    zero = TAU * math.log(1 / fraction)
    fast = TAU * math.log((TAU / RAMP) * math.expm1(RAMP / TAU) / fraction) - RAMP
    for name, expected in (("settle_zero_us", zero), ("settle_fast_us", fast)):
        assert (expected - SLACK) * 1e6 <= found[name] <= (expected + STEP + SLACK) * 1e6, name
    assert found["settle_slow_us"] == 0
    assert found["run_idd_ua"] == pytest.approx(DRAW * tt.vdd * 1e6, rel=1e-3, abs=0)
    assert found["out_error_mv"] == pytest.approx(0, abs=1e-6)


def test_startup_bench_reaches_inner_nets_of_a_flat_netlist(tt, tmp_path):
    # Hold the flat stand-in's VN at zero through the bench's hierarchical .ic, as on the schematic
    print("running the start-up bench on a flat RC stand-in at tt")
    flat = CASES / "startup_standin_flat.sp"
    assert sim.is_flat(flat) and not sim.is_flat(CASES / "startup_standin.sp")
    found = sim.run_bench(ROOT / "benches" / "startup.sp", flat, [tt], tmp_path)["tt"]
    print(found)
    log = (tmp_path / "startup-tt" / "startup.log").read_text()
    assert "IC on non-existent node" not in log
    fraction = 0.05 * DRAW / (DRAW - 1 / CHARGE)
    zero = TAU * math.log(1 / fraction)
    assert (zero - SLACK) * 1e6 <= found["settle_zero_us"] <= (zero + STEP + SLACK) * 1e6


def test_flat_probes_join_every_inner_level():
    for text, expected in (("v(xzero.xbias.vn)", "v(xzero.xbias_vn)"), ("v(xzero.vp)", "v(xzero.vp)"),
                           ("V( xdut.x1.x2.n )", "V( xdut.x1_x2_n )"), ("v(out)", "v(out)"),
                           ("i(vzero)", "i(vzero)")):
        assert sim.flat_probes(text) == expected, text


def test_startup_bench_reads_a_dead_block_as_never_settled(tt, tmp_path):
    dead = tmp_path / "dead.sp"
    dead.write_text((CASES / "startup_standin.sp").read_text().replace("rcharge VDD VN 2meg", "rcharge VDD VN 2g"))
    found = sim.run_bench(ROOT / "benches" / "startup.sp", dead, [tt], tmp_path)["tt"]
    print(found)
    assert found["settle_zero_us"] > 1e5 and found["settle_fast_us"] > 1e5 and found["settle_slow_us"] > 1e5


def test_bounds_just_either_side():
    results = {"ss_cold": {"settle_zero_us": 20.0, "run_idd_ua": 50.0}, "tt": {"settle_zero_us": 19.0, "run_idd_ua": 60.0}}
    assert sim.missed_bounds(results, {"settle_zero_us": ("max", 20.0), "run_idd_ua": ("min", 50.0)}) == []
    missed = sim.missed_bounds(results, {"settle_zero_us": ("max", 19.999), "run_idd_ua": ("min", 50.001)})
    assert missed == ["settle_zero_us = 20 at ss_cold, over 19.999", "run_idd_ua = 50 at ss_cold, under 50.001"]
    assert sim.missed_bounds({"tt": {}}, {"settle_zero_us": ("max", 20.0)}) == ["settle_zero_us at tt: not printed"]
    assert sim.missed_bounds({"tt": {"x": math.nan}}, {"x": ("max", 1.0)}) == ["x = nan at tt, over 1"]


def test_bench_without_title_or_figures_fails(tt, tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("\n")
    with pytest.raises(SimError, match="no title line"):
        sim.bench_deck(empty, CASES / "startup_standin.sp", tt)
    silent = tmp_path / "silent.sp"
    silent.write_text("silent bench\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimError, match="printed no figure"):
        sim.run_bench(silent, CASES / "startup_standin.sp", [tt], tmp_path)


def test_failing_run_fails(tt, tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("broken bench\nx1 a b nothing_here\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(SimError):
        sim.run_bench(broken, CASES / "startup_standin.sp", [tt], tmp_path)


# Benches of the specification's rows on stand-ins with known answers

def bench(name, standin, corner, folder):
    found = sim.run_bench(ROOT / "benches" / f"{name}.sp", CASES / standin, [corner], folder)[corner.name]
    print(f"{name} on {standin}: {found}")
    return found


def test_loop_bench_reads_a_two_pole_amplifier(tt, tmp_path):
    gain, first, second = 10 ** (70 / 20), 10e3, 60e6

    def magnitude(frequency):
        return gain / math.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))

    # Solve the unity crossing by bisection in log frequency
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))
    print(f"analytic: {20 * math.log10(magnitude(10)):.3f} dB, {unity / 1e6:.3f} MHz, {margin:.2f} deg")

    found = bench("loop", "loop_standin.sp", tt, tmp_path)
    assert found["gain_db"] == pytest.approx(20 * math.log10(magnitude(10)), rel=0.01, abs=0)
    assert found["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01, abs=0)
    assert found["pm_deg"] == pytest.approx(margin, rel=0.01, abs=0)


def test_swing_bench_reads_a_soft_clip(tt, tmp_path):
    half_window = 0.55 / math.sqrt(2)
    found = bench("swing", "swing_standin.sp", tt, tmp_path)
    assert found["swing_v"] == pytest.approx(2 * half_window, rel=0.01, abs=0)
    assert found["swing_low_v"] == pytest.approx(0.95 - half_window, abs=0.005)
    assert found["swing_high_v"] == pytest.approx(0.95 + half_window, abs=0.005)
    assert found["peak_gain_db"] == pytest.approx(60, abs=0.1)


def test_swing_bench_prints_no_swing_when_the_gain_never_falls(tt, tmp_path):
    with pytest.raises(SimError, match="printed no figure"):
        bench("swing", "swing_unbounded.sp", tt, tmp_path)
    assert "gain stays above half its peak" in (tmp_path / "swing-tt" / "swing.log").read_text()


def window_standin(outer, x):
    """Return OUT and the gain of the swing_window stand-in at INP - INN = x."""
    half, width = 0.5e-3, 10e-6
    out = 0.95 + outer * x + (1000 - outer) * width / 2 * (math.log(math.cosh((x + half) / width))
                                                           - math.log(math.cosh((x - half) / width)))
    gain = outer + (1000 - outer) / 2 * (math.tanh((x + half) / width) - math.tanh((x - half) / width))
    return out, gain


@pytest.mark.parametrize("outer", (490, 510))
def test_swing_bench_edges_just_either_side_of_half_gain(tt, tmp_path, outer):
    standin = tmp_path / "swing_window.sp"
    standin.write_text((CASES / "swing_window.sp").read_text().replace("OUTER", str(outer)))
    print(f"running the swing bench on a gain of 1000 inside about 0.45 V to 1.45 V and {outer} outside")
    if outer > 500:
        with pytest.raises(SimError, match="printed no figure"):
            sim.run_bench(ROOT / "benches" / "swing.sp", standin, [tt], tmp_path)
        return
    found = sim.run_bench(ROOT / "benches" / "swing.sp", standin, [tt], tmp_path)["tt"]
    print(found)

    # Find by hand where the gain falls to half its peak of 1000, by bisection on x past each side
    edges = []
    for sign in (-1, 1):
        inside, outside = 0.0, sign * 1e-3
        for _ in range(60):
            middle = (inside + outside) / 2
            inside, outside = (middle, outside) if window_standin(outer, middle)[1] > 500 else (inside, middle)
        edges.append(window_standin(outer, inside)[0])
    print(f"by hand: edges at {edges[0]:.5f} V and {edges[1]:.5f} V")
    assert found["swing_low_v"] == pytest.approx(edges[0], abs=0.001)
    assert found["swing_high_v"] == pytest.approx(edges[1], abs=0.001)
    assert found["swing_v"] == pytest.approx(edges[1] - edges[0], abs=0.002)
    assert found["peak_gain_db"] == pytest.approx(60, abs=0.01)


def test_swing_bench_tolerances_are_tight_enough(tt, tmp_path):
    netlist = ROOT / "build" / "ota_fc" / "ota_fc.spice"
    deck = (ROOT / "benches" / "swing.sp").read_text()
    tight = deck.replace("reltol=1e-6 vntol=1e-9 abstol=1e-14", "reltol=1e-7 vntol=1e-10 abstol=1e-15")
    tight = tight.replace("tran 1u 2m", "tran 0.25u 2m")
    assert tight.count("1e-7") == 1 and "0.25u" in tight
    (tmp_path / "tight.sp").write_text(tight)
    found = {}
    for name, path in (("bench", ROOT / "benches" / "swing.sp"), ("tight", tmp_path / "tight.sp")):
        print(f"running the swing bench on the block at tt, {name} tolerances")
        found[name] = sim.run_bench(path, netlist, [tt], tmp_path / name)["tt"]
        print(found[name])
    for edge in ("swing_low_v", "swing_high_v"):
        assert found["bench"][edge] == pytest.approx(found["tight"][edge], abs=0.5e-3)
    assert found["bench"]["peak_gain_db"] == pytest.approx(found["tight"]["peak_gain_db"], abs=0.01)


def test_slew_bench_reads_current_over_capacitance(tt, tmp_path):
    found = bench("slew", "slew_standin.sp", tt, tmp_path)
    assert found["slew_vus"] == pytest.approx(100e-6 / 2e-12 / 1e6, rel=0.01, abs=0)
    assert found["slew_rise_vus"] == pytest.approx(found["slew_fall_vus"], rel=0.01, abs=0)


def test_noise_bench_reads_the_thermal_noise_of_a_resistor(tt, tmp_path):
    density = math.sqrt(4 * BOLTZMANN * (tt.temp + 273.15) * 10e3)
    found = bench("noise", "noise_standin.sp", tt, tmp_path)
    assert found["vn_100k_nv"] == pytest.approx(density * 1e9, rel=0.01, abs=0)
    assert found["vn_10_nv"] == pytest.approx(density * 1e9, rel=0.01, abs=0)
    assert found["vn_int_uv"] == pytest.approx(density * math.sqrt(1e6 - 1) * 1e6, rel=0.01, abs=0)


def test_dc_bench_reads_the_supply_current(tt, tmp_path):
    found = bench("dc", "dc_standin.sp", tt, tmp_path)
    assert found["idd_ua"] == pytest.approx(tt.vdd / 10e3 * 1e6, rel=1e-3, abs=0)


def test_supply_bench_refers_ripple_to_the_input(tt, tmp_path):
    found = bench("supply", "supply_standin.sp", tt, tmp_path)
    assert found["psrr_1m_db"] == pytest.approx(100, abs=0.1)
    assert found["cmrr_1m_db"] == pytest.approx(80, abs=0.1)


def test_offset_bench_reads_a_known_offset(tt, tmp_path):
    found = bench("offset", "offset_standin.sp", tt, tmp_path)
    assert found["vos_mv"] == pytest.approx(2.0, rel=0.001, abs=0)
