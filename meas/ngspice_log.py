# ------------------------------------------------------------------------------
# ngspice_log.py   measure results and echoed rows of a batch log
# ------------------------------------------------------------------------------
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([A-Za-z_]\w*)\s+=\s+({NUMBER})(?:\s+(?:targ|trig|from|to|at)=.*)?\s*$")
FAILED = re.compile(r"^\s*meas\s+\w+\s+([A-Za-z_]\w*)\b.*\bfailed!\s*$", re.IGNORECASE)
GARBLED = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+.*)$")


def measurements(text):
    """Every `name = value` line of a log, in order, a failed measure as None.

    A name can repeat, as in a deck that loops over frequencies, so each maps to a
    list. A result line whose value is not a finite number raises ValueError.
    """
    found = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            found.setdefault(failed.group(1).lower(), []).append(None)
            continue
        result = RESULT.match(line)
        if result:
            value = float(result.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{result.group(1)} is not finite: {line.strip()!r}")
            found.setdefault(result.group(1).lower(), []).append(value)
            continue
        garbled = GARBLED.match(line)
        if garbled and re.match(r"(?i)^(nan|[-+]?inf)", garbled.group(2).strip()):
            raise ValueError(f"{garbled.group(1)} is not finite: {line.strip()!r}")
    return found


def one(found, name, index=0):
    """The index-th result of `name`, or ValueError where it failed or is missing."""
    values = found.get(name.lower(), [])
    if index >= len(values):
        raise ValueError(f"{name} missing from the log (result {index + 1} of {len(values)})")
    if values[index] is None:
        raise ValueError(f"measure {name} failed (result {index + 1})")
    return values[index]


def rows(text, heading, columns, end):
    """Numeric rows of `columns` fields echoed between the line that starts with `heading`
    and the next that starts with `end`.

    ngspice writes its own lines between the rows of a deck that runs a transient for
    each, so lines that do not start with a number are passed over. A missing heading
    or end, no rows, or a row that starts with a number but is not `columns` finite
    numbers raises ValueError.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith(heading)]
    if len(starts) != 1:
        raise ValueError(f"heading {heading!r} found {len(starts)} times, not once")
    stops = [index for index, line in enumerate(lines) if index > starts[0] and line.strip().startswith(end)]
    if not stops:
        raise ValueError(f"no line starts with {end!r} after {heading!r}")
    table = []
    for line in lines[starts[0] + 1:stops[0]]:
        fields = line.split()
        if not fields or not re.fullmatch(NUMBER, fields[0]):
            continue
        if len(fields) != columns or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise ValueError(f"unreadable row under {heading!r}: {line.strip()!r}")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"non-finite row under {heading!r}: {line.strip()!r}")
        table.append(values)
    if not table:
        raise ValueError(f"no rows under {heading!r}")
    return table
