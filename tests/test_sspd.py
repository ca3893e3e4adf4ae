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


# ==============================================================================
# Phase injected by the tank pin currents
# ==============================================================================

AMPLITUDE = 0.88
TANK_C = 1.5e-12


def tank_run(cycles=40, step=0.5e-12, delay=37e-12):
    """Differential tank A sin(psi) at 8 GHz and its slope, the first rising crossing at `delay`."""
    t = record(cycles, step)
    tank = AMPLITUDE * np.sin(2 * np.pi * F_VCO * (t - delay))
    slope = AMPLITUDE * 2 * np.pi * F_VCO * np.cos(2 * np.pi * F_VCO * (t - delay))
    return t, tank, slope


def load_currents(slope, load, where=True):
    """Pin currents of `load` on each tank node, out of the tank, where `where` holds."""
    current = np.where(where, load * slope / 2, 0.0)
    return current, -current


def test_load_on_both_pins_slows_the_tank_by_the_pulling():
    t, tank, slope = tank_run(cycles=4)
    pulling = -2.7e21
    capacitance = sspd.tank_capacitance(F_VCO, pulling)
    assert capacitance == pytest.approx(F_VCO / 2 / 2.7e21, rel=1e-6, abs=0)
    _, deviation, amplitude, _ = sspd.injected_deviation(t, tank, *load_currents(slope, 1e-15), capacitance)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-4)
    assert np.mean(deviation) == pytest.approx(pulling * 1e-15, rel=2e-3)


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_load_in_one_ref_phase_gives_the_square_wave_first_harmonic(duty):
    t, tank, slope = tank_run()
    ref = clock(t, duty / F_REF, delay=0.4e-9, edge=1e-13)
    pulling = -2.7e21
    currents = load_currents(slope, 0.8e-15, ref > 0.6)
    spur, injected, ripple = sspd.injected_spur(t, tank, *currents, sspd.tank_capacitance(F_VCO, pulling),
                                                F_REF, 32)
    expected = 2 / np.pi * 0.8e-15 * 2.7e21 * np.sin(np.pi * duty)
    assert ripple == 0
    assert abs(injected) == pytest.approx(expected, rel=5e-3)
    assert spur == pytest.approx(20 * np.log10(expected / F_REF / 2), abs=0.05)


def area(t, x):
    return float(np.sum((x[1:] + x[:-1]) * np.diff(t)) / 2)


def kick(t, centre, charge, width=4e-12):
    """Raised-cosine pin current that takes `charge` into the tank node about `centre`, once a ref cycle."""
    phase = np.mod(t - centre + width / 2, 1 / F_REF)
    return np.where(phase < width, -charge / width * (1 - np.cos(2 * np.pi * phase / width)), 0.0)


@pytest.mark.parametrize("node, sign", [("p", 1), ("n", -1)])
def test_charge_at_the_rising_crossing_moves_the_phase_by_q_over_c_a(node, sign):
    delay = 37e-12
    t, tank, _ = tank_run(cycles=40, step=0.25e-12, delay=delay)
    charge = 3e-15
    pulse = kick(t, delay + 10 * T_VCO, charge)
    zero = np.zeros(t.size)
    currents = (pulse, zero) if node == "p" else (zero, pulse)
    times, deviation, _, _ = sspd.injected_deviation(t, tank, *currents, TANK_C)
    window = (times > 5 * T_VCO) & (times < 20 * T_VCO)
    phase = 2 * np.pi * area(times[window], deviation[window])
    assert phase == pytest.approx(sign * charge / (TANK_C * AMPLITUDE), rel=2e-3)

    # a kick at the tank's peak leaves the phase alone
    pulse = kick(t, delay + 10.25 * T_VCO, charge)
    currents = (pulse, zero) if node == "p" else (zero, pulse)
    times, deviation, _, _ = sspd.injected_deviation(t, tank, *currents, TANK_C)
    window = (times > 5 * T_VCO) & (times < 20 * T_VCO)
    assert abs(2 * np.pi * area(times[window], deviation[window])) < 1e-3 * charge / (TANK_C * AMPLITUDE)


