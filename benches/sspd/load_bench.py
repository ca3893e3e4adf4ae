#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# load_bench.py   sspd tank load in each reference phase
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, fill, processor_minutes, run_ngspice  # noqa: E402
from benches.fits import OSCILLATOR_CELLS, complete_netlist, oscillator_fit  # noqa: E402
from meas import tank_load  # noqa: E402
from meas.crossing import falling_crossings, rising_crossings  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = ["sspd", "ref_buffer", "dll_delay", "bias"]
TEMPLATE = ROOT / "benches/sspd/load.sp"

# ==============================================================================
# Run lengths, as counts of reference cycles
# ==============================================================================
REF_PERIOD    = 4e-9
REF_EDGE      = 50e-12
TARGET        = 8.0e9
FIRST_EDGE    = 1e-9
STEP          = 2.5e-12
SETTLE_CYCLES = 2
SETTLE_DUTY   = 50
DUTIES        = (45, 50, 55)
ALIGN_CYCLES  = 0.25
TAIL_CYCLES   = 0.1
VDLL_CENTRE   = 0.6


# ==============================================================================
# Runs
# ==============================================================================

def reference(duties, vdd):
    """PWL of ref_in: one cycle a duty in percent from FIRST_EDGE, then one more rising edge."""
    points = [(0.0, 0.0)]
    for index, duty in enumerate(duties):
        rise = FIRST_EDGE + index * REF_PERIOD
        fall = rise + duty / 100 * REF_PERIOD
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    last = FIRST_EDGE + len(duties) * REF_PERIOD
    points += [(last - REF_EDGE / 2, 0.0), (last + REF_EDGE / 2, vdd)]
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def tokens(corner, fit, duties, tzero, stop, out, vdll=VDLL_CENTRE):
    return {
        "HEADER": f'.include "{corner.header}"', "CELLS": f'.include "{STDCELLS}"\n{corner.netlist_text.strip()}',
        "REFERENCE": reference(duties, corner.vdd),
        "SWING": f"{fit['swing']:.5f}", "FREQUENCY": f"{TARGET:.6e}", "TZERO": f"{tzero:.6e}",
        "VCP": f"{fit['vctrl']:.5f}", "VDLL": f"{vdll:.4f}",
        "TSTEP": f"{STEP:.3e}", "TSTOP": f"{stop:.5e}", "OUT": out,
    }


def simulate(corner, name, values):
    path = corner.folder / f"{name}.sp"
    path.write_text(fill(TEMPLATE, values))
    started = processor_minutes()
    run_ngspice(path, corner.folder / f"{name}.log")
    return read_wrdata(corner.folder / values["OUT"]), processor_minutes() - started


def buffer_delay(corner, fit, vdll=VDLL_CENTRE):
    """ref_in to ref rising delay, so the tank crosses zero on the sampling edge as in lock."""
    stop = FIRST_EDGE + ALIGN_CYCLES * REF_PERIOD
    data, minutes = simulate(corner, "load_align",
                             tokens(corner, fit, [SETTLE_DUTY], FIRST_EDGE, stop, "load_align.dat", vdll))
    half = corner.vdd / 2
    ref_in = rising_crossings(data["time"], data["v(ref_in)"], half)
    ref = rising_crossings(data["time"], data["v(ref)"], half)
    if ref_in.size != 1 or ref.size != 1:
        raise ValueError(f"alignment run shows {ref_in.size} ref_in and {ref.size} ref rising edges, not one each")
    return float(ref[0] - ref_in[0]), minutes


