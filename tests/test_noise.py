# ------------------------------------------------------------------------------
# test_noise.py   known answers for the noise budget
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import loop, noise, params

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/model"))

import noise_budget  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 8e9
WIDE = np.logspace(3, 9, 6001)


def rms(variance):
    return math.sqrt(variance) / (2 * math.pi * CARRIER)


# ==============================================================================
# Known floor and known tone
# ==============================================================================

def test_floor_known():
    floor = 1e-13
    found = noise.jitter(noise.GRID, np.full(noise.GRID.size, floor), CARRIER)
    assert found == pytest.approx(rms(floor * (1e8 - 1e4)), rel=1e-9, abs=0)


def test_floor_band():
    floor = np.full(WIDE.size, 1e-13)
    narrow = noise.jitter(WIDE, floor, CARRIER, band=(1e4, 5e7))
    assert narrow == pytest.approx(rms(1e-13 * (5e7 - 1e4)), rel=1e-9, abs=0)
    assert noise.jitter(WIDE, floor, CARRIER) / narrow == pytest.approx(math.sqrt(2), rel=1e-3, abs=0)


def tone(offset, dbc, floor=1e-30):
    """A line of two sidebands at dbc each, 5% wide in log f, over a negligible floor."""
    width = 0.05
    shape = np.exp(-0.5 * (np.log(WIDE / offset) / width) ** 2)
    area = offset * width * math.sqrt(2 * math.pi) * math.exp(width ** 2 / 2)
    return floor + 2 * 10 ** (dbc / 10) * shape / area


@pytest.mark.parametrize("offset", [2e5, 7e7])
def test_tone_known(offset):
    found = noise.jitter(WIDE, tone(offset, -60), CARRIER)
    assert found == pytest.approx(rms(2e-6), rel=2e-3, abs=0)


@pytest.mark.parametrize("offset", [5e3, 2e8])
def test_tone_outside_band(offset):
    assert noise.jitter(WIDE, tone(offset, -60), CARRIER) < 1e-3 * rms(2e-6)


def test_tone_band_halved():
    assert noise.jitter(WIDE, tone(7e7, -60), CARRIER, band=(1e4, 5e7)) < 1e-3 * rms(2e-6)


def test_power_law_exact():
    density = 1e-2 / WIDE ** 2
    found = noise.integrate(WIDE[::500], density[::500])
    assert found == pytest.approx(1e-2 * (1 / 1e4 - 1 / 1e8), rel=1e-9, abs=0)


@pytest.mark.parametrize("band", [(1e2, 1e8), (1e4, 1e10)])
def test_band_outside_grid(band):
    with pytest.raises(ValueError):
        noise.integrate(noise.GRID, np.ones(noise.GRID.size), band)


def test_negative_density():
    density = np.full(noise.GRID.size, 1e-13)
    density[7] = -1e-13
    with pytest.raises(ValueError):
        noise.integrate(noise.GRID, density)


# ==============================================================================
# Sampled and folded noise
# ==============================================================================

def test_sampled_white():
    density = noise.sampled_white(4e-6, 250e6, WIDE[WIDE < 125e6])
    assert density[0] == pytest.approx(4e-6 / 125e6, abs=0)


def test_fold_white():
    """A flat density to 10 GHz, sampled at 250 MHz, lands flat at its whole power over 125 MHz."""
    frequency = np.logspace(2, 10, 801)
    folded = noise.fold(frequency, np.full(frequency.size, 1e-16), 250e6)
    assert np.median(folded) == pytest.approx(1e-16 * 1e10 / 125e6, rel=0.02, abs=0)


def test_fold_slow_noise_stays():
    """Noise far below the sampling rate keeps its place."""
    frequency = np.logspace(2, 10, 801)
    density = 1e-10 / frequency * (frequency < 1e6)
    folded = noise.fold(frequency, density, 250e6)
    assert folded[0] == pytest.approx(1e-14, rel=1e-6, abs=0)


def test_fold_needs_grid_below_nyquist():
    with pytest.raises(ValueError):
        noise.fold(WIDE, np.ones(WIDE.size), 100e6)


def test_reference_floor():
    values = {"ratio": 32}
    assert noise.reference_floor(values)[0] == pytest.approx(2e-15 * 1024, abs=0)


# ==============================================================================
# Loop shaping and filter
# ==============================================================================
KPD, KVCO, R1 = 20e-6, 300e6, 2e3