def test_known_injected_phase_gives_its_spur():
    # one kick a ref cycle of phase step p: the deviation's first harmonic is f_ref p / pi,
    # so the sideband is p / (2 pi)
    delay = 37e-12
    t, tank, _ = tank_run(step=0.25e-12, delay=delay)
    charge = 2e-15
    step = charge / (TANK_C * AMPLITUDE)
    pulse = kick(t, delay, charge)
    spur, injected, _ = sspd.injected_spur(t, tank, pulse, np.zeros(t.size), TANK_C, F_REF, 32)
    assert abs(injected) == pytest.approx(F_REF * step / np.pi, rel=2e-3)
    assert spur == pytest.approx(20 * np.log10(step / (2 * np.pi)), abs=0.02)


@pytest.mark.parametrize("sign, expected", [(1, 0.0), (-1, 2.0)])
def test_kicks_at_both_ref_edges_add_as_phasors(sign, expected):
    delay = 37e-12
    t, tank, _ = tank_run(step=0.25e-12, delay=delay)
    charge = 2e-15
    zero = np.zeros(t.size)
    single = kick(t, delay, charge)
    both = single + sign * kick(t, delay + 0.5 / F_REF, charge)
    _, alone, _ = sspd.injected_spur(t, tank, single, zero, TANK_C, F_REF, 32)
    _, pair, _ = sspd.injected_spur(t, tank, both, zero, TANK_C, F_REF, 32)
    assert abs(pair) == pytest.approx(expected * abs(alone), rel=2e-3, abs=1e-3 * abs(alone))


@pytest.mark.parametrize("share, expected", [(0.5, 1.5), (-0.5, 0.5), (-1.0, 0.0)])
def test_ripple_adds_to_the_injected_phase_as_a_phasor(share, expected):
    t, tank, slope = tank_run()
    ref = clock(t, 0.5 / F_REF, delay=0.4e-9, edge=1e-13)
    currents = load_currents(slope, 0.8e-15, ref > 0.6)
    _, injected, _ = sspd.injected_spur(t, tank, *currents, TANK_C, F_REF, 32)
    vctrl = 0.6 + share * abs(injected) / GAIN * np.cos(2 * np.pi * F_REF * t + np.angle(injected))
    if expected == 0:
        _, alone, ripple = sspd.injected_spur(t, tank, *currents, TANK_C, F_REF, 32, vctrl=vctrl, gain=GAIN)
        assert abs(alone + ripple) < 1e-3 * abs(injected)
        return
    spur, alone, ripple = sspd.injected_spur(t, tank, *currents, TANK_C, F_REF, 32, vctrl=vctrl, gain=GAIN)
    assert alone == pytest.approx(injected)
    assert abs(ripple) == pytest.approx(abs(share) * abs(injected), rel=2e-3)
    assert spur == pytest.approx(sspd.spur_dbc(expected * abs(injected), F_REF), abs=0.02)


def test_spur_window_ends_on_a_tank_crossing_before_its_end():
    t, tank, slope = tank_run()
    ref = clock(t, 0.5 / F_REF, delay=0.4e-9, edge=1e-13)
    currents = load_currents(slope, 0.8e-15, ref > 0.6)
    _, late, _ = sspd.injected_spur(t, tank, *currents, TANK_C, F_REF, 4)
    _, early, _ = sspd.injected_spur(t, tank, *currents, TANK_C, F_REF, 4, end=20.3 / F_REF)
    assert abs(early) == pytest.approx(abs(late), rel=2e-3)
    with pytest.raises(ValueError):
        sspd.injected_spur(t, tank, *currents, TANK_C, F_REF, 4, end=3.5 / F_REF)


