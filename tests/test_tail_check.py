# ------------------------------------------------------------------------------
# test_tail_check.py   log parsing and bounds of the pump A tail check
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from benches.blocks import tail_check

CASES = Path(__file__).parent / "cases"
CLEAN = (CASES / "tail_check_clean.log").read_text()
HALF_TAIL = (CASES / "tail_check_half_tail.log").read_text()


def log(**changes):
    """The clean log with figures replaced, or dropped where the value is None."""
    lines = []
    for line in CLEAN.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name:<20}= {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_clean_log_passes():
    values = tail_check.parse(CLEAN)
    assert values["tail_a_ua"] == pytest.approx(158.566)
    assert values["mpb_ua"] == pytest.approx(12.4022)
    assert values["pulse_a_ns"] == pytest.approx(0.885)
    assert values["tail_vds_v"] == pytest.approx(0.248281)
    assert values["tail_vdsat_v"] == pytest.approx(0.192569)
    assert tail_check.tail_over_design(values) == pytest.approx(0.9835, rel=1e-3)
    assert tail_check.failures(values) == []


def test_half_width_log_fails():
    values = tail_check.parse(HALF_TAIL)
    assert tail_check.tail_over_design(values) == pytest.approx(0.4643, rel=1e-3)
    found = tail_check.failures(values)
    assert len(found) == 1
    assert found[0].startswith("pump A tail check failed: the tail carries 74.86 uA")


@pytest.mark.parametrize("tail, mpb", [
    ("79.283", "12.4022"),
    ("317.132", "12.4022"),
    ("158.566", "24.8044"),
    ("158.566", "6.2011"),
])
def test_factor_of_two_fails(tail, mpb):
    values = tail_check.parse(log(tail_a_ua=tail, mpb_ua=mpb))
    assert len(tail_check.failures(values)) == 1


def test_tail_and_bias_swapped_fails():
    values = tail_check.parse(log(tail_a_ua="12.4022", mpb_ua="158.566"))
    assert tail_check.tail_over_design(values) == pytest.approx(0.006017, rel=1e-3)
    assert len(tail_check.failures(values)) == 1


def test_tail_of_the_wrong_sign_fails():
    values = tail_check.parse(log(tail_a_ua="-158.566"))
    assert len(tail_check.failures(values)) == 1


def test_bounds_are_inclusive():
    for share in tail_check.BOUNDS:
        tail = share * tail_check.TAIL_RATIO * 10
        values = tail_check.parse(log(tail_a_ua=f"{tail:.6f}", mpb_ua="10"))
        assert tail_check.failures(values) == []
    for share in (tail_check.BOUNDS[0] - 1e-3, tail_check.BOUNDS[1] + 1e-3):
        tail = share * tail_check.TAIL_RATIO * 10
        values = tail_check.parse(log(tail_a_ua=f"{tail:.6f}", mpb_ua="10"))
        assert len(tail_check.failures(values)) == 1


@pytest.mark.parametrize("name", tail_check.FIGURES)
def test_missing_line_raises(name):
    with pytest.raises(ValueError, match=name):
        tail_check.parse(log(**{name: None}))


def test_repeated_line_raises():
    with pytest.raises(ValueError, match="tail_a_ua"):
        tail_check.parse(CLEAN + "tail_a_ua           = 158.566\n")


@pytest.mark.parametrize("garbled", ["158.5x", "$&tail_ua", "nan", "inf", "--158", ""])
def test_garbled_number_raises(garbled):
    with pytest.raises(ValueError, match="tail_a_ua"):
        tail_check.parse(log(tail_a_ua=garbled))


def test_empty_log_raises():
    with pytest.raises(ValueError):
        tail_check.parse("")


def test_no_pulse_raises():
    with pytest.raises(ValueError, match="pulse A"):
        tail_check.parse(log(pulse_a_ns="0"))


@pytest.mark.parametrize("current", ["0", "-12.4022"])
def test_no_bias_raises(current):
    with pytest.raises(ValueError, match="MPB"):
        tail_check.parse(log(mpb_ua=current))


def test_design_ratio_is_the_schematics():
    text = (tail_check.ROOT / "cells/sspd.sch").read_text()

    def width(name):
        found = re.search(rf"name={name} l=\S+ w=([\d.]+)u ng=\d+ m=(\d+)", text)
        assert found, f"{name} not in the sspd schematic"
        return float(found.group(1)) * int(found.group(2))

    ratio = width("MPTA") / width("MPTR") * width("MNT") / width("MNM")
    assert ratio == pytest.approx(tail_check.TAIL_RATIO)


def test_deck_reads_this_trees_netlists_at_tt():
    text = tail_check.deck_text()
    for cell in tail_check.CELLS:
        assert f'.include "{tail_check.ROOT}/build/netlist/{cell}.spice"' in text
    assert "\n.include build/netlist/" not in text
    assert ".lib cornerMOSlv.lib mos_tt" in text


def test_drive_reads_the_deck_once():
    assert tail_check.drive(".param swing  = 0.428\n.param vcp_level  = 0.584\n") == (0.428, 0.584)
    assert tail_check.drive(tail_check.DECK.read_text()) == (0.428, 0.584)
    with pytest.raises(ValueError):
        tail_check.drive(".param swing = 0.428\n")
    with pytest.raises(ValueError):
        tail_check.drive(".param swing = 0.4\n.param swing = 0.5\n.param vcp_level = 0.6\n")
