# ------------------------------------------------------------------------------
# pulses.py   pump pulse guard times and activity
# ------------------------------------------------------------------------------
import numpy as np

from meas.crossing import falling_crossings, rising_crossings


def _phase_guard(times, opening, closing, forward):
    """Guard of each pulse edge inside the phase that opening starts and closing ends.

    Looking back (forward False) it is the time since the phase opened; looking
    forward it is the time left until the phase closes. An edge outside the phase
    gets a negative guard, the time since the phase last closed.
    """
    guards = []
    for time in times:
        last_open = opening[opening <= time]
        last_close = closing[closing <= time]
        if last_open.size == 0 or last_close.size == 0:
            continue
        if last_close[-1] > last_open[-1]:
            guards.append(-(time - last_close[-1]))
        elif forward:
            following = closing[closing >= time]
            if following.size:
                guards.append(following[0] - time)
        else:
            guards.append(time - last_open[-1])
    if not guards:
        raise ValueError("no pulse edge with a sampling phase around it")
    return float(np.min(guards))


def guard_times(t, ref, pulse_a, pulse_b, threshold):
    """Least guard of each pump pulse inside its sampler's hold phase, in seconds.

    Sampler A holds while ref is high and pump A runs inside that phase; sampler B
    holds while ref is low and pump B runs inside that one. With pulse_b None only
    pump A is judged, for runs in which the SSDLL is held in preset.
    """
    ref_rise = rising_crossings(t, ref, threshold)
    ref_fall = falling_crossings(t, ref, threshold)
    edges = {
        "a_rise": rising_crossings(t, pulse_a, threshold),
        "a_fall": falling_crossings(t, pulse_a, threshold),
    }
    if pulse_b is not None:
        edges["b_rise"] = rising_crossings(t, pulse_b, threshold)
        edges["b_fall"] = falling_crossings(t, pulse_b, threshold)
    if ref_rise.size < 2 or ref_fall.size < 2:
        raise ValueError("ref has fewer than two cycles")
    for name, times in edges.items():
        if times.size < 2:
            raise ValueError(f"{name} has fewer than two edges")

    guards = {
        "a_start": _phase_guard(edges["a_rise"], ref_rise, ref_fall, forward=False),
        "a_end": _phase_guard(edges["a_fall"], ref_rise, ref_fall, forward=True),
    }
    if pulse_b is not None:
        guards["b_start"] = _phase_guard(edges["b_rise"], ref_fall, ref_rise, forward=False)
        guards["b_end"] = _phase_guard(edges["b_fall"], ref_fall, ref_rise, forward=True)
    return guards


def activity(t, pulse, threshold):
    """Peak of a pump pulse and the number of its rising edges through threshold."""
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.size < 2 or pulse.shape != t.shape or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse and time must be finite and of one length")
    return {"peak": float(np.max(pulse)), "count": int(rising_crossings(t, pulse, threshold).size)}
