# ------------------------------------------------------------------------------
# test_model_bench.py   known answers for the model bench's block fits
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/model"))

import model_bench  # noqa: E402

# ==============================================================================
# FLL dead zone
# ==============================================================================
# 1.5 mA up beyond 230 ps, 1.2 mA down beyond 260 ps, charge of one period
UP, DOWN, LATE_ZONE, EARLY_ZONE = 1.5e-3, 1.2e-3, 230e-12, 260e-12


def charges(lags=(-900e-12, -600e-12, 600e-12, 900e-12)):
    return {lag: (UP * (lag - LATE_ZONE) if lag > 0 else -DOWN * (-lag - EARLY_ZONE)) for lag in lags}


@pytest.mark.parametrize("reverse", [False, True])
def test_dead_zone_known(reverse):
    found = charges()
    if reverse:
        found = dict(reversed(list(found.items())))
    sides = model_bench.dead_zone(found)
    assert sides[1] == pytest.approx((UP, LATE_ZONE), rel=1e-9, abs=0)
    assert sides[-1] == pytest.approx((DOWN, EARLY_ZONE), rel=1e-9, abs=0)


def test_dead_zone_needs_both_sides():
    with pytest.raises(ValueError):
        model_bench.dead_zone(charges((600e-12, 900e-12)))


def test_dead_zone_rejects_flat_charge():
    found = charges()
    found[900e-12] = found[600e-12]
    with pytest.raises(ValueError):
        model_bench.dead_zone(found)


# ==============================================================================
# fll_active threshold
# ==============================================================================
# searches started at 271 ps late and 310 ps early, brackets 4 ps wide

def flag_results(late=(271e-12, 327e-12), early=(310e-12, 362e-12)):
    found = {"fll_flag_start": [], "fll_flag": []}
    for side, (start, low) in ((1, late), (-1, early)):
        found["fll_flag_start"].append([side, start])
        found["fll_flag"].append([side, low, low + model_bench.FLAG_SPAN / 2 ** model_bench.FLAG_HALVINGS])
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_flag_threshold_known(reverse):
    found = flag_results()
    if reverse:
        found = {name: rows[::-1] for name, rows in found.items()}
    thresholds = model_bench.flag_threshold(found)
    assert thresholds[1] == pytest.approx(329e-12, abs=1e-16)
    assert thresholds[-1] == pytest.approx(364e-12, abs=1e-16)


@pytest.mark.parametrize("late", [(271e-12, 271e-12), (271e-12, 271e-12 + 124e-12)])
def test_flag_threshold_at_the_bracket_end_rejected(late):
    with pytest.raises(ValueError):
        model_bench.flag_threshold(flag_results(late=late))


@pytest.mark.parametrize("cut", ["fll_flag_start", "fll_flag"])
def test_flag_threshold_needs_both_sides(cut):
    found = flag_results()
    found[cut] = found[cut][:1]
    with pytest.raises(ValueError):
        model_bench.flag_threshold(found)


def test_flag_threshold_garbled_rejected():
    found = flag_results()
    found["fll_flag"][0] = found["fll_flag"][0][:2]
    with pytest.raises(ValueError):
        model_bench.flag_threshold(found)


def test_helper_deck_takes_the_flag_runs():
    text = model_bench.HELPER.read_text()
    assert "@FLAG_RUNS@" in text
    for node in ("xfll.active_b", "xfll.activequiet", "@ONLY@"):
        assert node in model_bench.FLAG_RUN


# ==============================================================================
# Pump A's transfer curve
# ==============================================================================
# a detector of 20 uA/rad that saturates at 12 uA, sampled at the bench's phases
GAIN = 20e-6
PHASES = [0.15, -0.15, -1.6, -0.8, -0.4, 0.4, 0.8, 1.6, np.pi]


def saturating(phase):
    return np.clip(GAIN * np.sin(phase), -12e-6, 12e-6) * model_bench.REF_PERIOD


