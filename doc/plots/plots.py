#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet plots from the typical hand runs
# ------------------------------------------------------------------------------
"""Writes the PNG plots beside this file from the run folders of `signoff run`, or of
hand runs laid out the same way (--runs): the vco bench at each corner at -40 and
125 C and the loop bench at tt."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/signoff/munsspll/spec"
sys.path.insert(0, str(ROOT))

from meas import lock  # noqa: E402
from meas.waveform import read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent


def tuning(runs):
    folders = sorted(folder for folder in (runs / "vco").glob("*_temp_*") if (folder / "tuning.csv").exists())
    if not folders:
        raise FileNotFoundError(f"no vco run with tuning.csv under {runs / 'vco'}")
    figure, (bands, window) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for folder, colour in zip(folders, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        label = folder.name.replace("_temp_", ", ") + " C"
        table = np.loadtxt(folder / "tuning.csv", delimiter=",", skiprows=1)
        for index, (code, low, high) in enumerate(table):
            bands.plot([0.2, folder_vdd(folder) - 0.2], [low / 1e9, high / 1e9], color=colour,
                       linewidth=0.8, label=label if index == 0 else None)

        # swing times gain at the nine points
        vctrl, _, swing, gain = np.loadtxt(folder / "window.csv", delimiter=",", skiprows=1, unpack=True)
        window.plot(vctrl, swing * gain / 1e6, ".-", color=colour, linewidth=0.8, markersize=4, label=label)
    bands.axhspan(7.8, 8.2, color="tab:green", alpha=0.15, label="7.8 to 8.2 GHz")
    bands.set_xlabel("vctrl (V)")
    bands.set_ylabel("frequency (GHz)")
    bands.set_title("16 bands at both ends of vctrl", fontsize=9)
    bands.legend(loc="upper left", fontsize=7)
    window.set_xlabel("vctrl (V)")
    window.set_ylabel("swing x gain (MHz)")
    window.set_title("Nine points at the 8.0 GHz band", fontsize=9)
    window.legend(fontsize=7)
    figure.suptitle("Loaded VCO, settled envelope, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def folder_vdd(folder):
    """Supply of a run folder, from the .param vdd line of its header."""
    for line in (folder / "header.spice").read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=")[1])
    raise ValueError(f"{folder / 'header.spice'} sets no vdd")


def lock_transient(runs):
    data = read_wrdata(runs / "loop/tt/settle_settle.dat")
    t = data["time"]
    edges, error = lock.sampled_phase_error(t, data["tank"], t, data["v(x1.ref)"], 0.6)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    top.plot(edges * 1e9, (error - np.mean(error[-lock.WINDOW:])) * 1e12, ".-", markersize=3)
    top.axhspan(-2, 2, color="tab:green", alpha=0.15)
    top.set_ylabel("phase error (ps)")
    top.set_title("Settling run, tt, schematic (fitted VCO, dividers)", fontsize=10)
    step = max(1, t.size // 4000)
    bottom.plot(t[::step] * 1e9, data["v(x1.vctrl)"][::step], linewidth=0.8, label="vctrl")
    bottom.plot(t[::step] * 1e9, data["v(x1.vdll)"][::step], linewidth=0.8, label="vdll")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder laid out as signoff's spec runs")
    parser.add_argument("plots", nargs="*", default=["tuning", "lock_transient"])
    options = parser.parse_args()
    for name in options.plots:
        {"tuning": tuning, "lock_transient": lock_transient}[name](options.runs)
