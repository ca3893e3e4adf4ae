# ------------------------------------------------------------------------------
# test_dump_check.py   log parsing and bound of the sspd dump check
# ------------------------------------------------------------------------------
import pytest

from benches.blocks import dump_check

GOOD = """\
charge_a_in_pulse_fc   = -65.6603
charge_a_outside_fc    = -0.514366
outside_over_in_a_pct  = 0.783375
charge_b_in_pulse_fc   = -23.7936
charge_b_outside_fc    = -0.152224
outside_over_in_b_pct  = 0.639768
dump_a_minus_vcp_mv    = -113.311
dump_b_minus_vdll_mv   = -53.1436
"""


def log(**changes):
    lines = []
    for line in GOOD.splitlines():
        name = line.split()[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name:<23}= {changes[name]}"
        lines.append(line)
    return "ngspice banner\n" + "\n".join(lines) + "\nngspice-44 done\n"


def test_good_block_passes():
    values = dump_check.parse(log())
    assert values["charge_a_in_pulse_fc"] == pytest.approx(-65.6603)
    assert values["charge_b_outside_fc"] == pytest.approx(-0.152224)
    assert dump_check.outside_share(values, "A") == pytest.approx(0.7834, rel=1e-3)
    assert dump_check.outside_share(values, "B") == pytest.approx(0.6398, rel=1e-3)
    assert dump_check.failures(values) == []


def test_pump_a_between_pulses_fails():
    values = dump_check.parse(log(charge_a_outside_fc="-114.222"))
    found = dump_check.failures(values)
    assert len(found) == 1
    assert found[0].startswith("dump check failed: pump A charge outside its pulse")
    assert "174%" in found[0]


def test_pump_b_between_pulses_fails():
    values = dump_check.parse(log(charge_b_outside_fc="+2.1"))
    found = dump_check.failures(values)
    assert len(found) == 1
    assert found[0].startswith("dump check failed: pump B charge outside its pulse")


def test_sign_of_the_charge_does_not_hide_it():
    values = dump_check.parse(log(charge_a_in_pulse_fc="61.0", charge_a_outside_fc="-6.1"))
    assert dump_check.outside_share(values, "A") == pytest.approx(10.0)
    assert len(dump_check.failures(values)) == 1


@pytest.mark.parametrize("a_out, b_out, failing", [
    ("-6.0", "-0.1", ["A"]),
    ("-0.1", "-6.0", ["B"]),
    ("-0.5", "-1.0", []),
    ("-1.0", "-0.5", []),
])
def test_unequal_figures_in_both_orders(a_out, b_out, failing):
    values = dump_check.parse(log(charge_a_in_pulse_fc="-50", charge_a_outside_fc=a_out,
                                  charge_b_in_pulse_fc="-50", charge_b_outside_fc=b_out))
    found = dump_check.failures(values)
    assert [message.split()[4] for message in found] == failing


def test_bound_is_inclusive_below():
    values = dump_check.parse(log(charge_a_in_pulse_fc="-100", charge_a_outside_fc="-5.0"))
    assert dump_check.failures(values) == []
    values = dump_check.parse(log(charge_a_in_pulse_fc="-100", charge_a_outside_fc="-5.01"))
    assert len(dump_check.failures(values)) == 1


@pytest.mark.parametrize("name", dump_check.FIGURES)
def test_missing_line_raises(name):
    with pytest.raises(ValueError, match=name):
        dump_check.parse(log(**{name: None}))


def test_repeated_line_raises():
    with pytest.raises(ValueError, match="charge_a_outside_fc"):
        dump_check.parse(log() + "charge_a_outside_fc    = -0.5\n")


@pytest.mark.parametrize("garbled", ["-0.51x", "$&qa_out_fc", "nan", "inf", "--0.5"])
def test_garbled_number_raises(garbled):
    with pytest.raises(ValueError, match="charge_a_outside_fc"):
        dump_check.parse(log(charge_a_outside_fc=garbled))


def test_no_charge_in_the_pulse_raises():
    values = dump_check.parse(log(charge_b_in_pulse_fc="0"))
    with pytest.raises(ValueError, match="pump B"):
        dump_check.failures(values)


def test_deck_reads_this_trees_netlists_at_tt():
    text = dump_check.deck_text()
    for cell in dump_check.CELLS:
        assert f'.include "{dump_check.ROOT}/build/netlist/{cell}.spice"' in text
    assert "\n.include build/netlist/" not in text
    assert ".lib cornerMOSlv.lib mos_tt" in text
