#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bringup_bench.py   build and run the C bring-up code against the model
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.common import ROOT, figure, processor_minutes  # noqa: E402

CODE = ROOT / "bringup"
MODEL = ROOT / "model" / "munsspll_model.sv"
PARAMS = ROOT / "tests" / "cases" / "model_typical.params"
RTL = ROOT / "rtl"
TOP = "bringup_top"
PROGRAM = f"V{TOP}"

SCENARIOS = ["cold_start", "band_search", "forced_loss", "temperature_ramp"]

SCENARIO = re.compile(r"^scenario ([a-z_]+) (pass|fail) (\S.*)$")
COUNT = re.compile(r"^(failures|scenarios) = (\d+)$")


class BringupError(RuntimeError):
    """A build or run of the bring-up program that gave no verdict."""


# ==============================================================================
# Output
# ==============================================================================
def parse_output(text, exit_code):
    """(failures, scenarios, lines) of one run, or ValueError.

    Every scenario must report once, the two counts must agree with its lines,
    and the program must exit 0 when nothing failed and 1 otherwise.
    """
    results = {}
    counts = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("scenario ") or line == "scenario":
            match = SCENARIO.match(line)
            if not match:
                raise ValueError(f"garbled scenario line: {line!r}")
            name, verdict = match.group(1), match.group(2)
            if name not in SCENARIOS:
                raise ValueError(f"unknown scenario {name}")
            if name in results:
                raise ValueError(f"scenario {name} reported twice")
            results[name] = verdict
            lines.append(line)
        elif line.startswith(("failures", "scenarios")):
            match = COUNT.match(line)
            if not match:
                raise ValueError(f"garbled count line: {line!r}")
            if match.group(1) in counts:
                raise ValueError(f"{match.group(1)} given twice")
            counts[match.group(1)] = int(match.group(2))

    missing = [name for name in SCENARIOS if name not in results]
    if missing:
        raise ValueError(f"no line for scenario {', '.join(missing)}")
    for name in ("failures", "scenarios"):
        if name not in counts:
            raise ValueError(f"no {name} line")

    failed = sum(verdict == "fail" for verdict in results.values())
    if counts["scenarios"] != len(results):
        raise ValueError(f"scenarios = {counts['scenarios']}, lines show {len(results)}")
    if counts["failures"] != failed:
        raise ValueError(f"failures = {counts['failures']}, lines show {failed}")
    if exit_code != (1 if failed else 0):
        raise ValueError(f"exit {exit_code} with {failed} failed scenarios")
    return failed, len(results), lines


# ==============================================================================
# Build and run
# ==============================================================================
def run(command, folder, log):
    result = subprocess.run([str(part) for part in command], cwd=folder,
                            capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def build(folder):
    """The harness program, built from the C code, the model and the logic."""
    for tool in ("verilator", "gcc", "make"):
        if shutil.which(tool) is None:
            raise BringupError(f"{tool} not found")
    # every logic source, so that a module added to the logic is built too
    logic = sorted(RTL.glob("*.sv"))
    if not logic:
        raise BringupError(f"no logic sources in {RTL}")
    sources = [CODE / "bringup.c", CODE / "main.cpp", CODE / "bringup_top.sv", MODEL] + logic
    missing = [str(path) for path in sources + [PARAMS] if not path.is_file()]
    if missing:
        raise BringupError(f"missing {', '.join(missing)}")

    result = run(["gcc", "-std=c99", "-O2", "-Wall", "-Wextra", "-pedantic", "-Werror",
                  "-c", CODE / "bringup.c", "-o", folder / "bringup.o"], folder, "gcc.log")
    if result.returncode != 0:
        raise BringupError(f"bringup.c does not compile:\n{result.stdout}{result.stderr}")

    # The generated makefile does not track the C object, so the program is
    # removed to force a fresh link.
    objects = folder / "obj"
    (objects / PROGRAM).unlink(missing_ok=True)

    # A delayed non-blocking assignment in an initial block runs as a blocking
    # one in Verilator, which stalls the model, so that warning is an error.
    command = ["verilator", "--cc", "--exe", "--build", "--timing", "-j", "1",
               "--build-jobs", "1", "-Wno-fatal", "-Werror-INITIALDLY",
               "--top-module", TOP, "-Mdir", objects, "-CFLAGS", f"-O2 -I{CODE}"]
    result = run(command + sources[1:] + [folder / "bringup.o"], folder, "verilator.log")
    if result.returncode != 0 or not (objects / PROGRAM).is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BringupError(f"Verilator build failed (exit {result.returncode}):\n{tail}")
    return objects / PROGRAM


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when a scenario fails")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bringup")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = build(folder)

    # every wait in the C code is a count of clk_ctrl cycles, so no wall-clock limit is set
    result = run([program, f"+params={PARAMS}"], folder, "bringup.log")
    try:
        failures, scenarios, lines = parse_output(result.stdout, result.returncode)
    except ValueError as error:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BringupError(f"{error}\n{tail}") from None

    for line in lines:
        print(line)
    figure("failures", failures)
    figure("scenarios", scenarios)
    figure("core_minutes", processor_minutes(), digits=3)
    if options.check and failures:
        sys.exit(f"bring-up failed: {failures} of {scenarios} scenarios")


if __name__ == "__main__":
    try:
        main()
    except BringupError as error:
        sys.exit(f"bringup_bench: {error}")
