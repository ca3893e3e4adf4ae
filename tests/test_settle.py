# ------------------------------------------------------------------------------
# test_settle.py   settled test of the check run's locked record
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import settle

SLOPE = 2e-9
QUIET_GAP = 3e-12 + 0.05e-12 * np.array([0, 1, 1, 2, 1, 1, 0])
QUIET_VDLL = 0.5865 + 1e-4 * np.array([0, 0.2, 0.5, 1.0, 0.8, 0.6, 0.4])


def test_settled_record_known():
    found = settle.settled(QUIET_GAP, QUIET_VDLL, SLOPE)
    assert found["settled"] == 1
    assert found["gap_step"] == pytest.approx(0.05e-12)
    assert found["vdll_span"] == pytest.approx(1e-4)
    assert found["edge_move"] == pytest.approx(0.2e-12)
    assert found["cycles"] == 6


def test_bounds_are_stated_ones():
    # 2 ps over 16 cycles, and a tenth of 5 ps
    assert settle.GAP_STEP == pytest.approx(0.125e-12)
    assert settle.EDGE_MOVE == pytest.approx(0.5e-12)


@pytest.mark.parametrize("jump", [slice(1, None), slice(-1, None)])
def test_a_jump_in_the_gap_is_caught_first_or_last(jump):
    gap = np.full(7, 3e-12)
    gap[jump] += 0.3e-12
    found = settle.settled(gap, QUIET_VDLL, SLOPE)
    assert found["settled"] == 0
    assert found["gap_step"] == pytest.approx(0.3e-12)


def test_gap_step_of_twice_the_bound_fails_and_half_passes():
    ramp = np.arange(7.0)
    assert settle.settled(ramp * 2 * settle.GAP_STEP, QUIET_VDLL, SLOPE)["settled"] == 0
    assert settle.settled(ramp * settle.GAP_STEP / 2, QUIET_VDLL, SLOPE)["settled"] == 1


def test_the_closing_gap_of_the_first_check_run_is_unsettled():
    # -17.7 to 3.7 ps over ten cycles from a start 15 ps off
    gap = np.linspace(-17.7e-12, 3.7e-12, 10)
    assert settle.settled(gap, np.full(10, 0.56), SLOPE)["settled"] == 0


@pytest.mark.parametrize("direction", [1, -1])
def test_drifting_vdll_is_unsettled_either_way(direction):
    vdll = 0.5616 + direction * 0.5e-3 * np.linspace(0, 1, 7)
    found = settle.settled(QUIET_GAP, vdll, SLOPE)
    assert found["settled"] == 0
    assert found["vdll_span"] == pytest.approx(0.5e-3)
    assert found["edge_move"] == pytest.approx(1e-12)


def test_slope_sign_does_not_matter():
    assert settle.settled(QUIET_GAP, QUIET_VDLL, -SLOPE) == settle.settled(QUIET_GAP, QUIET_VDLL, SLOPE)


@pytest.mark.parametrize("gap, vdll, slope", [
    (QUIET_GAP[:1], QUIET_VDLL[:1], SLOPE),
    (QUIET_GAP, QUIET_VDLL[:-1], SLOPE),
    (np.where(np.arange(7) == 3, np.nan, QUIET_GAP), QUIET_VDLL, SLOPE),
    (QUIET_GAP, np.where(np.arange(7) == 3, np.inf, QUIET_VDLL), SLOPE),
    (QUIET_GAP.reshape(7, 1), QUIET_VDLL, SLOPE),
    (QUIET_GAP, QUIET_VDLL, 0.0),
    (QUIET_GAP, QUIET_VDLL, float("nan")),
    ([], [], SLOPE),
])
def test_garbled_record_fails(gap, vdll, slope):
    with pytest.raises(ValueError):
        settle.settled(gap, vdll, slope)
