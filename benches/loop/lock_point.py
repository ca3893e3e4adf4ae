#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_point.py   loop gain at the typical lock point against its design
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import Corner, figure  # noqa: E402
from benches.loop import loop_bench  # noqa: E402
from model import loop  # noqa: E402

# The loop is sized for 12 MHz and 70 deg at typical. The typical point may sit 15% below
# its design, and never above the window.
DESIGN_BANDWIDTH = 12e6
SPREAD           = 0.15
DESIGN_MARGIN    = 60.0


def main():
    corner = Corner("lock_point", loop_bench.CELLS)
    fit = loop_bench.fit_oscillator(corner)
    values, _ = loop_bench.detector_fits(corner, fit)
    values.update(loop_bench.filter_fits(corner, fit), ref_period=loop_bench.REF_PERIOD, ratio=loop_bench.RATIO)

    point = (fit["gain"], fit["swing"])
    bandwidth = loop.bandwidth(values, 50, point=point)
    margin = loop.phase_margin(values, 50, point=point)
    figure("fit_gain_mhz_per_v", fit["gain"] * 1e-6)
    figure("fit_swing", fit["swing"])
    figure("kpd_ua_per_rad", values["pd_gain_50"] * 1e6)
    figure("bandwidth_mhz", bandwidth * 1e-6)
    figure("phase_margin_deg", margin)

    low, high = DESIGN_BANDWIDTH * (1 - SPREAD), loop.BANDWIDTH_WINDOW[1]
    if not low <= bandwidth <= high or margin < DESIGN_MARGIN:
        sys.stderr.write(f"lock point off its design: {bandwidth * 1e-6:.2f} MHz, {margin:.1f} deg "
                         f"against {low * 1e-6:.2f} to {high * 1e-6:.2f} MHz and {DESIGN_MARGIN:.0f} deg\n")
        print("lock point off its design")
        sys.exit(1)


if __name__ == "__main__":
    main()
