# ------------------------------------------------------------------------------
# test_phase_noise.py   known answers for the oscillator phase noise
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.common import KIT, PDK_ROOT
from benches.model import oscillator_noise
from meas import phase_noise
from meas.crossing import rising_crossings

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 125e-12
BOLTZMANN = 1.380649e-23


# ==============================================================================
# Phase step of each kick
# ==============================================================================

def kicked_sine(jumps, drift=0.0):
    """Sampled sine whose phase jumps by each of `jumps` at the kick times, then drifts."""
    kicks = (8.3 + 12 * np.arange(len(jumps))) * PERIOD
    t = np.arange(0, kicks[-1] + 14 * PERIOD, 0.5e-12)
    phase = 2 * np.pi * t / PERIOD
    for kick, jump in zip(kicks, jumps):
        later = t > kick
        phase[later] += jump + drift * (t[later] - kick) / PERIOD
    return t, np.sin(phase), kicks


@pytest.mark.parametrize("sign", (1, -1))
def test_kick_steps_known_jump(sign):
    jumps = sign * np.array([0.010, 0.004, -0.006])
    t, v, kicks = kicked_sine(jumps)
    steps, phases, periods = phase_noise.kick_steps(rising_crossings(t, v), kicks, 5, 5, 5)
    assert steps == pytest.approx(jumps, abs=2e-5)
    # each kick lands later in the cycle by the jumps before it
    assert phases == pytest.approx(2 * np.pi * 0.3 + np.concatenate([[0], np.cumsum(jumps[:-1])]), abs=1e-4)
    assert periods == pytest.approx(np.full(3, PERIOD), rel=1e-4)


def test_kick_steps_leave_out_a_slow_drift():
    t, v, kicks = kicked_sine([0.01, -0.01], drift=2e-4)
    steps, _, _ = phase_noise.kick_steps(rising_crossings(t, v), kicks, 5, 5, 5)
    assert steps == pytest.approx([0.01, -0.01], abs=2e-5)


def test_kick_steps_reject_crowded_kicks():
    t, v, kicks = kicked_sine([0.01, 0.01])
    with pytest.raises(ValueError, match="too closely"):
        phase_noise.kick_steps(rising_crossings(t, v), kicks, 8, 6, 5)


def test_kick_steps_reject_missing_crossings():
    t, v, kicks = kicked_sine([0.01])
    with pytest.raises(ValueError, match="lacks crossings"):
        phase_noise.kick_steps(rising_crossings(t, v), kicks, 5, 5, 12)


# ==============================================================================
# Impulse sensitivity function
# ==============================================================================

def test_isf_figures_known():
    x = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    coefficients = phase_noise.fourier_fit(x, 0.2 + np.cos(x) - 0.5 * np.sin(2 * x), 4)
    mean, rms = phase_noise.isf_figures(coefficients)
    assert mean == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.5 + 0.125), rel=1e-9)
    assert phase_noise.fourier_value(coefficients, [0.0]) == pytest.approx([1.2])


def test_fourier_fit_needs_samples():
    with pytest.raises(ValueError):
        phase_noise.fourier_fit(np.arange(8.0), np.ones(8), 6)


# ==============================================================================
# Phase noise
# ==============================================================================

def test_white_phase_noise_known():
    # Gamma = cos x over q_max, white density d: S_phi = 0.5 (1/q)^2 d / (2 pi f)^2
    x = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    q_max, density = 0.6e-12, 1e-22
    offsets = np.array([1e6, 2e6])
    s_phi = phase_noise.white_phase_noise(offsets, np.cos(x) / q_max, np.full(64, density))
    expected = 0.5 * density / q_max ** 2 / (2 * np.pi * offsets) ** 2
    assert s_phi == pytest.approx(expected, rel=1e-9)
    assert s_phi[0] / s_phi[1] == pytest.approx(4.0)


def test_single_sideband_known():
    assert phase_noise.single_sideband_dbc([2e-10]) == pytest.approx([-100.0])
    with pytest.raises(ValueError):
        phase_noise.single_sideband_dbc([0.0])


