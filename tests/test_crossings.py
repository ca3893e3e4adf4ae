# ------------------------------------------------------------------------------
# test_crossings.py   log reading, deck rewriting and checks of the crossings
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches.blocks import crossings
from meas import ngspice_log

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "crossings_measures.log").read_text()


# ==============================================================================
# Log reading
# ==============================================================================

def test_measures_known_answer():
    found = ngspice_log.measurements(LOG)
    assert ngspice_log.one(found, "delayrise") == pytest.approx(280.833e-12)
    assert ngspice_log.one(found, "periodout") == pytest.approx(4.0e-9)
    assert ngspice_log.one(found, "currentavg") == pytest.approx(-35.64728e-6)
    assert ngspice_log.one(found, "cin") == pytest.approx(21.54e-15)
    assert [ngspice_log.one(found, "swing_diff", index) for index in range(3)] == \
        pytest.approx([0.6512, 0.6401, 0.6257])
    assert ngspice_log.one(found, "floor_ps") == pytest.approx(170.4)


def test_failed_measure_is_no_zero():
    found = ngspice_log.measurements(LOG)
    assert found["delayfall"] == [None]
    with pytest.raises(ValueError, match="failed"):
        ngspice_log.one(found, "delayfall")


def test_missing_measure_fails():
    found = ngspice_log.measurements(LOG)
    with pytest.raises(ValueError, match="missing"):
        ngspice_log.one(found, "delayrise", 1)
    with pytest.raises(ValueError, match="missing"):
        ngspice_log.one(found, "eor_low")


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not finite"):
        ngspice_log.measurements("delayrise           =  nan targ=  1e-9 trig=  1e-9\n")


def test_echoed_rows():
    table = ngspice_log.rows(LOG, "vdll_V", 4, "floor_ps")
    assert [row[1] for row in table] == pytest.approx([170.4, 181.9, 199.6])
    spaced = LOG.replace("0.25 181.9", "Doing analysis at TEMP = -40.000000\n0.25 181.9")
    assert len(ngspice_log.rows(spaced, "vdll_V", 4, "floor_ps")) == 3
    with pytest.raises(ValueError, match="found 0 times"):
        ngspice_log.rows(LOG, "duty  kpd", 9, "width_spread")
    with pytest.raises(ValueError, match="unreadable row"):
        ngspice_log.rows(LOG.replace("0.2 170.4", "0.2 x"), "vdll_V", 4, "floor_ps")
    with pytest.raises(ValueError, match="unreadable row"):
        ngspice_log.rows(LOG.replace("0.2 170.4 95.2", "0.2 170.4"), "vdll_V", 4, "floor_ps")
    with pytest.raises(ValueError, match="no rows"):
        ngspice_log.rows(LOG, "division ratio", 4, "swing_diff")
    with pytest.raises(ValueError, match="no line starts"):
        ngspice_log.rows(LOG, "vdll_V", 4, "eor_low")


def test_cmos_div2_figures_from_log():
    text = LOG.replace(" failed!", "").replace(" meas tran delayfall", "") + \
        "delayfall           =  2.458227e-10 targ=  1.1e-08 trig=  1.1e-08\n"
    figures, checks = crossings.cmos_div2_figures(text, ngspice_log.measurements(text), {"vdd": 1.2})
    assert figures["ratio"] == pytest.approx(2.00002)
    assert figures["delay_fall_ps"] == pytest.approx(245.8227)
    assert checks == [("divides by 2 at 500 MHz", True)]
    with pytest.raises(ValueError, match="failed"):
        crossings.cmos_div2_figures(LOG, ngspice_log.measurements(LOG), {"vdd": 1.2})


# ==============================================================================
# Deck at a crossing
# ==============================================================================
DECK = """* deck
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.temp 27
.param supply = 1.2
.param swing = 0.50
Iib1 vdda ib1 50u
.control
foreach freq 7.2e9 8.0e9 8.8e9
meas tran skew trig v(refb) val=0.6 fall=3 targ v(ref) val=0.6 rise=3
meas tran edge trig v(ref) val=0.24 rise=3 targ v(ref) val=0.96 rise=3
meas tran hiset find v(vctrl) when v(comp_hi)=0.6 rise=1
.endc
"""


