#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop_bench.py   closed loop from handover to lock, and a locked check
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, fill, processor_minutes, run_ngspice, run_ngspice_timed  # noqa: E402
from benches.fits import BEHAVIOURAL, CELLS, fit_oscillator, fitted_models, lock_vctrl  # noqa: E402
from meas import lock, power, pulses, settle, spectrum  # noqa: E402
from meas.crossing import rising_crossings  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

FITTED = ["vco", "cml_div16", "cmos_div2"]
TEMPLATE = ROOT / "benches/loop/loop.sp"
TOP = ROOT / "cells/munsspll_analog.spice"
WRAPPER = ROOT / "benches/loop/logic_cosim.sv"

# Divider states at power-up, so no stage starts between states. The CML levels are
# the typical corner's settled ones, taken from the supply down. The CML-to-CMOS input
# (cx, cxr) is placed by divider_start at the corner's own self-biased level, because
# it swings only about 50 mV each way at the cold slow crossing, and the typical level
# there left its first edge a runt that the divide-by-2 missed.
PRESET = {
    "cml_div16": """.ic v(x1.xdiv16.m1p)={vdd+0.01} v(x1.xdiv16.m1n)={vdd-0.28} v(x1.xdiv16.s1p)={vdd+0.01}
+ v(x1.xdiv16.s1n)={vdd-0.28} v(x1.xdiv16.m2p)={vdd-0.02} v(x1.xdiv16.m2n)={vdd-0.26}
+ v(x1.xdiv16.s2p)={vdd-0.02} v(x1.xdiv16.s2n)={vdd-0.26} v(x1.xdiv16.m3p)={vdd-0.02}
+ v(x1.xdiv16.m3n)={vdd-0.22} v(x1.xdiv16.s3p)={vdd-0.02} v(x1.xdiv16.s3n)={vdd-0.22}
+ v(x1.xdiv16.m4p)={vdd-0.03} v(x1.xdiv16.m4n)={vdd-0.19} v(x1.xdiv16.s4p)={vdd-0.03}
+ v(x1.xdiv16.s4n)={vdd-0.19}
+ v(x1.xdiv16.ck2p)=0.89 v(x1.xdiv16.ck2n)=0.64 v(x1.xdiv16.ck3p)=0.88 v(x1.xdiv16.ck3n)=0.65
+ v(x1.xdiv16.ck4p)=0.86 v(x1.xdiv16.ck4n)=0.68
+ v(x1.xdiv16.cx)=@CX@ v(x1.xdiv16.cxr)=@CXR@""",
    "cmos_div2": ".ic v(x1.xdiv2.xflop.net5)=1 v(x1.xclkdiv.xflop.net5)=1",
    # both detector flip-flops low, or a state left by the operating point drives the FLL pump
    "pfd": ".ic v(x1.xpfd.xupflop.net5)=0 v(x1.xpfd.xdnflop.net5)=0",
}

# The last latch reaches about 0.7 of its static swing in its 1 ns half period, as the
# typical corner's settled converter inputs (0.68 and 0.53 V about 0.605 V) show. At the
# cold slow crossing its first edge was lost with cx 12 mV above its settled peak.
CONVERTER_STEP = 0.7

# operating point of the divider on the bias cell, for the converter's start levels
DIVIDER_OP = """divider operating point for the loop's start
.include "{header}"
.include "{stdcells}"
.include "{bias}"
.include "{divider}"
Vvdd    vdd  0  {{vdd}}
Vtank   tank 0  {{vdd}}
xbias   ib_vco ib_sspd ib_dll ib_cml ib_div ib_fll ib_comp vdd 0  bias
rivco   ib_vco   0  10k
risspd  ib_sspd  0  10k
ridll   ib_dll   0  10k
ricml   ib_cml   0  10k
rifll   ib_fll   0  10k
ricomp  ib_comp  0  10k
xdiv16  tank tank div16 ib_div vdd 0  cml_div16
.control
set num_threads=1
op
let cx = v(xdiv16.cx)
let cxr = v(xdiv16.cxr)
let drop = 2 * {vdd} - v(xdiv16.s4p) - v(xdiv16.s4n)
echo RESULT divider $&cx $&cxr $&drop
.endc
.end
"""

