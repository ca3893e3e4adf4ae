# ------------------------------------------------------------------------------
# vco.py   oscillator range, overlap, gain and slow-step figures
# ------------------------------------------------------------------------------
import numpy as np

from meas import crossing
from meas.arrays import finite


# ==============================================================================
# Frequency
# ==============================================================================

def tank_frequency(t, v, window):
    """Mean frequency of the differential tank voltage over the last `window` seconds."""
    t = finite("time", t, 2)
    return crossing.frequency(t, v, start=t[-1] - window)


# ==============================================================================
# Envelope and swing
# ==============================================================================

def chunk_envelopes(t, v, chunk):
    """Half the peak-to-peak of v in each whole chunk of `chunk` seconds from t[0]."""
    t = finite("time", t, 3)
    v = finite("value", v, 3)
    if t.shape != v.shape:
        raise ValueError("time and value differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not chunk > 0:
        raise ValueError("the chunk must be positive")
    count = int(np.floor((t[-1] - t[0]) / chunk + 1e-6))
    if count < 1:
        raise ValueError("the record is shorter than one chunk")
    envelopes = []
    for index in range(count):
        start, stop = t[0] + index * chunk, t[0] + (index + 1) * chunk
        inside = (t >= start - 1e-6 * chunk) & (t <= stop + 1e-6 * chunk)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"chunk {index} holds fewer than three samples")
        envelopes.append(np.ptp(v[inside]) / 2)
    return np.array(envelopes)


def chunk_means(t, v, chunk):
    """Time average of v in each whole chunk of `chunk` seconds from t[0]."""
    t = finite("time", t, 3)
    v = finite("value", v, 3)
    if t.shape != v.shape:
        raise ValueError("time and value differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if not chunk > 0:
        raise ValueError("the chunk must be positive")
    count = int(np.floor((t[-1] - t[0]) / chunk + 1e-6))
    if count < 1:
        raise ValueError("the record is shorter than one chunk")
    # time-weighted, because the simulator's steps crowd around fast edges
    means = []
    for index in range(count):
        start, stop = t[0] + index * chunk, t[0] + (index + 1) * chunk
        inside = (t > start) & (t < stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"chunk {index} holds fewer than three samples")
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, v)
        means.append(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / chunk)
    return np.array(means)


def settled_chunk(envelopes, fraction, most, levels=None, tolerance=None):
    """First chunk whose envelope lies within `fraction` of the chunk before it.

    With levels (a mean a chunk, such as vctrl) the level must also lie within
    `tolerance` of the chunk before. A record that has not settled by chunk `most`
    (counted from 1) raises.
    """
    envelopes = finite("envelopes", envelopes, 1)
    if not 0 < fraction < 1:
        raise ValueError("the fraction must lie between 0 and 1")
    if np.any(envelopes <= 0):
        raise ValueError("an envelope is not positive")
    if levels is not None:
        levels = finite("levels", levels, 1)
        if levels.shape != envelopes.shape:
            raise ValueError("levels and envelopes differ in length")
        if tolerance is None or not tolerance > 0:
            raise ValueError("levels need a positive tolerance")
    for index in range(1, min(envelopes.size, most)):
        still = abs(envelopes[index] - envelopes[index - 1]) <= fraction * envelopes[index]
        if levels is not None:
            still = still and abs(levels[index] - levels[index - 1]) <= tolerance
        if still:
            return index + 1
    raise ValueError(f"the envelope has not settled within {min(envelopes.size, most)} chunks")


def most_forward(base_p, collector_p, base_n, collector_n):
    """Most forward base-collector voltage of either HBT over the samples given."""
    values = [finite(name, values, 2) for name, values in (
        ("base_p", base_p), ("collector_p", collector_p), ("base_n", base_n), ("collector_n", collector_n))]
    if len({value.size for value in values}) != 1:
        raise ValueError("the four waveforms differ in length")
    return float(max(np.max(values[0] - values[1]), np.max(values[2] - values[3])))


def point_gains(vctrl, frequency):
    """Slope of frequency against vctrl at each point, central where both sides exist."""
    vctrl = finite("vctrl", vctrl, 3)
    frequency = finite("frequency", frequency, 3)
    if vctrl.shape != frequency.shape:
        raise ValueError("vctrl and frequency differ in length")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise strictly")
    return np.gradient(frequency, vctrl, edge_order=1)


