#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py   lint, self-checking cases and reset test of the logic
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.common import processor_minutes  # noqa: E402

BENCH = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "munsspll_model.sv"
TYPICAL = ROOT / "tests" / "cases" / "model_typical.params"

# ==============================================================================
# Cases
# ==============================================================================
# Each case runs in its own simulation with the typical parameter file or a
# variant of it, and a limit in simulated microseconds.
# The dead zone variants put fll_active at the pump's dead zone on both sides.
VARIANTS = {
    "typical":       {},
    "dead_zone_450": {"fll_dead_zone": "450e-12", "fll_flag_late": "450e-12", "fll_flag_early": "450e-12"},
    "dead_zone_200": {"fll_dead_zone": "200e-12", "fll_flag_late": "200e-12", "fll_flag_early": "200e-12"},
}

CASES = [
    ("cold_start",      "typical",        60),
    ("cold_start_phase", "typical",       60),
    ("acquire_worst_phase", "typical",    60),
    ("boundary_low",    "typical",        60),
    ("boundary_high",   "typical",        60),
    ("dead_zone_60mhz", "dead_zone_450",  60),
    ("dead_zone_edge",  "dead_zone_200",  60),
    ("dead_zone_edge_slow", "dead_zone_450", 60),
    ("forced_loss",     "typical",        80),
    ("harmonic_loss",   "typical",        60),
    ("fb_shift",        "typical",        60),
    ("fb_shift_short",  "typical",        60),
    ("drift",           "typical",      2000),
    ("ssdll_end",       "typical",        60),
    ("no_band",         "typical",        60),
    ("registers",       "typical",        80),
]

RTL_ORDER = ["munsspll_sync.sv", "munsspll_reset_sync.sv", "munsspll_edge_counter.sv",
             "munsspll_registers.sv", "munsspll_logic.sv"]

CHECK = re.compile(r"^check (\S+) (\S+) (pass|fail)\b(.*)$")
CASE_END = re.compile(r"^case (\S+) end (\d+)$")
RESET = re.compile(r"^reset_unknowns = (\d+)$")
SLANG = re.compile(r":\d+:\d+: (warning|error):")
YOSYS = re.compile(r"^(Warning|ERROR):")


# ==============================================================================
# Parsing
# ==============================================================================
def parse_case(text, name):
    """Failed checks, checks run and whether the case reached its end."""
    failed = checks = 0
    ended = False
    for line in text.splitlines():
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise ValueError(f"unparsed check line: {line!r}")
            if match.group(1) != name:
                raise ValueError(f"check of case {match.group(1)} in case {name}")
            checks += 1
            failed += match.group(3) == "fail"
        elif line.startswith("case "):
            match = CASE_END.match(line)
            if not match or match.group(1) != name:
                raise ValueError(f"unparsed case line: {line!r}")
            if ended:
                raise ValueError(f"case {name} ended twice")
            if int(match.group(2)) != failed:
                raise ValueError(f"case {name} reports {match.group(2)} failures, lines show {failed}")
            ended = True
    return failed, checks, ended


def parse_yosys(text):
    """Warnings and errors of read_slang and of Yosys's own passes."""
    count = 0
    for line in text.splitlines():
        if SLANG.search(line) or YOSYS.match(line.strip()):
            count += 1
    return count


def parse_reset(text):
    values = [int(m.group(1)) for m in map(RESET.match, text.splitlines()) if m]
    if len(values) != 1:
        raise ValueError(f"expected one reset_unknowns line, found {len(values)}")
    return values[0]


def write_variant(source, changes, target):
    """Copy of a parameter file with some values replaced; every name must exist."""
    lines = source.read_text().splitlines()
    left = dict(changes)
    for index, line in enumerate(lines):
        name = line.split("=")[0].strip()
        if "=" in line and not line.lstrip().startswith("#") and name in left:
            lines[index] = f"{name:<20} = {left.pop(name)}"
    if left:
        raise ValueError(f"{source}: no line for {', '.join(sorted(left))}")
    target.write_text("\n".join(lines) + "\n")


