#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# load_bench.py   sspd tank load in each reference phase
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
from meas import tank_load  # noqa: E402
from meas.crossing import falling_crossings, rising_crossings  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = ["sspd", "ref_buffer", "dll_delay", "bias"]
OSCILLATOR_CELLS = ["coil", "vco", "sspd", "cml_buffer", "cml_div16", "bias"]
TEMPLATE = ROOT / "benches/sspd/load.sp"
NETLISTS = ROOT / "build/netlist"

# ==============================================================================
# Run lengths, as counts of reference cycles
# ==============================================================================
REF_PERIOD    = 4e-9
TARGET        = 8.0e9
FIRST_EDGE    = 1e-9
STEP          = 2.5e-12
SETTLE_CYCLES = 1
LOAD_CYCLES   = 3
ALIGN_CYCLES  = 0.25
DUTIES        = (50, 45, 55)
VDLL_CENTRE   = 0.6
JOBS          = 2


# ==============================================================================
# Cells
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


# ==============================================================================
# Runs
# ==============================================================================

def tokens(corner, fit, duty, tzero, stop, out, vdll=VDLL_CENTRE):
    return {
        "HEADER": f'.include "{corner.header}"', "CELLS": f'.include "{STDCELLS}"\n{corner.netlist_text.strip()}',
        "TEDGE": f"{FIRST_EDGE:.4e}", "PERIOD": f"{REF_PERIOD:.4e}", "DUTY": f"{duty / 100:.4f}",
        "SWING": f"{fit['swing']:.5f}", "FREQUENCY": f"{TARGET:.6e}", "TZERO": f"{tzero:.6e}",
        "VCP": f"{fit['vctrl']:.5f}", "VDLL": f"{vdll:.4f}",
        "TSTEP": f"{STEP:.3e}", "TSTOP": f"{stop:.5e}", "OUT": out,
    }


def simulate(corner, name, values):
    path = corner.folder / f"{name}.sp"
    path.write_text(fill(TEMPLATE, values))
    started = time.time()
    run_ngspice(path, corner.folder / f"{name}.log")
    return read_wrdata(corner.folder / values["OUT"]), (time.time() - started) / 60


def buffer_delay(corner, fit, vdll=VDLL_CENTRE):
    """ref_in to ref rising delay, so the tank crosses zero on the sampling edge as in lock."""
    stop = FIRST_EDGE + ALIGN_CYCLES * REF_PERIOD
    data, _ = simulate(corner, "load_align", tokens(corner, fit, 50, FIRST_EDGE, stop, "load_align.dat", vdll))
    half = corner.vdd / 2
    ref_in = rising_crossings(data["time"], data["v(ref_in)"], half)
    ref = rising_crossings(data["time"], data["v(ref)"], half)
    if ref_in.size != 1 or ref.size != 1:
        raise ValueError(f"alignment run shows {ref_in.size} ref_in and {ref.size} ref rising edges, not one each")
    return float(ref[0] - ref_in[0])


def duty_loads(corner, fit, duty, tzero, vdll=VDLL_CENTRE):
    """Per-side phase loads of one duty, from whole phases after the settling cycles."""
    stop = FIRST_EDGE + (SETTLE_CYCLES + LOAD_CYCLES) * REF_PERIOD
    name = f"load_{duty}"
    data, minutes = simulate(corner, name, tokens(corner, fit, duty, tzero, stop, f"{name}.dat", vdll))

    # cut inside the low phase before the first measured cycle, so only whole phases remain
    keep = data["time"] >= FIRST_EDGE + SETTLE_CYCLES * REF_PERIOD - 0.25 * REF_PERIOD
    t, ref = data["time"][keep], data["v(ref)"][keep]
    loads = {}
    for side in ("p", "n"):
        high, low = tank_load.phase_loads(t, data[f"v(tank{side})"][keep], data[f"i(vitank{side})"][keep],
                                          ref, corner.vdd / 2, TARGET)
        if not (high > 0 and low > 0):
            raise ValueError(f"tank{side} load is not capacitive at {duty}% duty: {high:.4g} F, {low:.4g} F")
        loads[side] = (high, low)

    # sampler B's edge against the nearest tank zero crossing, which the SSDLL would null in lock
    falls = falling_crossings(t, ref, corner.vdd / 2)
    zeros = np.sort(np.concatenate([crossing(t, data["v(tankp)"][keep] - data["v(tankn)"][keep])
                                    for crossing in (rising_crossings, falling_crossings)]))
    if falls.size == 0 or zeros.size == 0:
        raise ValueError(f"no ref falling edge or no tank crossing at {duty}% duty")
    offsets = [fall - zeros[np.argmin(np.abs(zeros - fall))] for fall in falls]
    return loads, float(np.mean(offsets)), minutes