def spread_pct(values):
    """Half the range of `values` in percent of its centre, (max - min) / (max + min)."""
    values = finite("values", values, 2)
    if np.any(values <= 0) and np.any(values >= 0):
        raise ValueError("the values change sign or touch zero")
    high, low = np.max(np.abs(values)), np.min(np.abs(values))
    return float(100 * (high - low) / (high + low))


# ==============================================================================
# Bands
# ==============================================================================

def band_overlap(low, high):
    """Least overlap of neighbouring codes in percent of the lower band's span.

    low[k] and high[k] are code k's frequencies at the two ends of the control
    range. Either end may be the higher one, and the codes may run up or down
    in frequency; of each neighbouring pair the band with the lower centre is
    taken as the lower band.
    """
    low = finite("low", low, 2)
    high = finite("high", high, 2)
    if low.shape != high.shape:
        raise ValueError("low and high need one value per code")
    bottom, top = np.minimum(low, high), np.maximum(low, high)
    if np.any(top - bottom <= 0):
        raise ValueError("a band has no span")

    overlaps = []
    for k in range(low.size - 1):
        pair = (k, k + 1)
        lower, upper = sorted(pair, key=lambda code: bottom[code] + top[code])
        overlaps.append(100 * (top[lower] - bottom[upper]) / (top[lower] - bottom[lower]))
    return min(overlaps)


def gain(v1, f1, v2, f2):
    """Slope between two runs of one band, signed, in Hz/V."""
    if not all(np.isfinite([v1, f1, v2, f2])):
        raise ValueError("gain needs finite voltages and frequencies")
    if v1 == v2:
        raise ValueError("gain needs two different control voltages")
    return (f2 - f1) / (v2 - v1)


def flanking_gain(points, centre, least, most):
    """Slope between a run below and a run above centre, each least to most away in vctrl.

    points are (vctrl, frequency) runs. On each side the run farthest from centre within
    most is taken, so the slope spans the centre as a central difference does. Returns the
    slope and the span in vctrl of the two runs.
    """
    points = np.array([(float(v), float(f)) for v, f in points], dtype=float).reshape(-1, 2)
    if not np.all(np.isfinite(points)) or not np.isfinite(centre) or not 0 < least < most:
        raise ValueError("the gain needs finite runs and centre, and 0 < least < most")
    pair = []
    for side in (-1, 1):
        away = side * (points[:, 0] - centre)
        inside = points[(away >= least * (1 - 1e-9)) & (away <= most * (1 + 1e-9))]
        if inside.shape[0] == 0:
            raise ValueError(f"no run {least * 1e3:.0f} to {most * 1e3:.0f} mV {'above' if side > 0 else 'below'} "
                             f"{centre:.4f} V for the gain")
        pair.append(inside[np.argmax(np.abs(inside[:, 0] - centre))])
    (v1, f1), (v2, f2) = pair
    return float(gain(v1, f1, v2, f2)), float(v2 - v1)


# ==============================================================================
# 8 GHz search
# ==============================================================================

def choose_band(codes, v_low, f_low, v_high, f_high, target):
    """Band whose control range holds target nearest its middle, and the interpolated vctrl.

    f_low and f_high hold every code's frequency at v_low and v_high.
    """
    codes = list(codes)
    f_low = finite("f_low", f_low)
    f_high = finite("f_high", f_high)
    if not (len(codes) == f_low.size == f_high.size):
        raise ValueError("codes and frequencies differ in length")
    if v_high <= v_low:
        raise ValueError("v_high must lie above v_low")

    best = None
    for code, lo, hi in zip(codes, f_low, f_high):
        if hi == lo:
            continue
        position = (target - lo) / (hi - lo)
        if 0 <= position <= 1 and (best is None or abs(position - 0.5) < abs(best[1] - 0.5)):
            best = (code, position)
    if best is None:
        raise ValueError(f"no band reaches {target:g}")
    code, position = best
    return code, v_low + position * (v_high - v_low)


