# ------------------------------------------------------------------------------
# noise.py   phase noise budget and integrated jitter
# ------------------------------------------------------------------------------
import csv
import math
from pathlib import Path

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
BAND = (1e4, 1e8)
GRID = np.logspace(4, 8, 401)
REFERENCE_FLOOR_DBC = -150.0

OFFSET = "offset_hz"
DENSITY = "s_phi_rad2_per_hz"


# ==============================================================================
# Integration
# ==============================================================================

def integrate(frequency, density, band=BAND):
    """Integral of a single-sided density over band, exact for a power law between points.

    Segments with a zero end are taken as straight lines. The band must lie inside the
    frequencies given.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("a density needs one value at each of two or more frequencies")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities be finite and not negative")
    if not (0 < low < high) or low < frequency[0] * (1 - 1e-12) or high > frequency[-1] * (1 + 1e-12):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")

    # cut the band's ends into the grid
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[values <= 1e-299] = 0.0

    f1, f2, s1, s2 = points[:-1], points[1:], values[:-1], values[1:]
    total = 0.0
    for a, b, sa, sb in zip(f1, f2, s1, s2):
        if sa <= 0 or sb <= 0:
            total += (sa + sb) / 2 * (b - a)
            continue
        slope = math.log(sb / sa) / math.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += sa * a * math.log(b / a)
        else:
            total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def jitter(frequency, density, carrier, band=BAND):
    """rms time jitter in seconds of an output phase density in rad^2/Hz."""
    if not carrier > 0:
        raise ValueError("the carrier frequency must be positive")
    return math.sqrt(integrate(frequency, density, band)) / (2 * math.pi * carrier)


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


# ==============================================================================
# Source densities
# ==============================================================================

def read_oscillator(path):
    """Offsets and free-running phase noise density of the oscillator noise file.

    The file has a header line naming offset_hz and s_phi_rad2_per_hz among its
    columns, then one row of numbers an offset, rising.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no oscillator noise file {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and any(field.strip() for field in row)]
    if len(rows) < 3:
        raise ValueError(f"{path}: a header and at least two rows are needed")
    header = [field.strip() for field in rows[0]]
    for name in (OFFSET, DENSITY):
        if header.count(name) != 1:
            raise ValueError(f"{path}: column {name} missing or repeated")
    offsets, densities = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            offset = float(row[header.index(OFFSET)])
            density = float(row[header.index(DENSITY)])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {row!r}") from None
        if not (math.isfinite(offset) and math.isfinite(density) and offset > 0 and density > 0):
            raise ValueError(f"{path}:{number}: offset and density must be positive and finite")
        offsets.append(offset)
        densities.append(density)
    offsets, densities = np.array(offsets), np.array(densities)
    if np.any(np.diff(offsets) <= 0):
        raise ValueError(f"{path}: offsets must rise")
    if offsets[0] > BAND[0] * (1 + 1e-9) or offsets[-1] < BAND[1] * (1 - 1e-9):
        raise ValueError(f"{path}: offsets {offsets[0]:g} to {offsets[-1]:g} Hz do not span the band")
    return offsets, densities


def on_grid(frequency, density, grid=GRID):
    """A density moved onto grid, straight in log-log between its points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError("the density does not span the grid")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def fold(frequency, density, rate, grid=GRID):
    """A noise density sampled once a period at rate, folded into 0 to rate / 2.

    Every image at k rate plus or minus f lands on f. Beyond the last frequency given
    the density is taken as zero, so the input must reach past the noise's bandwidth.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if np.any(grid >= rate / 2):
        raise ValueError("the grid reaches the Nyquist frequency")
    if frequency[0] > grid[0] * (1 + 1e-9):
        raise ValueError("the density starts above the grid")
    log_f, log_s = np.log(frequency), np.log(np.maximum(density, 1e-300))

    def at(points):
        inside = (points >= frequency[0]) & (points <= frequency[-1])
        values = np.zeros_like(points)
        values[inside] = np.exp(np.interp(np.log(points[inside]), log_f, log_s))
        return values

    images = int(frequency[-1] // rate) + 1
    total = at(grid)
    for index in range(1, images + 1):
        total += at(index * rate - grid) + at(index * rate + grid)
    return total


def sampled_white(variance, rate, grid=GRID):
    """Density of independent samples of one variance at rate, flat over 0 to rate / 2."""
    if not (variance >= 0 and rate > 0):
        raise ValueError("a sampled variance needs a variance and a positive rate")
    return np.full(len(grid), variance / (rate / 2))


def reference_floor(values, grid=GRID, dbc=REFERENCE_FLOOR_DBC):
    """Reference input floor in oscillator radians, the ratio squared above the reference's own."""
    return np.full(len(grid), 2 * 10 ** (dbc / 10) * values["ratio"] ** 2)


def filter_transfers(values, frequency):
    """vctrl per volt of R1's and R3's own noise voltage, pump open."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2 = values["lf_r1"], values["lf_c1"], values["lf_c2"]
    r3, c3 = values["lf_r3"], values["lf_c3"]
    branch = r1 + 1 / (s * c1)
    output = 1 + s * r3 * c3
    admittance = s * c2 + 1 / branch + s * c3 / output
    first = 1 / (branch * admittance * output)
    third = (s * c3 / (output * admittance) - 1) / output
    return first, third


def filter_noise(values, frequency, duty=50, vctrl=None):
    """Output phase density of R1 and R3, each 4kTR through the filter, Kvco/s and 1/(1 + L)."""
    frequency = np.asarray(frequency, dtype=float)
    gain, _ = loop.oscillator_point(values, vctrl)
    kelvin = values["temp_c"] + 273.15
    first, third = filter_transfers(values, frequency)
    oscillator = 2 * np.pi * gain / (2j * np.pi * frequency)
    closed = 1 / (1 + loop.open_loop(values, frequency, duty, vctrl))
    shaping = np.abs(oscillator * closed) ** 2
    return {"filter_r1": 4 * BOLTZMANN * kelvin * values["lf_r1"] * np.abs(first) ** 2 * shaping,
            "filter_r3": 4 * BOLTZMANN * kelvin * values["lf_r3"] * np.abs(third) ** 2 * shaping}


# ==============================================================================
# Budget
# ==============================================================================

def shaping(values, frequency, duty=50, vctrl=None):
    """|H|^2 and |1 - H|^2 of the loop at frequency."""
    open_loop = loop.open_loop(values, frequency, duty, vctrl)
    return np.abs(open_loop / (1 + open_loop)) ** 2, np.abs(1 / (1 + open_loop)) ** 2


def output_densities(values, referred, oscillator=None, duty=50, vctrl=None, grid=GRID):
    """Output phase density of every source on grid.

    referred maps a name to a density in oscillator radians at the detector's input,
    which the loop passes by |H|^2. The oscillator's free-running density is passed
    by |1 - H|^2, and the filter resistors by their own transfer.
    """
    low_pass, high_pass = shaping(values, grid, duty, vctrl)
    out = {name: np.asarray(density, dtype=float) * low_pass for name, density in referred.items()}
    if oscillator is not None:
        out["oscillator"] = np.asarray(oscillator, dtype=float) * high_pass
    out.update(filter_noise(values, grid, duty, vctrl))
    for name, density in out.items():
        if density.shape != grid.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"source {name} has no valid density on the grid")
    return out


def carrier(values):
    return values["ratio"] / values["ref_period"]
