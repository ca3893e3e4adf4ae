# ------------------------------------------------------------------------------
# sv_model.py   Icarus runs of the real-number model and the logic
# ------------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

from model import params as parameter_file

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "munsspll_model.sv", ROOT / "model" / "munsspll_bench.sv"]
TOP = "munsspll_bench"
PROGRAM = "munsspll_bench.vvp"

# the model's oscillator over the last 16 reference cycles before lock
LOCK_FREQUENCY_PPM = 100.0

# fb start phases against the reference in the lock-time run
START_PHASES = 4

FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


class ModelError(RuntimeError):
    """A build or run of the model that gave no result."""


class LockMissed(ModelError):
    """A lock run that ended without lock, or locked at the wrong frequency."""


def rtl_files(folder=ROOT / "rtl"):
    """The logic's sources, every .sv file of the folder."""
    files = sorted(Path(folder).glob("*.sv"))
    if not files:
        raise ModelError(f"no logic sources in {folder}")
    return files


# ==============================================================================
# Build
# ==============================================================================

def compile(folder, rtl_files):
    """Build the model, the logic and the scenario bench into folder.

    With no logic files the bench is built without it, and only the phase step runs.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = SOURCES + [Path(name) for name in rtl_files]
    missing = [str(name) for name in sources if not name.is_file()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")

    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(folder / PROGRAM)]
    if not rtl_files:
        command.append("-DMODEL_ONLY")
    result = subprocess.run(command + [str(name) for name in sources],
                            capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / PROGRAM).is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return folder / PROGRAM


# ==============================================================================
# Runs
# ==============================================================================

def _run(params, folder, scenario, options=()):
    """Figures printed by one scenario, after the bench's own end line."""
    folder = Path(folder).resolve()
    program = folder / PROGRAM
    if not program.is_file():
        raise ModelError(f"{program} is not built")
    params = Path(params).resolve()
    if not params.is_file():
        raise FileNotFoundError(params)

    command = ["vvp", "-n", str(program), f"+params={params}", f"+scenario={scenario}"]
    result = subprocess.run(command + list(options), cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{scenario}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        tail = "\n".join(output.splitlines()[-10:])
        missed = scenario == "lock" and "no lock within" in output
        raise (LockMissed if missed else ModelError)(f"{scenario} run failed (exit {result.returncode}):\n{tail}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ModelError(f"{scenario}: {line!r} is not finite")
            figures[match.group(1)] = value
    if figures.get("done") != 1:
        raise ModelError(f"{scenario} run ended without its result")
    return figures


def _need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"missing output lines: {', '.join(missing)}")
    return [figures[name] for name in names]


def lock_times(params, folder, phases=START_PHASES):
    """Microseconds from reset release to the logic's lock, one a start phase.

    fb starts k * ratio / phases oscillator cycles away from the reference for
    k = 0 to phases - 1, because a start with fb aligned to the reference spares
    the FLL its phase transient and gives the shortest lock. The model's
    oscillator must run at ratio times the reference at every lock.
    """
    if int(phases) != phases or phases < 1:
        raise ValueError("phases must be a positive count")
    values = parameter_file.read(params)
    target = values["ratio"] / values["ref_period"]
    ratio = int(values["ratio"])
    if ratio % phases:
        raise ValueError(f"phases {phases} does not divide the ratio {ratio}")
    times = []
    for k in range(phases):
        start = k * ratio // phases
        figures = _run(params, folder, "lock", [f"+start_cycles={start}"])
        time_us, frequency = _need(figures, "lock_time_us", "lock_frequency_hz")
        if abs(frequency - target) > target * LOCK_FREQUENCY_PPM * 1e-6:
            raise LockMissed(f"lock at {frequency:.1f} Hz, not {target:.1f} Hz, "
                             f"fb started {start} cycles off")
        times.append(time_us)
    return times


def lock_time(params, folder, phases=START_PHASES):
    """Worst lock time (us) over the start phases of lock_times."""
    return max(lock_times(params, folder, phases))


def ramp(params, folder):
    """(losses, band steps, slips) of -40 to 125 C in 1 ms after a cold start.

    A loss is every fall of the logic's lock flag and every slip of the model's phase.
    """
    falls, slips, steps = _need(_run(params, folder, "ramp"),
                                "ramp_lock_falls", "ramp_slips", "ramp_band_steps")
    return int(falls + slips), int(steps), int(slips)


def step(params, folder, cycles_before=48, cycles_after=32, step=10e-12):
    """Phase error (s) of each reference edge after a reference phase step made in lock.

    The error is the reference 50% point minus the nearest oscillator rising zero
    crossing, relative to the error of the edge just before the step.
    """
    if cycles_before < 1 or cycles_after < 1:
        raise ValueError("cycles before and after the step must be positive")
    options = [f"+cycles_before={cycles_before}", f"+cycles_after={cycles_after}",
               f"+step_fs={round(step * 1e15)}"]
    figures = _run(params, folder, "step", options)
    names = [f"step_error_{k}" for k in range(1, cycles_after + 1)]
    return _need(figures, *names)


def flags(params, folder, fb_offset, cycles=32):
    """(fll_active, phase_far) counts over cycles with fb moved by fb_offset from lock."""
    if cycles < 1:
        raise ValueError("cycles must be positive")
    options = [f"+cycles={cycles}", f"+fb_offset_fs={round(fb_offset * 1e15)}"]
    active, far = _need(_run(params, folder, "flags", options), "flags_fll_active", "flags_phase_far")
    return int(active), int(far)


def fll_charge(params, folder, fb_offset, cycles=1):
    """Charge (C) the FLL pump alone leaves on the filter over cycles with fb moved by fb_offset."""
    if cycles < 1:
        raise ValueError("cycles must be positive")
    options = [f"+cycles={cycles}", f"+fb_offset_fs={round(fb_offset * 1e15)}"]
    charge, = _need(_run(params, folder, "fll", options), "fll_charge")
    return charge


def slow_step(params, folder, cycles=7500, interval=1250):
    """Times (s), band positions and slips of a slow one-code step up made in lock."""
    if cycles < interval or interval < 1:
        raise ValueError("need at least one interval of at least one cycle")
    options = [f"+cycles={cycles}", f"+interval={interval}"]
    figures = _run(params, folder, "slow", options)
    points = range(1, cycles // interval + 1)
    times = _need(figures, *[f"slow_time_{k}" for k in points])
    positions = _need(figures, *[f"slow_position_{k}" for k in points])
    slips, = _need(figures, "slow_slips")
    return times, positions, int(slips)