def test_deck_takes_the_crossing():
    text = crossings.at_crossing(DECK, "deck", "fast_hot_low", {
        "swing": "0.5256", ".50u": "47.10u", ":foreach freq 7.2e9 8.0e9 8.8e9": "foreach freq 7.48e9 8.0e9 9.0e9"})
    assert "foreach freq 7.48e9 8.0e9 9.0e9" in text and "7.2e9" not in text
    assert "mos_tt" not in text and "res_typ" not in text and ".temp 27" not in text
    assert "cornerMOSlv.lib mos_ff" in text and "cornerRES.lib res_bcs" in text
    assert "cornerCAP.lib cap_bcs" in text and "cornerHBT.lib hbt_bcs" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text and ".param supply = 1.14" in text
    assert ".param swing = 0.5256" in text and "Iib1 vdda ib1 47.10u" in text
    assert "val=0.57 fall=3" in text and "v(comp_hi)=0.57 rise=1" in text
    assert "val=0.228 rise=3" in text and "val=0.912 rise=3" in text


def test_passives_cross_the_devices():
    text = crossings.at_crossing(DECK, "deck", "ss_bcs", {})
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text and "hbt_wcs" in text
    text = crossings.at_crossing(DECK, "deck", "ff_wcs", {})
    assert "mos_ff" in text and "res_wcs" in text and "cap_wcs" in text and "hbt_bcs" in text
    assert ".temp -40" in text and ".param vdd=1.26" in text and "val=0.63 fall=3" in text


def test_deck_without_corner_or_drive_fails():
    with pytest.raises(ValueError, match="no corner section"):
        crossings.at_crossing(DECK.replace(".lib cornerMOSlv.lib mos_tt\n", ""), "deck", "tt", {})
    with pytest.raises(ValueError, match="no vcp_level"):
        crossings.at_crossing(DECK, "deck", "tt", {"vcp_level": "0.6"})


# ==============================================================================
# Checks
# ==============================================================================

def skews(first, second):
    lines = []
    for duty in (50, 55):
        for key in ("skew_rise", "skew_fall", "ref_rise", "ref_fall", "refb_rise", "refb_fall"):
            value = 40e-12 if "ref" in key[:4] else 1e-12
            if (key, duty) == ("skew_rise", 50):
                value = first
            if (key, duty) == ("skew_fall", 55):
                value = second
            lines.append(f"{key}_{duty} = {value:.6e} targ= 1e-9 trig= 1e-9")
    return "\n".join(lines) + "\n"


def test_worst_skew_in_both_orders():
    for first, second in ((-7e-12, 3e-12), (3e-12, -7e-12)):
        text = skews(first, second)
        figures, checks = crossings.ref_buffer_figures(text, ngspice_log.measurements(text), {"vdd": 1.2})
        assert figures["skew_worst_ps"] == pytest.approx(7.0)
        assert checks[0][1] is False
    text = skews(2e-12, -4e-12)
    figures, checks = crossings.ref_buffer_figures(text, ngspice_log.measurements(text), {"vdd": 1.2})
    assert figures["skew_worst_ps"] == pytest.approx(4.0) and checks[0][1] is True


def divider_log(ratios, duties):
    lines = []
    for ratio, duty in zip(ratios, duties):
        lines += [f"ratio = {ratio:.6e}", f"duty = {duty:.6e}", "delay = 5.0e-10", "ibias_ua = 4.9e+01"]
    return "\n".join(lines) + "\n"


def test_divider_ratio_and_worst_duty():
    for duties in ((0.47, 0.5, 0.55), (0.55, 0.5, 0.47)):
        text = divider_log((16, 16, 16), duties)
        figures, checks = crossings.cml_div16_figures(text, ngspice_log.measurements(text), {"vdd": 1.2})
        assert figures["duty_worst"] == pytest.approx(0.55)
        assert checks[0][1] is True
    text = divider_log((14.2, 16, 16), (0.6, 0.5, 0.5))
    figures, checks = crossings.cml_div16_figures(text, ngspice_log.measurements(text), {"vdd": 1.2})
    assert checks[0][1] is False


def test_oscillator_range_checks():
    figures = {"f_low_ghz": 7.47, "f_high_ghz": 8.99, "vctrl_8g": 0.63, "f_centre_ghz": 8.0005}
    assert all(passed for _, passed in crossings.oscillator_checks(figures, 1.14))
    low = dict(figures, f_high_ghz=8.15)
    assert [passed for _, passed in crossings.oscillator_checks(low, 1.14)] == [True, False, True]
    edge = dict(figures, vctrl_8g=0.95)
    assert [passed for _, passed in crossings.oscillator_checks(edge, 1.14)] == [True, True, False]


