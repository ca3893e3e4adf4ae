#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_bench.py   loaded oscillator range, band overlap and 8 GHz point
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
TARGET = 8.0e9
MARGIN = 0.2
STEP = 2.5e-12
GAIN_SPAN = 0.1

# First guess of the gain, for the run that places vctrl in the 8.0 GHz band. The
# secant through that run and the band's check run replaces it.
GUESS_GAIN = 350e6
LEAST_GUESS = 0.05

# A run has settled once its envelope moves less than SETTLE, and vctrl less than
# VCTRL_SETTLE (0.2 MHz at the steepest gain), from one chunk of four cycles to the next.
CHUNK = 0.5e-9
SETTLE = 0.0015
VCTRL_SETTLE = 0.5e-3
MOST_CHUNKS = 40

# The end runs, which only name the code of the check run, stop after BAND_CHUNKS chunks
# with the frequency taken over all but the first. Started from rest and from each other
# they read 4 to 24 MHz off their settled frequency at tt (94 MHz between bands), and a
# check run as short read 33 MHz low at fast, so the check run settles.
BAND_CHUNKS = 3

# After band-finding runs, a centre run more than CENTRE_ERROR from 8.0 GHz is moved by
# secants through settled runs, at most CENTRE_STEPS times, because the first settled
# run read 1.5 to 2.3 MHz low at tt while its envelope had passed the settling test.
CENTRE_ERROR = 2e6
CENTRE_STEPS = 3

# The gain after band-finding runs takes a run on each side of the centre, at least
# GAIN_LEAST from it, because the band bends. At slow (sample 1) the 50 mV below and above
# the centre gave 316 and 390 MHz/V.
GAIN_LEAST = 0.02

# The kick that starts the tank, and the bias nodes that start at a settled run's
# means, with the parameter of each in vco.sp.
KICK = 0.025
START = {"xvco.vbias": "s_vbias", "ib_vco": "s_ib", "xvco.tail": "s_tail",
         "xvco.basep": "s_basep", "xvco.basen": "s_basen", "vctrl": "s_vctrl"}

# slow step drive for the model bench, times in seconds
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


def fixed_commands(name, chunks):
    """Transient of a fixed count of chunks, then its table."""
    return [
        f"tran {STEP:.3e} {CHUNK * chunks:.4e} 0 {STEP:.3e}",
        "let tank = v(tankp) - v(tankn)",
        f"wrdata {name}.dat tank v(tankp) v(tankn) " + " ".join(f"v({node})" for node in START) + " i(vvddvco)",
        "destroy all",
        "delete all",
    ]


