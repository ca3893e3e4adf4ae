#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dll_edge.py   SSDLL edge of the open sspd at each corner
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.blocks import plain_deck  # noqa: E402
from benches.common import KIT, ROOT, figure, read_figures, run_ngspice  # noqa: E402

DECK = ROOT / "benches/blocks/dll_edge.sp"
CELLS = ["sspd", "ref_buffer", "dll_delay", "bias"]

# Tank swing a side and vctrl at 8.0 GHz, as the loop bench fitted them in CI run 3
CORNERS = {
    "tt":   {"mos": "mos_tt", "other": "typ", "temp": 27,  "vdd": 1.20, "swing": 0.440, "vctrl": 0.730},
    "slow": {"mos": "mos_ss", "other": "wcs", "temp": 125, "vdd": 1.14, "swing": 0.356, "vctrl": 0.650},
    "fast": {"mos": "mos_ff", "other": "bcs", "temp": -40, "vdd": 1.26, "swing": 0.535, "vctrl": 0.780},
}
FIGURES = ("ref_delay_ps", "dll_slope_ps_per_v", "pump_b_gain_fc_per_ps", "dll_edge_ps")


def corner_block(name, swing, vctrl):
    corner = CORNERS[name]
    return "\n".join([
        f"* corner: {name}",
        f".lib cornerMOSlv.lib {corner['mos']}",
        f".lib cornerHBT.lib   hbt_{corner['other']}",
        f".lib cornerRES.lib   res_{corner['other']}",
        f".lib cornerCAP.lib   cap_{corner['other']}",
        f".temp {corner['temp']}",
        f".param supply = {corner['vdd']:.2f}",
        f".param swing  = {swing:.4f}",
        f".param vctrl  = {vctrl:.4f}",
        "* end of corner",
    ])


def deck_text(name, swing, vctrl, netlists, vdll):
    """The plain deck with this corner's block, the netlist folder and the vdll level."""
    text = DECK.read_text()
    text, count = re.subn(r"(?ms)^\* corner:.*?^\* end of corner$",
                          lambda _: corner_block(name, swing, vctrl), text)
    if count != 1:
        raise ValueError(f"{DECK} has no single corner block")
    text = plain_deck.include_netlists(text, DECK, CELLS, netlists)
    text, count = re.subn(r"(?m)^let vdll_base   = \S+$", f"let vdll_base   = {vdll:.4f}", text)
    if count != 1:
        raise ValueError(f"{DECK} has no vdll_base line")
    return text


def parse(text):
    """Named figures of the deck's log; a missing, repeated or unreadable one fails."""
    return read_figures(text, FIGURES)


def worst_edge(found):
    """Largest edge magnitude over the corners' figures."""
    if not found:
        raise ValueError("no corner gave an edge")
    return max(abs(values["dll_edge_ps"]) for values in found)


def run(name, swing, vctrl, netlists, vdll, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / "dll_edge.sp"
    deck.write_text(deck_text(name, swing, vctrl, netlists, vdll))
    text = run_ngspice(deck, folder / "dll_edge.log")
    if "no stable zero" in text:
        raise ValueError(f"{name}: pump B has no stable zero inside the sweep")
    return parse(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--swing", type=float, help="tank swing a side, for one corner")
    parser.add_argument("--vctrl", type=float, help="vcp level, for one corner")
    parser.add_argument("--vdll", type=float, default=0.6)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/netlist")
    parser.add_argument("--name", default="dll_edge")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    names = args.corner or list(CORNERS)
    if (args.swing or args.vctrl) and len(names) != 1:
        parser.error("--swing and --vctrl need exactly one --corner")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", str(KIT.parent))

    def one(name):
        swing = args.swing or CORNERS[name]["swing"]
        vctrl = args.vctrl or CORNERS[name]["vctrl"]
        return run(name, swing, vctrl, args.netlists.resolve(), args.vdll, ROOT / "build" / args.name / name)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        found = list(pool.map(one, names))
    for name, values in zip(names, found):
        for key, value in values.items():
            figure(f"{name}.{key}", value)
    figure("dll_edge_ps", worst_edge(found))


if __name__ == "__main__":
    main()
