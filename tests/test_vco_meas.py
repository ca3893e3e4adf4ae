# ------------------------------------------------------------------------------
# test_vco_meas.py   known answers for the oscillator figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import vco

# ==============================================================================
# Frequency
# ==============================================================================


def test_tank_frequency_last_window():
    # 7.0 GHz settling into 8.0 GHz, only the last nanosecond counts
    t = np.arange(0, 3e-9, 2.5e-12)
    f = np.where(t < 1.8e-9, 7.0e9, 8.0e9)
    phase = 2 * np.pi * np.cumsum(f) * 2.5e-12
    assert vco.tank_frequency(t, np.sin(phase), 1e-9) == pytest.approx(8.0e9, rel=2e-3)


def test_tank_frequency_rejects_short_window():
    t = np.arange(0, 3e-9, 2.5e-12)
    with pytest.raises(ValueError):
        vco.tank_frequency(t, np.sin(2 * np.pi * 8e9 * t), 0.1e-9)


# ==============================================================================
# Envelope, swing and spread
# ==============================================================================


def decaying_tank(stop=6e-9, start=1.0, final=0.8, tau=1e-9):
    # 8 GHz whose envelope falls from `start` to `final` with time constant tau
    t = np.arange(0, stop, 2.5e-12)
    envelope = final + (start - final) * np.exp(-t / tau)
    return t, envelope * np.sin(2 * np.pi * 8e9 * t + 0.3)


def test_chunk_envelopes_known():
    t = np.arange(0, 3e-9 + 1e-13, 2.5e-12)
    v = np.where(t < 1e-9, 0.9, np.where(t < 2e-9, 0.45, 0.6)) * np.sin(2 * np.pi * 8e9 * t)
    envelopes = vco.chunk_envelopes(t, v, 1e-9)
    assert envelopes.size == 3
    assert envelopes == pytest.approx([0.9, 0.45, 0.6], rel=2e-3)


def test_chunk_envelopes_half_of_peak_to_peak():
    t = np.arange(0, 2e-9, 2.5e-12)
    v = 0.2 + 0.5 * np.sin(2 * np.pi * 8e9 * t)
    assert vco.chunk_envelopes(t, v, 1e-9)[0] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "chunk", "lengths"])
def test_chunk_envelopes_rejects_garbled(change):
    t, v = decaying_tank()
    chunk = 1e-9
    if change == "short":
        chunk = 10e-9
    elif change == "nan":
        v[40] = np.nan
    elif change == "backwards":
        t = t[::-1]
    elif change == "chunk":
        chunk = 0.0
    elif change == "lengths":
        v = v[:-1]
    with pytest.raises(ValueError):
        vco.chunk_envelopes(t, v, chunk)


def test_settled_chunk_known():
    # the chunk-to-chunk move falls below 0.5% at the sixth chunk
    t, v = decaying_tank(stop=8e-9)
    envelopes = vco.chunk_envelopes(t, v, 1e-9)
    moves = np.abs(np.diff(envelopes)) / envelopes[1:]
    expected = int(np.argmax(moves <= 0.005)) + 2
    assert vco.settled_chunk(envelopes, 0.005, 8) == expected
    assert expected == 6
    # twice the fraction settles earlier
    assert vco.settled_chunk(envelopes, 0.01, 8) < expected


def test_settled_chunk_rising_envelope():
    assert vco.settled_chunk([0.5, 0.8, 0.9, 0.903], 0.005, 4) == 4
    assert vco.settled_chunk([0.903, 0.9, 0.8, 0.5][::-1], 0.005, 4) == 4


def test_settled_chunk_counts_chunks_not_time():
    envelopes = [1.0, 0.9, 0.85, 0.84, 0.839]
    assert vco.settled_chunk(envelopes, 0.005, 5) == 5
    with pytest.raises(ValueError):
        vco.settled_chunk(envelopes, 0.005, 4)


@pytest.mark.parametrize("envelopes, fraction", [
    ([0.9], 0.005),
    ([0.9, np.nan, 0.9], 0.005),
    ([0.9, 0.0, 0.9], 0.005),
    ([0.9, 0.9], 0.0),
    ([0.9, 0.9], 1.5),
])
def test_settled_chunk_rejects_garbled(envelopes, fraction):
    with pytest.raises(ValueError):
        vco.settled_chunk(envelopes, fraction, 8)


