#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tail_check.py   pump A's tail current against its design at tt
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.blocks import plain_deck  # noqa: E402
from benches.common import ROOT, Corner, figure, processor_minutes, read_figures  # noqa: E402
from benches.loop import loop_bench  # noqa: E402
from benches.model import model_bench  # noqa: E402

DECK = ROOT / "benches/blocks/sspd_tail.sp"
CELLS = ["sspd", "ref_buffer", "dll_delay", "bias"]
FOLDER = ROOT / "build/tail_check"

# MPTA is 13 fingers of MPTR's unit, and MNT feeds MPTR the current of MPB (two
# units of MNB each). The ratio is held here and never read from the netlist,
# because a tail drawn at the wrong width would otherwise set its own design.
TAIL_RATIO = 13.0

# MPTA is saturated, so its current stays within a few percent of the mirror's.
BOUNDS = (0.9, 1.1)

FIGURES = (
    "pulse_a_ns",
    "tail_a_ua",
    "mpb_ua",
    "ib_sspd_ua",
    "charge_a_fc",
    "tail_vds_v",
    "tail_vdsat_v",
)


# ==============================================================================
# Log and verdict
# ==============================================================================

def parse(text):
    """Every figure of the deck's log, once each and finite, or ValueError."""
    values = read_figures(text, FIGURES)
    if values["pulse_a_ns"] <= 0:
        raise ValueError("pulse A never rose in the measured cycles")
    if values["mpb_ua"] <= 0:
        raise ValueError(f"MPB carries no current ({values['mpb_ua']:g} uA)")
    return values


def tail_over_design(values):
    """Tail current over TAIL_RATIO times MPB's current."""
    return values["tail_a_ua"] / (TAIL_RATIO * values["mpb_ua"])


def failures(values, bounds=BOUNDS):
    """A message if the tail is outside its bounds, else nothing."""
    share = tail_over_design(values)
    low, high = bounds
    if low <= share <= high:
        return []
    return [f"pump A tail check failed: the tail carries {values['tail_a_ua']:.4g} uA, "
            f"{share:.3g} of {TAIL_RATIO:g} times MPB's {values['mpb_ua']:.4g} uA, "
            f"outside {low:g} to {high:g}"]


# ==============================================================================
# Run
# ==============================================================================

def deck_text():
    """The plain deck at its tt corner, reading this tree's netlists."""
    return plain_deck.tt_text(DECK, CELLS)


def drive(text):
    """Swing a side and vcp that the deck drives, so the sampler fit runs at the same point."""
    found = {}
    for name in ("swing", "vcp_level"):
        match = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
        if len(match) != 1:
            raise ValueError(f"the deck sets {name} {len(match)} times, not once")
        found[name] = float(match[0])
    return found["swing"], found["vcp_level"]


def main():
    try:
        text = plain_deck.run_tt(DECK, CELLS, FOLDER)
    except (OSError, ValueError) as error:
        sys.exit(f"pump A tail check could not run: {error}")

    try:
        values = parse(text)
        found = failures(values)
    except ValueError as error:
        sys.exit(f"pump A tail check could not run: {error}")
    for name in FIGURES:
        figure(name, values[name])
    figure("tail_over_design", tail_over_design(values))

    # The model's pump A gain at the same drive, so a tail slip shows in the
    # figure that the loop's bandwidth row rests on. It is printed, not judged.
    try:
        swing, vcp = drive(DECK.read_text())
        fit, _ = model_bench.sampler_fits(Corner("tail_check_fit", loop_bench.CELLS), swing, vcp,
                                          duties=(50,), dll=False)
    except ValueError as error:
        sys.exit(f"pump A tail check could not run: {error}")
    figure("kpd_50_ua_per_rad", fit["pd_gain_50"] * 1e6)
    figure("pulse_a_width_ns", fit["pulse_a_width"] * 1e9)
    figure("core_minutes", processor_minutes(), digits=3)
    if found:
        print("\n".join(found))
        sys.exit(1)
    print(f"pump A tail check passed: the tail carries {BOUNDS[0]:g} to {BOUNDS[1]:g} of its design")


if __name__ == "__main__":
    main()
