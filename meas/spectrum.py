# ------------------------------------------------------------------------------
# spectrum.py   reference spur of the output spectrum
# ------------------------------------------------------------------------------
import numpy as np


def uniform(t, v, start, stop, points):
    """Resample onto a uniform grid of points in [start, stop)."""
    t = np.asarray(t, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError("spectrum window outside the waveform")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, t, np.asarray(v, dtype=float))


def spur_dbc(t, v, carrier, offset, start, stop, points=None):
    """Larger sideband at carrier +- offset relative to the carrier, in dBc.

    The window [start, stop) must hold a whole number of offset periods, so the
    carrier and both sidebands fall on exact bins.
    """
    periods = (stop - start) * offset
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError("window is not a whole number of offset periods")
    if points is None:
        points = int(2 ** np.ceil(np.log2(8 * carrier * (stop - start))))
    _, samples = uniform(t, v, start, stop, points)
    samples = samples - np.mean(samples)
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points)))
    resolution = 1.0 / (stop - start)

    def peak(frequency):
        index = int(round(frequency / resolution))
        if index < 2 or index + 2 >= spectrum.size:
            raise ValueError("tone outside the spectrum")
        return np.max(spectrum[index - 1:index + 2])

    main = peak(carrier)
    side = max(peak(carrier - offset), peak(carrier + offset))
    return 20.0 * np.log10(side / main)