# ==============================================================================
# Run lengths, as counts of reference cycles
# ==============================================================================
REF_PERIOD    = 4e-9
RATIO         = 32
REF_EDGE      = 50e-12
STEP          = 2.5e-12
FITTED_STEP   = 5e-12
SETTLE_CYCLES = 72
LOCK_FROM     = 32
STEP_AT       = 48
PHASE_STEP    = 10e-12
CHECK_CYCLES  = 16
CHECK_JUDGED  = 10
GUARD_CYCLES  = 6
PHASE_ERROR   = 30e-12
CHECK_ERROR   = 15e-12
SPUR_CYCLES   = 6
WINDOW        = lock.WINDOW
JOBS          = 2

# The settling run is CI's longest run, so on a loaded machine the check runs and the
# whole model bench give way to it. Priority moves no figure.
CHECK_NICE    = 5
MODEL_NICE    = 10

# An operating point of the whole deck that fails gmin and source stepping can pass a
# hair away (ff, 1.14 V, 125 C: vctrl 0.57479 V failed, 0.57469 and 0.57489 V passed), so
# such a run is made once more with vcp and vctrl this much higher.
OP_NUDGE      = 1e-4

# start states of the logic, with the levels each buffer holds until the logic's own arrive
MODES = {
    "HANDOVER": {"STATE": 3, "FLL_EN0": 1, "DLL_EN0": 0, "DLL_PRESET0": 1, "BAND_SLOW0": 0},
    "LOCKED":   {"STATE": 4, "FLL_EN0": 0, "DLL_EN0": 1, "DLL_PRESET0": 0, "BAND_SLOW0": 1},
}
VDLL_PRESET   = 0.6

# coil model: differential inductance, series resistance of one half at 27 C and its tc1
COIL_L        = 0.55e-9
COIL_R_HALF   = 1.257
COIL_TC1      = 3.9e-3


# ==============================================================================
# Decks
# ==============================================================================

def reference(first, cycles, vdd, duty=0.5, step_at=None, step=0.0):
    """PWL points of ref_in with rising midpoints at first + k * REF_PERIOD, later by step from step_at on."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = first + cycle * REF_PERIOD + (step if step_at is not None and cycle >= step_at else 0.0)
        fall = rise + duty * REF_PERIOD
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    if points[1][0] <= 0:
        raise ValueError("the first reference edge starts before t = 0")
    return " ".join(f"{time:.6e} {level:.4f}" for time, level in points)


def compile_logic(corner, band, mode="HANDOVER"):
    """Icarus image of the logic in its wrapper, started in `mode` on `band`."""
    name = f"logic_{mode.lower()}_band{band}.vvp"
    sources = [str(WRAPPER)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", f"-Plogic_cosim.BAND={band}",
                             f"-Plogic_cosim.START={MODES[mode]['STATE']}", "-o", name] + sources,
                            cwd=corner.folder, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError(f"iverilog failed on the logic:\n{result.stdout}{result.stderr}")
    return name


def mode_tokens(corner, band, mode):
    """Deck tokens of a start in `mode`: the logic image and the buffers' start levels."""
    tokens = {key: value for key, value in MODES[mode].items() if key != "STATE"}
    return dict(tokens, LOGIC=compile_logic(corner, band, mode))


def kick(corner, fit):
    """Tank offset whose coil current at t = 0 is the fitted swing's peak current."""
    if fit.get("start"):
        return fit["start"][1]
    current = 2 * fit["swing"] / (2 * np.pi * fit["frequency"] * COIL_L)
    return current * COIL_R_HALF * (1 + COIL_TC1 * (corner.temp - 27.0))


