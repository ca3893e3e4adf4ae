#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py   block decks at the crossings of the corner ranges
# ------------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.blocks import plain_deck  # noqa: E402
from benches.common import KIT, MODELS, PDK_ROOT, ROOT, processor_minutes  # noqa: E402
from meas import ngspice_log  # noqa: E402

FOLDER = ROOT / "build/crossings"
EXTRACTED = ROOT / "build/extracted/sspd.spice"

# ==============================================================================
# Crossings
# ==============================================================================
# name: MOS, resistor, capacitor, HBT and diode sections, temperature, supply
CROSSINGS = {
    "tt":           ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 27,  1.20),
    "slow_cold":    ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", -40, 1.14),
    "fast_hot_low": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 125, 1.14),
    "ss_bcs":       ("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ss", 125, 1.14),
    "ff_wcs":       ("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs", "dio_ff", -40, 1.26),
}

# deck and the cells it includes, in run order
DECKS = {
    "bias":        ["bias"],
    "cmos_div2":   ["cmos_div2"],
    "ref_buffer":  ["ref_buffer", "dll_delay"],
    "dll_delay":   ["dll_delay", "ref_buffer"],
    "cml_buffer":  ["bias", "cml_buffer"],
    "cml_div16":   ["bias", "cml_div16", "cmos_div2"],
    "window_comp": ["bias", "window_comp"],
    "sspd":        ["sspd", "ref_buffer", "dll_delay", "bias"],
}


def header(name):
    """The corner header of a crossing, in the form of the sign-off headers."""
    mos, res, cap, hbt, dio, temp, vdd = CROSSINGS[name]
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


# ==============================================================================
# Deck at a crossing
# ==============================================================================
CORNER_LINE = re.compile(r"(?im)^\.(?:lib\s+corner\w+\.lib\s+\w+|temp\s+\S+|param\s+(?:vdd|supply)\s*=\s*\S+)[ \t]*\n")


def at_crossing(text, deck, name, drive):
    """The deck's text with its corner lines replaced by the crossing's header.

    drive maps a deck parameter (swing, vcp_level), the text of an ideal bias
    source's value after a dot, or a whole line after a colon, to its value at the
    crossing. The fixed measure levels of the
    decks (0.6 V, and 0.24 and 0.96 V for 20 and 80%) follow the supply.
    """
    vdd = CROSSINGS[name][6]
    found = list(CORNER_LINE.finditer(text))
    if not any(match.group(0).lower().startswith(".lib cornermoslv") for match in found):
        raise ValueError(f"{deck} has no corner section")
    if not any(match.group(0).lower().startswith(".temp") for match in found):
        raise ValueError(f"{deck} sets no temperature")
    first = found[0].start()
    supply = "supply" in "".join(match.group(0).lower() for match in found)
    text = CORNER_LINE.sub("", text)
    inserted = header(name) + (f".param supply = {vdd}\n" if supply else "")
    text = text[:first] + inserted + text[first:]

    # drive at the crossing
    for key, value in drive.items():
        if key.startswith(":"):
            text, count = re.subn(rf"(?m)^(\s*){re.escape(key[1:])}\s*$", rf"\g<1>{value}", text)
        elif key.startswith("."):
            text, count = re.subn(rf"(?m)^(\w+\s+\w+\s+\w+\s+){re.escape(key[1:])}\s*$", rf"\g<1>{value}", text)
        else:
            text, count = re.subn(rf"(?m)^(\.param\s+{key}\s*=\s*)\S+", rf"\g<1>{value}", text)
        if count < 1:
            raise ValueError(f"{deck} has no {key} to set")

    # measure levels at the crossing's supply
    levels = {"0.6": vdd / 2, "0.24": 0.2 * vdd, "0.96": 0.8 * vdd}

    def scaled(line):
        line = re.sub(r"\b(val)=(0\.6|0\.24|0\.96)\b", lambda m: f"{m.group(1)}={levels[m.group(2)]:.4g}", line)
        return re.sub(r"\)=(0\.6)\b", lambda m: f")={levels[m.group(1)]:.4g}", line)
    return "\n".join(scaled(line) if line.lstrip().lower().startswith("meas") else line
                     for line in text.splitlines()) + "\n"


