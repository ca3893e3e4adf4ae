#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sspd_bench.py   sampler pair closed on the fitted oscillator
# ------------------------------------------------------------------------------
import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, fill, processor_minutes, run_ngspice  # noqa: E402
from benches import fits  # noqa: E402
from benches.model import model_bench  # noqa: E402
from benches.sspd.pulling import pulling as oscillator_pulling  # noqa: E402
from benches.vco import vco_bench  # noqa: E402
from meas import sspd, tank_load  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = fits.CELLS
DECK_CELLS = ["sspd", "loop_filter", "ref_buffer", "dll_delay", "bias"]
TEMPLATE = ROOT / "benches/sspd/sspd.sp"

# ==============================================================================
# Settings, every length a count of reference cycles or steps
# ==============================================================================
REF_PERIOD    = 4e-9
RATIO         = 32
TANK_PERIOD   = REF_PERIOD / RATIO
FIRST_EDGE    = 1e-9
STEP          = 2.5e-12
MAX_STEP      = 5e-12
DUTIES        = (45, 50, 55)
JOBS          = 2

# open runs, vcp and vdll held, the last of OPEN_CYCLES measured
OPEN_CYCLES   = 2
OPEN_TAIL     = 0.1e-9
OPEN_LEAD     = 0.2e-9
SWEEP_POINTS  = 6
VDLL_PRESET   = 0.6
VDLL_SPAN     = 0.1
VDLL_RANGE    = (0.25, 0.95)
REFINE_LAG    = 2e-12
B_STEPS       = 4
PRESET_STEP   = 0.1
PRESET_MOVES  = 2
B_SHARE       = 0.02
HELD          = 1.0
FREE          = 1e12

# one closed run, at the duty of the open runs' largest injected phase
CLOSED_CYCLES = 16
SPUR_CYCLES   = 12
EDGE_CYCLES   = 6


# ==============================================================================
# Deck
# ==============================================================================

def cell_list(corner):
    """Include paths and inline subcircuits (name, lines) of the corner's cell list.

    signoff hands the cells inline and hand runs include them. Any line outside a
    subcircuit that is not an include fails, so a list in another form is never half read.
    """
    includes, blocks, block = [], [], None
    for line in corner.netlist_text.splitlines():
        text = line.strip()
        if block is not None:
            block[1].append(line)
            if re.match(r"(?i)\.ends\b", text):
                blocks.append(block)
                block = None
            continue
        if not text or text.startswith("*"):
            continue
        match = re.match(r"(?i)\.subckt\s+(\S+)", text)
        if match:
            block = (match.group(1).lower(), [line])
            continue
        match = re.fullmatch(r'(?i)\.include\s+"?([^"\s]+)"?', text)
        if not match:
            raise ValueError(f"unparsed line in the cell list: {line!r}")
        includes.append(match.group(1))
    if block is not None:
        raise ValueError(f"subcircuit {block[0]} in the cell list has no .ends")
    return includes, blocks


def deck_cells(corner, fitted):
    """Kit cells, the corner's definitions of the deck's cells, then the fitted oscillator.

    An included netlist is taken when it defines a deck cell and must not define vco beside
    them. Inline subcircuits are all taken but vco, which the fitted file gives.
    """
    lines = [f'.include "{STDCELLS}"']
    found = set()
    includes, blocks = cell_list(corner)
    for path in includes:
        names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text()))
        if names & set(DECK_CELLS):
            if "vco" in names:
                raise ValueError(f"{path} defines vco beside the deck's cells")
            lines.append(f'.include "{path}"')
            found |= names
    kept = [block for block in blocks if block[0] != "vco"]
    if kept:
        path = Path(corner.folder) / "deck_cells.spice"
        path.write_text("".join("\n".join(text) + "\n" for _, text in kept))
        lines.append(f'.include "{path}"')
        found |= {name for name, _ in kept}
    missing = set(DECK_CELLS) - found
    if missing:
        raise ValueError(f"the cell list has no netlist for {sorted(missing)}")
    lines.append(f'.include "{fitted}"')
    return "\n".join(lines)


