# ------------------------------------------------------------------------------
# test_loop_bench.py   known answers for the loop bench's start
# ------------------------------------------------------------------------------
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.loop import loop_bench  # noqa: E402

FIT = {"vctrl": 0.7, "frequency": 8.0005e9, "gain": 250e6}


def test_lock_vctrl_known():
    # 0.5 MHz fast on 250 MHz/V needs 2 mV less
    assert loop_bench.lock_vctrl(FIT, FIT["frequency"]) == pytest.approx(0.698, abs=1e-6)


def test_lock_vctrl_from_another_start():
    # a tank 2 MHz slow at 0.75 V needs 8 mV more
    assert loop_bench.lock_vctrl(FIT, 7.998e9, "0.75") == pytest.approx(0.758, abs=1e-6)


@pytest.mark.parametrize("gain", [0.0, -250e6, float("nan")])
def test_lock_vctrl_rejects_a_bad_gain(gain):
    with pytest.raises(ValueError):
        loop_bench.lock_vctrl(dict(FIT, gain=gain), FIT["frequency"])


def test_lock_vctrl_needs_the_fit():
    with pytest.raises(KeyError):
        loop_bench.lock_vctrl({"vctrl": 0.7}, 8e9)


# ==============================================================================
# Start states
# ==============================================================================

BENCH = """`timescale 1ns/1ps
module start_bench;
  logic clk = 1'b0;
  logic [12:0] to_analog;
  logic_cosim #(.BAND(4'd9), .START(3'd@STATE@)) wrapper (.from_analog({clk, 6'd0}), .to_analog(to_analog));
  always #4 clk = ~clk;
  initial begin
    #0.5 $display("OUT %b %0d", to_analog, wrapper.dut.state);
    repeat (5) @(posedge clk);
    #0.1 $display("OUT %b %0d", to_analog, wrapper.dut.state);
    $finish;
  end
endmodule
"""


def start_levels(tmp_path, mode):
    """Outputs of the wrapped logic 0.5 ns and five clk_ctrl cycles after a start in `mode`."""
    bench = tmp_path / "start_bench.sv"
    bench.write_text(BENCH.replace("@STATE@", str(loop_bench.MODES[mode]["STATE"])))
    sources = [str(bench), str(loop_bench.WRAPPER)] + sorted(str(path) for path in (loop_bench.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "start.vvp")] + sources, check=True)
    text = subprocess.run(["vvp", "-n", str(tmp_path / "start.vvp")], capture_output=True, text=True, check=True).stdout
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("OUT ")]
    assert len(rows) == 2
    names = ["band3", "band2", "band1", "band0", "band_slow", "fll_en", "ss_en", "dll_en",
             "vctrl_preset", "dll_preset", "div_reset", "lock", "fail"]
    return [(dict(zip(names, (int(bit) for bit in bits))), int(state)) for bits, state in rows]


