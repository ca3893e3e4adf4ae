# ------------------------------------------------------------------------------
# test_band_jump.py   8.0 GHz band from the bank's inverse-square line
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.vco import vco_bench  # noqa: E402
from meas import vco  # noqa: E402

TARGET = 8.0e9
CODES = range(16)
CORNER = SimpleNamespace(vdd=1.2)
MIDDLE = 0.6


class Tank:
    """Bank whose f^-2 falls by `drop` of its code-0 value a code, bowed by `bow`.

    At the middle of the control range code `centre` (which need not be whole) runs
    at 8.0 GHz on the straight part of the law. Each band spans `span` of its centre
    frequency over 0.2 to 1.0 V. A bow adds bow * drop * code * (15 - code) to the
    share that f^-2 has fallen, so the line through both end codes misses in between.
    """

    def __init__(self, centre, drop=0.020, span=0.026, bow=0.0):
        self.drop, self.span, self.bow = drop, span, bow
        self.zero = TARGET ** -2 / (1 - drop * centre)
        self.runs = []

    def middle(self, code):
        fall = self.drop * code + self.bow * self.drop * code * (15 - code)
        return (self.zero * (1 - fall)) ** -0.5

    def frequency(self, code, vctrl):
        return self.middle(code) * (1 + self.span * ((vctrl - 0.2) / 0.8 - 0.5))

    def oscillate(self, runs):
        self.runs += runs
        return [(self.frequency(code, vctrl), 6e-3) for code, vctrl in runs]

    def nearest(self):
        """Code whose middle frequency lies nearest 8.0 GHz in f^-2."""
        return min(CODES, key=lambda code: abs(self.middle(code) ** -2 - TARGET ** -2))


class Table:
    """Bench whose middle frequency of each code is given outright, linear in vctrl."""

    def __init__(self, middles, gain=300e6):
        self.middles, self.gain = dict(enumerate(middles)), gain
        self.runs = []

    def oscillate(self, runs):
        self.runs += runs
        return [(self.middles[code] + self.gain * (vctrl - MIDDLE), 6e-3) for code, vctrl in runs]


def line_of(tank):
    return vco.inverse_square_line((0, tank.middle(0)), (15, tank.middle(15)))


# ==============================================================================
# Line
# ==============================================================================

@pytest.mark.parametrize("centre, band", [(11.3, 11), (11.7, 12), (4.4, 4), (4.6, 5), (0.2, 0), (14.8, 15)])
def test_line_names_the_band(centre, band):
    # unequal answers either side of the middle code, so a swapped end gives 15 - band
    assert vco.line_band(line_of(Tank(centre)), TARGET, CODES) == band


def test_line_ends_in_either_order():
    tank = Tank(11.3)
    line = vco.inverse_square_line((15, tank.middle(15)), (0, tank.middle(0)))
    assert line == pytest.approx(line_of(tank), rel=1e-12, abs=0)
    assert vco.line_band(line, TARGET, CODES) == 11


def test_line_swapped_ends_give_the_mirror_band():
    tank = Tank(11.3)
    swapped = vco.inverse_square_line((0, tank.middle(15)), (15, tank.middle(0)))
    assert vco.line_band(swapped, TARGET, CODES) == 4


def test_line_of_a_falling_bank():
    # a bank that adds capacitance a code runs down in frequency
    tank = Tank(11.3)
    line = vco.inverse_square_line((0, tank.middle(15)), (15, tank.middle(0)))
    assert vco.line_band(line, tank.middle(11), CODES) == 4
    assert vco.code_offset(4, tank.middle(11), tank.middle(10), line) == pytest.approx(1.0, rel=1e-9)


def test_line_slope_and_offset_known():
    tank = Tank(11.3)
    offset, slope = line_of(tank)
    assert offset == pytest.approx(tank.zero, rel=1e-12, abs=0)
    assert slope == pytest.approx(-tank.drop * tank.zero, rel=1e-9, abs=0)


@pytest.mark.parametrize("code, offset", [(10, 1.3), (12, -0.7), (11, 0.3), (0, 11.3)])
def test_code_offset_known(code, offset):
    tank = Tank(11.3)
    assert vco.code_offset(code, tank.middle(code), TARGET, line_of(tank)) == pytest.approx(offset, abs=1e-9)


def test_line_band_clips_to_the_bank():
    assert vco.line_band(line_of(Tank(19.0)), TARGET, CODES) == 15
    assert vco.line_band(line_of(Tank(-3.0)), TARGET, CODES) == 0


@pytest.mark.parametrize("first, second", [
    ((0, float("nan")), (15, 8.1e9)),
    ((0, 7.5e9), (15, float("inf"))),
    ((0, -7.5e9), (15, 8.5e9)),
    ((0, 0.0), (15, 8.5e9)),
    ((3, 7.5e9), (3, 8.5e9)),
    ((0, 8.5e9), (15, 8.5e9)),
    ((float("nan"), 7.5e9), (15, 8.5e9)),
])
def test_line_garbled_runs_rejected(first, second):
    with pytest.raises(ValueError):
        vco.inverse_square_line(first, second)


def test_line_text_rejected():
    with pytest.raises((ValueError, TypeError)):
        vco.inverse_square_line((0, "7.5e9 Hz"), (15, 8.5e9))


