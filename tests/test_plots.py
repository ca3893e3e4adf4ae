# ------------------------------------------------------------------------------
# test_plots.py   readers of the datasheet plots
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "doc/plots"))

import plots  # noqa: E402

PERIOD = 4e-9
TANK = PERIOD / 32


@pytest.fixture
def model_folder(tmp_path):
    shutil.copy(CASES / "model_typical.params", tmp_path / "model_tt.params")
    return tmp_path


def test_tuning_known(model_folder):
    found = plots.read_tuning(model_folder)
    values = plots.params.read(model_folder / "model_tt.params")
    assert found["bands"].shape == (16, 2)
    assert found["bands"][3][1] == values["osc_f_hi_3"]
    assert found["low"] == values["osc_v_lo"] and found["high"] == values["osc_v_hi"]

    # the middle point's gain is the central difference of its neighbours
    middle = 4
    gain = ((values[f"osc_curve_f_{middle + 1}"] - values[f"osc_curve_f_{middle - 1}"])
            / (values[f"osc_curve_v_{middle + 1}"] - values[f"osc_curve_v_{middle - 1}"]))
    assert found["gain"][middle] == pytest.approx(gain, rel=1e-9)
    assert found["swing"][middle] == values[f"osc_curve_swing_{middle}"]


def test_tuning_needs_one_parameter_file(model_folder, tmp_path):
    shutil.copy(model_folder / "model_tt.params", model_folder / "model_slow.params")
    with pytest.raises(FileNotFoundError):
        plots.read_tuning(model_folder)
    with pytest.raises(FileNotFoundError):
        plots.read_tuning(tmp_path / "none")


def test_tuning_garbled(model_folder):
    path = model_folder / "model_tt.params"
    path.write_text(path.read_text().replace("osc_f_hi_3", "osc_f_hi_x", 1))
    with pytest.raises(ValueError):
        plots.read_tuning(model_folder)


def write_settling(folder, lag, cycles=40, columns=None):
    """A 8 GHz tank and a 250 MHz ref whose rising edges trail the tank's crossings by lag(k)."""
    t = np.arange(0, cycles * PERIOD, 2e-12)
    ref = np.zeros_like(t)
    for cycle in range(1, cycles - 1):
        edge = cycle * PERIOD + lag(cycle)
        ref[(t >= edge) & (t < edge + PERIOD / 2)] = 1.2
    table = {"time": t, "tank": np.sin(2 * np.pi * t / TANK), "v(x1.ref)": ref,
             "v(x1.vctrl)": np.full_like(t, 0.58), "v(x1.vdll)": np.full_like(t, 0.6)}
    names = columns or list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / plots.SETTLE_DATA, rows, header=" ".join(names), comments="")
    return folder


def test_settling_error_known(tmp_path):
    # the edge trails the tank by 10 ps until cycle 20, and the last cycles are the reference
    found = plots.read_settling(write_settling(tmp_path, lambda cycle: 10e-12 if cycle < 20 else 0.0))
    early = found["error"][found["edges"] < 19 * PERIOD]
    late = found["error"][found["edges"] > 21 * PERIOD]
    assert np.median(early) == pytest.approx(-10e-12, abs=1.5e-12)
    assert np.median(late) == pytest.approx(0.0, abs=1.5e-12)


def test_settling_needs_its_columns(tmp_path):
    write_settling(tmp_path, lambda cycle: 0.0, columns=["time", "tank", "v(x1.ref)", "v(x1.vctrl)"])
    with pytest.raises(ValueError):
        plots.read_settling(tmp_path)
    with pytest.raises(OSError):
        plots.read_settling(tmp_path / "none")


def test_settling_garbled(tmp_path):
    path = write_settling(tmp_path, lambda cycle: 0.0) / plots.SETTLE_DATA
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plots.read_settling(tmp_path)


def test_spectra_known_and_garbled(tmp_path):
    path = tmp_path / plots.SPECTRA
    path.write_text("offset_hz,oscillator_rad2_per_hz,pump_rad2_per_hz,oscillator_free_rad2_per_hz\n"
                    "1e4,2e-12,1e-12,5e-10\n1e6,4e-14,3e-15,5e-12\n")
    offset, sources = plots.read_spectra(tmp_path)
    assert list(sources) == ["oscillator", "pump"]
    assert sources["pump"][1] == 3e-15 and offset[1] == 1e6

    path.write_text(path.read_text().replace("3e-15", "3x-15"))
    with pytest.raises(ValueError):
        plots.read_spectra(tmp_path)
    path.write_text("offset_hz,oscillator_rad2_per_hz\n1e4,2e-12\n1e6\n")
    with pytest.raises(ValueError):
        plots.read_spectra(tmp_path)