@pytest.mark.parametrize("mode, levels", [
    ("LOCKED", {"band_slow": 1, "fll_en": 0, "ss_en": 1, "dll_en": 1, "vctrl_preset": 0, "dll_preset": 0,
                "div_reset": 0, "lock": 1, "fail": 0}),
    ("HANDOVER", {"band_slow": 0, "fll_en": 1, "ss_en": 1, "dll_en": 0, "vctrl_preset": 0, "dll_preset": 1,
                  "div_reset": 0, "lock": 0, "fail": 0}),
])
def test_logic_starts_and_stays_in_its_mode(tmp_path, mode, levels):
    for outputs, state in start_levels(tmp_path, mode):
        assert state == loop_bench.MODES[mode]["STATE"]
        assert {name: outputs[name] for name in levels} == levels
        assert [outputs[f"band{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 0, 1]


@pytest.mark.parametrize("mode", ["HANDOVER", "LOCKED"])
def test_buffer_levels_match_the_logic(tmp_path, mode):
    # the levels the deck holds until the logic's own arrive are the logic's first outputs
    outputs, _ = start_levels(tmp_path, mode)[0]
    for token, name in (("FLL_EN0", "fll_en"), ("DLL_EN0", "dll_en"), ("DLL_PRESET0", "dll_preset"),
                        ("BAND_SLOW0", "band_slow")):
        assert loop_bench.MODES[mode][token] == outputs[name]


def test_settling_run_lengths():
    # 16 cycles judged before the step, 24 after it
    assert loop_bench.STEP_AT - loop_bench.LOCK_FROM == loop_bench.WINDOW
    assert loop_bench.SETTLE_CYCLES - loop_bench.STEP_AT == 24


def test_check_run_lengths():
    # the correction is judged on the first ten ref edges, the record is the cycles after them
    assert loop_bench.CHECK_JUDGED == 10
    assert loop_bench.CHECK_CYCLES - loop_bench.SPUR_CYCLES == loop_bench.CHECK_JUDGED


# ==============================================================================
# Cell files
# ==============================================================================

CASES = Path(__file__).resolve().parent / "cases"


def corner_with(tmp_path, text):
    return types.SimpleNamespace(netlist_text=text, folder=tmp_path)


def test_split_cells_of_one_file(tmp_path):
    corner = corner_with(tmp_path, (CASES / "inline_cells.spice").read_text())
    files = loop_bench.split_cells(corner, ["coil", "vco", "sspd"])
    assert list(files) == ["sspd", "coil", "vco"]
    assert "sg13_lv_nmos" in files["sspd"].read_text() and "coil" not in files["sspd"].read_text()
    assert "sg13g2_inv_1" in files["vco"].read_text() and ".ends vco" in files["vco"].read_text()
    assert corner.netlist_text.splitlines() == [f'.include "{files[cell]}"' for cell in ("sspd", "coil", "vco")]
    assert corner.cell_files == files


def test_split_cells_keeps_include_lines(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt coil a b c\n.ends coil\n.subckt vco a b\n.ends vco\n")
    text = f'* cells\n.include "{tmp_path / "a.spice"}"\n'
    corner = corner_with(tmp_path, text)
    files = loop_bench.split_cells(corner, ["coil", "vco"])
    assert files == {"coil": tmp_path / "a.spice", "vco": tmp_path / "a.spice"}
    assert corner.netlist_text == text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("* vco\n", ""),
    lambda text: text.replace(".subckt vco tankp tankn vss\n.ends vco\n", ""),
    lambda text: text + "* coil\n.subckt coil a b c\n.ends coil\n",
])
def test_split_cells_rejects_a_missing_or_repeated_cell(tmp_path, edit):
    corner = corner_with(tmp_path, edit((CASES / "inline_cells.spice").read_text()))
    with pytest.raises(ValueError):
        loop_bench.split_cells(corner, ["coil", "vco", "sspd"])


# ==============================================================================
# Divider start levels
# ==============================================================================

def divider_corner(tmp_path, monkeypatch, log):
    monkeypatch.setattr(loop_bench, "run_ngspice", lambda deck, log_path: log)
    return types.SimpleNamespace(folder=tmp_path, header=tmp_path / "header.spice", vdd=1.14,
                                 cell_files={"bias": tmp_path / "bias.spice", "cml_div16": tmp_path / "div.spice"})


def test_divider_start_known(tmp_path, monkeypatch):
    # self-biased at 0.5726 V, 0.13 V of static swing: 0.7 of its half each way
    corner = divider_corner(tmp_path, monkeypatch, "RESULT divider 0.5726 0.5726 0.13\n")
    cx, cxr = loop_bench.divider_start(corner)
    assert cx == pytest.approx(0.6181, abs=1e-4)
    assert cxr == pytest.approx(0.5271, abs=1e-4)
    deck = (tmp_path / "divider_op.sp").read_text()
    assert "xdiv16  tank tank div16 ib_div vdd 0  cml_div16" in deck and "2 * 1.1400" in deck


def test_divider_start_is_kept_for_the_corner(tmp_path, monkeypatch):
    corner = divider_corner(tmp_path, monkeypatch, "RESULT divider 0.6 0.6 0.2\n")
    first = loop_bench.divider_start(corner)
    monkeypatch.setattr(loop_bench, "run_ngspice", lambda deck, log_path: "")
    assert loop_bench.divider_start(corner) == first == pytest.approx((0.67, 0.53))


@pytest.mark.parametrize("log", [
    "",
    "RESULT divider 0.6 0.6\n",
    "RESULT divider 0.6 0.6 0.2\nRESULT divider 0.6 0.6 0.2\n",
    "RESULT divider 0.6 nan 0.2\n",
    "RESULT divider 0.6 0.6 -0.1\n",
    "RESULT divider 0.6 0.6 x\n",
])
def test_divider_start_rejects_a_garbled_log(tmp_path, monkeypatch, log):
    corner = divider_corner(tmp_path, monkeypatch, log)
    with pytest.raises(ValueError):
        loop_bench.divider_start(corner)


def test_preset_has_no_fixed_converter_level():
    # the converter's levels come from the corner, the latches' from its supply
    preset = loop_bench.PRESET["cml_div16"]
    assert "@CX@" in preset and "@CXR@" in preset
    assert "xdiv16.cy)" not in preset and "v(x1.div16)" not in preset
    assert "=1.2" not in preset


# ==============================================================================
# Alignment run
# ==============================================================================

def alignment_data(first_fb=1.6e-9, stop=3.9e-9, early=8.0042e9, late=8.0008e9, change=2.0e-9):
    """A tank that runs at `early` until `change` and at `late` after it, fb and ref edges."""
    t = np.arange(0.0, stop, 0.5e-12)
    phase = 2 * np.pi * np.where(t < change, early * t, early * change + late * (t - change))
    edge = lambda at: 0.6 + 0.6 * np.tanh((t - at) / 10e-12)
    return {"time": t, "tank": 0.8 * np.sin(phase), "v(fb)": edge(first_fb),
            "v(ref_in)": edge(3.5e-9), "v(x1.ref)": edge(3.5e-9 + 150e-12)}


def aligned(tmp_path, monkeypatch, mode, data):
    loop = loop_bench.Loop(types.SimpleNamespace(folder=tmp_path, vdd=1.2), [])
    monkeypatch.setattr(loop, "simulate", lambda name, tokens: (data, 0.1))
    tref, delay = loop.align(loop_bench.MODES[mode], 0.6, 15e-12)
    return loop.free["frequency"], delay


def test_free_tank_of_a_locked_start_is_taken_before_the_trial_edge(tmp_path, monkeypatch):
    # the tank still settles over the first 2 ns, and fb rises at 1.6 ns
    frequency, delay = aligned(tmp_path, monkeypatch, "LOCKED", alignment_data())
    assert frequency == pytest.approx(8.0008e9, abs=0.05e6)
    assert delay == pytest.approx(150e-12, abs=1e-12)


def test_free_tank_of_a_handover_start_is_taken_before_the_first_fb_edge(tmp_path, monkeypatch):
    frequency, _ = aligned(tmp_path, monkeypatch, "HANDOVER", alignment_data())
    assert frequency == pytest.approx(8.0042e9, abs=0.05e6)


def test_alignment_without_fb_edge_fails(tmp_path, monkeypatch):
    data = alignment_data()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="no fb or ref edge"):
        aligned(tmp_path, monkeypatch, "LOCKED", data)