def sspd_text(corner):
    """Definition of sspd in the corner's cell list."""
    includes, blocks = cell_list(corner)
    for name, text in blocks:
        if name == "sspd":
            return "\n".join(text)
    for path in includes:
        match = re.search(r"(?ims)^\.subckt\s+sspd\b.*?^\.ends\b", Path(path).read_text())
        if match:
            return match.group(0)
    raise ValueError("the cell list has no subcircuit sspd")


class Deck:
    """Runs of the sampler-pair deck at one corner, in one netlist, so every run sees one mismatch."""

    def __init__(self, corner, fit, fitted, servo):
        self.corner = corner
        self.count = 0
        self.runs = 0
        self.vdd = corner.vdd
        band = int(fit["band"])
        self.tokens = {
            "HEADER": f'.include "{corner.header}"', "CELLS": deck_cells(corner, fitted),
            "PERIOD": f"{REF_PERIOD:.4e}", "TREF": f"{FIRST_EDGE:.4e}", "VCP": "0.6",
            "VDLL": f"{VDLL_PRESET:.4f}", "RHOLD": f"{HELD:g}",
            "SERVO": "" if servo is None else f".ic v(xsspd.vw)={servo:.5f}",
        }
        for bit in range(4):
            self.tokens[f"BAND{bit}"] = f"{self.vdd * (band >> bit & 1):.4f}"
        # pulse A's own end, the ramp crossing, where sspd has one
        self.guarded = bool(re.search(r"\blate\b", sspd_text(corner)))

    def simulate(self, name, tokens, runs):
        self.count += 1
        path = self.corner.folder / f"{name}.sp"
        path.write_text(fill(TEMPLATE, dict(self.tokens, **tokens, RUNS="\n".join(runs))))
        started = time.time()
        text = run_ngspice(path, self.corner.folder / f"{name}.log")
        return text, (time.time() - started) / 60

    def open_runs(self, name, vcp, runs, record=False):
        """Charge of pump A into vcp and of pump B into vdll over the second reference cycle, and
        its ref edges, for each (tank lag, vdll, duty). vcp and vdll are held.

        The lag is the first ref_in rising edge's time after the tank's rising crossing at
        FIRST_EDGE, so the tank crossing sits FIRST_EDGE - tref after the ref_in edge. The
        delay's first falling edge after the operating point comes 5 to 17 ps early, so the
        second cycle is taken. With record, each run also writes the tank, its pin currents
        and ref, read back as "data".
        """
        half = self.vdd / 2
        self.runs += len(runs)
        lines = []
        for index, (lag, vdll, duty) in enumerate(runs):
            tref = FIRST_EDGE + lag
            start = tref + (OPEN_CYCLES - 1) * REF_PERIOD
            stop = start + REF_PERIOD + OPEN_TAIL
            lines += [f"alterparam tref = {tref:.6e}", f"alterparam vdll_level = {vdll:.5f}",
                      f"alterparam duty = {duty / 100:.4f}", f"alterparam vcp_level = {vcp:.5f}",
                      f"alterparam rhold = {HELD:g}", "reset",
                      f"tran {STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}",
                      f"meas tran qa_{index} integ i(vpump_a) from={start:.5e} to={start + REF_PERIOD:.5e}",
                      f"meas tran qb_{index} integ i(vpump_b) from={start:.5e} to={start + REF_PERIOD:.5e}",
                      f"meas tran rise_{index} when v(ref)={half:.4f} rise=1 td={start - 0.2e-9:.5e}",
                      f"meas tran fall_{index} when v(ref)={half:.4f} fall=1 td={start:.5e}",
                      f"echo RESULT open_{index} $&qa_{index} $&qb_{index} $&rise_{index} $&fall_{index}"]
            if self.guarded:
                lines += [f"meas tran late_{index} when v(xsspd.late)={half:.4f} rise=1 td={start:.5e}",
                          f"meas tran cut_{index} when v(ref_in)={half:.4f} fall=1 td={start:.5e}",
                          f"echo RESULT guard_{index} $&late_{index} $&cut_{index}"]
            if record:
                lines.append(f"wrdata {name}_{index}.dat v(tankp) v(tankn) i(vtankp) i(vtankn) v(ref)")
        text, _ = self.simulate(name, {"VCP": f"{vcp:.5f}"}, lines)
        found = model_bench.results(text)
        out = []
        for index, (lag, _, _) in enumerate(runs):
            charge_a, charge_b, rise, fall = model_bench.one(found, f"open_{index}", 4)
            start = FIRST_EDGE + lag + (OPEN_CYCLES - 1) * REF_PERIOD
            run = {"qa": charge_a, "qb": charge_b, "rise": rise - start, "fall": fall - start, "start": start}
            if self.guarded:
                late, cut = model_bench.one(found, f"guard_{index}", 2)
                run["guard"] = cut - late
            if record:
                run["data"] = read_wrdata(self.corner.folder / f"{name}_{index}.dat")
            out.append(run)
        return out

    def closed_run(self, name, lag, vcp, vdll, duty):
        """CLOSED_CYCLES reference cycles with vcp and vdll free, from their lock values."""
        tref = FIRST_EDGE + lag
        stop = tref + CLOSED_CYCLES * REF_PERIOD
        out = f"{name}.dat"
        columns = ("v(tankp) v(tankn) i(vtankp) i(vtankn) v(ref) v(refb) v(ref_in) v(vcp) v(vctrl) v(vdll) "
                   "v(xsspd.vw) i(vpump_a) i(vpump_b) i(vibsspd)")
        lines = [f"alterparam duty = {duty / 100:.4f}", "reset",
                 f"tran {STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}", f"wrdata {out} {columns}"]
        tokens = {"TREF": f"{tref:.6e}", "VCP": f"{vcp:.5f}", "VDLL": f"{vdll:.5f}", "RHOLD": f"{FREE:g}"}
        _, minutes = self.simulate(name, tokens, lines)
        return read_wrdata(self.corner.folder / out), minutes