def open_run(fall_offset, load, duty=0.5):
    """Two reference cycles and a tail of an open run, ref falling fall_offset after a falling
    tank crossing and `load` on each tank pin while ref is high."""
    start = 1.0e-9 + 4 * T_VCO + sspd_bench.REF_PERIOD
    t = np.arange(0, start + sspd_bench.REF_PERIOD + sspd_bench.OPEN_TAIL, 0.25e-12)
    tank = AMPLITUDE * np.sin(2 * np.pi * F_VCO * t)
    slope = AMPLITUDE * 2 * np.pi * F_VCO * np.cos(2 * np.pi * F_VCO * t)
    rise = 1.0e-9 + 4 * T_VCO + 20e-12
    fall = rise + round(duty * 32) * T_VCO - 20e-12 + T_VCO / 2 + fall_offset
    ref = clock(t, fall - rise, delay=rise - 1e-12, edge=2e-12)
    current_p, current_n = load_currents(slope, load, ref > 0.6)
    data = {"time": t, "v(tankp)": tank / 2, "v(tankn)": -tank / 2, "i(vtankp)": current_p,
            "i(vtankn)": current_n, "v(ref)": ref}
    return {"data": data, "start": start}


@pytest.mark.parametrize("offset", [3e-12, -4e-12])
def test_open_run_gives_its_cycle_edge_and_injected_phase(offset):
    pulling = -2.7e21
    run = open_run(offset, 0.8e-15)
    edge, injected = sspd_bench.open_figures(run, 0.6, sspd.tank_capacitance(F_VCO, pulling))
    assert edge == pytest.approx(offset, abs=0.05e-12)
    assert abs(injected) == pytest.approx(2 / np.pi * 0.8e-15 * 2.7e21, rel=1e-2)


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


def judge(open_edges, closed_edge, open_spurs, closed_spur, ripple=0.0):
    """The bench's judgement from edges in s, spurs as deviation magnitudes in Hz."""
    closed = {"dll_edge_ps": closed_edge * 1e12, "ref_spur_dbc": sspd.spur_dbc(closed_spur, F_REF)}
    return sspd_bench.judged(open_edges, {duty: complex(value) for duty, value in open_spurs.items()}, 50,
                             closed, ripple)


def test_judged_edge_is_the_largest_of_open_and_closed_in_both_orders():
    spurs = {45: 1e5, 55: 1e5}
    (label, edge), _ = judge({45: 3e-12, 55: -5e-12}, 4e-12, spurs, 1e5)
    assert (label, edge) == (("open", 55), pytest.approx(-5.0))
    (label, edge), _ = judge({55: -5e-12, 45: 3e-12}, 4e-12, spurs, 1e5)
    assert (label, edge) == (("open", 55), pytest.approx(-5.0))
    (label, edge), _ = judge({45: 3e-12, 55: -2e-12}, -4e-12, spurs, 1e5)
    assert (label, edge) == (("closed", 50), pytest.approx(-4.0))


def test_judged_spur_is_the_highest_with_the_ripple_bound_in_both_orders():
    edges = {45: 1e-12, 50: 1e-12, 55: 1e-12}
    _, (label, spur) = judge(edges, 1e-12, {45: 1.0e6, 50: 2.0e6, 55: 0.5e6}, 1.2e6, ripple=0.1e6)
    assert label == ("closed", 50)
    assert spur == pytest.approx(sspd.spur_dbc(1.2e6, F_REF))
    _, (label, spur) = judge(edges, 1e-12, {55: 0.5e6, 50: 2.0e6, 45: 1.15e6}, 1.2e6, ripple=0.1e6)
    assert label == ("open", 45)
    assert spur == pytest.approx(sspd.spur_dbc(1.25e6, F_REF))
    _, (label, spur) = judge(edges, 1e-12, {45: 1.15e6, 50: 2.0e6, 55: 0.5e6}, 1.2e6, ripple=0.1e6)
    assert label == ("open", 45)


def test_secant_zero_takes_the_bracketing_pair_in_any_order():
    points = [(0.50, {"qb": 3e-15}), (0.52, {"qb": -1e-15}), (0.51, {"qb": 0.5e-15})]
    for order in (points, points[::-1]):
        level, (first, second, weight) = sspd_bench.secant_zero(order)
        assert level == pytest.approx(0.51 + 0.01 * 0.5 / 1.5)
        assert (first["qb"], second["qb"]) == (0.5e-15, -1e-15)
        assert weight == pytest.approx(1 / 3)