def test_helper_checks_pick_the_wider_side():
    figures = {"dead_zone_late_ps": 300.0, "dead_zone_early_ps": 470.0, "phase_far_ps": 1000.0,
               "fll_current_ua": 2000.0, "comp_lo_v": 0.52, "comp_hi_v": 0.9, "pfd_min_pulse_ps": 450.0}
    for late, early in ((300.0, 470.0), (470.0, 300.0)):
        checks = dict(crossings.helper_checks(dict(figures, dead_zone_late_ps=late, dead_zone_early_ps=early),
                                              1.2, {}))
        assert checks["FLL dead zone at most 450 ps"] is False
        assert checks["phase_far at least 175 ps beyond the dead zone"] is True
    checks = dict(crossings.helper_checks(dict(figures, dead_zone_early_ps=400.0, phase_far_ps=500.0), 1.2, {}))
    assert checks["FLL dead zone at most 450 ps"] is True
    assert checks["phase_far at least 175 ps beyond the dead zone"] is False


def test_fll_gain_against_the_model_sweep():
    figures = {"dead_zone_late_ps": 200.0, "dead_zone_early_ps": 230.0, "phase_far_ps": 460.0,
               "fll_current_ua": 2716.0, "comp_lo_v": 0.50, "comp_hi_v": 0.83, "pfd_min_pulse_ps": 417.0}
    checks = crossings.helper_checks(figures, 1.14, {"gain_mhz_per_v": 288.2})
    assert figures["fll_gain_mhz_ma_per_v"] == pytest.approx(782.7, rel=1e-3)
    assert all(passed for _, passed in checks)
    checks = dict(crossings.helper_checks(dict(figures, fll_current_ua=2716.0), 1.14, {"gain_mhz_per_v": 369.0}))
    assert checks["FLL current times oscillator gain at most 922.5 MHz mA/V"] is False


def test_deck_without_its_drive_is_a_miss(monkeypatch):
    monkeypatch.setattr(crossings, "block", lambda *arguments: pytest.fail("a deck ran without its drive"))
    stored = {"bias": {"minutes": 0.0, "figures": {}, "checks": [["deck ran to its end (exit 1)", False]]},
              "oscillator": {"minutes": 0.0, "figures": {}, "checks": [["oscillator runs: died", False]]}}

    path = crossings.FOLDER / "tt" / "figures.json"
    monkeypatch.setattr(crossings.json, "loads", lambda text: stored)
    monkeypatch.setattr(type(path), "is_file", lambda self: True)
    monkeypatch.setattr(type(path), "read_text", lambda self, **keywords: "{}")
    results = crossings.crossing("tt", ["ref_buffer", "cml_div16", "sspd"], reuse=True)
    for deck in ("ref_buffer", "cml_div16", "sspd"):
        assert results[deck]["checks"][0][0].startswith("not run")
        assert results[deck]["checks"][0][1] is False


# ==============================================================================
# Loop bench at a crossing
# ==============================================================================

LOOP_LOG = """fit_band = 12
check_gap_start_ps = -18.52
note: ref_spur_dbc and power_mw come from an unsettled check record
ref_spur_dbc = -47.72
locked = 1
core_minutes = 39.01
"""


def test_loop_log_known():
    result = crossings.loop_result(LOOP_LOG, 0)
    assert result["figures"] == {"fit_band": 12, "check_gap_start_ps": -18.52, "ref_spur_dbc": -47.72,
                                 "locked": 1, "core_minutes": 39.01}
    assert result["notes"] == ["ref_spur_dbc and power_mw come from an unsettled check record"]
    assert all(passed for _, passed in result["checks"])


@pytest.mark.parametrize("text, status", [
    (LOOP_LOG, 1),
    (LOOP_LOG.replace("locked = 1", "locked = 0"), 0),
    (LOOP_LOG.replace("locked = 1\n", ""), 0),
    (LOOP_LOG.replace("locked = 1", "locked = x"), 0),
    (LOOP_LOG + "ref_spur_dbc = -50.1\n", 0),
    ("", 0),
])
def test_loop_log_miss(text, status):
    result = crossings.loop_result(text, status)
    assert not all(passed for _, passed in result["checks"])


def test_loop_corner_files_put_the_extraction_first(tmp_path):
    header, netlist = crossings.corner_files("slow_cold", tmp_path)
    assert ".temp -40" in header.read_text() and "mos_ss" in header.read_text()
    lines = netlist.read_text().splitlines()
    assert lines[0] == f'.include "{crossings.EXTRACTED}"'
    assert len(lines) == 1 + len(crossings.CELLS) and not any("sspd" in line for line in lines[1:])
