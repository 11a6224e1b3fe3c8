import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")

SUMMARY = ("SUMMARY failures={} unknowns={} compared=9997 periods_a=1792 periods_b=980 resets=7878 "
           "range_changes=12248 near_trials=9600 near_failures={} delay_ps=725")
FINISH = "/work/main/rtl/prescaler_tb.sv:468: $finish called at 1716705200000 (1ps)"
POWERUP = ("POWERUP held=1 unknown=42 rises=0 irregular=0 first_rise=0\n"
           "POWERUP held=2 unknown=0 rises=20 irregular=0 first_rise=5")


def summary(failures, unknowns, near=0):
    return POWERUP + "\n" + SUMMARY.format(failures, unknowns, near)


def test_clean_log():
    result = logic.parse("\n".join([summary(0, 0), FINISH]), "rtl")
    assert result["failures"] == 0
    assert result["unknowns"] == 0
    assert result["compared"] == 9997
    assert result["delay_ps"] == 725


def test_failures_and_unknowns():
    lines = [
        "FAIL 565100000 clk_fs = 0, the model has 1",
        "UNKNOWN 25100000 clk_fs = x",
        "UNKNOWN 35100000 clk_fs unknown between samples",
        summary(1, 2),
        FINISH,
    ]
    result = logic.parse("\n".join(lines), "gate")
    assert (result["failures"], result["unknowns"]) == (1, 2)


def test_reported_lines_are_capped():
    lines = [f"FAIL {index} high phase of 1 clocks" for index in range(logic.REPORTED)]
    result = logic.parse("\n".join([*lines, summary(500, 0), FINISH]), "rtl")
    assert result["failures"] == 500


def test_near_edge_failures_are_reported_apart():
    # up to REPORTED lines outside the near-edge section and REPORTED inside it
    lines = [f"FAIL {index} clk_fs = 0, the model has 1" for index in range(3)]
    lines += [f"FAIL {100 + index} high phase of 1 clocks, range 1 asks for 2" for index in range(logic.REPORTED)]
    result = logic.parse("\n".join([*lines, summary(123, 0, 120), FINISH]), "gate_slow")
    assert (result["failures"], result["near_failures"]) == (123, 120)


@pytest.mark.parametrize("text", [
    FINISH,
    summary(0, 0) + "\n" + summary(0, 0),
    summary(0, 0) + "\nVCD info: dumpfile waves.vcd opened for output.",
    summary(1, 0),
    "FAIL 5 a failure\n" + summary(0, 0),
    "UNKNOWN 5 clk_fs = 1\n" + summary(0, 1),
    "FAIL 5 a failure\n" + summary(1, 0, 2),
    "SDF ERROR: prescaler.sdf:9: Chosen value not defined.\n" + summary(0, 0),
    "SDF WARNING: prescaler.sdf:252: TIMINGCHECK not supported.\n" + summary(0, 0),
    summary(0, 0).replace(" delay_ps=725", ""),
])
def test_bad_logs_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, "rtl")


def test_sdf_for_icarus():
    # known answer: OpenSTA's SDF of one reset flop, with its header triples
    # and its timing checks
    text = logic.sdf_for_icarus((CASES / "logic_opensta.sdf").read_text())
    assert "TIMINGCHECK" not in text and "REMOVAL" not in text
    assert "(VOLTAGE 1.600:1.600:1.600)" in text
    assert "(TEMPERATURE -40.000:-40.000:-40.000)" in text
    assert "(IOPATH CLK Q (0.6053:0.6053:0.6053) (0.7011:0.7011:0.7011))" in text
    assert "(IOPATH RESET_B Q () (1.2918:1.2918:1.2918))" in text
    assert text.count("(") == text.count(")")


@pytest.mark.parametrize("change", [
    # no delay at all
    lambda text: text.replace("IOPATH", "COND"),
    # a timing check block in a layout that the cleanup does not know
    lambda text: text.replace("  (TIMINGCHECK\n", "  (TIMINGCHECK "),
])
def test_bad_sdf_fails(change):
    with pytest.raises(logic.BenchError):
        logic.sdf_for_icarus(change((CASES / "logic_opensta.sdf").read_text()))


def test_powerup_holds_are_read():
    result = logic.parse("\n".join([summary(0, 0), FINISH]), "gate")
    assert result["powerup"][1] == {"unknown": 42, "rises": 0, "irregular": 0, "first_rise": 0}
    assert result["powerup"][2]["first_rise"] == 5


@pytest.mark.parametrize("change", [
    lambda text: text.replace("POWERUP held=1 unknown=42 rises=0 irregular=0 first_rise=0\n", ""),
    lambda text: text.replace("held=1", "held=2"),
    lambda text: text.replace("held=1", "held=3"),
    lambda text: text.replace("first_rise=5", "first_rise=x"),
])
def test_bad_powerup_lines_fail(change):
    with pytest.raises(logic.BenchError):
        logic.parse(change("\n".join([summary(0, 0), FINISH])), "gate")


def gate_run(folder, patch=None):
    """The functional gate-level testbench run on a synthesis of rtl/prescaler.sv, patched or not."""
    netlist = logic.synthesise(folder)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder / "synth", check=True)
        subprocess.run(["yosys", "-q", "-s", str(ROOT / "scripts/synth_prescaler.ys")], cwd=folder / "synth",
                       check=True)
    gate = folder / "prescaler_gate.v"
    gate.write_text("`timescale 1ns / 1ps\n" + netlist.read_text())
    kit = [logic.KIT_VERILOG / "primitives.v", logic.KIT_VERILOG / "sky130_fd_sc_hd.v"]
    return logic.simulate(folder, "gate", [*kit, gate, *logic.TESTBENCH], ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"])


def test_powerup_hold_known_answer(tmp_path):
    # Two edges load the divider and one leaves clk_fs unknown at gate level.
    result = gate_run(tmp_path)
    assert result["failures"] == 0
    assert result["powerup"][logic.MIN_HOLD]["unknown"] == 0
    assert result["powerup"][logic.MIN_HOLD - 1]["unknown"] > 0


def test_planted_long_stop_fails(tmp_path):
    result = gate_run(tmp_path, FAULTS / "logic_long_stop.patch")
    assert result["powerup"][logic.MIN_HOLD]["unknown"] > 0
    assert result["failures"] > 0


def test_delays_must_act():
    result = logic.parse("\n".join([summary(0, 0), FINISH]), "gate_slow")
    logic.check_delays(result, "gate_slow")
    result["delay_ps"] = 1
    with pytest.raises(logic.BenchError):
        logic.check_delays(result, "gate_slow")