def band_frequency(t, tank, chunks):
    """Frequency of a band-finding run of `chunks` chunks over all of them but the first.

    A tank whose last chunk swings less than half its first is dying, and gives no
    usable frequency.
    """
    if chunks < 2:
        raise ValueError("a band-finding run needs at least two chunks")
    envelopes = vco.chunk_envelopes(t, tank, CHUNK)
    if envelopes.size != chunks:
        raise ValueError(f"the band-finding run holds {envelopes.size} chunks, not {chunks}")
    if not envelopes[-1] >= 0.5 * envelopes[0]:
        raise ValueError(f"the tank dies out: {envelopes[0]:.3f} V to {envelopes[-1]:.3f} V over the run")
    frequency = vco.tank_frequency(t, tank, 0.999 * (chunks - 1) * CHUNK)
    return float(frequency), envelopes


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

    Runs given a count of chunks stop there unsettled, and their frequency serves only
    to choose the band. Until a run has settled, the next run starts from the nearest
    of them, because in sample 1 at tt a first settled run took 17 chunks from a short
    run and 22 from the operating point.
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
        self.unsettled = []
        self.frequencies = []

    def start(self, run):
        """Kick and bias-node means of the settled run nearest to this one, or None.

        Nearest is first in vctrl, which moves the tail node most, then in code. With
        no run settled, the nearest band-finding run stands in.
        """
        pool = self.settled or self.unsettled
        if not pool:
            return None
        code, vctrl = run[0], run[1]
        hold = run[2] if len(run) > 2 else None

        def distance(entry):
            other, means, _ = entry
            held = other[2] if len(other) > 2 else None
            return (round(abs(other[1] - vctrl), 3), held != hold, abs(other[0] - code))
        _, means, kick = min(pool, key=distance)
        return dict(means, vctrl=vctrl + means["vctrl"]), kick

    def oscillate(self, runs, hold=None, chunks=None):
        """Frequency and mean vddvco current of each (code, vctrl[, gate, gateb]) run.

        The runs go in groups of `jobs`, so each starts from the nearest run already
        settled. With none settled yet, the first run goes alone from the operating point.
        With chunks, each run lasts that many chunks and is not settled.
        """
        runs = [tuple(run) for run in runs]
        groups = []
        rest = list(runs)
        if not self.settled and chunks is None:
            groups.append(rest[:1])
            rest = rest[1:]
        groups += [rest[index:index + self.jobs] for index in range(0, len(rest), self.jobs)]
        results, amplitudes, swings, forward, chunks_taken = [], [], [], [], []
        for group in groups:
            results += self.group(group, hold, chunks)
            amplitudes += self.amplitudes
            swings += self.swings
            forward += self.forward
            chunks_taken += self.chunks
        self.amplitudes, self.swings, self.forward, self.chunks = amplitudes, swings, forward, chunks_taken
        return results

    def group(self, runs, hold, chunks=None):
        """One deck a run, all at once."""
        vdd = self.corner.vdd
        names = []
        kicks = []
        warm = bool(self.settled)
        decks = []
        holds = ""
        if hold is not None:
            holds = f"vhold xvco.gate{hold} 0 0\nvholdb xvco.gateb{hold} 0 0"
        if self.tank_load:
            holds += f"\ncloadedp tankp vss {self.tank_load:.4e}\ncloadedn tankn vss {self.tank_load:.4e}"
        initial = ".ic " + " ".join(f"v({node})={{{parameter}}}" for node, parameter in START.items())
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
            commands += settle_commands(name) if chunks is None else fixed_commands(name, chunks)
            path = self.corner.folder / f"{name}.sp"
            path.write_text(fill(OSCILLATOR, dict(common_tokens(self.corner, self.header), HOLD=holds,
                                                  START="" if start is None else initial,
                                                  RUNS="\n".join(commands))))
            decks.append(path)
        with ThreadPoolExecutor(self.jobs) as pool:
            list(pool.map(lambda path: run_ngspice(path, path.with_suffix(".log")), decks))

        results = []
        self.amplitudes, self.swings, self.forward, self.chunks = [], [], [], []
        for name, run, kick in zip(names, runs, kicks):
            data = read_wrdata(self.corner.folder / f"{name}.dat")
            t = data["time"]
            if chunks is not None:
                try:
                    frequency, envelopes = band_frequency(t, data["tank"], chunks)
                except ValueError as error:
                    raise ValueError(f"{name}, code {run[0]} at {run[1]:.3f} V: {error}") from None
                current = -np.mean(data["i(vvddvco)"][t >= t[-1] - (chunks - 1) * CHUNK])
                self.amplitudes.append(float(envelopes[-1]))
                self.swings.append(float(envelopes[-1] / 2))
                self.forward.append(vco.most_forward(data["v(xvco.basep)"], data["v(tankp)"],
                                                     data["v(xvco.basen)"], data["v(tankn)"]))
                self.chunks.append(chunks)
                results.append((frequency, current))
                self.unsettled.append((run, self.means(t, data, run, t >= t[-1] - (chunks - 1) * CHUNK),
                                       self.scaled_kick(kick, t, data["tank"], envelopes)))
                continue

            envelopes = vco.chunk_envelopes(t, data["tank"], CHUNK)
            levels = vco.chunk_means(t, data["v(vctrl)"], CHUNK)
            try:
                settled = vco.settled_chunk(envelopes, SETTLE, MOST_CHUNKS, levels, VCTRL_SETTLE)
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
            self.chunks.append(settled)
            results.append((frequency, current))

            # the next runs start from this one, with the kick scaled to its swing
            self.settled.append((run, self.means(t, data, run, last), self.scaled_kick(kick, t, data["tank"], envelopes)))
            self.frequencies.append((run, frequency, warm))
        self.history += list(zip(names, runs, results, self.swings, self.forward, self.chunks))
        return results

    def settled_points(self, code, warm=False):
        """(vctrl, frequency) of every settled run of `code` with no gate held.

        With warm, only the runs that started from a settled run. The first settled run
        after band-finding runs passes the envelope test with its frequency still drifting,
        1.5 to 2.3 MHz low in sample 1 at tt, so a gain must not rest on it.
        """
        return [(run[1], frequency) for run, frequency, started in self.frequencies
                if run[0] == code and len(run) == 2 and (started or not warm)]

    @staticmethod
    def means(t, data, run, window):
        """Bias-node means over the window's whole tank cycles, vctrl as its offset from the run's."""
        means = {node: cycle_mean(t[window], data["tank"][window], data[f"v({node})"][window]) for node in START}
        means["vctrl"] -= run[1]
        return means

    @staticmethod
    def scaled_kick(kick, t, tank, envelopes):
        """Kick that gives a run's last swing, from the swing that `kick` gave at its start."""
        early = t <= t[0] + 0.25e-9
        scaled = kick * envelopes[-1] / (np.ptp(tank[early]) / 2)
        return float(np.clip(scaled, 0.5 * KICK, 2 * KICK))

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
# Range and overlap
# ==============================================================================

