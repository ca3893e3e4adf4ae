# ------------------------------------------------------------------------------
# fits.py   oscillator fit and sampler lock search of the benches
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import numpy as np

from benches.common import ROOT, processor_minutes
from benches.vco import vco_bench
from meas import vco

CELLS = ["coil", "vco", "sspd", "loop_filter", "ref_buffer", "dll_delay", "bias",
         "cml_buffer", "cml_div16", "cmos_div2", "pfd", "fll_pump", "window_comp"]
OSCILLATOR_CELLS = ["coil", "vco", "sspd", "cml_buffer", "cml_div16", "bias"]
BEHAVIOURAL = ROOT / "benches/loop/behavioural.spice"
NETLISTS = ROOT / "build/netlist"

REF_PERIOD     = 4e-9
RATIO          = 32
TARGET         = RATIO / REF_PERIOD
LOCK_STEPS     = 10
LOCK_TOLERANCE = 0.3e-12


# ==============================================================================
# Oscillator fit
# ==============================================================================

def fit_oscillator(corner, gain=True, jobs=2, band_chunks=None):
    """Band, vctrl, frequency, gain and swing of the loaded oscillator at 8.0 GHz, `jobs` runs at once.

    With gain False the two runs across the point are left out and the gain is None.
    With band_chunks, the runs that only choose the band last that many chunks (see
    find_8ghz), the centre and gain runs still settle, and the gain comes from the
    band's settled runs near the centre (see settled_centre), over gain_span. fit_runs and
    fit_core_minutes count the fit's own runs, so the caller must run no other
    simulation beside it.
    """
    started = processor_minutes()
    bench = vco_bench.Bench(corner, jobs)
    if band_chunks is not None:
        band, vctrl = vco_bench.find_8ghz(corner, bench=bench, band_chunks=band_chunks)
        vctrl, f_centre, swing, slope, span = vco_bench.settled_centre(bench, band, vctrl, gain)
        return {"band": band, "vctrl": vctrl, "frequency": f_centre, "gain": slope, "swing": swing,
                "gain_span": span, "start": bench.start((band, vctrl)), "fit_runs": int(bench.count),
                "fit_core_minutes": float(processor_minutes() - started)}
    band, vctrl = vco_bench.find_8ghz(corner, bench=bench)

    # the fitted point first, so the runs either side start from it
    (f_centre, _), = bench.oscillate([(band, vctrl)])
    swing = bench.amplitudes[0] / 2
    slope = None
    if gain:
        span = vco_bench.GAIN_SPAN / 2
        (f_minus, _), (f_plus, _) = bench.oscillate([(band, vctrl - span), (band, vctrl + span)])
        slope = vco.gain(vctrl - span, f_minus, vctrl + span, f_plus)
    fit = {"band": band, "vctrl": vctrl, "frequency": f_centre, "gain": slope, "swing": swing,
           "start": bench.start((band, vctrl)), "fit_runs": int(bench.count),
           "fit_core_minutes": float(processor_minutes() - started)}
    return fit


def fitted_models(corner, fit):
    """Behavioural cells with the oscillator set to this corner's fit."""
    text = BEHAVIOURAL.read_text()
    start = text.index(".subckt vco ")
    end = text.index(".ends vco", start)
    block = text[start:end]
    parameters = (f".param fcentre={fit['frequency']:.6e}  vcentre={fit['vctrl']:.5f}  "
                  f"kvco={fit['gain']:.5e}  fcell=0  ccentre={fit['band']}")
    block, count = re.subn(r"(?m)^\.param fcentre=.*$", parameters, block)
    block, swing = re.subn(r"(?m)^\.param swing=\S+", f".param swing={fit['swing']:.4f}", block)
    if count != 1 or swing != 1:
        raise ValueError("behavioural oscillator parameters not found")
    path = corner.folder / "fitted.spice"
    path.write_text(text[:start] + block + text[end:])
    return path


def lock_vctrl(fit, frequency, vctrl=None):
    """vctrl that moves an oscillator running at `frequency` to 8.0 GHz, on the fitted gain."""
    vctrl = fit["vctrl"] if vctrl is None else float(vctrl)
    if not fit["gain"] > 0:
        raise ValueError("the fitted oscillator gain is not positive")
    return vctrl + (RATIO / REF_PERIOD - frequency) / fit["gain"]


# ==============================================================================
# Oscillator fit of the sspd benches
# ==============================================================================

def defined_subcircuits(text, folder, seen=None):
    """Names of the subcircuits that a netlist defines, through its .include lines."""
    seen = set() if seen is None else seen
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    for path in re.findall(r"(?im)^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", text):
        path = Path(path) if Path(path).is_absolute() else folder / path
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise FileNotFoundError(f"included netlist {path} not found")
        names |= defined_subcircuits(path.read_text(), path.parent, seen)
    return names