def run_deck(path):
    """Log text, exit status and processor minutes of one batch run in the deck's folder."""
    log_path = path.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return (log_path.read_text(errors="replace"), os.waitstatus_to_exitcode(status),
            (usage.ru_utime + usage.ru_stime) / 60)


def prepare(name, deck, drive):
    """Run folder and deck of one block at one crossing."""
    folder = FOLDER / name / deck
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    source = ROOT / "benches/blocks" / f"{deck}.sp"
    text = plain_deck.include_netlists(source.read_text(), source, DECKS[deck], plain_deck.NETLISTS)
    path = folder / f"{deck}.sp"
    path.write_text(at_crossing(text, source, name, drive))
    return path


# ==============================================================================
# Oscillator at a crossing
# ==============================================================================
# every cell but sspd, whose extraction stands first as in the sign-off benches
CELLS = ["coil", "vco", "loop_filter", "ref_buffer", "dll_delay", "bias", "cml_buffer",
         "cml_div16", "cmos_div2", "pfd", "fll_pump", "window_comp"]


class Crossing:
    """The attributes of a sign-off corner that the oscillator bench reads, for a crossing."""

    def __init__(self, name, part):
        self.corner = name
        self.folder = FOLDER / name / part
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", self.folder / ".spiceinit")
        self.header = self.folder / "header.spice"
        self.header.write_text(header(name))
        self.header_text = self.header.read_text()
        if not EXTRACTED.is_file():
            raise ValueError(f"{EXTRACTED.relative_to(ROOT)} missing, run signoff extract")
        lines = [f'.include "{EXTRACTED}"']
        lines += [f'.include "{plain_deck.NETLISTS / (cell + ".spice")}"' for cell in CELLS]
        self.netlist_text = "\n".join(lines) + "\n"
        self.temp = float(CROSSINGS[name][5])
        self.vdd = float(CROSSINGS[name][6])


def oscillator(name):
    """Band ends, the 8.0 GHz point with its gain and swing, and the band step there."""
    from benches.vco import vco_bench
    from meas import vco

    corner = Crossing(name, "oscillator")
    bench = vco_bench.Bench(corner)
    band, vctrl = vco_bench.find_8ghz(corner, bench=bench, band_chunks=vco_bench.BAND_CHUNKS)

    # f^-2 line through the two short end runs at mid-range
    ends = {run[0]: result[0] for _, run, result, *_ in bench.history[:2]}
    offset, slope = vco.inverse_square_line(*sorted(ends.items()))
    step = abs((offset + slope * (band + 1)) ** -0.5 - (offset + slope * band) ** -0.5)

    vctrl, frequency, swing, gain, _ = vco_bench.settled_centre(bench, band, vctrl)
    low, high = vco_bench.MARGIN, corner.vdd - vco_bench.MARGIN
    codes = vco_bench.CODES
    f_low, f_high = vco_bench.frequencies(bench, [(codes[0], low), (codes[-1], high)])
    return {
        "f_low_ghz": f_low / 1e9, "f_high_ghz": f_high / 1e9, "band_8g": band, "vctrl_8g": vctrl,
        "f_centre_ghz": frequency / 1e9, "swing_v": swing, "gain_mhz_per_v": gain / 1e6,
        "band_step_mhz": step / 1e6, "hbt_vbc_worst_v": max(entry[4] for entry in bench.history),
        "runs": bench.count,
    }


# ==============================================================================
# Loop bench at a crossing
# ==============================================================================

def corner_files(name, folder):
    """Header and cell list of a crossing in the form that signoff hands a command bench."""
    path = folder / "header.spice"
    path.write_text(header(name))
    netlist = folder / "cells.spice"
    lines = [f'.include "{EXTRACTED}"']
    lines += [f'.include "{plain_deck.NETLISTS / (cell + ".spice")}"' for cell in CELLS]
    netlist.write_text("\n".join(lines) + "\n")
    return path, netlist