def first_order():
    """A loop of R1 alone: C1 shorts, C2 and C3 vanish, the pulse has no delay."""
    values = {name: 0.0 for name in params.NAMES}
    values.update(ref_period=4e-9, ratio=32, temp_c=27.0, pd_swing=0.5, pulse_a_start=0.0,
                  pulse_a_width=0.0, lf_r1=R1, lf_c1=1e3, lf_c2=1e-30, lf_r3=1e-6, lf_c3=1e-30,
                  pd_gain_45=KPD, pd_gain_50=KPD, pd_gain_55=KPD)
    for index, vctrl in enumerate(np.linspace(0.3, 0.9, 9)):
        values[f"osc_curve_v_{index}"] = vctrl
        values[f"osc_curve_f_{index}"] = 8e9 + KVCO * (vctrl - 0.6)
        values[f"osc_curve_swing_{index}"] = 0.5
    return values


def test_shaping_first_order():
    corner = KPD * R1 * KVCO
    frequency = np.array([1e5, corner / 3, corner, 3 * corner, 1e8])
    low_pass, high_pass = noise.shaping(first_order(), frequency)
    ratio = (frequency / corner) ** 2
    assert low_pass == pytest.approx(1 / (1 + ratio), rel=1e-6, abs=0)
    assert high_pass == pytest.approx(ratio / (1 + ratio), rel=1e-6, abs=0)


def test_output_densities_shape_each_source():
    values = first_order()
    corner = KPD * R1 * KVCO
    flat = np.ones(noise.GRID.size)
    out = noise.output_densities(values, {"input": flat}, oscillator=flat)
    at = np.argmin(np.abs(noise.GRID - corner))
    ratio = (noise.GRID[at] / corner) ** 2
    assert out["input"][at] == pytest.approx(1 / (1 + ratio), rel=1e-6, abs=0)
    assert out["oscillator"][at] == pytest.approx(ratio / (1 + ratio), rel=1e-6, abs=0)


def nodal(values, frequency):
    """vctrl per volt of R1's and of R3's noise source, by solving the two nodes directly."""
    s = 2j * np.pi * frequency
    r1, c1, c2, r3, c3 = (values[name] for name in ("lf_r1", "lf_c1", "lf_c2", "lf_r3", "lf_c3"))
    answers = []
    for e1, e3 in ((1, 0), (0, 1)):
        matrix = np.array([[s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / r3, -1 / r3],
                           [-1 / r3, 1 / r3 + s * c3]])
        drive = np.array([e1 / (r1 + 1 / (s * c1)) + e3 / r3, -e3 / r3])
        answers.append(np.linalg.solve(matrix, drive)[1])
    return answers


@pytest.mark.parametrize("frequency", [1e4, 1e6, 2e7, 1e8])
def test_filter_transfers(frequency):
    values = params.read(CASES / "model_typical.params")
    first, third = noise.filter_transfers(values, frequency)
    expected_first, expected_third = nodal(values, frequency)
    assert abs(first) == pytest.approx(abs(expected_first), rel=1e-9, abs=0)
    assert abs(third) == pytest.approx(abs(expected_third), rel=1e-9, abs=0)


def test_filter_noise_first_order():
    """R1 alone: 4kTR through Kvco/s and 1/(1 + L) is 4kTR (2 pi Kvco)^2 / (w^2 + wc^2)."""
    values = first_order()
    frequency = np.array([1e5, 1e7])
    found = noise.filter_noise(values, frequency)["filter_r1"]
    omega, crossover = 2 * np.pi * frequency, 2 * np.pi * KPD * R1 * KVCO
    expected = 4 * noise.BOLTZMANN * 300.15 * R1 * (2 * np.pi * KVCO) ** 2 / (omega ** 2 + crossover ** 2)
    assert found == pytest.approx(expected, rel=1e-6, abs=0)


# ==============================================================================
# Oscillator noise file
# ==============================================================================

def test_oscillator_file_known():
    offsets, density = noise.read_oscillator(CASES / "oscillator_noise.csv")
    found = noise.jitter(noise.GRID, noise.on_grid(offsets, density), CARRIER)
    assert found == pytest.approx(rms(1.261915e-11 * 1e12 * (1e-4 - 1e-8)), rel=1e-5, abs=0)


@pytest.mark.parametrize("name", ["missing.csv", "oscillator_noise_garbled.csv", "oscillator_noise_no_density.csv"])
def test_oscillator_file_rejected(name):
    with pytest.raises(ValueError):
        noise.read_oscillator(CASES / name)


def test_oscillator_file_short_span(tmp_path):
    lines = (CASES / "oscillator_noise.csv").read_text().splitlines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        noise.read_oscillator(path)


def test_oscillator_file_falling_offsets(tmp_path):
    lines = (CASES / "oscillator_noise.csv").read_text().splitlines()
    path = tmp_path / "falling.csv"
    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(ValueError):
        noise.read_oscillator(path)


