# ------------------------------------------------------------------------------
# noise_budget.py   .noise runs and the jitter budget at one corner
# ------------------------------------------------------------------------------
import math
import shutil
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import KIT, ROOT, STDCELLS, fill, run_ngspice_timed  # noqa: E402
from meas import phase_noise  # noqa: E402
from model import loop, noise  # noqa: E402

SAMPLER_DECK = ROOT / "benches/model/noise_sampler.sp"
EDGE_DECK = ROOT / "benches/model/noise_edge.sp"
OSCILLATOR_FILE = "oscillator_noise.csv"
SPECTRA_FILE = "phase_noise.csv"

# ==============================================================================
# Settings
# ==============================================================================
VDLL_LOCK     = 0.6
EDGE_AT       = 1e-9
EDGE_STEP     = 1e-12
EDGE_STOP     = 5e-9
EDGE_HIGH     = 2e-9
DUTIES        = (45, 50, 55)
HELD_BAND     = (1e3, 1e12)
PUMP_BAND     = (1e3, 1e9)
EDGE_BAND     = (1e3, 1e12)
COARSE_STEP   = 2e-3
FINE_SPAN     = 4e-3
FINE_STEP     = 10e-6
MIDDLE_MISS   = 0.05
SLEW_SPAN     = 0.2
SUM_MISS      = 0.02

# Stages of the sampling edges, each swept at its input until its output sits at half
# supply, with the stage before held by a source, so only its own devices count. At
# sampler A's edge ref_in rises, x falls, xb rises and refb falls. At sampler B's edge
# ref_in falls, dll_delay's ramp rises, ref_dly falls, x rises and ref falls.
Stage = namedtuple("Stage", "name sense driver probe ref_in")

RISING = (
    Stage("ref_in", "rise", None,          "ref_in",      None),
    Stage("x",      "fall", "ref_in",      "xrefbuf.x",   None),
    Stage("xb",     "rise", "xrefbuf.x",   "xrefbuf.xb",  "high"),
    Stage("refb",   "fall", "xrefbuf.xb",  "refb",        "high"),
)
FALLING = (
    Stage("ref_in_fall", "fall", None,          "ref_in",       None),
    Stage("ramp",        "rise", "ref_in",      "xdelay.ramp",  None),
    Stage("dly",         "fall", "xdelay.ramp", "ref_dly",      "low"),
    Stage("xr",          "rise", "ref_dly",     "xrefbuf.x",    "low"),
    Stage("ref",         "fall", "xrefbuf.x",   "ref",          "low"),
)

# devices of the bench itself: the reference source resistance and the bias loads
BENCH_DEVICES = ("rref", "rivco", "ricml", "ridiv", "rifll", "ricomp")


# ==============================================================================
# Raw files and noise groups
# ==============================================================================

def read_raw(path):
    """Vectors of an ASCII raw file holding one real plot, name -> array."""
    plots = phase_noise.read_raw(path)
    if len(plots) != 1:
        raise ValueError(f"{path}: {len(plots)} plots, expected one")
    return plots[0]


def device_totals(vectors):
    """Each device's output noise density, from the onoise_ vectors of a noise plot.

    ngspice names a device's total onoise_DEVICE and its parts onoise_DEVICE_PART, so
    a vector whose name extends another's by an underscore is a part.
    """
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len("onoise")]
        if not any(name[:index] in names for index in cuts):
            totals[name[len("onoise_"):]] = vectors[name]
    if not totals:
        raise ValueError("the noise plot holds no device contributions")
    return totals


