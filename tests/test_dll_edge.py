# ------------------------------------------------------------------------------
# test_dll_edge.py   SSDLL edge runner: deck, log and worst corner
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches.blocks import dll_edge

LOG = """Circuit: munsspll SSDLL edge testbench
ref_delay_ps = 279.7
dll_slope_ps_per_v = 854.2
pump_b_gain_fc_per_ps = -1.10
dll_edge_ps = 11.7
"""


def test_log_known_answer():
    values = dll_edge.parse(LOG)
    assert values["dll_edge_ps"] == pytest.approx(11.7)
    assert values["pump_b_gain_fc_per_ps"] == pytest.approx(-1.10)
    assert values["ref_delay_ps"] == pytest.approx(279.7)


@pytest.mark.parametrize("log", [
    LOG.replace("dll_edge_ps = 11.7\n", ""),
    LOG.replace("dll_edge_ps = 11.7", "dll_edge_ps = eleven"),
    LOG + "dll_edge_ps = 12.0\n",
    "",
])
def test_log_missing_garbled_or_repeated_fails(log):
    with pytest.raises(ValueError):
        dll_edge.parse(log)


def test_worst_edge_is_the_largest_magnitude_in_either_order():
    early = {"dll_edge_ps": -15.9}
    late = {"dll_edge_ps": 7.9}
    assert dll_edge.worst_edge([early, late]) == pytest.approx(15.9)
    assert dll_edge.worst_edge([late, early]) == pytest.approx(15.9)


def test_worst_edge_of_nothing_fails():
    with pytest.raises(ValueError):
        dll_edge.worst_edge([])


def test_deck_takes_the_corner_and_the_netlists():
    text = dll_edge.deck_text("slow", 0.356, 0.650, Path("/netlists"), 0.55)
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".param swing  = 0.3560" in text
    assert ".temp 125" in text
    assert '.include "/netlists/sspd.spice"' in text
    assert "let vdll_base   = 0.5500" in text
    assert ".include build/netlist/" not in text


def test_deck_without_its_corner_block_fails(tmp_path, monkeypatch):
    deck = tmp_path / "dll_edge.sp"
    deck.write_text(dll_edge.DECK.read_text().replace("* end of corner", "* corner ends"))
    monkeypatch.setattr(dll_edge, "DECK", deck)
    with pytest.raises(ValueError):
        dll_edge.deck_text("tt", 0.44, 0.73, Path("/netlists"), 0.6)