# ==============================================================================
# Pulse A's width servo
# ==============================================================================

def settle_servo(corner, deck, fitted, vcp):
    """Settled level of pulse A's width servo on the still tank of this deck, or None without a servo.

    As in the model's sampler deck, each run of SERVO_CYCLES starts where the last ended,
    SERVO_RUNS at most. It runs in this deck, so the servo sees the sspd devices of the
    sample's other runs.
    """
    if not re.search(r"\bvw\b", sspd_text(corner)):
        return None
    text = Path(fitted).read_text()
    start = text.find(".subckt vco ")
    end = text.find(".ends vco", start)
    block, count = re.subn(r"(?m)^\.param swing=\S+", ".param swing=0", text[start:end])
    if start < 0 or end < 0 or count != 1:
        raise ValueError("the fitted oscillator's swing parameter was not found")
    still = corner.folder / "still.spice"
    still.write_text(text[:start] + block + text[end:])

    stop = FIRST_EDGE + model_bench.SERVO_CYCLES * REF_PERIOD
    last = (stop - REF_PERIOD, stop)
    earlier = (stop - 6 * REF_PERIOD, stop - 5 * REF_PERIOD)
    lines = [f"tran {model_bench.SERVO_STEP:.3e} {stop:.4e} 0 {model_bench.SERVO_STEP:.3e}",
             f"meas tran servo_end avg v(xsspd.vw) from={last[0]:.4e} to={last[1]:.4e}",
             f"meas tran servo_before avg v(xsspd.vw) from={earlier[0]:.4e} to={earlier[1]:.4e}",
             "echo RESULT servo $&servo_end $&servo_before"]
    tokens = {"CELLS": deck_cells(corner, still), "VCP": f"{vcp:.5f}"}
    level = model_bench.SERVO_GUESS
    for run in range(model_bench.SERVO_RUNS):
        text, _ = deck.simulate(f"servo{run + 1}", dict(tokens, SERVO=f".ic v(xsspd.vw)={level:.5f}"), lines)
        end, before = model_bench.one(model_bench.results(text), "servo", 2)
        level = end
        if abs(end - before) <= model_bench.SERVO_DRIFT:
            break
    else:
        raise ValueError(f"pulse A's width servo still moves {abs(end - before) * 1e3:.1f} mV over five "
                         f"cycles after {model_bench.SERVO_RUNS} runs of {model_bench.SERVO_CYCLES}")
    deck.tokens["SERVO"] = f".ic v(xsspd.vw)={level:.5f}"
    return level


# ==============================================================================
# Lock point from the open runs
# ==============================================================================

