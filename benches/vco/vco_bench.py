#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_bench.py   loaded oscillator range, gain, swing and slow band step
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, STDCELLS, Corner, figure, fill, processor_minutes, run_ngspice  # noqa: E402
from meas import vco  # noqa: E402
from meas.crossing import rising_crossings  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

CELLS = ["coil", "vco", "sspd", "cml_buffer", "cml_div16", "bias"]
OSCILLATOR = ROOT / "benches/vco/vco.sp"
DRIVE = ROOT / "benches/vco/drive.sp"

CODES = range(16)
USUAL_CODE = 8
TARGET = 8.0e9
MARGIN = 0.2
STEP = 2.5e-12
GAIN_SPAN = 0.1
NINE = np.linspace(0.3, 0.9, 9)

# Each code takes a unit of capacitance off the tank, so f^-2 falls by this share of its
# code-0 value a code. The model bench's band tables give 0.019 at fast, 0.020 at tt and
# 0.021 at slow, which puts a jump from the usual band within half a code of the best one.
CODE_DROP = 0.020

# A neighbouring band is run only when the line places 8.0 GHz in it no more than this
# share of a band further from the middle than in the band found. The line misses by
# about 0.05 of a band at most (a 5% error in the drop and 2.5 MHz of settling).
NEIGHBOUR_MARGIN = 0.1

# A run has settled once its envelope moves less than SETTLE, and vctrl less than
# VCTRL_SETTLE (0.2 MHz at the steepest gain), from one chunk of four cycles to the next.
CHUNK = 0.5e-9
SETTLE = 0.0015
VCTRL_SETTLE = 0.5e-3
MOST_CHUNKS = 40

# The kick that starts the tank, and the bias nodes that start at a settled run's
# means, with the parameter of each in vco.sp.
KICK = 0.025
START = {"xvco.vbias": "s_vbias", "ib_vco": "s_ib", "xvco.tail": "s_tail",
         "xvco.basep": "s_basep", "xvco.basen": "s_basen", "vctrl": "s_vctrl"}

# The HBT counts as out of saturation while its base-collector junction stays below
# this forward voltage over the cycle. At 125 C and 6 mA the junction takes 0.1% of
# the emitter current at 0.55 V and 1% at 0.7 V, so 0.4 V keeps 0.15 V from the onset.
VBC_LIMIT = 0.4

# slow step, times in seconds
STEP_AT = 1e-6
STEP_BACK = 500e-6
DRIVE_STOP = 1000e-6
DRIVE_STEP = 0.2e-6
COARSE = (0.55, 0.67, 0.8)


def common_tokens(corner, header=None):
    cells = f'.include "{STDCELLS}"\n{corner.netlist_text.strip()}'
    return {"HEADER": f'.include "{header or corner.header}"', "CELLS": cells}


def settle_commands(name):
    """Transient in chunks that stops once the envelope has settled, then its table.

    ngspice stops at 90% of each limit, so the bench's own check of the table
    cannot disagree with it on a chunk at the edge.
    """
    return [
        f"let chunk = {CHUNK:.4e}",
        "let k = 1",
        "let last = 0",
        "let lastlevel = 0",
        "let stopat = chunk",
        "stop when time = $&stopat",
        f"tran {STEP:.3e} {CHUNK * MOST_CHUNKS:.4e} 0 {STEP:.3e}",
        f"while k < {MOST_CHUNKS}",
        "  let t0 = chunk * (k - 1)",
        "  let t1 = chunk * k",
        "  let tank = v(tankp) - v(tankn)",
        "  meas tran top max tank from=$&t0 to=$&t1",
        "  meas tran bottom min tank from=$&t0 to=$&t1",
        "  meas tran level avg v(vctrl) from=$&t0 to=$&t1",
        "  let envelope = (top - bottom) / 2",
        "  if k > 1",
        f"    if abs(envelope - last) <= {0.9 * SETTLE:.6f} * envelope",
        f"      if abs(level - lastlevel) <= {0.9 * VCTRL_SETTLE:.6e}",
        "        break",
        "      end",
        "    end",
        "  end",
        "  let last = envelope",
        "  let lastlevel = level",
        "  let k = k + 1",
        "  let stopat = chunk * k",
        "  stop when time = $&stopat",
        "  resume",
        "end",
        "let tank = v(tankp) - v(tankn)",
        f"wrdata {name}.dat tank v(tankp) v(tankn) " + " ".join(f"v({node})" for node in START) + " i(vvddvco)",
        "destroy all",
        "delete all",
    ]


