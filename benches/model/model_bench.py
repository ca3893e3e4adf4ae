#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   block fits at one corner and the numpy loop
# ------------------------------------------------------------------------------
import copy
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import KIT, ROOT, STDCELLS, Corner, figure, fill, run_ngspice  # noqa: E402
from benches.fits import lock_search  # noqa: E402
from benches.model import oscillator_noise  # noqa: E402
from benches.vco import vco_bench  # noqa: E402
from meas import vco  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402
from model import loop, params  # noqa: E402

CELLS = ["coil", "vco", "sspd", "loop_filter", "ref_buffer", "dll_delay", "bias",
         "cml_buffer", "cml_div16", "cmos_div2", "pfd", "fll_pump", "window_comp"]
SAMPLER = ROOT / "benches/model/sampler.sp"
HELPER = ROOT / "benches/model/helper.sp"
RELEASE = ROOT / "benches/model/release.sp"
WINDOW = ROOT / "benches/model/window.sp"

# ==============================================================================
# Settings
# ==============================================================================
JOBS          = 2
REF_PERIOD    = 4e-9
RATIO         = 32
TARGET        = RATIO / REF_PERIOD
DUTIES        = (45, 50, 55)
CURVE         = np.linspace(0.3, 0.9, params.CURVE_POINTS)
TEMPERATURES  = (-40.0, 125.0)
TEMP_SPAN     = 0.05

# The band table's law is a quadratic in the code through f^-2. Against a table of
# 32 runs it misses by far less than the 31 MHz that one count of the band search
# resolves, and a miss above LAW_MISS at a code run sends the walk on to every code.
LAW_DEGREE    = 2
LAW_MISS      = 3e6

# Sampler runs integrate pump A's charge over the second reference period. The
# first starts with the hold nodes at their DC level and gives 0.71 of the settled
# gain at slow, 0.93 at tt and 1.06 at fast, while the second gives 0.94 at slow.
FIRST_EDGE    = 1e-9
CHARGE_FROM   = FIRST_EDGE + REF_PERIOD
CHARGE_TO     = FIRST_EDGE + 2 * REF_PERIOD
PHASE_LAG     = 3e-12
SAMPLER_STEP  = 2.5e-12
VDLL_SPAN     = 0.1
VDLL_CENTRE   = 0.6

# pump A's transfer curve at 50% duty: tank phases behind the stable point
# (rad), besides the two runs of the gain, with one run at pi for both ends
CURVE_PHASES  = (-2.2, -1.2, -0.5, 0.5, 1.2, 2.2, np.pi)

# pulse A's width servo, where sspd has one, settles from its guess on a still tank
SERVO_GUESS   = 0.55
SERVO_CYCLES  = 25
SERVO_RUNS    = 4
SERVO_STEP    = 20e-12
SERVO_DRIFT   = 2e-3

# Pump A's current is read while pulse A is high in the second reference period,
# between these times before its fall, after the kick at its start has settled.
PLATEAU       = (0.25e-9, 0.1e-9)

# helper runs, the second reference period integrated
FLL_LAGS      = (-900e-12, -600e-12, 600e-12, 900e-12)
HELPER_STEP   = 4e-12
RAMP_TIME     = 10e-6
RAMP_STEP     = 5e-9
AC_START      = 1e4
AC_STOP       = 2e9

# Divider releases, each two tank periods later against ref_in, over one period
# of the CML divider's output. The earliest fb gives fb_release_delay, and the
# model adds the wait for that output's next rising edge.
RELEASES      = 8
OUTPUT_PERIOD = 16
RELEASE_EVERY = 5 * REF_PERIOD
RELEASE_TANK  = TARGET * (1 + 2 / (TARGET * RELEASE_EVERY))
# 3 ps: steps of 4 ps fell into step with ref_in's edges at slow and stopped the deck
RELEASE_STEP  = 3e-12

# phase_far from the FLL pump's ramp, or its design value while the pump has no such output
PHASE_FAR_DESIGN = 1e-9
FAR_LAG       = 1.5e-9
FAR_RUN = """* phase_far threshold from the ramp behind a one-sided pulse longer than it
alterparam fb_lag = @LAG@
reset
tran @TSTEP@ @FAR_STOP@ 0 @TSTEP@
meas tran either_rise when v(xfll.either)=@HALF@ rise=1 td=@SECOND@
meas tran either_fall when v(xfll.either)=@HALF@ fall=1 td=$&either_rise
meas tran far_rise when v(xfll.far)=@HALF@ rise=1 td=$&either_rise
echo RESULT far $&either_rise $&either_fall $&far_rise"""

# The flag gate's output falls a fixed delay into an exclusive pulse that lasts,
# and that delay plus the pulse's shortfall against the lag starts a search for
# the fll_active threshold after the pump's runs. The gate's output is slow, so
# the catch flip-flop is reset only some tens of ps beyond the start (64 ps fb
# late and 50 ps fb early at tt), and the bracket is halved on the flip-flop.
# The flip-flop is read up to just before the ref_in fall sets it again, because
# at slow the up pulse starts 0.59 ns after the ref_in edge.
FLAG_SPAN     = 128e-12
FLAG_HALVINGS = 5
FLAG_RUN = """* side @SIDE@, pump charge and flag gate timing at each lag
foreach lag @LAGS@
  alterparam fb_lag = $lag
  reset
  tran @TSTEP@ @TSTOP@ 0 @TSTEP@
  meas tran charge integ i(vvcp) from=@FROM@ to=@TO@
  echo RESULT fll_charge $lag $&charge
  meas tran only_rise when v(@ONLY@)=@HALF@ rise=1 td=@FROM@
  meas tran only_fall when v(@ONLY@)=@HALF@ fall=1 td=$&only_rise
  meas tran gate_fall when v(xfll.active_b)=@HALF@ fall=1 td=$&only_rise
  echo RESULT fll_flag_gate $lag $&only_rise $&only_fall $&gate_fall
  let start = abs($lag) - (only_fall - only_rise) + (gate_fall - only_rise)
  set low = $&start
end
echo RESULT fll_flag_start @SIDE@ $low
let high = $low + @SPAN@
set high = $&high
repeat @HALVINGS@
  let middle = ($low + $high)/2
  set middle = $&middle
  let trial = @SIDE@*$middle
  alterparam fb_lag = $&trial
  reset
  tran @TSTEP@ @FLAG_STOP@ 0 @TSTEP@
  meas tran quiet min v(xfll.activequiet) from=@FLAG_FROM@ to=@FLAG_STOP@
  let beyond = quiet lt @HALF@
  let low = beyond*$low + (1 - beyond)*$middle
  let high = beyond*$middle + (1 - beyond)*$high
  set low = $&low
  set high = $&high
end
echo RESULT fll_flag @SIDE@ $low $high"""

# The model's own slow step up from the 8.0 GHz point, sampled every 0.2 us for
# 40 us. Its slips are not read, because the band above can lie wholly above 8.0
# GHz (8.026 GHz at its low end at tt).
SLOW_CYCLES   = 10000
SLOW_INTERVAL = 50

# shares of the slow step at which its curve is sampled
SLOW_SHARES = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.995)


# ==============================================================================
# Corner variants and decks
# ==============================================================================