def lock_point(deck, vcp, duties=None):
    """Tank lag of sampler A's lock and vdll of sampler B's lock at each duty (DUTIES unless given).

    A sweep of the lag over one tank period at the vdll preset gives both pumps' charge.
    Pump A's stable zero falls with the lag, because a later ref edge finds the tank
    crossing early. Pump B's zero is placed by the delay slope at the preset, measured
    by two runs at vdll either side of it. Secant steps at each duty then place vdll until
    pump B's charge is within B_SHARE of the sweep's span of zero, and every run of pump B
    is kept for the figures at lock.
    """
    duties = DUTIES if duties is None else tuple(duties)
    lags = [index * TANK_PERIOD / SWEEP_POINTS for index in range(SWEEP_POINTS)]
    runs = [(lag, VDLL_PRESET, 50) for lag in lags]
    half = len(runs) // 2
    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(lambda part: deck.open_runs(*part),
                              [("open_sweep_a", vcp, runs[:half]), ("open_sweep_b", vcp, runs[half:])]))
    sweep = parts[0] + parts[1]
    lag_a = sspd.stable_zero(lags, [run["qa"] for run in sweep], TANK_PERIOD, rising=False)
    fall = float(np.mean([run["fall"] for run in sweep]))

    # Secant on pump A at 50% duty and the preset, beside two runs either side of it for the
    # delay slope. Pump A's charge also moves with vdll (1.1 fC from 0.6 to 0.7 V at slow,
    # against 12 fC over the secant), so its pair must hold vdll.
    with ThreadPoolExecutor(JOBS) as pool:
        pair, spread = pool.map(lambda part: deck.open_runs(*part), [
            ("open_a", vcp, [(lag_a - REFINE_LAG, VDLL_PRESET, 50), (lag_a + REFINE_LAG, VDLL_PRESET, 50)]),
            ("open_slope", vcp, [(lag_a, VDLL_PRESET - VDLL_SPAN, 50), (lag_a, VDLL_PRESET + VDLL_SPAN, 50)])])
    early, late = pair[0]["qa"], pair[1]["qa"]
    if not early > late:
        raise ValueError("pump A's charge does not fall with the lag about its zero")
    lag_a = lag_a - REFINE_LAG + 2 * REFINE_LAG * early / (early - late)
    kpd = (early - late) / REF_PERIOD / (2 * np.pi * 2 * REFINE_LAG / TANK_PERIOD)
    slope = (spread[1]["fall"] - spread[0]["fall"]) / (2 * VDLL_SPAN)
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("the ref falling edge does not move with vdll")

    # Charge into vdll moves the falling edge by the slope's sign, so pump B's stable zero
    # falls with the lag where the delay grows with vdll.
    preset, sweep_b = b_sweep(deck, vcp, lags, sweep)
    lag_b = sspd.stable_zero(lags, [run["qb"] for run in sweep_b], TANK_PERIOD, rising=slope < 0)

    # vdll at each duty that puts the falling edge where the sweep found B's zero
    guesses = {}
    for duty in duties:
        shift = lag_b - lag_a + (0.5 - duty / 100) * REF_PERIOD
        shifts = shift + TANK_PERIOD * np.arange(-RATIO, RATIO + 1)
        levels = preset + shifts / slope
        level = float(levels[np.argmin(np.abs(levels - preset))])
        if not VDLL_RANGE[0] <= level <= VDLL_RANGE[1]:
            raise ValueError(f"vdll of B's lock at {duty}% duty is {level:.3f} V, outside {VDLL_RANGE}")
        guesses[duty] = level

    # secant on pump B at each duty, from a pair about the guess, every run recorded
    runs = [(lag_a, guesses[duty] + sign * REFINE_LAG / abs(slope), duty) for duty in duties for sign in (-1, 1)]
    measured = split_runs(deck, "open_b", vcp, runs)
    points = {duty: [(runs[2 * index + side][1], measured[2 * index + side]) for side in (0, 1)]
              for index, duty in enumerate(duties)}
    for duty, ((_, below), (_, above)) in points.items():
        if not above["qb"] < below["qb"]:
            raise ValueError(f"pump B's charge does not fall with vdll about its zero at {duty}% duty")
    tolerance = B_SHARE * np.ptp([run["qb"] for run in sweep_b])
    largest = TANK_PERIOD / 4 / abs(slope)
    for step in range(B_STEPS + 1):
        open_duties = [duty for duty in duties if min(abs(run["qb"]) for _, run in points[duty]) >= tolerance]
        if not open_duties:
            break
        if step == B_STEPS:
            charges = {duty: [(level, run["qb"]) for level, run in points[duty]] for duty in open_duties}
            raise ValueError(f"pump B's charge not within {tolerance * 1e15:.2f} fC of zero after {B_STEPS} "
                             f"steps at {open_duties}% duty: {charges}")
        runs = []
        for duty in open_duties:
            level, _ = secant_zero(points[duty])
            nearest = min(points[duty], key=lambda point: abs(point[1]["qb"]))[0]
            runs.append((lag_a, float(np.clip(level, nearest - largest, nearest + largest)), duty))
        for (_, level, duty), run in zip(runs, split_runs(deck, f"open_b{step + 2}_", vcp, runs)):
            points[duty].append((level, run))
    return {"lag_a": lag_a, "lag_b": lag_b, "slope": slope, "fall": fall, "points": points, "kpd": kpd,
            "b_preset": preset, "buffer_delay": float(np.mean([run["rise"] for run in sweep]))}