def test_chunk_means_known():
    t = np.linspace(0, 2e-9, 801)
    level = np.where(t < 0.999e-9, 0.70, 0.35) + 0.01 * np.sin(2 * np.pi * 8e9 * t)
    assert vco.chunk_means(t, level, 1e-9) == pytest.approx([0.70, 0.35], abs=1e-3)
    # crowded samples in the first half of a chunk must not weigh more
    crowded = np.sort(np.concatenate((np.linspace(0, 0.5e-9, 2001)[:-1], np.linspace(0.5e-9, 1e-9, 21))))
    ramp = crowded / 1e-9
    assert vco.chunk_means(crowded, ramp, 1e-9)[0] == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(ValueError):
        vco.chunk_means(t, level[:-1], 1e-9)
    with pytest.raises(ValueError):
        vco.chunk_means(t, level, 3e-9)


def test_settled_chunk_waits_for_the_level():
    # the envelope is flat from chunk 2, vctrl moves 1 mV, then 0.5, 0.25, 0.1 mV
    envelopes = [0.8, 0.88, 0.88, 0.88, 0.88, 0.88]
    levels = [0.700, 0.7040, 0.7030, 0.7025, 0.70225, 0.70215]
    assert vco.settled_chunk(envelopes, 0.0015, 6) == 3
    assert vco.settled_chunk(envelopes, 0.0015, 6, levels, 0.3e-3) == 5
    assert vco.settled_chunk(envelopes, 0.0015, 6, levels[::-1][:1] + levels[1:], 0.3e-3) == 5
    with pytest.raises(ValueError):
        vco.settled_chunk(envelopes, 0.0015, 6, levels, 0.05e-3)


@pytest.mark.parametrize("levels, tolerance", [([0.7, 0.7], 1e-4), ([0.7, 0.7, np.nan], 1e-4),
                                               ([0.7, 0.7, 0.7], None), ([0.7, 0.7, 0.7], 0.0)])
def test_settled_chunk_rejects_garbled_levels(levels, tolerance):
    with pytest.raises(ValueError):
        vco.settled_chunk([0.88, 0.88, 0.88], 0.0015, 3, levels, tolerance)


def test_most_forward_picks_either_side():
    phase = np.linspace(0, 4 * np.pi, 400)
    collector_p = 1.2 + 0.45 * np.sin(phase)
    collector_n = 1.2 - 0.45 * np.sin(phase)
    base_p = 1.04 + 0.30 * np.sin(phase + np.pi)
    base_n = 1.04 + 0.25 * np.sin(phase)
    # side p reaches 1.04 + 0.30 - 1.2 + 0.45, side n 1.04 + 0.25 - 1.2 + 0.45
    assert vco.most_forward(base_p, collector_p, base_n, collector_n) == pytest.approx(0.59, abs=1e-3)
    assert vco.most_forward(base_n, collector_n, base_p, collector_p) == pytest.approx(0.59, abs=1e-3)


def test_most_forward_reverse_bias_is_negative():
    flat = np.full(10, 1.2)
    assert vco.most_forward(flat - 0.3, flat, flat - 0.2, flat) == pytest.approx(-0.2)


def test_most_forward_rejects_garbled():
    flat = np.full(10, 1.2)
    with pytest.raises(ValueError):
        vco.most_forward(flat, flat[:-1], flat, flat)
    with pytest.raises(ValueError):
        vco.most_forward(flat, np.append(flat[:-1], np.nan), flat, flat)


def test_point_gains_known():
    # f = 8 GHz + 300 MHz/V (v - 0.6) + 400 MHz/V^2 (v - 0.6)^2
    vctrl = np.linspace(0.3, 0.9, 9)
    f = 8e9 + 300e6 * (vctrl - 0.6) + 400e6 * (vctrl - 0.6) ** 2
    gains = vco.point_gains(vctrl, f)
    assert gains[1:-1] == pytest.approx(300e6 + 800e6 * (vctrl[1:-1] - 0.6), rel=1e-6)
    assert gains[0] == pytest.approx(300e6 + 800e6 * (0.3375 - 0.6), rel=1e-6)
    assert vco.point_gains(vctrl, -f)[4] == pytest.approx(-300e6, rel=1e-6)