def variant(corner, name, temp=None):
    """The corner in its own subfolder, optionally at another temperature."""
    other = copy.copy(corner)
    other.folder = corner.folder / name
    other.folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", other.folder / ".spiceinit")
    if temp is not None:
        header = re.sub(r"(?im)^\s*\.temp\b.*$", "", corner.header_text)
        header = re.sub(r"(?i)\btemp\s*=\s*[-+0-9.eE]+", "", header)
        other.header = other.folder / "header.spice"
        other.header.write_text(header + f".temp {temp:g}\n")
        other.header_text = other.header.read_text()
        other.temp = temp
    return other


def cells_text(corner):
    return f'.include "{STDCELLS}"\n{corner.netlist_text.strip()}'


def subcircuit(corner, cell):
    """Port names and body of a cell, from the corner's netlist or a netlist that it includes.

    signoff writes a drawn cell's extraction into the corner's netlist itself, and
    the first definition is the one that ngspice keeps.
    """
    paths = re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', corner.netlist_text)
    for text in [corner.netlist_text] + [Path(path).read_text() for path in paths]:
        match = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
        if match:
            body = text[match.end():text.find(".ends", match.end())]
            return match.group(1).replace("\n+", " ").split(), body
    raise ValueError(f"no subcircuit {cell} in the corner's netlists")


def subcircuit_ports(corner, cell):
    return subcircuit(corner, cell)[0]


def instance(corner, name, cell, nodes):
    """An instance line that connects every port by name, or fails on an unknown port."""
    ports = subcircuit_ports(corner, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ValueError(f"{cell} has ports {missing} that the bench does not drive")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


def results(text):
    """RESULT lines of an ngspice log, as name -> list of numbers."""
    found = {}
    for line in text.splitlines():
        if line.startswith("RESULT "):
            fields = line.split()[1:]
            try:
                found.setdefault(fields[0], []).append([float(field) for field in fields[1:]])
            except ValueError:
                raise ValueError(f"unreadable result line: {line!r}") from None
    return found


def one(found, name, count=1):
    rows = found.get(name)
    if not rows or len(rows) != 1 or len(rows[0]) != count or not np.all(np.isfinite(rows[0])):
        raise ValueError(f"result {name} missing or malformed: {rows}")
    return rows[0] if count > 1 else rows[0][0]


def simulate(corner, template, tokens, name):
    tokens = dict(tokens, HEADER=f'.include "{corner.header}"', CELLS=cells_text(corner))
    path = corner.folder / f"{name}.sp"
    path.write_text(fill(template, tokens))
    return run_ngspice(path, corner.folder / f"{name}.log")


# ==============================================================================
# Oscillator
# ==============================================================================

def measure_ends(bench, codes, ends):
    """Both band ends of each code not yet in ends, added to it."""
    low, high = vco_bench.MARGIN, bench.corner.vdd - vco_bench.MARGIN
    codes = [code for code in dict.fromkeys(codes) if code not in ends]
    runs = [(code, vctrl) for code in codes for vctrl in (low, high)]
    found = [frequency for frequency, _ in bench.oscillate(runs)]
    for index, code in enumerate(codes):
        ends[code] = (found[2 * index], found[2 * index + 1])


def law_table(ends, codes=vco_bench.CODES, degree=LAW_DEGREE):
    """Both ends of every code, as run where run and from the bank's f^-2 law elsewhere.

    Each code takes a unit of capacitance off the tank, so f^-2 falls about linearly
    with the code, and the switches' own capacitance bends the line a little. A
    polynomial in the code is fitted to f^-2 of the runs by least squares, of
    `degree` or one below the count of codes run. Returns f_low, f_high and the
    law's largest miss at a code run, in Hz.
    """
    codes = list(codes)
    measured = sorted(code for code in ends if code in codes)
    if len(measured) < 2:
        raise ValueError("the band law needs the ends of two codes")
    values = np.array([ends[code] for code in measured], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"band ends must be positive and finite: {ends}")
    order = min(degree, len(measured) - 1)
    tables, miss = [], 0.0
    for side in range(2):
        fit = np.polyfit(measured, values[:, side] ** -2.0, order)
        predicted = np.polyval(fit, codes)
        if np.any(predicted <= 0):
            raise ValueError("the band law leaves no frequency at some code")
        table = predicted ** -0.5
        miss = max(miss, float(np.max(np.abs(table[[codes.index(code) for code in measured]] - values[:, side]))))
        for code, value in zip(measured, values[:, side]):
            table[codes.index(code)] = value
        tables.append(table)
    return tables[0], tables[1], miss


def band_table(bench):
    """Band ends of every code, and the codes run, from a walk up the bank and its law.

    The walk runs both ends of one code at a time, each from the last code's run at
    the same vctrl, and stops at the first code above the band chosen for 8.0 GHz
    that lies wholly above it, since no higher code can then hold 8.0 GHz. The codes
    above come from the bank's law. A jump of several codes is never taken, because
    such a run passes the oscillator bench's settling test up to 5 MHz off at tt.
    Where the law misses a run by more than LAW_MISS, the walk goes on to the last code.
    """
    low, high = vco_bench.MARGIN, bench.corner.vdd - vco_bench.MARGIN
    codes = list(vco_bench.CODES)
    ends = {}
    for code in codes:
        measure_ends(bench, [code], ends)
        if len(ends) < 2:
            continue
        f_low, f_high, miss = law_table(ends, codes)
        run = sorted(ends)
        try:
            band, _ = vco.choose_band(run, low, [ends[each][0] for each in run],
                                      high, [ends[each][1] for each in run], TARGET)
        except ValueError:
            continue
        if code > band and min(ends[code]) > TARGET and miss <= LAW_MISS:
            return low, high, f_low, f_high, run, miss
    if len(ends) != len(codes):
        raise ValueError("the band walk ended before the last code")
    f_low, f_high, miss = law_table(ends, codes)
    return low, high, f_low, f_high, sorted(ends), miss


def seeded(corner, name, bench):
    """A one-worker bench in its own folder whose first run starts from bench's settled runs."""
    other = vco_bench.Bench(variant(corner, name))
    other.settled = list(bench.settled)
    return other


def swings(bench):
    """One-side peak swing of each run of the last oscillate() call."""
    found = getattr(bench, "swings", None)
    return np.array(found) if found else np.array(bench.amplitudes) / 2


def nine_points(bench, band):
    found = [frequency for frequency, _ in bench.oscillate([(band, float(v)) for v in CURVE])]
    return np.array(found), swings(bench)


def crossing_voltage(voltages, frequencies, target=TARGET):
    """Control voltage at target on a measured curve, linear between the straddling points."""
    for index in range(len(voltages) - 1):
        f1, f2 = frequencies[index], frequencies[index + 1]
        if min(f1, f2) <= target <= max(f1, f2) and f1 != f2:
            v1, v2 = voltages[index], voltages[index + 1]
            return v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    raise ValueError(f"the curve does not reach {target:g} Hz")


def temperature_point(corner, band, vctrl, temp):
    """Frequency, gain and swing at vctrl on one band at `temp`, from two runs across it."""
    bench = vco_bench.Bench(variant(corner, f"osc_{temp:+.0f}c", temp))
    sides = [vctrl - TEMP_SPAN, vctrl + TEMP_SPAN]
    (f_minus, _), (f_plus, _) = bench.oscillate([(band, v) for v in sides])
    return (f_minus + f_plus) / 2, vco.gain(sides[0], f_minus, sides[1], f_plus), float(np.mean(swings(bench)))


def slow_curve(bench, band, vctrl):
    """Share of a slow band step against time after band_slow steps up, and after the step back."""
    vdd = bench.corner.vdd
    code = min(band, max(vco_bench.CODES) - 1)
    cell = code + 1
    t, gate, gateb = bench.drive(code, cell, vctrl)

    up = (t >= vco_bench.STEP_AT) & (t < vco_bench.STEP_BACK)
    order = np.argsort(gate[up])
    levels = [0.0, vdd] + [fraction * vdd for fraction in vco_bench.COARSE]
    runs = [(code, vctrl, level, float(np.interp(level, gate[up][order], gateb[up][order])))
            for level in levels]
    frequencies = [frequency for frequency, _ in bench.oscillate(runs, hold=cell)]
    levels, frequencies = np.array(levels), np.array(frequencies)
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]

    curves = {}
    for direction, start, stop in (("up", vco_bench.STEP_AT, vco_bench.STEP_BACK),
                                   ("down", vco_bench.STEP_BACK, vco_bench.DRIVE_STOP)):
        inside = (t >= start) & (t <= stop)
        curves[direction] = step_shares(t[inside] - start, np.interp(gate[inside], levels, frequencies))
    return curves