def b_preset_move(charges):
    """Step of the vdll preset toward a sweep that holds a zero of pump B, or 0 where it holds one.

    Pump B's charge over the lag sweep is a lobe about an offset that falls as vdll rises
    (at slow, sample 2, the lobe's top was +2.6, +0.7, -0.7, -2.5 and -4.7 fC at 0.4 to
    0.8 V), so a sweep wholly below zero moves the preset down and one wholly above moves it up.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.size < 2 or not np.all(np.isfinite(charges)):
        raise ValueError(f"pump B's sweep holds unusable charges: {charges.tolist()}")
    if charges.max() > 0 > charges.min():
        return 0.0
    return -PRESET_STEP if charges.max() <= 0 else PRESET_STEP


def b_sweep(deck, vcp, lags, sweep):
    """The vdll preset and the lag sweep at it that hold a zero of pump B.

    The sweep at VDLL_PRESET serves where it holds one. Otherwise the lags are swept again
    at presets PRESET_STEP apart, PRESET_MOVES at most, and a sweep with no zero after them
    fails the bench, because the SSDLL then has no lock to measure.
    """
    preset = VDLL_PRESET
    for move in range(PRESET_MOVES + 1):
        step = b_preset_move([run["qb"] for run in sweep])
        if step == 0:
            return preset, sweep
        if move == PRESET_MOVES:
            break
        preset = round(preset + step, 6)
        if not VDLL_RANGE[0] <= preset <= VDLL_RANGE[1]:
            break
        runs = [(lag, preset, 50) for lag in lags]
        half = len(runs) // 2
        with ThreadPoolExecutor(JOBS) as pool:
            parts = list(pool.map(lambda part: deck.open_runs(*part),
                                  [(f"open_sweep_{move + 2}a", vcp, runs[:half]),
                                   (f"open_sweep_{move + 2}b", vcp, runs[half:])]))
        sweep = parts[0] + parts[1]
    charges = ", ".join(f"{run['qb'] * 1e15:.2f}" for run in sweep)
    raise ValueError(f"pump B's charge has no zero over the lag sweep up to a vdll preset of {preset:.2f} V "
                     f"({charges} fC), so the SSDLL has no lock")


def secant_zero(points):
    """vdll of pump B's zero and the two open runs it lies between, from (vdll, run) points.

    The nearest run to zero is taken with the nearest of the opposite sign where there is
    one, else with the next nearest, and the zero is placed on the line through them, so
    the closed run starts at B's lock rather than at the nearest run. Returns the vdll,
    the two runs and the weight of the second.
    """
    ordered = sorted(points, key=lambda point: abs(point[1]["qb"]))
    first = ordered[0]
    opposite = [point for point in ordered[1:] if np.sign(point[1]["qb"]) != np.sign(first[1]["qb"])]
    second = opposite[0] if opposite else ordered[1]
    (v1, run1), (v2, run2) = first, second
    if run1["qb"] == run2["qb"]:
        raise ValueError("pump B's charge does not move with vdll")
    weight = run1["qb"] / (run1["qb"] - run2["qb"])
    return v1 + weight * (v2 - v1), (run1, run2, weight)


def split_runs(deck, name, vcp, runs):
    """Recorded open runs shared over JOBS decks of one netlist, in their order."""
    size = -(-len(runs) // JOBS)
    parts = [runs[index:index + size] for index in range(0, len(runs), size)]
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda item: deck.open_runs(f"{name}{item[0] + 1}", vcp, item[1], record=True),
                              enumerate(parts)))
    return [run for part in found for run in part]


# ==============================================================================
# Figures at lock
# ==============================================================================

def open_figures(run, threshold, capacitance):
    """SSDLL edge and injected deviation phasor (Hz) of one recorded open run's measured cycle.

    The spur window is one reference period that starts in the quiet low phase OPEN_LEAD
    before the measured cycle's ref_in edge, so it holds that cycle's two edges.
    """
    data = run["data"]
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    edges, offsets = sspd.edge_offsets(t, tank, data["v(ref)"], threshold, TANK_PERIOD)
    measured = offsets[edges > run["start"]]
    if measured.size != 1:
        raise ValueError(f"the open run shows {measured.size} ref falling edges in its measured cycle, not one")
    end = run["start"] - OPEN_LEAD + REF_PERIOD + TANK_PERIOD
    _, injected, _ = sspd.injected_spur(t, tank, data["i(vtankp)"], data["i(vtankn)"], capacitance,
                                        1 / REF_PERIOD, 1, end=end)
    return float(measured[0]), injected


def at_lock(points, threshold, capacitance):
    """vdll, SSDLL edge and injected phasor at pump B's zero, on the line through its two runs."""
    level, (first, second, weight) = secant_zero(points)
    (edge1, injected1), (edge2, injected2) = (open_figures(run, threshold, capacitance) for run in (first, second))
    return level, edge1 + weight * (edge2 - edge1), injected1 + weight * (injected2 - injected1)