def oscillator_start(fit):
    """Initial conditions of the oscillator's bias nodes at the fitted run's settled means."""
    if not fit.get("start"):
        return ""
    means = fit["start"][0]
    nodes = {"xvco.vbias": "x1.xvco.vbias", "ib_vco": "x1.ib_vco", "xvco.tail": "x1.xvco.tail",
             "xvco.basep": "x1.xvco.basep", "xvco.basen": "x1.xvco.basen"}
    return ".ic " + " ".join(f"v({name})={means[node]:.5f}" for node, name in nodes.items())


def split_cells(corner, cells=CELLS):
    """Netlist file of each cell, with the corner's list made include lines to them.

    signoff hands the cells over in one file, each under a comment line that names the
    cell (with the words of its view after a comma). The model's decks read cells through
    include lines and the settling deck takes some cells only, so each section is written
    to a file of its own. A list that is already include lines is kept.
    """
    lines = corner.netlist_text.splitlines()
    included = [re.fullmatch(r'(?i)\s*\.include\s+"?([^"\s]+)"?\s*', line) for line in lines]
    if all(match or not line.strip() or line.startswith("*") for match, line in zip(included, lines)):
        files = {}
        for match in filter(None, included):
            names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(match.group(1)).read_text()))
            for cell in names & set(cells):
                files.setdefault(cell, Path(match.group(1)))
    else:
        sections = {}
        name = None
        for line in lines:
            header = re.fullmatch(r"\*\s+(\w+)\s*(,.*)?", line.strip())
            if header and header.group(1) in cells:
                name = header.group(1)
                if name in sections:
                    raise ValueError(f"cell {name} appears twice in the corner's netlist")
                sections[name] = []
            if name is not None:
                sections[name].append(line)
        folder = corner.folder / "cells"
        folder.mkdir(exist_ok=True)
        files = {}
        for name, body in sections.items():
            if not re.search(rf"(?im)^\.subckt\s+{name}\s", "\n".join(body)):
                raise ValueError(f"the section of cell {name} does not define it")
            files[name] = folder / f"{name}.spice"
            files[name].write_text("\n".join(body) + "\n")
        corner.netlist_text = "".join(f'.include "{path}"\n' for path in files.values())
    missing = [cell for cell in cells if cell not in files]
    if missing:
        raise ValueError(f"the corner's netlist has no cell {missing}")
    corner.cell_files = files
    return files


def divider_start(corner):
    """Start levels of the divider's converter inputs cx and cxr at this corner.

    Each input sits at its inverter's self-biased level, moved toward the preset state
    (s4p high) by CONVERTER_STEP of half the last latch's static swing. The operating
    point of the divider on the bias cell gives both, the swing as the two load drops of
    the last latch together. The levels are found once a corner.
    """
    if getattr(corner, "divider_levels", None) is None:
        path = corner.folder / "divider_op.sp"
        path.write_text(DIVIDER_OP.format(header=corner.header, stdcells=STDCELLS, bias=corner.cell_files["bias"],
                                          divider=corner.cell_files["cml_div16"], vdd=f"{corner.vdd:.4f}"))
        text = run_ngspice(path, corner.folder / "divider_op.log")
        rows = [line.split()[2:] for line in text.splitlines() if line.startswith("RESULT divider ")]
        if len(rows) != 1 or len(rows[0]) != 3:
            raise ValueError("the divider's operating point gave no level line")
        cx, cxr, drop = (float(value) for value in rows[0])
        if not (np.isfinite([cx, cxr, drop]).all() and 0 < drop < corner.vdd and 0 < cxr and cx < corner.vdd):
            raise ValueError(f"the divider's operating point is not usable: cx {cx}, cxr {cxr}, swing {drop}")
        step = CONVERTER_STEP * drop / 2
        corner.divider_levels = (cx + step, cxr - step)
    return corner.divider_levels


