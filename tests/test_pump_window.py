# ------------------------------------------------------------------------------
# test_pump_window.py   pump A's window and gm from two sampler runs
# ------------------------------------------------------------------------------
import math

import pytest

from benches.model.model_bench import window_and_gm

# 1 ns window, 1 mS: sinks 20 uA from vcp in mid-pulse at a held difference of 20 mV
LATE  = (-20e-15, -20e-6, 0.02)
EARLY = (20e-15, 20e-6, -0.02)


def test_known_window_and_gm():
    window, gm = window_and_gm(LATE, EARLY)
    assert window == pytest.approx(1e-9, rel=1e-9)
    assert gm == pytest.approx(1e-3, rel=1e-9)


def test_twice_the_charge_gives_twice_the_window():
    window, gm = window_and_gm((-40e-15, -20e-6, 0.02), (40e-15, 20e-6, -0.02))
    assert window == pytest.approx(2e-9, rel=1e-9)
    assert gm == pytest.approx(1e-3, rel=1e-9)


def test_half_the_held_difference_gives_twice_the_gm():
    window, gm = window_and_gm((-20e-15, -20e-6, 0.01), (20e-15, 20e-6, -0.01))
    assert window == pytest.approx(1e-9, rel=1e-9)
    assert gm == pytest.approx(2e-3, rel=1e-9)


def test_unequal_runs_in_both_orders_agree():
    late, early = (-31e-15, -25e-6, 0.025), (9e-15, 15e-6, -0.015)
    assert window_and_gm(late, early) == pytest.approx(window_and_gm(early, late))
    assert window_and_gm(late, early) == pytest.approx((1e-9, 1e-3))


def test_pump_that_sources_fails():
    with pytest.raises(ValueError):
        window_and_gm((20e-15, 20e-6, 0.02), (-20e-15, -20e-6, -0.02))


@pytest.mark.parametrize("late", [
    (math.nan, -20e-6, 0.02),
    (-20e-15, math.inf, 0.02),
    (-20e-15, -20e-6, None),
    (-20e-15, 20e-6, 0.02),
    (-20e-15, -20e-6, -0.02),
])
def test_missing_garbled_or_flat_runs_fail(late):
    with pytest.raises(ValueError):
        window_and_gm(late, EARLY)