def phase_loads(data, threshold):
    """Tank load (F a side) while ref is high and while it is low, the mean of the two sides, and
    the signed step, high less low, over the spur's cycles."""
    t = data["time"]
    start, _ = sspd.last_cycles(t, REF_PERIOD, SPUR_CYCLES)
    keep = t >= start
    sides = [tank_load.phase_loads(t[keep], data[f"v(tank{side})"][keep], data[f"i(vtank{side})"][keep],
                                   data["v(ref)"][keep], threshold, RATIO / REF_PERIOD)
             for side in ("p", "n")]
    high, low = np.mean(sides, axis=0)
    step = float(high - low)
    if abs(abs(step) - tank_load.load_step(sides)) > 1e-6 * abs(step) + 1e-21:
        raise ValueError("the signed load step disagrees with the tank load measurement's")
    return (float(high), float(low)), step, sides


def closed_figures(data, fit, threshold, capacitance):
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    found = {}

    magnitude, mean, drift = sspd.dll_edge(t, tank, data["v(ref)"], threshold, TANK_PERIOD, EDGE_CYCLES)
    found["dll_edge_ps"] = magnitude * 1e12
    found["dll_edge_signed_ps"] = mean * 1e12
    if drift is None:
        raise ValueError("the closed run is too short for the edge drift")
    found["dll_edge_drift_ps"] = drift * 1e12

    # injected phase with the ripple added, and the ripple alone
    spur, injected, ripple = sspd.injected_spur(t, tank, data["i(vtankp)"], data["i(vtankn)"], capacitance,
                                                1 / REF_PERIOD, SPUR_CYCLES, vctrl=data["v(vctrl)"],
                                                gain=fit["gain"])
    found["ref_spur_dbc"] = spur
    found["injected_spur_dbc"] = sspd.spur_dbc(abs(injected), 1 / REF_PERIOD)
    found["injected_mhz"] = abs(injected) * 1e-6
    found["ripple_mhz"] = abs(ripple) * 1e-6
    found["deviation_mhz"] = abs(injected + ripple) * 1e-6
    start, end = sspd.last_cycles(t, REF_PERIOD, SPUR_CYCLES)
    found["vctrl_ripple_mv"] = abs(sspd.fourier(t, data["v(vctrl)"], 1 / REF_PERIOD, start, end)) * 1e3
    deviation = sspd.deviation_record(t, data["v(vctrl)"], fit["gain"])
    found["ripple_spur_dbc"], _ = sspd.reference_spur(t, deviation, 1 / REF_PERIOD, SPUR_CYCLES)

    # tank load step between the ref phases, a side figure
    loads, step, sides = phase_loads(data, threshold)
    found["load_high_ff"], found["load_low_ff"] = loads[0] * 1e15, loads[1] * 1e15
    for side, (high, low) in zip("pn", sides):
        found[f"load_step_{side}_ff"] = (high - low) * 1e15
    found["load_step_ff"] = step * 1e15

    # lock held: sampler A's phase and the held nodes over the run
    edges, offsets = sspd.rising_offsets(t, tank, data["v(ref)"], threshold)
    if offsets.size < 2 * EDGE_CYCLES:
        raise ValueError(f"only {offsets.size} ref rising edges in the closed run")
    found["phase_drift_ps"] = (np.mean(offsets[-EDGE_CYCLES:]) - np.mean(offsets[-2 * EDGE_CYCLES:-EDGE_CYCLES])) * 1e12
    last = t >= start
    found["vctrl_mean"] = float(np.mean(data["v(vctrl)"][last]))
    found["vdll_start"] = float(data["v(vdll)"][0])
    found["vdll_end"] = float(np.mean(data["v(vdll)"][t >= end - REF_PERIOD]))
    found["servo_drift_mv"] = (np.mean(data["v(xsspd.vw)"][t >= end - REF_PERIOD])
                               - np.mean(data["v(xsspd.vw)"][t < t[0] + REF_PERIOD])) * 1e3
    found["bias_current_ua"] = float(np.mean(data["i(vibsspd)"][last])) * 1e6
    return found, ripple


