# ------------------------------------------------------------------------------
# test_vco_bench.py   band-end sweep and oscillator fit on known band tables
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import fits  # noqa: E402
from benches.vco import vco_bench  # noqa: E402


class Table:
    """Linear bands: code c spans start + c * step to that plus span over 0.2 to 1.0 V.

    The one-side swing runs from 0.40 V at 0.2 V to 0.48 V at 1.0 V, so a fit that
    takes the swing of the wrong run is caught.
    """

    def __init__(self, start, step=100e6, span=160e6):
        self.lowest, self.step, self.span = start, step, span
        self.runs = []
        self.count = 0
        self.amplitudes = []

    def frequency(self, code, vctrl):
        return self.lowest + code * self.step + self.span * (vctrl - 0.2) / 0.8

    def oscillate(self, runs):
        self.runs += runs
        self.count += len(runs)
        self.amplitudes = [2 * (0.40 + 0.1 * (vctrl - 0.2)) for _, vctrl in runs]
        return [(self.frequency(code, vctrl), 5e-3) for code, vctrl in runs]


CORNER = SimpleNamespace(vdd=1.2)


# ==============================================================================
# Band-end sweep
# ==============================================================================

def test_sweep_runs_both_ends_of_every_code():
    table = Table(7.2e9)
    low, high, f_low, f_high = vco_bench.sweep(SimpleNamespace(corner=CORNER, oscillate=table.oscillate))
    assert (low, high) == (0.2, 1.0)
    assert len(table.runs) == 32
    assert f_low[3] == pytest.approx(7.5e9) and f_high[3] == pytest.approx(7.66e9)


def test_sweep_missing_result_rejected():
    table = Table(7.2e9)

    def short(runs):
        return table.oscillate(runs)[:-1]

    with pytest.raises(ValueError):
        vco_bench.sweep(SimpleNamespace(corner=CORNER, oscillate=short))


# ==============================================================================
# Search on bands linear in frequency
# ==============================================================================

@pytest.mark.parametrize("start, band", [(7.15e9, 8), (7.35e9, 6), (6.95e9, 10)])
def test_search_finds_band(start, band):
    # f^-2 is not linear here, so the search may walk, but ends at the nearest band
    table = Table(start)
    found, vctrl = vco_bench.find_8ghz(CORNER, bench=table)
    assert found == band
    assert table.frequency(found, vctrl) == pytest.approx(8.0e9, abs=1e6)
    assert len(table.runs) <= 6


def test_search_gap_between_bands_rejected():
    # bands 100 MHz apart spanning 60 MHz leave 8.0 GHz in a gap
    table = Table(7.22e9, span=60e6)
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=table)


def test_search_outside_every_band_rejected():
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Table(8.2e9))
    with pytest.raises(ValueError):
        vco_bench.find_8ghz(CORNER, bench=Table(5.0e9))


# ==============================================================================
# Oscillator fit
# ==============================================================================

class FitTable(Table):
    """Table with the settled start that the fit hands on."""

    def __init__(self):
        super().__init__(7.15e9)

    def start(self, run):
        return ({"vctrl": run[1]}, 0.03)


@pytest.mark.parametrize("gain, extra", [(True, 3), (False, 1)])
def test_fit_point_and_run_count(monkeypatch, gain, extra):
    search = FitTable()
    vco_bench.find_8ghz(CORNER, bench=search)
    made = []
    monkeypatch.setattr(vco_bench, "Bench", lambda corner, jobs: made.append(FitTable()) or made[-1])
    fit = fits.fit_oscillator(CORNER, gain=gain)
    table = made[0]
    assert fit["band"] == 8
    assert fit["frequency"] == pytest.approx(8.0e9, abs=1e6)
    assert fit["fit_runs"] == len(table.runs) == len(search.runs) + extra
    assert fit["fit_core_minutes"] >= 0
    assert fit["start"] == ({"vctrl": fit["vctrl"]}, 0.03)

    # the swing is the fitted point's, not a gain run's
    assert fit["swing"] == pytest.approx(0.40 + 0.1 * (fit["vctrl"] - 0.2))
    if gain:
        assert fit["gain"] == pytest.approx(200e6)
        assert sorted(vctrl for _, vctrl in table.runs[-2:]) == pytest.approx(
            [fit["vctrl"] - 0.05, fit["vctrl"] + 0.05])
    else:
        assert fit["gain"] is None
        assert table.runs[-1] == (8, fit["vctrl"])


def test_fit_garbled_run_rejected(monkeypatch):
    class Garbled(FitTable):
        def oscillate(self, runs):
            found = super().oscillate(runs)
            return [(float("nan"), current) for _, current in found]

    monkeypatch.setattr(vco_bench, "Bench", lambda corner, jobs: Garbled())
    with pytest.raises(ValueError):
        fits.fit_oscillator(CORNER, gain=False)
