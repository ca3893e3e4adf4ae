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
from benches.loop import loop_bench  # noqa: E402
from benches.model import model_bench  # noqa: E402
from benches.sspd.pulling import pulling as oscillator_pulling  # noqa: E402
from meas import sspd, tank_load  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = loop_bench.CELLS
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
SWEEP_POINTS  = 8
VDLL_PRESET   = 0.6
VDLL_SPAN     = 0.1
VDLL_RANGE    = (0.25, 0.95)
REFINE_LAG    = 2e-12
B_STEPS       = 4
B_SHARE       = 0.02
HELD          = 1.0
FREE          = 1e12

# closed runs
CLOSED_CYCLES = 40
SPUR_CYCLES   = 32
EDGE_CYCLES   = 16


# ==============================================================================
# Deck
# ==============================================================================

def deck_cells(corner, fitted):
    """Kit cells, the corner's netlists that define the deck's cells, then the fitted oscillator.

    The corner's cell list is read as include lines. Any other line fails, so a list in
    another form is never half read.
    """
    lines = [f'.include "{STDCELLS}"']
    found = set()
    for line in corner.netlist_text.splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = re.fullmatch(r'(?i)\.include\s+"?([^"\s]+)"?', text)
        if not match:
            raise ValueError(f"unparsed line in the cell list: {line!r}")
        names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(match.group(1)).read_text()))
        if names & set(DECK_CELLS):
            if "vco" in names:
                raise ValueError(f"{match.group(1)} defines vco beside the deck's cells")
            lines.append(text)
            found |= names
    missing = set(DECK_CELLS) - found
    if missing:
        raise ValueError(f"the cell list has no netlist for {sorted(missing)}")
    lines.append(f'.include "{fitted}"')
    return "\n".join(lines)


class Deck:
    """Runs of the sampler-pair deck at one corner, in one netlist, so every run sees one mismatch."""

    def __init__(self, corner, fit, fitted, servo):
        self.corner = corner
        self.count = 0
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

    def simulate(self, name, tokens, runs):
        self.count += 1
        path = self.corner.folder / f"{name}.sp"
        path.write_text(fill(TEMPLATE, dict(self.tokens, **tokens, RUNS="\n".join(runs))))
        started = time.time()
        text = run_ngspice(path, self.corner.folder / f"{name}.log")
        return text, (time.time() - started) / 60

    def open_runs(self, name, vcp, runs):
        """Charge of pump A into vcp and of pump B into vdll over the second reference cycle, and
        its ref edges, for each (tank lag, vdll, duty). vcp and vdll are held.

        The lag is the first ref_in rising edge's time after the tank's rising crossing at
        FIRST_EDGE, so the tank crossing sits FIRST_EDGE - tref after the ref_in edge. The
        delay's first falling edge after the operating point comes 5 to 17 ps early, so the
        second cycle is taken.
        """
        half = self.vdd / 2
        lines = []
        for index, (lag, vdll, duty) in enumerate(runs):
            tref = FIRST_EDGE + lag
            start = tref + (OPEN_CYCLES - 1) * REF_PERIOD
            stop = start + REF_PERIOD + 0.1e-9
            lines += [f"alterparam tref = {tref:.6e}", f"alterparam vdll_level = {vdll:.5f}",
                      f"alterparam duty = {duty / 100:.4f}", f"alterparam vcp_level = {vcp:.5f}",
                      f"alterparam rhold = {HELD:g}", "reset",
                      f"tran {STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}",
                      f"meas tran qa_{index} integ i(vpump_a) from={start:.5e} to={start + REF_PERIOD:.5e}",
                      f"meas tran qb_{index} integ i(vpump_b) from={start:.5e} to={start + REF_PERIOD:.5e}",
                      f"meas tran rise_{index} when v(ref)={half:.4f} rise=1 td={start - 0.2e-9:.5e}",
                      f"meas tran fall_{index} when v(ref)={half:.4f} fall=1 td={start:.5e}",
                      f"echo RESULT open_{index} $&qa_{index} $&qb_{index} $&rise_{index} $&fall_{index}"]
        text, _ = self.simulate(name, {"VCP": f"{vcp:.5f}"}, lines)
        found = model_bench.results(text)
        out = []
        for index, (lag, _, _) in enumerate(runs):
            charge_a, charge_b, rise, fall = model_bench.one(found, f"open_{index}", 4)
            start = FIRST_EDGE + lag + (OPEN_CYCLES - 1) * REF_PERIOD
            out.append({"qa": charge_a, "qb": charge_b, "rise": rise - start, "fall": fall - start})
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
# Lock point from the open runs
# ==============================================================================

