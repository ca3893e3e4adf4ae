# ------------------------------------------------------------------------------
# test_band_jump.py   jump estimate of the 8.0 GHz band code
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


class Tank:
    """Band table with f^-2 falling by `drop` of its code-0 value a code.

    The band centre sits at 8.0 GHz at code `centre` (which need not be whole), and
    each band spans `span` of its centre frequency over 0.2 to 1.0 V.
    """

    def __init__(self, centre, drop=0.020, span=0.026):
        self.drop, self.span = drop, span
        self.zero = TARGET ** -2 / (1 - drop * centre)
        self.runs = []

    def middle(self, code):
        return (self.zero * (1 - self.drop * code)) ** -0.5

    def frequency(self, code, vctrl):
        return self.middle(code) * (1 + self.span * ((vctrl - 0.2) / 0.8 - 0.5))

    def ends(self, code):
        return self.frequency(code, 0.2), self.frequency(code, 1.0)

    def oscillate(self, runs):
        self.runs += runs
        return [(self.frequency(code, vctrl), 6e-3) for code, vctrl in runs]


# ==============================================================================
# Estimate
# ==============================================================================

@pytest.mark.parametrize("start", [0, 4, 8, 15])
@pytest.mark.parametrize("centre, band", [(11.7, 12), (11.3, 11), (4.2, 4), (4.6, 5)])
def test_estimate_lands_from_either_side(start, centre, band):
    tank = Tank(centre)
    assert vco.band_estimate(start, *tank.ends(start), TARGET, CODES, 0.020) == band


@pytest.mark.parametrize("drop", [0.019, 0.021])
def test_estimate_holds_over_the_corner_spread(drop):
    # the table's own drop differs from the assumed one, as between corners
    for centre, band in ((12.0, 12), (4.0, 4)):
        tank = Tank(centre, drop=drop)
        assert vco.band_estimate(8, *tank.ends(8), TARGET, CODES, 0.020) == band


def test_estimate_ends_in_either_order():
    tank = Tank(11.7)
    f_low, f_high = tank.ends(8)
    assert vco.band_estimate(8, f_high, f_low, TARGET, CODES, 0.020) == 12


def test_estimate_clips_to_the_table():
    assert vco.band_estimate(8, *Tank(19.0).ends(8), TARGET, CODES, 0.020) == 15
    assert vco.band_estimate(8, *Tank(-3.0).ends(8), TARGET, CODES, 0.020) == 0


@pytest.mark.parametrize("arguments", [
    (8, float("nan"), 8.1e9, TARGET, CODES, 0.02),
    (8, 7.9e9, float("inf"), TARGET, CODES, 0.02),
    (8, -7.9e9, 8.1e9, TARGET, CODES, 0.02),
    (8, 8.1e9, 8.1e9, TARGET, CODES, 0.02),
    (8, 7.9e9, 8.1e9, 0.0, CODES, 0.02),
    (16, 7.9e9, 8.1e9, TARGET, CODES, 0.02),
    (8, 7.9e9, 8.1e9, TARGET, [0, 2, 8, 9], 0.02),
    (8, 7.9e9, 8.1e9, TARGET, [], 0.02),
    (8, 7.9e9, 8.1e9, TARGET, CODES, 0.0),
    (8, 7.9e9, 8.1e9, TARGET, CODES, -0.02),
    (8, 7.9e9, 8.1e9, TARGET, CODES, 0.1),
    (8, 7.9e9, 8.1e9, TARGET, CODES, float("nan")),
])
def test_estimate_garbled_input_rejected(arguments):
    with pytest.raises(ValueError):
        vco.band_estimate(*arguments)


def test_estimate_text_rejected():
    with pytest.raises((ValueError, TypeError)):
        vco.band_estimate(8, "7.9e9 Hz", 8.1e9, TARGET, CODES, 0.02)


@pytest.mark.parametrize("other", [13, 11, 15])
def test_band_ends_on_the_line(other):
    tank = Tank(11.7)
    expected = tank.ends(other)
    from_drop = vco.band_ends(12, *tank.ends(12), other, 0.020)
    from_band = vco.band_ends(12, *tank.ends(12), other, (8, *tank.ends(8)))
    for found in (from_drop, from_band):
        assert found == pytest.approx(expected, rel=2e-4)


def test_band_ends_slope_sign():
    # codes run up in frequency, so the band above is faster at both ends
    tank = Tank(11.7)
    below, above = vco.band_ends(12, *tank.ends(12), 11, 0.020), vco.band_ends(12, *tank.ends(12), 13, 0.020)
    assert below[0] < tank.ends(12)[0] < above[0]
    assert below[1] < tank.ends(12)[1] < above[1]