def step_shares(times, frequency):
    """Times at which a frequency step first reaches each of SLOW_SHARES, and the end.

    The share runs from the first sample to the last and is made monotonic, so a
    ripple never steps back. The step must have settled within 2% over its last tenth.
    """
    times = np.asarray(times, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if times.shape != frequency.shape or times.size < 3 or np.any(np.diff(times) <= 0):
        raise ValueError("a step needs rising times and one frequency each")
    move = frequency[-1] - frequency[0]
    if move == 0 or not np.isfinite(move):
        raise ValueError("the step does not move the frequency")
    share = (frequency - frequency[0]) / move
    tail = times >= times[-1] - 0.1 * (times[-1] - times[0])
    if np.ptp(share[tail]) > 0.02:
        raise ValueError("the step has not settled by the end of the run")
    share = np.clip(np.maximum.accumulate(share), 0, 1)

    # first crossing of each share, linear inside the sample step
    crossings = []
    for level in SLOW_SHARES:
        index = int(np.argmax(share >= level))
        if index == 0:
            crossings.append(times[0])
            continue
        fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
        crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    if crossings[-1] >= times[-1]:
        raise ValueError("the step reaches its last share only at the end of the run")
    return np.array(crossings + [times[-1]]), np.array(list(SLOW_SHARES) + [1.0])


def temperature_fits(corner, band, vctrl):
    (f_cold, gain_cold, swing_cold), (f_hot, gain_hot, swing_hot) = [
        temperature_point(corner, band, vctrl, temp) for temp in TEMPERATURES]
    return {"osc_tc": (f_hot - f_cold) / (TEMPERATURES[1] - TEMPERATURES[0]),
            "osc_gain_cold": gain_cold, "osc_gain_hot": gain_hot,
            "osc_swing_cold": swing_cold, "osc_swing_hot": swing_hot}


# ==============================================================================
# Sampler A, pump A and SSDLL
# ==============================================================================

class Sampler:
    """Runs of sampler A and pump A, each a duty, a tank offset after the ref_in edge and a length."""

    def __init__(self, corner, swing, vctrl):
        self.corner = variant(corner, "sampler")
        self.count = 0
        self.swing = swing
        half = corner.vdd / 2
        self.tokens = {
            "VDLL": f"{VDLL_CENTRE:.3f}", "TEDGE": f"{FIRST_EDGE:.4g}", "PERIOD": f"{REF_PERIOD:.4g}",
            "SWING": f"{swing:.5f}", "FREQUENCY": f"{TARGET:.6e}", "VCP": f"{vctrl:.4f}", "SERVO": "",
        }
        self.servo = None
        if re.search(r"\bvw\b", subcircuit(corner, "sspd")[1]):
            self.servo = self.settle()
        self.edges = [("ref_rise", "v(ref)", "rise"), ("ref_in_rise", "v(ref_in)", "rise"),
                      ("pulse_rise", "v(xsspd.pulse_a)", "rise"), ("pulse_fall", "v(xsspd.pulse_a)", "fall"),
                      ("ref_in_fall", "v(ref_in)", "fall"), ("ref_fall", "v(ref)", "fall")]
        # the ramp's own end, where sspd has one, against ref_in's fall at the guard gate
        self.guarded = bool(re.search(r"\blate\b", subcircuit(corner, "sspd")[1]))
        if self.guarded:
            self.edges.append(("late_rise", "v(xsspd.late)", "rise"))
        self.half = half

    def settle(self):
        """Settled level of pulse A's width servo, from its guess in runs of SERVO_CYCLES.

        The tank is still for this run, so the step can follow the reference edges. A
        servo that starts far from its level takes more than one run, so each run starts
        where the last ended, SERVO_RUNS at most.
        """
        stop = FIRST_EDGE + SERVO_CYCLES * REF_PERIOD
        last = (stop - REF_PERIOD, stop)
        earlier = (stop - 6 * REF_PERIOD, stop - 5 * REF_PERIOD)
        lines = ["alterparam swing = 0", "reset",
                 f"tran {SERVO_STEP:.3e} {stop:.4e} 0 {SERVO_STEP:.3e}",
                 f"meas tran servo_end avg v(xsspd.vw) from={last[0]:.4e} to={last[1]:.4e}",
                 f"meas tran servo_before avg v(xsspd.vw) from={earlier[0]:.4e} to={earlier[1]:.4e}",
                 "echo RESULT servo $&servo_end $&servo_before"]
        level = SERVO_GUESS
        for _ in range(SERVO_RUNS):
            self.count += 1
            tokens = dict(self.tokens, SERVO=f".ic v(xsspd.vw)={level:.5f}", RUNS="\n".join(lines))
            end, before = one(results(simulate(self.corner, SAMPLER, tokens, f"sampler{self.count}")), "servo", 2)
            level = end
            if abs(end - before) <= SERVO_DRIFT:
                break
        else:
            raise ValueError(f"pulse A's width servo still moves {abs(end - before) * 1e3:.1f} mV "
                             f"over five cycles after {SERVO_RUNS} runs of {SERVO_CYCLES}")
        self.tokens["SERVO"] = f".ic v(xsspd.vw)={end:.5f}"
        return end

    def reached(self, duty, stop):
        """Edges that a run of this length shows: the two reference rises, pulse A, the falls."""
        names = ["ref_rise", "ref_in_rise"]
        if stop >= FIRST_EDGE + 1.5e-9:
            names += ["pulse_rise"]
        if stop >= FIRST_EDGE + duty / 100 * REF_PERIOD + 0.6e-9:
            names += ["pulse_fall", "ref_in_fall", "ref_fall"] + (["late_rise"] if self.guarded else [])
        return names

    def simulate(self, runs):
        """Charge into vcp over the second reference period and the edge times of each run.

        A run's ref_in edges come `offset` before the tank's crossings at FIRST_EDGE and
        after, so its stop, charge window and edge search move back by the offset.
        """
        self.count += 1
        lines = []
        for index, (duty, offset, stop, vdll) in enumerate(runs):
            lines += [f"alterparam swing = {self.swing:.5f}",
                      f"alterparam duty = {duty / 100:.4f}", f"alterparam offset = {offset:.6e}",
                      f"alterparam vdll_level = {vdll:.4f}", "reset",
                      f"tran {SAMPLER_STEP:.3e} {stop - offset:.6e} 0 {SAMPLER_STEP:.3e}"]
            if stop >= CHARGE_TO:
                lines += [f"meas tran charge integ i(vvcp) from={CHARGE_FROM - offset:.6e} "
                          f"to={CHARGE_TO - offset:.6e}",
                          f"echo RESULT charge_{index} $&charge",
                          f"meas tran held_fall when v(xsspd.pulse_a)={self.half:.4f} fall=LAST",
                          f"let plateau_from = held_fall - {PLATEAU[0]:.4e}",
                          f"let plateau_to = held_fall - {PLATEAU[1]:.4e}",
                          "meas tran plateau avg i(vvcp) from=$&plateau_from to=$&plateau_to",
                          "let held_difference = v(xsspd.hold_ap) - v(xsspd.hold_an)",
                          "meas tran held avg held_difference from=$&plateau_from to=$&plateau_to",
                          f"echo RESULT plateau_{index} $&plateau $&held"]
            measured = self.reached(duty, stop)
            for name, node, sense in self.edges:
                if name in measured:
                    lines.append(f"meas tran {name} when {node}={self.half:.4f} {sense}=1 "
                                 f"td={FIRST_EDGE - 0.1e-9 - offset:.6e}")
            lines.append(f"echo RESULT edges_{index} " + " ".join(f"$&{name}" for name in measured))
        text = simulate(self.corner, SAMPLER, dict(self.tokens, RUNS="\n".join(lines)), f"sampler{self.count}")
        found = results(text)
        out = []
        self.plateaus = []
        for index, (duty, offset, stop, vdll) in enumerate(runs):
            charge = one(found, f"charge_{index}") if stop >= CHARGE_TO else None
            self.plateaus.append(one(found, f"plateau_{index}", 2) if stop >= CHARGE_TO else None)
            rows = found.get(f"edges_{index}")
            if not rows or len(rows) != 1:
                raise ValueError(f"sampler run {index} gave no edges")
            names = self.reached(duty, stop)
            if len(rows[0]) != len(names):
                raise ValueError(f"sampler run {index} gave {len(rows[0])} edges, not {len(names)}")
            out.append((charge, dict(zip(names, rows[0]))))
        return out, found

    def charge(self, duty, offset):
        return self.simulate([(duty, offset, CHARGE_TO, VDLL_CENTRE)])[0][0][0]


def transfer_curve(phases, charges, gain):
    """pd_curve_* points from pump A's charge of one reference period at tank phases.

    phases (rad) lag the stable point and charges (C) are taken there, the run at pi
    serving both ends. Each output is the mean current over gain (A/rad), in rad.
    """
    phases, charges = np.asarray(phases, dtype=float), np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or not np.all(np.isfinite(phases)) or not np.all(np.isfinite(charges)):
        raise ValueError("the transfer curve needs one finite charge a phase")
    if not gain > 0:
        raise ValueError(f"the transfer curve needs a positive gain, not {gain}")
    ends = np.isclose(phases, np.pi)
    if ends.sum() != 1 or np.any(np.abs(phases[~ends]) >= np.pi):
        raise ValueError("the transfer curve needs one run at pi and the rest inside it")
    outputs = charges / REF_PERIOD / gain
    phases = np.concatenate([[-np.pi], phases[~ends], [np.pi]])
    outputs = np.concatenate([outputs[ends], outputs[~ends], outputs[ends]])
    order = np.argsort(phases, kind="stable")
    phases, outputs = phases[order], outputs[order]
    if len(phases) != params.PD_POINTS or np.any(np.diff(phases) <= 0):
        raise ValueError(f"the transfer curve needs {params.PD_POINTS} distinct phases, got {phases}")
    return ({f"pd_curve_phase_{index}": float(value) for index, value in enumerate(phases)}
            | {f"pd_curve_out_{index}": float(value) for index, value in enumerate(outputs)})


def window_and_gm(late, early):
    """Pump A's window (s) and transconductance (S) from two runs about the lock point.

    Each run gives its charge and its current in mid-pulse as ngspice reads them
    through the vcp source (C, A), and the held difference hold_ap - hold_an there
    (V). Pump A sinks gm times that difference from vcp, which reads as a negative
    current. The window is the change of charge over the change of current.
    """
    (charge_late, current_late, held_late), (charge_early, current_early, held_early) = late, early
    values = (charge_late, current_late, held_late, charge_early, current_early, held_early)
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise ValueError(f"pump A's window needs finite charges, currents and held levels, not {values}")
    current, held = current_late - current_early, held_late - held_early
    if current == 0 or held == 0:
        raise ValueError("pump A's current or held difference does not move between the two runs")
    window = (charge_late - charge_early) / current
    gm = -current / held
    if window <= 0 or gm <= 0:
        raise ValueError(f"pump A's window {window:.4g} s or gm {gm:.4g} S is not positive")
    return window, gm


def sampler_fits(corner, swing, vctrl, duties=DUTIES, dll=True, curve=False):
    """K_PD at each duty, lock point, pulse A and the SSDLL slope, at the fitted swing.

    With curve set, pump A's transfer curve at 50% duty too, whose runs are placed
    about the searched lock point and read against the one the gain runs give.
    """
    sampler = Sampler(corner, swing, vctrl)
    omega = 2 * np.pi * TARGET

    # the ref buffer's delay is the first guess of the lock point
    (_, edges), = sampler.simulate([(50, 0.0, FIRST_EDGE + 0.4e-9, VDLL_CENTRE)])[0]
    buffer_delay = edges["ref_rise"] - edges["ref_in_rise"]

    # lock point from a pair about the guess
    pair, found = sampler.simulate([(50, buffer_delay - PHASE_LAG, CHARGE_TO, VDLL_CENTRE),
                                    (50, buffer_delay + PHASE_LAG, CHARGE_TO, VDLL_CENTRE)])
    values = {"bias_current": one(found, "bias_current")}
    points = [(buffer_delay - PHASE_LAG, pair[0][0]), (buffer_delay + PHASE_LAG, pair[1][0])]
    lock_point, points = lock_search(lambda offset: sampler.charge(50, offset), points)

    # opposite offsets about the lock point at each duty, then the SSDLL delay
    runs = [(duty, lock_point + sign * PHASE_LAG, CHARGE_TO, VDLL_CENTRE)
            for duty in duties for sign in (1, -1)]
    searched = lock_point
    if curve:
        runs += [(50, searched + phase / omega, CHARGE_TO, VDLL_CENTRE) for phase in CURVE_PHASES]
    if dll:
        runs += [(50, lock_point, FIRST_EDGE + 0.5 * REF_PERIOD + 0.8e-9, VDLL_CENTRE + sign * VDLL_SPAN)
                 for sign in (-1, 1)]
    measured, _ = sampler.simulate(runs)
    plateaus = sampler.plateaus
    widths, guards, windows, gms = {}, {}, {}, {}
    for index, duty in enumerate(duties):
        (late, edges_late), (early, _) = measured[2 * index], measured[2 * index + 1]
        gain = (late - early) / 2 / REF_PERIOD / (omega * PHASE_LAG)
        if gain <= 0:
            raise ValueError(f"pump A's charge falls with a later tank crossing at {duty}% duty")
        values[f"pd_gain_{duty}"] = gain
        windows[duty], gms[duty] = window_and_gm((late, *plateaus[2 * index]), (early, *plateaus[2 * index + 1]))
        widths[duty] = edges_late["pulse_fall"] - edges_late["pulse_rise"]
        if sampler.guarded:
            guards[duty] = edges_late["ref_in_fall"] - edges_late["late_rise"]
        if duty == 50:
            values["pulse_a_start"] = edges_late["pulse_rise"] - edges_late["ref_rise"]
            values["pulse_a_width"] = edges_late["pulse_fall"] - edges_late["pulse_rise"]
            lock_point -= PHASE_LAG * (late + early) / (late - early)
            buffer_delay = edges_late["ref_rise"] - edges_late["ref_in_rise"]
    values["pd_swing"] = swing
    # a tank crossing lock_point after the ref_in edge leaves the ref edge this long after it
    values["pd_offset"] = buffer_delay - lock_point

    if curve:
        index = duties.index(50)
        (late, _), (early, _) = measured[2 * index], measured[2 * index + 1]
        start = 2 * len(duties)
        shift = omega * (searched - lock_point)
        phases = [omega * PHASE_LAG + shift, -omega * PHASE_LAG + shift]
        phases += [phase + shift for phase in CURVE_PHASES[:-1]] + [np.pi]
        charges = [late, early] + [charge for charge, _ in measured[start:start + len(CURVE_PHASES)]]
        values.update(transfer_curve(phases, charges, values["pd_gain_50"]))

    if dll:
        delays = [edges["ref_fall"] - edges["ref_in_fall"] for _, edges in measured[-2:]]
        values["dll_slope"] = (delays[1] - delays[0]) / (2 * VDLL_SPAN)
    return values, {"lock_offset": lock_point, "buffer_delay": buffer_delay,
                    "lock_steps": len(points) - 2, "servo": sampler.servo,
                    "pulse_widths": widths, "guards": guards, "windows": windows, "gms": gms}


# ==============================================================================
# FLL pump, PFD, comparators, loop filter and bias
# ==============================================================================

def fit_filter(data):
    """R1, C1, C2, R3, C3 from the three filter nodes under a 1 A AC current.

    The C1 branch gives R1 C1 and the R3 branch R3 C3 at every frequency, and the
    current balance gives the three capacitors by least squares.
    """
    s = 2j * np.pi * data["frequency"]
    vcp = data["vcp_re"] + 1j * data["vcp_im"]
    node = data["c1_re"] + 1j * data["c1_im"]
    out = data["out_re"] + 1j * data["out_im"]
    matrix = np.stack([s * node, s * vcp, s * out], axis=1)
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    (c1, c2, c3), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    tau1 = np.median((((vcp - node) / node) / s).real)
    tau3 = np.median((((vcp - out) / out) / s).real)
    values = {"lf_r1": tau1 / c1, "lf_c1": c1, "lf_c2": c2, "lf_r3": tau3 / c3, "lf_c3": c3}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"loop filter fit failed: {values}")
    return values