def deck(corner, tokens, transistor, behavioural=BEHAVIOURAL):
    """The loop deck with the given cells on transistors and the rest behavioural."""
    cells = [f'.include "{STDCELLS}"']
    if set(transistor) == set(CELLS):
        cells.append(corner.netlist_text.strip())
    else:
        # ngspice keeps the first definition of a subcircuit, so transistors go first
        cells += [f'.include "{corner.cell_files[cell]}"' for cell in transistor]
        cells += [f'.include "{behavioural}"', f'.include "{corner.cell_files["coil"]}"']
    cells.append(f'.include "{TOP}"')
    preset = [PRESET[cell] for cell in transistor if cell in PRESET]
    if "cml_div16" in transistor:
        cx, cxr = divider_start(corner)
        preset = [text.replace("@CX@", f"{cx:.4f}").replace("@CXR@", f"{cxr:.4f}") for text in preset]
    tokens = dict(tokens, HEADER=f'.include "{corner.header}"', CELLS="\n".join(cells),
                  PRESET="\n".join(preset))
    # the behavioural tank is an ideal source, so a tank offset would fight it
    if "vco" not in transistor:
        tokens["KICK"] = 0
        tokens["START"] = ""

    return fill(TEMPLATE, tokens)


class Loop:
    """One configuration of transistor and behavioural cells at one corner."""

    def __init__(self, corner, transistor, behavioural=BEHAVIOURAL, tag="", max_step=STEP, nice=0):
        self.corner = corner
        self.nice = nice
        self.transistor = transistor
        self.behavioural = behavioural
        self.tag = tag
        self.max_step = max_step
        self.minutes = {}
        self.nudged = {}

    def simulate(self, name, tokens):
        """Data and wall minutes of one run, made once more OP_NUDGE higher where its operating point fails."""
        try:
            return self.run(name, tokens)
        except SystemExit:
            log = self.corner.folder / f"{self.tag}{name}.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            if "source stepping failed" not in text or "VCTRL0" not in tokens:
                raise
            nudged = f"{float(tokens['VCTRL0']) + OP_NUDGE:.5f}"
            self.nudged[self.tag + name] = (tokens["VCTRL0"], nudged)
            return self.run(name, dict(tokens, VCTRL0=nudged))

    def run(self, name, tokens):
        name = self.tag + name
        path = self.corner.folder / f"{name}.sp"
        tokens = dict(tokens, OUT=f"{name}.dat", TMAX=f"{self.max_step:.3e}")
        path.write_text(deck(self.corner, tokens, self.transistor, self.behavioural))
        started = time.time()
        _, core = run_ngspice_timed(path, self.corner.folder / f"{name}.log", self.nice)
        self.minutes[name] = (core, (time.time() - started) / 60)
        return read_wrdata(self.corner.folder / f"{name}.dat"), self.minutes[name][1]

    def align(self, tokens, threshold, error):
        """First ref_in edge that puts ref `error` after a tank rising crossing, fb inside the dead zone.

        The reference must run from the first fb edge on, because the PFD holds dn
        for as long as fb leads a missing ref_in edge. A short run with a late first
        edge shows the first fb edge, the free tank and the ref buffer's delay.
        """
        guess = 0.875 * REF_PERIOD
        data, _ = self.simulate("align", dict(tokens, REFERENCE=reference(guess, 1, self.corner.vdd),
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

        # Free tank frequency and swing over the nanosecond before the FLL pump or pump A can
        # act. With the FLL off (LOCKED) that is the trial ref_in edge, because the tank still
        # settles from its start: at ff, 1.14 V, 125 C it ran 4.2 MHz fast over the nanosecond
        # before a first fb edge at 1.6 ns and 0.8 MHz fast before 3.5 ns.
        end = guess if int(tokens["FLL_EN0"]) == 0 else fb[0]
        free = crossings[(crossings > end - 1e-9) & (crossings < end)]
        if free.size < 3:
            raise ValueError("alignment run shows too few tank crossings before the first fb or ref_in edge")
        inside = (t > free[0]) & (t < free[-1])
        self.free = {"frequency": (free.size - 1) / (free[-1] - free[0]),
                     "swing": float(np.max(np.abs(data["tank"][inside]))) / 2}
        return crossing + error - buffer_delay, buffer_delay



# ==============================================================================
# Model
# ==============================================================================

def model_part(corner, params_path=None):
    """Block fits and model figures at the corner, as the lines to print."""
    if params_path is not None:
        return [f"note: model figures not run, hand parameter file {params_path}"]
    from benches.model import model_bench

    _, found = model_bench.run(corner)
    notes = found.pop("notes", [])
    lines = [f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}"
             for key, value in found.items()]
    return lines + [f"note: {text}" for text in notes]


def detector_fits(corner, fit):
    """K_PD, pump A's pulse and the servo level at the fitted swing and lock point."""
    from benches.model import model_bench

    # the step is taken at 50% duty, and the SSDLL stays in preset through every loop run
    values, extra = model_bench.sampler_fits(corner, fit["swing"], fit["vctrl"], duties=(50,), dll=False)
    return values, extra["servo"]


def filter_fits(corner, fit):
    from benches.model import model_bench

    return model_bench.window_fits(corner, fit["vctrl"])


def model_step(values, fit, cycles):
    """The linear loop's phase error after the reference step, one value a reference cycle.

    The loop bench measures the oscillator at its lock point alone, so the fitted gain and
    swing stand in for the nine-point curve.
    """
    from model import loop

    return loop.step_response(values, PHASE_STEP, cycles, point=(fit["gain"], fit["swing"]))


# ==============================================================================
# Figures
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="block fits and model figures only")
    parser.add_argument("--params", default=None,
                        help="hand runs: take this parameter file instead of running the model part")
    parser.add_argument("--transistor", default=None,
                        help="settling run with only these cells on transistors, for swap runs")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--name", default="loop")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    options = parser.parse_args()

    corner = Corner(options.name, CELLS)
    split_cells(corner)
    threshold = corner.vdd / 2

    if options.model:
        os.nice(MODEL_NICE)
        print("\n".join(model_part(corner, options.params)))
        core_minutes()
        return

    # oscillator fit at this corner
    if options.transistor is None or "vco" in options.transistor.split(","):
        fit = fit_oscillator(corner)
        figure("fit_runs", fit["fit_runs"])
        figure("fit_core_minutes", fit["fit_core_minutes"])
    else:
        fit = {"band": 8, "vctrl": 0.6, "frequency": 8.0e9, "gain": 280e6, "swing": 0.5}
    figure("fit_band", fit["band"])
    figure("fit_vctrl", fit["vctrl"])
    figure("fit_frequency_ghz", fit["frequency"] * 1e-9)
    figure("fit_gain_mhz_per_v", fit["gain"] * 1e-6)
    figure("fit_swing", fit["swing"])
    figure("fit_settled_start", int(bool(fit.get("start"))))
    band = fit["band"]
    tokens = {
        "VCTRL0": f"{lock_vctrl(fit, fit['frequency']):.5f}", "VDLL0": f"{VDLL_PRESET:.3f}",
        "KICK": f"{kick(corner, fit):.4f}",
        "BAND0": band & 1, "BAND1": band >> 1 & 1, "BAND2": band >> 2 & 1, "BAND3": band >> 3 & 1,
        "TSTEP": f"{STEP:.3e}", "START": oscillator_start(fit), "SERVO": "",
        **mode_tokens(corner, band, "HANDOVER"),
    }

    if options.transistor is not None:
        transistor = [cell for cell in options.transistor.split(",") if cell]
        unknown = set(transistor) - set(CELLS)
        if unknown:
            parser.error(f"unknown cells {sorted(unknown)}")
        settle = Loop(corner, transistor, BEHAVIOURAL)
        tref, _ = settle.align(tokens, threshold, PHASE_ERROR)
        for key, value in settle_run(settle, tokens, tref, threshold, options.cycles)[0].items():
            figure(key, value)
        return

    # pump A's gain for the model step, and the pulse servo's level for the start
    filtered = ThreadPoolExecutor(1)
    filter_values = filtered.submit(filter_fits, corner, fit)
    step_values, servo = detector_fits(corner, fit)

    # the filter fit ends before the loop runs start, to keep to the bench's share of processes
    step_values.update(filter_values.result(), ref_period=REF_PERIOD, ratio=RATIO)
    filtered.shutdown()
    if servo is not None:
        tokens["SERVO"] = f".ic v(x1.xsspd.vw)={servo:.5f}"
        figure("servo_start", servo)

    # settling run on the fitted oscillator and dividers, the check on transistors
    # The fitted oscillator is an ideal source, so its runs can take 5 ps steps. The transistor
    # tank keeps the oscillator bench's 2.5 ps, because the trapezoidal rule's frequency error
    # grows with the step and the fit carries the bench's own.
    fitted = fitted_models(corner, fit)
    settle = Loop(corner, [cell for cell in CELLS if cell not in FITTED], fitted, "settle_", max_step=FITTED_STEP)
    whole = Loop(corner, list(CELLS), tag="transistor_", nice=CHECK_NICE)
    vdd = corner.vdd
    locked_tokens = dict(tokens, **mode_tokens(corner, band, "LOCKED"))
    with ThreadPoolExecutor(max(1, options.jobs)) as pool:
        aligned = pool.submit(settle.align, tokens, threshold, PHASE_ERROR)
        checked = pool.submit(check_run, whole, locked_tokens, fit, fitted, servo, threshold)
        settle_tref, _ = aligned.result()
        settled = pool.submit(settle_run, settle, tokens, settle_tref, threshold, options.cycles)
        guards = pool.submit(guard_run, settle, tokens, settle_tref, threshold)
        settled, step_data = settled.result()
        checked, check_data = checked.result()
        guards = guards.result()

    for key, value in settled.items():
        figure(key, value)
    for key, value in guards.items():
        figure(key, value)
    for key, value in checked.items():
        figure(key, value, digits=6 if key == "check_free_frequency_ghz" else 4)

    # output spur and power of the locked mode, over the check run's last cycles
    end = check_data["time"][-1]
    start = end - SPUR_CYCLES * REF_PERIOD
    figure("ref_spur_dbc", spectrum.spur_dbc(check_data["time"], check_data["clk_out"], 8e9, 1 / REF_PERIOD,
                                             start, end))
    currents = [check_data[column] for column in ("i(vvdda)", "i(vvddvco)", "i(vvddd)")]
    figure("power_mw", power.supply_power(check_data["time"], currents, vdd, start) * 1e3)
    if not checked["check_settled"]:
        print(f"note: ref_spur_dbc and power_mw come from an unsettled check record (gap step "
              f"{checked['check_record_gap_step_ps']:.3f} ps a cycle, vdll span {checked['check_record_vdll_span_mv']:.3f} mV)")

    # phase step against the model
    data, step_time = step_data
    measured = lock.step_trajectory(data["time"], data["tank"], data["v(x1.ref)"], threshold, step_time)
    figure("kpd_ua_per_rad", step_values["pd_gain_50"] * 1e6)
    figure("pd_offset_ps", step_values["pd_offset"] * 1e12)
    model = model_step(step_values, fit, measured.size)
    figure("step_error_pct", lock.step_error_pct(measured, model, PHASE_STEP))
    figure("step_cycles", int(measured.size))

    # processor and wall minutes of each loop run
    for loop in (settle, whole):
        for name, (core, wall) in loop.minutes.items():
            figure(f"{name}_core_minutes", core)
            figure(f"{name}_wall_minutes", wall)
        for name, (first, nudged) in loop.nudged.items():
            print(f"note: {name} found no operating point with vctrl at {first} V and ran from {nudged} V")
    figure("locked", int(settled["settle_locked"] == 1 and checked["check_count_right"] == 1
                         and checked["check_correction_right"] == 1))
    core_minutes()