def cycle_mean(t, tank, v):
    """Time average of v over the whole cycles of the tank, so the ripple leaves no offset."""
    edges = rising_crossings(t, tank)
    if edges.size < 3:
        raise ValueError("fewer than three tank cycles to average over")
    inside = (t > edges[0]) & (t < edges[-1])
    times = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
    return float(vco.chunk_means(times, np.interp(times, t, v), edges[-1] - edges[0])[0])


class Bench:
    """Oscillator runs of one corner, batched into decks of `jobs` workers.

    Every run is extended chunk by chunk until its envelope has settled, and a run
    that has not settled within MOST_CHUNKS fails the bench. After oscillate() the
    bench holds, for each run, the differential peak (amplitudes), the one-side peak
    (swings), the most forward base-collector voltage of the pair (forward) and the
    chunks it took (chunks). temp runs the decks at another temperature than the
    corner's header, and tank_load adds that capacitance from each tank node to vss.
    """

    def __init__(self, corner, jobs=1, temp=None, tank_load=None):
        self.corner = corner
        self.tank_load = tank_load
        self.jobs = max(1, jobs)
        self.count = 0
        self.header = corner.header
        self.label = "osc"
        if temp is not None and float(temp) != corner.temp:
            text, found = re.subn(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {float(temp):g}", corner.header_text)
            if found != 1:
                raise ValueError(f"the corner header holds {found} .temp lines, not one")
            self.label = "osc_" + f"{float(temp):g}".replace("-", "m").replace(".", "p") + "c_"
            self.header = corner.folder / f"header_{self.label.strip('_')}.spice"
            self.header.write_text(text)
        self.temp = corner.temp if temp is None else float(temp)
        self.amplitudes, self.swings, self.forward, self.chunks = [], [], [], []
        self.history = []
        self.settled = []

    def start(self, run):
        """Kick and bias-node means of the settled run nearest to this one, or None.

        Nearest is first in vctrl, which moves the tail node most, then in code.
        """
        if not self.settled:
            return None
        code, vctrl = run[0], run[1]
        hold = run[2] if len(run) > 2 else None

        def distance(entry):
            other, means, _ = entry
            held = other[2] if len(other) > 2 else None
            return (round(abs(other[1] - vctrl), 3), held != hold, abs(other[0] - code))
        _, means, kick = min(self.settled, key=distance)
        return dict(means, vctrl=vctrl + means["vctrl"]), kick

    def oscillate(self, runs, hold=None):
        """Frequency and mean vddvco current of each (code, vctrl[, gate, gateb]) run.

        The runs go in groups of `jobs`, so each starts from the nearest run already
        settled. With none settled yet, the first run goes alone from the operating point.
        """
        runs = [tuple(run) for run in runs]
        groups = []
        rest = list(runs)
        if not self.settled:
            groups.append(rest[:1])
            rest = rest[1:]
        groups += [rest[index:index + self.jobs] for index in range(0, len(rest), self.jobs)]
        results, amplitudes, swings, forward, chunks = [], [], [], [], []
        for group in groups:
            results += self.group(group, hold)
            amplitudes += self.amplitudes
            swings += self.swings
            forward += self.forward
            chunks += self.chunks
        self.amplitudes, self.swings, self.forward, self.chunks = amplitudes, swings, forward, chunks
        return results

    def group(self, runs, hold):
        """One deck a run, all at once."""
        vdd = self.corner.vdd
        names = []
        kicks = []
        decks = []
        holds = ""
        if hold is not None:
            holds = f"vhold xvco.gate{hold} 0 0\nvholdb xvco.gateb{hold} 0 0"
        if self.tank_load:
            holds += f"\ncloadedp tankp vss {self.tank_load:.4e}\ncloadedn tankn vss {self.tank_load:.4e}"
        starts = ""
        if self.settled:
            starts = ".ic " + " ".join(f"v({node})={{{parameter}}}" for node, parameter in START.items())
        for run in runs:
            self.count += 1
            name = f"{self.label}{self.count:03d}"
            names.append(name)
            code, vctrl = run[0], run[1]
            commands = []
            start = self.start(run)
            kicks.append(KICK if start is None else start[1])
            if start is not None:
                means, kick = start
                commands += [f"alterparam kick = {kick:.5f}"]
                commands += [f"alterparam {START[node]} = {means[node]:.5f}" for node in START]
            commands += ["reset", f"alter vvctrl dc = {vctrl:.5f}"]
            commands += [f"alter vband{bit} dc = {vdd * (code >> bit & 1):.4f}" for bit in range(4)]
            if hold is not None:
                commands += [f"alter vslow dc = {vdd:.4f}",
                             f"alter vhold dc = {run[2]:.5f}", f"alter vholdb dc = {run[3]:.5f}"]
            commands += settle_commands(name)
            path = self.corner.folder / f"{name}.sp"
            path.write_text(fill(OSCILLATOR, dict(common_tokens(self.corner, self.header), HOLD=holds,
                                                  START=starts, RUNS="\n".join(commands))))
            decks.append(path)
        with ThreadPoolExecutor(self.jobs) as pool:
            list(pool.map(lambda path: run_ngspice(path, path.with_suffix(".log")), decks))

        results = []
        self.amplitudes, self.swings, self.forward, self.chunks = [], [], [], []
        for name, run, kick in zip(names, runs, kicks):
            data = read_wrdata(self.corner.folder / f"{name}.dat")
            t = data["time"]
            envelopes = vco.chunk_envelopes(t, data["tank"], CHUNK)
            levels = vco.chunk_means(t, data["v(vctrl)"], CHUNK)
            try:
                chunks = vco.settled_chunk(envelopes, SETTLE, MOST_CHUNKS, levels, VCTRL_SETTLE)
            except ValueError as error:
                raise ValueError(f"{name}, code {run[0]} at {run[1]:.3f} V: {error}") from None

            # figures of the last two chunks
            last = (t >= t[0] + (envelopes.size - 2) * CHUNK) & (t <= t[0] + envelopes.size * CHUNK)
            frequency = vco.tank_frequency(t[last], data["tank"][last], 0.999 * 2 * CHUNK)
            current = -np.mean(data["i(vvddvco)"][last])
            self.amplitudes.append(float(envelopes[-1]))
            self.swings.append(float(envelopes[-1] / 2))
            self.forward.append(vco.most_forward(data["v(xvco.basep)"][last], data["v(tankp)"][last],
                                                 data["v(xvco.basen)"][last], data["v(tankn)"][last]))
            self.chunks.append(chunks)
            results.append((frequency, current))

            # the next runs start from this one, with the kick scaled to its swing
            means = {node: cycle_mean(t[last], data["tank"][last], data[f"v({node})"][last]) for node in START}
            means["vctrl"] -= run[1]
            early = t <= t[0] + 0.25e-9
            scaled = kick * envelopes[-1] / (np.ptp(data["tank"][early]) / 2)
            self.settled.append((run, means, float(np.clip(scaled, 0.5 * KICK, 2 * KICK))))
        self.history += list(zip(names, runs, results, self.swings, self.forward, self.chunks))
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
        path = self.corner.folder / f"{self.label}drive.sp"
        out = f"{self.label}drive.dat"
        path.write_text(fill(DRIVE, dict(common_tokens(self.corner, self.header), **bits, CELL=cell,
                                         VCTRL=f"{vctrl:.5f}", TSTEP=f"{DRIVE_STEP:.3e}",
                                         TSTOP=f"{DRIVE_STOP:.3e}", OUT=out)))
        run_ngspice(path, path.with_suffix(".log"))
        data = read_wrdata(self.corner.folder / out)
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
    """Band and vctrl for 8.0 GHz for other benches, by a jump from the usual band and a walk."""
    bench = bench or Bench(corner, jobs)
    low, high = MARGIN, corner.vdd - MARGIN
    ends = {}

    def measure(code):
        if code not in ends:
            (f_low, _), (f_high, _) = bench.oscillate([(code, low), (code, high)])
            ends[code] = (f_low, f_high)
        return ends[code]

    # jump to the predicted code, then walk one code at a time until a band holds 8.0 GHz
    code = vco.band_estimate(USUAL_CODE, *measure(USUAL_CODE), TARGET, CODES, CODE_DROP)
    direction = 0
    for _ in CODES:
        f_low, f_high = measure(code)
        if TARGET > max(f_low, f_high):
            step = 1
        elif TARGET < min(f_low, f_high):
            step = -1
        else:
            break
        if direction == -step or code + step not in CODES:
            raise ValueError("no band reaches 8.0 GHz")
        direction = step
        code += step
    else:
        raise ValueError(f"the band walk has not ended within {len(CODES)} codes")

    # The neighbour may hold 8.0 GHz nearer the middle of the control range. It is run
    # unless the f^-2 line, through the nearest other code run, puts it clearly further off.
    position = (TARGET - f_low) / (f_high - f_low)
    neighbour = code - 1 if position < 0.5 else code + 1
    if neighbour in CODES and neighbour not in ends:
        others = [other for other in ends if other != code]
        line = CODE_DROP
        if others:
            other = min(others, key=lambda each: abs(each - code))
            line = (other, *ends[other])
        next_low, next_high = vco.band_ends(code, f_low, f_high, neighbour, line)
        next_position = (TARGET - next_low) / (next_high - next_low)
        if abs(next_position - 0.5) - abs(position - 0.5) < NEIGHBOUR_MARGIN:
            measure(neighbour)
    table_low = np.zeros(len(CODES))
    table_high = np.zeros(len(CODES))
    for each in (code, neighbour):
        if each in ends:
            table_low[each], table_high[each] = ends[each]
    band, vctrl, _, _ = search(bench, low, high, table_low, table_high)
    return band, vctrl


def nine_points(bench, band):
    """Frequency and one-side swing at nine settled points over 0.3 to 0.9 V."""
    results = bench.oscillate([(band, float(vctrl)) for vctrl in NINE])
    return [float(vctrl) for vctrl in NINE], [f for f, _ in results], list(bench.swings)


def window_point(vctrl, frequency, currents):
    """vctrl for 8.0 GHz from the nine points, with the gain across it and the current there."""
    points = list(zip(vctrl, frequency))
    position = float(np.clip(vco.secant(points, TARGET), vctrl[0], vctrl[-1]))
    sides = np.clip([position - GAIN_SPAN, position + GAIN_SPAN], vctrl[0], vctrl[-1])
    f_sides = np.interp(sides, vctrl, frequency)
    slope = vco.gain(sides[0], f_sides[0], sides[1], f_sides[1])
    return position, slope, float(np.interp(position, vctrl, currents))


# ==============================================================================
# Slow band step
# ==============================================================================

def slow_step(bench, band, vctrl):
    """Worst df/dt, delay and duration of a slow step from band to band+1 and back.

    The held run that matches band and vctrl is the 8.0 GHz point, whose swing and
    base-collector voltage are left in bench.check_swing and bench.check_forward.
    """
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
    check = 0 if band == cell else 1
    bench.check_swing, bench.check_forward = bench.swings[check], bench.forward[check]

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
    return worst, frequencies[check]


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--name", default="vco", help="run folder under build/ for a hand run")
    options = parser.parse_args()

    corner = Corner(options.name, CELLS)
    bench = Bench(corner, options.jobs)
    try:
        low, high, f_low, f_high = sweep(bench)
        overlap = vco.band_overlap(f_low, f_high)
        band, _ = vco.choose_band(CODES, low, f_low, high, f_high, TARGET)
        nine_v, nine_f, nine_swing = nine_points(bench, band)
        nine_current = [result[1] for _, _, result, *_ in bench.history[-len(NINE):]]
        vctrl, slope, current = window_point(nine_v, nine_f, nine_current)
        gains = vco.point_gains(nine_v, nine_f)
        products = np.array(nine_swing) * gains / 1e6
        spread = vco.spread_pct(products)
        (dfdt, delay, duration), f_check = slow_step(bench, band, vctrl)
    except ValueError as error:
        sys.stderr.write(f"vco bench: {error}\n")
        sys.exit(1)

    table = corner.folder / f"tuning{bench.label.replace('osc', '')}.csv"
    rows = [f"{code},{f_low[code]:.6e},{f_high[code]:.6e}" for code in CODES]
    table.write_text(f"code,f_at_{low:.2f}v,f_at_{high:.2f}v\n" + "\n".join(rows) + "\n")
    window = corner.folder / f"window{bench.label.replace('osc', '')}.csv"
    rows = [f"{v:.4f},{f:.6e},{s:.5f},{g:.5e}" for v, f, s, g in zip(nine_v, nine_f, nine_swing, gains)]
    window.write_text(f"vctrl,frequency,swing,gain band {band}\n" + "\n".join(rows) + "\n")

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

    # nine points over the window at the 8 GHz band
    for index, (swing, point_gain) in enumerate(zip(nine_swing, gains)):
        figure(f"swing_{index}_v", float(swing))
        figure(f"gain_{index}_mhz_per_v", float(point_gain / 1e6))
    figure("swing_gain_mid_mhz", float((products.max() + products.min()) / 2))
    figure("swing_gain_spread_pct", float(spread))
    figure("swing_8g_v", float(bench.check_swing))

    # saturation, judged against VBC_LIMIT
    figure("hbt_vbc_max_v", float(bench.check_forward))
    figure("hbt_vbc_margin_v", float(VBC_LIMIT - bench.check_forward))
    figure("hbt_vbc_worst_v", float(max(entry[4] for entry in bench.history)))
    # settling from the operating point (first run) and from a settled neighbour
    figure("settle_first_ns", float(bench.history[0][5] * CHUNK * 1e9))
    figure("settle_chunks_max", int(max(entry[5] for entry in bench.history[1:])))

    # ngspice's own processor time, so the figure counts core-minutes
    figure("run_minutes", float(processor_minutes()))


if __name__ == "__main__":
    main()