def dead_zone(charges):
    """Pump current and dead zone on each side from the charge of one reference period at two lags.

    charges maps fb lag (s, positive when fb is late) to charge (C). Beyond the dead zone
    the charge is the current times the lag less the dead zone. Returns {+1: (A, s), -1: (A, s)}.
    """
    sides = {}
    for sign in (-1, 1):
        pairs = sorted((lag, charge) for lag, charge in charges.items() if np.sign(lag) == sign)
        if len(pairs) != 2:
            raise ValueError(f"the dead zone needs two lags on each side, got {sorted(charges)}")
        (lag1, q1), (lag2, q2) = pairs
        current = (q2 - q1) / (lag2 - lag1)
        if current == 0 or not np.isfinite(current):
            raise ValueError("the FLL pump gives one charge at two lags")
        zone = abs(lag1 - q1 / current)
        if zone >= min(abs(lag1), abs(lag2)):
            raise ValueError(f"the dead zone {zone:.3g} s reaches the lags {lag1:.3g} and {lag2:.3g} s")
        sides[sign] = (abs(current), zone)
    return sides


def flag_threshold(found):
    """fll_active threshold on each side, {+1: s, -1: s}, from the halved brackets.

    A bracket that stays at either end of its span leaves the threshold outside it.
    """
    starts = {}
    for row in found.get("fll_flag_start", []):
        if len(row) != 2 or row[0] not in (-1, 1) or row[0] in starts:
            raise ValueError(f"unreadable fll_active start: {row}")
        starts[row[0]] = row[1]
    width = FLAG_SPAN / 2 ** FLAG_HALVINGS
    thresholds = {}
    for row in found.get("fll_flag", []):
        if len(row) != 3 or row[0] not in starts or row[0] in thresholds:
            raise ValueError(f"unreadable fll_active bracket: {row}")
        side, low, high = int(row[0]), row[1], row[2]
        start, name = starts[side], "fb late" if side > 0 else "fb early"
        if not start <= low < high <= low + 1.01 * width:
            raise ValueError(f"fll_active bracket {low:.4g} to {high:.4g} s {name} does not follow its start")
        if low < start + width / 2 or high > start + FLAG_SPAN - width / 2:
            raise ValueError(f"the fll_active threshold {name} lies outside "
                             f"{start * 1e12:.1f} to {(start + FLAG_SPAN) * 1e12:.1f} ps")
        thresholds[side] = (low + high) / 2
    if sorted(thresholds) != [-1, 1]:
        raise ValueError(f"the fll_active threshold needs a bracket on each side, got {sorted(thresholds)}")
    return thresholds


