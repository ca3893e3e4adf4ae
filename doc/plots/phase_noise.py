#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phase_noise.py   generates the phase noise plot by source
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RUN = ROOT / "build/signoff/munsspll/spec/model/tt/phase_noise.csv"

LABELS = {
    "oscillator": "oscillator",
    "sampler_ktc": "sampler kT/C",
    "pump": "pump A",
    "reference_edge": "reference buffer edge",
    "reference_input": "reference input floor",
    "bias": "bias",
    "filter_r1": "R1",
    "filter_r3": "R3",
}


def read(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2 or "offset_hz" not in data.dtype.names:
        raise SystemExit(f"{path}: not a phase noise table")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--csv", default=str(RUN), help="phase_noise.csv of a model bench run")
    parser.add_argument("--title", default="Output phase noise by source, tt, model estimate")
    options = parser.parse_args()
    data = read(options.csv)
    offset = data["offset_hz"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    total = np.zeros_like(offset)
    for key, label in LABELS.items():
        column = f"{key}_rad2_per_hz"
        if column not in data.dtype.names:
            continue
        total += data[column]
        axes.semilogx(offset, 10 * np.log10(data[column] / 2), label=label, linewidth=1)
    axes.semilogx(offset, 10 * np.log10(total / 2), "k", label="sum", linewidth=2)
    axes.set_xlabel("offset from 8.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(options.title, fontsize=10)
    axes.set_ylim(-180, -80)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(HERE / "phase_noise.png")


if __name__ == "__main__":
    main()