# ==============================================================================
# Runs
# ==============================================================================
def need(tool):
    if shutil.which(tool) is None:
        sys.exit(f"logic_bench: {tool} not found")


def run(command, folder, log):
    # every case stops itself at its simulated-time limit, so no wall-clock limit is set
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def lint(folder, sources):
    script = (f"read_slang {' '.join(str(s) for s in sources)} --top munsspll_logic; "
              "hierarchy -check -top munsspll_logic; proc; check -assert")
    result = run(["yosys", "-p", script], folder, "yosys.log")
    problems = parse_yosys(result.stdout + result.stderr)
    if result.returncode != 0 and problems == 0:
        problems = 1
    print(f"yosys: exit {result.returncode}, {problems} warnings and errors")
    return problems


def compile_bench(folder, top, sources, output):
    result = run(["iverilog", "-g2012", "-s", top, "-o", output] + [str(s) for s in sources],
                 folder, f"{top}.compile.log")
    if result.returncode != 0:
        text = result.stdout + result.stderr
        sys.exit(f"logic_bench: {top} does not compile\n{text}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", default=None,
                        help="run only these cases, and exit 1 on any failure")
    options = parser.parse_args()
    chosen = CASES
    if options.case:
        unknown = set(options.case) - {name for name, _, _ in CASES}
        if unknown:
            parser.error(f"unknown cases {sorted(unknown)}")
        chosen = [case for case in CASES if case[0] in options.case]

    start = time.time()
    for tool in ("yosys", "iverilog", "vvp"):
        need(tool)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    rtl = [ROOT / "rtl" / name for name in RTL_ORDER]
    for path in rtl + [MODEL, TYPICAL, BENCH / "logic_bench.sv", BENCH / "reset_test.sv"]:
        if not path.is_file():
            sys.exit(f"logic_bench: {path} is missing")
    extra = sorted(set((ROOT / "rtl").glob("*.sv")) - set(rtl))
    if extra:
        sys.exit(f"logic_bench: unlisted RTL files {', '.join(p.name for p in extra)}")

    failures = lint(folder, rtl)

    compile_bench(folder, "logic_bench", [BENCH / "logic_bench.sv", MODEL] + rtl, "logic_bench.vvp")
    compile_bench(folder, "reset_test", [BENCH / "reset_test.sv"] + rtl, "reset_test.vvp")

    for variant, changes in VARIANTS.items():
        write_variant(TYPICAL, changes, folder / f"{variant}.params")

    # cases, one simulator at a time
    cases = 0
    misses = []
    for name, variant, limit_us in chosen:
        command = ["vvp", "-n", "logic_bench.vvp", f"+case={name}",
                   f"+params={variant}.params", f"+limit_us={limit_us}"]
        result = run(command, folder, f"{name}.log")
        failed, checks, ended = parse_case(result.stdout, name)
        if result.returncode != 0 or not ended:
            print(f"case {name}: did not end (exit {result.returncode}), {checks} checks")
            failures += failed + 1
            misses.append(name)
            continue
        cases += 1
        failures += failed
        print(f"case {name}: {checks} checks, {failed} failed")
        for line in result.stdout.splitlines():
            if line.startswith("check ") and CHECK.match(line).group(3) == "fail":
                print(f"  {line[6:]}")
        if failed:
            misses.append(name)

    result = run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log")
    if result.returncode != 0:
        sys.exit("logic_bench: the reset test did not run")
    unknowns = parse_reset(result.stdout)

    print(f"missed cases: {', '.join(misses) if misses else 'none'}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"run_minutes = {(time.time() - start) / 60:.2f}")
    print(f"core_minutes = {processor_minutes():.2f}")
    if options.case and failures + unknowns:
        sys.exit(f"logic bench failed: {', '.join(misses) or 'reset test'}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"logic_bench: {error}")