def release_delay(rows, tank=RELEASE_TANK, first_edge=FIRST_EDGE, period=REF_PERIOD):
    """Earliest and latest delay (s) of fb's first rise after each release, less 32 tank periods.

    rows are (hold fall, first fb rise, second fb rise) of each release. The
    releasing edge is the ref_in edge before the hold's fall. fb must divide by
    32 after every release, and the delays must spread over less than one period
    of the CML divider's output, which never stops.
    """
    if len(rows) != RELEASES:
        raise ValueError(f"the release deck gave {len(rows)} releases, not {RELEASES}")
    deltas = []
    for number, row in enumerate(rows, start=1):
        if len(row) != 3 or not np.all(np.isfinite(row)):
            raise ValueError(f"release {number} is unreadable: {row}")
        held, first, second = row
        edge = first_edge + period * np.floor((held - first_edge) / period)
        if not edge < held < first < second:
            raise ValueError(f"release {number}: edges out of order: {row}")
        count = (second - first) * tank
        if abs(count - RATIO) > 0.5:
            raise ValueError(f"release {number}: fb's next period is {count:.2f} tank periods, not {RATIO}")
        deltas.append(first - edge - RATIO / tank)
    if max(deltas) - min(deltas) > (OUTPUT_PERIOD + 0.5) / tank:
        raise ValueError(f"the release delays spread over {(max(deltas) - min(deltas)) * 1e12:.0f} ps, "
                         "more than the CML output's period")
    return min(deltas), max(deltas)