# ==============================================================================
# Check in LOCKED
# ==============================================================================

def dll_lock(corner, fit, fitted, servo):
    """vdll of the SSDLL's lock and sampler A's lock offset at 50% duty, from the sspd bench's open runs.

    The sspd bench's own search is run on its sampler-pair deck, at the one duty of the
    loop and one run at a time, so it can go beside the settling run. The offset is the
    time from a tank rising crossing to the ref rising edge at lock.
    """
    from benches.sspd import sspd_bench

    sspd_bench.JOBS = 1
    started = time.time()
    found = sspd_bench.lock_point(sspd_bench.Deck(corner, fit, fitted, servo), lock_vctrl(fit, fit["frequency"]),
                                  duties=(50,))
    vdll, _ = sspd_bench.secant_zero(found["points"][50])
    tank_period = REF_PERIOD / RATIO
    offset = (found["lag_a"] + found["buffer_delay"] + tank_period / 2) % tank_period - tank_period / 2
    return {"vdll": vdll, "offset": offset, "slope": found["slope"],
            "minutes": (time.time() - started) / 60}


def check_run(loop, tokens, fit, fitted, servo, threshold):
    """One run of the whole loop on transistors, started in LOCKED with vdll at the SSDLL's lock.

    The reference starts CHECK_ERROR after sampler A's lock point, so the run shows the
    count in every cycle and, over its first CHECK_JUDGED ref edges, a correction toward
    the lock point. Its last SPUR_CYCLES cycles are the locked record, whose gap and vdll
    are judged settled or not.
    """
    vdd = loop.corner.vdd
    dll = dll_lock(loop.corner, fit, fitted, servo)
    tokens = dict(tokens, VDLL0=f"{dll['vdll']:.5f}")
    tref, buffer_delay = loop.align(tokens, threshold, dll["offset"])

    # The transistor tank runs a few MHz off the oscillator bench's fit, so the check starts
    # at the vctrl of 8.0 GHz on its own tank.
    tokens["VCTRL0"] = f"{lock_vctrl(fit, loop.free['frequency'], tokens['VCTRL0']):.5f}"
    data, _ = loop.simulate("check", dict(tokens, REFERENCE=reference(tref + CHECK_ERROR, CHECK_CYCLES, vdd),
                                          TSTOP=f"{tref + CHECK_ERROR + CHECK_CYCLES * REF_PERIOD:.5e}"))
    t = data["time"]

    counts = lock.cycle_counts(t, data["tank"], data["v(x1.ref)"], data["v(fb)"], threshold)
    edges, error = lock.sampled_phase_error(t, data["tank"], t, data["v(x1.ref)"], threshold)
    gap_start, gap_end, right = lock.correction(error[:CHECK_JUDGED], -dll["offset"], -CHECK_ERROR)

    # locked record: the gap and vdll at the ref edges that bound its last cycles
    window = slice(-SPUR_CYCLES - 1, None)
    record = settle.settled(error[window] + dll["offset"], np.interp(edges[window], t, data["v(x1.vdll)"]),
                            dll["slope"])
    activity = pulses.activity(t, data["v(x1.xsspd.pulse_b)"], threshold)
    last = t >= t[-1] - REF_PERIOD
    found = {
        "check_dll_search_minutes": dll["minutes"],
        "check_dll_slope_ps_per_v": dll["slope"] * 1e12,
        "check_lock_offset_ps": dll["offset"] * 1e12,
        "ref_buffer_delay_ps": buffer_delay * 1e12,
        "check_free_frequency_ghz": loop.free["frequency"] * 1e-9,
        "check_free_offset_mhz": (loop.free["frequency"] - RATIO / REF_PERIOD) * 1e-6,
        "check_free_swing": loop.free["swing"],
        "check_vctrl": float(tokens["VCTRL0"]),
        "check_count_right": int(all(tank == RATIO and fb == 1 for tank, fb in counts)),
        "check_cycles": len(counts),
        "check_gap_start_ps": gap_start * 1e12,
        "check_gap_end_ps": gap_end * 1e12,
        "check_correction_right": int(right),
        "check_settled": record["settled"],
        "check_record_cycles": record["cycles"],
        "check_record_gap_first_ps": float(error[window][0] + dll["offset"]) * 1e12,
        "check_record_gap_last_ps": float(error[-1] + dll["offset"]) * 1e12,
        "check_record_gap_step_ps": record["gap_step"] * 1e12,
        "check_record_vdll_span_mv": record["vdll_span"] * 1e3,
        "check_record_edge_move_ps": record["edge_move"] * 1e12,
        "check_pulse_b_peak": activity["peak"],
        "check_pulse_b_count": activity["count"],
        "check_vdll_lock": dll["vdll"],
        "check_vdll_start": float(data["v(x1.vdll)"][0]),
        "check_vdll_end": float(np.mean(data["v(x1.vdll)"][last])),
        "check_dll_en_low_ns": float(np.sum(np.diff(t)[data["v(dll_en)"][1:] < vdd / 2]) * 1e9),
        "check_end_swing": float(np.max(np.abs(data["tank"][last]))) / 2,
    }
    return found, data