def sweep(bench):
    low, high = MARGIN, bench.corner.vdd - MARGIN
    runs = [(code, vctrl) for code in CODES for vctrl in (low, high)]
    found = frequencies(bench, runs)
    return low, high, np.array(found[0::2]), np.array(found[1::2])


def frequencies(bench, runs, chunks=None):
    """Frequency of each run, or ValueError for a missing or unusable result.

    With chunks, the runs are band-finding runs of that many chunks.
    """
    runs = list(runs)
    results = list(bench.oscillate(runs) if chunks is None else bench.oscillate(runs, chunks=chunks))
    if len(results) != len(runs):
        raise ValueError(f"{len(runs)} oscillator runs gave {len(results)} results")
    found = []
    for run, result in zip(runs, results):
        try:
            frequency = float(result[0])
        except (TypeError, ValueError, IndexError):
            raise ValueError(f"code {run[0]} at {run[1]:.3f} V gave no frequency: {result!r}") from None
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"code {run[0]} at {run[1]:.3f} V gave {frequency!r} Hz")
        found.append(frequency)
    return found


# ==============================================================================
# 8 GHz point
# ==============================================================================

def find_8ghz(corner, jobs=1, bench=None, band_chunks=None):
    """Band and vctrl for 8.0 GHz, from the f^-2 line of the bank and one check run.

    Both end codes are run at the middle of the control range, and the line through
    them names the band. A run of that band checks it, and only where 8.0 GHz lies
    more than half a code from the check does the search walk one code at a time.
    A run off the middle then places vctrl by the secant. With band_chunks, the two end
    runs last that many chunks unsettled, so they only name the code of the check run,
    and every run that chooses the band or places vctrl settles as without.
    """
    bench = bench or Bench(corner, jobs)
    low, high = MARGIN, corner.vdd - MARGIN
    middle = (low + high) / 2
    found = {}
    ends = (CODES[0], CODES[-1])
    short = set(ends) if band_chunks is not None else set()

    def offset(code):
        if code not in found or code in short:
            found[code], = frequencies(bench, [(code, middle)])
            short.discard(code)
        return vco.code_offset(code, found[code], TARGET, line)

    # line through both ends of the bank
    found.update(zip(ends, frequencies(bench, [(code, middle) for code in ends], band_chunks)))
    line = vco.inverse_square_line(*((code, found[code]) for code in ends))

    # check run, and a walk only where the line missed
    code = vco.line_band(line, TARGET, CODES)
    previous = None
    while abs(offset(code)) > 0.5:
        nearer = code + (1 if offset(code) > 0 else -1)
        if nearer not in CODES:
            break
        if nearer == previous:
            code = min(code, nearer, key=lambda each: abs(offset(each)))
            break
        previous, code = code, nearer

    # vctrl from the check run and one run toward 8.0 GHz
    move = (TARGET - found[code]) / GUESS_GAIN
    if abs(move) < LEAST_GUESS:
        move = LEAST_GUESS if move >= 0 else -LEAST_GUESS
    guess = float(np.clip(middle + move, low, high))
    f_guess, = frequencies(bench, [(code, guess)])
    vctrl = vco.secant([(middle, found[code]), (guess, f_guess)], TARGET)
    if not low <= vctrl <= high:
        raise ValueError(f"no band reaches 8.0 GHz inside {low:.2f} to {high:.2f} V: "
                         f"band {code} needs {vctrl:.3f} V")
    return code, float(vctrl)