def loop(name, jobs):
    """The loop bench run through at a crossing, its figures, notes and processor minutes.

    The bench reads its corner from the same variables that signoff sets, so it runs
    exactly as at a sign-off corner, with Magic's extraction of sspd first.
    """
    folder = FOLDER / name / "loop"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not EXTRACTED.is_file():
        raise ValueError(f"{EXTRACTED.relative_to(ROOT)} missing, run signoff extract")
    header_path, netlist = corner_files(name, folder)
    temp, vdd = CROSSINGS[name][5:]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_path),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                       SIGNOFF_CORNER=name)
    log_path = folder / "loop.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen([sys.executable, str(ROOT / "benches/loop/loop_bench.py"), "--jobs", str(jobs)],
                                   cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    result = loop_result(log_path.read_text(errors="replace"), os.waitstatus_to_exitcode(status))
    return dict(result, minutes=(usage.ru_utime + usage.ru_stime) / 60)


def loop_result(text, status):
    """Figures, notes and checks of a loop bench log. A figure printed twice, an exit
    status other than 0 or a loop that did not lock is a miss."""
    figures = {}
    repeated = []
    for match in re.finditer(rf"(?m)^(\w+) = ({ngspice_log.NUMBER})$", text):
        if match.group(1) in figures:
            repeated.append(match.group(1))
        figures[match.group(1)] = float(match.group(2))
    notes = re.findall(r"(?m)^note: (.*)$", text)
    checks = [(f"bench ran to its end (exit {status})", status == 0),
              ("loop locked", figures.get("locked") == 1)]
    if repeated:
        checks.append((f"figures printed once ({', '.join(repeated)} twice)", False))
    return {"figures": figures, "notes": notes, "checks": checks}


# ==============================================================================
# Helper and window decks of the model bench
# ==============================================================================

def helper_and_window(name, vctrl):
    """FLL pump, PFD, comparator and loop filter fits of the model bench at vctrl."""
    from benches.model import model_bench

    corner = Crossing(name, "model")
    values, extra = model_bench.helper_fits(corner, vctrl)
    values.update(model_bench.window_fits(corner, vctrl))
    return {
        "fll_current_ua": values["fll_current"] * 1e6,
        "dead_zone_late_ps": extra["fll_dead_zone_late"] * 1e12,
        "dead_zone_early_ps": extra["fll_dead_zone_early"] * 1e12,
        "phase_far_ps": values["phase_far"] * 1e12,
        "pfd_min_pulse_ps": values["pfd_min_pulse"] * 1e12,
        "comp_hi_v": values["comp_hi"], "comp_lo_v": values["comp_lo"],
        "lf_r1_kohm": values["lf_r1"] / 1e3, "lf_c1_pf": values["lf_c1"] * 1e12,
        "lf_c2_pf": values["lf_c2"] * 1e12, "lf_r3_kohm": values["lf_r3"] / 1e3,
        "lf_c3_pf": values["lf_c3"] * 1e12,
    }


# ==============================================================================
# Figures and checks of each deck
# ==============================================================================
# The bounds are the blocks' own design figures, from their failure notes and the
# start-up sequence. Each check is (text, passed).
#
# The model's sweep of the FLL current timed ACQUIRE out above 2.5 mA at the typical
# oscillator gain of 369 MHz/V, so the FLL is judged on the product of the two.
MOST_FLL_GAIN   = 2.5 * 369.0
LEAST_BIAS_UA   = 32.0
LEAST_CML_SWING = 0.4
SKEW_PS         = 5.0
LEAST_DLL_RANGE = 125.0
PRESET_NS       = 300.0
WIDEST_DEAD_PS  = 450.0
FAR_MARGIN_PS   = 175.0
LEAST_HYST_MV   = 5.0
MARGIN_V        = 0.2