def lock_point(deck, vcp):
    """Tank lag of sampler A's lock and vdll of sampler B's lock at each duty.

    A sweep of the lag over one tank period at the vdll preset gives both pumps' charge.
    Pump A's stable zero falls with the lag, because a later ref edge finds the tank
    crossing early. Pump B's zero is placed by the delay slope at the preset, measured
    by two runs either side of it. Secant steps at each duty then place vdll until pump B's
    charge is within B_SHARE of the sweep's span of zero.
    """
    lags = [index * TANK_PERIOD / SWEEP_POINTS for index in range(SWEEP_POINTS)]
    runs = [(lag, VDLL_PRESET, 50) for lag in lags] + [(0.0, VDLL_PRESET - VDLL_SPAN, 50),
                                                       (0.0, VDLL_PRESET + VDLL_SPAN, 50)]
    half = len(runs) // 2
    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(lambda part: deck.open_runs(*part),
                              [("open_sweep_a", vcp, runs[:half]), ("open_sweep_b", vcp, runs[half:])]))
    measured = parts[0] + parts[1]
    sweep, (low, high) = measured[:SWEEP_POINTS], measured[SWEEP_POINTS:]
    slope = (high["fall"] - low["fall"]) / (2 * VDLL_SPAN)
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("the ref falling edge does not move with vdll")

    # Charge into vdll moves the falling edge by the slope's sign, so pump B's stable zero
    # falls with the lag where the delay grows with vdll.
    lag_a = sspd.stable_zero(lags, [run["qa"] for run in sweep], TANK_PERIOD, rising=False)
    lag_b = sspd.stable_zero(lags, [run["qb"] for run in sweep], TANK_PERIOD, rising=slope < 0)
    fall = float(np.mean([run["fall"] for run in sweep]))

    # secant on pump A at 50% duty
    pair = deck.open_runs("open_a", vcp, [(lag_a - REFINE_LAG, VDLL_PRESET, 50), (lag_a + REFINE_LAG, VDLL_PRESET, 50)])
    early, late = pair[0]["qa"], pair[1]["qa"]
    if not early > late:
        raise ValueError("pump A's charge does not fall with the lag about its zero")
    lag_a = lag_a - REFINE_LAG + 2 * REFINE_LAG * early / (early - late)
    kpd = (early - late) / REF_PERIOD / (2 * np.pi * 2 * REFINE_LAG / TANK_PERIOD)

    # vdll at each duty that puts the falling edge where the sweep found B's zero
    guesses = {}
    for duty in DUTIES:
        shift = lag_b - lag_a + (0.5 - duty / 100) * REF_PERIOD
        shifts = shift + TANK_PERIOD * np.arange(-RATIO, RATIO + 1)
        levels = VDLL_PRESET + shifts / slope
        level = float(levels[np.argmin(np.abs(levels - VDLL_PRESET))])
        if not VDLL_RANGE[0] <= level <= VDLL_RANGE[1]:
            raise ValueError(f"vdll of B's lock at {duty}% duty is {level:.3f} V, outside {VDLL_RANGE}")
        guesses[duty] = level

    # secant on pump B at each duty, from a pair about the guess
    runs = [(lag_a, guesses[duty] + sign * REFINE_LAG / abs(slope), duty) for duty in DUTIES for sign in (-1, 1)]
    measured = split_runs(deck, "open_b", vcp, runs)
    points = {duty: [(runs[2 * index + side][1], measured[2 * index + side]["qb"]) for side in (0, 1)]
              for index, duty in enumerate(DUTIES)}
    for duty, ((v_below, q_below), (v_above, q_above)) in points.items():
        if not q_above < q_below:
            raise ValueError(f"pump B's charge does not fall with vdll about its zero at {duty}% duty")
    tolerance = B_SHARE * np.ptp([run["qb"] for run in sweep])
    largest = TANK_PERIOD / 4 / abs(slope)
    for step in range(B_STEPS + 1):
        open_duties = [duty for duty in DUTIES if min(abs(q) for _, q in points[duty]) >= tolerance]
        if not open_duties:
            break
        if step == B_STEPS:
            raise ValueError(f"pump B's charge not within {tolerance * 1e15:.2f} fC of zero after {B_STEPS} "
                             f"steps at {open_duties}% duty: {points}")
        runs = []
        for duty in open_duties:
            (v1, q1), (v2, q2) = sorted(points[duty], key=lambda point: abs(point[1]))[:2]
            if q1 == q2:
                raise ValueError(f"pump B's charge does not move with vdll at {duty}% duty")
            level = v1 - q1 * (v2 - v1) / (q2 - q1)
            runs.append((lag_a, float(np.clip(level, v1 - largest, v1 + largest)), duty))
        for (_, level, duty), run in zip(runs, split_runs(deck, f"open_b{step + 2}_", vcp, runs)):
            points[duty].append((level, run["qb"]))
    levels = {duty: min(points[duty], key=lambda point: abs(point[1]))[0] for duty in DUTIES}
    return {"lag_a": lag_a, "lag_b": lag_b, "slope": slope, "fall": fall, "vdll": levels, "kpd": kpd,
            "buffer_delay": float(np.mean([run["rise"] for run in sweep]))}