# ==============================================================================
# ngspice noise plots
# ==============================================================================
# Two MOS devices and a resistor, typed in the ASCII raw form with round
# densities, so each group's sum of squares is known.
DEVICES_RAW = """Title: noise of a two-device case
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 10
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xsspd.x1.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xsspd.x1.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xsspd.x1.nsg13_lv_nmos_idid\tvoltage-density
\t5\tonoise_n.xbias.xmn1.nsg13_lv_nmos\tvoltage-density
\t6\tonoise_n.xbias.xmn1.nsg13_lv_nmos_idid\tvoltage-density
\t7\tonoise_rref\tvoltage-density
\t8\tonoise_rref_thermal\tvoltage-density
\t9\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0000000e+03
\t2.0000000e-09
\t3.0000000e-09
\t2.5000000e-09
\t1.6583124e-09
\t4.0000000e-09
\t4.0000000e-09
\t1.0000000e-09
\t1.0000000e-09
\t5.0990195e-09
 1\t1.0000000e+06
\t1.0000000e-09
\t1.5000000e-09
\t5.0000000e-10
\t1.4142136e-09
\t2.0000000e-09
\t2.0000000e-09
\t1.0000000e-09
\t1.0000000e-09
\t2.6925824e-09
"""


@pytest.fixture
def devices_raw(tmp_path):
    path = tmp_path / "noise_devices.raw"
    path.write_text(DEVICES_RAW)
    return path


def test_raw_groups(devices_raw):
    vectors = noise_budget.read_raw(devices_raw)
    found = noise_budget.grouped(vectors, {"pump": ("xsspd",), "bias": ("xbias",)})
    assert found["pump"] == pytest.approx([9e-18, 2.25e-18], rel=1e-6, abs=0)
    assert found["bias"] == pytest.approx([16e-18, 4e-18], rel=1e-6, abs=0)


def test_raw_device_outside_groups(devices_raw):
    vectors = noise_budget.read_raw(devices_raw)
    with pytest.raises(ValueError):
        noise_budget.grouped(vectors, {"pump": ("xsspd",)})


def test_raw_sum_mismatch(devices_raw):
    vectors = noise_budget.read_raw(devices_raw)
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    with pytest.raises(ValueError):
        noise_budget.grouped(vectors, {"pump": ("xsspd",), "bias": ("xbias",)})


def test_raw_truncated(tmp_path, devices_raw):
    text = devices_raw.read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(ValueError):
        noise_budget.read_raw(path)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_scale(order):
    """Slow noise is capped at the slew ratio, fast noise keeps the output slew."""
    slew_in, slew_out = 20e9, 40e9
    gain = np.array([400.0, 0.25])[::order]
    found = noise_budget.edge_scale(gain, slew_in, slew_out)[::order]
    assert found == pytest.approx([1 / (400 * slew_in ** 2), 1 / slew_out ** 2], abs=0)


# ==============================================================================
# Budget figures
# ==============================================================================

def flat_sources(level=1e-14):
    flat = np.full(noise.GRID.size, level)
    referred = {"sampler_ktc": flat, "reference_edge": flat, "reference_input": flat}
    pump = {"pump": flat * 1e-12, "bias": flat * 1e-14}
    return referred, pump, flat * 0


def test_no_oscillator_no_jitter():
    values = params.read(CASES / "model_typical.params")
    referred, pump, bias_edge = flat_sources()
    figures, _, _ = noise_budget.assemble(values, loop.operating_point(values), referred, pump, bias_edge, None)
    assert "jitter_ps" not in figures and "jitter_osc_ps" not in figures
    assert figures["jitter_sampler_ps"] > 0


def test_jitter_is_root_sum_of_groups():
    values = params.read(CASES / "model_typical.params")
    referred, pump, bias_edge = flat_sources()
    oscillator = noise.on_grid(*noise.read_oscillator(CASES / "oscillator_noise.csv"))
    figures, _, _ = noise_budget.assemble(values, loop.operating_point(values), referred, pump, bias_edge, oscillator)
    groups = [figures[f"jitter_{name}_ps"] for name in noise_budget.GROUPS]
    assert figures["jitter_ps"] == pytest.approx(noise.rss(groups), rel=1e-9, abs=0)
    assert figures["jitter_osc_ps"] > 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_duty(order):
    """The pump's share falls with K_PD, so the duty of the lowest K_PD is the worst."""
    values = params.read(CASES / "model_typical.params")
    gains = [values["pd_gain_50"] * 0.5, values["pd_gain_50"] * 1.02][::order]
    values["pd_gain_45"], values["pd_gain_55"] = gains
    referred, pump, bias_edge = flat_sources(1e-18)
    pump["pump"] = np.full(noise.GRID.size, 1e-20)
    _, _, duty = noise_budget.assemble(values, loop.operating_point(values), referred, pump, bias_edge, None)
    assert duty == (45 if order == 1 else 55)