@pytest.mark.parametrize("shift", (0.3, -0.3))
def test_flicker_phase_noise_known(shift):
    # a square-wave share at `shift` from a cosine ISF leaves a mean of -(2/pi) sin(shift)
    x = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    offsets = np.array([1e5, 1e6])
    amplitude = 1e-10 * np.sqrt(1e5 / offsets)
    source = np.sign(np.sin(x - shift))[:, None] * amplitude[None, :]
    s_phi = phase_noise.flicker_phase_noise(offsets, np.cos(x), source[None])
    mean = -2 / np.pi * np.sin(shift)
    assert s_phi == pytest.approx((mean * amplitude) ** 2 / (2 * np.pi * offsets) ** 2, rel=2e-3)
    assert s_phi[0] / s_phi[1] == pytest.approx(1000.0, rel=1e-6)


def test_flicker_phase_noise_cancels_in_quadrature():
    x = np.linspace(0, 2 * np.pi, 512, endpoint=False) + np.pi / 512
    source = np.sign(np.sin(x))[None, :, None] * np.ones((1, 1, 2))
    s_phi = phase_noise.flicker_phase_noise(np.array([1e5, 1e6]), np.cos(x), source)
    assert np.all(s_phi < 1e-30)


def test_flicker_phase_noise_rejects_wrong_shape():
    with pytest.raises(ValueError):
        phase_noise.flicker_phase_noise(np.array([1e5]), np.ones(8), np.ones((1, 7, 1)))


@pytest.mark.parametrize("corner", (3e5, 3e3, 3e8))
def test_corner_frequency_known(corner):
    offsets = np.logspace(4, 8, 81)
    white = 1e-8 / offsets ** 2
    assert phase_noise.corner_frequency(offsets, white, white * corner / offsets) == pytest.approx(corner, rel=1e-6)


def test_corner_frequency_needs_flicker():
    offsets = np.logspace(4, 8, 5)
    with pytest.raises(ValueError):
        phase_noise.corner_frequency(offsets, np.ones(5), np.zeros(5))


# ==============================================================================
# Noise output of ngspice
# ==============================================================================

@pytest.fixture(scope="module")
def mos_raw(tmp_path_factory):
    """noise_mos.raw, written by ngspice from its deck in a fresh folder."""
    folder = tmp_path_factory.mktemp("noise_mos")
    shutil.copy(CASES / "noise_mos.sp", folder)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "noise_mos.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "noise_mos.raw"


def test_read_raw_known(mos_raw):
    plot = phase_noise.read_raw(mos_raw)[0]
    assert plot["frequency"] == pytest.approx([1e4, 1e5, 1e6])

    # rref sits alone on its node, so its density is sqrt(4kTR) at 27 C
    thermal = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3)
    assert plot["onoise_rref"] == pytest.approx(np.full(3, thermal), rel=1e-5)

    # the kit's MOS has two generators named flicker, and the second falls as f^-1/2
    assert "onoise_n.xm.nsg13_lv_nmos_flicker" in plot
    flicker = plot["onoise_n.xm.nsg13_lv_nmos_flicker#2"]
    assert flicker[0] / flicker[1] == pytest.approx(math.sqrt(10), rel=1e-6)
    assert flicker[0] / flicker[2] == pytest.approx(10, rel=1e-6)

    mos = sum(value ** 2 for name, value in plot.items() if name.startswith("onoise_n.xm.nsg13_lv_nmos_"))
    assert mos == pytest.approx(plot["onoise_n.xm.nsg13_lv_nmos"] ** 2, rel=1e-6)
    devices = sum(plot[name] ** 2 for name in ("onoise_n.xm.nsg13_lv_nmos", "onoise_rload", "onoise_rref"))
    assert devices == pytest.approx(plot["onoise_spectrum"] ** 2, rel=1e-6)


def test_read_raw_rejects_truncated(tmp_path, mos_raw):
    text = mos_raw.read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(ValueError):
        phase_noise.read_raw(path)


def test_read_raw_rejects_garbled(tmp_path, mos_raw):
    lines = mos_raw.read_text().splitlines()
    value = lines.index("Values:") + 5
    lines[value] = lines[value].replace("e-", "x-", 1)
    assert "x-" in lines[value]
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        phase_noise.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(OSError):
        phase_noise.read_raw(tmp_path / "none.raw")


