# ------------------------------------------------------------------------------
# test_loop_bench.py   known answers for the loop bench's start
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.loop import loop_bench  # noqa: E402

FIT = {"vctrl": 0.7, "frequency": 8.0005e9, "gain": 250e6}


def test_lock_vctrl_known():
    # 0.5 MHz fast on 250 MHz/V needs 2 mV less
    assert loop_bench.lock_vctrl(FIT, FIT["frequency"]) == pytest.approx(0.698, abs=1e-6)


def test_lock_vctrl_from_another_start():
    # a tank 2 MHz slow at 0.75 V needs 8 mV more
    assert loop_bench.lock_vctrl(FIT, 7.998e9, "0.75") == pytest.approx(0.758, abs=1e-6)


@pytest.mark.parametrize("gain", [0.0, -250e6, float("nan")])
def test_lock_vctrl_rejects_a_bad_gain(gain):
    with pytest.raises(ValueError):
        loop_bench.lock_vctrl(dict(FIT, gain=gain), FIT["frequency"])


def test_lock_vctrl_needs_the_fit():
    with pytest.raises(KeyError):
        loop_bench.lock_vctrl({"vctrl": 0.7}, 8e9)