def complete_netlist(corner, cells):
    """The corner's netlist, with the schematic netlist of every listed cell it lacks.

    A configuration that lists the sspd alone hands over its netlist only, so the
    oscillator, reference path and bias come from the schematic netlists.
    """
    text = corner.netlist_text
    defined = defined_subcircuits(text, corner.netlist.parent)
    added = []
    for cell in cells:
        if cell in defined:
            continue
        path = NETLISTS / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"no netlist of {cell}: {path} is missing, run make netlists")
        added.append(f'.include "{path}"')
    if "sspd" not in defined:
        raise ValueError(f"the netlist {corner.netlist} defines no sspd")
    return text + "".join(line + "\n" for line in added), [cell for cell in cells if cell not in defined]


def oscillator_fit(corner, saved=None):
    """Band, vctrl, frequency and swing of the loaded oscillator at this corner, or a saved fit.

    The load bench reads no gain, so the fit leaves out its gain runs, and the runs that
    only choose the band are short.
    """
    if saved is not None:
        return json.loads(Path(saved).read_text())
    fit = fit_oscillator(corner, gain=False, jobs=1, band_chunks=vco_bench.BAND_CHUNKS)
    (corner.folder / "load_fit.json").write_text(json.dumps(fit, indent=1, default=float))
    return fit


# ==============================================================================
# Lock point of sampler A
# ==============================================================================

def lock_search(charge, points, period=1 / TARGET, tolerance=LOCK_TOLERANCE, steps=LOCK_STEPS):
    """Tank offset at which charge(offset) crosses zero rising, and every (offset, charge) run.

    points holds the runs already made. A run with a negative charge lies below the next
    rising zero and one with a positive charge above the last, so the walk follows the
    sign until it changes. Its step is the secant's where the charge rises with the offset
    and a quarter of the tank period where it does not, so it can never pass a whole lobe.
    Regula falsi with the Illinois weight then narrows the bracket, which it never leaves.
    The search ends once the charge is within `tolerance` of lag of zero on the bracket's
    slope, and fails after `steps` runs or a tank period without a sign change.
    """
    points = [(float(offset), float(value)) for offset, value in points]
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise ValueError("the lock point search needs two finite runs to start")
    reach = period / 4

    def run(offset):
        value = float(charge(offset))
        if not np.isfinite(value):
            raise ValueError(f"pump A's charge at {offset * 1e12:.2f} ps is not finite")
        points.append((offset, value))
        return value

    def bracket():
        ordered = sorted(points)
        found = [(low, high) for low, high in zip(ordered, ordered[1:])
                 if low[1] < 0 < high[1] and high[0] - low[0] <= reach]
        return min(found, key=lambda pair: pair[1][0] - pair[0][0]) if found else None

    # walk in the direction that the charge's sign gives
    used = 0
    ordered = sorted(points)
    if ordered[-1][1] < 0 or (ordered[0][1] > 0 > ordered[-1][1]):
        direction, last, before = 1, ordered[-1], ordered[-2]
    else:
        direction, last, before = -1, ordered[0], ordered[1]
    start = last[0]
    while bracket() is None and not any(value == 0 for _, value in points):
        if used >= steps:
            raise ValueError(f"no sign change of pump A's charge within {steps} runs: {points}")
        if abs(last[0] - start) > period:
            raise ValueError(f"pump A's charge keeps one sign over a tank period: {points}")
        direction = 1 if last[1] < 0 else -1
        slope = (last[1] - before[1]) / (last[0] - before[0])
        step = reach
        if slope > 0:
            step = float(np.clip(abs(last[1] / slope), tolerance, reach))
        offset = last[0] + direction * step
        before, last = last, (offset, run(offset))
        used += 1

    exact = [offset for offset, value in points if value == 0]
    if exact:
        return exact[0], points

    # regula falsi inside the bracket, Illinois weight on an end kept twice
    (low, q_low), (high, q_high) = bracket()
    weight_low = weight_high = 1.0
    kept = 0
    while True:
        slope = (q_high - q_low) / (high - low)
        if high - low <= 2 * tolerance:
            return low - q_low * (high - low) / (q_high - q_low), points
        if used >= steps:
            raise ValueError(f"no lock point of sampler A within {steps} runs: {points}")
        a, b = q_low * weight_low, q_high * weight_high
        offset = low - a * (high - low) / (b - a)
        value = run(offset)
        used += 1
        if abs(value) <= slope * tolerance:
            return offset, points
        if value < 0:
            low, q_low = offset, value
            weight_low = 1.0
            weight_high = weight_high / 2 if kept == 1 else 1.0
            kept = 1
        else:
            high, q_high = offset, value
            weight_high = 1.0
            weight_low = weight_low / 2 if kept == -1 else 1.0
            kept = -1