@pytest.mark.parametrize("line, target, codes", [
    ((1.6e-20, 0.0), TARGET, CODES),
    ((1.6e-20, float("nan")), TARGET, CODES),
    ((1.6e-20, -3e-22), 0.0, CODES),
    ((1.6e-20, -3e-22), float("nan"), CODES),
    ((1.6e-20, -3e-22), TARGET, [0, 2, 8, 9]),
    ((1.6e-20, -3e-22), TARGET, []),
])
def test_line_band_garbled_input_rejected(line, target, codes):
    with pytest.raises(ValueError):
        vco.line_band(line, target, codes)


@pytest.mark.parametrize("arguments", [
    (11, float("nan"), TARGET, (1.6e-20, -3e-22)),
    (11, -8e9, TARGET, (1.6e-20, -3e-22)),
    (11, 8e9, 0.0, (1.6e-20, -3e-22)),
    (11, 8e9, TARGET, (1.6e-20, 0.0)),
    (11, 8e9, TARGET, (1.6e-20, float("inf"))),
])
def test_code_offset_garbled_input_rejected(arguments):
    with pytest.raises(ValueError):
        vco.code_offset(*arguments)


# ==============================================================================
# Search
# ==============================================================================

@pytest.mark.parametrize("centre, band", [(11.3, 11), (11.7, 12), (4.4, 4), (8.0, 8), (7.6, 8)])
def test_search_takes_the_line_and_one_check(centre, band):
    tank = Tank(centre)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    assert found == band
    assert tank.frequency(found, vctrl) == pytest.approx(TARGET, abs=1e5)

    # both end codes and the check at the middle, then one run toward 8.0 GHz
    assert tank.runs[:3] == [(0, MIDDLE), (15, MIDDLE), (band, MIDDLE)]
    assert len(tank.runs) == 4
    assert tank.runs[3][0] == band and tank.runs[3][1] != MIDDLE


@pytest.mark.parametrize("drop", [0.016, 0.025])
def test_search_holds_over_the_corner_spread(drop):
    tank = Tank(10.4, drop=drop)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    assert found == 10
    assert len(tank.runs) == 4


def test_search_at_a_bank_end_needs_no_check_run():
    tank = Tank(0.3)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    assert found == 0
    assert len(tank.runs) == 3
    assert tank.frequency(found, vctrl) == pytest.approx(TARGET, abs=1e5)


@pytest.mark.parametrize("centre, bow", [(7.3, 0.02), (7.3, -0.02), (3.6, 0.03), (11.6, -0.03)])
def test_search_walks_where_the_line_missed(centre, bow):
    # the bow moves the middle codes off the line by more than half a code
    tank = Tank(centre, bow=bow)
    predicted = vco.line_band(line_of(tank), TARGET, CODES)
    band = tank.nearest()
    assert predicted != band
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    assert found == band
    assert tank.frequency(found, vctrl) == pytest.approx(TARGET, abs=1e5)

    # one check run a code on the way, each code once, then the run toward 8.0 GHz
    checked = [code for code, vctrl in tank.runs[2:-1]]
    assert checked == list(range(predicted, band, 1 if band > predicted else -1)) + [band]
    assert len(set(tank.runs)) == len(tank.runs)


def test_search_walk_takes_the_nearer_of_two_codes():
    # codes 7 and 8 lie 1.2 codes apart on the line, so 8.0 GHz is more than half a
    # code from both, and the walk turns round between them
    tank = Tank(7.6)
    line = line_of(tank)
    middles = [tank.middle(code) for code in CODES]
    step = -line[1]
    middles[7] = (TARGET ** -2 + 0.55 * step) ** -0.5
    middles[8] = (TARGET ** -2 - 0.65 * step) ** -0.5
    table = Table(middles)
    found, _ = vco_bench.find_8ghz(CORNER, bench=table)
    assert found == 7
    assert [code for code, _ in table.runs[2:4]] == [8, 7]
    assert len(table.runs) == 5


@pytest.mark.parametrize("centre", [17.5, 30.0, -2.0, -12.0])
def test_search_no_band_reaches_rejected(centre):
    tank = Tank(centre, span=0.01)
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=tank)


def test_search_gap_between_bands_rejected():
    # bands narrower than their step leave 8.0 GHz between codes 11 and 12
    tank = Tank(11.5, span=0.008)
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=tank)


class Broken(Tank):
    def __init__(self, result, centre=8.0):
        super().__init__(centre)
        self.result = result

    def oscillate(self, runs):
        return [self.result for _ in runs]


@pytest.mark.parametrize("result", [(float("nan"), 6e-3), (-8e9, 6e-3), (0.0, 6e-3), ("8e9 Hz", 6e-3),
                                    (None, 6e-3), ()])
def test_search_garbled_run_rejected(result):
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Broken(result))


def test_search_missing_run_rejected():
    class Short(Tank):
        def oscillate(self, runs):
            return super().oscillate(runs)[:-1]

    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Short(8.0))


def test_tank_table_is_linear_in_inverse_square():
    tank = Tank(12.0)
    middles = np.array([tank.middle(code) for code in CODES]) ** -2
    assert np.allclose(np.diff(middles), -tank.drop * tank.zero)