def nudging_loop(tmp_path, monkeypatch, logs):
    """A loop whose runs fail with the given logs in turn, then pass; the vctrl of each run."""
    loop = loop_bench.Loop(types.SimpleNamespace(folder=tmp_path, vdd=1.2), [], tag="transistor_")
    starts = []

    def run(name, tokens):
        starts.append(tokens.get("VCTRL0"))
        if len(starts) <= len(logs):
            (tmp_path / f"transistor_{name}.log").write_text(logs[len(starts) - 1])
            raise SystemExit(1)
        return {"time": np.zeros(2)}, 0.1
    monkeypatch.setattr(loop, "run", run)
    return loop, starts


FAILED_OP = "Warning: True gmin stepping failed\nWarning: source stepping failed\ntran simulation(s) aborted\n"


def test_failed_operating_point_runs_once_more_a_tenth_of_a_millivolt_higher(tmp_path, monkeypatch):
    loop, starts = nudging_loop(tmp_path, monkeypatch, [FAILED_OP])
    loop.simulate("check", {"VCTRL0": "0.57479"})
    assert starts == ["0.57479", "0.57489"]
    assert loop.nudged == {"transistor_check": ("0.57479", "0.57489")}


@pytest.mark.parametrize("logs", [
    ["doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"],
    [FAILED_OP, FAILED_OP],
    [""],
])
def test_other_failures_stop_the_bench(tmp_path, monkeypatch, logs):
    loop, _ = nudging_loop(tmp_path, monkeypatch, logs)
    with pytest.raises(SystemExit):
        loop.simulate("check", {"VCTRL0": "0.57479"})


def test_a_run_without_vctrl_is_not_nudged(tmp_path, monkeypatch):
    loop, _ = nudging_loop(tmp_path, monkeypatch, [FAILED_OP])
    with pytest.raises(SystemExit):
        loop.simulate("check", {"VDLL0": "0.6"})
