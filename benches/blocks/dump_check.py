#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dump_check.py   sspd charge outside the pulses at tt
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.blocks import plain_deck  # noqa: E402
from benches.common import ROOT, processor_minutes, read_figures  # noqa: E402

DECK = ROOT / "benches/blocks/sspd_dump.sp"
CELLS = ["sspd", "ref_buffer", "dll_delay", "bias"]
FOLDER = ROOT / "build/dump_check"

# The committed schematic keeps the charge between pulses under 1% (pump A)
# and 2.3% (pump B) of the pulse's charge at tt, slow and fast. The bound
# leaves room above both for the swing and the corner.
BOUND_PCT = 5.0

FIGURES = (
    "charge_a_in_pulse_fc",
    "charge_a_outside_fc",
    "outside_over_in_a_pct",
    "charge_b_in_pulse_fc",
    "charge_b_outside_fc",
    "outside_over_in_b_pct",
    "dump_a_minus_vcp_mv",
    "dump_b_minus_vdll_mv",
)

PUMPS = {"A": "a", "B": "b"}


# ==============================================================================
# Log and verdict
# ==============================================================================

def parse(text):
    """Every figure of the deck's log, once each and finite, or ValueError."""
    return read_figures(text, FIGURES)


def outside_share(values, pump):
    """Charge between pulses over the charge in them, in percent."""
    inside = values[f"charge_{PUMPS[pump]}_in_pulse_fc"]
    outside = values[f"charge_{PUMPS[pump]}_outside_fc"]
    if inside == 0:
        raise ValueError(f"pump {pump} put no charge out in its pulse")
    return 100 * abs(outside / inside)


def failures(values, bound=BOUND_PCT):
    """One message for each pump whose charge between pulses is above the bound."""
    found = []
    for pump in PUMPS:
        share = outside_share(values, pump)
        if share > bound:
            found.append(f"dump check failed: pump {pump} charge outside its pulse "
                         f"is {share:.3g}% of the charge in it, above {bound:g}%")
    return found


# ==============================================================================
# Run
# ==============================================================================

def deck_text():
    """The plain deck at its tt corner, reading this tree's netlists."""
    return plain_deck.tt_text(DECK, CELLS)


def main():
    try:
        text = plain_deck.run_tt(DECK, CELLS, FOLDER)
    except (OSError, ValueError) as error:
        sys.exit(f"dump check could not run: {error}")

    try:
        values = parse(text)
        found = failures(values)
    except ValueError as error:
        sys.exit(f"dump check could not run: {error}")
    for name in FIGURES:
        print(f"{name:<24}= {values[name]:.4g}")
    print(f"{'core_minutes':<24}= {processor_minutes():.3g}")
    if found:
        print("\n".join(found))
        sys.exit(1)
    print(f"dump check passed: both pumps under {BOUND_PCT:g}% outside their pulses")


if __name__ == "__main__":
    main()
