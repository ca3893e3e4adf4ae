# ------------------------------------------------------------------------------
# common.py   run folder, corner header and ngspice runner
# ------------------------------------------------------------------------------
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech/ngspice/models"

TYPICAL_HEADER = f"""* tt temp=27
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
"""


class Corner:
    """The corner, files and folder that signoff hands a command bench, or a typical hand run."""

    def __init__(self, name, cells):
        self.signoff = "SIGNOFF_DIR" in os.environ
        if self.signoff:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        else:
            self.folder = ROOT / "build" / name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(TYPICAL_HEADER)
            self.netlist = self.folder / "cells.spice"
            lines = [f'.include "{ROOT}/build/netlist/{cell}.spice"' for cell in cells]
            self.netlist.write_text("\n".join(lines) + "\n")
            self.vdd, self.temp, self.corner = 1.2, 27.0, "tt"

        # the header loads no OSDI models, so the kit's spiceinit sits beside every deck
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", self.folder / ".spiceinit")
        os.environ["PDK"] = "ihp-sg13g2"
        os.environ["PDK_ROOT"] = str(PDK_ROOT)

        # signoff's cell list may lack a final newline
        self.netlist_text = self.netlist.read_text().rstrip("\n") + "\n"
        self.header_text = self.header.read_text().rstrip("\n") + "\n"


def run_ngspice(deck_path, log_path, nice=0):
    """Batch run in the deck's folder, at a lower priority by `nice`; a failed run stops the bench."""
    return run_ngspice_timed(deck_path, log_path, nice)[0]


def run_ngspice_timed(deck_path, log_path, nice=0):
    """run_ngspice's log text and the run's own processor minutes, taken when it is reaped.

    Runs may go side by side in threads, where the bench's child total cannot split them.
    """
    command = ["ngspice", "-b", str(deck_path.name)]
    if nice:
        command = ["nice", "-n", str(nice)] + command
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log_path).read_text(errors="replace")
    if process.returncode != 0 or "simulation(s) aborted" in text or "Error:" in text:
        sys.stderr.write(f"ngspice failed on {deck_path}, see {log_path}\n")
        sys.exit(1)
    return text, (usage.ru_utime + usage.ru_stime) / 60


def processor_minutes():
    """Processor time of the bench's finished child runs (ngspice with its Icarus), in minutes."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def read_figures(text, names):
    """Each named `name = number` line of a log, once each and finite, or ValueError."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{name} missing or repeated in the log")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {found[0]!r}")
        values[name] = value
    return values


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def fill(template, tokens):
    text = template.read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z0-9_]+@", text)
    if leftover:
        raise ValueError(f"template tokens not set: {sorted(set(leftover))}")
    return text
