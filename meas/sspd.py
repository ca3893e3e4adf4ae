# ------------------------------------------------------------------------------
# sspd.py   reference spur and SSDLL edge of the sampler pair
# ------------------------------------------------------------------------------
import numpy as np

from meas.crossing import falling_crossings, rising_crossings


def _record(t, *columns):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a record needs at least two time points")
    out = [t]
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != t.shape:
            raise ValueError("every column must have one value a time point")
        out.append(column)
    if not all(np.all(np.isfinite(column)) for column in out):
        raise ValueError("the record holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return out


def last_cycles(t, period, cycles):
    """Start and end of the last `cycles` whole periods of a record, counted back from its end."""
    if cycles < 1 or not period > 0:
        raise ValueError("need a positive period and at least one cycle")
    end = t[-1]
    start = end - cycles * period
    if start < t[0]:
        raise ValueError(f"the record holds fewer than {cycles} whole cycles")
    return start, end


def fourier(t, x, frequency, start, end):
    """Complex amplitude of the tone at `frequency` over [start, end], a whole number of its periods.

    A tone a * cos(2 pi f t + phi) gives a * exp(j phi). Trapezoidal integration on the
    record's own time points, so the step may vary.
    """
    t, x = _record(t, x)
    periods = (end - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError("the window is not a whole number of periods")
    if start < t[0] or end > t[-1] or end <= start:
        raise ValueError("the window lies outside the record")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, x)
    product = values * np.exp(-2j * np.pi * frequency * times)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(times)) / 2
    return 2 * integral / (end - start)


def spur_dbc(deviation, reference):
    """Sideband of a frequency deviation of peak `deviation` (Hz) at offset `reference`, in dBc.

    Narrow-band phase modulation, beta = deviation / reference, each sideband beta / 2.
    """
    deviation = abs(float(deviation))
    if not np.isfinite(deviation) or not reference > 0:
        raise ValueError("deviation and reference must be finite, the reference positive")
    if deviation == 0:
        raise ValueError("a zero deviation has no spur in dBc")
    return 20 * np.log10(deviation / reference / 2)


def deviation_record(t, vctrl, gain):
    """Oscillator frequency deviation from the control ripple, gain x (vctrl - its mean)."""
    t, vctrl = _record(t, vctrl)
    if not (np.isfinite(gain) and gain > 0):
        raise ValueError("the oscillator gain must be finite and positive")
    return gain * (vctrl - np.mean(vctrl))


def reference_spur(t, deviation, reference, cycles):
    """Spur in dBc and peak deviation in Hz at `reference`, over the last whole reference cycles."""
    t, deviation = _record(t, deviation)
    start, end = last_cycles(t, 1 / reference, cycles)
    amplitude = abs(fourier(t, deviation, reference, start, end))
    return spur_dbc(amplitude, reference), amplitude


def tank_phase(t, tank):
    """Tank phase in radians at each time point from the first to the last rising zero crossing.

    The phase is zero at every rising crossing of the differential tank voltage and
    linear in time between crossings. Returns the inside mask, the phase there and the
    crossings.
    """
    t, tank = _record(t, tank)
    crossings = rising_crossings(t, tank, 0.0)
    if crossings.size < 2:
        raise ValueError("the tank shows fewer than two rising zero crossings")
    inside = (t >= crossings[0]) & (t <= crossings[-1])
    times = t[inside]
    index = np.clip(np.searchsorted(crossings, times, side="right") - 1, 0, crossings.size - 2)
    fraction = (times - crossings[index]) / (crossings[index + 1] - crossings[index])
    return inside, 2 * np.pi * (index + fraction), crossings


def injected_deviation(t, tank, current_p, current_n, capacitance):
    """Oscillator frequency deviation in Hz that the tank pin currents inject, over whole tank cycles.

    current_p and current_n flow out of tankp and tankn into the pins, and capacitance is
    the tank's own capacitance on each node (F). A charge q into the tank moves the phase
    of tank = A sin(psi) by q cos(psi) / (C A), with A the fundamental amplitude of the
    differential tank voltage, so a load capacitance on both pins gives its mean pulling
    of -f C_load / (2 C). Returns the time points from the first to the last rising tank
    crossing, the deviation there, the amplitude A and the crossings.
    """
    t, tank, current_p, current_n = _record(t, tank, current_p, current_n)
    try:
        capacitance = float(capacitance)
    except (TypeError, ValueError):
        raise ValueError("the tank capacitance must be a number") from None
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise ValueError("the tank capacitance must be finite and positive")
    inside, phase, crossings = tank_phase(t, tank)
    times = t[inside]
    dt = np.diff(times)
    weight = np.sin(phase) * tank[inside]
    amplitude = np.sum((weight[1:] + weight[:-1]) * dt) / (times[-1] - times[0])
    if not amplitude > 0:
        raise ValueError("the tank has no fundamental amplitude")
    into = -(current_p[inside] - current_n[inside])
    deviation = into * np.cos(phase) / (capacitance * amplitude) / (2 * np.pi)
    return times, deviation, float(amplitude), crossings


