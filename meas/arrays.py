# ------------------------------------------------------------------------------
# arrays.py   checks of measured arrays
# ------------------------------------------------------------------------------
import numpy as np


def finite(name, values, least=1):
    """values as a 1-D float array of at least `least` finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{name} needs a 1-D array of at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    return values
