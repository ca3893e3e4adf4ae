#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_bench.py   loaded oscillator range, gain and slow band step
# ------------------------------------------------------------------------------
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, fill, run_ngspice  # noqa: E402
from meas import vco  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = ["coil", "vco", "sspd", "cml_buffer", "cml_div16", "bias"]
OSCILLATOR = ROOT / "benches/vco/vco.sp"
DRIVE = ROOT / "benches/vco/drive.sp"

CODES = range(16)
TARGET = 8.0e9
MARGIN = 0.2
STEP = 2.5e-12
STOP = 2.5e-9
WINDOW = 1.0e-9
GAIN_SPAN = 0.1

# slow step, times in seconds
STEP_AT = 1e-6
STEP_BACK = 500e-6
DRIVE_STOP = 1000e-6
DRIVE_STEP = 0.2e-6
COARSE = (0.55, 0.67, 0.8)


def common_tokens(corner):
    cells = f'.include "{STDCELLS}"\n{corner.netlist_text.strip()}'
    return {"HEADER": f'.include "{corner.header}"', "CELLS": cells}


class Bench:
    """Oscillator runs of one corner, batched into decks of `jobs` workers."""

    def __init__(self, corner, jobs=1):
        self.corner = corner
        self.jobs = max(1, jobs)
        self.count = 0

    def oscillate(self, runs, hold=None):
        """Frequency and mean vddvco current of each (code, vctrl[, gate, gateb]) run."""
        vdd = self.corner.vdd
        names = []
        lines = {}
        for index, run in enumerate(runs):
            self.count += 1
            name = f"osc{self.count:03d}"
            names.append(name)
            code, vctrl = run[0], run[1]
            commands = ["reset", f"alter vvctrl dc = {vctrl:.5f}"]
            commands += [f"alter vband{bit} dc = {vdd * (code >> bit & 1):.4f}" for bit in range(4)]
            if hold is not None:
                commands += [f"alter vslow dc = {vdd:.4f}",
                             f"alter vhold dc = {run[2]:.5f}", f"alter vholdb dc = {run[3]:.5f}"]
            commands += [f"tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}",
                         "let tank = v(tankp) - v(tankn)",
                         f"wrdata {name}.dat tank i(vvddvco)",
                         "destroy all"]
            lines.setdefault(index % self.jobs, []).extend(commands)

        holds = ""
        if hold is not None:
            holds = f"vhold xvco.gate{hold} 0 0\nvholdb xvco.gateb{hold} 0 0"
        decks = []
        for worker, commands in lines.items():
            path = self.corner.folder / f"{names[0]}_{worker}.sp"
            path.write_text(fill(OSCILLATOR, dict(common_tokens(self.corner), HOLD=holds,
                                                  RUNS="\n".join(commands))))
            decks.append(path)
        with ThreadPoolExecutor(self.jobs) as pool:
            list(pool.map(lambda path: run_ngspice(path, path.with_suffix(".log")), decks))

        results = []
        self.amplitudes = []
        for name in names:
            data = read_wrdata(self.corner.folder / f"{name}.dat")
            t = data["time"]
            frequency = vco.tank_frequency(t, data["tank"], WINDOW)
            current = -np.mean(data["i(vvddvco)"][t >= t[-1] - WINDOW])
            self.amplitudes.append(float(np.max(np.abs(data["tank"][t >= t[-1] - WINDOW]))))
            results.append((frequency, current))
        return results

    def drive(self, code, cell, vctrl):
        """Gate and gate-bar of `cell` while the code steps to code+1 and back."""
        vdd = self.corner.vdd
        edge = 50e-12
        bits = {}
        for bit in range(4):
            before, after = vdd * (code >> bit & 1), vdd * ((code + 1) >> bit & 1)
            points = [(0, before), (STEP_AT, before), (STEP_AT + edge, after),
                      (STEP_BACK, after), (STEP_BACK + edge, before)]
            bits[f"BAND{bit}"] = "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"
        path = self.corner.folder / "drive.sp"
        path.write_text(fill(DRIVE, dict(common_tokens(self.corner), **bits, CELL=cell,
                                         VCTRL=f"{vctrl:.5f}", TSTEP=f"{DRIVE_STEP:.3e}",
                                         TSTOP=f"{DRIVE_STOP:.3e}", OUT="drive.dat")))
        run_ngspice(path, path.with_suffix(".log"))
        data = read_wrdata(self.corner.folder / "drive.dat")
        return data["time"], data[f"v(xvco.gate{cell})"], data[f"v(xvco.gateb{cell})"]


# ==============================================================================
# Range, overlap and 8 GHz
# ==============================================================================

def sweep(bench):
    low, high = MARGIN, bench.corner.vdd - MARGIN
    runs = [(code, vctrl) for code in CODES for vctrl in (low, high)]
    found = [frequency for frequency, _ in bench.oscillate(runs)]
    return low, high, np.array(found[0::2]), np.array(found[1::2])


