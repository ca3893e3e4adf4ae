#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pulling.py   oscillator frequency per added tank load
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import Corner, figure, processor_minutes  # noqa: E402
from benches.vco import vco_bench  # noqa: E402

# 20 fF a side moves the tank about 54 MHz at tt, over two hundred times the
# 0.2 MHz that the settling criterion leaves, and 10 fF gave the same slope within 0.2%.
ADDED_LOAD = 20e-15


def loaded_bench(corner, fit, load):
    """Oscillator bench with `load` on each tank node, started from the fit's settled run."""
    bench = vco_bench.Bench(corner, 1, tank_load=load)
    bench.label = f"pull_{load * 1e15:g}f_"
    if fit.get("start"):
        means, kick = fit["start"]
        means = dict(means, vctrl=means["vctrl"] - fit["vctrl"])
        bench.settled.append(((fit["band"], fit["vctrl"]), means, float(kick)))
    return bench


def pulling(corner, fit, load=ADDED_LOAD):
    """Hz per F of load added on each tank node, at the fitted band and vctrl.

    The fit's own centre run is the unloaded frequency, so the two runs differ in
    the added capacitors alone.
    """
    if not load > 0:
        raise ValueError("the added load must be positive")
    bench = loaded_bench(corner, fit, load)
    (frequency, _), = bench.oscillate([(fit["band"], fit["vctrl"])])
    slope = (frequency - fit["frequency"]) / load
    if not slope < 0:
        raise ValueError(f"the oscillator did not slow with {load * 1e15:g} fF added a side: "
                         f"{fit['frequency'] * 1e-9:.6f} GHz to {frequency * 1e-9:.6f} GHz")
    return slope


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--name", default="pulling", help="run folder under build/ for a hand run")
    parser.add_argument("--fit", default=None, help="take the oscillator fit from this file")
    parser.add_argument("--loads", default=f"{ADDED_LOAD * 1e15:g}", help="added loads a side, fF")
    options = parser.parse_args()

    from benches.fits import OSCILLATOR_CELLS, complete_netlist, oscillator_fit

    try:
        corner = Corner(options.name, OSCILLATOR_CELLS)
        corner.netlist_text, _ = complete_netlist(corner, OSCILLATOR_CELLS)
        fit = oscillator_fit(corner, options.fit)
        for load in [float(value) * 1e-15 for value in options.loads.split(",") if value]:
            figure(f"pulling_{load * 1e15:g}f_mhz_per_ff", pulling(corner, fit, load) * 1e-21)
    except (ValueError, FileNotFoundError, KeyError) as error:
        sys.stderr.write(f"pulling: {error}\n")
        sys.exit(1)
    figure("run_minutes", float(processor_minutes()))


if __name__ == "__main__":
    main()