def release_fits(corner, swing):
    """fb_release_delay, the earliest of the releases, and the latest beside it."""
    folder = variant(corner, "release")
    nodes = {"inp": "inp", "inn": "inn", "out": "div16", "ib_div": "ib_div", "vddd": "vddd", "vss": "vss"}
    divider = {"in": "div16", "out": "fb", "reset_b": "div_run", "vddd": "vddd", "vss": "vss"}
    release_first = FIRST_EDGE + 4 * REF_PERIOD
    tokens = {
        "SWING": f"{swing:.4f}", "TANK": f"{RELEASE_TANK:.6e}", "TEDGE": f"{FIRST_EDGE:.4g}",
        "PERIOD": f"{REF_PERIOD:.4g}", "SPACING": f"{RELEASE_EVERY:.4g}",
        "DIV16": instance(corner, "xdiv16", "cml_div16", nodes),
        "DIV2": instance(corner, "xdiv2", "cmos_div2", divider),
        "TSTEP": f"{RELEASE_STEP:.3e}", "RELEASES": str(RELEASES), "HALF": f"{corner.vdd / 2:.4f}",
        "TSTOP": f"{release_first + (RELEASES - 1) * RELEASE_EVERY + 3 * REF_PERIOD:.4e}",
    }
    found = results(simulate(folder, RELEASE, tokens, "release"))
    earliest, latest = release_delay(found.get("release", []))
    return {"fb_release_delay": earliest}, {"fb_release_latest": latest}


def helper_fits(corner, vctrl):
    """FLL pump current, dead zone and fll_active threshold, phase_far and the PFD's reset pulse."""
    folder = variant(corner, "helper")
    half = corner.vdd / 2
    nodes = {name: name for name in ("up", "dn", "ref_in", "fll_en", "vcp", "fll_active", "phase_far",
                                     "ib_fll", "vddd", "vdda", "vss")}
    ports = subcircuit_ports(corner, "fll_pump")
    # the pulse of the first edge can run past the window's start, so the second edge is taken
    far = ""
    if "phase_far" in ports:
        far = FAR_RUN.replace("@LAG@", f"{FAR_LAG:.4e}").replace(
            "@SECOND@", f"{FIRST_EDGE + REF_PERIOD - 0.2e-9:.4e}").replace(
            "@FAR_STOP@", f"{FIRST_EDGE + REF_PERIOD + FAR_LAG + 1.5e-9:.4e}")
    flag_runs = []
    for side, only in ((1, "xfll.upflagonly"), (-1, "xfll.dnflagonly")):
        lags = " ".join(f"{lag:.4e}" for lag in FLL_LAGS if np.sign(lag) == side)
        flag_runs.append(FLAG_RUN.replace("@SIDE@", str(side)).replace("@LAGS@", lags).replace("@ONLY@", only))
    tokens = {
        "TEDGE": f"{FIRST_EDGE:.4g}", "PERIOD": f"{REF_PERIOD:.4g}", "VCP": f"{vctrl:.4f}",
        "FLL": instance(corner, "xfll", "fll_pump", nodes), "FAR": far,
        "FLAG_RUNS": "\n\n".join(flag_runs), "SPAN": f"{FLAG_SPAN:.4e}", "HALVINGS": str(FLAG_HALVINGS),
        "FLAG_FROM": f"{FIRST_EDGE + 0.75 * REF_PERIOD:.4e}", "FLAG_STOP": f"{FIRST_EDGE + 1.5 * REF_PERIOD - 0.1e-9:.4e}",
        "TSTEP": f"{HELPER_STEP:.3e}",
        "TSTOP": f"{FIRST_EDGE + 1.5 * REF_PERIOD:.4e}", "FROM": f"{FIRST_EDGE + 0.5 * REF_PERIOD:.4e}",
        "TO": f"{FIRST_EDGE + 1.5 * REF_PERIOD:.4e}", "HALF": f"{half:.4f}",
    }
    found = results(simulate(folder, HELPER, tokens, "helper"))

    charges = {lag: charge for lag, charge in found.get("fll_charge", [])}
    if len(charges) != len(FLL_LAGS):
        raise ValueError("the helper deck gave no FLL charges")
    sides = dead_zone(charges)
    flags = flag_threshold(found)
    values = {
        "fll_current": (sides[-1][0] + sides[1][0]) / 2,
        "fll_dead_zone": (sides[-1][1] + sides[1][1]) / 2,
        "fll_flag_late": flags[1],
        "fll_flag_early": flags[-1],
        "phase_far": PHASE_FAR_DESIGN,
    }
    if far:
        # the ramp's delay behind the one-sided pulse, less the pulse's shortfall against the lag
        either_rise, either_fall, far_rise = one(found, "far", 3)
        if not either_rise < far_rise < either_fall:
            raise ValueError(f"phase_far edges out of order: {either_rise}, {far_rise}, {either_fall}")
        values["phase_far"] = FAR_LAG - (either_fall - either_rise) + (far_rise - either_rise)
    up_width, down_width = one(found, "pfd_pulse", 2)
    values["pfd_min_pulse"] = min(up_width, down_width)
    extra = {"fll_current_up": sides[1][0], "fll_current_down": sides[-1][0],
             "fll_dead_zone_late": sides[1][1], "fll_dead_zone_early": sides[-1][1],
             "phase_far_port": bool(far)}
    return values, extra


def window_fits(corner, vctrl):
    """Comparator thresholds and RC, and the loop filter fitted from an AC run."""
    folder = variant(corner, "window")
    tokens = {
        "VCP": f"{vctrl:.4f}", "HALF": f"{corner.vdd / 2:.4f}", "RAMP": f"{RAMP_TIME:.4e}",
        "RAMP_STEP": f"{RAMP_STEP:.3e}", "RAMP_STOP": f"{2 * RAMP_TIME:.4e}", "AC_START": f"{AC_START:.3e}", "AC_STOP": f"{AC_STOP:.3e}",
        "AC_OUT": "filter.dat",
    }
    found = results(simulate(folder, WINDOW, tokens, "window"))
    values = dict(zip(("comp_hi", "comp_lo", "comp_delay"), one(found, "comp", 3)))
    values.update(fit_filter(read_wrdata(folder.folder / "filter.dat")))
    return values


def walk_swing(bench, band, vctrl):
    """One-side swing of band at vctrl, linear between the band walk's runs of that band."""
    points = sorted((run[1], swing) for _, run, _, swing, *_ in bench.history if run[0] == band)
    if not points:
        raise ValueError(f"the band walk ran no point of band {band}")
    voltages, found = zip(*points)
    return float(np.interp(vctrl, voltages, found))


def block_fits(corner, vctrl, swing):
    helper_values, extra = helper_fits(corner, vctrl)
    release_values, release_extra = release_fits(corner, swing)
    return dict(helper_values, **release_values, **window_fits(corner, vctrl)), dict(extra, **release_extra)


# ==============================================================================
# Bench
# ==============================================================================

def model_runs(path, folder):
    """Lock time and the temperature ramp of the real-number model, two runs at once."""
    from model import sv_model

    sv_model.compile(folder, sv_model.rtl_files())
    with ThreadPoolExecutor(2) as pool:
        lock = pool.submit(sv_model.lock_time, path, folder)
        ramp = pool.submit(sv_model.ramp, path, folder)
        slow = pool.submit(sv_model.slow_step, path, folder, SLOW_CYCLES, SLOW_INTERVAL)
        losses, steps, slips = ramp.result()
        times, positions, _ = slow.result()
        values = params.read(path)
        band = int(values["osc_band_8g"])
        return {"lock_time_us": lock.result(), "ramp_lock_losses": losses,
                "ramp_band_steps": steps, "ramp_slips": slips,
                "model_slow_up_peak_mhz_per_us": model_slow_peak(values, band, times, positions) / 1e12}


