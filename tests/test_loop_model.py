# ------------------------------------------------------------------------------
# test_loop_model.py   known answers for the numpy loop
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import loop, params

KPD = 15e-6
KVCO = 280e6
R1 = 2e3
C1 = 45e-12


def second_order(**changes):
    """A loop of R1 and C1 alone: C2, C3 and R3 vanish, the pulse has no delay."""
    values = {name: 0.0 for name in params.NAMES}
    values.update(ref_period=4e-9, ratio=32, pd_swing=0.5, pulse_a_start=0.0, pulse_a_width=1e-15,
                  lf_r1=R1, lf_c1=C1, lf_c2=1e-24, lf_r3=1e-3, lf_c3=1e-24,
                  pd_gain_45=KPD, pd_gain_50=KPD, pd_gain_55=KPD, comp_lo=0.3, comp_hi=0.9)
    for index, vctrl in enumerate(np.linspace(0.3, 0.9, 9)):
        values[f"osc_curve_v_{index}"] = vctrl
        values[f"osc_curve_f_{index}"] = 8e9 + KVCO * (vctrl - 0.6)
        values[f"osc_curve_swing_{index}"] = 0.5
    values.update(changes)
    return values


def textbook(kpd=KPD, kvco=KVCO, r1=R1, c1=C1):
    """Natural frequency, damping, -3 dB bandwidth (Hz) and phase margin of the type-2 loop."""
    wn = np.sqrt(kpd * 2 * np.pi * kvco / c1)
    zeta = r1 * c1 * wn / 2
    a = 1 + 2 * zeta ** 2
    w3db = wn * np.sqrt(a + np.sqrt(a ** 2 + 1))
    crossover = wn * np.sqrt(2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1))
    margin = np.degrees(np.arctan(2 * zeta * crossover / wn))
    return wn, zeta, w3db / (2 * np.pi), margin


# ==============================================================================
# Bandwidth and margin
# ==============================================================================

def test_textbook_values_are_what_they_claim():
    _, zeta, f3db, margin = textbook()
    # zeta near 1.1 gives a -3 dB point well above fn and about 75 degrees
    assert 1.0 < zeta < 1.2
    assert 70 < margin < 80
    assert 9e6 < f3db < 12e6


@pytest.mark.parametrize("kpd", [KPD, KPD / 2, 2 * KPD])
def test_second_order_bandwidth(kpd):
    values = second_order(pd_gain_50=kpd)
    _, _, f3db, _ = textbook(kpd=kpd)
    assert loop.bandwidth(values, 50, 0.6) == pytest.approx(f3db, rel=1e-3)


@pytest.mark.parametrize("kpd", [KPD, KPD / 2, 2 * KPD])
def test_second_order_phase_margin(kpd):
    values = second_order(pd_gain_50=kpd)
    _, _, _, margin = textbook(kpd=kpd)
    assert loop.phase_margin(values, 50, 0.6) == pytest.approx(margin, abs=0.05)


def test_factor_two_in_kpd_is_seen():
    values = second_order()
    _, _, f3db, margin = textbook()
    doubled = second_order(pd_gain_50=2 * KPD)
    assert abs(loop.bandwidth(doubled, 50, 0.6) / f3db - 1) > 0.2
    assert abs(loop.phase_margin(doubled, 50, 0.6) - margin) > 3


def test_kpd_follows_swing():
    # half the swing on the curve halves K_PD, as a half pd_gain would
    halved = second_order(**{f"osc_curve_swing_{index}": 0.25 for index in range(9)})
    _, _, f3db, _ = textbook(kpd=KPD / 2)
    assert loop.bandwidth(halved, 50, 0.6) == pytest.approx(f3db, rel=1e-3)


def test_delay_costs_phase():
    # 1 ns to the pulse centre takes 360 f_c 1 ns degrees at the crossover
    values = second_order(pulse_a_start=0.5e-9, pulse_a_width=1e-9)
    wn, zeta, _, margin = textbook()
    crossover = wn * np.sqrt(2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 + 1))
    lost = np.degrees(crossover * 1e-9)
    assert loop.phase_margin(values, 50, 0.6) == pytest.approx(margin - lost, abs=0.05)


