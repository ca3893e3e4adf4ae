# ------------------------------------------------------------------------------
# test_band_runs.py   short band-finding runs of the oscillator fit
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import fits  # noqa: E402
from benches.vco import vco_bench  # noqa: E402
from meas import vco  # noqa: E402

STEP = 2.5e-12


def tank(frequencies, amplitudes, chunk=vco_bench.CHUNK):
    """Differential tank with one frequency and one amplitude a chunk."""
    t = np.arange(0, len(frequencies) * chunk + STEP / 2, STEP)
    index = np.minimum((t / chunk).astype(int), len(frequencies) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(frequencies)[index]) * STEP
    return t, np.asarray(amplitudes)[index] * np.sin(phase)


# ==============================================================================
# Frequency of a band-finding run
# ==============================================================================

def test_band_frequency_leaves_out_the_first_chunk():
    # 7.0 GHz in the first chunk would pull the mean of all three to 7.67 GHz
    t, v = tank([7.0e9, 8.0e9, 8.0e9], [0.7, 0.72, 0.73])
    frequency, envelopes = vco_bench.band_frequency(t, v, 3)
    assert frequency == pytest.approx(8.0e9, rel=1e-3)
    assert envelopes == pytest.approx([0.7, 0.72, 0.73], rel=2e-3)


def test_band_frequency_known_at_half_rate():
    t, v = tank([4.0e9] * 3, [0.7] * 3)
    assert vco_bench.band_frequency(t, v, 3)[0] == pytest.approx(4.0e9, rel=1e-3)


def test_band_frequency_of_a_dying_tank_fails():
    t, v = tank([8.0e9] * 3, [0.7, 0.4, 0.3])
    with pytest.raises(ValueError, match="dies"):
        vco_bench.band_frequency(t, v, 3)


@pytest.mark.parametrize("chunks", [1, 4])
def test_band_frequency_wrong_length_fails(chunks):
    t, v = tank([8.0e9] * 3, [0.7] * 3)
    with pytest.raises(ValueError):
        vco_bench.band_frequency(t, v, chunks)


def test_band_frequency_garbled_record_fails():
    t, v = tank([8.0e9] * 3, [0.7] * 3)
    v[100] = np.nan
    with pytest.raises(ValueError):
        vco_bench.band_frequency(t, v, 3)
    with pytest.raises(ValueError):
        vco_bench.band_frequency(t, np.zeros_like(v), 3)


# ==============================================================================
# Bench runs
# ==============================================================================

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Oscillator bench whose ngspice runs write a tank at 8.0 GHz plus 10 MHz a code."""
    corner = SimpleNamespace(folder=tmp_path, header=tmp_path / "header.spice", header_text="",
                             netlist_text="", vdd=1.2, temp=27.0)
    decks = []

    def run(path, log):
        text = path.read_text()
        decks.append(text)
        code = sum(int(float(value) > 0.6) << int(bit)
                   for bit, value in __import__("re").findall(r"alter vband(\d) dc = (\S+)", text))
        chunks = 3 if "while" not in text else 8
        t, v = tank([8.0e9 + 10e6 * code] * chunks, [0.8] * chunks)
        columns = {"tank": v, "v(tankp)": 1.2 + v / 2, "v(tankn)": 1.2 - v / 2}
        # bias nodes at 0.5 V in short runs and 0.7 V in settled ones, to tell the starts apart
        columns.update({f"v({node})": np.full_like(t, 0.5 if chunks == 3 else 0.7) for node in vco_bench.START})
        columns["i(vvddvco)"] = np.full_like(t, -5e-3)
        names = list(columns)
        rows = np.column_stack([t] + [columns[name] for name in names])
        np.savetxt(path.with_suffix(".dat"), rows, header=" ".join(["time"] + names), comments="")
        return ""

    monkeypatch.setattr(vco_bench, "run_ngspice", run)
    found = vco_bench.Bench(corner)
    found.decks = decks
    return found


def test_short_run_gives_its_frequency_and_starts_the_first_settled_run(bench):
    (frequency, current), = bench.oscillate([(3, 0.6)], chunks=3)
    assert frequency == pytest.approx(8.03e9, rel=1e-3)
    assert current == pytest.approx(5e-3)
    assert "while" not in bench.decks[-1] and "tran 2.500e-12 1.5000e-09" in bench.decks[-1]
    assert bench.settled == [] and bench.settled_points(3) == []

    # the first settled run starts from the short run's means, the next from its own
    bench.oscillate([(3, 0.65)])
    assert "while" in bench.decks[-1] and "alterparam s_tail = 0.50000" in bench.decks[-1]
    assert bench.settled_points(3) == [(0.65, pytest.approx(8.03e9, rel=1e-3))]
    bench.oscillate([(3, 0.6)])
    assert "alterparam s_tail = 0.70000" in bench.decks[-1]

    # only the run that started warm may carry a gain
    assert [level for level, _ in bench.settled_points(3)] == [0.65, 0.6]
    assert [level for level, _ in bench.settled_points(3, warm=True)] == [0.6]


def test_first_run_without_any_start_begins_at_the_operating_point(bench):
    bench.oscillate([(3, 0.6)], chunks=3)
    assert "{s_vbias}" not in bench.decks[-1] and "alterparam" not in bench.decks[-1]


# ==============================================================================
# Search and fit with band-finding runs
# ==============================================================================

class Table:
    """Linear bands 100 MHz apart spanning 160 MHz over 0.2 to 1.0 V, each run's count of chunks kept."""

    def __init__(self, start=7.15e9):
        self.corner = SimpleNamespace(vdd=1.2)
        self.start_frequency = start
        self.runs, self.kinds = [], []
        self.count = 0
        self.amplitudes = []

    def frequency(self, code, vctrl):
        return self.start_frequency + code * 100e6 + 160e6 * (vctrl - 0.2) / 0.8

    def oscillate(self, runs, chunks=None):
        self.runs += runs
        self.kinds += [chunks] * len(runs)
        self.count += len(runs)
        self.amplitudes = [2 * (0.40 + 0.1 * (vctrl - 0.2)) for _, vctrl in runs]
        return [(self.frequency(code, vctrl), 5e-3) for code, vctrl in runs]

    def start(self, run):
        return ({"vctrl": run[1]}, 0.03)

    def settled_points(self, code, warm=False):
        settled = [(each, vctrl) for (each, vctrl), kind in zip(self.runs, self.kinds) if kind is None]
        return [(vctrl, self.frequency(code, vctrl)) for each, vctrl in settled[1 if warm else 0:] if each == code]


