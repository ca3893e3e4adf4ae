#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_bench.py   closed loop from handover to lock, two runs
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, fill, run_ngspice  # noqa: E402
from meas import lock, power, pulses, spectrum  # noqa: E402
from meas.crossing import rising_crossings  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = ["coil", "vco", "sspd", "loop_filter", "ref_buffer", "dll_delay", "bias",
         "cml_buffer", "cml_div16", "cmos_div2", "pfd", "fll_pump", "window_comp"]
FITTED = ["vco", "cml_div16", "cmos_div2"]
TEMPLATE = ROOT / "benches/loop/loop.sp"
BEHAVIOURAL = ROOT / "benches/loop/behavioural.spice"
TOP = ROOT / "cells/munsspll_analog.spice"

# divider states at power-up, so no stage starts between states
PRESET = {
    "cml_div16": """.ic v(x1.xdiv16.m1p)=1.21 v(x1.xdiv16.m1n)=0.92 v(x1.xdiv16.s1p)=1.21 v(x1.xdiv16.s1n)=0.92
+ v(x1.xdiv16.m2p)=1.18 v(x1.xdiv16.m2n)=0.94 v(x1.xdiv16.s2p)=1.18 v(x1.xdiv16.s2n)=0.94
+ v(x1.xdiv16.m3p)=1.18 v(x1.xdiv16.m3n)=0.98 v(x1.xdiv16.s3p)=1.18 v(x1.xdiv16.s3n)=0.98
+ v(x1.xdiv16.m4p)=1.17 v(x1.xdiv16.m4n)=1.01 v(x1.xdiv16.s4p)=1.17 v(x1.xdiv16.s4n)=1.01
+ v(x1.xdiv16.ck2p)=0.89 v(x1.xdiv16.ck2n)=0.64 v(x1.xdiv16.ck3p)=0.88 v(x1.xdiv16.ck3n)=0.65
+ v(x1.xdiv16.ck4p)=0.86 v(x1.xdiv16.ck4n)=0.68
+ v(x1.xdiv16.cx)=0.68 v(x1.xdiv16.cy)=0.11 v(x1.xdiv16.cz)=1.2 v(x1.div16)=1.2
+ v(x1.xdiv16.cxr)=0.53 v(x1.xdiv16.cyr)=1.11""",
    "cmos_div2": ".ic v(x1.xdiv2.xflop.net5)=0 v(x1.xclkdiv.xflop.net5)=0",
    # both detector flip-flops low, or a state left by the operating point drives the FLL pump
    "pfd": ".ic v(x1.xpfd.xupflop.net5)=0 v(x1.xpfd.xdnflop.net5)=0",
}

# ==============================================================================
# Run lengths, as counts of reference cycles
# ==============================================================================
REF_PERIOD = 4e-9
STEP = 2.5e-12
SETTLE_CYCLES = 80
CHECK_CYCLES = 10
GUARD_CYCLES = 6
PHASE_ERROR = 30e-12
CHECK_ERROR = 15e-12
SPUR_CYCLES = 8
WINDOW = lock.WINDOW


# ==============================================================================
# Decks
# ==============================================================================

def deck(corner, tokens, transistor, behavioural=BEHAVIOURAL):
    """The loop deck with the given cells on transistors and the rest behavioural."""
    cells = [f'.include "{STDCELLS}"']
    if set(transistor) == set(CELLS):
        cells.append(corner.netlist_text.strip())
    else:
        # ngspice keeps the first definition of a subcircuit, so transistors go first
        cells += [f'.include "{ROOT}/build/netlist/{cell}.spice"' for cell in transistor]
        cells += [f'.include "{behavioural}"', f'.include "{ROOT}/build/netlist/coil.spice"']
    cells.append(f'.include "{TOP}"')
    preset = [PRESET[cell] for cell in transistor if cell in PRESET]
    tokens = dict(tokens, HEADER=f'.include "{corner.header}"', CELLS="\n".join(cells),
                  PRESET="\n".join(preset))

    return fill(TEMPLATE, tokens)