@pytest.mark.parametrize("arguments", [
    (12, float("nan"), 8.1e9, 13, 0.02),
    (12, -7.9e9, 8.1e9, 13, 0.02),
    (12, 8.1e9, 8.1e9, 13, 0.02),
    (12, 7.9e9, 8.1e9, 13, 0.0),
    (12, 7.9e9, 8.1e9, 13, (12, 7.9e9, 8.1e9)),
    (12, 7.9e9, 8.1e9, 13, (8, float("nan"), 7.8e9)),
    (12, 7.9e9, 8.1e9, 13, (8, 0.0, 7.8e9)),
])
def test_band_ends_garbled_input_rejected(arguments):
    with pytest.raises(ValueError):
        vco.band_ends(*arguments)


# ==============================================================================
# Search with the jump
# ==============================================================================

@pytest.mark.parametrize("centre, band", [(12.0, 12), (4.0, 4), (8.0, 8)])
def test_search_jumps_straight_to_the_band(centre, band):
    tank = Tank(centre)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    assert found == band
    assert tank.frequency(found, vctrl) == pytest.approx(TARGET, abs=1e6)

    # both ends of the usual code and of the band, then three runs of the search, because the
    # band centre holds 8.0 GHz and no neighbour can be nearer the middle
    codes = [code for code, _ in tank.runs]
    jumped = band != vco_bench.USUAL_CODE
    assert codes[:2] == [vco_bench.USUAL_CODE] * 2
    assert codes[2:4] == [band] * 2 or not jumped
    assert len(tank.runs) == (7 if jumped else 5)


@pytest.mark.parametrize("drop", [0.016, 0.025])
def test_search_walks_after_a_short_or_long_jump(drop):
    # a drop far off the assumed one misses by a code, and the walk finishes the search
    tank = Tank(13.0, drop=drop)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    assert found == 13
    assert tank.frequency(found, vctrl) == pytest.approx(TARGET, abs=1e6)
    ends = [run for run in tank.runs if run[1] in (vco_bench.MARGIN, CORNER.vdd - vco_bench.MARGIN)]
    assert len(ends) == len(set(ends))


@pytest.mark.parametrize("centre", [11.5, 8.5, 4.5])
def test_search_runs_a_neighbour_as_near_the_middle(centre):
    # 8.0 GHz lies as far from the middle in two bands, so both are run
    tank = Tank(centre)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=tank)
    ends = {code for code, vctrl in tank.runs if vctrl in (vco_bench.MARGIN, CORNER.vdd - vco_bench.MARGIN)}
    assert {int(centre), int(centre) + 1} <= ends
    assert found in (int(centre), int(centre) + 1)
    assert tank.frequency(found, vctrl) == pytest.approx(TARGET, abs=1e6)


@pytest.mark.parametrize("centre", [11.8, 12.2, 7.8, 8.2, 3.8, 4.2])
def test_search_skips_a_neighbour_further_off(centre):
    tank = Tank(centre)
    found, _ = vco_bench.find_8ghz(CORNER, bench=tank)
    band = int(round(centre))
    ends = {code for code, vctrl in tank.runs if vctrl in (vco_bench.MARGIN, CORNER.vdd - vco_bench.MARGIN)}
    assert found == band
    assert ends == {vco_bench.USUAL_CODE, band}


def test_search_measures_no_code_twice():
    tank = Tank(11.7)
    vco_bench.find_8ghz(CORNER, bench=tank)
    assert len(tank.runs) == len(set(tank.runs))


@pytest.mark.parametrize("centre", [17.5, 30.0, -2.0, -12.0])
def test_search_no_band_reaches_rejected(centre):
    # every band lies above or below 8.0 GHz
    tank = Tank(centre, span=0.01)
    assert not any(min(tank.ends(code)) <= TARGET <= max(tank.ends(code)) for code in CODES)
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=tank)


def test_search_gap_between_bands_rejected():
    # bands narrower than their step leave 8.0 GHz between codes 11 and 12
    tank = Tank(11.5, span=0.008)
    assert not any(min(tank.ends(code)) <= TARGET <= max(tank.ends(code)) for code in CODES)
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=tank)


def test_search_garbled_run_rejected():
    class Broken(Tank):
        def oscillate(self, runs):
            return [(float("nan"), 6e-3) for _ in runs]

    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Broken(8.0))


def test_tank_table_is_linear_in_inverse_square():
    tank = Tank(12.0)
    middles = np.array([tank.middle(code) for code in CODES]) ** -2
    assert np.allclose(np.diff(middles), -tank.drop * tank.zero)