# ==============================================================================
# Bench parts
# ==============================================================================

def test_coil_inductance_known():
    text = (Path(__file__).resolve().parents[1] / "cells/coil.spice").read_text()
    assert oscillator_noise.coil_inductance(text) == pytest.approx(0.55e-9, rel=1e-3)


def test_share_signs_follow_the_bases():
    t = np.linspace(0, PERIOD, 101)
    data = {"time": t, "v(xvco.basep)": 0.9 + 0.2 * np.sin(2 * np.pi * t / PERIOD + 0.1),
            "v(xvco.basen)": 0.9 - 0.2 * np.sin(2 * np.pi * t / PERIOD + 0.1)}
    moments = np.array([0.1, 0.45, 0.55, 0.9]) * PERIOD
    signs = oscillator_noise.share_signs(data, moments)
    assert list(signs["t"]) == [1.0, 1.0, -1.0, -1.0]
    assert list(signs["p"]) == [1.0] * 4 and list(signs["n"]) == [-1.0] * 4


def test_share_signs_need_a_crossing():
    t = np.linspace(0, PERIOD, 11)
    data = {"time": t, "v(xvco.basep)": np.full(11, 1.0), "v(xvco.basen)": np.full(11, 0.9)}
    with pytest.raises(ValueError):
        oscillator_noise.share_signs(data, t[:4])


def noise_table(carrier=8e9, total_scale=1.0):
    frequency = np.array([8e3, 1e6, 1e8, carrier])
    flicker = 1e-10 * np.sqrt(8e3 / frequency)
    thermal = np.full(4, 2e-12)
    return {"frequency": frequency,
            "onoise_q.xvco.xq1.qnpn13g2": np.sqrt(flicker ** 2 + thermal ** 2),
            "onoise_q.xvco.xq1.qnpn13g2_1overfbe": flicker,
            "onoise_q.xvco.xq1.qnpn13g2_ic": thermal,
            "onoise_r.xcoil.r1": thermal,
            "onoise_spectrum": total_scale * np.sqrt(flicker ** 2 + 2 * thermal ** 2)}


def test_instant_noise_groups_and_patterns():
    offsets = np.array([1e4, 1e6])
    white, amplitudes, names, patterns = oscillator_noise.instant_noise([noise_table()], offsets)
    assert white["pair"] == pytest.approx([4e-24])
    assert white["coil"] == pytest.approx([4e-24])
    assert names == ["onoise_q.xvco.xq1.qnpn13g2_1overfbe"] and patterns == ["p"]
    assert amplitudes[0, 0] == pytest.approx(1e-10 * np.sqrt(8e3 / offsets), rel=1e-6)


def test_instant_noise_rejects_bad_tables():
    offsets = np.array([1e4, 1e6])
    with pytest.raises(ValueError, match="carrier"):
        oscillator_noise.instant_noise([noise_table(carrier=7e9)], offsets)
    with pytest.raises(ValueError, match="sum"):
        oscillator_noise.instant_noise([noise_table(total_scale=2.0)], offsets)


@pytest.mark.parametrize("shift", (0.2, -0.2))
def test_spectrum_places_the_tail_sign_on_the_fine_grid(shift):
    # Gamma = cos x, a tail source of one size whose sign flips at `shift` from the
    # crossings: the mean is -(2/pi) sin(shift) even between two of the instants
    phases = 2 * np.pi * np.arange(32) / 32
    coefficients = np.array([0.0, 1.0, 0.0])
    grid, _ = oscillator_noise.fine_grid(phases, np.zeros(32))
    signs = {"t": np.where(np.sin(grid - shift) >= 0, 1.0, -1.0)}
    amplitudes = np.full((1, 32, oscillator_noise.OFFSETS.size), 1e-10)
    white = {"pair": np.full(32, 1e-24)}
    _, _, flicker, _ = oscillator_noise.phase_noise_spectrum(coefficients, phases, white, amplitudes, ["t"], signs)
    mean = -2 / np.pi * np.sin(shift) * 1e-10
    expected = mean ** 2 / (2 * np.pi * oscillator_noise.OFFSETS) ** 2
    assert flicker == pytest.approx(expected, rel=0.02)
