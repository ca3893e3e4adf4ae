# ------------------------------------------------------------------------------
# test_sv_model.py   known answers for the real-number model and its runner
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import loop, sv_model
from model import params as parameter_file

TYPICAL = Path(__file__).parent / "cases" / "model_typical.params"
STEP = 10e-12


@pytest.fixture(scope="module")
def model_only(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_only")
    sv_model.compile(folder, [])
    return folder


@pytest.fixture(scope="module")
def with_logic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("with_logic")
    sv_model.compile(folder, sv_model.rtl_files())
    return folder


def edited(folder, replace=None, drop=None, extra=None, name="edited.params"):
    """The typical file with one value replaced, one name dropped or one line added."""
    lines = []
    for line in TYPICAL.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key == drop:
            continue
        if replace and key in replace:
            line = f"{key} = {replace[key]}"
        lines.append(line)
    if extra is not None:
        lines.append(extra)
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ==============================================================================
# Parameter file
# ==============================================================================

@pytest.mark.parametrize("change", [
    {"drop": "lf_c2"},
    {"drop": "slow_down_frac_15"},
    {"replace": {"lf_r1": "2.0.0e3"}},
    {"replace": {"pd_gain_50": "15e-6uA"}},
    {"replace": {"fll_current": "nan"}},
    {"replace": {"vdd": ""}},
    {"extra": "lf_r2 = 1e3"},
    {"extra": "lf_r1 = 2e3"},
    {"extra": "comp_hi 0.9"},
    {"extra": "  # an indented comment is no comment"},
])
def test_garbled_file_is_rejected(model_only, tmp_path, change):
    path = edited(tmp_path, **change)
    with pytest.raises(sv_model.ModelError):
        sv_model.step(path, model_only, cycles_before=2, cycles_after=1)


def test_missing_file_is_rejected(model_only, tmp_path):
    with pytest.raises(FileNotFoundError):
        sv_model.step(tmp_path / "none.params", model_only, cycles_before=2, cycles_after=1)


def test_typical_file_is_read(model_only):
    assert len(sv_model.step(TYPICAL, model_only, cycles_before=2, cycles_after=1)) == 1


# ==============================================================================
# Phase step
# ==============================================================================

def first_correction(values, step):
    """Error taken out in the first cycle after a reference step, from the filter's equations.

    The held sample gives pump A's measured transfer curve at 2 pi f step from the curve's
    zero, linear between its points and scaled by the swing, and pump A's charge is spread over its pulse. The filter is integrated by RK4 at 1 ps, and the oscillator gain is the slope
    of the nine-point curve's segment that holds 8.0 GHz.
    """
    r1, c1, c2 = values["lf_r1"], values["lf_c1"], values["lf_c2"]
    r3, c3 = values["lf_r3"], values["lf_c3"]
    period, carrier = values["ref_period"], values["ratio"] / values["ref_period"]
    voltages = np.array([values[f"osc_curve_v_{i}"] for i in range(9)])
    frequencies = np.array([values[f"osc_curve_f_{i}"] for i in range(9)])
    swings = np.array([values[f"osc_curve_swing_{i}"] for i in range(9)])
    v_lock = np.interp(carrier, frequencies, voltages)
    segment = min(np.searchsorted(voltages, v_lock, side="right") - 1, 7)
    gain = (frequencies[segment + 1] - frequencies[segment]) / (voltages[segment + 1] - voltages[segment])
    swing = np.interp(v_lock, voltages, swings)

    phases = [values[f"pd_curve_phase_{i}"] for i in range(10)]
    outputs = [values[f"pd_curve_out_{i}"] for i in range(10)]
    # the loop rests on the curve's zero, and a late reference edge moves the held
    # phase to the zero minus 2 pi f step
    rising = next(i for i in range(9) if outputs[i] <= 0 < outputs[i + 1])
    zero = np.interp(0.0, outputs[rising:rising + 2], phases[rising:rising + 2])
    shape = -np.interp(zero - 2 * np.pi * carrier * step, phases, outputs)
    charge = values["pd_gain_50"] * swing / values["pd_swing"] * shape * period
    current = -charge / values["pulse_a_width"]
    start, end = values["pulse_a_start"], values["pulse_a_start"] + values["pulse_a_width"]

    def slope(x, i):
        return np.array([(x[1] - x[0]) / (r1 * c1),
                         (i - (x[1] - x[0]) / r1 - (x[1] - x[2]) / r3) / c2,
                         (x[1] - x[2]) / (r3 * c3),
                         x[2]])

    h = 1e-12
    x = np.zeros(4)
    for k in range(round(period / h)):
        i = current if start <= (k + 0.5) * h < end else 0.0
        k1 = slope(x, i)
        k2 = slope(x + h / 2 * k1, i)
        k3 = slope(x + h / 2 * k2, i)
        k4 = slope(x + h * k3, i)
        x = x + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return -gain * x[3] / carrier


def test_step_first_cycle_known(model_only):
    values = parameter_file.read(TYPICAL)
    errors = sv_model.step(TYPICAL, model_only, cycles_before=8, cycles_after=4)
    assert errors[0] == pytest.approx(STEP, abs=1e-15)
    assert errors[0] - errors[1] == pytest.approx(first_correction(values, STEP), rel=0.02, abs=0)


def test_step_follows_detector_gain(model_only, tmp_path):
    values = parameter_file.read(TYPICAL)
    halved = edited(tmp_path, replace={f"pd_gain_{duty}": f"{values[f'pd_gain_{duty}'] / 2:.6g}"
                                       for duty in (45, 50, 55)})
    full = sv_model.step(TYPICAL, model_only, cycles_before=8, cycles_after=4)
    half = sv_model.step(halved, model_only, cycles_before=8, cycles_after=4)
    assert (full[0] - full[1]) / (half[0] - half[1]) == pytest.approx(2.0, rel=0.01)


def test_step_settles_back_to_lock(model_only):
    errors = np.array(sv_model.step(TYPICAL, model_only))
    assert len(errors) == 32
    assert np.all(np.diff(errors[:8]) < 0)
    assert abs(errors[-1]) < 0.2 * STEP


def test_small_step_agrees_with_numpy_loop(model_only):
    values = parameter_file.read(TYPICAL)
    model = np.array(sv_model.step(TYPICAL, model_only, cycles_before=16, cycles_after=16, step=1e-12))
    linear = loop.step_response(values, 1e-12, 16)
    assert np.max(np.abs(model - linear)) < 0.02 * 1e-12


@pytest.mark.parametrize("step, slips", [(40e-12, 0), (100e-12, 1)])
def test_slips_counted(model_only, step, slips):
    options = ["+cycles_before=8", "+cycles_after=24", f"+step_fs={round(step * 1e15)}"]
    figures = sv_model._run(TYPICAL, model_only, "step", options)
    assert figures["step_slips"] == slips


# ==============================================================================
# PFD flags
# ==============================================================================
# fb rests pd_offset (14.75 ps) ahead of the reference in lock. The typical file
# puts fll_active at 327.3 ps with fb late and 378.9 ps with fb early, so an error
# of 350 ps raises it on the late side alone, and the two sides cannot be swapped.

@pytest.mark.parametrize("error, expected", [
    (0.0, (0, 0)),
    (320e-12, (0, 0)),
    (335e-12, (32, 0)),
    (-350e-12, (0, 0)),
    (-370e-12, (0, 0)),
    (-386e-12, (32, 0)),
    (600e-12, (32, 0)),
    (1.2e-9, (32, 32)),
    (-1.2e-9, (32, 32)),
])
def test_flags_against_own_thresholds_and_far_limit(model_only, error, expected):
    offset = error + parameter_file.read(TYPICAL)["pd_offset"]
    assert sv_model.flags(TYPICAL, model_only, offset, cycles=32) == expected


def test_flag_apart_from_dead_zone(model_only):
    # the pump charges beyond its dead zone while fll_active stays low
    late = 300e-12
    values = parameter_file.read(TYPICAL)
    assert values["fll_dead_zone"] < late < values["fll_flag_late"]
    assert sv_model.flags(TYPICAL, model_only, late + values["pd_offset"], cycles=32) == (0, 0)
    assert sv_model.fll_charge(TYPICAL, model_only, late + values["pd_offset"]) > 0


@pytest.mark.parametrize("offset", [500e-12, -500e-12])
def test_fll_pump_charge_beyond_dead_zone(model_only, offset):
    # one reference cycle of the pump, fb late pumps up and fb early pumps down
    values = parameter_file.read(TYPICAL)
    late = offset - values["pd_offset"]
    expected = np.sign(late) * values["fll_current"] * (abs(late) - values["fll_dead_zone"])
    assert sv_model.fll_charge(TYPICAL, model_only, offset) == pytest.approx(expected, rel=0.01, abs=0)


# ==============================================================================
# Slow band step
# ==============================================================================

def test_slow_step_follows_measured_curve(model_only):
    values = parameter_file.read(TYPICAL)
    band = values["osc_band_8g"]
    curve_t = [values[f"slow_up_t_{i}"] for i in range(16)]
    curve_share = [values[f"slow_up_frac_{i}"] for i in range(16)]
    times, positions, slips = sv_model.slow_step(TYPICAL, model_only, cycles=7500, interval=1250)
    shares = np.array(positions) - band
    assert shares == pytest.approx(np.interp(times, curve_t, curve_share), abs=1e-3)
    assert shares[-1] > 0.2
    assert slips == 0


# ==============================================================================
# Lock with the logic
# ==============================================================================

def test_lock_with_typical_file(with_logic):
    times = sv_model.lock_times(TYPICAL, with_logic)
    assert len(times) == sv_model.START_PHASES
    assert all(3.0 < time < 5.0 for time in times)
    assert len(set(times)) > 1


def test_lock_with_fll_resting_beyond_dead_zone(with_logic, tmp_path):
    # At 4 mA the FLL comes to rest just outside its dead zone with fll_active
    # high, which a quiet count alone waits out until the ACQUIRE time-out.
    path = edited(tmp_path, replace={"fll_current": "4e-3"})
    times = sv_model.lock_times(path, with_logic)
    assert all(3.0 < time < 4.5 for time in times)


@pytest.mark.parametrize("order", [[4.1, 3.9, 4.0, 3.8], [3.8, 4.0, 3.9, 4.1]])
def test_lock_time_takes_the_worst_phase(monkeypatch, order):
    starts = []
    values = iter(order)

    def run(params, folder, scenario, options=()):
        starts.append(options[0])
        return {"lock_time_us": next(values), "lock_frequency_hz": 8.0e9, "done": 1}

    monkeypatch.setattr(sv_model, "_run", run)
    assert sv_model.lock_time(TYPICAL, "unused") == 4.1
    assert starts == [f"+start_cycles={k}" for k in (0, 8, 16, 24)]


def test_lock_at_the_wrong_frequency_raises(monkeypatch):
    monkeypatch.setattr(sv_model, "_run", lambda *args: {"lock_time_us": 4.0,
                                                         "lock_frequency_hz": 8.01e9, "done": 1})
    with pytest.raises(sv_model.ModelError):
        sv_model.lock_time(TYPICAL, "unused")


@pytest.mark.parametrize("phases", [0, 3, 2.5])
def test_lock_phases_must_divide_the_ratio(with_logic, phases):
    with pytest.raises(ValueError):
        sv_model.lock_times(TYPICAL, with_logic, phases)


# ==============================================================================
# Runner failures
# ==============================================================================

def test_lock_needs_the_logic(model_only):
    with pytest.raises(sv_model.ModelError):
        sv_model.lock_time(TYPICAL, model_only)


def test_unbuilt_folder_is_rejected(tmp_path):
    with pytest.raises(sv_model.ModelError):
        sv_model.step(TYPICAL, tmp_path)


def test_relative_folder_runs(model_only, monkeypatch):
    monkeypatch.chdir(model_only.parent)
    assert len(sv_model.step(TYPICAL, Path(model_only.name), cycles_before=2, cycles_after=1)) == 1


def test_compile_failure_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module munsspll_logic (input logic clk_ctrl; endmodule\n")
    with pytest.raises(sv_model.ModelError):
        sv_model.compile(tmp_path / "build", [broken])
