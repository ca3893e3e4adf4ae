# ------------------------------------------------------------------------------
# oscillator_noise.py   free-running oscillator phase noise at the 8 GHz point
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, fill, run_ngspice_timed  # noqa: E402
from benches.vco import vco_bench  # noqa: E402
from meas import phase_noise  # noqa: E402
from meas.crossing import rising_crossings  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

NOISE_DECK = ROOT / "benches/model/oscillator_noise.sp"
TABLE      = "oscillator_noise.csv"

# ==============================================================================
# Settings
# ==============================================================================
TARGET          = 8.0e9
STEP            = vco_bench.STEP

# kicks, a differential charge of KICK_SHARE of the tank's charge swing each
KICKS           = 24
KICK_SHARE      = 0.01
KICK_EDGE       = 1e-12
KICK_FLAT       = 2e-12
WARM_CYCLES     = 32
SPACING_CYCLES  = 12
BEFORE          = 5
GAP             = 5
AFTER           = 5
HARMONICS       = 6

# frozen instants and the noise sweep, whose last point is the carrier
INSTANTS        = 32
FINE            = 16
SWEEP_DECADES   = 6
SWEEP_POINTS    = 4
HOLD_INDUCTANCE = 1e3
OFFSETS         = np.logspace(4, 8, 81)

# nodes held at DC in the noise deck, by the wrdata column that gives each
HELD = {"xvco.basep": "v(xvco.basep)", "xvco.basen": "v(xvco.basen)", "xvco.tail": "v(xvco.tail)",
        "xvco.vbias": "v(xvco.vbias)", "xvco.xq1.t": "v(xvco.xq1.t)", "xvco.xq2.t": "v(xvco.xq2.t)"}

# noise generators by group, from the instance path in their names, first match
GROUPS = (("pair", r"xvco\.xq[12]\."), ("tail", r"(xvco\.xm[12]\.|xbias\.)"),
          ("base_bias", r"xvco\.x(r[1-4]|q3|c3)\."), ("varactor", r"xvco\.xm[67]\."),
          ("bank", r"xvco\."), ("coil", r"xcoil\."), ("sspd", r"xsspd\."),
          ("loads", r"(xoutbuf|xdiv16)\."))

# flicker generators with a known sign pattern over the cycle, by instance path
SIGNED = (("p", r"xvco\.xq1\."), ("n", r"xvco\.xq2\."), ("t", r"(xvco\.xm[12]\.|xbias\.)"))


# ==============================================================================
# Tank
# ==============================================================================

def coil_inductance(text):
    """Differential inductance of the coil's two coupled halves, from its subcircuit text."""
    body = re.search(r"(?ims)^\.subckt\s+coil\b.*?^\.ends", text)
    if not body:
        raise ValueError("no coil subcircuit in the netlist")
    values = {}
    for name in ("L1", "L2", "K12"):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([0-9.eE+-]+)(n?)\b", body.group(0))
        if not match:
            raise ValueError(f"the coil has no {name}")
        values[name] = float(match.group(1)) * (1e-9 if match.group(2) else 1.0)
    mutual = values["K12"] * np.sqrt(values["L1"] * values["L2"])
    inductance = values["L1"] + values["L2"] + 2 * mutual
    if not 0.1e-9 < inductance < 5e-9:
        raise ValueError(f"coil inductance {inductance:.3e} H is out of range")
    return inductance


def netlist_text(corner):
    paths = re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', corner.netlist_text)
    return "\n".join([corner.netlist_text] + [Path(path).read_text() for path in paths])


# ==============================================================================
# Kick transient
# ==============================================================================

def kick_times(period):
    """Centre of each kick, one spacing apart plus 1/KICKS of a cycle, so the phases spread."""
    start = (WARM_CYCLES + 0.25) * period
    return np.array([start + index * (SPACING_CYCLES + 1 / KICKS) * period for index in range(KICKS)])


