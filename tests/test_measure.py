# ------------------------------------------------------------------------------
# test_measure.py   known answers for the loop measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import crossing, lock, power, pulses, spectrum
from meas.waveform import read_wrdata

F_REF = 250e6
F_VCO = 8e9
STEP = 1e-12


def square(t, period, high, delay=0.0, edge=20e-12):
    """Trapezoid clock between 0 and 1.2 V, high for `high` seconds a period."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return 1.2 * (rise - fall)


def loop_run(cycles=40, offset=0.0, drift=0.0, f_vco=F_VCO):
    t = np.arange(0, cycles / F_REF, STEP)
    # tank rising zero crossing sits `offset` after each ref rising edge
    phase = 2 * np.pi * f_vco * (t - offset) - 2 * np.pi * 0.5 * drift * t ** 2 * F_REF
    tank = np.sin(phase)
    ref = square(t, 1 / F_REF, 2e-9, delay=1e-9, edge=1e-12)
    return t, tank, ref


# ==============================================================================
# Crossings
# ==============================================================================

def test_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([-1.0, 3.0, -1.0])
    assert crossing.rising_crossings(t, v)[0] == pytest.approx(0.25)
    assert crossing.falling_crossings(t, v)[0] == pytest.approx(1.75)


def test_frequency_known():
    t = np.arange(0, 2e-9, 0.5e-12)
    assert crossing.frequency(t, np.sin(2 * np.pi * 8e9 * t)) == pytest.approx(8e9, rel=1e-5)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([1.0, 0.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0], [0.0]),
])
def test_crossing_rejects_garbled(t, v):
    with pytest.raises(ValueError):
        crossing.rising_crossings(t, v)


# ==============================================================================
# Lock
# ==============================================================================

def test_locked_run_reads_locked():
    t, tank, ref = loop_run(offset=3e-12)
    figures = lock.lock_figures(t, tank, ref, 0.6)
    assert figures["locked"] == 1
    assert abs(figures["ratio_error_ppm"]) < 1
    # the ref threshold is crossed half a 1 ps edge after its start
    assert figures["final_offset_ps"] == pytest.approx(2.5, abs=0.05)


def test_frequency_offset_reads_unlocked():
    # 8 GHz plus 20 ppm is 32.00064 times the reference
    t, tank, ref = loop_run(f_vco=F_VCO * (1 + 20e-6))
    figures = lock.lock_figures(t, tank, ref, 0.6)
    assert figures["locked"] == 0
    assert figures["ratio_error_ppm"] == pytest.approx(20, abs=1)


def test_frequency_sign():
    t, tank, ref = loop_run(f_vco=F_VCO * (1 - 20e-6))
    assert lock.lock_figures(t, tank, ref, 0.6)["ratio_error_ppm"] == pytest.approx(-20, abs=1)


def test_nearest_offset_sign():
    # crossing 5 ps after the edge is +5 ps, 5 ps before is -5 ps
    assert lock.nearest_offset([100e-12], [0.0, 105e-12, 230e-12])[0] == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert lock.nearest_offset([100e-12], [0.0, 95e-12, 230e-12])[0] == pytest.approx(-5e-12, rel=1e-6, abs=0)


def test_lock_rejects_short_run():
    t, tank, ref = loop_run(cycles=8)
    with pytest.raises(ValueError):
        lock.lock_figures(t, tank, ref, 0.6)


# ==============================================================================
# Spur
# ==============================================================================

@pytest.mark.parametrize("beta, expected", [(0.01, -46.02), (0.02, -40.0)])
def test_spur_known_modulation(beta, expected):
    t = np.arange(0, 64e-9, 0.5e-12)
    v = np.sin(2 * np.pi * F_VCO * t + beta * np.sin(2 * np.pi * F_REF * t))
    level = spectrum.spur_dbc(t, v, F_VCO, F_REF, 0.0, 64e-9)
    assert level == pytest.approx(expected, abs=0.3)


def test_spur_rejects_fractional_window():
    t = np.arange(0, 64e-9, 0.5e-12)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(t, np.sin(2 * np.pi * F_VCO * t), F_VCO, F_REF, 0.0, 63e-9)


# ==============================================================================
# Pulse guards
# ==============================================================================

def test_guards_known():
    t = np.arange(0, 16e-9, STEP)
    ref = square(t, 4e-9, 2.2e-9, delay=0.0, edge=1e-12)
    pulse_a = square(t, 4e-9, 1.7e-9, delay=0.15e-9, edge=1e-12)
    pulse_b = square(t, 4e-9, 1.0e-9, delay=2.5e-9, edge=1e-12)
    guards = pulses.guard_times(t, ref, pulse_a, pulse_b, 0.6)
    assert guards["a_start"] == pytest.approx(0.15e-9, abs=3e-12)
    assert guards["a_end"] == pytest.approx(0.35e-9, abs=3e-12)
    assert guards["b_start"] == pytest.approx(0.30e-9, abs=3e-12)
    assert guards["b_end"] == pytest.approx(0.50e-9, abs=3e-12)


def test_guards_of_pump_a_alone():
    t = np.arange(0, 16e-9, STEP)
    ref = square(t, 4e-9, 2.2e-9, delay=0.0, edge=1e-12)
    pulse_a = square(t, 4e-9, 1.7e-9, delay=0.15e-9, edge=1e-12)
    guards = pulses.guard_times(t, ref, pulse_a, None, 0.6)
    assert sorted(guards) == ["a_end", "a_start"]
    assert guards["a_start"] == pytest.approx(0.15e-9, abs=3e-12)
    assert guards["a_end"] == pytest.approx(0.35e-9, abs=3e-12)


def test_guards_reject_idle_pump_b():
    t = np.arange(0, 16e-9, STEP)
    ref = square(t, 4e-9, 2.2e-9, delay=0.0, edge=1e-12)
    pulse_a = square(t, 4e-9, 1.7e-9, delay=0.15e-9, edge=1e-12)
    with pytest.raises(ValueError):
        pulses.guard_times(t, ref, pulse_a, np.zeros_like(t), 0.6)


def test_guard_of_pulse_in_wrong_phase_is_negative():
    t = np.arange(0, 16e-9, STEP)
    ref = square(t, 4e-9, 2.0e-9, delay=0.0, edge=1e-12)
    pulse_a = square(t, 4e-9, 0.5e-9, delay=2.5e-9, edge=1e-12)
    pulse_b = square(t, 4e-9, 0.5e-9, delay=2.5e-9, edge=1e-12)
    guards = pulses.guard_times(t, ref, pulse_a, pulse_b, 0.6)
    assert guards["a_start"] < 0
    assert guards["b_start"] > 0


# ==============================================================================
# Data files
# ==============================================================================

def test_wrdata_reads(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time tank\n 0 1\n 1e-12 2\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "tank"]
    assert data["tank"][1] == 2


@pytest.mark.parametrize("text", ["", " time tank\n 0 1\n", " time tank\n 0 1\n 1 2 3\n", " time tank\n 0 x\n 1 2\n"])
def test_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_wrdata_rejects_missing(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_takes_larger_sideband(upper, lower):
    t = np.arange(0, 64e-9, 0.5e-12)
    v = (np.sin(2 * np.pi * F_VCO * t) + upper * np.sin(2 * np.pi * (F_VCO + F_REF) * t)
         + lower * np.sin(2 * np.pi * (F_VCO - F_REF) * t))
    assert spectrum.spur_dbc(t, v, F_VCO, F_REF, 0.0, 64e-9) == pytest.approx(-40.0, abs=0.2)


# ==============================================================================
# Counts, correction and power
# ==============================================================================

def test_cycle_counts_known():
    t, tank, ref = loop_run(cycles=4)
    fb = square(t, 1 / F_REF, 2e-9, delay=0.9e-9, edge=1e-12)
    assert lock.cycle_counts(t, tank, ref, fb, 0.6) == [(32, 1)] * 3


def test_cycle_counts_see_a_wrong_ratio():
    t, tank, ref = loop_run(cycles=4, f_vco=F_VCO * 31 / 32)
    fb = square(t, 1 / F_REF, 2e-9, delay=0.9e-9, edge=1e-12)
    assert {tank for tank, _ in lock.cycle_counts(t, tank, ref, fb, 0.6)} == {31}


@pytest.mark.parametrize("error, closed", [
    ([-27, -21, -16], True),
    ([-27, -30, -40], False),
    ([-27, 5, 10], False),
    ([-27, -18, -11], True),
    ([-27, -28, -13], False),
    ([-27, -21, -20], False),
])
def test_correction_of_a_late_start(error, closed):
    # lock point at -12 ps, run started 15 ps late of it
    start, end, right = lock.correction(np.array(error) * 1e-12, -12e-12, -15e-12)
    assert start == pytest.approx(-15e-12, rel=1e-6, abs=0)
    assert end == pytest.approx((error[-1] + 12) * 1e-12, rel=1e-6, abs=0)
    assert right is closed


@pytest.mark.parametrize("error, closed", [([3, -3, -8], True), ([3, 6, -8], False), ([3, -3, 0], False)])
def test_correction_of_an_early_start(error, closed):
    start, end, right = lock.correction(np.array(error) * 1e-12, -12e-12, 15e-12)
    assert start == pytest.approx(15e-12, rel=1e-6, abs=0)
    assert right is closed


@pytest.mark.parametrize("error, target, offset", [
    ([3e-12, -3e-12], -12e-12, -15e-12),
    ([-19e-12, -15e-12], -12e-12, -15e-12),
    ([-27e-12], -12e-12, -15e-12),
    ([-27e-12, float("nan")], -12e-12, -15e-12),
    ([-27e-12, -20e-12], float("nan"), -15e-12),
    ([-27e-12, -20e-12], -12e-12, 0.0),
])
def test_correction_rejects_a_misplaced_or_garbled_run(error, target, offset):
    with pytest.raises(ValueError):
        lock.correction(error, target, offset)


def test_power_known():
    t = np.linspace(0, 10e-9, 1001)
    # 10 mA and 5 mA drawn, 2 mA returned, at 1.2 V
    currents = [np.full(t.size, -10e-3), np.full(t.size, -5e-3), np.full(t.size, 2e-3)]
    assert power.supply_power(t, currents, 1.2, 5e-9) == pytest.approx(15.6e-3)


def test_power_rejects_empty_window():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        power.supply_power(t, [np.zeros(11)], 1.2, 20e-9)


def test_cycle_counts_through_zero_error():
    # the tank drifts 20 ppm fast, so its crossing passes the ref edge without a slip
    t, tank, ref = loop_run(cycles=6, offset=0.2e-12, f_vco=F_VCO * (1 + 20e-6))
    fb = square(t, 1 / F_REF, 2e-9, delay=0.9e-9, edge=1e-12)
    assert {count for count, _ in lock.cycle_counts(t, tank, ref, fb, 0.6)} == {32}


# ==============================================================================
# Phase step
# ==============================================================================

def stepped_run(cycles=40, at=20, step=10e-12, decay=3.0):
    """Locked run whose ref edges move `step` later from edge `at` on, and a tank that follows."""
    t = np.arange(0, cycles / F_REF, STEP)
    edge = 1e-9
    stepped = t > edge + (at - 0.5) / F_REF
    # the tank delay closes on the step with a time constant of `decay` reference cycles
    cycles_since = np.clip((t - edge) * F_REF - at, 0, None)
    follow = np.where(stepped, step * (1 - np.exp(-cycles_since / decay)), 0.0)
    tank = np.sin(2 * np.pi * F_VCO * (t - follow))
    ref = square(t, 1 / F_REF, 2e-9, delay=1e-9 + np.where(stepped, step, 0.0), edge=1e-12)
    return t, tank, ref, edge + (at - 0.5) / F_REF


def test_lock_window_ends_at_stop():
    t, tank, ref, step_time = stepped_run()
    figures = lock.lock_figures(t, tank, ref, 0.6, stop=step_time)
    assert figures["locked"] == 1
    assert figures["reference_cycles"] == 20


def test_step_trajectory_known():
    t, tank, ref, step_time = stepped_run()
    trajectory = lock.step_trajectory(t, tank, ref, 0.6, step_time)
    # the first stepped edge sees the whole step, later ones what the tank has not yet followed
    assert trajectory[0] == pytest.approx(10e-12, abs=0.1e-12)
    assert trajectory[3] == pytest.approx(10e-12 * np.exp(-1), abs=0.2e-12)
    assert trajectory[-1] == pytest.approx(0.0, abs=0.2e-12)


def test_step_error_known_pair():
    cycles = np.arange(32)
    model = 10e-12 * np.exp(-cycles / 4)
    measured = model.copy()
    measured[5] += 1.5e-12
    assert lock.step_error_pct(measured, model, 10e-12) == pytest.approx(15.0)
    assert lock.step_error_pct(model, measured, 10e-12) == pytest.approx(15.0)


def test_step_error_takes_worst_cycle():
    model = np.full(8, 5e-12)
    first = model + np.array([0, 1, 0, 0, 0, 0, 0, 0]) * 1e-12
    second = model + np.array([0, 0, 0, 0, 0, 0, -3, 0]) * 1e-12
    both = first + second - model
    assert lock.step_error_pct(both, model, 10e-12) == pytest.approx(30.0)
    assert lock.step_error_pct(model, both, 10e-12) == pytest.approx(30.0)


def test_step_of_wrong_sign_caught():
    cycles = np.arange(16)
    model = 10e-12 * np.exp(-cycles / 4)
    with pytest.raises(ValueError):
        lock.step_error_pct(-model, model, 10e-12)
    with pytest.raises(ValueError):
        lock.step_error_pct(model, model, -10e-12)


@pytest.mark.parametrize("measured, model, step", [
    ([], [], 10e-12),
    ([1e-11], [1e-11], 10e-12),
    ([1e-11, 5e-12], [1e-11, 5e-12, 2e-12], 10e-12),
    ([1e-11, np.nan], [1e-11, 5e-12], 10e-12),
    ([[1e-11, 5e-12]], [[1e-11, 5e-12]], 10e-12),
    ([1e-11, 5e-12], [1e-11, 5e-12], 0.0),
    ([1e-11, 5e-12], [1e-11, 5e-12], np.inf),
])
def test_step_error_rejects_garbled(measured, model, step):
    with pytest.raises(ValueError):
        lock.step_error_pct(measured, model, step)


def test_step_trajectory_rejects_short_lead():
    t, tank, ref, step_time = stepped_run(at=6)
    with pytest.raises(ValueError):
        lock.step_trajectory(t, tank, ref, 0.6, step_time)


# ==============================================================================
# Pulse activity
# ==============================================================================

def test_activity_known():
    t = np.arange(0, 40e-9, STEP)
    # ten 0.9 V pulses, one a reference cycle
    pulse = 0.9 / 1.2 * square(t, 4e-9, 0.3e-9, delay=2.5e-9, edge=10e-12)
    found = pulses.activity(t, pulse, 0.6)
    assert found["count"] == 10
    assert found["peak"] == pytest.approx(0.9)


def test_activity_of_an_idle_pump():
    t = np.arange(0, 40e-9, STEP)
    found = pulses.activity(t, np.full(t.size, 0.01), 0.6)
    assert found == {"peak": pytest.approx(0.01), "count": 0}


def test_activity_does_not_count_pulses_below_threshold():
    t = np.arange(0, 40e-9, STEP)
    pulse = 0.5 / 1.2 * square(t, 4e-9, 0.3e-9, delay=2.5e-9, edge=10e-12)
    assert pulses.activity(t, pulse, 0.6)["count"] == 0


@pytest.mark.parametrize("t, pulse", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0, 1e-9], [0.0, float("nan")]),
    ([0.0], [0.0]),
    ([0.0, 1e-9, 1e-9], [0.0, 1.2, 0.0]),
])
def test_activity_rejects_garbled(t, pulse):
    with pytest.raises(ValueError):
        pulses.activity(t, pulse, 0.6)