@pytest.mark.parametrize("reverse", [False, True])
def test_transfer_curve_known(reverse):
    phases = PHASES[::-1] if reverse else PHASES
    found = model_bench.transfer_curve(phases, [saturating(phase) for phase in phases], GAIN)
    points = [(found[f"pd_curve_phase_{index}"], found[f"pd_curve_out_{index}"]) for index in range(10)]
    assert [phase for phase, _ in points] == pytest.approx([-np.pi, -1.6, -0.8, -0.4, -0.15, 0.15, 0.4, 0.8, 1.6, np.pi])
    assert points[4][1] == pytest.approx(np.sin(-0.15))
    assert points[7][1] == pytest.approx(0.6) and points[2][1] == pytest.approx(-0.6)
    assert points[0][1] == pytest.approx(points[-1][1]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("phases", [PHASES[:-1] + [3.0], PHASES[:-2] + [np.pi, np.pi], PHASES[:-2] + [np.pi]])
def test_transfer_curve_needs_its_points(phases):
    with pytest.raises(ValueError):
        model_bench.transfer_curve(phases, [saturating(phase) for phase in phases], GAIN)


@pytest.mark.parametrize("gain, charge", [(0.0, 0.0), (GAIN, float("nan"))])
def test_transfer_curve_rejects_garbled(gain, charge):
    charges = [saturating(phase) for phase in PHASES]
    charges[3] = charge if np.isnan(charge) else charges[3]
    with pytest.raises(ValueError):
        model_bench.transfer_curve(PHASES, charges, gain)


# ==============================================================================
# Loop filter fit
# ==============================================================================

def filter_nodes(r1, c1, c2, r3, c3, frequency):
    """Node voltages of the filter under 1 A, by nodal analysis."""
    s = 2j * np.pi * frequency
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    vcp = 1 / admittance
    node = vcp / (1 + s * r1 * c1)
    out = vcp / (1 + s * r3 * c3)
    return {"frequency": frequency, "vcp_re": vcp.real, "vcp_im": vcp.imag, "c1_re": node.real,
            "c1_im": node.imag, "out_re": out.real, "out_im": out.imag}


def test_filter_fit_known():
    frequency = np.logspace(4, 9.3, 54)
    fitted = model_bench.fit_filter(filter_nodes(2e3, 45e-12, 1.2e-12, 1e3, 0.5e-12, frequency))
    expected = {"lf_r1": 2e3, "lf_c1": 45e-12, "lf_c2": 1.2e-12, "lf_r3": 1e3, "lf_c3": 0.5e-12}
    for name, value in expected.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=0), name


def test_filter_fit_keeps_c2_and_c3_apart():
    # swapping C2 and C3 must show in the fit
    frequency = np.logspace(4, 9.3, 54)
    fitted = model_bench.fit_filter(filter_nodes(2e3, 45e-12, 0.5e-12, 1e3, 1.2e-12, frequency))
    assert fitted["lf_c2"] == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert fitted["lf_c3"] == pytest.approx(1.2e-12, rel=1e-6, abs=0)


def test_filter_fit_rejects_nonsense():
    frequency = np.logspace(4, 9.3, 54)
    data = filter_nodes(2e3, 45e-12, 1.2e-12, 1e3, 0.5e-12, frequency)
    data["c1_re"] = -data["c1_re"]
    data["c1_im"] = -data["c1_im"]
    with pytest.raises(ValueError):
        model_bench.fit_filter(data)


# ==============================================================================
# Slow step and curve crossing
# ==============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_step_shares_exponential(sign):
    # 20 us time constant, either direction: half the step at 20 us ln 2
    times = np.arange(0, 500e-6, 0.2e-6)
    frequency = 8e9 + sign * 90e6 * (1 - np.exp(-times / 20e-6))
    picked, shares = model_bench.step_shares(times, frequency)
    assert len(picked) == len(shares) == 16
    half = model_bench.SLOW_SHARES.index(0.5)
    assert picked[half] == pytest.approx(20e-6 * np.log(2), rel=1e-3)
    ninety = model_bench.SLOW_SHARES.index(0.9)
    assert picked[ninety] == pytest.approx(20e-6 * np.log(10), rel=1e-3)
    assert np.all(np.diff(picked) > 0)
    assert shares[-1] == 1.0