def search(bench, low, high, f_low, f_high):
    """Band and vctrl for 8.0 GHz, and the gain there, from the sweep's band table."""
    band, guess = vco.choose_band(CODES, low, f_low, high, f_high, TARGET)
    points = [(low, f_low[band]), (high, f_high[band])]
    (frequency, _), = bench.oscillate([(band, guess)])
    points.append((guess, frequency))
    guess = float(np.clip(vco.secant(points, TARGET), low, high))

    # gain across the operating point, whose two runs also place it
    sides = [float(np.clip(guess + sign * GAIN_SPAN, low, high)) for sign in (-1, 1)]
    (f_minus, current_minus), (f_plus, current_plus) = bench.oscillate([(band, side) for side in sides])
    slope = vco.gain(sides[0], f_minus, sides[1], f_plus)
    points += [(sides[0], f_minus), (sides[1], f_plus)]
    vctrl = float(np.clip(vco.secant(points, TARGET), low, high))
    return band, vctrl, slope, (current_minus + current_plus) / 2


def find_8ghz(corner, jobs=1, bench=None):
    """Band and vctrl for 8.0 GHz, by bisection over the codes, for other benches."""
    bench = bench or Bench(corner, jobs)
    low, high = MARGIN, corner.vdd - MARGIN
    bottom, top = min(CODES), max(CODES)
    while bottom <= top:
        code = (bottom + top) // 2
        (f_low, _), (f_high, _) = bench.oscillate([(code, low), (code, high)])
        if TARGET > max(f_low, f_high):
            bottom = code + 1
        elif TARGET < min(f_low, f_high):
            top = code - 1
        else:
            break
    else:
        raise ValueError("no band reaches 8.0 GHz")
    table_low = np.zeros(len(CODES))
    table_high = np.zeros(len(CODES))
    table_low[code], table_high[code] = f_low, f_high

    # the neighbour may hold 8.0 GHz nearer the middle of the control range
    position = (TARGET - f_low) / (f_high - f_low)
    neighbour = code - 1 if position < 0.5 else code + 1
    if neighbour in CODES:
        (f_low, _), (f_high, _) = bench.oscillate([(neighbour, low), (neighbour, high)])
        table_low[neighbour], table_high[neighbour] = f_low, f_high
    band, vctrl, _, _ = search(bench, low, high, table_low, table_high)
    return band, vctrl


# ==============================================================================
# Slow band step
# ==============================================================================

def slow_step(bench, band, vctrl):
    """Worst df/dt, delay and duration of a slow step from band to band+1 and back."""
    vdd = bench.corner.vdd
    code = min(band, max(CODES) - 1)
    cell = code + 1
    t, gate, gateb = bench.drive(code, cell, vctrl)

    # static runs along the falling gate of the upward step
    up = (t >= STEP_AT) & (t < STEP_BACK)
    order = np.argsort(gate[up])

    def along(level):
        return float(np.interp(level, gate[up][order], gateb[up][order]))

    levels = [0.0, vdd] + [fraction * vdd for fraction in COARSE]
    frequencies = [f for f, _ in bench.oscillate([(code, vctrl, v, along(v)) for v in levels], hold=cell)]

    # two more runs inside the coarse step that moves most
    pairs = sorted(zip(levels, frequencies))
    moves = [abs(b[1] - a[1]) for a, b in zip(pairs, pairs[1:])]
    left, right = pairs[int(np.argmax(moves))][0], pairs[int(np.argmax(moves)) + 1][0]
    extra = [left + (right - left) / 3, left + 2 * (right - left) / 3]
    frequencies += [f for f, _ in bench.oscillate([(code, vctrl, v, along(v)) for v in extra], hold=cell)]
    levels += extra

    # upward and downward steps, the worse of each figure
    steps = []
    for start, stop in ((STEP_AT, STEP_BACK), (STEP_BACK, DRIVE_STOP)):
        inside = (t >= start - DRIVE_STEP) & (t <= stop)
        steps.append(vco.slow_step(t[inside], gate[inside], levels, frequencies, start)[:3])
    worst = [max(pair) for pair in zip(*steps)]
    # the held run that matches band_8g checks vctrl_8g
    return worst, frequencies[0] if band == cell else frequencies[1]


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    options = parser.parse_args()

    corner = Corner("vco", CELLS)
    bench = Bench(corner, options.jobs)
    try:
        low, high, f_low, f_high = sweep(bench)
        band, vctrl, slope, current = search(bench, low, high, f_low, f_high)
        (dfdt, delay, duration), f_check = slow_step(bench, band, vctrl)
        overlap = vco.band_overlap(f_low, f_high)
    except ValueError as error:
        sys.stderr.write(f"vco bench: {error}\n")
        sys.exit(1)

    table = corner.folder / "tuning.csv"
    rows = [f"{code},{f_low[code]:.6e},{f_high[code]:.6e}" for code in CODES]
    table.write_text(f"code,f_at_{low:.2f}v,f_at_{high:.2f}v\n" + "\n".join(rows) + "\n")

    figure("fmin_ghz", float(min(f_low[0], f_high[0]) / 1e9))
    figure("fmax_ghz", float(max(f_low[-1], f_high[-1]) / 1e9))
    figure("overlap_pct", float(overlap))
    figure("gain_mhz_per_v", float(slope / 1e6))
    figure("band_8g", int(band))
    figure("vctrl_8g", float(vctrl))
    figure("f_8g_ghz", float(f_check / 1e9), digits=6)
    figure("slow_dfdt_mhz_per_us", float(dfdt / 1e12))
    figure("slow_delay_us", float(delay * 1e6))
    figure("slow_duration_us", float(duration * 1e6))
    figure("supply_ma", float(current * 1e3))


if __name__ == "__main__":
    main()