def duty_loads(corner, fit, duties, delay, vdll=VDLL_CENTRE, settle=SETTLE_CYCLES):
    """Per-side loads and ref fall offset of each measured duty, one cycle each in one run.

    The settling cycles come first. Each measured cycle runs from one ref rise to the
    next, so its high phase has the cycle's duty.
    """
    cycles = [SETTLE_DUTY] * settle + list(duties)
    stop = FIRST_EDGE + (len(cycles) + TAIL_CYCLES) * REF_PERIOD
    data, minutes = simulate(corner, "load", tokens(corner, fit, cycles, FIRST_EDGE + delay, stop, "load.dat", vdll))
    t, ref, half = data["time"], data["v(ref)"], corner.vdd / 2

    sides = {side: tank_load.cycle_loads(t, data[f"v(tank{side})"], data[f"i(vitank{side})"], ref, half, TARGET)
             for side in ("p", "n")}
    zeros = np.sort(np.concatenate([crossing(t, data["v(tankp)"] - data["v(tankn)"])
                                    for crossing in (rising_crossings, falling_crossings)]))
    falls = falling_crossings(t, ref, half)
    found = {}
    for index, duty in enumerate(duties, start=settle):
        rise = FIRST_EDGE + index * REF_PERIOD + delay
        loads = {}
        for side, measured in sides.items():
            match = [(high, low) for start, high, low in measured if abs(start - rise) < 0.1 * REF_PERIOD]
            if len(match) != 1:
                raise ValueError(f"{len(match)} whole cycles of tank{side} start near {rise * 1e9:.3f} ns, not one")
            high, low = match[0]
            if not (high > 0 and low > 0):
                raise ValueError(f"tank{side} load is not capacitive at {duty}% duty: {high:.4g} F, {low:.4g} F")
            loads[side] = (high, low)

        # sampler B's edge against the nearest tank zero crossing, which the SSDLL would null in lock
        fall = falls[(falls > rise) & (falls < rise + REF_PERIOD)]
        if fall.size != 1 or zeros.size == 0:
            raise ValueError(f"{fall.size} ref falling edges in the {duty}% cycle, or no tank crossing")
        offset = float(fall[0] - zeros[np.argmin(np.abs(zeros - fall[0]))])
        found[duty] = (loads, offset)
    return found, minutes


# ==============================================================================
# Figures
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--name", default="load", help="run folder under build/ for a hand run")
    parser.add_argument("--fit", default=None, help="hand runs: take the oscillator fit from this file")
    parser.add_argument("--duties", default=",".join(str(duty) for duty in DUTIES))
    parser.add_argument("--pulling", action="store_true", help="also run the oscillator with added tank load")
    parser.add_argument("--vdll", type=float, default=VDLL_CENTRE, help="hand runs: SSDLL control held here")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="hand runs: settling cycles at 50%%")
    options = parser.parse_args()

    try:
        duties = [int(duty) for duty in options.duties.split(",") if duty]
        if not duties or len(set(duties)) != len(duties) or not all(40 <= duty <= 60 for duty in duties):
            raise ValueError(f"the duties must be distinct and within 40 to 60%: {options.duties}")
        if options.settle < 1:
            raise ValueError("at least one settling cycle must come first")
        corner = Corner(options.name, CELLS)
        corner.netlist_text, added = complete_netlist(corner, list(dict.fromkeys(CELLS + OSCILLATOR_CELLS)))
        if added:
            print(f"note: schematic netlists of {', '.join(added)} beside the given sspd")

        started = processor_minutes()
        fit = oscillator_fit(corner, options.fit)
        fit_minutes = processor_minutes() - started
        figure("fit_band", int(fit["band"]))
        figure("fit_vctrl", float(fit["vctrl"]))
        figure("fit_frequency_ghz", float(fit["frequency"] * 1e-9), digits=6)
        figure("fit_swing", float(fit["swing"]))
        if "fit_runs" in fit:
            figure("fit_runs", int(fit["fit_runs"]))

        delay, align_minutes = buffer_delay(corner, fit, options.vdll)
        figure("ref_buffer_delay_ps", delay * 1e12)
        found, load_minutes = duty_loads(corner, fit, duties, delay, options.vdll, options.settle)

        steps = {}
        for duty, (loads, fall) in found.items():
            steps[duty] = tank_load.load_step([loads["p"], loads["n"]])
            figure(f"step_{duty}_ff", steps[duty] * 1e15)
            figure(f"ref_fall_to_tank_{duty}_ps", fall * 1e12)
        worst = tank_load.worst(steps)
        loads, _ = found[worst]
        for side in ("p", "n"):
            figure(f"high_{side}_ff", loads[side][0] * 1e15)
            figure(f"low_{side}_ff", loads[side][1] * 1e15)
        figure("step_worst_duty", worst)
        figure("step_ff", steps[worst] * 1e15)
        figure("load_core_minutes", float(align_minutes + load_minutes))

        if options.pulling:
            from benches.sspd.pulling import pulling

            slope = pulling(corner, fit)
            figure("pulling_mhz_per_ff", slope * 1e-21)
            figure("step_shift_mhz", abs(slope) * steps[worst] * 1e-6)
    except (ValueError, FileNotFoundError, KeyError) as error:
        sys.stderr.write(f"load bench: {error}\n")
        sys.exit(1)

    # ngspice's own processor time, so the figures count core-minutes
    total = float(processor_minutes())
    figure("fit_share_pct", 100 * fit_minutes / total if total > 0 else 0.0)
    figure("core_minutes", total)


if __name__ == "__main__":
    main()