# ==============================================================================
# Oscillator fit
# ==============================================================================

def oscillator_fit(corner, saved=None):
    """The loaded oscillator's fit at this corner, or a fit saved by an earlier hand run."""
    if saved is not None:
        return json.loads(Path(saved).read_text())
    from benches.loop.loop_bench import fit_oscillator

    fit = fit_oscillator(corner)
    (corner.folder / "load_fit.json").write_text(json.dumps(fit, indent=1, default=float))
    return fit


# ==============================================================================
# Figures
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--name", default="load", help="run folder under build/ for a hand run")
    parser.add_argument("--fit", default=None, help="hand runs: take the oscillator fit from this file")
    parser.add_argument("--duties", default=",".join(str(duty) for duty in DUTIES))
    parser.add_argument("--pulling", action="store_true", help="also run the oscillator with added tank load")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--vdll", type=float, default=VDLL_CENTRE, help="hand runs: SSDLL control held here")
    options = parser.parse_args()

    try:
        duties = [int(duty) for duty in options.duties.split(",") if duty]
        if not duties or 50 not in duties:
            raise ValueError("the duties must include 50")
        corner = Corner(options.name, CELLS)
        corner.netlist_text, added = complete_netlist(corner, list(dict.fromkeys(CELLS + OSCILLATOR_CELLS)))
        if added:
            print(f"note: schematic netlists of {', '.join(added)} beside the given sspd")

        fit = oscillator_fit(corner, options.fit)
        figure("fit_band", int(fit["band"]))
        figure("fit_vctrl", float(fit["vctrl"]))
        figure("fit_frequency_ghz", float(fit["frequency"] * 1e-9), digits=6)
        figure("fit_swing", float(fit["swing"]))

        delay = buffer_delay(corner, fit, options.vdll)
        figure("ref_buffer_delay_ps", delay * 1e12)
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            found = dict(zip(duties, pool.map(
                lambda duty: duty_loads(corner, fit, duty, FIRST_EDGE + delay, options.vdll), duties)))

        steps = {}
        for duty, (loads, fall, minutes) in found.items():
            steps[duty] = tank_load.load_step([loads["p"], loads["n"]])
            figure(f"step_{duty}_ff", steps[duty] * 1e15)
            figure(f"ref_fall_to_tank_{duty}_ps", fall * 1e12)
            figure(f"load_{duty}_run_minutes", minutes)
        loads, _, _ = found[50]
        for side in ("p", "n"):
            figure(f"high_{side}_ff", loads[side][0] * 1e15)
            figure(f"low_{side}_ff", loads[side][1] * 1e15)
        worst = max(steps, key=steps.get)
        figure("step_worst_duty", worst)
        figure("step_ff", steps[worst] * 1e15)

        if options.pulling:
            from benches.sspd.pulling import pulling

            slope = pulling(corner, fit)
            figure("pulling_mhz_per_ff", slope * 1e-21)
            figure("step_shift_mhz", abs(slope) * steps[worst] * 1e-6)
    except (ValueError, FileNotFoundError, KeyError) as error:
        sys.stderr.write(f"load bench: {error}\n")
        sys.exit(1)

    # ngspice's own processor time, so the figure counts core-minutes
    figure("run_minutes", float(processor_minutes()))


if __name__ == "__main__":
    main()