def injected_spur(t, tank, current_p, current_n, capacitance, reference, cycles, vctrl=None, gain=None,
                  end=None):
    """Reference spur in dBc of the phase the samplers inject, with the control ripple added as a phasor.

    The window is the last `cycles` reference cycles that end on a rising tank crossing at or
    before `end` (the record's end by default), so it holds whole tank cycles with every edge
    in them. Returns the spur and the two deviation phasors at `reference` in Hz, injected
    and ripple (zero without vctrl). The ripple is gain x vctrl, gain in Hz/V.
    """
    times, deviation, _, crossings = injected_deviation(t, tank, current_p, current_n, capacitance)
    try:
        reference = float(reference)
    except (TypeError, ValueError):
        raise ValueError("the reference frequency must be a number") from None
    if not (np.isfinite(reference) and reference > 0) or int(cycles) != cycles or cycles < 1:
        raise ValueError("need a positive reference frequency and a whole count of cycles")
    limit = times[-1] if end is None else min(float(end), times[-1])
    stops = crossings[crossings <= limit]
    if stops.size == 0:
        raise ValueError("no tank crossing closes the spur window")
    stop = stops[-1]
    start = stop - cycles / reference
    if start < times[0]:
        raise ValueError(f"the record holds fewer than {cycles} whole reference cycles of tank")
    injected = fourier(times, deviation, reference, start, stop)
    ripple = 0j
    if vctrl is not None:
        t, vctrl = _record(t, vctrl)
        try:
            gain = float(gain)
        except (TypeError, ValueError):
            raise ValueError("the oscillator gain must be a number") from None
        if not (np.isfinite(gain) and gain > 0):
            raise ValueError("the oscillator gain must be finite and positive")
        ripple = gain * fourier(t, vctrl, reference, start, stop)
    return spur_dbc(abs(injected + ripple), reference), complex(injected), complex(ripple)


def tank_capacitance(frequency, pulling):
    """Tank capacitance on each node (F) from its frequency and its pulling per added load a side (Hz/F)."""
    try:
        frequency, pulling = float(frequency), float(pulling)
    except (TypeError, ValueError):
        raise ValueError("frequency and pulling must be numbers") from None
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(pulling) and pulling < 0):
        raise ValueError("need a positive frequency and a negative pulling")
    return -frequency / (2 * pulling)


def edge_offsets(t, tank, ref, threshold, tank_period):
    """Ref falling edge (50% of ref) less the nearest falling zero crossing of the tank, each edge.

    Sampler B holds at the ref falling edge and its pump settles on a falling crossing
    of tankp - tankn, so rising crossings are never taken.
    """
    t, tank, ref = _record(t, tank, ref)
    edges = falling_crossings(t, ref, threshold)
    crossings = falling_crossings(t, tank, 0.0)
    if crossings.size < 2:
        raise ValueError("too few tank crossings")
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1])]
    if edges.size == 0:
        raise ValueError("no ref falling edge between tank crossings")
    offsets = _nearest(edges, crossings)
    if np.any(np.abs(offsets) > 0.5 * tank_period * 1.001):
        raise ValueError("tank crossings further apart than the tank period")
    return edges, offsets


def dll_edge(t, tank, ref, threshold, tank_period, cycles):
    """Mean magnitude of the ref falling edge's offset over the last `cycles` edges, and its drift.

    The drift is the mean signed offset over the last `cycles` edges less that over the
    `cycles` edges before them, where the record holds them, else None.
    """
    edges, offsets = edge_offsets(t, tank, ref, threshold, tank_period)
    if offsets.size < cycles or cycles < 1:
        raise ValueError(f"only {offsets.size} ref falling edges, need {cycles}")
    last = offsets[-cycles:]
    drift = None
    if offsets.size >= 2 * cycles:
        drift = float(np.mean(last) - np.mean(offsets[-2 * cycles:-cycles]))
    return float(np.mean(np.abs(last))), float(np.mean(last)), drift


def rising_offsets(t, tank, ref, threshold):
    """Ref rising edge less the nearest rising zero crossing of the tank, each edge."""
    t, tank, ref = _record(t, tank, ref)
    edges = rising_crossings(t, ref, threshold)
    crossings = rising_crossings(t, tank, 0.0)
    if crossings.size < 2:
        raise ValueError("too few tank crossings")
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1])]
    return edges, _nearest(edges, crossings)


def _nearest(edges, crossings):
    """Each edge less the crossing nearest to it; edges lie inside the crossings' span."""
    index = np.clip(np.searchsorted(crossings, edges), 1, crossings.size - 1)
    before = edges - crossings[index - 1]
    after = edges - crossings[index]
    return np.where(np.abs(before) <= np.abs(after), before, after)


def worst(values, key=abs):
    """Label and value of the worst of several labelled figures, the largest by `key`."""
    values = dict(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    for label, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"value for {label} is missing or not finite")
    label = max(values, key=lambda name: key(values[name]))
    return label, values[label]


def stable_zero(points, values, period, rising):
    """Zero of a periodic curve sampled at `points` that crosses upward (rising) or downward.

    Linear between neighbours, wrapping over the period. Returns the zero inside
    [points[0], points[0] + period).
    """
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size < 3 or points.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("a periodic zero needs at least three finite samples")
    order = np.argsort(points)
    points, values = points[order], values[order]
    found = []
    for index in range(points.size):
        following = (index + 1) % points.size
        x0, x1 = points[index], points[following] + (period if following == 0 else 0.0)
        y0, y1 = values[index], values[following]
        if (y0 < 0 <= y1) if rising else (y0 > 0 >= y1):
            found.append(x0 + (x1 - x0) * y0 / (y0 - y1))
    if len(found) != 1:
        raise ValueError(f"{len(found)} {'upward' if rising else 'downward'} zeros over one period, need one")
    return points[0] + (found[0] - points[0]) % period
