# ------------------------------------------------------------------------------
# tank_load.py   tank pin capacitance in each reference phase
# ------------------------------------------------------------------------------
import numpy as np

from meas.crossing import falling_crossings, rising_crossings

# Oscillator cycles dropped after each ref crossing and before the next one. Two
# cycles (250 ps at 8 GHz) cover the ref edge, the switch's charge injection and the
# settling of the hold capacitor through the switch.
GUARD_CYCLES = 2


def _array(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if values.ndim != 1 or values.size < 4:
        raise ValueError(f"{name} needs a 1-D array of at least four values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def phasor(t, v, frequency, start, stop):
    """Complex amplitude of v at `frequency` over [start, stop], offset and drift removed.

    Weighted least squares on the simulator's own time points, with each point
    weighted by its share of the trapezoidal rule, on the basis 1, t, cos, sin.
    """
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    steps = np.diff(times)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    omega = 2 * np.pi * frequency
    middle = (start + stop) / 2
    basis = np.stack([np.ones_like(times), (times - middle) / (stop - start),
                      np.cos(omega * (times - middle)), np.sin(omega * (times - middle))], axis=1)
    root = np.sqrt(weights)
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return complex(cosine, -sine)


def phase_windows(t, ref, threshold, frequency, guard_cycles=GUARD_CYCLES):
    """(start, stop, high) of every whole ref phase in the record, as whole oscillator cycles.

    A phase runs from one ref crossing of `threshold` to the next. The part before
    the first crossing and after the last is partial and dropped. Inside a phase the
    window starts `guard_cycles` oscillator cycles after the crossing and holds as many
    whole cycles as end at least `guard_cycles` before the next crossing.
    """
    period = 1 / frequency
    rises = rising_crossings(t, ref, threshold)
    falls = falling_crossings(t, ref, threshold)
    edges = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    windows = []
    for (first, high), (second, _) in zip(edges, edges[1:]):
        start = first + guard_cycles * period
        cycles = int(np.floor((second - guard_cycles * period - start) * frequency + 1e-9))
        if cycles < 1:
            raise ValueError(f"ref phase at {first * 1e9:.3f} ns holds no whole oscillator cycle "
                             f"between its guards")
        windows.append((start, start + cycles * period, high))
    return windows


def _checked(t, tank, current, ref, threshold, frequency, guard_cycles):
    t = _array("time", t)
    tank = _array("tank voltage", tank)
    current = _array("tank current", current)
    ref = _array("ref", ref)
    threshold = _number("threshold", threshold)
    frequency = _number("frequency", frequency)
    if not t.shape == tank.shape == current.shape == ref.shape:
        raise ValueError("time, tank voltage, current and ref differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    if frequency <= 0:
        raise ValueError("the oscillator frequency must be positive")
    if guard_cycles < 0:
        raise ValueError("the guard must not be negative")
    return t, tank, current, ref, threshold, frequency


def window_loads(t, tank, current, ref, threshold, frequency, guard_cycles=GUARD_CYCLES):
    """(crossing, high, capacitance) of every whole ref phase, in time order.

    `crossing` is the ref crossing that opens the phase. `current` flows from the
    tank node into the block's pin. The admittance is the current's phasor over the
    voltage's at the oscillator frequency, and its imaginary part over omega is the
    capacitance.
    """
    t, tank, current, ref, threshold, frequency = _checked(t, tank, current, ref, threshold,
                                                           frequency, guard_cycles)
    omega = 2 * np.pi * frequency
    loads = []
    for start, stop, high in phase_windows(t, ref, threshold, frequency, guard_cycles):
        voltage = phasor(t, tank, frequency, start, stop)
        if abs(voltage) < 1e-6:
            raise ValueError(f"no tank swing at {frequency * 1e-9:.3f} GHz in the phase at {start * 1e9:.3f} ns")
        load = (phasor(t, current, frequency, start, stop) / voltage).imag / omega
        loads.append((start - guard_cycles / frequency, high, load))
    return loads


def phase_loads(t, tank, current, ref, threshold, frequency, guard_cycles=GUARD_CYCLES):
    """Capacitance (F) that one tank node sees while ref is above and below threshold.

    Every whole phase (see phase_windows and window_loads) gives one load, and the
    phases of each kind are averaged. Returns (c_ref_high, c_ref_low).
    """
    loads = {True: [], False: []}
    for _, high, load in window_loads(t, tank, current, ref, threshold, frequency, guard_cycles):
        loads[high].append(load)
    if not loads[True] or not loads[False]:
        raise ValueError("the record holds no whole ref-high phase or no whole ref-low phase")
    return float(np.mean(loads[True])), float(np.mean(loads[False]))


def cycle_loads(t, tank, current, ref, threshold, frequency, guard_cycles=GUARD_CYCLES):
    """(rise, c_ref_high, c_ref_low) of every whole reference cycle, rise to rise.

    A cycle is a whole ref-high phase and the whole ref-low phase after it, so a low
    phase at the start of the record and a high phase at its end are dropped.
    """
    windows = window_loads(t, tank, current, ref, threshold, frequency, guard_cycles)
    cycles = []
    for (rise, high, first), (_, low, second) in zip(windows, windows[1:]):
        if high and not low:
            cycles.append((float(rise), float(first), float(second)))
    if not cycles:
        raise ValueError("the record holds no whole reference cycle")
    return cycles


def load_step(sides):
    """Magnitude of the mean over the sides of c_ref_high - c_ref_low, from (high, low) pairs."""
    sides = np.asarray(sides, dtype=float)
    if sides.ndim != 2 or sides.shape[0] < 1 or sides.shape[1] != 2:
        raise ValueError("load_step needs one (high, low) pair a side")
    if not np.all(np.isfinite(sides)):
        raise ValueError("a phase load is not finite")
    return float(abs(np.mean(sides[:, 0] - sides[:, 1])))


def worst(steps):
    """Key of the largest magnitude among named steps."""
    if not steps:
        raise ValueError("no step to choose from")
    magnitudes = {}
    for key, step in steps.items():
        magnitudes[key] = abs(_number(f"step {key}", step))
    return max(magnitudes, key=magnitudes.get)
