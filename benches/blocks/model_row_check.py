#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_row_check.py   loop filter fit through the model's lock time
# ------------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, Corner, figure, processor_minutes  # noqa: E402
from benches.model import model_bench  # noqa: E402
from model import params, sv_model  # noqa: E402

NOMINAL = ROOT / "tests/cases/model_typical.params"
LIMITS = ROOT / "signoff/munsspll.limits.toml"
CELLS = ["loop_filter", "window_comp", "bias"]
FITTED = ("lf_r1", "lf_c1", "lf_c2", "lf_r3", "lf_c3")
ROW = "lock_time"
FAILED = "model row check failed"


# ==============================================================================
# Parameters, limit and verdict
# ==============================================================================

def limit(path=LIMITS, row=ROW):
    """The row's upper limit from the locked limits file."""
    found = [spec for spec in tomllib.loads(Path(path).read_text()).get("spec", []) if spec.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise ValueError(f"{path} holds no single {row} row with a max")
    return float(found[0]["max"])


def merged(nominal, fitted, names=FITTED):
    """The nominal parameters with the fitted block's values in place of its own."""
    missing = [name for name in names if name not in fitted]
    if missing:
        raise ValueError(f"the fit gave no {', '.join(missing)}")
    values = dict(nominal)
    for name in names:
        value = float(fitted[name])
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"fitted {name} = {value:g} is not a positive number")
        values[name] = value
    return values


def verdict(times, bound):
    """A message when the model missed lock or its worst lock time is beyond bound (us), else none."""
    if not times:
        return [f"{FAILED}: the model missed lock"]
    worst = max(times)
    if worst > bound:
        return [f"{FAILED}: lock time {worst:.3f} us, limit {bound:g} us"]
    return []


def lock_times(path, folder):
    """Lock times (us) of the model on the file, and the reason when it missed lock."""
    sv_model.compile(folder, sv_model.rtl_files())
    try:
        return sv_model.lock_times(path, folder), None
    except sv_model.LockMissed as error:
        return [], " ".join(line.strip() for line in str(error).splitlines() if line.strip())


# ==============================================================================
# Run
# ==============================================================================

def main():
    corner = Corner("model_row_check", CELLS)
    try:
        bound = limit()
        nominal = params.read(NOMINAL)
        target = nominal["ratio"] / nominal["ref_period"]
        voltages = [nominal[f"osc_curve_v_{index}"] for index in range(params.CURVE_POINTS)]
        frequencies = [nominal[f"osc_curve_f_{index}"] for index in range(params.CURVE_POINTS)]
        fitted = model_bench.window_fits(corner, model_bench.crossing_voltage(voltages, frequencies, target))
        path = corner.folder / "fitted.params"
        params.write(path, merged(nominal, fitted), corner.corner)
        times, missed = lock_times(path, corner.folder / "sv_model")
    except (OSError, ValueError, tomllib.TOMLDecodeError, sv_model.ModelError) as error:
        sys.exit(f"model row check could not run: {error}")

    for name in FITTED:
        figure(name, float(fitted[name]))
    if times:
        figure("lock_time_us", max(times))
    else:
        print(f"note: the model missed lock: {missed}")
    figure("core_minutes", processor_minutes(), digits=3)
    found = verdict(times, bound)
    if found:
        print("\n".join(found))
        sys.exit(1)
    print(f"model row check passed: lock time within {bound:g} us with the fitted loop filter")


if __name__ == "__main__":
    main()
