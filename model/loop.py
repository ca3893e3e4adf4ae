# ------------------------------------------------------------------------------
# loop.py   linear sub-sampling loop, bandwidth and phase margin
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model import params as parameter_file

DUTIES = (45, 50, 55)
WORST_DUTIES = (45, 55)
BANDWIDTH_WINDOW = (9e6, 16e6)
DESIGN_BANDWIDTH = 12.5e6

# frequency grid for the crossings, refined by bisection
GRID = np.logspace(3, 10, 2801)
BISECTIONS = 60


def load(path):
    return parameter_file.read(path)


# ==============================================================================
# Blocks
# ==============================================================================

def filter_impedance(s, values):
    """Pump current to vctrl: (R1 + 1/sC1) || C2 || (R3 + 1/sC3), then the R3-C3 divider."""
    r1, c1, c2 = values["lf_r1"], values["lf_c1"], values["lf_c2"]
    r3, c3 = values["lf_r3"], values["lf_c3"]
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance / (1 + s * r3 * c3)


def curve(values):
    """Control voltages, frequencies and swings of the nine-point curve, in rising vctrl."""
    points = parameter_file.CURVE_POINTS
    vctrl = np.array([values[f"osc_curve_v_{index}"] for index in range(points)])
    frequency = np.array([values[f"osc_curve_f_{index}"] for index in range(points)])
    swing = np.array([values[f"osc_curve_swing_{index}"] for index in range(points)])
    order = np.argsort(vctrl)
    vctrl, frequency, swing = vctrl[order], frequency[order], swing[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("the oscillator curve repeats a control voltage")
    return vctrl, frequency, swing


def oscillator(values, vctrl):
    """Gain (Hz/V) and swing (V) at vctrl; outside the nine points the end values hold."""
    voltages, frequency, swing = curve(values)
    slope = np.gradient(frequency, voltages, edge_order=2)
    point = float(np.clip(vctrl, voltages[0], voltages[-1]))
    return float(np.interp(point, voltages, slope)), float(np.interp(point, voltages, swing))


def operating_point(values):
    """Control voltage at ratio times the reference frequency on the nine-point curve."""
    voltages, frequency, _ = curve(values)
    target = values["ratio"] / values["ref_period"]
    order = np.argsort(frequency)
    if not frequency.min() <= target <= frequency.max():
        raise ValueError("the oscillator curve does not hold the output frequency")
    return float(np.interp(target, frequency[order], voltages[order]))


def detector_gain(values, duty, swing):
    """K_PD in A/rad of oscillator phase; the held slope follows the tank swing."""
    if duty not in DUTIES:
        raise ValueError(f"no detector gain at {duty}% duty")
    return values[f"pd_gain_{duty}"] * swing / values["pd_swing"]


def pulse_delay(values):
    """Reference edge to the centre of pump A's pulse."""
    return values["pulse_a_start"] + values["pulse_a_width"] / 2


# ==============================================================================
# Loop transfer functions
# ==============================================================================

def oscillator_point(values, vctrl=None, point=None):
    """Gain and swing at vctrl on the curve, or a measured (gain, swing) pair as given."""
    if point is None:
        return oscillator(values, operating_point(values) if vctrl is None else vctrl)
    gain, swing = point
    if not (gain > 0 and swing > 0):
        raise ValueError(f"oscillator point must have a positive gain and swing: {point}")
    return gain, swing


def open_loop(values, frequency, duty=50, vctrl=None, point=None):
    """L(j 2 pi f) = K_PD Z(s) 2 pi Kvco / s exp(-s delay)."""
    gain, swing = oscillator_point(values, vctrl, point)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    kpd = detector_gain(values, duty, swing)
    return kpd * filter_impedance(s, values) * 2 * np.pi * gain / s * np.exp(-s * pulse_delay(values))


def closed_loop(values, frequency, duty=50, vctrl=None, point=None):
    """H = L / (1 + L), reference phase to output phase."""
    gain = open_loop(values, frequency, duty, vctrl, point)
    return gain / (1 + gain)


def _first_crossing(function, level, what):
    """Lowest grid frequency at which |function| falls below level, refined."""
    magnitude = np.abs(function(GRID))
    if magnitude[0] < level:
        raise ValueError(f"{what} starts below its level at {GRID[0]:g} Hz")
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise ValueError(f"{what} never falls below its level up to {GRID[-1]:g} Hz")
    low, high = np.log(GRID[below[0] - 1]), np.log(GRID[below[0]])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if abs(function(np.exp(middle))) < level:
            high = middle
        else:
            low = middle
    return float(np.exp((low + high) / 2))


def bandwidth(values, duty=50, vctrl=None, point=None):
    """Closed-loop -3 dB frequency in Hz."""
    return _first_crossing(lambda f: closed_loop(values, f, duty, vctrl, point), np.sqrt(0.5), "|H|")


def phase_margin(values, duty=50, vctrl=None, point=None):
    """180 degrees plus the phase of L at its unity-gain frequency."""
    crossover = _first_crossing(lambda f: open_loop(values, f, duty, vctrl, point), 1.0, "|L|")
    return float(np.degrees(np.angle(-open_loop(values, crossover, duty, vctrl, point))))


# ==============================================================================
# Worst case over duty and control voltage
# ==============================================================================

@dataclass
class Case:
    duty: int
    vctrl: float
    kpd: float
    gain: float
    swing: float
    bandwidth: float
    margin: float


def case(values, duty, vctrl):
    gain, swing = oscillator(values, vctrl)
    return Case(duty, vctrl, detector_gain(values, duty, swing), gain, swing,
                bandwidth(values, duty, vctrl), phase_margin(values, duty, vctrl))


def extremes(cases):
    """Lowest bandwidth, highest bandwidth and lowest phase margin of the cases."""
    cases = list(cases)
    if not cases:
        raise ValueError("no loop cases")
    return (min(cases, key=lambda item: item.bandwidth), max(cases, key=lambda item: item.bandwidth),
            min(cases, key=lambda item: item.margin))


def window_points(values):
    """Both comparator thresholds and every curve point between them.

    The gain need not be monotonic over the window, so the points inside it are
    taken as well as its ends.
    """
    low, high = sorted((values["comp_lo"], values["comp_hi"]))
    voltages, _, _ = curve(values)
    return [low] + [float(v) for v in voltages if low < v < high] + [high]


def worst(values):
    """extremes() over 45 and 55% duty across the comparator window."""
    return extremes(case(values, duty, vctrl) for duty in WORST_DUTIES for vctrl in window_points(values))


def nearest_limit(lowest, highest, window=BANDWIDTH_WINDOW):
    """The bandwidth of the two that lies nearer the window's edge, or further outside it.

    Distance is taken as a ratio, because the spreads it stands for scale the loop gain.
    """
    bottom, top = window
    return lowest if lowest / bottom <= top / highest else highest


# ==============================================================================
# Loop product
# ==============================================================================

@dataclass
class Terms:
    duty: int
    vctrl: float
    gm: float
    window: float
    swing: float
    gain: float
    r1: float
    product: float


def terms(values, duty, vctrl, window=None):
    """Pump A's gm, pulse A's window, swing, oscillator gain and R1 at one case, and their product.

    Pump A's mean current for one rad of tank phase is gm times the held step (the swing)
    times the window's share of the period, so gm is K_PD at the fitted swing over the
    swing and that share. The window is pulse A's at this duty, or the 50% one. The
    product, K_PD times the gain times R1, is in Hz/rad.
    """
    period = values["ref_period"]
    window = values["pulse_a_width"] if window is None else float(window)
    if not (np.isfinite(window) and 0 < window < period):
        raise ValueError(f"pulse A's window of {window:g} s does not fit in the reference period")
    gain, swing = oscillator(values, vctrl)
    gm = values[f"pd_gain_{duty}"] * period / (values["pd_swing"] * window)
    r1 = values["lf_r1"]
    return Terms(duty, vctrl, gm, window, swing, gain, r1, gm * window / period * swing * gain * r1)


def product_cases(values, windows=None):
    """terms() over 45 and 55% duty at every window point, with each duty's window if given."""
    windows = windows or {}
    return [terms(values, duty, vctrl, windows.get(duty)) for duty in WORST_DUTIES for vctrl in window_points(values)]


def centre_product(values, target=DESIGN_BANDWIDTH):
    """The product K_PD Kvco R1 (Hz/rad) that gives `target` -3 dB bandwidth with the fitted filter.

    The pulse delay and filter are the values' own. The gain is scaled at the fitted
    swing and 50% duty until the bandwidth brackets the target, then halved in log.
    """
    swing, kpd, r1 = values["pd_swing"], values["pd_gain_50"], values["lf_r1"]
    if not (kpd > 0 and swing > 0 and r1 > 0):
        raise ValueError("the loop product needs a positive K_PD, swing and R1")

    def bandwidth_at(gain):
        return bandwidth(values, 50, point=(gain, swing))

    low = high = 300e6
    for _ in range(40):
        if bandwidth_at(low) <= target:
            break
        low /= 2
    else:
        raise ValueError(f"no oscillator gain brings the bandwidth down to {target:g} Hz")
    for _ in range(40):
        if bandwidth_at(high) >= target:
            break
        high *= 2
    else:
        raise ValueError(f"no oscillator gain brings the bandwidth up to {target:g} Hz")
    for _ in range(BISECTIONS):
        middle = np.sqrt(low * high)
        if bandwidth_at(middle) < target:
            low = middle
        else:
            high = middle
    return kpd * np.sqrt(low * high) * r1


def gm_ratio(cases, centre):
    """Scale of pump A's gm that puts the geometric centre of the cases' products on `centre`."""
    products = [case.product for case in cases]
    if not products or not all(np.isfinite(product) and product > 0 for product in products):
        raise ValueError(f"loop products must be positive: {products}")
    return centre / np.sqrt(min(products) * max(products))


# ==============================================================================
# Discrete-time phase step
# ==============================================================================

def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 16):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _propagator(system, drive, duration):
    """State map over `duration` under a constant input `drive`, as an affine pair.

    The drive column is scaled to one over the duration before the exponential and the
    result scaled back, because a pump current into femtofarads would otherwise set the
    number of squarings.
    """
    size = len(system)
    scale = np.max(np.abs(drive)) * duration
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = system * duration
    if scale > 0:
        augmented[:size, size] = drive * duration / scale
    exponential = _expm(augmented)
    return exponential[:size, :size], exponential[:size, size] * scale


