#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet plots from the typical hand runs
# ------------------------------------------------------------------------------
"""Writes the PNG plots beside this file from the run folders of `signoff run` at tt:
the vco bench at -40 and 125 C and the loop bench."""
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


def tuning():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for temp, colour in (("-40", "tab:blue"), ("125", "tab:red")):
        table = np.loadtxt(RUNS / f"vco/tt_temp_{temp}/tuning.csv", delimiter=",", skiprows=1)
        for index, (code, low, high) in enumerate(table):
            axes.plot([0.2, 1.0], [low / 1e9, high / 1e9], color=colour, linewidth=0.8,
                      label=f"{temp} C" if index == 0 else None)
    axes.axhspan(7.8, 8.2, color="tab:green", alpha=0.15, label="7.8 to 8.2 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Loaded VCO, 16 bands at both ends of vctrl, tt, schematic", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


def lock_transient():
    data = read_wrdata(RUNS / "loop/tt/settle_settle.dat")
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
    tuning()
    lock_transient()
