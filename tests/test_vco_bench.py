# ------------------------------------------------------------------------------
# test_vco_bench.py   band walk to 8.0 GHz against a known band table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.vco import vco_bench  # noqa: E402


class Table:
    """Linear bands: code c spans start + c * step to that plus span over 0.2 to 1.0 V."""

    def __init__(self, start, step=100e6, span=160e6):
        self.start, self.step, self.span = start, step, span
        self.runs = []

    def frequency(self, code, vctrl):
        return self.start + code * self.step + self.span * (vctrl - 0.2) / 0.8

    def oscillate(self, runs):
        self.runs += runs
        return [(self.frequency(code, vctrl), 5e-3) for code, vctrl in runs]


CORNER = SimpleNamespace(vdd=1.2)


# ==============================================================================
# Walk
# ==============================================================================

@pytest.mark.parametrize("start, band", [(7.15e9, 8), (7.35e9, 6), (6.95e9, 10)])
def test_walk_finds_band(start, band):
    table = Table(start)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=table)
    assert found in (band - 1, band, band + 1)
    assert table.frequency(found, vctrl) == pytest.approx(8.0e9, abs=1e6)


def test_walk_runs_fewer_than_bisection_at_usual_band():
    table = Table(7.15e9)
    vco_bench.find_8ghz(CORNER, bench=table)
    walked = [code for code, _ in table.runs]
    assert walked[:2] == [vco_bench.USUAL_CODE] * 2
    assert len(table.runs) <= 7


def test_walk_gap_between_bands_rejected():
    # bands 100 MHz apart spanning 60 MHz leave 8.0 GHz in a gap
    table = Table(7.22e9, span=60e6)
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=table)


def test_walk_outside_every_band_rejected():
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Table(8.2e9))
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Table(5.0e9))