def settled_centre(bench, band, vctrl, gain=True):
    """Settled centre run at the band's 8.0 GHz point after a search with band-finding runs.

    A centre more than CENTRE_ERROR from 8.0 GHz is moved by secants through the band's
    settled runs, those that started from a settled run once there are two, and fails
    after CENTRE_STEPS. The gain runs between a run below and a run above the centre,
    each GAIN_LEAST to GAIN_SPAN from it and started from a settled run, and a side
    without one gets a run GAIN_SPAN / 2 from the centre. Returns vctrl, frequency,
    one-side swing, gain (None without gain) and the span in vctrl of the two gain runs.
    """
    corner = bench.corner
    frequency, = frequencies(bench, [(band, vctrl)])
    swing = bench.amplitudes[0] / 2
    for step in range(CENTRE_STEPS + 1):
        if abs(frequency - TARGET) <= CENTRE_ERROR:
            break
        if step == CENTRE_STEPS:
            raise ValueError(f"band {band} at {vctrl:.4f} V is still {(frequency - TARGET) * 1e-6:+.2f} MHz "
                             f"from 8.0 GHz after {CENTRE_STEPS} secant steps")
        warm = bench.settled_points(band, warm=True)
        vctrl = float(vco.secant(warm if len(warm) >= 2 else bench.settled_points(band), TARGET))
        if not MARGIN <= vctrl <= corner.vdd - MARGIN:
            raise ValueError(f"band {band} needs {vctrl:.3f} V for 8.0 GHz, outside the control range")
        frequency, = frequencies(bench, [(band, vctrl)])
        swing = bench.amplitudes[0] / 2
    if not gain:
        return vctrl, frequency, swing, None, None

    # a side without a run 20 to 100 mV from the centre gets the run of the full fit's pair
    warm = bench.settled_points(band, warm=True)
    missing = [side for side in (-1.0, 1.0)
               if not any(GAIN_LEAST <= side * (level - vctrl) <= GAIN_SPAN for level, _ in warm)]
    if missing:
        frequencies(bench, [(band, vctrl + side * GAIN_SPAN / 2) for side in missing])
    slope, span = vco.flanking_gain(bench.settled_points(band, warm=True), vctrl, GAIN_LEAST, GAIN_SPAN)
    return vctrl, frequency, swing, slope, span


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
    except ValueError as error:
        sys.stderr.write(f"vco bench: {error}\n")
        sys.exit(1)

    table = corner.folder / f"tuning{bench.label.replace('osc', '')}.csv"
    rows = [f"{code},{f_low[code]:.6e},{f_high[code]:.6e}" for code in CODES]
    table.write_text(f"code,f_at_{low:.2f}v,f_at_{high:.2f}v\n" + "\n".join(rows) + "\n")

    figure("fmin_ghz", float(min(f_low[0], f_high[0]) / 1e9))
    figure("fmax_ghz", float(max(f_low[-1], f_high[-1]) / 1e9))
    figure("overlap_pct", float(overlap))

    # saturation and settling over the band-end runs
    figure("hbt_vbc_worst_v", float(max(entry[4] for entry in bench.history)))
    figure("settle_first_ns", float(bench.history[0][5] * CHUNK * 1e9))
    figure("settle_chunks_max", int(max(entry[5] for entry in bench.history[1:])))
    figure("runs", int(bench.count))

    # ngspice's own processor time, so the figure counts core-minutes
    figure("core_minutes", float(processor_minutes()))


if __name__ == "__main__":
    main()