def test_step_shares_unsettled_rejected():
    times = np.arange(0, 100e-6, 0.2e-6)
    with pytest.raises(ValueError):
        model_bench.step_shares(times, 8e9 + 90e6 * times / times[-1])


def test_step_shares_flat_rejected():
    times = np.arange(0, 100e-6, 0.2e-6)
    with pytest.raises(ValueError):
        model_bench.step_shares(times, np.full(times.size, 8e9))


def slow_values(band=9):
    """Bands 100 MHz apart at both ends, a step up whose share rises 0.1 a us from 2 to 12 us,
    and a step down at half that rate."""
    values = {}
    for code in range(16):
        values[f"osc_f_lo_{code}"] = 7.2e9 + 100e6 * code
        values[f"osc_f_hi_{code}"] = 7.6e9 + 100e6 * code
    times = np.concatenate([[0.0], np.linspace(2e-6, 12e-6, 14), [50e-6]])
    shares = np.concatenate([[0.0], np.linspace(0.0, 1.0, 14), [1.0]])
    for index in range(16):
        values[f"slow_up_t_{index}"] = times[index]
        values[f"slow_up_frac_{index}"] = shares[index]
        values[f"slow_down_t_{index}"] = 2 * times[index]
        values[f"slow_down_frac_{index}"] = shares[index]
    return values


def test_slow_peak_known():
    values = slow_values()
    assert model_bench.slow_peak(values, 9, "up") == pytest.approx(10e12, rel=1e-6)
    assert model_bench.slow_peak(values, 9, "down") == pytest.approx(5e12, rel=1e-6)


def test_slow_peak_needs_a_neighbour():
    with pytest.raises(ValueError):
        model_bench.slow_peak(slow_values(), 15, "up")


def test_model_slow_peak_known():
    times = np.arange(1, 41) * 0.5e-6
    positions = 9 + np.clip((times - 2e-6) / 10e-6, 0, 1)
    assert model_bench.model_slow_peak(slow_values(), 9, times, positions) == pytest.approx(10e12, rel=1e-6)
    with pytest.raises(ValueError):
        model_bench.model_slow_peak(slow_values(), 9, times[::-1], positions)


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_voltage(sign):
    voltages = np.linspace(0.3, 0.9, 9)
    frequencies = 8e9 + sign * 280e6 * (voltages - 0.62)
    assert model_bench.crossing_voltage(voltages, frequencies) == pytest.approx(0.62)


def test_crossing_voltage_outside_rejected():
    voltages = np.linspace(0.3, 0.9, 9)
    with pytest.raises(ValueError):
        model_bench.crossing_voltage(voltages, 8.2e9 + 280e6 * voltages)


# ==============================================================================
# Result lines
# ==============================================================================

def test_results_read():
    found = model_bench.results("noise\nRESULT comp 0.9 0.3 2e-07\nRESULT fll_charge -9e-10 1e-12\n")
    assert model_bench.one(found, "comp", 3) == [0.9, 0.3, 2e-07]


@pytest.mark.parametrize("text", [
    "RESULT comp 0.9 0.3\n",               # too few numbers
    "RESULT comp 0.9 0.3 nan\n",           # not finite
    "RESULT comp\n",                       # failed measurement leaves nothing
    "RESULT comp 1 2 3\nRESULT comp 1 2 3\n",  # given twice
    "no results at all\n",
])
def test_results_rejected(text):
    with pytest.raises(ValueError):
        model_bench.one(model_bench.results(text), "comp", 3)


def test_results_garbled_rejected():
    with pytest.raises(ValueError):
        model_bench.results("RESULT comp 0.9 x 2e-7\n")