@pytest.mark.parametrize("vctrl, f", [
    ([0.3, 0.6], [7.9e9, 8.0e9]),
    ([0.3, 0.6, 0.6], [7.9e9, 8.0e9, 8.1e9]),
    ([0.6, 0.3, 0.9], [7.9e9, 8.0e9, 8.1e9]),
    ([0.3, 0.6, 0.9], [7.9e9, np.nan, 8.1e9]),
    ([0.3, 0.6, 0.9], [7.9e9, 8.0e9]),
])
def test_point_gains_rejects_garbled(vctrl, f):
    with pytest.raises(ValueError):
        vco.point_gains(vctrl, f)


def test_spread_known():
    # 131 to 155 is 8.4% about its centre of 143
    assert vco.spread_pct([141, 131, 155]) == pytest.approx(100 * 12 / 143)
    assert vco.spread_pct([155, 141, 131]) == pytest.approx(100 * 12 / 143)
    assert vco.spread_pct([100, 300]) == pytest.approx(50.0)
    assert vco.spread_pct([-100, -300]) == pytest.approx(50.0)


@pytest.mark.parametrize("values", [[140], [140, np.nan], [140, 0], [140, -130]])
def test_spread_rejects_garbled(values):
    with pytest.raises(ValueError):
        vco.spread_pct(values)


# ==============================================================================
# Overlap and gain
# ==============================================================================
# three bands of 200 MHz, 100 MHz apart, except a 150 MHz gap above the second
LOW = np.array([7.8e9, 7.9e9, 8.05e9])
HIGH = LOW + 0.2e9


def test_overlap_known():
    # 50% between the first two, 25% between the last two
    assert vco.band_overlap(LOW, HIGH) == pytest.approx(25.0)


@pytest.mark.parametrize("low, high", [
    (LOW, HIGH),
    (LOW[::-1], HIGH[::-1]),
    (HIGH, LOW),
    (HIGH[::-1], LOW[::-1]),
])
def test_overlap_either_order(low, high):
    assert vco.band_overlap(low, high) == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    assert vco.band_overlap([7.8e9, 8.1e9], [8.0e9, 8.3e9]) == pytest.approx(-50.0)


@pytest.mark.parametrize("low, high", [
    ([7.8e9], [8.0e9]),
    ([7.8e9, 7.9e9], [8.0e9]),
    ([7.8e9, 7.9e9], [7.8e9, 8.1e9]),
    ([7.8e9, np.nan], [8.0e9, 8.1e9]),
])
def test_overlap_rejects_garbled(low, high):
    with pytest.raises(ValueError):
        vco.band_overlap(low, high)


def test_gain_sign_and_size():
    assert vco.gain(0.4, 7.95e9, 0.6, 8.01e9) == pytest.approx(300e6)
    assert vco.gain(0.6, 8.01e9, 0.4, 7.95e9) == pytest.approx(300e6)
    assert vco.gain(0.4, 8.01e9, 0.6, 7.95e9) == pytest.approx(-300e6)
    with pytest.raises(ValueError):
        vco.gain(0.5, 8e9, 0.5, 8.1e9)


# ==============================================================================
# 8 GHz search
# ==============================================================================


def test_choose_band_nearest_middle():
    # 8.0 GHz sits at 75% of band 0's range and 35% of band 1's
    low = [7.85e9, 7.93e9, 8.1e9]
    high = [8.05e9, 8.13e9, 8.3e9]
    for codes, f_low, f_high in (([0, 1, 2], low, high), ([2, 1, 0], low[::-1], high[::-1])):
        band, vctrl = vco.choose_band(codes, 0.2, f_low, 1.0, f_high, 8.0e9)
        assert band == 1
        assert vctrl == pytest.approx(0.2 + 0.35 * 0.8)


def test_choose_band_falling_gain():
    band, vctrl = vco.choose_band([5], 0.2, [8.1e9], 1.0, [7.9e9], 8.0e9)
    assert (band, vctrl) == (5, pytest.approx(0.6))


def test_choose_band_none_reaches():
    with pytest.raises(ValueError):
        vco.choose_band([0, 1], 0.2, [7.0e9, 7.2e9], 1.0, [7.2e9, 7.4e9], 8.0e9)
    with pytest.raises(ValueError):
        vco.choose_band([0, 1], 0.2, [7.0e9], 1.0, [7.2e9, 7.4e9], 8.0e9)