def instance_of(device):
    """Top-level instance of a noise device name such as n.xsspd.x12.nsg13_lv_nmos."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[-1]


def grouped(vectors, groups):
    """Power densities summed by top-level instance, each group a tuple of instances.

    Bench devices are left out. Every other device must fall in a group, and the
    devices must add up to ngspice's own total.
    """
    totals = device_totals(vectors)
    found = {name: np.zeros_like(vectors["frequency"]) for name in groups}
    every = np.zeros_like(vectors["frequency"])
    for device, density in totals.items():
        every += density ** 2
        owner = instance_of(device)
        if owner in BENCH_DEVICES:
            continue
        names = [name for name, members in groups.items() if owner in members]
        if len(names) != 1:
            raise ValueError(f"noise device {device} belongs to no group")
        found[names[0]] += density ** 2
    spectrum = vectors["onoise_spectrum"] ** 2
    if np.max(np.abs(every - spectrum) / spectrum) > SUM_MISS:
        raise ValueError("the device contributions do not add up to the output noise")
    return found


# ==============================================================================
# Runs
# ==============================================================================

class Decks:
    """The noise decks of one corner in their own folder, with their processor minutes."""

    def __init__(self, corner, vctrl):
        self.corner = corner
        self.folder = corner.folder / "noise"
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", self.folder / ".spiceinit")
        self.vdd = corner.vdd
        self.tokens = {"HEADER": f'.include "{corner.header}"',
                       "CELLS": f'.include "{STDCELLS}"\n{corner.netlist_text.strip()}',
                       "VCP": f"{vctrl:.4f}", "VDLL": f"{VDLL_LOCK:.3f}"}
        self.minutes = 0.0

    def run(self, template, tokens, name):
        path = self.folder / f"{name}.sp"
        path.write_text(fill(template, dict(self.tokens, **tokens)))
        text, minutes = run_ngspice_timed(path, self.folder / f"{name}.log")
        self.minutes += minutes
        return results(text)


def results(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("RESULT "):
            fields = line.split()
            try:
                found[fields[1]] = [float(field) for field in fields[2:]]
            except ValueError:
                raise ValueError(f"unreadable result line: {line!r}") from None
    return found


def need(found, name, count=1):
    row = found.get(name)
    if row is None or len(row) != count or not all(math.isfinite(value) for value in row):
        raise ValueError(f"noise run result {name} missing or malformed: {row}")
    return row if count > 1 else row[0]


def sampler_noise(decks, carrier):
    """Held differential noise, tank-to-hold gain and the hold level, sampler A tracking."""
    lines = [
        "op",
        "echo RESULT hold $&v(xsspd.hold_ap) $&v(xsspd.hold_an)",
        f"ac lin 1 {carrier:.6e} {carrier:.6e}",
        "let coupling = mag(v(xsspd.hold_ap) - v(xsspd.hold_an))",
        "echo RESULT coupling $&coupling",
        f"noise v(xsspd.hold_ap, xsspd.hold_an) vtankp dec 20 {HELD_BAND[0]:.0e} {HELD_BAND[1]:.0e}",
        "echo RESULT held $&onoise_total",
    ]
    found = decks.run(SAMPLER_DECK, {"REF_IN": "0", "FORCE": "", "RUNS": "\n".join(lines)}, "held")
    hold = need(found, "hold", 2)
    return float(np.mean(hold)), need(found, "coupling"), need(found, "held")


def pump_noise(decks, hold):
    """Pump A's output current density into vcp by group, pulse A on and the hold nodes still."""
    force = "\n".join([
        "* pulse A held on and the hold nodes at their level, as in the pump's pulse",
        "vpulse   xsspd.pulse_a_n  0  0",
        f"vholdp   xsspd.hold_ap    0  {hold:.5f}",
        f"vholdn   xsspd.hold_an    0  {hold:.5f}",
    ])
    lines = [
        "op",
        "echo RESULT pulse $&v(xsspd.pulse_a)",
        f"noise v(sense) vtankp dec 10 {PUMP_BAND[0]:.0e} {PUMP_BAND[1]:.0e} 1",
        "setplot previous",
        "write pump.raw all",
    ]
    found = decks.run(SAMPLER_DECK, {"REF_IN": f"{decks.vdd:.4f}", "FORCE": force, "RUNS": "\n".join(lines)},
                      "pump")
    if need(found, "pulse") < 0.9 * decks.vdd:
        raise ValueError("pulse A is not on in the pump's noise run")
    vectors = read_raw(decks.folder / "pump.raw")
    groups = grouped(vectors, {"pump": ("xsspd", "xrefbuf", "xdelay"), "bias": ("xbias",)})
    return vectors["frequency"], groups


def edge_slews(decks):
    """Slew of every node of both edges at half supply, and ref_dly's level as x falls."""
    half = decks.vdd / 2
    source = f"pulse(0 {decks.vdd:.4f} {EDGE_AT - 25e-12:.4e} 50p 50p {EDGE_HIGH - 50e-12:.4e} 4n)"
    lines = [f"tran {EDGE_STEP:.1e} {EDGE_STOP:.4e} 0 {EDGE_STEP:.1e}"]
    for stages, at in ((RISING, EDGE_AT), (FALLING, EDGE_AT + EDGE_HIGH)):
        for stage in stages:
            for name, share in (("low", 0.5 - SLEW_SPAN / 2), ("high", 0.5 + SLEW_SPAN / 2)):
                lines.append(f"meas tran {stage.name}_{name} when v({stage.probe})={share * decks.vdd:.4f} "
                             f"{stage.sense}=1 td={at - 0.1e-9:.4e}")
            lines.append(f"echo RESULT slew_{stage.name} $&{stage.name}_low $&{stage.name}_high")
    lines.append(f"meas tran dly_level find v(ref_dly) when v(xrefbuf.x)={half:.4f} fall=1 td={EDGE_AT - 0.1e-9:.4e}")
    lines.append("echo RESULT dly_level $&dly_level")
    tokens = {"SOURCE": source, "TANK": tank(decks), "FORCE": "", "RUNS": "\n".join(lines)}
    found = decks.run(EDGE_DECK, tokens, "edge")
    slews = {}
    for stage in RISING + FALLING:
        low, high = need(found, f"slew_{stage.name}", 2)
        if low == high:
            raise ValueError(f"node {stage.probe} shows no slew at its edge")
        slews[stage.name] = SLEW_SPAN * decks.vdd / abs(high - low)
    return slews, need(found, "dly_level")


