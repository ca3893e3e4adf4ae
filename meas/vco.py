# ------------------------------------------------------------------------------
# vco.py   oscillator range, overlap, gain and slow-step figures
# ------------------------------------------------------------------------------
import numpy as np

from meas import crossing


def _finite(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} needs a 1-D array of at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


# ==============================================================================
# Frequency
# ==============================================================================

def tank_frequency(t, v, window):
    """Mean frequency of the differential tank voltage over the last `window` seconds."""
    t = _finite("time", t, 2)
    return crossing.frequency(t, v, start=t[-1] - window)


# ==============================================================================
# Envelope and swing
# ==============================================================================

def chunk_envelopes(t, v, chunk):
    """Half the peak-to-peak of v in each whole chunk of `chunk` seconds from t[0]."""
    t = _finite("time", t, 3)
    v = _finite("value", v, 3)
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
    t = _finite("time", t, 3)
    v = _finite("value", v, 3)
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
    envelopes = _finite("envelopes", envelopes, 1)
    if not 0 < fraction < 1:
        raise ValueError("the fraction must lie between 0 and 1")
    if np.any(envelopes <= 0):
        raise ValueError("an envelope is not positive")
    if levels is not None:
        levels = _finite("levels", levels, 1)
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
    values = [_finite(name, values, 2) for name, values in (
        ("base_p", base_p), ("collector_p", collector_p), ("base_n", base_n), ("collector_n", collector_n))]
    if len({value.size for value in values}) != 1:
        raise ValueError("the four waveforms differ in length")
    return float(max(np.max(values[0] - values[1]), np.max(values[2] - values[3])))


def point_gains(vctrl, frequency):
    """Slope of frequency against vctrl at each point, central where both sides exist."""
    vctrl = _finite("vctrl", vctrl, 3)
    frequency = _finite("frequency", frequency, 3)
    if vctrl.shape != frequency.shape:
        raise ValueError("vctrl and frequency differ in length")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl must rise strictly")
    return np.gradient(frequency, vctrl, edge_order=1)


def spread_pct(values):
    """Half the range of `values` in percent of its centre, (max - min) / (max + min)."""
    values = _finite("values", values, 2)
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
    low = _finite("low", low, 2)
    high = _finite("high", high, 2)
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


# ==============================================================================
# 8 GHz search
# ==============================================================================

def choose_band(codes, v_low, f_low, v_high, f_high, target):
    """Band whose control range holds target nearest its middle, and the interpolated vctrl.

    f_low and f_high hold every code's frequency at v_low and v_high.
    """
    codes = list(codes)
    f_low = _finite("f_low", f_low)
    f_high = _finite("f_high", f_high)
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


def band_estimate(code, f_low, f_high, target, codes, drop):
    """Code whose band centre lies nearest target, predicted from one code's two ends.

    Each code takes a fixed unit of capacitance off the tank, so f^-2 falls linearly
    with the code, by `drop` of its code-0 value a code. The band centre is taken
    where f^-2 lies midway between the two ends. The result is clipped to codes.
    """
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[0] + len(codes))):
        raise ValueError("the codes must run up in steps of one")
    if code not in codes:
        raise ValueError(f"code {code} is not one of the codes")
    values = _finite("band ends and target", [f_low, f_high, target], 3)
    if np.any(values <= 0):
        raise ValueError("frequencies must be positive")
    if f_low == f_high:
        raise ValueError("the band has no span")
    if not np.isfinite(drop) or not 0 < drop * max(abs(codes[0]), abs(codes[-1])) < 1:
        raise ValueError("the drop a code must be positive and leave f^-2 positive at every code")

    centre = (f_low ** -2 + f_high ** -2) / 2
    zero = centre / (1 - drop * code)
    estimate = (1 - target ** -2 / zero) / drop
    return int(np.clip(np.rint(estimate), codes[0], codes[-1]))


def band_ends(code, f_low, f_high, other, drop):
    """Both ends of band `other`, from code's ends on the f^-2 line of band_estimate.

    `drop` is the f^-2 fall a code as a share of its code-0 value, or a pair
    (code, f_low, f_high) of a second measured band, whose own slope is then taken.
    """
    values = _finite("band ends", [f_low, f_high], 2)
    if np.any(values <= 0) or f_low == f_high:
        raise ValueError("band ends must be positive and differ")
    ends = values ** -2
    if isinstance(drop, tuple):
        second, second_low, second_high = drop
        seconds = _finite("second band ends", [second_low, second_high], 2)
        if np.any(seconds <= 0) or second == code:
            raise ValueError("the second band must be another code with positive ends")
        slopes = (seconds ** -2 - ends) / (second - code)
    else:
        if not np.isfinite(drop) or not 0 < drop * max(abs(code), abs(other)) < 1:
            raise ValueError("the drop a code must be positive and leave f^-2 positive")
        slopes = -drop * ends / (1 - drop * code)
    predicted = ends + slopes * (other - code)
    if np.any(predicted <= 0):
        raise ValueError(f"the f^-2 line leaves no frequency at code {other}")
    return tuple(float(value) for value in predicted ** -0.5)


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
    t = _finite("time", t, 3)
    gate = _finite("gate", gate, 3)
    gate_static = _finite("static gate", gate_static, 3)
    f_static = _finite("static frequency", f_static, 3)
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
