import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    sys.path.insert(0, str(BENCHES))
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow")

# a report and log of flow/time_corner.tcl on a routed prescaler at ss_n40C_1v60
REPORT = (CASES / "flow_timing_slow_cold.rpt").read_text()
LOG = "[INFO ORD-0030] Using 1 thread(s).\nFLOW setup_slack_ns 3.2744\nFLOW hold_slack_ns 0.6032\n"
CLEAN = {"setup_slack_ns": 3.2744, "hold_slack_ns": 0.6032, "slew_violations": 0, "capacitance_violations": 0,
         "fanout_violations": 0, "slew_checked_pins": 73, "capacitance_checked_pins": 25, "fanout_checked_pins": 28,
         "clk_fs_rise_ns": 2.704, "clk_fs_fall_ns": 2.249, "setup_warnings": 0, "unannotated_nets": 0}


def insert(report, section, lines):
    """The report with lines added at the start of a section."""
    marker = f"== {section}\n"
    assert marker in report
    return report.replace(marker, marker + lines)


def test_clean_corner():
    assert flow.parse_timing(REPORT, LOG, "slow_cold") == CLEAN


def test_infinite_slack_fails():
    # OpenSTA's worst slack with no constrained path
    log = LOG.replace("3.2744", f"{9.99e38:.4f}")
    with pytest.raises(flow.BenchError, match="no path was constrained"):
        flow.parse_timing(REPORT, log, "slow_cold")


@pytest.mark.parametrize("log", [
    "FLOW hold_slack_ns 0.6032\n",
    LOG.replace("3.2744", "inf"),
    "",
])
def test_absent_slack_fails(log):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(REPORT, log, "slow_cold")


@pytest.mark.parametrize("section", flow.SECTIONS)
def test_missing_section_fails(section):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(REPORT.replace(f"== {section}\n", ""), LOG, "slow_cold")


def test_report_with_no_path_fails():
    start = REPORT.index("== paths max\n")
    end = REPORT.index("== paths min\n")
    report = REPORT[:start] + "== paths max\nNo paths found.\n" + REPORT[end:]
    with pytest.raises(flow.BenchError, match="no path"):
        flow.parse_timing(report, LOG, "slow_cold")


def test_figure_must_match_the_report():
    with pytest.raises(flow.BenchError, match="worst path"):
        flow.parse_timing(REPORT, LOG.replace("3.2744", "4.2744"), "slow_cold")


def test_unannotated_net_counts():
    report = REPORT.replace("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n _20_/Q\n")
    assert flow.parse_timing(report, LOG, "slow_cold")["unannotated_nets"] == 1


def test_partly_unannotated_net_counts():
    report = REPORT.replace("Found 0 partially unannotated drivers.\n",
                            "Found 1 partially unannotated drivers.\n _25_/Q\n")
    assert flow.parse_timing(report, LOG, "slow_cold")["unannotated_nets"] == 1


def test_unannotated_list_must_match_its_count():
    report = REPORT.replace("Found 2 unannotated drivers.\n", "Found 1 unannotated drivers.\n")
    with pytest.raises(flow.BenchError):
        flow.parse_timing(report, LOG, "slow_cold")


def test_no_fanout_limit_fails():
    # the same routed prescaler timed without set_max_fanout: no pin checked for fanout
    report = (CASES / "flow_timing_no_fanout_limit.rpt").read_text()
    with pytest.raises(flow.BenchError, match="no pin was checked for max fanout"):
        flow.parse_timing(report, LOG, "slow_cold")


@pytest.mark.parametrize("kind", ["max slew", "max capacitance", "max fanout"])
def test_empty_limit_listing_fails(kind):
    sections = flow.split_sections(REPORT, "slow_cold")
    listing = sections["limits checked"]
    start = listing.index(kind)
    end = next((index for index in range(start + 1, len(listing)) if listing[index] in flow.LIMITS), len(listing))
    kept = listing[:start + 1] + [line for line in listing[start + 1:end] if "(MET)" not in line] + listing[end:]
    report = REPORT.replace("\n".join(listing), "\n".join(kept))
    with pytest.raises(flow.BenchError, match=f"no pin was checked for {kind}"):
        flow.parse_timing(report, LOG, "slow_cold")


def test_violators_must_agree_with_the_listing():
    line = "_12_/Y                                    2      3        (VIOLATED)\n"
    with pytest.raises(flow.BenchError, match="disagree"):
        flow.parse_timing(insert(REPORT, "limits", "max fanout\n" + line), LOG, "slow_cold")


def test_clk_fs_path_must_be_there():
    start = REPORT.index("== clk to clk_fs\n")
    end = REPORT.index("== check_setup\n")
    for edge in ("^", "v"):
        path = REPORT[start:end]
        report = REPORT[:start] + path.replace(f"{edge} clk_fs (out)", f"{edge} clk_fs_other (out)") + REPORT[end:]
        with pytest.raises(flow.BenchError, match="clk_fs path"):
            flow.parse_timing(report, LOG, "slow_cold")


def test_limit_violators_count():
    # as printed by report_check_types -violators on a routed prescaler
    lines = """\
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
clkbuf_0_clk/A                          1.50    1.50   -0.00 (VIOLATED)
input2/A                                1.50    1.50   -0.00 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
_12_/Y                                    2      3        (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
output4/X                               0.00    0.04   -0.03 (VIOLATED)
"""
    report = insert(insert(REPORT, "limits", lines), "limits checked", lines)
    figures = flow.parse_timing(report, LOG, "slow_cold")
    assert (figures["slew_violations"], figures["fanout_violations"], figures["capacitance_violations"]) == (2, 1, 1)
    assert figures["fanout_checked_pins"] == CLEAN["fanout_checked_pins"] + 1


def test_unparsed_limit_line_fails():
    with pytest.raises(flow.BenchError, match="unparsed"):
        flow.parse_timing(insert(REPORT, "limits", "max transition checks skipped\n"), LOG, "slow_cold")


def test_setup_warnings_count():
    lines = """\
Warning: There are 2 input ports missing set_input_delay.
  range
  rst_n
Warning: There are 2 unconstrained endpoints.
  clk_fs
  _26_/D
"""
    assert flow.parse_timing(insert(REPORT, "check_setup", lines), LOG, "slow_cold")["setup_warnings"] == 2


def test_one_antenna_violation_counts_one():
    # one net of check_antennas' report with its rules made strict
    report = (CASES / "flow_antenna_one.rpt").read_text()
    log = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"
    assert flow.count_antennas(report, log, "antennas") == 1


def test_no_antenna_violation():
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.count_antennas("", log, "antennas") == 0


@pytest.mark.parametrize("report, log", [
    ("", "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n"),
    ((CASES / "flow_antenna_one.rpt").read_text(),
     "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    ("", "[INFO ORD-0030] Using 1 thread(s).\n"),
])
def test_bad_antenna_results_fail(report, log):
    with pytest.raises(flow.BenchError):
        flow.count_antennas(report, log, "antennas")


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
