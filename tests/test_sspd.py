# ------------------------------------------------------------------------------
# test_sspd.py   known answers for the sampler-pair bench measurements
# ------------------------------------------------------------------------------
import types

import numpy as np
import pytest

from benches.sspd import sspd_bench
from meas import sspd

F_REF = 250e6
F_VCO = 8e9
T_VCO = 1 / F_VCO
GAIN = 300e6


def record(cycles=40, step=1e-12):
    """Slightly uneven time points, as a transient writes them."""
    t = np.arange(0, cycles / F_REF, step)
    t[1:-1] += 0.3 * step * np.sin(np.arange(1, t.size - 1))
    return t


def clock(t, high, delay=0.0, edge=2e-12):
    phase = np.mod(t - delay, 1 / F_REF)
    return 1.2 * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))


# ==============================================================================
# Spur
# ==============================================================================

def test_tone_gives_its_exact_spur():
    t = record()
    deviation = 4e6
    vctrl = 0.6 + deviation / GAIN * np.cos(2 * np.pi * F_REF * t + 0.7)
    spur, peak = sspd.reference_spur(t, sspd.deviation_record(t, vctrl, GAIN), F_REF, 32)
    assert peak == pytest.approx(deviation, rel=1e-3)
    assert spur == pytest.approx(20 * np.log10(deviation / F_REF / 2), abs=0.01)
    assert spur == pytest.approx(-41.94, abs=0.01)


def test_spur_follows_the_gain():
    t = record()
    vctrl = 0.6 + 5e-3 * np.sin(2 * np.pi * F_REF * t)
    single, _ = sspd.reference_spur(t, sspd.deviation_record(t, vctrl, GAIN), F_REF, 32)
    double, _ = sspd.reference_spur(t, sspd.deviation_record(t, vctrl, 2 * GAIN), F_REF, 32)
    assert double - single == pytest.approx(6.02, abs=0.01)


def flat(t):
    return np.full(t.size, 0.6)


def test_ref_spur_of_a_tone_is_exact():
    t = record()
    ref = clock(t, 0.5 / F_REF, edge=1e-13)
    deviation = 4e6
    vctrl = 0.6 + deviation / GAIN * np.cos(2 * np.pi * F_REF * t + 0.7)
    spur, peak = sspd.ref_spur(t, vctrl, ref, 0.6, GAIN, (3e-15, 3e-15), -5e21, F_REF, 32)
    assert peak == pytest.approx(deviation, rel=1e-3)
    assert spur == pytest.approx(-41.94, abs=0.01)


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_load_step_gives_the_square_wave_first_harmonic(duty):
    t = record()
    ref = clock(t, duty / F_REF, delay=0.4e-9, edge=1e-13)
    high, low, pulling = 4.2e-15, 3.0e-15, -5.6e21
    spur, peak = sspd.ref_spur(t, flat(t), ref, 0.6, GAIN, (high, low), pulling, F_REF, 32)
    expected = 2 / np.pi * abs((high - low) * pulling) * np.sin(np.pi * duty)
    assert peak == pytest.approx(expected, rel=2e-3)
    assert spur == pytest.approx(20 * np.log10(expected / F_REF / 2), abs=0.02)


def test_load_step_spur_at_half_duty_is_two_over_pi_of_the_step():
    t = record()
    ref = clock(t, 0.5 / F_REF, edge=1e-13)
    _, peak = sspd.ref_spur(t, flat(t), ref, 0.6, 0.0, (2e-15, 1e-15), -5e21, F_REF, 32)
    assert peak == pytest.approx(2 / np.pi * 5e6, rel=2e-3)
    assert peak != pytest.approx(4 / np.pi * 5e6, rel=0.1)
    assert peak != pytest.approx(1 / np.pi * 5e6, rel=0.1)


@pytest.mark.parametrize("sign, expected", [(1, 5e6), (-1, 1e6)])
def test_ripple_and_load_step_add_as_phasors(sign, expected):
    t = record()
    ref = clock(t, 0.5 / F_REF, edge=1e-13)
    pulling = -5e21
    step = 3e6 * np.pi / 2 / 5e21
    # ref high over the first half period makes the load's fundamental a sine; with a
    # negative pulling a ripple of -sin pulls the same way
    vctrl = 0.6 - sign * 2e6 / GAIN * np.sin(2 * np.pi * F_REF * t)
    _, peak = sspd.ref_spur(t, vctrl, ref, 0.6, GAIN, (1e-15 + step, 1e-15), pulling, F_REF, 32)
    assert peak == pytest.approx(expected, rel=5e-3)


