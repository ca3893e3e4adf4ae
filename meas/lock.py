# ------------------------------------------------------------------------------
# lock.py   lock, phase error and correction of the loop runs
# ------------------------------------------------------------------------------
import numpy as np

from meas.crossing import rising_crossings

RATIO = 32
WINDOW = 16
PPM_LIMIT = 10.0
PHASE_LIMIT = 2e-12


def nearest_offset(edges, crossings):
    """Signed time from each edge to the nearest crossing (crossing minus edge)."""
    edges = np.asarray(edges, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        raise ValueError("too few oscillator crossings")
    index = np.clip(np.searchsorted(crossings, edges), 1, crossings.size - 1)
    before = crossings[index - 1] - edges
    after = crossings[index] - edges
    return np.where(np.abs(before) <= np.abs(after), before, after)


def sampled_phase_error(t, tank, t_ref, ref, threshold):
    """Tank zero crossing relative to each sampling edge (ref rising), in seconds."""
    edges = rising_crossings(t_ref, ref, threshold)
    crossings = rising_crossings(t, tank, 0.0)
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1])]
    return edges, nearest_offset(edges, crossings)


def lock_figures(t, tank, ref, threshold, ratio=RATIO, window=WINDOW, stop=None):
    """Frequency error, phase spread and settling of a loop run, over the window before stop."""
    edges, error = sampled_phase_error(t, tank, t, ref, threshold)
    if stop is not None:
        keep = edges < stop
        edges, error = edges[keep], error[keep]
    if edges.size < window + 2:
        raise ValueError(f"only {edges.size} reference edges, need {window + 2}")

    # ratio over the last window of reference cycles
    start, stop = edges[-window - 1], edges[-1]
    crossings = rising_crossings(t, tank, 0.0)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 2:
        raise ValueError("no oscillator cycles inside the lock window")
    f_out = (inside.size - 1) / (inside[-1] - inside[0])
    f_ref = window / (stop - start)
    ppm = (f_out / (ratio * f_ref) - 1.0) * 1e6

    # phase spread about the final value
    final = np.mean(error[-window:])
    deviation = np.abs(error - final)
    spread = np.max(deviation[-window:])
    outside = np.nonzero(deviation > PHASE_LIMIT)[0]
    if outside.size == 0:
        settle = edges[0]
    elif outside[-1] + 1 < edges.size:
        settle = edges[outside[-1] + 1]
    else:
        settle = float("nan")

    locked = abs(ppm) <= PPM_LIMIT and spread <= PHASE_LIMIT
    return {
        "locked": int(locked),
        "ratio_error_ppm": ppm,
        "phase_spread_ps": spread * 1e12,
        "settle_ns": settle * 1e9,
        "initial_error_ps": (error[0] - final) * 1e12,
        "final_offset_ps": final * 1e12,
        "reference_cycles": int(edges.size),
    }


def cycle_counts(t, tank, ref, fb, threshold):
    """Oscillator cycles and fb rising edges in each reference cycle.

    Oscillator cycles are counted between the tank crossings nearest to successive
    ref edges, so a phase error that passes through zero is not taken for a slip.
    """
    edges = rising_crossings(t, ref, threshold)
    crossings = rising_crossings(t, tank, 0.0)
    fb_edges = rising_crossings(t, fb, threshold)
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1])] if crossings.size else edges[:0]
    if edges.size < 2:
        raise ValueError("no whole reference cycle")
    nearest = np.searchsorted(crossings, edges + nearest_offset(edges, crossings) - 1e-15)
    return [(int(b - a), int(np.sum((fb_edges >= start) & (fb_edges < stop))))
            for a, b, start, stop in zip(nearest[:-1], nearest[1:], edges[:-1], edges[1:])]


def correction(error, target, offset):
    """Distance from the lock point at the first and last sample, and whether the correction is right.

    The run starts `offset` from the lock point, whose sampled error is `target`. A
    correction of the right sign moves the error toward the lock point in the first
    reference cycle and closes the distance to under half its start. A loop with 60 deg
    of margin overshoots by about a tenth, so the distance may end with either sign.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 2 or not np.all(np.isfinite(error)):
        raise ValueError("the run needs two finite sampled phase errors")
    if not (np.isfinite(target) and np.isfinite(offset) and offset != 0):
        raise ValueError("lock point or start offset is not finite and nonzero")
    start = error[0] - target
    end = error[-1] - target

    # a start on the far side, or far short of the offset, means the run was placed wrong
    if start * offset <= 0 or abs(start) < abs(offset) / 2:
        raise ValueError(f"the run starts {start * 1e12:.2f} ps from the lock point, not about {offset * 1e12:.2f} ps")
    toward = (error[1] - error[0]) * start < 0
    return start, end, bool(toward and abs(end) < abs(start) / 2)


# ==============================================================================
# Phase step
# ==============================================================================

def step_trajectory(t, tank, ref, threshold, step_time, before=WINDOW):
    """Phase error at each ref edge after step_time, less its mean over `before` edges ahead of it.

    The error is the ref edge minus the nearest tank rising crossing, so a
    reference that steps later gives a positive error.
    """
    edges, offset = sampled_phase_error(t, tank, t, ref, threshold)
    error = -offset
    ahead = error[edges < step_time]
    after = error[edges >= step_time]
    if ahead.size < before:
        raise ValueError(f"only {ahead.size} ref edges before the step, need {before}")
    if after.size < 2:
        raise ValueError("fewer than two ref edges after the step")
    return after - np.mean(ahead[-before:])


def step_error_pct(measured, model, step):
    """Largest difference of two step trajectories, one value a reference cycle, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or model.ndim != 1 or measured.size < 2 or measured.size != model.size:
        raise ValueError("the trajectories need one value a reference cycle, of one length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model)) and np.isfinite(step) and step != 0):
        raise ValueError("trajectory or step is not finite and nonzero")

    # both must start on the side of the step, or one of them took it the wrong way
    for name, trajectory in (("measured", measured), ("model", model)):
        if trajectory[0] * step <= 0:
            raise ValueError(f"the {name} trajectory starts against the sign of the step")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100.0)