CORNER = SimpleNamespace(vdd=1.2)


def test_search_runs_only_the_end_codes_short():
    table = Table()
    band, vctrl = vco_bench.find_8ghz(CORNER, bench=table, band_chunks=3)
    assert band == 8 and table.frequency(band, vctrl) == pytest.approx(8.0e9, abs=1e6)
    assert table.kinds[:2] == [3, 3] and table.runs[:2] == [(0, 0.6), (15, 0.6)]
    assert set(table.kinds[2:]) == {None}
    assert table.runs[-1][1] != 0.6


def test_search_reruns_an_end_code_settled_when_it_is_the_check():
    # 8.0 GHz inside code 15, which the short end run alone must not choose
    table = Table(start=6.45e9)
    band, vctrl = vco_bench.find_8ghz(CORNER, bench=table, band_chunks=3)
    assert band == 15
    assert (15, 0.6) in [run for run, kind in zip(table.runs, table.kinds) if kind is None]


def test_search_without_the_option_settles_every_run():
    table = Table()
    assert vco_bench.find_8ghz(CORNER, bench=table) == vco_bench.find_8ghz(CORNER, bench=Table(), band_chunks=3)
    assert set(table.kinds) == {None}


def test_fit_settles_the_centre_and_gain_runs(monkeypatch):
    made = []
    monkeypatch.setattr(vco_bench, "Bench", lambda corner, jobs: made.append(Table()) or made[-1])
    fit = fits.fit_oscillator(CORNER, band_chunks=3)
    table = made[0]
    assert table.kinds[:2] == [3, 3] and set(table.kinds[2:]) == {None}
    assert fit["gain"] == pytest.approx(200e6)
    assert 0.05 <= fit["gain_span"] <= 0.2
    assert fit["frequency"] == pytest.approx(8.0e9, abs=1e6)
    assert fit["swing"] == pytest.approx(0.40 + 0.1 * (fit["vctrl"] - 0.2))


class Cold(Table):
    """256 MHz/V as at fast, short runs 5 MHz low and the first settled run 8 MHz low."""

    def frequency(self, code, vctrl):
        return 7.55e9 + code * 90e6 + 256e6 * (vctrl - 0.2)

    def reading(self, index, code, vctrl):
        kind = self.kinds[index]
        first = kind is None and self.kinds.index(None) == index
        return self.frequency(code, vctrl) - (5e6 if kind else 8e6 if first else 0.0)

    def oscillate(self, runs, chunks=None):
        super().oscillate(runs, chunks)
        base = len(self.runs) - len(runs)
        return [(self.reading(base + index, code, vctrl), 5e-3) for index, (code, vctrl) in enumerate(runs)]

    def settled_points(self, code, warm=False):
        settled = [index for index, kind in enumerate(self.kinds) if kind is None][1 if warm else 0:]
        return [(self.runs[index][1], self.reading(index, *self.runs[index])) for index in settled
                if self.runs[index][0] == code]


def searched(table):
    """The search's runs by hand: short ends, a settled check that reads low, a guess and their secant."""
    table.oscillate([(0, 0.6), (15, 0.6)], chunks=3)
    (f_check, _), = table.oscillate([(4, 0.6)])
    (f_guess, _), = table.oscillate([(4, 0.65)])
    return vco.secant([(0.6, f_check), (0.65, f_guess)], 8.0e9)


