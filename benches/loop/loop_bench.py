#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_bench.py   closed transistor loop from handover to lock
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, run_ngspice  # noqa: E402
from meas import lock, pulses, spectrum  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = ["coil", "vco", "sspd", "loop_filter", "ref_buffer", "dll_delay", "bias",
         "cml_buffer", "cml_div16", "cmos_div2", "pfd", "fll_pump", "window_comp"]
TEMPLATE = ROOT / "benches/loop/loop.sp"
BEHAVIOURAL = ROOT / "benches/loop/behavioural.spice"
TOP = ROOT / "cells/munsspll_analog.spice"

REF_PERIOD = 4e-9
STEP = 2.5e-12
SETTLE_CYCLES = 150
GUARD_CYCLES = 6
PHASE_ERROR = 30e-12
WINDOW = lock.WINDOW


def deck(corner, tokens, behavioural):
    cells = [f'.include "{STDCELLS}"']
    if behavioural:
        cells += [f'.include "{BEHAVIOURAL}"', f'.include "{ROOT}/build/netlist/coil.spice"']
    else:
        cells.append(corner.netlist_text.strip())
    cells.append(f'.include "{TOP}"')
    tokens = dict(tokens, HEADER=f'.include "{corner.header}"', CELLS="\n".join(cells))

    text = TEMPLATE.read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z0-9_]+@", text)
    if leftover:
        raise ValueError(f"template tokens not set: {sorted(set(leftover))}")
    return text


def operating_point(corner, behavioural):
    """Band and vctrl for 8.0 GHz on the loaded oscillator at this corner."""
    if behavioural:
        return 8, 0.6
    from benches.vco.vco_bench import find_8ghz
    return find_8ghz(corner)


def simulate(corner, name, tokens, behavioural):
    path = corner.folder / f"{name}.sp"
    path.write_text(deck(corner, dict(tokens, OUT=f"{name}.dat"), behavioural))
    started = time.time()
    run_ngspice(path, corner.folder / f"{name}.log")
    return read_wrdata(corner.folder / f"{name}.dat"), (time.time() - started) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    options = parser.parse_args()

    corner = Corner("loop_behavioural" if options.behavioural else "loop", CELLS)
    band, vctrl = operating_point(corner, options.behavioural)
    threshold = corner.vdd / 2
    tokens = {
        "VCTRL0": f"{vctrl:.4f}", "VDLL0": f"{0.6:.3f}",
        "BAND0": band & 1, "BAND1": band >> 1 & 1, "BAND2": band >> 2 & 1, "BAND3": band >> 3 & 1,
        "BAND_SLOW": 0, "TSTEP": f"{STEP:.3e}", "TREF": f"{REF_PERIOD / 2 + PHASE_ERROR:.4e}",
    }

    # settling run from handover
    settle_cycles = options.cycles
    data, minutes = simulate(corner, "settle", dict(tokens, DUTY=0.5, TSTOP=f"{settle_cycles * REF_PERIOD:.4e}"),
                             options.behavioural)
    t, tank, ref = data["time"], data["tank"], data["v(x1.ref)"]
    figures = lock.lock_figures(t, tank, ref, threshold)
    for key in ("locked", "ratio_error_ppm", "phase_spread_ps", "settle_ns", "initial_error_ps",
                "final_offset_ps"):
        figure(key, figures[key])
    figure("dll_edge_ps", lock.dll_edge(t, tank, ref, threshold) * 1e12)

    # spur and power over the last window
    stop = t[-1]
    start = stop - WINDOW * REF_PERIOD
    figure("ref_spur_dbc", spectrum.spur_dbc(t, data["clk_out"], 8e9, 1 / REF_PERIOD, start, stop))
    inside = t >= start
    current = sum(-np.mean(data[column][inside]) for column in data if column.startswith("i("))
    figure("power_mw", current * corner.vdd * 1e3)
    figure("run_minutes", minutes)

    # guards at the widest input duty
    data, _ = simulate(corner, "guard", dict(tokens, DUTY=0.55, TSTOP=f"{GUARD_CYCLES * REF_PERIOD:.4e}"),
                       options.behavioural)
    guards = pulses.guard_times(data["time"], data["v(x1.ref)"], data["v(x1.xsspd.pulse_a)"],
                                data["v(x1.xsspd.pulse_b)"], threshold)
    for key, value in guards.items():
        figure(f"guard_{key}_ps", value * 1e12)


if __name__ == "__main__":
    main()