def test_filter_impedance_ends():
    # C1 + C2 + C3 at low frequency, C2 + C3 behind R3 well above the zero
    values = second_order(lf_c2=1.2e-12, lf_r3=1e3, lf_c3=0.5e-12)
    s = 2j * np.pi * 1e3
    assert abs(loop.filter_impedance(s, values)) == pytest.approx(1 / (2 * np.pi * 1e3 * 46.7e-12), rel=1e-3)


def test_gain_from_curve():
    # f = 8 GHz + 500 MHz/V^2 (v - 0.6)^2 + 280 MHz/V (v - 0.6): the slope at 0.8 V is 480 MHz/V
    values = second_order()
    for index in range(9):
        v = values[f"osc_curve_v_{index}"]
        values[f"osc_curve_f_{index}"] = 8e9 + 500e6 * (v - 0.6) ** 2 + KVCO * (v - 0.6)
    gain, _ = loop.oscillator(values, 0.8)
    assert gain == pytest.approx(480e6, rel=1e-6)


# ==============================================================================
# Worst case
# ==============================================================================

def tilted(rising_gain, wider_duty):
    """Gain rising or falling with vctrl, and the larger K_PD at 45 or 55% duty."""
    values = second_order(**{f"pd_gain_{wider_duty}": 1.3 * KPD})
    sign = 1 if rising_gain else -1
    for index in range(9):
        v = values[f"osc_curve_v_{index}"]
        values[f"osc_curve_f_{index}"] = 8e9 + KVCO * (v - 0.6) + sign * 300e6 * (v - 0.6) ** 2
    return values


@pytest.mark.parametrize("rising_gain", [True, False])
@pytest.mark.parametrize("wider_duty", [45, 55])
def test_worst_in_both_orders(rising_gain, wider_duty):
    values = tilted(rising_gain, wider_duty)
    lowest, highest, margin = loop.worst(values)
    high_v, low_v = (0.9, 0.3) if rising_gain else (0.3, 0.9)
    other_duty = 100 - wider_duty
    assert (highest.duty, highest.vctrl) == (wider_duty, high_v)
    assert (lowest.duty, lowest.vctrl) == (other_duty, low_v)
    assert lowest.bandwidth < highest.bandwidth
    # the lowest loop gain has the lowest damping in a loop of R1 and C1
    assert (margin.duty, margin.vctrl) == (other_duty, low_v)


def test_worst_finds_peak_inside_window():
    # gain highest at 0.6 V: the highest bandwidth lies between the thresholds
    values = second_order()
    for index in range(9):
        v = values[f"osc_curve_v_{index}"]
        values[f"osc_curve_f_{index}"] = 8e9 + KVCO * (v - 0.6) - 300e6 * (v - 0.6) ** 2 * np.sign(v - 0.6)
    lowest, highest, _ = loop.worst(values)
    assert highest.vctrl == pytest.approx(0.6)
    assert lowest.vctrl in (0.3, 0.9)


def test_extremes_order_free():
    cases = [loop.Case(45, 0.3, 0, 0, 0, 10e6, 70), loop.Case(55, 0.9, 0, 0, 0, 14e6, 58),
             loop.Case(45, 0.9, 0, 0, 0, 12e6, 65)]
    for ordered in (cases, cases[::-1]):
        lowest, highest, margin = loop.extremes(ordered)
        assert (lowest.bandwidth, highest.bandwidth, margin.margin) == (10e6, 14e6, 58)


@pytest.mark.parametrize("lowest, highest, expected", [
    (10e6, 15e6, 15e6),    # 15 MHz is nearer 16 than 10 is to 9, in proportion
    (9.5e6, 14e6, 9.5e6),
    (8e6, 15.9e6, 8e6),    # outside beats inside
    (10e6, 17e6, 17e6),
])
def test_nearest_limit(lowest, highest, expected):
    assert loop.nearest_limit(lowest, highest) == expected