def split_runs(deck, name, vcp, runs):
    """Open runs shared over JOBS decks of one netlist, in their order."""
    size = -(-len(runs) // JOBS)
    parts = [runs[index:index + size] for index in range(0, len(runs), size)]
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda item: deck.open_runs(f"{name}{item[0] + 1}", vcp, item[1]), enumerate(parts)))
    return [run for part in found for run in part]


# ==============================================================================
# Figures of one closed run
# ==============================================================================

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


def closed_figures(data, fit, threshold, pulling):
    t = data["time"]
    tank = data["v(tankp)"] - data["v(tankn)"]
    found = {}

    magnitude, mean, drift = sspd.dll_edge(t, tank, data["v(ref)"], threshold, TANK_PERIOD, EDGE_CYCLES)
    found["dll_edge_ps"] = magnitude * 1e12
    found["dll_edge_signed_ps"] = mean * 1e12
    if drift is None:
        raise ValueError("the closed run is too short for the edge drift")
    found["dll_edge_drift_ps"] = drift * 1e12

    start, end = sspd.last_cycles(t, REF_PERIOD, SPUR_CYCLES)
    found["vctrl_ripple_mv"] = abs(sspd.fourier(t, data["v(vctrl)"], 1 / REF_PERIOD, start, end)) * 1e3
    deviation = sspd.deviation_record(t, data["v(vctrl)"], fit["gain"])
    found["ripple_spur_dbc"], _ = sspd.reference_spur(t, deviation, 1 / REF_PERIOD, SPUR_CYCLES)

    # tank load step between the ref phases, and the spur of ripple and step together
    loads, step, sides = phase_loads(data, threshold)
    found["load_high_ff"], found["load_low_ff"] = loads[0] * 1e15, loads[1] * 1e15
    for side, (high, low) in zip("pn", sides):
        found[f"load_step_{side}_ff"] = (high - low) * 1e15
    found["load_step_ff"] = step * 1e15
    spur = (t, data["v(vctrl)"], data["v(ref)"], threshold)
    found["ref_spur_dbc"], peak = sspd.ref_spur(*spur, fit["gain"], loads, pulling, 1 / REF_PERIOD, SPUR_CYCLES)
    found["deviation_mhz"] = peak * 1e-6
    found["step_spur_dbc"], _ = sspd.ref_spur(*spur, 0.0, loads, pulling, 1 / REF_PERIOD, SPUR_CYCLES)

    # lock held: sampler A's phase and the held nodes over the run
    edges, offsets = sspd.rising_offsets(t, tank, data["v(ref)"], threshold)
    if offsets.size < 2 * EDGE_CYCLES:
        raise ValueError(f"only {offsets.size} ref rising edges in the closed run")
    found["phase_drift_ps"] = (np.mean(offsets[-EDGE_CYCLES:]) - np.mean(offsets[:EDGE_CYCLES])) * 1e12
    last = t >= start
    found["vctrl_mean"] = float(np.mean(data["v(vctrl)"][last]))
    found["vdll_start"] = float(data["v(vdll)"][0])
    found["vdll_end"] = float(np.mean(data["v(vdll)"][t >= end - REF_PERIOD]))
    found["servo_drift_mv"] = (np.mean(data["v(xsspd.vw)"][t >= end - REF_PERIOD])
                               - np.mean(data["v(xsspd.vw)"][t < t[0] + REF_PERIOD])) * 1e3
    found["bias_current_ua"] = float(np.mean(data["i(vibsspd)"][last])) * 1e6
    return found