def step_response(values, step, cycles, duty=50, vctrl=None, point=None):
    """Output phase error in seconds at each reference edge after a reference step of `step`.

    The state holds the C1, vcp and vctrl voltages and the output's delay in seconds. At
    every reference edge the sampler takes the error, and pump A delivers its charge as a
    constant current over the pulse. `point`, a pair of oscillator gain (Hz/V) and swing (V),
    takes the place of the nine-point curve where a bench has measured the lock point alone.
    """
    period = values["ref_period"]
    start, width = values["pulse_a_start"], values["pulse_a_width"]
    if not (start >= 0 and width > 0 and start + width < period):
        raise ValueError("pump A's pulse does not fit in the reference period")
    gain, swing = oscillator_point(values, vctrl, point)
    kpd = detector_gain(values, duty, swing)
    carrier = values["ratio"] / period
    r1, c1, c2 = values["lf_r1"], values["lf_c1"], values["lf_c2"]
    r3, c3 = values["lf_r3"], values["lf_c3"]

    system = np.array([
        [-1 / (r1 * c1),  1 / (r1 * c1),                 0,              0],
        [ 1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2),  0],
        [ 0,              1 / (r3 * c3),                -1 / (r3 * c3),  0],
        [ 0,              0,                             gain / carrier, 0],
    ])
    unit = np.array([0, 1 / c2, 0, 0])

    # charge for one second of error, spread over the pulse
    charge = kpd * 2 * np.pi * carrier * period
    before = _propagator(system, 0 * unit, start)
    during = _propagator(system, unit / width, width)
    after = _propagator(system, 0 * unit, period - start - width)

    state = np.zeros(4)
    errors = []
    for _ in range(cycles):
        error = step - state[3]
        errors.append(error)
        state = before[0] @ state
        state = during[0] @ state + during[1] * charge * error
        state = after[0] @ state
    return np.array(errors)
