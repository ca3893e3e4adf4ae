# ------------------------------------------------------------------------------
# phase_noise.py   impulse sensitivity, noise tables and oscillator phase noise
# ------------------------------------------------------------------------------
# The phase noise follows Hajimiri and Lee, "A General Theory of Phase Noise in
# Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998), sections
# III and IV, with every spectrum single-sided.
import numpy as np

from meas.arrays import finite


# ==============================================================================
# Phase step of each kick
# ==============================================================================

def kick_steps(edges, kicks, before, gap, after):
    """Phase step (rad), kick phase (rad, 0 at the rising crossing) and period of each kick.

    edges are the rising crossing times of the waveform and kicks the centre times
    of the kicks. A line is fitted to the `before` crossings ahead of each kick and
    another to `after` crossings that begin `gap` crossings after it, once the
    amplitude has recovered. The step is their difference at the kick, so a slow
    drift that the kick starts (the control node, the bias node) is left out. A kick that advances the waveform gives a positive step.
    """
    edges = finite("crossing times", edges, 3)
    kicks = finite("kick times", kicks)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("crossing and kick times must rise")
    if before < 2 or after < 2 or gap < 1:
        raise ValueError("each side needs two crossings or more, and the gap one")
    firsts = np.searchsorted(edges, kicks)
    steps, phases, periods = [], [], []
    for index, kick in enumerate(kicks):
        first = int(firsts[index])
        ahead = np.arange(first - before, first)
        behind = np.arange(first + gap, first + gap + after)
        if ahead[0] < 0 or behind[-1] >= edges.size:
            raise ValueError(f"kick {index} at {kick:.4e} s lacks crossings on one side")
        if index > 0 and ahead[0] < firsts[index - 1] + gap:
            raise ValueError(f"kick {index} follows kick {index - 1} too closely")
        early = np.polyfit(ahead - first, edges[ahead], 1)
        late = np.polyfit(behind - first, edges[behind], 1)
        period = early[0]
        if not period > 0 or not late[0] > 0:
            raise ValueError(f"kick {index}: no period in the crossings")
        position = (kick - early[1]) / period
        delay = np.polyval(late, position) - np.polyval(early, position)
        last_edge = early[1] - period
        steps.append(-2 * np.pi * delay / period)
        phases.append(2 * np.pi * ((kick - last_edge) / period % 1.0))
        periods.append(period)
    return np.array(steps), np.array(phases), np.array(periods)


# ==============================================================================
# Impulse sensitivity function
# ==============================================================================

def fourier_fit(phases, values, harmonics):
    """Cosine and sine coefficients of a periodic function sampled at `phases` (rad).

    Returns an array [a0, a1, b1, a2, b2, ...] with value = a0 + sum(a_k cos kx + b_k sin kx).
    """
    phases = finite("phases", phases)
    values = finite("values", values)
    if phases.shape != values.shape:
        raise ValueError("phases and values differ in length")
    if phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    coefficients = finite("coefficients", coefficients, 1)
    harmonics = (coefficients.size - 1) // 2
    return _basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones(phases.size)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(columns)


def isf_figures(coefficients):
    """Mean and rms of an ISF from its Fourier coefficients."""
    coefficients = finite("coefficients", coefficients, 1)
    mean = coefficients[0]
    rms = np.sqrt(mean ** 2 + np.sum(coefficients[1:] ** 2) / 2)
    return float(mean), float(rms)


# ==============================================================================
# ngspice ASCII raw files
# ==============================================================================