def run(corner, model=True):
    """Fit every block at the corner, write the parameter file and run the loop model.

    Returns the parameter file's path and the figures, name -> value, in print order,
    with the notes under the key "notes". With model False the real-number model is
    not run, for a bench that needs the fits alone.
    """
    started = time.time()
    values = {"temp_c": corner.temp, "vdd": corner.vdd, "ref_period": REF_PERIOD, "ratio": RATIO}
    notes = []

    # band table on two processes, every later oscillator run from a settled neighbour
    bench = vco_bench.Bench(variant(corner, "osc_bands"), JOBS)
    low, high, f_low, f_high, codes_run, law_miss = band_table(bench)
    band, guess = vco.choose_band(vco_bench.CODES, low, f_low, high, f_high, TARGET)
    values.update(osc_v_lo=low, osc_v_hi=high, osc_band_8g=band)
    for code in vco_bench.CODES:
        values[f"osc_f_lo_{code}"] = f_low[code]
        values[f"osc_f_hi_{code}"] = f_high[code]

    with ThreadPoolExecutor(JOBS) as pool:
        helpers = pool.submit(block_fits, corner, guess, walk_swing(bench, band, guess))
        curve_bench = seeded(corner, "osc_curve", bench)
        frequencies, swings = pool.submit(nine_points, curve_bench, band).result()
        for index, point in enumerate(CURVE):
            values[f"osc_curve_v_{index}"] = float(point)
            values[f"osc_curve_f_{index}"] = frequencies[index]
            values[f"osc_curve_swing_{index}"] = swings[index]
        vctrl = crossing_voltage(CURVE, frequencies)
        swing = float(np.interp(vctrl, CURVE, swings))

        # the sampler waits for the helper decks, so two processes run at a time
        helper_values, helper_extra = helpers.result()
        sampler = pool.submit(sampler_fits, corner, swing, vctrl, curve=True)
        slow_bench = seeded(corner, "slow_step", curve_bench)
        oscillator = pool.submit(lambda: (slow_curve(slow_bench, band, vctrl),
                                          temperature_fits(corner, band, vctrl)))
        sampler_values, sampler_extra = sampler.result()
        curves, temperature_values = oscillator.result()

    values.update(sampler_values)
    values.update(helper_values)
    values.update(temperature_values)
    for direction, (times, shares) in curves.items():
        for index, (moment, share) in enumerate(zip(times, shares)):
            values[f"slow_{direction}_t_{index}"] = moment
            values[f"slow_{direction}_frac_{index}"] = share
    oscillator_runs = {"bands": bench.count, "curve": curve_bench.count, "slow": slow_bench.count,
                       "temperature": 2 * len(TEMPERATURES)}

    path = corner.folder / f"model_{corner.corner}.params"
    params.write(path, values, corner.corner)
    values = params.read(path)
    found = figures(values, band, vctrl, sampler_extra, helper_extra, notes)
    found["fb_release_earliest_ps"] = values["fb_release_delay"] * 1e12
    found["fb_release_latest_ps"] = helper_extra["fb_release_latest"] * 1e12
    found["band_codes_run"] = len(codes_run)
    found["band_law_miss_mhz"] = law_miss / 1e6
    for part, count in oscillator_runs.items():
        found[f"osc_runs_{part}"] = count
    found["lock_search_runs"] = sampler_extra["lock_steps"]

    # free-running phase noise at the 8 GHz point, from the curve's settled runs
    found.update(oscillator_noise.phase_noise_at(variant(corner, "osc_noise"), band, vctrl, curve_bench,
                                                 corner.folder / oscillator_noise.TABLE)[2])
    found["notes"].append("band ends run at codes " + " ".join(str(code) for code in codes_run)
                          + ", the others from the bank's f^-2 law")

    # noise budget, after every oscillator file of the corner is written
    from benches.model import noise_budget
    noise_figures, noise_notes = noise_budget.budget(corner, values, vctrl)
    found.update(noise_figures)
    found["notes"] += noise_notes
    if model:
        if (ROOT / "model/sv_model.py").is_file():
            found.update(model_runs(path, corner.folder / "sv_model"))
        else:
            found["notes"].append("the real-number model runner is not there, so no lock or ramp figures")
    found["wall_minutes"] = (time.time() - started) / 60
    return path, found


def figures(values, band, vctrl, sampler_extra, helper_extra, notes):
    found = {}
    gain, swing = loop.oscillator(values, vctrl)
    found["band_8g"] = band
    found["vctrl_8g"] = vctrl
    found["gain_mhz_per_v"] = gain / 1e6
    found["swing_v"] = swing
    found["swing_gain_v_mhz_per_v"] = swing * gain / 1e6
    for duty in DUTIES:
        found[f"kpd_ua_rad_{duty}"] = values[f"pd_gain_{duty}"] * 1e6
    found["pd_offset_ps"] = values["pd_offset"] * 1e12
    outputs = [values[f"pd_curve_out_{index}"] for index in range(params.PD_POINTS)]
    phases = [values[f"pd_curve_phase_{index}"] for index in range(params.PD_POINTS)]
    for name, index in (("late", int(np.argmax(outputs))), ("early", int(np.argmin(outputs)))):
        found[f"pd_curve_{name}_peak_rad"] = outputs[index]
        found[f"pd_curve_{name}_peak_at_rad"] = phases[index]
    found["pulse_a_start_ps"] = values["pulse_a_start"] * 1e12
    found["pulse_a_width_ps"] = values["pulse_a_width"] * 1e12
    found["ref_buffer_delay_ps"] = sampler_extra["buffer_delay"] * 1e12
    if sampler_extra["servo"] is not None:
        found["pulse_a_servo_v"] = sampler_extra["servo"]
    found["osc_tc_mhz_per_c"] = values["osc_tc"] / 1e6
    found["gain_cold_mhz_per_v"] = values["osc_gain_cold"] / 1e6
    found["gain_hot_mhz_per_v"] = values["osc_gain_hot"] / 1e6
    found["swing_cold_v"] = values["osc_swing_cold"]
    found["swing_hot_v"] = values["osc_swing_hot"]
    found["fll_current_ua"] = values["fll_current"] * 1e6
    found["fll_current_up_ua"] = helper_extra["fll_current_up"] * 1e6
    found["fll_current_down_ua"] = helper_extra["fll_current_down"] * 1e6
    found["fll_dead_zone_ps"] = values["fll_dead_zone"] * 1e12
    found["fll_dead_zone_late_ps"] = helper_extra["fll_dead_zone_late"] * 1e12
    found["fll_dead_zone_early_ps"] = helper_extra["fll_dead_zone_early"] * 1e12
    found["fll_flag_late_ps"] = values["fll_flag_late"] * 1e12
    found["fll_flag_early_ps"] = values["fll_flag_early"] * 1e12
    found["pfd_min_pulse_ps"] = values["pfd_min_pulse"] * 1e12
    found["comp_hi_v"] = values["comp_hi"]
    found["comp_lo_v"] = values["comp_lo"]
    found["comp_delay_ns"] = values["comp_delay"] * 1e9
    found["dll_slope_ps_per_v"] = values["dll_slope"] * 1e12
    found["lf_r1_kohm"] = values["lf_r1"] / 1e3
    found["lf_c1_pf"] = values["lf_c1"] * 1e12
    found["lf_c2_pf"] = values["lf_c2"] * 1e12
    found["lf_r3_kohm"] = values["lf_r3"] / 1e3
    found["lf_c3_pf"] = values["lf_c3"] * 1e12
    found["slow_up_90_us"] = slow_time(values, "up", 0.9) * 1e6
    found["slow_down_90_us"] = slow_time(values, "down", 0.9) * 1e6
    for direction in ("up", "down"):
        found[f"slow_{direction}_peak_mhz_per_us"] = slow_peak(values, band, direction) / 1e12
    found["bias_current_ua"] = values["bias_current"] * 1e6

    # numpy loop at the operating point and the worst cases
    found["bandwidth_typical_mhz"] = loop.bandwidth(values, 50, vctrl) / 1e6
    found["phase_margin_typical_deg"] = loop.phase_margin(values, 50, vctrl)
    lowest, highest, margin = loop.worst(values)
    nearest = loop.nearest_limit(lowest.bandwidth, highest.bandwidth)
    found["bandwidth_low_mhz"] = lowest.bandwidth / 1e6
    found["bandwidth_high_mhz"] = highest.bandwidth / 1e6
    found["bandwidth_mhz"] = nearest / 1e6
    found["phase_margin_deg"] = margin.margin
    for label, case in (("low", lowest), ("high", highest), ("margin", margin)):
        notes.append(f"{label} case: {case.duty}% duty, vctrl {case.vctrl:.3f} V, K_PD {case.kpd * 1e6:.2f} uA/rad, "
                     f"gain {case.gain / 1e6:.1f} MHz/V, swing {case.swing:.3f} V, "
                     f"bandwidth {case.bandwidth / 1e6:.2f} MHz, margin {case.margin:.1f} deg")
    notes.append(f"bandwidth_mhz is the {'lowest' if nearest == lowest.bandwidth else 'highest'} case, "
                 "the one nearest the 9 to 16 MHz window's edge in proportion")
    product_figures(values, sampler_extra["windows"], found, notes)
    if not helper_extra["phase_far_port"]:
        notes.append(f"phase_far is the design value {PHASE_FAR_DESIGN * 1e9:g} ns, "
                     "because the FLL pump has no phase_far output yet")
    found["notes"] = notes
    return found