# ==============================================================================
# Band table from the bank's law
# ==============================================================================
# f^-2 of each end a quadratic in the code, the low end 7.22 to 8.63 GHz
CODES = list(range(16))


def bank(code, vctrl, bend=0.0):
    base = 7.225e9 if vctrl < 0.6 else 7.398e9
    inverse = base ** -2 * (1 - 0.0205 * code + 4e-5 * code ** 2)
    if code >= 9:
        inverse *= 1 - bend
    return inverse ** -0.5


class FakeBench:
    def __init__(self, bend=0.0):
        self.corner = type("Corner", (), {"vdd": 1.2})()
        self.bend = bend
        self.runs = []

    def oscillate(self, runs):
        self.runs += runs
        return [(bank(code, vctrl, self.bend), 6e-3) for code, vctrl in runs]


def test_law_table_known():
    ends = {code: (bank(code, 0.2), bank(code, 1.0)) for code in (0, 8, 15, 9, 10)}
    low, high, miss = model_bench.law_table(ends, CODES)
    assert miss < 1e3
    for code in CODES:
        assert low[code] == pytest.approx(bank(code, 0.2), abs=1e3)
        assert high[code] == pytest.approx(bank(code, 1.0), abs=1e3)


def test_law_table_reports_its_miss():
    ends = {code: (bank(code, 0.2, 0.004), bank(code, 1.0, 0.004)) for code in (0, 7, 8, 9, 15)}
    _, _, miss = model_bench.law_table(ends, CODES)
    assert miss > model_bench.LAW_MISS


@pytest.mark.parametrize("ends", [{8: (7.9e9, 8.1e9)}, {0: (7.2e9, 7.4e9), 8: (-1.0, 8.1e9)},
                                  {0: (7.2e9, 7.4e9), 8: (float("nan"), 8.1e9)}])
def test_law_table_rejects(ends):
    with pytest.raises(ValueError):
        model_bench.law_table(ends, CODES)


def test_band_table_runs_few_codes():
    bench = FakeBench()
    low, high, f_low, f_high, run, _ = model_bench.band_table(bench)
    full_low = np.array([bank(code, low) for code in CODES])
    full_high = np.array([bank(code, high) for code in CODES])
    band, _ = model_bench.vco.choose_band(CODES, low, f_low, high, f_high, 8e9)
    assert band == model_bench.vco.choose_band(CODES, low, full_low, high, full_high, 8e9)[0]
    above = [code for code in CODES if code > band and min(bank(code, low), bank(code, high)) > 8e9]
    assert run == list(range(above[0] + 1)) and len(run) < len(CODES)
    assert bench.runs == [(code, vctrl) for code in run for vctrl in (low, high)]
    assert np.max(np.abs(f_low - full_low)) < 1e5


def test_band_table_runs_every_code_when_the_law_misses():
    bench = FakeBench(bend=0.004)
    _, _, f_low, _, run, _ = model_bench.band_table(bench)
    assert run == CODES
    assert f_low[13] == bank(13, 0.2, 0.004)
    assert len(bench.runs) == 2 * len(CODES)


# ==============================================================================
# Sampler runs
# ==============================================================================

def sampler_stub(monkeypatch, log):
    """A Sampler without its servo run, whose deck returns `log` and keeps the run lines."""
    sampler = object.__new__(model_bench.Sampler)
    sampler.corner, sampler.count, sampler.swing, sampler.half = None, 0, 0.37, 0.57
    sampler.tokens, sampler.servo, sampler.guarded = {}, None, False
    sampler.edges = [("ref_rise", "v(ref)", "rise"), ("ref_in_rise", "v(ref_in)", "rise"),
                     ("pulse_rise", "v(xsspd.pulse_a)", "rise"), ("pulse_fall", "v(xsspd.pulse_a)", "fall"),
                     ("ref_in_fall", "v(ref_in)", "fall"), ("ref_fall", "v(ref)", "fall")]
    decks = []

    def simulate(corner, template, tokens, name):
        decks.append(tokens["RUNS"])
        return log

    monkeypatch.setattr(model_bench, "simulate", simulate)
    return sampler, decks