# ==============================================================================
# Loop product
# ==============================================================================

def test_terms_known():
    # 15 uA/rad at 0.5 V over a 1 ns window of 4 ns: 120 uS, and the product K_PD Kvco R1
    values = second_order(pulse_a_width=1e-9)
    found = loop.terms(values, 45, 0.6)
    assert found.gm == pytest.approx(120e-6, rel=1e-9)
    assert (found.window, found.swing, found.r1) == (1e-9, 0.5, R1)
    assert found.gain == pytest.approx(KVCO, rel=1e-6)
    assert found.product == pytest.approx(KPD * KVCO * R1, rel=1e-6)


def test_terms_follow_window_and_swing():
    # a window twice as long at one K_PD is half the gm, and half the swing halves the product
    values = second_order(pulse_a_width=1e-9, **{f"osc_curve_swing_{index}": 0.25 for index in range(9)})
    found = loop.terms(values, 55, 0.6, window=2e-9)
    assert found.gm == pytest.approx(60e-6, rel=1e-9)
    assert found.product == pytest.approx(KPD * KVCO * R1 / 2, rel=1e-6)


@pytest.mark.parametrize("window", [0.0, -1e-9, 4e-9, float("nan")])
def test_terms_reject_a_window_outside_the_period(window):
    with pytest.raises(ValueError):
        loop.terms(second_order(pulse_a_width=1e-9), 45, 0.6, window=window)


@pytest.mark.parametrize("kpd", [KPD, 2 * KPD])
def test_centre_product_of_the_textbook_loop(kpd):
    # the product that gives the textbook bandwidth of K_PD Kvco is that K_PD Kvco R1
    _, _, f3db, _ = textbook(kpd=kpd)
    values = second_order()
    assert loop.centre_product(values, f3db) == pytest.approx(kpd * KVCO * R1, rel=1e-4)


def test_centre_product_does_not_follow_the_measured_gain():
    values = second_order()
    assert loop.centre_product(second_order(pd_gain_50=3 * KPD)) == pytest.approx(
        loop.centre_product(values), rel=1e-6)


def test_centre_product_rejects_a_dead_detector():
    with pytest.raises(ValueError):
        loop.centre_product(second_order(pd_gain_50=0.0))


@pytest.mark.parametrize("rising_gain", [True, False])
@pytest.mark.parametrize("wider_duty", [45, 55])
def test_product_cases_span_in_both_orders(rising_gain, wider_duty):
    values = tilted(rising_gain, wider_duty)
    cases = loop.product_cases(values)
    top = max(cases, key=lambda case: case.product)
    bottom = min(cases, key=lambda case: case.product)
    assert top.duty == wider_duty and bottom.duty == 100 - wider_duty
    assert (top.vctrl, bottom.vctrl) == ((0.9, 0.3) if rising_gain else (0.3, 0.9))
    # the product ranks the cases as the bandwidth does
    lowest, highest, _ = loop.worst(values)
    assert (lowest.duty, lowest.vctrl) == (bottom.duty, bottom.vctrl)
    assert (highest.duty, highest.vctrl) == (top.duty, top.vctrl)


def test_product_cases_take_each_duty_window():
    values = second_order(pulse_a_width=1e-9)
    cases = loop.product_cases(values, {45: 0.8e-9, 55: 1.25e-9})
    assert {case.duty: round(case.gm * 1e6, 6) for case in cases} == {45: 150.0, 55: 96.0}


def test_gm_ratio_known():
    cases = [loop.Terms(45, 0.3, 0, 0, 0, 0, 0, product) for product in (2.0, 8.0, 5.0)]
    assert loop.gm_ratio(cases, 8.0) == pytest.approx(2.0)
    assert loop.gm_ratio(cases[::-1], 2.0) == pytest.approx(0.5)


