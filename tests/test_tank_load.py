# ------------------------------------------------------------------------------
# test_tank_load.py   known answers for the tank load per ref phase
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import tank_load

FREQUENCY = 8.0e9
PERIOD    = 4e-9
VDD       = 1.2
SWING     = 0.4


def record(c_high, c_low, cycles=4, duty=0.5, conductance=0.2e-3, seed=3):
    """Tank node, pin current and ref of a load that switches with ref, on uneven steps.

    Each ref edge adds a 0.5 mA charge-injection spike and a 0.3 ns settling tail,
    which the guards must keep out.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1.0e-12, 2.5e-12, size=int(cycles * PERIOD / 1.75e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < cycles * PERIOD + 0.3e-9]
    omega = 2 * np.pi * FREQUENCY
    tank = VDD + SWING * np.sin(omega * (t - 0.13e-9))
    slope = SWING * omega * np.cos(omega * (t - 0.13e-9))

    rises = 0.2e-9 + PERIOD * np.arange(cycles + 1)
    falls = rises + duty * PERIOD
    phase = (t - 0.2e-9) % PERIOD
    high = (t >= 0.2e-9) & (phase < duty * PERIOD)
    ref = np.zeros_like(t)
    for edge in rises:
        ref += VDD * np.clip((t - edge) / 30e-12 + 0.5, 0, 1)
    for edge in falls:
        ref -= VDD * np.clip((t - edge) / 30e-12 + 0.5, 0, 1)

    current = np.where(high, c_high, c_low) * slope + conductance * (tank - VDD)
    for edge in np.concatenate((rises, falls)):
        current += 0.5e-3 * np.exp(-(((t - edge) / 8e-12) ** 2))
        current += 20e-6 * np.exp(-(t - edge) / 0.3e-9) * (t > edge)
    return t, tank, current, ref


# ==============================================================================
# Known answers
# ==============================================================================


def test_known_loads():
    high, low = tank_load.phase_loads(*record(30e-15, 33e-15), VDD / 2, FREQUENCY)
    assert high == pytest.approx(30e-15, rel=0.02, abs=0)
    assert low == pytest.approx(33e-15, rel=0.02, abs=0)


def test_phases_not_swapped():
    # the larger load in the high phase comes back in the high phase
    high, low = tank_load.phase_loads(*record(36e-15, 30e-15), VDD / 2, FREQUENCY)
    assert high == pytest.approx(36e-15, rel=0.02, abs=0)
    assert low == pytest.approx(30e-15, rel=0.02, abs=0)


def test_inverted_ref_swaps_phases():
    t, tank, current, ref = record(30e-15, 33e-15)
    high, low = tank_load.phase_loads(t, tank, current, VDD - ref, VDD / 2, FREQUENCY)
    assert high == pytest.approx(33e-15, rel=0.02, abs=0)
    assert low == pytest.approx(30e-15, rel=0.02, abs=0)


def test_small_step_resolved():
    # a 0.3 fF step on 30 fF, half the limit, within 0.03 fF
    high, low = tank_load.phase_loads(*record(30.3e-15, 30e-15), VDD / 2, FREQUENCY)
    assert high - low == pytest.approx(0.3e-15, abs=0.03e-15)


def test_unequal_duty():
    high, low = tank_load.phase_loads(*record(30e-15, 33e-15, duty=0.45), VDD / 2, FREQUENCY)
    assert high == pytest.approx(30e-15, rel=0.02, abs=0)
    assert low == pytest.approx(33e-15, rel=0.02, abs=0)


def test_conductance_not_taken_as_capacitance():
    high, low = tank_load.phase_loads(*record(30e-15, 30e-15, conductance=2e-3), VDD / 2, FREQUENCY)
    assert high == pytest.approx(30e-15, rel=0.02, abs=0)
    assert low == pytest.approx(30e-15, rel=0.02, abs=0)


def test_current_sign():
    # current drawn out of the pin reads as a negative capacitance, never as the load
    t, tank, current, ref = record(30e-15, 33e-15)
    high, low = tank_load.phase_loads(t, tank, -current, ref, VDD / 2, FREQUENCY)
    assert high < 0 and low < 0


def test_windows_whole_cycles_inside_guards():
    t, _, _, ref = record(30e-15, 33e-15, cycles=2)
    windows = tank_load.phase_windows(t, ref, VDD / 2, FREQUENCY)
    # the first rise at 0.2 ns and the last fall are partial edges of the record
    assert [high for _, _, high in windows] == [True, False, True]
    start, stop, _ = windows[0]
    assert start == pytest.approx(0.2e-9 + 0.25e-9, abs=1e-12)
    assert (stop - start) * FREQUENCY == pytest.approx(12, abs=1e-6)


# ==============================================================================
# Step over the sides
# ==============================================================================


def test_step_both_orders():
    assert tank_load.load_step([(33e-15, 30e-15), (33e-15, 30e-15)]) == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert tank_load.load_step([(30e-15, 33e-15), (30e-15, 33e-15)]) == pytest.approx(3e-15, rel=1e-6, abs=0)


def test_step_mean_of_unequal_sides():
    assert tank_load.load_step([(32e-15, 30e-15), (30e-15, 34e-15)]) == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert tank_load.load_step([(30e-15, 34e-15), (32e-15, 30e-15)]) == pytest.approx(1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("sides", [[], [(1e-15,)], [(1e-15, float("nan"))], [("a", "b")]])
def test_step_rejects_bad_input(sides):
    with pytest.raises(ValueError):
        tank_load.load_step(sides)


# ==============================================================================
# Missing and garbled input
# ==============================================================================


def test_empty_record():
    with pytest.raises(ValueError):
        tank_load.phase_loads([], [], [], [], VDD / 2, FREQUENCY)


def test_nan_in_current():
    t, tank, current, ref = record(30e-15, 33e-15)
    current[len(current) // 2] = np.nan
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, current, ref, VDD / 2, FREQUENCY)


def test_unparsed_values():
    t, tank, current, ref = record(30e-15, 33e-15)
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, ["x"] * len(t), ref, VDD / 2, FREQUENCY)
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, current, ref, "half", FREQUENCY)


def test_lengths_differ():
    t, tank, current, ref = record(30e-15, 33e-15)
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, current[:-1], ref, VDD / 2, FREQUENCY)


def test_time_not_rising():
    t, tank, current, ref = record(30e-15, 33e-15)
    t[100] = t[99]
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, current, ref, VDD / 2, FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -8e9, float("nan")])
def test_bad_frequency(frequency):
    with pytest.raises(ValueError):
        tank_load.phase_loads(*record(30e-15, 33e-15), VDD / 2, frequency)


def test_no_whole_phase():
    # one rising edge only: both sides of it are partial
    t, tank, current, ref = record(30e-15, 33e-15)
    inside = t < 1.5e-9
    with pytest.raises(ValueError):
        tank_load.phase_loads(t[inside], tank[inside], current[inside], ref[inside], VDD / 2, FREQUENCY)


def test_one_kind_of_phase_only():
    # one whole high phase and no whole low phase
    t, tank, current, ref = record(30e-15, 33e-15)
    inside = t < 3.5e-9
    with pytest.raises(ValueError):
        tank_load.phase_loads(t[inside], tank[inside], current[inside], ref[inside], VDD / 2, FREQUENCY)


def test_ref_never_crosses():
    t, tank, current, ref = record(30e-15, 33e-15)
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, current, ref, 2 * VDD, FREQUENCY)


def test_glitch_too_short_for_a_cycle():
    t, tank, current, ref = record(30e-15, 33e-15)
    ref[(t > 1.0e-9) & (t < 1.05e-9)] = 0
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, tank, current, ref, VDD / 2, FREQUENCY)


def test_no_swing():
    t, tank, current, ref = record(30e-15, 33e-15)
    with pytest.raises(ValueError):
        tank_load.phase_loads(t, np.full_like(tank, VDD), current, ref, VDD / 2, FREQUENCY)


# ==============================================================================
# Loads cycle by cycle
# ==============================================================================


def cycles_record(loads, duties, first=0.2e-9, tzero=0.13e-9, seed=5):
    """Tank node, pin current and ref with one (high, low) load and one duty a ref cycle.

    The record ends just after one more rising edge, as the load bench's runs do.
    """
    generator = np.random.default_rng(seed)
    stop = first + len(duties) * PERIOD + 0.4e-9
    steps = generator.uniform(1.0e-12, 2.5e-12, size=int(stop / 1.75e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    omega = 2 * np.pi * FREQUENCY
    tank = VDD + SWING * np.sin(omega * (t - tzero))
    slope = SWING * omega * np.cos(omega * (t - tzero))

    rises = first + PERIOD * np.arange(len(duties) + 1)
    falls = rises[:-1] + np.asarray(duties) * PERIOD
    ref = np.zeros_like(t)
    load = np.full_like(t, loads[0][1])
    for rise, fall, (high, low) in zip(rises, falls, loads):
        ref += VDD * np.clip((t - rise) / 30e-12 + 0.5, 0, 1) - VDD * np.clip((t - fall) / 30e-12 + 0.5, 0, 1)
        load = np.where((t >= rise) & (t < fall), high, load)
        load = np.where(t >= fall, low, load)
    ref += VDD * np.clip((t - rises[-1]) / 30e-12 + 0.5, 0, 1)

    current = load * slope + 0.2e-3 * (tank - VDD)
    for edge in np.concatenate((rises, falls)):
        current += 0.5e-3 * np.exp(-(((t - edge) / 8e-12) ** 2))
    return t, tank, current, ref


def test_cycle_loads_known_answers():
    loads = [(30e-15, 33e-15), (36e-15, 30e-15), (31e-15, 31e-15)]
    cycles = tank_load.cycle_loads(*cycles_record(loads, [0.5, 0.45, 0.55]), VDD / 2, FREQUENCY)
    assert len(cycles) == 3
    for (rise, high, low), (set_high, set_low), index in zip(cycles, loads, range(3)):
        assert rise == pytest.approx(0.2e-9 + index * PERIOD, abs=5e-12)
        assert high == pytest.approx(set_high, rel=0.01, abs=0)
        assert low == pytest.approx(set_low, rel=0.01, abs=0)


def test_cycle_loads_keep_each_cycle_apart():
    # a step of 0.3 fF in one cycle only, between cycles without a step
    loads = [(30e-15, 30e-15), (30.3e-15, 30e-15), (30e-15, 30e-15)]
    cycles = tank_load.cycle_loads(*cycles_record(loads, [0.5, 0.45, 0.55]), VDD / 2, FREQUENCY)
    steps = [high - low for _, high, low in cycles]
    assert steps == pytest.approx([0, 0.3e-15, 0], abs=0.03e-15)


def test_cycle_loads_drop_partial_cycles():
    # the record starts in a high phase, so its first whole phase is a low one
    t, tank, current, ref = cycles_record([(30e-15, 33e-15), (36e-15, 30e-15), (34e-15, 31e-15)], [0.5, 0.5, 0.5])
    inside = t > 1.0e-9
    cycles = tank_load.cycle_loads(t[inside], tank[inside], current[inside], ref[inside], VDD / 2, FREQUENCY)
    assert len(cycles) == 2
    assert cycles[0][1] == pytest.approx(36e-15, rel=0.01, abs=0)
    assert cycles[1][2] == pytest.approx(31e-15, rel=0.01, abs=0)


def test_cycle_loads_without_whole_cycle():
    # a whole high phase, then a low phase that the record cuts
    t, tank, current, ref = cycles_record([(30e-15, 33e-15), (30e-15, 33e-15)], [0.5, 0.5])
    inside = t < 0.2e-9 + 0.9 * PERIOD
    with pytest.raises(ValueError):
        tank_load.cycle_loads(t[inside], tank[inside], current[inside], ref[inside], VDD / 2, FREQUENCY)


@pytest.mark.parametrize("garble", ["nan", "text", "short"])
def test_cycle_loads_garbled(garble):
    t, tank, current, ref = cycles_record([(30e-15, 33e-15), (30e-15, 33e-15)], [0.5, 0.5])
    if garble == "nan":
        tank[50] = np.nan
    elif garble == "text":
        ref = ["high"] * len(t)
    else:
        current = current[:-3]
    with pytest.raises(ValueError):
        tank_load.cycle_loads(t, tank, current, ref, VDD / 2, FREQUENCY)


# ==============================================================================
# Worst of the steps
# ==============================================================================


def test_worst_both_orders():
    assert tank_load.worst({45: 0.3e-15, 55: 0.5e-15}) == 55
    assert tank_load.worst({55: 0.5e-15, 45: 0.3e-15}) == 55
    assert tank_load.worst({45: 0.5e-15, 55: 0.3e-15}) == 45
    assert tank_load.worst({55: 0.3e-15, 45: 0.5e-15}) == 45


def test_worst_by_magnitude():
    assert tank_load.worst({45: 0.3e-15, 55: -0.5e-15}) == 55
    assert tank_load.worst({55: -0.5e-15, 45: 0.3e-15}) == 55


@pytest.mark.parametrize("steps", [{}, {45: float("nan"), 55: 0.3e-15}, {45: "big"}, {45: None}])
def test_worst_rejects_bad_input(steps):
    with pytest.raises(ValueError):
        tank_load.worst(steps)


# ==============================================================================
# Cells of the load bench
# ==============================================================================


class Given:
    def __init__(self, folder, text):
        self.netlist = folder / "given.spice"
        self.netlist.write_text(text)
        self.netlist_text = text


@pytest.fixture
def schematics(tmp_path, monkeypatch):
    from benches import fits

    folder = tmp_path / "netlist"
    folder.mkdir()
    for cell in ("sspd", "vco", "bias"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    monkeypatch.setattr(fits, "NETLISTS", folder)
    return fits, folder


def test_given_sspd_kept_and_others_added(schematics, tmp_path):
    fits, folder = schematics
    (tmp_path / "extracted.spice").write_text(".SUBCKT sspd tankp tankn\n.ends\n")
    given = Given(tmp_path, f'.include "{tmp_path / "extracted.spice"}"\n')
    text, added = fits.complete_netlist(given, ["sspd", "vco", "bias"])
    assert added == ["vco", "bias"]
    assert str(folder / "sspd.spice") not in text
    assert str(folder / "vco.spice") in text


def test_netlist_without_sspd(schematics, tmp_path):
    fits, _ = schematics
    with pytest.raises(ValueError):
        fits.complete_netlist(Given(tmp_path, ".subckt vco a b\n.ends\n"), ["sspd", "vco"])


def test_missing_include(schematics, tmp_path):
    fits, _ = schematics
    with pytest.raises(FileNotFoundError):
        fits.complete_netlist(Given(tmp_path, '.include "nowhere.spice"\n'), ["sspd"])


def test_missing_schematic_netlist(schematics, tmp_path):
    fits, _ = schematics
    with pytest.raises(FileNotFoundError):
        fits.complete_netlist(Given(tmp_path, ".subckt sspd a b\n.ends\n"), ["sspd", "coil"])