class Loop:
    """One configuration of transistor and behavioural cells at one corner."""

    def __init__(self, corner, transistor, behavioural=BEHAVIOURAL, tag=""):
        self.corner = corner
        self.transistor = transistor
        self.behavioural = behavioural
        self.tag = tag

    def simulate(self, name, tokens):
        name = self.tag + name
        path = self.corner.folder / f"{name}.sp"
        path.write_text(deck(self.corner, dict(tokens, OUT=f"{name}.dat"), self.transistor, self.behavioural))
        started = time.time()
        run_ngspice(path, self.corner.folder / f"{name}.log")
        return read_wrdata(self.corner.folder / f"{name}.dat"), (time.time() - started) / 60

    def align(self, tokens, threshold, error):
        """First ref_in edge that puts ref `error` after a tank rising crossing, fb inside the dead zone.

        The reference must run from the first fb edge on, because the PFD holds dn
        for as long as fb leads a missing ref_in edge. A short run with a late first
        edge shows the first fb edge, the free tank before it and the ref buffer's delay.
        """
        guess = 0.875 * REF_PERIOD
        data, _ = self.simulate("align", dict(tokens, DUTY=0.5, TREF=f"{guess:.4e}",
                                              TSTOP=f"{guess + 0.1 * REF_PERIOD:.4e}"))
        t = data["time"]
        crossings = rising_crossings(t, data["tank"], 0.0)
        fb = rising_crossings(t, data["v(fb)"], threshold)
        ref_in = rising_crossings(t, data["v(ref_in)"], threshold)
        ref = rising_crossings(t, data["v(x1.ref)"], threshold)
        if fb.size == 0 or ref_in.size == 0 or ref.size == 0:
            raise ValueError("alignment run shows no fb or ref edge")
        if fb[0] > guess:
            raise ValueError(f"first fb edge at {fb[0] * 1e9:.3f} ns comes after the trial reference edge")
        buffer_delay = ref[0] - ref_in[0]

        # the tank crossing that puts ref_in nearest the first fb edge
        crossing = crossings[np.argmin(np.abs(crossings - (fb[0] + buffer_delay - error)))]
        return crossing + error - buffer_delay, buffer_delay


# ==============================================================================
# Oscillator fit
# ==============================================================================

def fit_oscillator(corner):
    """Band, vctrl, frequency, gain and swing of the loaded oscillator at 8.0 GHz."""
    from benches.vco import vco_bench
    from meas import vco

    bench = vco_bench.Bench(corner)
    band, vctrl = vco_bench.find_8ghz(corner, bench=bench)
    span = vco_bench.GAIN_SPAN / 2
    runs = [(band, vctrl - span), (band, vctrl), (band, vctrl + span)]
    (f_minus, _), (f_centre, _), (f_plus, _) = bench.oscillate(runs)
    gain = vco.gain(vctrl - span, f_minus, vctrl + span, f_plus)
    return {"band": band, "vctrl": vctrl, "frequency": f_centre, "gain": gain,
            "swing": bench.amplitudes[1] / 2}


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


