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


def _window_mean(t, x, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, x)
    return np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start)


def ref_spur(t, vctrl, ref, threshold, gain, loads, pulling, reference, cycles):
    """Reference spur in dBc and peak deviation in Hz from the control ripple and the tank load.

    Over the last `cycles` whole reference cycles the deviation is
    gain x (vctrl - mean) + pulling x (load of the present ref phase - mean load),
    with loads = (c_ref_high, c_ref_low) in F a side and pulling in Hz/F (negative).
    A gain of zero gives the load step's spur alone. Each sideband is beta / 2, with
    beta the deviation's component at `reference` over `reference`.
    """
    t, vctrl, ref = _record(t, vctrl, ref)
    try:
        threshold, gain, pulling, reference = (float(value) for value in (threshold, gain, pulling, reference))
        loads = np.asarray(loads, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("threshold, gain, loads, pulling and reference must be numbers") from None
    if not all(np.isfinite([threshold, gain, pulling, reference])):
        raise ValueError("threshold, gain, pulling and reference must be finite")
    if gain < 0 or not reference > 0:
        raise ValueError("the gain must not be negative and the reference must be positive")
    if loads.shape != (2,) or not np.all(np.isfinite(loads)):
        raise ValueError("loads must be one finite (c_ref_high, c_ref_low) pair")
    start, end = last_cycles(t, 1 / reference, cycles)
    window = (t >= start) & (t <= end)
    if not (np.any(ref[window] >= threshold) and np.any(ref[window] < threshold)):
        raise ValueError("ref does not cross its threshold in the spur window")

    load = np.where(ref >= threshold, loads[0], loads[1])
    deviation = (gain * (vctrl - _window_mean(t, vctrl, start, end))
                 + pulling * (load - _window_mean(t, load, start, end)))
    amplitude = abs(fourier(t, deviation, reference, start, end))
    return spur_dbc(amplitude, reference), amplitude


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
