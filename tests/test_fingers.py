# ------------------------------------------------------------------------------
# test_fingers.py   no MOS finger wider than 10 um in a built netlist
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build/netlist"
PLANTED = ROOT / "tests/cases/wide_finger.spice"

# The kit model's threshold rises with finger width above this
MAX_FINGER_UM = 10.0

MOS_MODEL = re.compile(r"(?i)^sg13g?2?_\w*[np]mos\w*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with its scale suffix, or ValueError."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def statements(text):
    """Netlist lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def fingers(text):
    """(instance, finger width in um) of every kit MOS; m only adds parallel devices."""
    found = []
    for line in statements(text):
        tokens = line.split()
        if tokens[0][0] not in "xXmM" or not any(MOS_MODEL.match(token) for token in tokens[1:]):
            continue
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if "w" not in params:
            raise ValueError(f"MOS without a width: {line!r}")
        fingers_drawn = value(params.get("ng", "1"))
        if fingers_drawn < 1 or fingers_drawn != int(fingers_drawn):
            raise ValueError(f"MOS with {fingers_drawn} fingers: {line!r}")
        found.append((tokens[0], value(params["w"]) / fingers_drawn * 1e6))
    return found


def wide(text):
    return [(name, width) for name, width in fingers(text) if width > MAX_FINGER_UM + 1e-9]


# ==============================================================================
# Built netlists
# ==============================================================================

def folder_offenders(folder, cells):
    """Wide fingers in every netlist of a folder that must hold each named cell."""
    assert folder.is_dir(), f"no built netlists in {folder}; run make netlists"
    missing = [cell for cell in cells if not (folder / f"{cell}.spice").is_file()]
    assert not missing, f"netlists not built: {missing}"
    count = 0
    offenders = []
    for path in sorted(folder.glob("*.spice")):
        devices = fingers(path.read_text())
        count += len(devices)
        offenders += [f"{path.name} {name} {width:.2f} um" for name, width in devices
                      if width > MAX_FINGER_UM + 1e-9]
    assert count, f"no MOS found in {folder}"
    return offenders


def test_built_netlists_have_no_wide_finger():
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.sch"))
    offenders = folder_offenders(NETLISTS, cells)
    assert not offenders, "fingers wider than 10 um: " + ", ".join(offenders)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(AssertionError):
        folder_offenders(tmp_path / "netlist", ["sspd"])
    (tmp_path / "netlist").mkdir()
    with pytest.raises(AssertionError):
        folder_offenders(tmp_path / "netlist", ["sspd"])
    (tmp_path / "netlist/sspd.spice").write_text(".subckt sspd a b\n.ends\n")
    with pytest.raises(AssertionError):
        folder_offenders(tmp_path / "netlist", ["sspd"])


def test_planted_netlist_fails_the_folder(tmp_path):
    (tmp_path / "wide_finger.spice").write_text(PLANTED.read_text())
    assert folder_offenders(tmp_path, ["wide_finger"]) == ["wide_finger.spice XMTAIL 21.60 um"]


# ==============================================================================
# Known answers
# ==============================================================================

def test_planted_netlist_fails():
    assert wide(PLANTED.read_text()) == [("XMTAIL", pytest.approx(21.6))]


def test_finger_widths():
    widths = dict(fingers(PLANTED.read_text()))
    assert widths == {"XMTAIL": pytest.approx(21.6), "XMEN": pytest.approx(5.4),
                      "XMPAIR": pytest.approx(8.1), "XMSINK": pytest.approx(10.0),
                      "XMVAR": pytest.approx(1.8)}


def test_parallel_devices_do_not_split_a_finger():
    assert wide("XM1 d g s b sg13_lv_nmos w=12u l=0.13u ng=1 m=4\n") == [("XM1", pytest.approx(12.0))]
    assert wide("XM1 d g s b sg13_lv_nmos w=12u l=0.13u ng=2 m=1\n") == []


def test_units_and_continuations():
    text = "XM1 d g s b sg13_lv_pmos l=1u\n+ w=2.16e-5 ng=2\nXM2 d g s b sg13_hv_nmos w=0.0105m ng=1\n"
    assert fingers(text) == [("XM1", pytest.approx(10.8)), ("XM2", pytest.approx(10.5))]


@pytest.mark.parametrize("line", [
    "XM1 d g s b sg13_lv_pmos l=1u ng=1 m=1",
    "XM1 d g s b sg13_lv_pmos w={2*wt} l=1u ng=1 m=1",
    "XM1 d g s b sg13_lv_pmos w=21.6u l=1u ng=0 m=1",
    "XM1 d g s b sg13_lv_pmos w=21.6u l=1u ng=two m=1",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        fingers(line + "\n")
