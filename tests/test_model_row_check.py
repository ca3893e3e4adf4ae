# ------------------------------------------------------------------------------
# test_model_row_check.py   limit, merge and verdict of the model row check
# ------------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches.blocks import model_row_check
from model import params

TYPICAL = Path(__file__).parent / "cases" / "model_typical.params"

# loop filter fits of the clean cell and of R1 drawn 0.54 um long, tt schematic
CLEAN_FIT = {"lf_r1": 1457.0, "lf_c1": 1.802e-10, "lf_c2": 1.168e-12, "lf_r3": 984.6, "lf_c3": 5.027e-13,
             "comp_hi": 0.8972, "comp_lo": 0.5244, "comp_delay": 2.013e-7}
SHORT_R1_FIT = dict(CLEAN_FIT, lf_r1=208.7)


# ==============================================================================
# Limit, merge and verdict
# ==============================================================================

def test_limit_of_the_locked_file():
    assert model_row_check.limit() == 5.0


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "bandwidth"\nmax = 16\n',
    '[[spec]]\nname = "lock_time"\nmin = 1\n',
    '[[spec]]\nname = "lock_time"\nmax = 5\n[[spec]]\nname = "lock_time"\nmax = 6\n',
])
def test_limit_needs_one_row_with_a_max(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_row_check.limit(path)


def test_limit_file_missing(tmp_path):
    with pytest.raises(OSError):
        model_row_check.limit(tmp_path / "none.toml")


def test_merge_replaces_the_filter_alone():
    nominal = params.read(TYPICAL)
    values = model_row_check.merged(nominal, dict(CLEAN_FIT, comp_hi=0.1))
    assert values["lf_r1"] == 1457.0 and values["lf_c3"] == 5.027e-13
    assert values["comp_hi"] == nominal["comp_hi"]
    assert {name for name in values if values[name] != nominal[name]} <= set(model_row_check.FITTED)


@pytest.mark.parametrize("change", [{"lf_r1": None}, {"lf_c1": 0.0}, {"lf_r3": float("nan")}])
def test_merge_rejects_a_bad_fit(change):
    fit = dict(CLEAN_FIT)
    for name, value in change.items():
        if value is None:
            del fit[name]
        else:
            fit[name] = value
    with pytest.raises(ValueError):
        model_row_check.merged(params.read(TYPICAL), fit)


@pytest.mark.parametrize("times, fails", [
    ([4.2, 5.3], True),
    ([5.3, 4.2], True),
    ([4.9, 3.0], False),
    ([3.0, 4.9], False),
    ([], True),
])
def test_verdict_takes_the_worst(times, fails):
    found = model_row_check.verdict(times, 5.0)
    assert bool(found) == fails
    assert all(message.startswith(model_row_check.FAILED) for message in found)


# ==============================================================================
# Runs of the model
# ==============================================================================

def run_main(monkeypatch, tmp_path, fit, nominal=TYPICAL):
    """main() with the filter fit stubbed, its output lines and exit code."""
    monkeypatch.setattr(model_row_check, "Corner",
                        lambda name, cells: SimpleNamespace(folder=tmp_path, corner="tt"))
    monkeypatch.setattr(model_row_check.model_bench, "window_fits", lambda corner, vctrl: dict(fit))
    monkeypatch.setattr(model_row_check, "NOMINAL", nominal)
    try:
        model_row_check.main()
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code


def test_clean_fit_passes(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, CLEAN_FIT) == 0
    output = capsys.readouterr().out
    worst = float(output.split("lock_time_us = ")[1].split()[0])
    assert 3.0 < worst < 5.0
    assert "model row check passed" in output


def test_short_r1_fails(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, SHORT_R1_FIT) == 1
    assert model_row_check.FAILED in capsys.readouterr().out


def test_missing_nominal_file_fails(monkeypatch, tmp_path):
    code = run_main(monkeypatch, tmp_path, CLEAN_FIT, nominal=tmp_path / "none.params")
    assert code not in (0, None) and "could not run" in str(code)


def test_garbled_nominal_file_fails(monkeypatch, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(TYPICAL.read_text().replace("lf_r1                = 1470", "lf_r1 = 1.4.7e3"))
    code = run_main(monkeypatch, tmp_path, CLEAN_FIT, nominal=garbled)
    assert code not in (0, None) and "could not run" in str(code)