@pytest.mark.parametrize("products", [[], [1.0, 0.0], [1.0, float("nan")]])
def test_gm_ratio_rejects(products):
    cases = [loop.Terms(45, 0.3, 0, 0, 0, 0, 0, product) for product in products]
    with pytest.raises(ValueError):
        loop.gm_ratio(cases, 1.0)


# ==============================================================================
# Phase step
# ==============================================================================
# poles above 1 GHz leave the second-order answer, and keep the state matrix sane
SMALL_POLES = {"lf_c2": 20e-15, "lf_r3": 100.0, "lf_c3": 20e-15}


def test_step_response_follows_textbook():
    # a slow loop sampled 400 times a natural period behaves as the continuous one
    c1 = 45e-12
    kpd = KPD / 16
    wn, zeta, _, _ = textbook(kpd=kpd, c1=c1, r1=1e3)
    values = second_order(pd_gain_50=kpd, lf_r1=1e3, pulse_a_width=0.1e-9, **SMALL_POLES)
    errors = loop.step_response(values, 10e-12, 200, vctrl=0.6)
    t = np.arange(200) * 4e-9
    wd = wn * np.sqrt(1 - zeta ** 2)
    expected = 10e-12 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert errors[0] == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert np.max(np.abs(errors - expected)) < 0.03 * 10e-12


def test_step_response_sign_and_settling():
    errors = loop.step_response(second_order(**SMALL_POLES), -10e-12, 300, vctrl=0.6)
    assert errors[0] == pytest.approx(-10e-12, rel=1e-6, abs=0)
    assert abs(errors[-1]) < 1e-15


def test_step_response_at_measured_point():
    # a gain and swing handed in give the curve's answer, and a doubled gain a faster loop
    values = second_order(**SMALL_POLES)
    gain, swing = loop.oscillator(values, 0.6)
    curve = loop.step_response(values, 10e-12, 60, vctrl=0.6)
    point = loop.step_response(values, 10e-12, 60, point=(gain, swing))
    assert np.allclose(point, curve, rtol=0, atol=1e-18)
    doubled = loop.step_response(values, 10e-12, 60, point=(2 * gain, swing))
    assert np.max(np.abs(doubled - point)) > 0.1 * 10e-12
    with pytest.raises(ValueError):
        loop.step_response(values, 10e-12, 10, point=(0.0, swing))
    with pytest.raises(ValueError):
        loop.step_response(values, 10e-12, 10, point=(gain, -swing))


def test_bandwidth_at_measured_point():
    values = second_order(**SMALL_POLES)
    gain, swing = loop.oscillator(values, 0.6)
    curve = loop.bandwidth(values, vctrl=0.6)
    assert loop.bandwidth(values, point=(gain, swing)) == pytest.approx(curve, rel=1e-9)
    assert loop.phase_margin(values, point=(gain, swing)) == pytest.approx(loop.phase_margin(values, vctrl=0.6), rel=1e-9)
    assert loop.bandwidth(values, point=(2 * gain, swing)) > 1.3 * curve
    with pytest.raises(ValueError):
        loop.bandwidth(values, point=(-gain, swing))


def test_pulse_outside_period_rejected():
    with pytest.raises(ValueError):
        loop.step_response(second_order(pulse_a_start=2e-9, pulse_a_width=2.5e-9), 10e-12, 10, vctrl=0.6)


# ==============================================================================
# Inputs
# ==============================================================================

def test_garbled_file_rejected(tmp_path):
    path = tmp_path / "loop.params"
    params.write(path, second_order())
    assert loop.bandwidth(loop.load(path), 50, 0.6) == pytest.approx(textbook()[2], rel=1e-3)
    path.write_text(path.read_text().replace("lf_c1 ", "lf_cl ", 1))
    with pytest.raises(ValueError):
        loop.load(path)


def test_missing_file_rejected(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.load(tmp_path / "absent.params")


def test_unknown_duty_rejected():
    with pytest.raises(ValueError):
        loop.bandwidth(second_order(), 60, 0.6)