def judged(open_edges, open_injected, closed_duty, closed, ripple):
    """dll_edge and ref_spur over every duty, each with the run kind and duty that set it.

    The edge is the largest of the open runs at lock at every duty and of the closed run.
    The spur is the closed run's at its duty, where the ripple is simulated with the
    injected phase, and at every other duty the open run's injected phasor with the closed
    run's ripple added in magnitude, an upper bound.
    """
    edges = {("open", duty): edge * 1e12 for duty, edge in open_edges.items()}
    edges[("closed", closed_duty)] = closed["dll_edge_ps"]
    spurs = {("open", duty): sspd.spur_dbc(abs(injected) + abs(ripple), 1 / REF_PERIOD)
             for duty, injected in open_injected.items() if duty != closed_duty}
    spurs[("closed", closed_duty)] = closed["ref_spur_dbc"]
    edge = sspd.worst(edges)
    spur = sspd.worst(spurs, key=lambda value: value)
    return edge, spur


# ==============================================================================
# Bench
# ==============================================================================

def main():
    global JOBS, DUTIES
    parser = argparse.ArgumentParser()
    parser.add_argument("--name", default="sspd")
    parser.add_argument("--fit", default=None, help="hand runs: take the oscillator fit from this JSON file")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--duties", default=None, help="hand runs: these duties in percent, with commas")
    options = parser.parse_args()
    JOBS = max(1, options.jobs)
    if options.duties:
        DUTIES = tuple(int(duty) for duty in options.duties.split(","))
        print(f"note: hand run at {options.duties}% duty only")

    started = time.time()
    corner = Corner(options.name, CELLS)
    threshold = corner.vdd / 2

    # oscillator fit at this corner and sample
    if options.fit:
        fit = json.loads(Path(options.fit).read_text())
        print(f"note: hand run, oscillator fit read from {options.fit}")
        fit_minutes = 0.0
    else:
        fit_started = time.time()
        fit = fits.fit_oscillator(corner, jobs=JOBS, band_chunks=vco_bench.BAND_CHUNKS)
        fit_minutes = (time.time() - fit_started) / 60
        figure("fit_runs", fit["fit_runs"])
        figure("fit_core_minutes", fit["fit_core_minutes"])
        figure("fit_gain_span_v", fit["gain_span"])
    figure("fit_minutes", fit_minutes)
    figure("fit_band", fit["band"])
    figure("fit_vctrl", fit["vctrl"])
    figure("fit_frequency_ghz", fit["frequency"] * 1e-9, digits=6)
    figure("fit_gain_mhz_per_v", fit["gain"] * 1e-6)
    figure("fit_swing", fit["swing"])
    fitted = fits.fitted_models(corner, fit)
    vcp = fits.lock_vctrl(fit, fit["frequency"])
    figure("lock_vctrl", vcp)

    # pulse A's servo in the sampler-pair deck, the oscillator's pulling and the tank's capacitance
    side_started = processor_minutes()
    deck = Deck(corner, fit, fitted, None)
    servo = settle_servo(corner, deck, fitted, vcp)
    if servo is not None:
        figure("servo_start", servo)
    pulling = oscillator_pulling(corner, fit)
    figure("pulling_mhz_per_ff", pulling * 1e-6 * 1e-15)
    capacitance = sspd.tank_capacitance(fit["frequency"], pulling)
    figure("tank_capacitance_pf", capacitance * 1e12)
    figure("servo_pulling_core_minutes", float(processor_minutes() - side_started))

    # lock point and figures at lock from open runs at every duty
    open_started = processor_minutes()
    lock = lock_point(deck, vcp)
    figure("ref_buffer_delay_ps", lock["buffer_delay"] * 1e12)
    figure("lock_lag_a_ps", lock["lag_a"] * 1e12)
    figure("dll_slope_ps_per_v", lock["slope"] * 1e12)
    figure("b_sweep_vdll", lock["b_preset"])
    figure("kpd_ua_per_rad", lock["kpd"] * 1e6)
    levels, open_edges, open_injected = {}, {}, {}
    for duty in DUTIES:
        levels[duty], open_edges[duty], open_injected[duty] = at_lock(lock["points"][duty], threshold, capacitance)
        figure(f"lock_vdll_{duty}", levels[duty])
        figure(f"open{duty}_dll_edge_ps", open_edges[duty] * 1e12)
        figure(f"open{duty}_injected_spur_dbc", sspd.spur_dbc(abs(open_injected[duty]), 1 / REF_PERIOD))
    figure("open_runs", deck.runs)
    figure("open_core_minutes", float(processor_minutes() - open_started))

    # Least time from pulse A's own end to the ref_in fall that guards it, over the
    # runs at B's lock. A negative figure means that ref_in ended pulse A.
    if deck.guarded:
        guards = {duty: min(run["guard"] for _, run in lock["points"][duty]) for duty in DUTIES}
        for duty in DUTIES:
            figure(f"pulse_a_guard_{duty}_ps", guards[duty] * 1e12)
        figure("pulse_a_guard_ps", min(guards.values()) * 1e12)

    # one closed run, at the duty whose open run injects the most
    duty = max(DUTIES, key=lambda each: abs(open_injected[each]))
    figure("closed_duty", duty)
    closed_started = processor_minutes()
    data, _ = deck.closed_run(f"closed_{duty}", lock["lag_a"], vcp, levels[duty], duty)
    figure("closed_core_minutes", float(processor_minutes() - closed_started))
    closed, ripple = closed_figures(data, fit, threshold, capacitance)
    for key, value in closed.items():
        figure(f"closed_{key}", value)
    figure("closed_open_injected_db", 20 * np.log10(closed["injected_mhz"] * 1e6 / abs(open_injected[duty])))

    # worst over the duties and the two kinds of run
    ((kind, edge_duty), edge), ((kind_spur, spur_duty), spur) = judged(open_edges, open_injected, duty, closed, ripple)
    figure("dll_edge_ps", abs(edge))
    figure("dll_edge_duty", edge_duty)
    figure("dll_edge_closed", int(kind == "closed"))
    figure("ref_spur_dbc", spur)
    figure("ref_spur_duty", spur_duty)
    figure("ref_spur_closed", int(kind_spur == "closed"))
    figure("ripple_spur_dbc", closed["ripple_spur_dbc"])
    figure("load_step_ff", closed["load_step_ff"])
    figure("bias_current_ua", closed["bias_current_ua"])
    print(f"note: ref_spur_dbc is the phase injected by the tank pin currents with the control ripple added, "
          f"the worst of the closed run at {duty}% duty and the open runs at lock at the other duties (each with the "
          "ripple's magnitude added); load_step_ff and ripple_spur_dbc are side figures, never added to it")
    figure("core_minutes", float(processor_minutes()))
    figure("run_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        sys.stderr.write(f"sspd bench: {error}\n")
        sys.exit(1)