def test_secant_zero_rejects_a_flat_charge():
    with pytest.raises(ValueError):
        sspd_bench.secant_zero([(0.50, {"qb": 1e-15}), (0.52, {"qb": 1e-15})])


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


KPD = 15e-6
ZERO_A = 103e-12
DELAY_SLOPE = 740e-12


class PumpDeck:
    """Open runs of a sampler pair whose pump A charge is a triangle in the lag, falling
    through ZERO_A at KPD, plus `vdll_charge` for each volt of vdll off the preset. The
    ref falling edge moves by DELAY_SLOPE with vdll, and pump B's charge is a sine of the
    tank phase at that edge."""

    def __init__(self, vdll_charge, sign=1, broken=None):
        self.vdll_charge = vdll_charge
        self.sign = sign
        self.broken = broken
        self.calls = []

    def open_runs(self, name, vcp, runs, record=False):
        out = []
        omega = 2 * np.pi / T_VCO
        for lag, vdll, duty in runs:
            self.calls.append((name, lag, vdll, duty))
            offset = (lag - ZERO_A + T_VCO / 2) % T_VCO - T_VCO / 2
            triangle = offset if abs(offset) <= T_VCO / 4 else np.sign(offset) * T_VCO / 2 - offset
            qa = -self.sign * KPD * 4e-9 * omega * triangle + self.vdll_charge * (vdll - sspd_bench.VDLL_PRESET)
            fall = duty / 100 * 4e-9 + 0.55e-9 + DELAY_SLOPE * (vdll - sspd_bench.VDLL_PRESET)
            qb = -20e-15 * np.sin(omega * (lag + fall))
            if self.broken == name:
                qa = float("nan")
            out.append({"qa": qa, "qb": qb, "rise": 170e-12, "fall": fall, "start": 5e-9 + lag})
        return out


@pytest.mark.parametrize("vdll_charge", [0.0, 10e-15, -10e-15])
def test_pump_a_gain_is_taken_at_one_vdll(vdll_charge):
    deck = PumpDeck(vdll_charge)
    lock = sspd_bench.lock_point(deck, 0.6, duties=(50,))
    assert lock["kpd"] == pytest.approx(KPD, rel=1e-6)
    assert lock["lag_a"] == pytest.approx(ZERO_A, abs=1e-16)
    assert lock["slope"] == pytest.approx(DELAY_SLOPE, rel=1e-6, abs=0)
    pair = [call for call in deck.calls if call[0] == "open_a"]
    assert len(pair) == 2 and {call[2] for call in pair} == {sspd_bench.VDLL_PRESET}


def test_pump_a_gain_doubles_with_the_charge():
    single = sspd_bench.lock_point(PumpDeck(5e-15), 0.6, duties=(50,))["kpd"]
    double_deck = PumpDeck(5e-15)
    original = PumpDeck.open_runs

    def doubled(self, name, vcp, runs, record=False):
        found = original(self, name, vcp, runs, record)
        for run in found:
            run["qa"] *= 2
        return found

    double_deck.open_runs = types.MethodType(doubled, double_deck)
    assert sspd_bench.lock_point(double_deck, 0.6, duties=(50,))["kpd"] == pytest.approx(2 * single, rel=1e-6)


def test_pump_a_charge_rising_with_the_lag_moves_the_lock_half_a_tank_period():
    lock = sspd_bench.lock_point(PumpDeck(10e-15, sign=-1), 0.6, duties=(50,))
    assert lock["lag_a"] == pytest.approx(ZERO_A - T_VCO / 2, abs=1e-16)
    assert lock["kpd"] == pytest.approx(KPD, rel=1e-6)


@pytest.mark.parametrize("name", ["open_sweep_a", "open_a"])
def test_pump_a_charge_not_a_number_fails(name):
    with pytest.raises(ValueError):
        sspd_bench.lock_point(PumpDeck(0.0, broken=name), 0.6, duties=(50,))


