# Cross-checks of the block's noise figures at tt

import math
from pathlib import Path

import numpy as np
import pytest

from milliamp_sizer import sim, spec

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "ota_fc" / "ota_fc.spice"
STEP = 200e-9
STOP = 1e-3
SEGMENT = 512
BAND = (50e3, 200e3)

TRNOISE_DECK = """ota_fc driven by transient noise of a known density
vdd vdd 0 {{vdd}}
vinp inp 0 dc {{vicm}} trnoise({amplitude:.6e} {step:g} 0 0)
xdut vdd 0 inp inn out ota_fc
vshift out inn {{vocm - vicm}}
.control
set rndseed=1
tran {step:g} {stop:g} 0 {step:g}
linearize v(out)
wrdata trnoise_out.txt v(out)
let points = length(time)
print points
.endc
.end
"""


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in spec.read_limits(ROOT / "signoff" / "ota_fc.limits.toml")[0] if corner.name == "tt")


@pytest.fixture(scope="module")
def noise_run(tt, tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} missing: run make netlist first"
    folder = tmp_path_factory.mktemp("noise")
    print("running the noise bench on the block at tt")
    found = sim.run_bench(ROOT / "benches" / "noise.sp", NETLIST, [tt], folder)["tt"]
    spectrum = np.loadtxt(folder / "noise-tt" / "noise_spectrum.txt")
    return found, spectrum


def test_integrated_noise_agrees_with_the_spectrum(noise_run):
    found, spectrum = noise_run
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    assert frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(1e6)

    # Integrate the spectrum by the trapezoid rule
    power = density ** 2
    integrated = math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))

    # Fit a/f + b through 10 Hz and 1 MHz and integrate it by hand from 1 Hz to 1 MHz
    low, high = (found["vn_10_nv"] * 1e-9) ** 2, (found["vn_1m_nv"] * 1e-9) ** 2
    flicker = (low - high) / (1 / 10 - 1 / 1e6)
    white = high - flicker / 1e6
    fitted = math.sqrt(flicker * math.log(1e6) + white * (1e6 - 1))
    print(f"ngspice {found['vn_int_uv']:.3f} uV, trapezoid {integrated * 1e6:.3f} uV, 1/f + white fit {fitted * 1e6:.3f} uV")
    assert found["vn_int_uv"] == pytest.approx(integrated * 1e6, rel=0.02, abs=0)
    assert found["vn_int_uv"] == pytest.approx(fitted * 1e6, rel=0.25, abs=0)


def welch(samples, step, segment):
    """Return the one-sided density (V^2/Hz) of a sampled signal, averaged over half-overlapping Hann segments."""
    window = np.hanning(segment)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    spectra = []
    for start in starts:
        piece = samples[start:start + segment]
        piece = (piece - piece.mean()) * window
        spectra.append(2 * step * np.abs(np.fft.rfft(piece)) ** 2 / np.sum(window ** 2))
    return np.fft.rfftfreq(segment, step), np.mean(spectra, axis=0)


def test_welch_reads_white_noise_of_a_known_density():
    generator = np.random.default_rng(1)
    density = 20e-9
    samples = generator.normal(0, density / math.sqrt(2 * STEP), 20000)
    frequency, power = welch(samples, STEP, SEGMENT)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    assert math.sqrt(power[band].mean()) == pytest.approx(density, rel=0.1, abs=0)


def test_transient_noise_agrees_with_the_100k_density(noise_run, tt, tmp_path):
    found, _ = noise_run
    density = found["vn_100k_nv"] * 1e-9

    # A trnoise source of rms a at steps of T has a one-sided density of 2 a^2 T
    amplitude = density / math.sqrt(2 * STEP)
    deck = tmp_path / "trnoise.sp"
    deck.write_text(TRNOISE_DECK.format(amplitude=amplitude, step=STEP, stop=STOP))
    print(f"running {STOP * 1e3:g} ms of transient noise of {density * 1e9:.2f} nV/rtHz at tt")
    sim.run_bench(deck, NETLIST, [tt], tmp_path)
    data = np.loadtxt(tmp_path / "trnoise-tt" / "trnoise_out.txt")
    frequency, power = welch(data[:, 1], STEP, SEGMENT)
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    measured = math.sqrt(power[band].mean())
    print(f"transient {measured * 1e9:.2f} nV/rtHz at OUT from 50 kHz to 200 kHz against {density * 1e9:.2f} from .noise")
    assert measured == pytest.approx(density, rel=0.2, abs=0)