# ==============================================================================
# Figures
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistor", default=None,
                        help="settling run with only these cells on transistors, for swap runs")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--name", default="loop")
    options = parser.parse_args()

    corner = Corner(options.name, CELLS)
    threshold = corner.vdd / 2

    # oscillator fit at this corner
    if options.transistor is None or "vco" in options.transistor.split(","):
        fit = fit_oscillator(corner)
    else:
        fit = {"band": 8, "vctrl": 0.6, "frequency": 8.0e9, "gain": 280e6, "swing": 0.5}
    figure("fit_band", fit["band"])
    figure("fit_vctrl", fit["vctrl"])
    figure("fit_frequency_ghz", fit["frequency"] * 1e-9)
    figure("fit_gain_mhz_per_v", fit["gain"] * 1e-6)
    figure("fit_swing", fit["swing"])
    band = fit["band"]
    tokens = {
        "VCTRL0": f"{fit['vctrl']:.4f}", "VDLL0": f"{0.6:.3f}",
        "BAND0": band & 1, "BAND1": band >> 1 & 1, "BAND2": band >> 2 & 1, "BAND3": band >> 3 & 1,
        "BAND_SLOW": 0, "TSTEP": f"{STEP:.3e}",
    }

    if options.transistor is not None:
        transistor = [cell for cell in options.transistor.split(",") if cell]
        unknown = set(transistor) - set(CELLS)
        if unknown:
            parser.error(f"unknown cells {sorted(unknown)}")
        settle = Loop(corner, transistor, BEHAVIOURAL)
        settle_run(settle, tokens, threshold, options.cycles)
        return

    # settling run on the fitted oscillator and dividers, the two checks on transistors
    settle = Loop(corner, [cell for cell in CELLS if cell not in FITTED], fitted_models(corner, fit), "settle_")
    whole = Loop(corner, list(CELLS), tag="transistor_")
    with ThreadPoolExecutor(3) as pool:
        first = pool.submit(settle.align, tokens, threshold, PHASE_ERROR)
        second = pool.submit(whole.align, tokens, threshold, 0.0)
        settle_tref, _ = first.result()
        check_tref, buffer_delay = second.result()
        figure("ref_buffer_delay_ps", buffer_delay * 1e12)

        jobs = {
            "settle": pool.submit(settle_run, settle, dict(tokens, TREF=f"{settle_tref:.5e}"), threshold,
                                  options.cycles, quiet=True),
            "late": pool.submit(whole.simulate, "late", dict(
                tokens, DUTY=0.5, TREF=f"{check_tref + CHECK_ERROR:.5e}",
                TSTOP=f"{check_tref + CHECK_ERROR + CHECK_CYCLES * REF_PERIOD:.5e}")),
            "early": pool.submit(whole.simulate, "early", dict(
                tokens, DUTY=0.5, TREF=f"{check_tref - CHECK_ERROR:.5e}",
                TSTOP=f"{check_tref - CHECK_ERROR + CHECK_CYCLES * REF_PERIOD:.5e}")),
        }
        settled = jobs["settle"].result()
        late, late_minutes = jobs["late"].result()
        early, early_minutes = jobs["early"].result()

    for key, value in settled.items():
        figure(key, value)

    # count and correction on transistors
    counts = []
    errors = []
    for data in (late, early):
        t = data["time"]
        counts += lock.cycle_counts(t, data["tank"], data["v(x1.ref)"], data["v(fb)"], threshold)
        errors.append(lock.sampled_phase_error(t, data["tank"], t, data["v(x1.ref)"], threshold)[1])
    count_right = all(tank == 32 and fb == 1 for tank, fb in counts)
    spread_start, spread_end, correction_right = lock.correction(*errors)
    figure("transistor_count_right", int(count_right))
    figure("transistor_phase_spread_start_ps", spread_start * 1e12)
    figure("transistor_phase_spread_end_ps", spread_end * 1e12)
    figure("transistor_correction_right", int(correction_right))
    figure("transistor_run_minutes", max(late_minutes, early_minutes))

    end = late["time"][-1]
    start = end - SPUR_CYCLES * REF_PERIOD
    figure("ref_spur_dbc", spectrum.spur_dbc(late["time"], late["clk_out"], 8e9, 1 / REF_PERIOD, start, end))
    currents = [late[column] for column in ("i(vvdda)", "i(vvddvco)", "i(vvddd)")]
    figure("power_mw", power.supply_power(late["time"], currents, corner.vdd, start) * 1e3)
    figure("locked", int(settled["settle_locked"] == 1 and count_right and correction_right))


def settle_run(loop, tokens, threshold, cycles, quiet=False):
    """Settling run from handover, and the guard run at the widest input duty."""
    if "TREF" not in tokens:
        tref, _ = loop.align(tokens, threshold, PHASE_ERROR)
        tokens = dict(tokens, TREF=f"{tref:.5e}")
    tref = float(tokens["TREF"])

    data, minutes = loop.simulate("settle", dict(tokens, DUTY=0.5, TSTOP=f"{tref + cycles * REF_PERIOD:.5e}"))
    t, tank, ref = data["time"], data["tank"], data["v(x1.ref)"]
    results = {f"settle_{key}": value for key, value in lock.lock_figures(t, tank, ref, threshold).items()}
    results["settle_dll_edge_ps"] = lock.dll_edge(t, tank, ref, threshold) * 1e12
    results["settle_run_minutes"] = minutes

    data, _ = loop.simulate("guard", dict(tokens, DUTY=0.55, TSTOP=f"{tref + GUARD_CYCLES * REF_PERIOD:.5e}"))
    guards = pulses.guard_times(data["time"], data["v(x1.ref)"], data["v(x1.xsspd.pulse_a)"],
                                data["v(x1.xsspd.pulse_b)"], threshold)
    for key, value in guards.items():
        results[f"guard_{key}_ps"] = value * 1e12
    if not quiet:
        for key, value in results.items():
            figure(key, value)
    return results


if __name__ == "__main__":
    main()