class OffsetDeck(PumpDeck):
    """PumpDeck whose pump B charge has an offset of `b_offset` at the preset, falling by
    `b_fall` for each volt of vdll."""

    def __init__(self, b_offset, b_fall=100e-15):
        super().__init__(0.0)
        self.b_offset = b_offset
        self.b_fall = b_fall

    def open_runs(self, name, vcp, runs, record=False):
        found = super().open_runs(name, vcp, runs, record)
        for run, (_, vdll, _) in zip(found, runs):
            run["qb"] += self.b_offset - self.b_fall * (vdll - sspd_bench.VDLL_PRESET)
        return found


@pytest.mark.parametrize("charges, step", [
    ([-9.8, -17.0, -15.8, -7.7, -0.7, -1.6], -0.1),
    ([9.8, 17.0, 15.8, 7.7, 0.7, 1.6], 0.1),
    ([-8.7, -0.2, 0.7, -7.0, -15.9, -16.6], 0.0),
    ([0.7, -0.2, -8.7], 0.0),
])
def test_b_preset_moves_toward_a_zero(charges, step):
    assert sspd_bench.b_preset_move(np.array(charges) * 1e-15) == pytest.approx(step)


@pytest.mark.parametrize("charges", [[], [1e-15], [1e-15, float("nan"), -1e-15]])
def test_b_preset_move_rejects_garbled_sweeps(charges):
    with pytest.raises(ValueError):
        sspd_bench.b_preset_move(charges)


def test_b_sweep_at_the_preset_when_it_holds_a_zero():
    deck = OffsetDeck(-5e-15)
    lock = sspd_bench.lock_point(deck, 0.6, duties=(50,))
    assert lock["b_preset"] == pytest.approx(sspd_bench.VDLL_PRESET)
    assert not any(call[0].startswith("open_sweep_2") for call in deck.calls)


@pytest.mark.parametrize("offset, preset", [(-25e-15, 0.5), (25e-15, 0.7)])
def test_b_sweep_moves_its_preset_to_find_a_zero(offset, preset):
    deck = OffsetDeck(offset)
    lock = sspd_bench.lock_point(deck, 0.6, duties=(50,))
    assert lock["b_preset"] == pytest.approx(preset)
    level, (first, second, weight) = sspd_bench.secant_zero(lock["points"][50])
    charge = first["qb"] + weight * (second["qb"] - first["qb"])
    assert abs(charge) < 1e-18
    assert lock["kpd"] == pytest.approx(KPD, rel=1e-6)


def test_b_sweep_with_no_zero_fails():
    with pytest.raises(ValueError, match="no zero"):
        sspd_bench.lock_point(OffsetDeck(-45e-15, b_fall=50e-15), 0.6, duties=(50,))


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


@pytest.mark.parametrize("change", ["capacitance_none", "capacitance_zero", "capacitance_text", "current_short",
                                    "current_nan", "tank_flat", "tank_nan", "gain_negative", "gain_missing",
                                    "vctrl_short", "reference_zero", "too_few_cycles", "cycles_fraction"])
def test_injected_spur_rejects_missing_or_garbled_input(change):
    t, tank, slope = tank_run(cycles=8)
    current_p, current_n = load_currents(slope, 1e-15, clock(t, 0.5 / F_REF) > 0.6)
    arguments = {"t": t, "tank": tank, "current_p": current_p, "current_n": current_n, "capacitance": TANK_C,
                 "reference": F_REF, "cycles": 4, "vctrl": 0.6 + 1e-3 * np.sin(2 * np.pi * F_REF * t),
                 "gain": GAIN}
    if change == "capacitance_none":
        arguments["capacitance"] = None
    elif change == "capacitance_zero":
        arguments["capacitance"] = 0.0
    elif change == "capacitance_text":
        arguments["capacitance"] = "large"
    elif change == "current_short":
        arguments["current_p"] = current_p[:-1]
    elif change == "current_nan":
        arguments["current_n"][11] = np.nan
    elif change == "tank_flat":
        arguments["tank"] = np.full(t.size, 0.2)
    elif change == "tank_nan":
        arguments["tank"][3] = np.nan
    elif change == "gain_negative":
        arguments["gain"] = -GAIN
    elif change == "gain_missing":
        arguments["gain"] = None
    elif change == "vctrl_short":
        arguments["vctrl"] = arguments["vctrl"][:-2]
    elif change == "reference_zero":
        arguments["reference"] = 0.0
    elif change == "too_few_cycles":
        arguments["cycles"] = 8
    elif change == "cycles_fraction":
        arguments["cycles"] = 2.5
    with pytest.raises(ValueError):
        sspd.injected_spur(**arguments)