def numbers(text, key):
    return [float(value) for value in re.findall(rf"\b{key}=(\S+)", text)]


def test_sampler_run_moves_ref_and_its_windows_back_by_the_offset(monkeypatch):
    edges = " 1e-9 1.1e-9 1.6e-9 2.9e-9 3e-9 3.5e-9\n"
    log = (f"RESULT charge_0 4e-15\nRESULT plateau_0 -4e-6 0.004\nRESULT edges_0{edges}"
           f"RESULT charge_1 -7e-15\nRESULT plateau_1 7e-6 -0.007\nRESULT edges_1{edges}")
    sampler, decks = sampler_stub(monkeypatch, log)
    offsets = (150e-12, -20e-12)
    out, _ = sampler.simulate([(50, offset, model_bench.CHARGE_TO, 0.6) for offset in offsets])
    assert [charge for charge, _ in out] == [4e-15, -7e-15]
    assert sampler.plateaus == [[-4e-6, 0.004], [7e-6, -0.007]]

    runs = decks[0]
    assert runs.count("fall=LAST") == 2
    charges = "\n".join(line for line in runs.splitlines() if line.startswith("meas tran charge "))
    stops = [float(line.split()[2]) for line in runs.splitlines() if line.startswith("tran ")]
    assert stops == pytest.approx([model_bench.CHARGE_TO - offset for offset in offsets], abs=1e-16)
    assert numbers(charges, "from") == pytest.approx([model_bench.CHARGE_FROM - offset for offset in offsets], abs=1e-16)
    assert numbers(charges, "to") == pytest.approx([model_bench.CHARGE_TO - offset for offset in offsets], abs=1e-16)
    searches = [model_bench.FIRST_EDGE - 0.1e-9 - offset for offset in offsets for _ in range(6)]
    assert numbers(runs, "td") == pytest.approx(searches, abs=1e-16)


def test_sampler_run_reads_the_ramp_end_where_sspd_has_one(monkeypatch):
    log = "RESULT charge_0 4e-15\nRESULT plateau_0 -4e-6 0.004\nRESULT edges_0 1e-9 1.1e-9 1.6e-9 2.9e-9 3e-9 3.5e-9 2.6e-9\n"
    sampler, decks = sampler_stub(monkeypatch, log)
    sampler.guarded = True
    sampler.edges.append(("late_rise", "v(xsspd.late)", "rise"))
    (_, edges), = sampler.simulate([(50, 0.0, model_bench.CHARGE_TO, 0.6)])[0]
    assert "meas tran late_rise when v(xsspd.late)" in decks[0]
    assert edges["ref_in_fall"] - edges["late_rise"] == pytest.approx(0.4e-9)
    with pytest.raises(ValueError, match="edges"):
        short = "RESULT charge_0 4e-15\nRESULT plateau_0 -4e-6 0.004\nRESULT edges_0 1e-9 1.1e-9 1.6e-9 2.9e-9 3e-9 3.5e-9\n"
        sampler, _ = sampler_stub(monkeypatch, short)
        sampler.guarded = True
        sampler.simulate([(50, 0.0, model_bench.CHARGE_TO, 0.6)])


def test_sampler_deck_moves_ref_and_keeps_the_tank():
    text = model_bench.SAMPLER.read_text()
    source = re.search(r"(?m)^vref\s.*$", text).group(0)
    tanks = re.findall(r"(?m)^btank[pn]\s.*$", text)
    assert "-offset-" in source.replace(" ", "")
    assert len(tanks) == 2 and not any("offset" in tank for tank in tanks)


