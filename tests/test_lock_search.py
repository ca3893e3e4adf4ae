# ------------------------------------------------------------------------------
# test_lock_search.py   known answers for sampler A's lock point search
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import fits  # noqa: E402

PERIOD = 125e-12
ZERO = 100e-12
PEAK = 4e-14
LAG = 3e-12


def sine(offset):
    return PEAK * np.sin(2 * np.pi * (offset - ZERO) / PERIOD)


def saturated(offset):
    return PEAK * np.tanh(4 * np.sin(2 * np.pi * (offset - ZERO) / PERIOD))


def search(charge, guess, reverse=False, **options):
    calls = []

    def counted(offset):
        calls.append(offset)
        return charge(offset)

    pair = [(guess - LAG, charge(guess - LAG)), (guess + LAG, charge(guess + LAG))]
    if reverse:
        pair.reverse()
    found, points = fits.lock_search(counted, pair, period=PERIOD, **options)
    return found, points, calls


def rising(charge, offset):
    return charge(offset + 1e-12) > charge(offset - 1e-12)


# ==============================================================================
# Known zeros
# ==============================================================================

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("guess", [ZERO - PERIOD / 4, ZERO - PERIOD / 4 + 2e-12, ZERO - 28e-12, ZERO + 29e-12])
def test_guess_near_the_extremum(guess, reverse):
    found, _, calls = search(sine, guess, reverse)
    assert found == pytest.approx(ZERO, abs=0.3e-12)
    assert len(calls) <= 6


@pytest.mark.parametrize("reverse", [False, True])
def test_guess_on_the_wrong_slope_zero(reverse):
    found, _, _ = search(sine, ZERO + PERIOD / 2, reverse)
    assert found == pytest.approx(ZERO + PERIOD, abs=0.3e-12)
    assert rising(sine, found)


def test_guess_at_the_zero():
    found, _, calls = search(sine, ZERO + 0.7e-12)
    assert found == pytest.approx(ZERO, abs=0.3e-12)
    assert len(calls) <= 2


def test_charge_falling_with_lag_takes_the_other_zero():
    def falling(offset):
        return -sine(offset)

    found, _, _ = search(falling, ZERO)
    assert min(abs(found - (ZERO + PERIOD / 2)), abs(found - (ZERO - PERIOD / 2))) < 0.3e-12
    assert rising(falling, found)


@pytest.mark.parametrize("guess", [ZERO - 30e-12, ZERO - 5e-12, ZERO + 60e-12])
def test_saturated_pump(guess):
    found, points, _ = search(saturated, guess)
    assert abs((found - ZERO + PERIOD / 2) % PERIOD - PERIOD / 2) < 0.3e-12
    assert rising(saturated, found)
    assert all(np.isfinite(points).ravel())


# ==============================================================================
# Failures
# ==============================================================================

def test_charge_without_a_sign_change_fails():
    with pytest.raises(ValueError):
        search(lambda offset: -1e-14 - 0.5 * sine(offset) * 0.2, ZERO)


def test_step_limit_fails():
    with pytest.raises(ValueError):
        search(sine, ZERO - PERIOD / 2 + 10e-12, steps=1)


def test_garbled_charge_fails():
    with pytest.raises(ValueError):
        search(lambda offset: float("nan") if offset > ZERO else sine(offset), ZERO - 20e-12)


def test_one_run_is_not_enough():
    with pytest.raises(ValueError):
        fits.lock_search(sine, [(ZERO, sine(ZERO))], period=PERIOD)
