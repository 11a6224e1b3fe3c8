import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("flow")

SUMMARY = "SUMMARY failures={} unknowns={} compared=9986 periods_a=1774 periods_b=983 resets=197 range_changes=730"
FINISH = "/work/main/rtl/prescaler_tb.sv:332: $finish called at 99875200000 (1ps)"


def test_clean_log():
    result = logic.parse("\n".join([SUMMARY.format(0, 0), FINISH]), "rtl")
    assert result["failures"] == 0
    assert result["unknowns"] == 0
    assert result["compared"] == 9986


def test_failures_and_unknowns():
    lines = [
        "FAIL 565100000 clk_fs = 0, the model has 1",
        "UNKNOWN 25100000 clk_fs = x",
        "UNKNOWN 35100000 clk_fs unknown between samples",
        SUMMARY.format(1, 2),
        FINISH,
    ]
    result = logic.parse("\n".join(lines), "gate")
    assert (result["failures"], result["unknowns"]) == (1, 2)


def test_reported_lines_are_capped():
    lines = [f"FAIL {index} high phase of 1 clocks" for index in range(logic.REPORTED)]
    result = logic.parse("\n".join([*lines, SUMMARY.format(500, 0), FINISH]), "rtl")
    assert result["failures"] == 500


@pytest.mark.parametrize("text", [
    FINISH,
    SUMMARY.format(0, 0) + "\n" + SUMMARY.format(0, 0),
    SUMMARY.format(0, 0) + "\nVCD info: dumpfile waves.vcd opened for output.",
    SUMMARY.format(1, 0),
    "FAIL 5 a failure\n" + SUMMARY.format(0, 0),
    "UNKNOWN 5 clk_fs = 1\n" + SUMMARY.format(0, 1),
])
def test_bad_logs_fail(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, "rtl")


def test_route_report_markers():
    report = """\
violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.5, 2.1 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 4.0, 2.0 ) - ( 4.5, 2.1 ) on Layer met2
"""
    assert len(flow.VIOLATION.findall(report)) == 2
    assert len(flow.VIOLATION.findall("")) == 0


def test_slack_lines():
    output = "[INFO ORD-0030] Using 1 thread(s).\nFLOW setup_slack_ns 3.9997\nFLOW hold_slack_ns -0.0123\n"
    assert dict(flow.FIGURE.findall(output)) == {"setup_slack_ns": "3.9997", "hold_slack_ns": "-0.0123"}