def inverse_square_line(first, second):
    """Offset and slope a code of f^-2, through two runs (code, frequency) at one vctrl.

    Every cell of the bank takes one unit of capacitance off the tank, so f^-2 is a
    straight line in the code.
    """
    (code_a, f_a), (code_b, f_b) = first, second
    finite("band runs", [code_a, f_a, code_b, f_b], 4)
    if f_a <= 0 or f_b <= 0:
        raise ValueError("frequencies must be positive")
    if code_a == code_b:
        raise ValueError("the line needs two different codes")
    if f_a == f_b:
        raise ValueError("the two codes have one frequency")
    slope = (f_b ** -2 - f_a ** -2) / (code_b - code_a)
    return float(f_a ** -2 - slope * code_a), float(slope)


def code_offset(code, frequency, target, line):
    """Codes from a run of `code` to target, on the slope of the f^-2 line.

    The offset is positive where target lies toward higher codes, whichever way the
    bank runs in frequency.
    """
    finite("run and target", [code, frequency, target], 3)
    finite("line", line, 2)
    if frequency <= 0 or target <= 0:
        raise ValueError("frequencies must be positive")
    slope = line[1]
    if slope == 0:
        raise ValueError("the line has no slope")
    return float((target ** -2 - frequency ** -2) / slope)


def line_band(line, target, codes):
    """Code whose frequency on the f^-2 line lies nearest target, clipped to codes."""
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError("the codes must run up in steps of one")
    offset, slope = finite("line", line, 2)
    if not np.isfinite(target) or target <= 0:
        raise ValueError("the target must be a positive frequency")
    if slope == 0:
        raise ValueError("the line has no slope")
    return int(np.clip(np.rint((target ** -2 - offset) / slope), codes[0], codes[-1]))


def secant(points, target):
    """Control voltage for target, through the nearest runs either side of it.

    Runs that straddle target are preferred to the two nearest, because a few MHz
    of settling error in two close runs can turn the slope round.
    """
    points = [(float(v), float(f)) for v, f in points]
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise ValueError("the secant needs two finite runs")
    below = [point for point in points if point[1] <= target]
    above = [point for point in points if point[1] > target]
    if below and above:
        pair = [max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])]
    else:
        pair = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (v1, f1), (v2, f2) = pair
    slope = gain(v1, f1, v2, f2)
    if slope == 0:
        raise ValueError("the two runs have one frequency")
    return v1 + (target - f1) / slope


# ==============================================================================
# Slow band step
# ==============================================================================

def slow_step(t, gate, gate_static, f_static, start):
    """Peak |df/dt|, delay and duration of a slow step, from two curves.

    gate(t) is the cell's switch gate in a transient of the drive alone, and
    f_static the frequency of oscillator runs with the gate held at gate_static.
    df/dt is df/dVg times dVg/dt. Delay and duration run from `start` until the
    frequency has made 10% and 90% of its move. Returns (Hz/s, s, s, move in Hz).
    """
    t = finite("time", t, 3)
    gate = finite("gate", gate, 3)
    gate_static = finite("static gate", gate_static, 3)
    f_static = finite("static frequency", f_static, 3)
    if t.shape != gate.shape or gate_static.shape != f_static.shape:
        raise ValueError("curves differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    order = np.argsort(gate_static)
    gate_static, f_static = gate_static[order], f_static[order]
    if np.any(np.diff(gate_static) <= 0):
        raise ValueError("static gate voltages repeat")
    if gate.min() < gate_static[0] - 1e-3 or gate.max() > gate_static[-1] + 1e-3:
        raise ValueError("the gate leaves the range of the static runs")
    if not t[0] <= start < t[-1]:
        raise ValueError("the step starts outside the transient")

    # chain rule, slope of the static curve taken at each gate voltage
    slope = np.interp(gate, gate_static, np.gradient(f_static, gate_static))
    dfdt = slope * np.gradient(gate, t)
    after = t >= start
    frequency = np.interp(gate, gate_static, f_static)[after]
    time = t[after]

    move = frequency[-1] - frequency[0]
    if abs(move) <= 1e-3 * np.ptp(f_static) or abs(move) == 0:
        raise ValueError("the frequency does not move")
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if np.ptp(frequency[tail]) > 0.02 * abs(move):
        raise ValueError("the step has not finished by the end of the transient")

    progress = (frequency - frequency[0]) / move
    delay = time[np.argmax(progress >= 0.1)] - start
    duration = time[np.argmax(progress >= 0.9)] - start
    return np.max(np.abs(dfdt[after])), delay, duration, move