def product_figures(values, windows, found, notes):
    """Each term of the loop product at 45 and 55% duty and both thresholds, against its centre.

    The centre is the product that gives 12.5 MHz with the corner's fitted filter, so the
    ratios of the three corners can be set side by side. gm is pump A's as the loop sees
    it, K_PD over the swing and the window's share of the period at each duty.
    """
    missing = [duty for duty in loop.WORST_DUTIES if duty not in windows]
    if missing:
        raise ValueError(f"no pulse A window at {missing}% duty")
    centre = loop.centre_product(values)
    cases = loop.product_cases(values, windows)
    low, high = sorted((values["comp_lo"], values["comp_hi"]))
    ends = [case for case in cases if case.vctrl in (low, high)]
    found["product_centre_mhz_per_rad"] = centre / 1e6
    for case in ends:
        side = "lo" if case.vctrl == low else "hi"
        found[f"term_gm_us_{case.duty}"] = case.gm * 1e6
        found[f"term_window_ns_{case.duty}"] = case.window * 1e9
        found[f"term_swing_v_{side}"] = case.swing
        found[f"term_gain_mhz_per_v_{side}"] = case.gain / 1e6
    for case in ends:
        side = "lo" if case.vctrl == low else "hi"
        found[f"product_{case.duty}_{side}"] = case.product / centre
    products = [case.product for case in cases]
    found["product_low"] = min(products) / centre
    found["product_high"] = max(products) / centre
    found["product_span"] = max(products) / min(products)
    found["pump_a_gm_ratio"] = loop.gm_ratio(cases, centre)
    for case in ends:
        notes.append(f"product at {case.duty}% duty, vctrl {case.vctrl:.3f} V: gm {case.gm * 1e6:.1f} uS, "
                     f"window {case.window * 1e9:.3f} ns, swing {case.swing:.3f} V, "
                     f"gain {case.gain / 1e6:.1f} MHz/V, R1 {case.r1 / 1e3:.3f} kOhm, "
                     f"{case.product / centre:.3f} of the centre")
    notes.append(f"loop product centre {centre / 1e6:.1f} MHz/rad (12.5 MHz with the fitted filter); "
                 f"pump A's gm times {found['pump_a_gm_ratio']:.3f} centres the cases' products on it")


def slow_move(values, band, direction):
    """Frequency move (Hz) of a one-code step from band, up or down, at its 8.0 GHz point."""
    other = band + 1 if direction == "up" else band - 1
    if other not in vco_bench.CODES:
        raise ValueError(f"band {band} has no neighbour {direction}")
    share = (TARGET - values[f"osc_f_lo_{band}"]) / (values[f"osc_f_hi_{band}"] - values[f"osc_f_lo_{band}"])
    return ((values[f"osc_f_lo_{other}"] - values[f"osc_f_lo_{band}"]) * (1 - share)
            + (values[f"osc_f_hi_{other}"] - values[f"osc_f_hi_{band}"]) * share)


def slow_peak(values, band, direction):
    """Peak |df/dt| (Hz/s) of a slow one-code step from band on its measured curve.

    The model moves the frequency linearly with the band position, so this is the
    peak that its ramp meets in a band step.
    """
    times = np.array([values[f"slow_{direction}_t_{index}"] for index in range(params.SLOW_POINTS)])
    shares = np.array([values[f"slow_{direction}_frac_{index}"] for index in range(params.SLOW_POINTS)])
    return abs(slow_move(values, band, direction)) * float(np.max(np.diff(shares) / np.diff(times)))


def model_slow_peak(values, band, times, positions):
    """Peak |df/dt| (Hz/s) of the model's own slow step up from band, sampled at times (s)."""
    times = np.concatenate([[0.0], np.asarray(times, dtype=float)])
    positions = np.concatenate([[band], np.asarray(positions, dtype=float)])
    if np.any(np.diff(times) <= 0):
        raise ValueError("the model's slow step times must rise")
    return abs(slow_move(values, band, "up")) * float(np.max(np.diff(positions) / np.diff(times)))


def slow_time(values, direction, share):
    times = [values[f"slow_{direction}_t_{index}"] for index in range(params.SLOW_POINTS)]
    shares = [values[f"slow_{direction}_frac_{index}"] for index in range(params.SLOW_POINTS)]
    return float(np.interp(share, shares, times))


# ==============================================================================
# Main
# ==============================================================================

def main():
    corner = Corner("model", CELLS)
    try:
        path, found = run(corner)
    except (ValueError, RuntimeError) as error:
        sys.stderr.write(f"model bench: {error}\n")
        sys.exit(1)
    for note in found.pop("notes"):
        print(f"note: {note}")
    print(f"note: parameters in {path}")
    for name, value in found.items():
        figure(name, float(value) if isinstance(value, (float, np.floating)) else value)


if __name__ == "__main__":
    main()