def echoed(text, pattern):
    """Numbers of the one echoed line that matches pattern, or ValueError."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"echo {pattern!r} found {len(found)} times, not once")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    return [float(value) for value in values]


def bias_figures(text, found, context):
    figures = {"start_us": ngspice_log.one(found, "start_time") * 1e6,
               "out_ua": ngspice_log.one(found, "i_dll") * 1e6,
               "supply_ua": -ngspice_log.one(found, "i_total") * 1e6}
    checks = [("bias starts", figures["start_us"] < 3),
              (f"each output at least {LEAST_BIAS_UA:g} uA", figures["out_ua"] >= LEAST_BIAS_UA)]
    return figures, checks


def cmos_div2_figures(text, found, context):
    ratio, = echoed(text, rf"^division ratio ({ngspice_log.NUMBER}),")
    figures = {"ratio": ratio, "delay_rise_ps": ngspice_log.one(found, "delayrise") * 1e12,
               "delay_fall_ps": ngspice_log.one(found, "delayfall") * 1e12,
               "current_ua": -ngspice_log.one(found, "currentavg") * 1e6}
    return figures, [("divides by 2 at 500 MHz", abs(ratio - 2) < 0.01)]


def ref_buffer_figures(text, found, context):
    figures = {}
    for duty in (50, 55):
        for key in ("skew_rise", "skew_fall", "ref_rise", "ref_fall", "refb_rise", "refb_fall"):
            figures[f"{key}_{duty}_ps"] = ngspice_log.one(found, f"{key}_{duty}") * 1e12
    skews = [abs(figures[f"{key}_{duty}_ps"]) for key in ("skew_rise", "skew_fall") for duty in (50, 55)]
    edges = [figures[f"{key}_{duty}_ps"] for key in ("ref_rise", "ref_fall", "refb_rise", "refb_fall")
             for duty in (50, 55)]
    figures["skew_worst_ps"] = max(skews)
    figures["edge_worst_ps"] = max(edges)
    return figures, [(f"ref and refb cross within {SKEW_PS:g} ps", max(skews) <= SKEW_PS)]


def dll_delay_figures(text, found, context):
    table = ngspice_log.rows(text, "vdll_V", 4, "floor_ps")
    fall = [row[1] for row in table]
    floor, = echoed(text, rf"^floor_ps = ({ngspice_log.NUMBER})$")
    span, = echoed(text, rf"^range_ps = ({ngspice_log.NUMBER})$")
    figures = {"floor_ps": floor, "range_ps": span,
               "eor_low_v": ngspice_log.one(found, "eor_low"), "eor_high_v": ngspice_log.one(found, "eor_high"),
               "preset_ns": ngspice_log.one(found, "preset_ns") * 1e9,
               "preset_v": ngspice_log.one(found, "preset_v")}
    checks = [("delay rises with vdll", all(b > a for a, b in zip(fall, fall[1:]))),
              (f"range at least {LEAST_DLL_RANGE:g} ps", span >= LEAST_DLL_RANGE),
              (f"preset to 0.5 V within {PRESET_NS:g} ns", figures["preset_ns"] <= PRESET_NS)]
    return figures, checks


def cml_buffer_figures(text, found, context):
    swings = [ngspice_log.one(found, "swing_diff", index) for index in range(3)]
    figures = {"swing_7g2_v": swings[0], "swing_8g0_v": swings[1], "swing_8g8_v": swings[2],
               "supply_ma": -ngspice_log.one(found, "idda", 1) * 1e3,
               "cin_ff": ngspice_log.one(found, "cin", 1) * 1e15}
    return figures, [(f"at least {LEAST_CML_SWING * 1e3:g} mV pp differential", min(swings) >= LEAST_CML_SWING)]


def cml_div16_figures(text, found, context):
    ratios = [ngspice_log.one(found, "ratio", index) for index in range(3)]
    duties = [ngspice_log.one(found, "duty", index) for index in range(3)]
    figures = {"ratio_low": ratios[0], "ratio_8g0": ratios[1], "ratio_high": ratios[2],
               "duty_worst": max(duties, key=lambda duty: abs(duty - 0.5)),
               "delay_8g0_ps": ngspice_log.one(found, "delay", 1) * 1e12,
               "bias_ua": ngspice_log.one(found, "ibias_ua", 1)}
    return figures, [("divides by 16 at both band ends and 8.0 GHz", all(abs(ratio - 16) < 0.5 for ratio in ratios))]


def window_comp_figures(text, found, context):
    high, hysteresis_high = echoed(
        text, rf"^at the filtered node: comp_hi threshold ({ngspice_log.NUMBER}), hysteresis ({ngspice_log.NUMBER})$")
    low, hysteresis_low = echoed(
        text, rf"^at the filtered node: comp_lo threshold ({ngspice_log.NUMBER}), hysteresis ({ngspice_log.NUMBER})$")
    figures = {"comp_hi_v": high, "comp_lo_v": low,
               "hysteresis_hi_mv": hysteresis_high * 1e3, "hysteresis_lo_mv": hysteresis_low * 1e3}
    vdd = context["vdd"]
    checks = [("thresholds inside the control range", MARGIN_V <= low < high <= vdd - MARGIN_V),
              (f"both comparators keep {LEAST_HYST_MV:g} mV of hysteresis",
               min(figures["hysteresis_hi_mv"], figures["hysteresis_lo_mv"]) >= LEAST_HYST_MV)]
    oscillator = context.get("oscillator")
    if oscillator:
        span = (high - low) * oscillator["gain_mhz_per_v"]
        figures["window_span_mhz"] = span
        checks.append(("window spans more than a band step", span > oscillator["band_step_mhz"]))
    return figures, checks


def sspd_figures(text, found, context):
    rows = ngspice_log.rows(text, "duty  kpd_ua_per_rad", 9, "width_spread_pct")
    if [row[0] for row in rows] != [0.45, 0.5, 0.55]:
        raise ValueError("the sspd deck's duty rows are not 45, 50 and 55%")
    figures = {"zero_a_deg": ngspice_log.one(found, "zero_a_deg")}
    for row in rows:
        figures[f"kpd_{row[0] * 100:.0f}_ua_rad"] = row[1]
    figures["width_50_ns"] = rows[1][2]
    figures["guard_least_ns"] = min(min(row[6:9]) for row in rows)
    kpd = [row[1] for row in rows]
    return figures, [("pump A gain positive at every duty", min(kpd) > 0),
                     ("pulses inside their reference phases", figures["guard_least_ns"] > 0)]


def oscillator_checks(figures, vdd):
    return [("lowest band reaches 7.8 GHz", figures["f_low_ghz"] <= 7.8),
            ("highest band reaches 8.2 GHz", figures["f_high_ghz"] >= 8.2),
            ("8.0 GHz inside the control range",
             MARGIN_V <= figures["vctrl_8g"] <= vdd - MARGIN_V and abs(figures["f_centre_ghz"] - 8.0) < 0.002)]


def helper_checks(figures, vdd, oscillator):
    widest = max(figures["dead_zone_late_ps"], figures["dead_zone_early_ps"])
    checks = [(f"FLL dead zone at most {WIDEST_DEAD_PS:g} ps", widest <= WIDEST_DEAD_PS),
              (f"phase_far at least {FAR_MARGIN_PS:g} ps beyond the dead zone",
               figures["phase_far_ps"] >= widest + FAR_MARGIN_PS),
              ("comparator thresholds inside the control range",
               MARGIN_V <= figures["comp_lo_v"] < figures["comp_hi_v"] <= vdd - MARGIN_V),
              ("PFD resets within half a reference period", 0 < figures["pfd_min_pulse_ps"] < 2000)]
    if oscillator:
        product = figures["fll_current_ua"] / 1e3 * oscillator["gain_mhz_per_v"]
        figures["fll_gain_mhz_ma_per_v"] = product
        checks.append((f"FLL current times oscillator gain at most {MOST_FLL_GAIN:g} MHz mA/V",
                       product <= MOST_FLL_GAIN))
    return checks


FIGURES = {
    "bias": bias_figures, "cmos_div2": cmos_div2_figures, "ref_buffer": ref_buffer_figures,
    "dll_delay": dll_delay_figures, "cml_buffer": cml_buffer_figures, "cml_div16": cml_div16_figures,
    "window_comp": window_comp_figures, "sspd": sspd_figures,
}


# ==============================================================================
# Runs
# ==============================================================================

def block(name, deck, drive, context):
    """Figures, checks and processor minutes of one deck, or its failure as a check."""
    path = prepare(name, deck, drive)
    text, status, minutes = run_deck(path)
    entry = {"minutes": minutes, "figures": {}, "checks": []}
    if status != 0 or "simulation(s) aborted" in text:
        entry["checks"] = [(f"deck ran to its end (exit {status})", False)]
        return entry
    try:
        found = ngspice_log.measurements(text)
        entry["figures"], entry["checks"] = FIGURES[deck](text, found, context)
    except ValueError as error:
        entry["checks"] = [(f"figures read from the log: {error}", False)]
    return entry


def fitted(function, *arguments):
    """Figures of a bench function, or the error that stopped it."""
    before = processor_minutes()
    try:
        return function(*arguments), None, processor_minutes() - before
    except (ValueError, SystemExit) as error:
        return {}, str(error) or "ngspice failed", processor_minutes() - before


def crossing(name, decks, reuse=False):
    """Runs of one crossing. With reuse, the bias, oscillator and helper figures of
    its last run stand, and only the named decks run again."""
    vdd = CROSSINGS[name][6]
    path = FOLDER / name / "figures.json"
    if reuse:
        if not path.is_file():
            raise ValueError(f"{name} has no run to reuse")
        results = json.loads(path.read_text())
    else:
        results = {}
        # bias first, because two decks take its current in place of their ideal source
        results["bias"] = block(name, "bias", {}, {"vdd": vdd})
        found, error, minutes = fitted(oscillator, name)
        checks = oscillator_checks(found, vdd) if found else [(f"oscillator runs: {error}", False)]
        results["oscillator"] = {"minutes": minutes, "figures": found, "checks": checks}
    bias_ua = results["bias"]["figures"].get("out_ua")
    figures = results["oscillator"]["figures"]
    context = {"vdd": vdd, "oscillator": figures}
    swing = figures.get("swing_v")
    vctrl = figures.get("vctrl_8g")

    # a deck whose drive is missing is a miss, never a run at a stand-in value
    for deck in decks:
        drive = {}
        if deck in ("ref_buffer", "dll_delay"):
            if bias_ua is None:
                results[deck] = skipped("the bias deck gave no current")
                continue
            drive = {".50u": f"{bias_ua:.2f}u"}
        if deck in ("cml_buffer", "cml_div16", "sspd"):
            if swing is None:
                results[deck] = skipped("the oscillator gave no swing")
                continue
            drive = {"swing": f"{swing:.4f}"}
            if deck == "cml_div16":
                drive[":foreach freq 7.2e9 8.0e9 8.8e9"] = (f"foreach freq {figures['f_low_ghz']:.4f}e9 8.0e9 "
                                                           f"{figures['f_high_ghz']:.4f}e9")
            if deck == "sspd":
                drive["vcp_level"] = f"{vctrl:.4f}"
        results[deck] = block(name, deck, drive, context)

    if not reuse:
        if vctrl is None:
            results["model_decks"] = skipped("the oscillator gave no vctrl")
            return results
        found, error, minutes = fitted(helper_and_window, name, vctrl)
        checks = (helper_checks(found, vdd, figures) if found
                  else [(f"helper and window decks: {error}", False)])
        results["model_decks"] = {"minutes": minutes, "figures": found, "checks": checks}
    return results


def skipped(reason):
    return {"minutes": 0.0, "figures": {}, "checks": [(f"not run, {reason}", False)]}


def rejudge(name, results):
    """Figures and checks made again from the logs and stored figures of a crossing's runs.

    A deck whose run failed keeps its failure.
    """
    vdd = CROSSINGS[name][6]
    oscillator = results.get("oscillator", {}).get("figures", {})
    context = {"vdd": vdd, "oscillator": oscillator}
    if oscillator:
        results["oscillator"]["checks"] = oscillator_checks(oscillator, vdd)
    for deck, entry in results.items():
        ran = not any(text.startswith(("deck ran", "not run")) for text, _ in entry["checks"])
        log = FOLDER / name / deck / f"{deck}.log"
        if deck in FIGURES and ran and log.is_file():
            text = log.read_text(errors="replace")
            try:
                entry["figures"], entry["checks"] = FIGURES[deck](text, ngspice_log.measurements(text), context)
            except ValueError as error:
                entry["figures"], entry["checks"] = {}, [(f"figures read from the log: {error}", False)]
    model = results.get("model_decks", {})
    if model.get("figures"):
        model["checks"] = helper_checks(model["figures"], vdd, oscillator)
    return results


def table(names):
    """Every figure and check of the named crossings that have run, side by side."""
    runs = {}
    for name in names:
        path = FOLDER / name / "figures.json"
        if path.is_file():
            runs[name] = rejudge(name, json.loads(path.read_text()))
    if not runs:
        raise ValueError("no crossing has run")
    columns = list(runs)
    parts = []
    for part in runs[columns[0]]:
        keys = []
        for name in columns:
            keys += [key for key in runs[name].get(part, {}).get("figures", {}) if key not in keys]
        print(f"{part:<14} {'':<22}" + "".join(f"{name:>14}" for name in columns))
        for key in keys + ["minutes"]:
            cells = []
            for name in columns:
                entry = runs[name].get(part, {})
                value = entry.get("minutes") if key == "minutes" else entry.get("figures", {}).get(key)
                cells.append(f"{value:>14.4g}" if isinstance(value, (int, float)) else f"{'-':>14}")
            print(f"{'':<14} {key:<22}" + "".join(cells))
        parts.append(part)
    misses = [(name, part, text) for name in columns for part in runs[name]
              for text, passed in runs[name][part]["checks"] if not passed]
    print()
    for name, part, text in misses:
        print(f"miss: {name} {part}: {text}")
    print(f"misses = {len(misses)}")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("crossings", nargs="*", default=list(CROSSINGS), help="crossings to run")
    parser.add_argument("--decks", default=",".join(DECKS), help="block decks after bias, comma separated")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the bias, oscillator and helper figures of the last run, run the decks again")
    parser.add_argument("--table", action="store_true", help="print the table of the runs made, run nothing")
    parser.add_argument("--loop", action="store_true",
                        help="run the loop bench through at each named crossing in place of the decks")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in the loop bench")
    options = parser.parse_args()
    unknown = [name for name in options.crossings if name not in CROSSINGS]
    decks = [deck for deck in options.decks.split(",") if deck and deck != "bias"]
    unknown += [deck for deck in decks if deck not in FIGURES]
    if unknown:
        sys.exit(f"unknown crossing or deck: {', '.join(unknown)}")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["PDK_ROOT"] = str(PDK_ROOT)

    if options.loop:
        misses = []
        for name in options.crossings:
            result = loop(name, options.jobs)
            (FOLDER / name / "loop" / "figures.json").write_text(json.dumps(result, indent=1))
            for key, value in result["figures"].items():
                print(f"{name} {key} = {value:.6g}")
            for text in result["notes"]:
                print(f"{name} note: {text}")
            print(f"{name} processor_minutes = {result['minutes']:.4g}")
            misses += [f"{name} loop: {text}" for text, passed in result["checks"] if not passed]
        for text in misses:
            print(f"miss: {text}")
        print(f"misses = {len(misses)}")
        sys.exit(1 if misses else 0)

    if not options.table:
        for name in options.crossings:
            results = crossing(name, decks, options.reuse)
            (FOLDER / name / "figures.json").write_text(json.dumps(results, indent=1))
    misses = table(options.crossings)
    print(f"core_minutes = {processor_minutes():.4g}")
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