def test_sampler_run_without_its_plateau_fails(monkeypatch):
    log = "RESULT charge_0 4e-15\nRESULT edges_0 1e-9 1.1e-9 1.6e-9 2.9e-9 3e-9 3.5e-9\n"
    sampler, _ = sampler_stub(monkeypatch, log)
    with pytest.raises(ValueError, match="plateau"):
        sampler.simulate([(50, 0.0, model_bench.CHARGE_TO, 0.6)])


def test_sampler_run_without_its_charge_fails(monkeypatch):
    sampler, _ = sampler_stub(monkeypatch, "RESULT edges_0 1e-9 1.1e-9 1.6e-9 2.9e-9 3e-9 3.5e-9\n")
    with pytest.raises(ValueError):
        sampler.simulate([(50, 150e-12, model_bench.CHARGE_TO, 0.6)])


# ==============================================================================
# Loop product figures
# ==============================================================================

def product_loop(rising_gain=True):
    """A loop of R1 and C1 alone, 15 uA/rad at 0.5 V, gain 280 MHz/V at 0.6 V tilted by 300 MHz/V^2."""
    values = {name: 0.0 for name in model_bench.params.NAMES}
    values.update(ref_period=4e-9, ratio=32, pd_swing=0.5, pulse_a_start=0.0, pulse_a_width=1e-9,
                  lf_r1=2e3, lf_c1=45e-12, lf_c2=1e-24, lf_r3=1e-3, lf_c3=1e-24,
                  pd_gain_45=15e-6, pd_gain_50=15e-6, pd_gain_55=18e-6, comp_lo=0.525, comp_hi=0.9)
    sign = 1 if rising_gain else -1
    for index, vctrl in enumerate(np.linspace(0.3, 0.9, 9)):
        values[f"osc_curve_v_{index}"] = vctrl
        values[f"osc_curve_f_{index}"] = 8e9 + 280e6 * (vctrl - 0.6) + sign * 300e6 * (vctrl - 0.6) ** 2
        values[f"osc_curve_swing_{index}"] = 0.5
    return values


@pytest.mark.parametrize("rising_gain", [True, False])
def test_product_figures_known(rising_gain):
    values = product_loop(rising_gain)
    found, notes = {}, []
    model_bench.product_figures(values, {45: 1.0e-9, 55: 1.2e-9}, found, notes)
    centre = model_bench.loop.centre_product(values) / 1e6
    assert found["product_centre_mhz_per_rad"] == pytest.approx(centre)
    assert found["term_gm_us_45"] == pytest.approx(120.0)
    assert found["term_gm_us_55"] == pytest.approx(120.0)
    assert found["term_window_ns_55"] == pytest.approx(1.2)

    # gain at the thresholds 280 +- 600 (v - 0.6) MHz/V, K_PD 15 and 18 uA/rad, R1 2 kOhm
    gain_lo = 280 + (1 if rising_gain else -1) * 600 * (0.525 - 0.6)
    gain_hi = 280 + (1 if rising_gain else -1) * 600 * (0.9 - 0.6)
    assert found["term_gain_mhz_per_v_lo"] == pytest.approx(gain_lo, rel=1e-3)
    assert found["term_gain_mhz_per_v_hi"] == pytest.approx(gain_hi, rel=1e-3)
    for duty, kpd in ((45, 15e-6), (55, 18e-6)):
        for side, gain in (("lo", gain_lo), ("hi", gain_hi)):
            assert found[f"product_{duty}_{side}"] == pytest.approx(kpd * gain * 2e3 / centre, rel=1e-3)
    products = [kpd * gain for kpd in (15e-6, 18e-6) for gain in (gain_lo, gain_hi)]
    assert found["product_span"] == pytest.approx(max(products) / min(products), rel=1e-3)
    assert found["pump_a_gm_ratio"] == pytest.approx(
        centre / 2e3 / np.sqrt(min(products) * max(products)), rel=1e-3)
    assert len(notes) == 5


def test_product_figures_need_both_windows():
    with pytest.raises(ValueError):
        model_bench.product_figures(product_loop(), {45: 1e-9, 50: 1e-9}, {}, [])