def read_raw(path):
    """Every plot of an ngspice ASCII raw file, as a list of {name: array}.

    A name that comes again in one plot (the kit's MOS model has two generators
    called flicker) gets "#2", "#3" and so on. Complex vectors keep their real part.
    """
    text = open(path).read()
    if "Values:" not in text:
        raise ValueError(f"{path}: no Values section")
    plots = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        variables, points, names, seen = None, None, [], {}
        index += 1
        while index < len(lines) and not lines[index].startswith("Values:"):
            line = lines[index]
            if line.startswith("No. Variables:"):
                variables = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                for entry in lines[index + 1:index + 1 + (variables or 0)]:
                    fields = entry.split()
                    if len(fields) < 3:
                        raise ValueError(f"{path}: garbled variable line {entry!r}")
                    name = fields[1]
                    seen[name] = seen.get(name, 0) + 1
                    names.append(name if seen[name] == 1 else f"{name}#{seen[name]}")
                index += variables or 0
            index += 1
        if variables is None or points is None or len(names) != variables or index >= len(lines):
            raise ValueError(f"{path}: incomplete plot header")
        values = []
        index += 1
        while index < len(lines) and len(values) < (variables + 1) * points:
            for field in lines[index].split():
                values.append(field)
            index += 1
        if len(values) != variables * points + points:
            raise ValueError(f"{path}: plot holds {len(values)} fields, expected {variables * points + points}")
        table = np.empty((points, variables))
        cursor = 0
        for point in range(points):
            if int(values[cursor]) != point:
                raise ValueError(f"{path}: point {point} is out of order")
            cursor += 1
            for variable in range(variables):
                try:
                    table[point, variable] = float(values[cursor].split(",")[0])
                except ValueError:
                    raise ValueError(f"{path}: unreadable value {values[cursor]!r}") from None
                cursor += 1
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{path}: non-finite value")
        plots.append({name: table[:, column] for column, name in enumerate(names)})
    if not plots:
        raise ValueError(f"{path}: no plot")
    return plots


# ==============================================================================
# Phase noise
# ==============================================================================

def white_phase_noise(offsets, sensitivity, density):
    """S_phi (rad^2/Hz) of white cyclostationary current noise.

    sensitivity is the phase step per unit charge (rad/C) and density the noise
    current's single-sided density (A^2/Hz), both at evenly spread phases of one
    cycle. S_phi = mean(sensitivity^2 * density) / (2 pi offset)^2.
    """
    offsets = finite("offsets", offsets)
    sensitivity = finite("sensitivity", sensitivity, 2)
    density = finite("density", density, 2)
    if sensitivity.shape != density.shape:
        raise ValueError("sensitivity and density differ in length")
    if np.any(density < 0) or np.any(offsets <= 0):
        raise ValueError("densities must be positive and offsets above zero")
    return np.mean(sensitivity ** 2 * density) / (2 * np.pi * offsets) ** 2


def flicker_phase_noise(offsets, sensitivity, amplitudes):
    """S_phi (rad^2/Hz) of flicker sources, each upconverted by its mean sensitivity.

    amplitudes has one row per source and one column per phase of `sensitivity`,
    and holds the signed current density (A/sqrt(Hz)) of that source at each offset,
    so its shape is (sources, phases, offsets). S_phi = sum over sources of
    mean(sensitivity * amplitude)^2 / (2 pi offset)^2.
    """
    offsets = finite("offsets", offsets)
    sensitivity = finite("sensitivity", sensitivity, 2)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 3 or amplitudes.shape[1:] != (sensitivity.size, offsets.size):
        raise ValueError("amplitudes must be sources by phases by offsets")
    if not np.all(np.isfinite(amplitudes)) or np.any(offsets <= 0):
        raise ValueError("amplitudes must be finite and offsets above zero")
    means = np.einsum("p,spo->so", sensitivity, amplitudes) / sensitivity.size
    return np.sum(means ** 2, axis=0) / (2 * np.pi * offsets) ** 2


def single_sideband_dbc(s_phi):
    """L(f) in dBc/Hz from a single-sided S_phi in rad^2/Hz."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise ValueError("S_phi must be positive and finite")
    return 10 * np.log10(s_phi / 2)


def corner_frequency(offsets, white, flicker):
    """Offset where the flicker part falls to the white part.

    Inside the offsets it is found by log interpolation. Outside them the flicker
    part is taken to fall as 1/f against the white part from the nearest end.
    """
    offsets = finite("offsets", offsets, 2)
    white = finite("white", white, 2)
    flicker = finite("flicker", flicker, 2)
    if offsets.shape != white.shape or offsets.shape != flicker.shape:
        raise ValueError("offsets, white and flicker differ in length")
    if np.any(white <= 0) or np.any(flicker < 0) or np.any(np.diff(offsets) <= 0):
        raise ValueError("the white part must be positive and the offsets rising")
    if not np.any(flicker > 0):
        raise ValueError("no flicker part")
    ratio = np.log(np.maximum(flicker, 1e-300) / white)
    if ratio[0] <= 0:
        return float(offsets[0] * flicker[0] / white[0])
    if ratio[-1] > 0:
        return float(offsets[-1] * flicker[-1] / white[-1])
    index = int(np.argmax(ratio <= 0))
    x0, x1 = np.log(offsets[index - 1]), np.log(offsets[index])
    return float(np.exp(x0 + ratio[index - 1] * (x1 - x0) / (ratio[index - 1] - ratio[index])))