def test_ref_spur_swapped_phases_flip_the_step():
    t = record()
    ref = clock(t, 0.5 / F_REF, edge=1e-13)
    pulling = -5e21
    step = 3e6 * np.pi / 2 / 5e21
    vctrl = 0.6 - 2e6 / GAIN * np.sin(2 * np.pi * F_REF * t)
    _, same = sspd.ref_spur(t, vctrl, ref, 0.6, GAIN, (1e-15 + step, 1e-15), pulling, F_REF, 32)
    _, swapped = sspd.ref_spur(t, vctrl, ref, 0.6, GAIN, (1e-15, 1e-15 + step), pulling, F_REF, 32)
    assert same == pytest.approx(5e6, rel=5e-3)
    assert swapped == pytest.approx(1e6, rel=2e-2)


def test_fourier_needs_whole_periods():
    t = record()
    with pytest.raises(ValueError):
        sspd.fourier(t, np.sin(2 * np.pi * F_REF * t), F_REF, 0.0, 10.5 / F_REF)


# ==============================================================================
# SSDLL edge
# ==============================================================================

def edge_run(fall_offset, rise_offset, cycles=40, step=0.25e-12):
    """Tank and ref, ref falling fall_offset after a falling tank crossing, rising rise_offset
    after a rising one."""
    t = np.arange(0, cycles / F_REF, step)
    tank = 0.8 * np.sin(2 * np.pi * F_VCO * t)
    rise = 3 * T_VCO + rise_offset
    fall = 16.5 * T_VCO + fall_offset
    ref = clock(t, fall - rise, delay=rise - 1e-12, edge=2e-12)
    return t, tank, ref


def test_edge_is_taken_on_the_falling_ref_edge_and_falling_crossing():
    t, tank, ref = edge_run(3e-12, 30e-12)
    magnitude, mean, drift = sspd.dll_edge(t, tank, ref, 0.6, T_VCO, 16)
    assert magnitude == pytest.approx(3e-12, abs=0.05e-12)
    assert mean == pytest.approx(3e-12, abs=0.05e-12)
    assert drift == pytest.approx(0.0, abs=0.01e-12)


def test_edge_before_the_crossing_keeps_its_sign():
    t, tank, ref = edge_run(-4e-12, 0.0)
    magnitude, mean, _ = sspd.dll_edge(t, tank, ref, 0.6, T_VCO, 16)
    assert magnitude == pytest.approx(4e-12, abs=0.05e-12)
    assert mean == pytest.approx(-4e-12, abs=0.05e-12)


def test_edge_on_a_rising_crossing_is_half_a_period_off():
    # a falling ref edge on the tank's rising crossing is 62.5 ps from the falling one
    t, tank, ref = edge_run(T_VCO / 2, 0.0)
    magnitude, _, _ = sspd.dll_edge(t, tank, ref, 0.6, T_VCO, 16)
    assert magnitude == pytest.approx(T_VCO / 2, abs=0.1e-12)


def test_rising_edge_is_taken_on_the_rising_crossing_with_its_sign():
    for offset in (30e-12, -5e-12):
        t, tank, ref = edge_run(3e-12, offset)
        edges, offsets = sspd.rising_offsets(t, tank, ref, 0.6)
        assert edges.size > 30
        assert offsets == pytest.approx(np.full(edges.size, offset), abs=0.05e-12)


def test_edge_needs_enough_cycles():
    t, tank, ref = edge_run(3e-12, 0.0, cycles=10)
    with pytest.raises(ValueError):
        sspd.dll_edge(t, tank, ref, 0.6, T_VCO, 16)


# ==============================================================================
# Worst over duties
# ==============================================================================

def test_worst_edge_in_both_orders():
    assert sspd.worst({45: 3.0, 55: -5.0}) == (55, -5.0)
    assert sspd.worst({55: -5.0, 45: 3.0}) == (55, -5.0)


def test_worst_spur_in_both_orders():
    highest = lambda spur: spur  # noqa: E731
    assert sspd.worst({45: -40.0, 50: -47.0, 55: -45.0}, key=highest) == (45, -40.0)
    assert sspd.worst({55: -45.0, 50: -47.0, 45: -40.0}, key=highest) == (45, -40.0)


def test_worst_rejects_a_missing_value():
    with pytest.raises(ValueError):
        sspd.worst({45: -40.0, 50: float("nan")})
    with pytest.raises(ValueError):
        sspd.worst({45: None})
    with pytest.raises(ValueError):
        sspd.worst({})


