# ------------------------------------------------------------------------------
# power.py   mean supply power over a window
# ------------------------------------------------------------------------------
import numpy as np


def supply_power(t, currents, vdd, start):
    """Mean power drawn from the supplies after start; ngspice gives a sourcing supply negative current."""
    t = np.asarray(t, dtype=float)
    inside = t >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError("power window holds fewer than two points")
    if not currents:
        raise ValueError("no supply current given")
    span = t[inside][-1] - t[inside][0]
    drawn = 0.0
    for current in currents:
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError("supply current and time differ in length")
        drawn -= np.trapezoid(current[inside], t[inside]) / span
    return drawn * vdd
