# ------------------------------------------------------------------------------
# test_load_bench.py   reference drive and duty bookkeeping of the load bench
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from benches.sspd import load_bench
from meas.crossing import falling_crossings, rising_crossings

VDD = 1.2
SWING = 0.44
DELAY = 60e-12
SETTLING = [(40e-15, 41e-15)] * load_bench.SETTLE_CYCLES


def points(text):
    values = np.array([float(value) for value in text.split()])
    return values[0::2], values[1::2]


# ==============================================================================
# Reference
# ==============================================================================


def test_reference_duties_in_order():
    t, v = points(load_bench.reference([50, 45, 55], VDD))
    assert np.all(np.diff(t) > 0)
    rises = rising_crossings(t, v, VDD / 2)
    falls = falling_crossings(t, v, VDD / 2)
    period = load_bench.REF_PERIOD
    assert rises == pytest.approx(load_bench.FIRST_EDGE + period * np.arange(4), abs=1e-15)
    assert (falls - rises[:3]) / period == pytest.approx([0.50, 0.45, 0.55], abs=1e-9)


def test_reference_edges():
    t, v = points(load_bench.reference([50], VDD))
    assert v[0] == 0 and v[-1] == VDD
    assert np.diff(t)[1] == pytest.approx(load_bench.REF_EDGE, rel=1e-6, abs=0)


# ==============================================================================
# Duty bookkeeping on a synthetic run
# ==============================================================================


def synthetic(tokens, loads):
    """What load.sp would write for a block whose load follows `loads` cycle by cycle."""
    duties = np.array([float(value) for value in tokens["REFERENCE"].split()])
    t_ref, v_ref = duties[0::2], duties[1::2]
    stop = float(tokens["TSTOP"])
    tzero = float(tokens["TZERO"])
    t = np.arange(0, stop, 2.5e-12)
    omega = 2 * np.pi * load_bench.TARGET
    ref = np.interp(t - DELAY, t_ref, v_ref)
    rises = rising_crossings(t, ref, VDD / 2)
    falls = falling_crossings(t, ref, VDD / 2)
    load = np.full_like(t, loads[0][1])
    for rise, fall, (high, low) in zip(rises, falls, loads):
        load = np.where((t >= rise) & (t < fall), high, load)
        load = np.where(t >= fall, low, load)
    data = {"time": t, "v(ref)": ref, "v(ref_in)": np.interp(t, t_ref, v_ref)}
    for side, sign in (("p", 1), ("n", -1)):
        data[f"v(tank{side})"] = VDD + sign * SWING * np.sin(omega * (t - tzero))
        data[f"i(vitank{side})"] = load * sign * SWING * omega * np.cos(omega * (t - tzero))
    return data


@pytest.fixture
def bench(tmp_path, monkeypatch):
    corner = SimpleNamespace(vdd=VDD, header=tmp_path / "header.spice", netlist_text="", folder=tmp_path)
    fit = {"swing": SWING, "vctrl": 0.73}
    runs = []

    def simulate(loads):
        def run(_, name, values):
            runs.append(name)
            return synthetic(values, loads), 0.5
        monkeypatch.setattr(load_bench, "simulate", run)

    return corner, fit, simulate, runs


def test_each_duty_gets_its_own_cycle(bench):
    corner, fit, simulate, runs = bench
    # settling cycles, then 45% with a 0.2 fF step and 55% with -0.5 fF
    simulate(SETTLING + [(40.2e-15, 40e-15), (40e-15, 40.5e-15)])
    found, minutes = load_bench.duty_loads(corner, fit, [45, 55], DELAY)
    assert runs == ["load"] and minutes == 0.5
    assert sorted(found) == [45, 55]
    high, low = found[45][0]["p"]
    assert (high, low) == pytest.approx((40.2e-15, 40e-15), rel=2e-3, abs=0)
    high, low = found[55][0]["n"]
    assert (high, low) == pytest.approx((40e-15, 40.5e-15), rel=2e-3, abs=0)


def test_duties_swapped_in_the_run(bench):
    corner, fit, simulate, _ = bench
    simulate(SETTLING + [(40e-15, 40.5e-15), (40.2e-15, 40e-15)])
    found, _ = load_bench.duty_loads(corner, fit, [55, 45], DELAY)
    assert found[45][0]["p"] == pytest.approx((40.2e-15, 40e-15), rel=2e-3, abs=0)
    assert found[55][0]["p"] == pytest.approx((40e-15, 40.5e-15), rel=2e-3, abs=0)


def test_negative_load_fails(bench):
    corner, fit, simulate, _ = bench
    simulate(SETTLING + [(-40e-15, 40e-15), (40e-15, 40.5e-15)])
    with pytest.raises(ValueError):
        load_bench.duty_loads(corner, fit, [45, 55], DELAY)


def test_settling_cycles_skipped(bench):
    corner, fit, simulate, _ = bench
    # one settling cycle more than the bench is told of would be read as the 45% cycle
    simulate(SETTLING + [(40.2e-15, 40e-15), (40e-15, 40.5e-15)])
    found, _ = load_bench.duty_loads(corner, fit, [45, 55], DELAY, settle=load_bench.SETTLE_CYCLES + 1)
    assert found[45][0]["p"] == pytest.approx((40e-15, 40.5e-15), rel=2e-3, abs=0)


def test_record_too_short_fails(bench, monkeypatch):
    corner, fit, simulate, _ = bench
    simulate(SETTLING + [(40.2e-15, 40e-15), (40e-15, 40.5e-15)])
    # the run stops before the rising edge that closes the last measured cycle
    monkeypatch.setattr(load_bench, "TAIL_CYCLES", -0.2)
    with pytest.raises(ValueError):
        load_bench.duty_loads(corner, fit, [45, 55], DELAY)