def test_centre_reaches_8ghz_past_a_cold_first_run():
    table = Cold()
    vctrl = searched(table)
    assert abs(table.frequency(4, vctrl) - 8.0e9) > vco_bench.CENTRE_ERROR
    centre, frequency, swing, slope, span = vco_bench.settled_centre(table, 4, vctrl)
    assert table.frequency(4, centre) == pytest.approx(8.0e9, abs=vco_bench.CENTRE_ERROR)
    assert frequency == pytest.approx(8.0e9, abs=vco_bench.CENTRE_ERROR)
    assert slope == pytest.approx(256e6, rel=1e-3)


def test_centre_that_never_reaches_8ghz_fails():
    class Wandering(Cold):
        def reading(self, index, code, vctrl):
            # settled runs after the search's two alternate 6 MHz either side
            settled = [each for each, kind in enumerate(self.kinds) if kind is None]
            late = index in settled[2:]
            return super().reading(index, code, vctrl) + (late and (-1) ** index * 6e6)

    table = Wandering()
    with pytest.raises(ValueError, match="secant steps"):
        vco_bench.settled_centre(table, 4, searched(table))


def test_gain_leaves_out_the_first_settled_run():
    class Drifting(Table):
        """The first settled run reads 5 MHz low, which would turn the gain by a quarter."""

        def settled_points(self, code, warm=False):
            points = super().settled_points(code, warm)
            if not warm and points:
                points[0] = (points[0][0], points[0][1] - 5e6)
            return points

    table = Drifting()
    band, vctrl = vco_bench.find_8ghz(CORNER, bench=table, band_chunks=3)
    _, _, _, slope, span = vco_bench.settled_centre(table, band, vctrl)
    assert slope == pytest.approx(200e6, rel=1e-3) and span >= 0.05 - 1e-9


def test_centre_gain_left_out_without_gain():
    table = Table()
    band, vctrl = vco_bench.find_8ghz(CORNER, bench=table, band_chunks=3)
    count = table.count
    centre, frequency, swing, slope, span = vco_bench.settled_centre(table, band, vctrl, gain=False)
    assert slope is None and span is None and table.count == count + 1


# ==============================================================================
# Gain across the centre
# ==============================================================================

def test_flanking_gain_known_in_both_orders():
    points = [(0.55, 7.98e9), (0.60, 8.0e9), (0.65, 8.02e9), (0.9, 9.0e9), (0.59, 7.7e9)]
    for order in (points, points[::-1]):
        slope, span = vco.flanking_gain(order, 0.6, 0.02, 0.1)
        assert slope == pytest.approx(400e6) and span == pytest.approx(0.1)


def test_flanking_gain_keeps_its_sign():
    slope, _ = vco.flanking_gain([(0.5, 8.02e9), (0.7, 7.98e9)], 0.6, 0.02, 0.1)
    assert slope == pytest.approx(-200e6)


def test_flanking_gain_takes_the_farthest_run_inside_the_reach():
    slope, span = vco.flanking_gain([(0.57, 7.99e9), (0.55, 7.98e9), (0.63, 8.015e9), (0.75, 8.1e9)],
                                    0.6, 0.02, 0.1)
    assert span == pytest.approx(0.08) and slope == pytest.approx(0.035e9 / 0.08)


@pytest.mark.parametrize("points", [
    [(0.6, 8.0e9), (0.65, 8.02e9)],                       # nothing below
    [(0.59, 7.996e9), (0.65, 8.02e9)],                    # below, but nearer than 20 mV
    [(0.45, 7.94e9), (0.65, 8.02e9)],                     # below, but farther than 100 mV
    [(0.55, 7.98e9), (0.65, float("nan"))],
    [],
])
def test_flanking_gain_missing_or_garbled_fails(points):
    with pytest.raises(ValueError):
        vco.flanking_gain(points, 0.6, 0.02, 0.1)


class Curved(Table):
    """A band that bends as at slow, 316 MHz/V 50 mV below the centre and 390 above."""

    def frequency(self, code, vctrl):
        x = vctrl - 0.5
        return 8.0e9 + 100e6 * (code - 13) + 353e6 * x + 740e6 * x ** 2


def test_gain_spans_the_centre_on_a_bent_band():
    table = Curved()
    table.oscillate([(0, 0.57), (15, 0.57)], chunks=3)
    table.oscillate([(13, 0.57), (13, 0.4925), (13, 0.5)])
    _, _, _, slope, span = vco_bench.settled_centre(table, 13, 0.5)
    assert span == pytest.approx(0.1) and slope == pytest.approx(353e6, rel=1e-3)
    assert sorted(vctrl for _, vctrl in table.runs[-2:]) == pytest.approx([0.45, 0.55])