def test_secant_prefers_straddling_runs():
    # the two nearest runs disagree by a settling error, the straddling pair does not
    points = [(0.2, 7.6e9), (0.5, 7.95e9), (0.66, 8.012e9), (0.7, 8.01e9)]
    assert vco.secant(points, 8.0e9) == pytest.approx(0.5 + 0.05 / 0.06 * 0.2)
    assert vco.secant(points[::-1], 8.0e9) == pytest.approx(0.5 + 0.05 / 0.06 * 0.2)


def test_secant_extrapolates_from_nearest():
    points = [(0.2, 7.6e9), (0.5, 7.9e9), (0.7, 7.95e9)]
    assert vco.secant(points, 8.0e9) == pytest.approx(0.9)


@pytest.mark.parametrize("points", [[(0.5, 8e9)], [(0.5, 7.9e9), (0.6, np.nan)], [(0.5, 7.9e9), (0.6, 7.9e9)]])
def test_secant_rejects_garbled(points):
    with pytest.raises(ValueError):
        vco.secant(points, 8.0e9)


# ==============================================================================
# Slow band step
# ==============================================================================
TAU = 50e-6


def falling_gate(vdd=1.2, start=1e-6, stop=600e-6):
    t = np.linspace(0, stop, 30001)
    return t, np.where(t < start, vdd, vdd * np.exp(-(t - start) / TAU))


def test_slow_step_linear_static():
    # 100 MHz over the whole gate swing, steepest at the start of the fall
    t, gate = falling_gate()
    levels = np.linspace(0, 1.2, 13)
    f = 8.0e9 + 100e6 * levels / 1.2
    peak, delay, duration, move = vco.slow_step(t, gate, levels, f, 1e-6)
    assert peak == pytest.approx(100e6 / TAU, rel=0.02)
    assert delay == pytest.approx(-TAU * np.log(0.9), rel=0.02)
    assert duration == pytest.approx(-TAU * np.log(0.1), rel=0.02)
    assert move == pytest.approx(-100e6, rel=1e-3)


def test_slow_step_sharp_static():
    # the step is made between 0.8 and 0.9 V, so the peak sits there
    t, gate = falling_gate()
    levels = np.linspace(0, 1.2, 49)
    f = 8.0e9 + 100e6 * np.clip((levels - 0.8) / 0.1, 0, 1)
    peak, delay, duration, move = vco.slow_step(t, gate, levels, f, 1e-6)
    assert peak == pytest.approx(1e9 * 0.9 / TAU, rel=0.1)
    assert delay == pytest.approx(TAU * np.log(1.2 / 0.89), rel=0.05)
    assert duration == pytest.approx(TAU * np.log(1.2 / 0.81), rel=0.05)
    assert move < 0


def test_slow_step_rising_is_the_same_size():
    t, gate = falling_gate()
    levels = np.linspace(0, 1.2, 13)
    f = 8.0e9 + 100e6 * levels / 1.2
    peak, _, _, move = vco.slow_step(t, 1.2 - gate, levels, f, 1e-6)
    assert peak == pytest.approx(100e6 / TAU, rel=0.02)
    assert move == pytest.approx(100e6, rel=1e-3)


def test_slow_step_unfinished():
    t, gate = falling_gate(stop=60e-6)
    levels = np.linspace(0, 1.2, 13)
    with pytest.raises(ValueError):
        vco.slow_step(t, gate, levels, 8e9 + 1e8 * levels, 1e-6)


@pytest.mark.parametrize("change", ["repeat", "short", "nan", "no move", "outside"])
def test_slow_step_rejects_garbled(change):
    t, gate = falling_gate()
    levels = np.linspace(0, 1.2, 13)
    f = 8e9 + 1e8 * levels
    if change == "repeat":
        levels[3] = levels[4]
    elif change == "short":
        f = f[:-1]
    elif change == "nan":
        f[5] = np.nan
    elif change == "no move":
        f = np.full_like(levels, 8e9)
    elif change == "outside":
        levels = levels[2:-2]
        f = f[2:-2]
    with pytest.raises(ValueError):
        vco.slow_step(t, gate, levels, f, 1e-6)