def kick_signs(count):
    """Sign of each kick, alternating.

    A phase error common to every kick (the solver's shorter steps at the kick, the
    drift of the start) then falls on the ISF's highest harmonic, above those fitted,
    and leaves its mean alone. With kicks of one sign it read 0.04 into the mean at tt.
    """
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def kick_source(times, current):
    points = [(0.0, 0.0)]
    half = KICK_EDGE + KICK_FLAT / 2
    for centre, sign in zip(times, kick_signs(len(times))):
        points += [(centre - half, 0.0), (centre - KICK_FLAT / 2, sign * current),
                   (centre + KICK_FLAT / 2, sign * current), (centre + half, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"ikick tankn tankp PWL({text})"


def kick_run(corner, band, vctrl, start, charge, name):
    """Kick transient from a settled run's start; returns its table, kick times and minutes."""
    period = 1 / TARGET
    times = kick_times(period)
    stop = times[-1] + (GAP + AFTER + 3) * period
    current = charge / (KICK_FLAT + KICK_EDGE)
    means, kick = start
    commands = [f"alterparam kick = {kick:.5f}"]
    commands += [f"alterparam {vco_bench.START[node]} = {means[node]:.5f}" for node in vco_bench.START]
    commands += ["reset", f"alter vvctrl dc = {vctrl:.5f}"]
    commands += [f"alter vband{bit} dc = {corner.vdd * (band >> bit & 1):.4f}" for bit in range(4)]
    columns = ["tank", "v(tankp)", "v(tankn)"] + list(HELD.values()) + ["v(vctrl)"]
    commands += ["save " + " ".join(column for column in columns[1:]),
                 f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
                 "let tank = v(tankp) - v(tankn)",
                 f"wrdata {name}.dat " + " ".join(columns)]
    initial = ".ic " + " ".join(f"v({node})={{{parameter}}}" for node, parameter in vco_bench.START.items())
    deck = corner.folder / f"{name}.sp"
    deck.write_text(fill(vco_bench.OSCILLATOR, dict(vco_bench.common_tokens(corner), HOLD=kick_source(times, current),
                                                    START=initial, RUNS="\n".join(commands))))
    _, minutes = run_ngspice_timed(deck, deck.with_suffix(".log"))
    return read_wrdata(corner.folder / f"{name}.dat"), times, minutes


def sensitivity(data, times, charge):
    """Phase step per unit charge (rad/C) and kick phases, with the period and swing before the kicks."""
    t, tank = data["time"], data["tank"]
    edges = rising_crossings(t, tank)
    steps, phases, periods = phase_noise.kick_steps(edges, times, BEFORE, GAP, AFTER)
    clean = (t > times[0] - (BEFORE + 1) / TARGET) & (t < times[0] - 0.1 / TARGET)
    amplitude = float(np.max(np.abs(tank[clean])))
    return steps / (charge * kick_signs(times.size)), phases, float(np.median(periods)), amplitude


# ==============================================================================
# Frozen noise points
# ==============================================================================

def instants(data, times, period):
    """INSTANTS evenly spread times over the last whole cycle before the first kick, and their phases."""
    t, tank = data["time"], data["tank"]
    edges = rising_crossings(t, tank)
    edges = edges[edges < times[0] - 1.1 * period]
    if edges.size < 2:
        raise ValueError("no whole cycle before the first kick")
    start = edges[-1]
    phases = 2 * np.pi * np.arange(INSTANTS) / INSTANTS
    return start + phases / (2 * np.pi) * (edges[-1] - edges[-2]), phases


def noise_run(corner, band, vctrl, data, moments, name):
    """One deck with one .noise at each frozen instant; returns the noise plots and minutes."""
    t = data["time"]
    holds = []
    for index, node in enumerate(HELD):
        holds += [f"lhold{index} {node} nhold{index} {HOLD_INDUCTANCE:g}", f"vhold{index} nhold{index} 0 dc 0"]
    top = TARGET
    bottom = top / 10 ** SWEEP_DECADES
    commands = []
    for point, moment in enumerate(moments):
        commands += [f"alter vholdp dc = {np.interp(moment, t, data['v(tankp)']):.6f}",
                     f"alter vholdn dc = {np.interp(moment, t, data['v(tankn)']):.6f}"]
        commands += [f"alter vhold{index} dc = {np.interp(moment, t, data[column]):.6f}"
                     for index, column in enumerate(HELD.values())]
        commands += [f"noise v(out) vholdp dec {SWEEP_POINTS} {bottom:.6e} {top:.6e} 1",
                     "setplot noise1", f"write {name}_{point:02d}.raw", "destroy all"]
    vdd = corner.vdd
    tokens = {"HEADER": f'.include "{corner.header}"', "CELLS": vco_bench.common_tokens(corner)["CELLS"],
              "VCTRL": f"{vctrl:.5f}", "HOLDS": "\n".join(holds), "RUNS": "\n".join(commands)}
    tokens.update({f"BAND{bit}": f"{vdd * (band >> bit & 1):.4f}" for bit in range(4)})
    deck = corner.folder / f"{name}.sp"
    deck.write_text(fill(NOISE_DECK, tokens))
    _, minutes = run_ngspice_timed(deck, deck.with_suffix(".log"))
    tables = [phase_noise.read_raw(corner.folder / f"{name}_{point:02d}.raw")[0] for point in range(len(moments))]
    return tables, minutes


def share_signs(data, moments):
    """Sign of each flicker pattern's differential current at each of `moments`.

    The tail's current goes to the side whose base is higher, so a tail or bias
    source changes sign where the bases cross. The pair switches within a fraction
    of an instant, so this sign is taken from the transient at every point of the
    fine grid. A junction of the pair feeds its own collector, so its sign holds.
    """
    t = data["time"]
    difference = np.interp(moments, t, data["v(xvco.basep)"]) - np.interp(moments, t, data["v(xvco.basen)"])
    if not np.all(np.isfinite(difference)):
        raise ValueError("the base voltages are not finite at the instants")
    if np.all(difference > 0) or np.all(difference < 0):
        raise ValueError("the bases never cross over the cycle")
    ones = np.ones(len(moments))
    return {"t": np.where(difference >= 0, 1.0, -1.0), "p": ones, "n": -ones}


def generators(table):
    """Noise generators of a noise plot as (instance path, is flicker, name).

    ngspice lists a device's total beside its generators (name, name_ib, ...), so a
    name that others extend is a total and is left out.
    """
    names = sorted(name for name in table if name.startswith("onoise_") and name != "onoise_spectrum")
    found = []
    for index, name in enumerate(names):
        if index + 1 < len(names) and names[index + 1].startswith(name + "_"):
            continue
        path = name[len("onoise_"):].split("#")[0].split(".", 1)[-1]
        last = path.rsplit(".", 1)[-1]
        found.append((path, "flicker" in last or "1overf" in last, name))
    if not found:
        raise ValueError("the noise plot lists no generators")
    return found


def first_match(pairs, path):
    for label, pattern in pairs:
        if re.match(pattern, path):
            return label
    return None


def instant_noise(tables, offsets, carrier_index=-1):
    """White density by group at the carrier, and flicker densities at the offsets.

    Returns {group: density per instant}, the flicker sources' amplitudes (A/sqrt(Hz))
    with shape (sources, instants, offsets), their names, and the sign pattern of
    each (a key of SIGNED, or None where none is known).
    """
    white = {}
    flicker_rows = {}
    patterns = {}
    for point, table in enumerate(tables):
        frequency = table["frequency"]
        if frequency.size < 2 or abs(frequency[carrier_index] / TARGET - 1) > 1e-6:
            raise ValueError(f"noise plot {point} does not end at the carrier")
        if offsets[0] < frequency[0] or offsets[-1] > frequency[carrier_index]:
            raise ValueError(f"noise plot {point} does not span the offsets")
        total = table["onoise_spectrum"][carrier_index] ** 2
        parts = 0.0
        for path, is_flicker, name in generators(table):
            density = table[name]
            parts += density[carrier_index] ** 2
            if is_flicker:
                if not np.any(density[:-1] > 0):
                    continue
                patterns[name] = first_match(SIGNED, path)
                row = flicker_rows.setdefault(name, np.zeros((len(tables), offsets.size)))
                row[point] = np.exp(np.interp(np.log(offsets), np.log(frequency),
                                              np.log(np.maximum(density, 1e-300))))
                continue
            group = first_match(GROUPS, path) or "other"
            white.setdefault(group, np.zeros(len(tables)))[point] += density[carrier_index] ** 2
        if not np.isclose(parts, total, rtol=1e-3, atol=0):
            raise ValueError(f"noise plot {point}: generators sum to {parts:.4e}, total {total:.4e}")
    names = sorted(flicker_rows)
    amplitudes = np.array([flicker_rows[name] for name in names]) if names else np.zeros((0, len(tables), offsets.size))
    return white, amplitudes, names, [patterns[name] for name in names]


# ==============================================================================
# Phase noise
# ==============================================================================

def fine_grid(phases, values):
    """Values at equally spaced instants taken FINE times finer, periodic and linear between."""
    grid = 2 * np.pi * np.arange(phases.size * FINE) / (phases.size * FINE)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        return grid, np.interp(grid, phases, values, period=2 * np.pi)
    return grid, np.stack([np.interp(grid, phases, row, period=2 * np.pi) for row in values])


def phase_noise_spectrum(sensitivity_coefficients, phases, white, amplitudes, patterns, signs):
    """Total, white and flicker S_phi at OFFSETS, with the white part of each group.

    The frozen-instant densities are interpolated linearly onto the fine grid, and
    signs holds each pattern's sign at every point of that grid. Where the tail's
    share changes sign against the ISF sets its flicker upconversion. A flicker
    source with no known pattern takes the sign of the ISF, which bounds its
    upconversion from above.
    """
    grid, _ = fine_grid(phases, np.zeros(phases.size))
    values = phase_noise.fourier_value(sensitivity_coefficients, grid)
    groups = {group: phase_noise.white_phase_noise(OFFSETS, values, fine_grid(phases, density)[1])
              for group, density in white.items()}
    white_total = sum(groups.values())
    if not amplitudes.shape[0]:
        raise ValueError("the noise plots hold no flicker generator")
    fine = np.stack([fine_grid(phases, source.T)[1].T for source in amplitudes])
    for index, pattern in enumerate(patterns):
        sign = np.sign(values) if pattern is None else np.asarray(signs[pattern], dtype=float)
        if sign.shape != grid.shape:
            raise ValueError(f"the sign of pattern {pattern} does not cover the fine grid")
        fine[index] *= sign[:, None]
    flicker = phase_noise.flicker_phase_noise(OFFSETS, values, fine)
    return white_total + flicker, white_total, flicker, groups


def write_table(path, total, white, flicker, groups):
    names = sorted(groups)
    header = ["offset_hz", "s_phi_rad2_per_hz", "s_phi_white_rad2_per_hz", "s_phi_flicker_rad2_per_hz"]
    header += [f"s_phi_white_{name}_rad2_per_hz" for name in names]
    rows = [",".join(header)]
    for index, offset in enumerate(OFFSETS):
        fields = [offset, total[index], white[index], flicker[index]] + [groups[name][index] for name in names]
        rows.append(",".join(f"{field:.6e}" for field in fields))
    path.write_text("\n".join(rows) + "\n")


def phase_noise_at(corner, band, vctrl, bench, table=None, label="osc_noise"):
    """Phase noise of the free-running oscillator at band and vctrl.

    bench is an oscillator bench holding a settled run near the point, whose state
    starts the kick transient. The decks run in the corner's folder, and the table
    of S_phi goes to `table` (TABLE in that folder by default). Returns the offsets
    (Hz), S_phi (rad^2/Hz), the figures and the measured parts.
    """
    start = bench.start((band, vctrl))
    if start is None:
        raise ValueError("the oscillator noise needs a settled run to start from")
    inductance = coil_inductance(netlist_text(corner))
    capacitance = 1 / ((2 * np.pi * TARGET) ** 2 * inductance)
    swing_guess = 2 * float(np.mean(bench.swings)) if bench.swings else 0.8
    charge = KICK_SHARE * capacitance * swing_guess

    data, times, kick_minutes = kick_run(corner, band, vctrl, start, charge, f"{label}_kicks")
    per_charge, kick_phases, period, amplitude = sensitivity(data, times, charge)
    q_max = capacitance * amplitude
    coefficients = phase_noise.fourier_fit(kick_phases, per_charge, HARMONICS)
    isf_mean, isf_rms = phase_noise.isf_figures(coefficients * q_max)

    moments, phases = instants(data, times, period)
    tables, noise_minutes = noise_run(corner, band, vctrl, data, moments, f"{label}_points")
    white, amplitudes, names, patterns = instant_noise(tables, OFFSETS)
    grid, _ = fine_grid(phases, np.zeros(phases.size))
    signs = share_signs(data, moments[0] + grid / (2 * np.pi) * (moments[1] - moments[0]) * INSTANTS)
    total, white_total, flicker, groups = phase_noise_spectrum(coefficients, phases, white, amplitudes, patterns, signs)
    write_table(Path(table or corner.folder / TABLE), total, white_total, flicker, groups)

    dbc = phase_noise.single_sideband_dbc(np.exp(np.interp(np.log([1e6, 1e7]), np.log(OFFSETS), np.log(total))))
    figures = {
        "osc_pn_1mhz_dbc": float(dbc[0]),
        "osc_pn_10mhz_dbc": float(dbc[1]),
        "osc_isf_rms": isf_rms,
        "osc_isf_dc": isf_mean,
        "osc_flicker_corner_khz": phase_noise.corner_frequency(OFFSETS, white_total, flicker) / 1e3,
        "osc_noise_frequency_ghz": 1 / period / 1e9,
        "osc_noise_amplitude_v": amplitude,
        "osc_kick_charge_fc": charge * 1e15,
        "osc_noise_minutes": kick_minutes + noise_minutes,
    }
    extra = {"per_charge": per_charge, "kick_phases": kick_phases, "coefficients": coefficients,
             "q_max": q_max, "white": white, "flicker_names": names, "patterns": patterns, "groups": groups}
    return OFFSETS.copy(), total, figures, extra