def core_minutes():
    figure("core_minutes", float(processor_minutes()))


def settle_run(loop, tokens, tref, threshold, cycles):
    """Settling run from handover, lock judged before the phase step, and the step's data.

    The logic holds the SSDLL in preset through this run, so no SSDLL figure comes from it.
    """
    vdd = loop.corner.vdd
    step_at = STEP_AT if cycles > STEP_AT else None
    data, _ = loop.simulate("run", dict(
        tokens, REFERENCE=reference(tref, cycles, vdd, step_at=step_at, step=PHASE_STEP),
        TSTOP=f"{tref + cycles * REF_PERIOD:.5e}"))
    t, tank, ref = data["time"], data["tank"], data["v(x1.ref)"]

    # the ref edge of cycle STEP_AT is the first one stepped; ref follows ref_in by the buffer delay
    step_time = tref + (STEP_AT - 0.5) * REF_PERIOD
    stop = step_time if step_at is not None else None
    window = STEP_AT - LOCK_FROM if step_at is not None else WINDOW
    results = {f"settle_{key}": value
               for key, value in lock.lock_figures(t, tank, ref, threshold, window=window, stop=stop).items()}
    fll_off = rising_crossings(t, vdd - data["v(fll_en)"], vdd / 2)
    results["settle_fll_off_cycle"] = float((fll_off[0] - tref) / REF_PERIOD) if fll_off.size else float("nan")
    return results, (data, step_time)


def guard_run(loop, tokens, tref, threshold):
    """Guard times of the pump pulses at the widest input duty."""
    vdd = loop.corner.vdd
    data, _ = loop.simulate("guard", dict(
        tokens, REFERENCE=reference(tref, GUARD_CYCLES, vdd, duty=0.55),
        TSTOP=f"{tref + GUARD_CYCLES * REF_PERIOD:.5e}"))
    # the logic holds the SSDLL in preset until lock, so pump B does not run here
    guards = pulses.guard_times(data["time"], data["v(x1.ref)"], data["v(x1.xsspd.pulse_a)"], None, threshold)
    results = {f"guard_{key}_ps": value * 1e12 for key, value in guards.items()}
    return results


if __name__ == "__main__":
    main()