# ==============================================================================
# Lock point
# ==============================================================================

def test_stable_zero_of_a_periodic_curve():
    points = np.arange(8) * T_VCO / 8
    values = np.sin(2 * np.pi * (points - 40e-12) / T_VCO)
    rising = sspd.stable_zero(points, values, T_VCO, rising=True)
    falling = sspd.stable_zero(points, values, T_VCO, rising=False)
    assert rising == pytest.approx(40e-12, abs=2e-12)
    assert falling == pytest.approx(40e-12 + T_VCO / 2, abs=2e-12)


def test_stable_zero_rejects_two_zeros():
    points = np.arange(8) * T_VCO / 8
    values = np.sin(4 * np.pi * points / T_VCO + 0.1)
    with pytest.raises(ValueError):
        sspd.stable_zero(points, values, T_VCO, rising=True)


# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_empty_record_fails():
    with pytest.raises(ValueError):
        sspd.reference_spur(np.array([]), np.array([]), F_REF, 32)


def test_nan_fails():
    t = record()
    vctrl = 0.6 + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    vctrl[100] = np.nan
    with pytest.raises(ValueError):
        sspd.deviation_record(t, vctrl, GAIN)
    tank = np.sin(2 * np.pi * F_VCO * t)
    tank[50] = np.nan
    with pytest.raises(ValueError):
        sspd.dll_edge(t, tank, clock(t, 2e-9), 0.6, T_VCO, 16)


def test_too_few_cycles_fail():
    t = record(cycles=20)
    vctrl = 0.6 + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    with pytest.raises(ValueError):
        sspd.reference_spur(t, sspd.deviation_record(t, vctrl, GAIN), F_REF, 32)


def test_zero_deviation_and_bad_gain_fail():
    with pytest.raises(ValueError):
        sspd.spur_dbc(0.0, F_REF)
    t = record(cycles=2)
    with pytest.raises(ValueError):
        sspd.deviation_record(t, np.full(t.size, 0.6), -GAIN)


@pytest.mark.parametrize("change", ["loads_none", "loads_single", "loads_nan", "pulling_none", "pulling_text",
                                    "gain_negative", "ref_short", "ref_flat", "vctrl_nan", "too_few_cycles"])
def test_ref_spur_rejects_missing_or_garbled_input(change):
    t = record()
    arguments = {"t": t, "vctrl": 0.6 + 1e-3 * np.sin(2 * np.pi * F_REF * t), "ref": clock(t, 0.5 / F_REF),
                 "threshold": 0.6, "gain": GAIN, "loads": (2e-15, 1e-15), "pulling": -5e21,
                 "reference": F_REF, "cycles": 32}
    if change == "loads_none":
        arguments["loads"] = None
    elif change == "loads_single":
        arguments["loads"] = (1e-15,)
    elif change == "loads_nan":
        arguments["loads"] = (np.nan, 1e-15)
    elif change == "pulling_none":
        arguments["pulling"] = None
    elif change == "pulling_text":
        arguments["pulling"] = "fast"
    elif change == "gain_negative":
        arguments["gain"] = -GAIN
    elif change == "ref_short":
        arguments["ref"] = arguments["ref"][:-1]
    elif change == "ref_flat":
        arguments["ref"] = np.full(t.size, 1.2)
    elif change == "vctrl_nan":
        arguments["vctrl"][7] = np.nan
    elif change == "too_few_cycles":
        arguments["cycles"] = 41
    with pytest.raises(ValueError):
        sspd.ref_spur(**arguments)


def test_unparsed_cell_list_line_fails(tmp_path):
    cell = tmp_path / "sspd.spice"
    cell.write_text(".subckt sspd a b\n.ends\n")
    corner = types.SimpleNamespace(netlist_text=f'.include "{cell}"\nxbad a b sspd\n')
    with pytest.raises(ValueError, match="unparsed"):
        sspd_bench.deck_cells(corner, tmp_path / "fitted.spice")


def test_missing_cell_fails(tmp_path):
    cell = tmp_path / "sspd.spice"
    cell.write_text(".subckt sspd a b\n.ends\n")
    corner = types.SimpleNamespace(netlist_text=f'.include "{cell}"\n')
    with pytest.raises(ValueError, match="no netlist"):
        sspd_bench.deck_cells(corner, tmp_path / "fitted.spice")


def test_unreadable_result_line_fails():
    with pytest.raises(ValueError):
        sspd_bench.model_bench.results("RESULT open_0 1e-15 2e-15 qa_3 4e-9\n")
