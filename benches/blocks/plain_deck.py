# ------------------------------------------------------------------------------
# plain_deck.py   block decks set to this tree's netlists
# ------------------------------------------------------------------------------
import os
import re
import shutil
from pathlib import Path

from benches.common import KIT, PDK_ROOT, ROOT, run_ngspice

NETLISTS = ROOT / "build/netlist"


def include_netlists(text, deck, cells, netlists):
    """The deck's text with each cell's relative include pointed at `netlists`."""
    for cell in cells:
        text, count = re.subn(rf"(?m)^\.include build/netlist/{cell}\.spice$",
                              f'.include "{Path(netlists) / (cell + ".spice")}"', text)
        if count != 1:
            raise ValueError(f"{deck} does not include {cell} once")
    return text


def tt_text(deck, cells):
    """A deck fixed at its tt corner, reading this tree's netlists."""
    text = Path(deck).read_text()
    if not re.search(r"(?m)^\.lib cornerMOSlv\.lib mos_tt$", text):
        raise ValueError(f"{deck} is not set to the tt corner")
    return include_netlists(text, deck, cells, NETLISTS)


def run_tt(deck, cells, folder):
    """Log of the tt deck run in `folder` beside the kit's spiceinit.

    A missing netlist or an unwritable folder raises; a failed run stops the check.
    """
    for cell in cells:
        if not (NETLISTS / (cell + ".spice")).is_file():
            raise ValueError(f"build/netlist/{cell}.spice missing, run make netlists")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    path = folder / Path(deck).name
    path.write_text(tt_text(deck, cells))
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["PDK_ROOT"] = str(PDK_ROOT)
    return run_ngspice(path, path.with_suffix(".log"))
