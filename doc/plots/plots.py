#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet plots from bench run folders
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from meas import lock  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402
from model import loop, params  # noqa: E402

SETTLE_DATA = "settle_run.dat"
SPECTRA = "phase_noise.csv"
CODES = range(16)

# phase noise columns, in legend order
SOURCES = {
    "oscillator": "oscillator",
    "sampler_ktc": "sampler kT/C",
    "pump": "pump A",
    "reference_edge": "reference buffer edge",
    "reference_input": "reference input floor",
    "bias": "bias",
    "filter_r1": "R1",
    "filter_r3": "R3",
}


# ==============================================================================
# Readers
# ==============================================================================

def parameter_file(folder):
    """The one model_CORNER.params that a model bench run leaves in its folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no run folder {folder}")
    found = sorted(folder.glob("model_*.params"))
    if len(found) != 1:
        raise FileNotFoundError(f"{folder}: {len(found)} model_*.params files, expected one")
    return found[0]


def read_tuning(folder):
    """Band ends and the 8 GHz band's nine-point curve from a model bench run folder."""
    values = params.read(parameter_file(folder))
    low, high = values["osc_v_lo"], values["osc_v_hi"]
    bands = np.array([[values[f"osc_f_lo_{code}"], values[f"osc_f_hi_{code}"]] for code in CODES])
    if not np.all(bands > 0) or not high > low:
        raise ValueError(f"{folder}: band table is not a set of positive frequencies over a rising vctrl")
    vctrl, frequency, swing = loop.curve(values)
    gain = np.gradient(frequency, vctrl, edge_order=2)
    return {"low": low, "high": high, "bands": bands, "band_8g": int(values["osc_band_8g"]),
            "vctrl": vctrl, "frequency": frequency, "swing": swing, "gain": gain}


def read_settling(folder):
    """Sampled phase error and the control voltages of a loop bench's settling run."""
    data = read_wrdata(Path(folder) / SETTLE_DATA)
    missing = [name for name in ("time", "tank", "v(x1.ref)", "v(x1.vctrl)", "v(x1.vdll)") if name not in data]
    if missing:
        raise ValueError(f"{folder}: {SETTLE_DATA} has no column {', '.join(missing)}")
    t, ref = data["time"], data["v(x1.ref)"]
    threshold = (ref.max() + ref.min()) / 2
    edges, error = lock.sampled_phase_error(t, data["tank"], t, ref, threshold)
    if edges.size <= lock.WINDOW:
        raise ValueError(f"{folder}: {edges.size} reference edges, too few for a settling run")
    return {"time": t, "edges": edges, "error": error - np.mean(error[-lock.WINDOW:]),
            "vctrl": data["v(x1.vctrl)"], "vdll": data["v(x1.vdll)"]}


def read_spectra(folder):
    """Output phase noise by source (rad2/Hz) from a model bench run folder."""
    path = Path(folder) / SPECTRA
    lines = path.read_text().splitlines()
    header = lines[0].split(",") if lines else []
    if "offset_hz" not in header:
        raise ValueError(f"{path}: no offset_hz column")
    try:
        table = np.array([[float(field) for field in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: a row is not all numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: garbled table")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    found = {key: columns[f"{key}_rad2_per_hz"] for key in SOURCES if f"{key}_rad2_per_hz" in columns}
    if not found:
        raise ValueError(f"{path}: no source column")
    return columns["offset_hz"], found


# ==============================================================================
# Plots
# ==============================================================================

def draw_tuning(plt, found, label):
    figure, (bands, window) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=72)
    for code, (low, high) in enumerate(found["bands"]):
        colour = "tab:red" if code == found["band_8g"] else "tab:blue"
        bands.plot([found["low"], found["high"]], [low / 1e9, high / 1e9], color=colour, linewidth=0.8)
    bands.axhspan(7.8, 8.2, color="tab:green", alpha=0.15)
    bands.set_xlabel("vctrl (V)")
    bands.set_ylabel("frequency (GHz)")
    bands.set_title(f"16 bands, band {found['band_8g']} in red", fontsize=9)
    window.plot(found["vctrl"], found["swing"] * found["gain"] / 1e6, ".-", linewidth=0.8, markersize=4)
    window.set_xlabel("vctrl (V)")
    window.set_ylabel("swing x gain (MHz)")
    window.set_title(f"Nine points on band {found['band_8g']}", fontsize=9)
    figure.suptitle(f"Loaded VCO, {label}", fontsize=9)
    figure.tight_layout()
    return figure


def draw_lock(plt, found, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.0), dpi=72, sharex=True)
    top.plot(found["edges"] * 1e9, found["error"] * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-2, 2, color="tab:green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Settling run, {label}", fontsize=9)
    t = found["time"]
    step = max(1, t.size // 2000)
    bottom.plot(t[::step] * 1e9, found["vctrl"][::step], linewidth=0.8, label="vctrl")
    bottom.plot(t[::step] * 1e9, found["vdll"][::step], linewidth=0.8, label="vdll")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    return figure


def draw_spectra(plt, found, label):
    offset, sources = found
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=72)
    total = np.zeros_like(offset)
    for key, density in sources.items():
        total += density
        axes.semilogx(offset, 10 * np.log10(density / 2), label=SOURCES[key], linewidth=1)
    axes.semilogx(offset, 10 * np.log10(total / 2), "k", label="sum", linewidth=2)
    axes.set_xlabel("offset from 8.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {label}", fontsize=9)
    axes.set_ylim(-180, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    return figure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, help="run folder of a model bench at one corner")
    parser.add_argument("--model-label", default="model bench", help="the model run, for the titles")
    parser.add_argument("--loop", type=Path, help="run folder of a loop bench at one corner")
    parser.add_argument("--loop-label", default="loop bench", help="the loop run, for the title")
    options = parser.parse_args()
    if options.model is None and options.loop is None:
        parser.error("give --model, --loop or both")

    # every file is read before any plot is written
    try:
        work = []
        if options.model is not None:
            work += [("tuning", draw_tuning, read_tuning(options.model), options.model_label),
                     ("phase_noise", draw_spectra, read_spectra(options.model), options.model_label)]
        if options.loop is not None:
            work.append(("lock_transient", draw_lock, read_settling(options.loop), options.loop_label))
    except (OSError, ValueError, KeyError) as error:
        sys.stderr.write(f"plots: {error}\n")
        sys.exit(1)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for name, draw, found, label in work:
        draw(plt, found, label).savefig(HERE / f"{name}.png")
        print(f"wrote {HERE / name}.png")


if __name__ == "__main__":
    main()