@pytest.mark.parametrize("frequency, pulling", [(8e9, 2.7e21), (8e9, 0.0), (0.0, -2.7e21), (8e9, None),
                                                (float("nan"), -2.7e21)])
def test_tank_capacitance_rejects_a_bad_pulling(frequency, pulling):
    with pytest.raises(ValueError):
        sspd.tank_capacitance(frequency, pulling)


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


def inline_cells(names):
    return "* cells\n" + "".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n" for name in names)


def test_inline_cell_list_keeps_every_cell_but_the_oscillator(tmp_path):
    names = ["sspd", "vco", "loop_filter", "ref_buffer", "dll_delay", "bias", "coil"]
    corner = types.SimpleNamespace(netlist_text=inline_cells(names), folder=tmp_path)
    text = sspd_bench.deck_cells(corner, tmp_path / "fitted.spice")
    kept = (tmp_path / "deck_cells.spice").read_text()
    assert ".subckt vco" not in kept
    assert all(f".subckt {name} " in kept for name in names if name != "vco")
    assert text.index("deck_cells.spice") < text.index("fitted.spice")
    assert ".subckt sspd a b" in sspd_bench.sspd_text(corner)


def test_inline_cell_list_without_ends_or_with_a_stray_line_fails(tmp_path):
    names = ["sspd", "loop_filter", "ref_buffer", "dll_delay", "bias"]
    for text in (inline_cells(names) + ".subckt open a b\nr1 a b 1k\n", inline_cells(names) + "r9 a b 1k\n"):
        corner = types.SimpleNamespace(netlist_text=text, folder=tmp_path)
        with pytest.raises(ValueError):
            sspd_bench.deck_cells(corner, tmp_path / "fitted.spice")
    corner = types.SimpleNamespace(netlist_text=inline_cells(["bias"]), folder=tmp_path)
    with pytest.raises(ValueError, match="no subcircuit sspd"):
        sspd_bench.sspd_text(corner)


# ==============================================================================
# Pulse A's guard in the open runs
# ==============================================================================

def guard_deck(log):
    """A Deck whose runs return `log`, with pulse A's ramp end read."""
    deck = object.__new__(sspd_bench.Deck)
    deck.vdd, deck.runs, deck.guarded = 1.2, 0, True
    deck.simulate = lambda name, tokens, lines: (log, 0.0)
    return deck


def test_guard_is_ref_in_fall_less_the_ramp_end():
    log = ("RESULT open_0 1e-15 -2e-15 1.1e-8 1.3e-8\nRESULT guard_0 1.26e-8 1.28e-8\n"
           "RESULT open_1 1e-15 -2e-15 1.1e-8 1.3e-8\nRESULT guard_1 1.29e-8 1.28e-8\n")
    runs = guard_deck(log).open_runs("guard", 0.6, [(0.0, 0.6, 45), (0.0, 0.6, 45)])
    assert runs[0]["guard"] == pytest.approx(0.2e-9)
    assert runs[1]["guard"] == pytest.approx(-0.1e-9)


def test_missing_guard_fails():
    with pytest.raises(ValueError, match="guard_0"):
        guard_deck("RESULT open_0 1e-15 -2e-15 1.1e-8 1.3e-8\n").open_runs("guard", 0.6, [(0.0, 0.6, 45)])