# ==============================================================================
# Bench
# ==============================================================================

def fit_oscillator(corner):
    """The loop bench's oscillator fit with its oscillator runs held to JOBS at once."""
    from benches.vco import vco_bench

    original = vco_bench.Bench

    class Held(original):
        def __init__(self, corner, jobs=1, **options):
            super().__init__(corner, min(jobs, JOBS), **options)

    vco_bench.Bench = Held
    try:
        return loop_bench.fit_oscillator(corner)
    finally:
        vco_bench.Bench = original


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
        fit = fit_oscillator(corner)
        fit_minutes = (time.time() - fit_started) / 60
    figure("fit_minutes", fit_minutes)
    figure("fit_band", fit["band"])
    figure("fit_vctrl", fit["vctrl"])
    figure("fit_frequency_ghz", fit["frequency"] * 1e-9, digits=6)
    figure("fit_gain_mhz_per_v", fit["gain"] * 1e-6)
    figure("fit_swing", fit["swing"])
    fitted = loop_bench.fitted_models(corner, fit)
    vcp = loop_bench.lock_vctrl(fit, fit["frequency"])
    figure("lock_vctrl", vcp)

    # pulse A's servo from the model's sampler deck, and the oscillator's pulling
    with ThreadPoolExecutor(JOBS) as pool:
        servo = pool.submit(lambda: model_bench.Sampler(corner, fit["swing"], vcp).servo)
        pulling = pool.submit(oscillator_pulling, corner, fit)
        servo, pulling = servo.result(), pulling.result()
    if servo is not None:
        figure("servo_start", servo)
    figure("pulling_mhz_per_ff", pulling * 1e-6 * 1e-15)

    # lock point from open runs
    open_started = time.time()
    deck = Deck(corner, fit, fitted, servo)
    lock = lock_point(deck, vcp)
    figure("open_run_minutes", (time.time() - open_started) / 60)
    figure("ref_buffer_delay_ps", lock["buffer_delay"] * 1e12)
    figure("lock_lag_a_ps", lock["lag_a"] * 1e12)
    figure("dll_slope_ps_per_v", lock["slope"] * 1e12)
    figure("kpd_ua_per_rad", lock["kpd"] * 1e6)
    for duty in DUTIES:
        figure(f"lock_vdll_{duty}", lock["vdll"][duty])

    # closed runs, one a duty
    with ThreadPoolExecutor(JOBS) as pool:
        runs = {duty: pool.submit(deck.closed_run, f"closed_{duty}", lock["lag_a"], vcp, lock["vdll"][duty], duty)
                for duty in DUTIES}
        results = {duty: run.result() for duty, run in runs.items()}
    per_duty = {}
    for duty, (data, minutes) in results.items():
        found = closed_figures(data, fit, threshold, pulling)
        found["run_minutes"] = minutes
        per_duty[duty] = found
        for key, value in found.items():
            figure(f"duty{duty}_{key}", value)

    # worst over the duties
    figure("bias_current_ua", per_duty[DUTIES[len(DUTIES) // 2]]["bias_current_ua"])
    for key in ("dll_edge_ps", "vctrl_ripple_mv"):
        label, value = sspd.worst({duty: found[key] for duty, found in per_duty.items()})
        figure(key, value)
    for key in ("ripple_spur_dbc", "step_spur_dbc", "ref_spur_dbc"):
        label, value = sspd.worst({duty: found[key] for duty, found in per_duty.items()}, key=lambda spur: spur)
        figure(key, value)
        figure(f"{key}_duty", label)
    label, value = sspd.worst({duty: found["load_step_ff"] for duty, found in per_duty.items()})
    figure("load_step_ff", value)
    figure("load_step_ff_duty", label)
    print(f"note: dll_edge_ps is the mean magnitude over the last {EDGE_CYCLES} ref falling edges of "
          f"{CLOSED_CYCLES}; the runs start at the SSDLL's lock, and the cycles before carry the main loop's "
          "start, so dll_edge_drift_ps compares them with the edges before")
    figure("closed_run_minutes", sum(found["run_minutes"] for found in per_duty.values()))
    figure("core_minutes", float(processor_minutes()))
    figure("run_minutes", (time.time() - started) / 60)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        sys.stderr.write(f"sspd bench: {error}\n")
        sys.exit(1)