def tank(decks):
    return (f"vtankp   tankp  0  {decks.vdd:.4f}\n"
            f"vtankn   tankn  0  {decks.vdd:.4f}")


def stage_noise(decks, stage, dly_level):
    """Output noise density of one stage at the input level that puts its output at half supply.

    ref_dly is held at its level at sampler A's edge while ref_in is swept for x, because
    at DC dll_delay would pull x low at a lower ref_in than the gate's own threshold.
    """
    half = decks.vdd / 2
    if stage.driver == "ref_in":
        source, sweep = "dc {level} ac 1", "vref"
        force = f"vdly     ref_dly  0  {dly_level:.5f}" if stage.name == "x" else ""
    else:
        source = f"{decks.vdd:.4f}" if stage.ref_in == "high" else "0"
        force, sweep = f"vforce   {stage.driver}  0  dc {{forced}} ac 1", "vforce"
    lines = [
        f"dc {sweep} 0 {decks.vdd:.4f} {COARSE_STEP:.1e}",
        f"meas dc coarse when v({stage.probe})={half:.4f} cross=1",
        f"let low = $&coarse - {FINE_SPAN / 2:.1e}",
        f"let high = $&coarse + {FINE_SPAN / 2:.1e}",
        f"dc {sweep} $&low $&high {FINE_STEP:.1e}",
        f"meas dc middle when v({stage.probe})={half:.4f} cross=1",
        "set middle = $&middle",
        f"alter {sweep} dc = $middle",
        "op",
        f"echo RESULT level $middle $&v({stage.probe})",
        f"noise v({stage.probe}) {sweep} dec 10 {EDGE_BAND[0]:.0e} {EDGE_BAND[1]:.0e} 1",
        "setplot previous",
        f"write stage_{stage.name}.raw all",
    ]
    tokens = {"SOURCE": source, "TANK": tank(decks), "FORCE": force, "RUNS": "\n".join(lines)}
    found = decks.run(EDGE_DECK, tokens, f"stage_{stage.name}")
    level, output = need(found, "level", 2)
    if abs(output - half) > MIDDLE_MISS * decks.vdd:
        raise ValueError(f"stage {stage.name} sits at {output:.3f} V, not half supply, at input {level:.4f} V")
    vectors = read_raw(decks.folder / f"stage_{stage.name}.raw")
    groups = grouped(vectors, {"reference": ("xrefbuf", "xdelay", "xsspd"), "bias": ("xbias",)})
    gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    return vectors["frequency"], groups, gain


def edge_noise(decks, stages, slews, dly_level, rate):
    """Folded edge-time density in s^2/Hz of a chain of stages, by group."""
    total = {"reference": np.zeros_like(noise.GRID), "bias": np.zeros_like(noise.GRID)}
    for stage, before in zip(stages[1:], stages):
        frequency, groups, gain = stage_noise(decks, stage, dly_level)
        scale = edge_scale(gain, slews[before.name], slews[stage.name])
        for name in total:
            total[name] += noise.fold(frequency, groups[name] * scale, rate)
    return total


def edge_scale(gain, slew_in, slew_out):
    """Squared time per volt of a stage's output noise at its crossing.

    Held at its switching point, a stage amplifies slow noise by its full small-signal
    gain, while an edge passes it with no more than the ratio of output to input slew.
    The gain is capped there, which turns slow noise into threshold noise over the
    input's slew.
    """
    return np.minimum(1 / slew_out ** 2, 1 / (gain * slew_in ** 2))


# ==============================================================================
# Budget
# ==============================================================================

