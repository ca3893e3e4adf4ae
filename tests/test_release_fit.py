# ------------------------------------------------------------------------------
# test_release_fit.py   known answers for the divider release fit
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/model"))

import model_bench  # noqa: E402

TANK = model_bench.RELEASE_TANK
PERIOD = model_bench.REF_PERIOD
EARLIEST = -0.28e-9


def rows(earliest=EARLIEST, count=32, order=1):
    """Releases whose fb comes two tank periods earlier each time, the last at earliest."""
    found = []
    for index in range(model_bench.RELEASES):
        edge = model_bench.FIRST_EDGE + 4 * PERIOD + index * model_bench.RELEASE_EVERY
        delta = earliest + 2 * (model_bench.RELEASES - 1 - index) / TANK
        first = edge + model_bench.RATIO / TANK + delta
        found.append([edge + 180e-12, first, first + count / TANK])
    return found[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_release_delay_known(order):
    earliest, latest = model_bench.release_delay(rows(order=order))
    assert earliest == pytest.approx(EARLIEST, abs=1e-15)
    assert latest == pytest.approx(EARLIEST + 14 / TANK, abs=1e-15)


def test_release_delay_late_fb():
    earliest, _ = model_bench.release_delay(rows(earliest=0.3e-9))
    assert earliest == pytest.approx(0.3e-9, abs=1e-15)


def test_release_delay_rejects_a_wrong_count():
    with pytest.raises(ValueError, match="not 32"):
        model_bench.release_delay(rows(count=64))


def test_release_delay_needs_every_release():
    with pytest.raises(ValueError, match="releases"):
        model_bench.release_delay(rows()[:-1])


def test_release_delay_rejects_garbled():
    found = rows()
    found[3][1] = float("nan")
    with pytest.raises(ValueError, match="unreadable"):
        model_bench.release_delay(found)


def test_release_delay_rejects_fb_before_the_release():
    found = rows()
    found[2][1] = found[2][0] - 10e-12
    with pytest.raises(ValueError, match="order"):
        model_bench.release_delay(found)


def test_release_delay_rejects_a_spread_beyond_the_third_stage():
    found = rows()
    found[0][1] += 3e-9
    found[0][2] += 3e-9
    with pytest.raises(ValueError, match="spread"):
        model_bench.release_delay(found)


def test_walk_swing_interpolates_the_band():
    history = [("a", (5, 0.2), None, 0.50), ("b", (5, 1.0), None, 0.40), ("c", (6, 0.6), None, 9.0)]
    bench = SimpleNamespace(history=history)
    assert model_bench.walk_swing(bench, 5, 0.6) == pytest.approx(0.45)
    assert model_bench.walk_swing(bench, 5, 0.8) == pytest.approx(0.425)


def test_walk_swing_needs_the_band():
    bench = SimpleNamespace(history=[("a", (5, 0.2), None, 0.5)])
    with pytest.raises(ValueError):
        model_bench.walk_swing(bench, 7, 0.6)