def referred_sources(decks, values, vctrl):
    """Every source referred to the detector's input in oscillator radians, and the run figures."""
    carrier = noise.carrier(values)
    rate = 1 / values["ref_period"]
    _, swing = loop.oscillator(values, vctrl)
    figures = {}

    # held kT/C of sampler A, once a reference period
    hold, coupling, held = sampler_noise(decks, carrier)
    slope = 2 * swing * coupling
    referred = {"sampler_ktc": noise.sampled_white((held / slope) ** 2, rate)}
    figures.update(hold_level_v=hold, tank_to_hold_gain=coupling, held_noise_uv=held * 1e6)

    # pump A during its pulse, per unit K_PD squared
    frequency, groups = pump_noise(decks, hold)
    duty = values["pulse_a_width"] / values["ref_period"]
    pump = {name: noise.on_grid(frequency, density) * duty for name, density in groups.items()}
    figures["pump_noise_pa_rthz_1mhz"] = math.sqrt(np.interp(6.0, np.log10(noise.GRID), pump["pump"] / duty)) * 1e12

    # sampler A's edge through the reference buffer, and sampler B's through dll_delay
    slews, dly_level = edge_slews(decks)
    omega = 2 * math.pi * carrier
    rising = edge_noise(decks, RISING, slews, dly_level, rate)
    edge, bias_edge = rising["reference"] * omega ** 2, rising["bias"] * omega ** 2
    falling = edge_noise(decks, FALLING, slews, dly_level, rate)
    figures["dll_edge_jitter_ps"] = math.sqrt(noise.integrate(noise.GRID, falling["reference"] + falling["bias"])) * 1e12
    for stage in RISING + FALLING:
        figures[f"edge_slew_{stage.name}_v_per_ns"] = slews[stage.name] * 1e-9
    referred["reference_edge"] = edge
    referred["reference_input"] = noise.reference_floor(values)
    return referred, pump, bias_edge, figures


def duty_sources(values, referred, pump, bias_edge, duty, vctrl):
    """Input-referred densities with pump A's current turned to phase by K_PD at duty."""
    _, swing = loop.oscillator(values, vctrl)
    kpd = loop.detector_gain(values, duty, swing)
    sources = dict(referred)
    sources["pump"] = pump["pump"] / kpd ** 2
    sources["bias"] = pump["bias"] / kpd ** 2 + bias_edge
    return sources


GROUPS = {
    "osc": ("oscillator",),
    "sampler": ("sampler_ktc", "pump"),
    "reference": ("reference_edge",),
    "filter": ("filter_r1", "filter_r3"),
    "bias": ("bias", "reference_input"),
}


def jitters(values, out):
    carrier = noise.carrier(values)
    return {name: noise.jitter(noise.GRID, density, carrier) for name, density in out.items()}


def assemble(values, vctrl, referred, pump, bias_edge, oscillator):
    """Jitter figures, output densities and duty of the worst of DUTIES by the sum of every source.

    With no oscillator density jitter_ps and jitter_osc_ps are left out, never zero.
    """
    cases = []
    for duty in DUTIES:
        sources = duty_sources(values, referred, pump, bias_edge, duty, vctrl)
        out = noise.output_densities(values, sources, oscillator, duty, vctrl)
        cases.append((noise.rss(jitters(values, out).values()), duty, out))
    _, duty, out = max(cases, key=lambda case: case[0])
    each = jitters(values, out)

    figures = {}
    if oscillator is not None:
        figures["jitter_ps"] = noise.rss(each.values()) * 1e12
    for group, members in GROUPS.items():
        present = [each[name] for name in members if name in each]
        if present:
            figures[f"jitter_{group}_ps"] = noise.rss(present) * 1e12
    for name in ("sampler_ktc", "pump", "reference_input"):
        figures[f"jitter_{name}_ps"] = each[name] * 1e12
    figures["noise_duty"] = duty
    return figures, out, duty


def budget(corner, values, vctrl):
    """Jitter figures and notes at the corner; the spectra go to phase_noise.csv.

    Without a readable oscillator noise file the other sources are still given, and
    jitter_ps and jitter_osc_ps are left out.
    """
    decks = Decks(corner, vctrl)
    notes = []
    referred, pump, bias_edge, figures = referred_sources(decks, values, vctrl)

    oscillator = None
    try:
        offsets, density = noise.read_oscillator(corner.folder / OSCILLATOR_FILE)
        oscillator = noise.on_grid(offsets, density)
    except ValueError as error:
        notes.append(f"no jitter_ps: {error}")

    found, out, duty = assemble(values, vctrl, referred, pump, bias_edge, oscillator)
    figures.update(found)
    figures["noise_minutes"] = decks.minutes
    write_spectra(corner.folder / SPECTRA_FILE, out, oscillator)
    notes.append(f"noise budget at {duty}% duty, the worst of {', '.join(str(d) for d in DUTIES)}, "
                 f"vctrl {vctrl:.3f} V")
    return figures, notes


def write_spectra(path, out, oscillator):
    """Output phase density of every source, and the oscillator's own, in rad^2/Hz."""
    names = sorted(out)
    columns = [noise.GRID] + [out[name] for name in names]
    header = ["offset_hz"] + [f"{name}_rad2_per_hz" for name in names]
    if oscillator is not None:
        columns.append(oscillator)
        header.append("oscillator_free_rad2_per_hz")
    rows = np.column_stack(columns)
    lines = [",".join(header)] + [",".join(f"{value:.6e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
