"""Flow bench: the prescaler's netlist through the stock ORFS flow for sky130hd, timed at three corners, and the
self-checking testbench on the routed netlist with each corner's delays."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
NETLIST = ROOT / "build/prescaler.v"
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "slow_cold": KIT_LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 20
FIGURE = re.compile(r"FLOW (setup_slack_ns|hold_slack_ns) (-?\d+\.\d+)")
VIOLATION = re.compile(r"^\s*violation type:", re.M)

# A slack this large means that no path was constrained: OpenSTA's infinite
# slack prints as 9.99e38 ns.
MAX_SLACK_NS = 1e6
# The report prints slacks to 1 ps, the figure to 0.1 ps.
SLACK_AGREEMENT_NS = 0.0015

# sections of the timing report written by flow/time_corner.tcl, in order
SECTIONS = ("paths max", "paths min", "limits", "limits checked", "clk to clk_fs", "check_setup", "parasitics",
            "unconnected outputs", "end")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)")
LIMITS = {"max slew": "slew_violations", "max capacitance": "capacitance_violations",
          "max fanout": "fanout_violations"}
LIMIT_HEADER = re.compile(r"Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack")
VIOLATOR = re.compile(r"\S+\s+.*\(VIOLATED\)")
CHECKED = re.compile(r"\S+\s+.*\((MET|VIOLATED)\)")
ARRIVAL = re.compile(r"\s*(-?\d+\.\d+)\s+data arrival time")
CLK_FS_EDGE = re.compile(r"\s*(?:-?\d+\.\d+\s+){2}([v^]) clk_fs \(out\)")
DRIVERS = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers?\.")
ANTENNA = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.")


class BenchError(Exception):
    pass


def run(command, cwd, log, env, minutes):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT,
                                    text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {minutes} minutes (log: {log})")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log: {log})")
    return Path(log).read_text()


def split_sections(text, label):
    """The report's sections by name; a missing, repeated or unknown section fails."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:]
            if current not in SECTIONS or current in found:
                raise BenchError(f"{label}: unexpected section {current!r}")
            found[current] = []
        elif current is None:
            if line.strip():
                raise BenchError(f"{label}: text before the first section: {line!r}")
        else:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise BenchError(f"{label}: no section {', '.join(missing)}")
    return found


def worst_slack(lines, label):
    slacks = [float(match[1]) for line in lines if (match := SLACK.fullmatch(line))]
    if not slacks:
        raise BenchError(f"{label}: the report holds no path")
    return min(slacks)


def count_limits(lines, label, row=VIOLATOR):
    counts = dict.fromkeys(LIMITS.values(), 0)
    current = None
    for line in lines:
        stripped = line.strip()
        if stripped in LIMITS:
            current = LIMITS[stripped]
        elif not stripped or re.fullmatch(r"-+", stripped) or LIMIT_HEADER.fullmatch(stripped):
            continue
        elif current and row.fullmatch(stripped):
            counts[current] += 1
        else:
            raise BenchError(f"{label}: unparsed line in the limits: {line!r}")
    return counts


def count_checked(lines, violators, label):
    """Pins checked against each limit. A kind that checked no pin has no
    limit set, and its violation count would read 0 whatever the netlist."""
    checked = count_limits(lines, f"{label} limits checked", CHECKED)
    failed = count_limits([line for line in lines if "(MET)" not in line], f"{label} limits checked")
    if failed != violators:
        raise BenchError(f"{label}: the violators {violators} disagree with the full listing {failed}")
    figures = {}
    for kind, name in LIMITS.items():
        pins = checked[name]
        if pins == 0:
            raise BenchError(f"{label}: no pin was checked for {kind}")
        figures[name.replace("_violations", "_checked_pins")] = pins
    return figures


def clk_fs_delays(lines, label):
    """Latest clk to clk_fs arrival of each clk_fs edge, from a rising clk at 0."""
    delays = {}
    edge = None
    for line in lines:
        if match := CLK_FS_EDGE.fullmatch(line):
            edge = "rise" if match[1] == "^" else "fall"
        elif (match := ARRIVAL.fullmatch(line)) and edge:
            if f"clk_fs_{edge}_ns" in delays:
                raise BenchError(f"{label}: two clk_fs {edge} paths")
            delays[f"clk_fs_{edge}_ns"] = float(match[1])
            edge = None
    if set(delays) != {"clk_fs_rise_ns", "clk_fs_fall_ns"}:
        raise BenchError(f"{label}: no clk to clk_fs path for each edge")
    if not lines or "clock clk (rise edge)" not in "\n".join(lines):
        raise BenchError(f"{label}: the clk_fs paths do not start at a rising clk")
    return delays


def count_setup_warnings(lines, label):
    warnings = 0
    for line in lines:
        if line.startswith("Warning: "):
            warnings += 1
        elif line.strip() and not (warnings and line.startswith(" ")):
            raise BenchError(f"{label}: unparsed line in check_setup: {line!r}")
    return warnings


def count_unannotated(lines, unconnected, label):
    """Drivers whose net the SPEF did not annotate, wholly or partly. A cell
    output that drives no net has nothing to annotate and is not counted."""
    lists = {}
    current = None
    for line in lines:
        if match := DRIVERS.fullmatch(line.strip()):
            current = match[2]
            if current in lists:
                raise BenchError(f"{label}: two counts of {current} drivers")
            lists[current] = (int(match[1]), [])
        elif line.startswith(" ") and line.strip() and current:
            lists[current][1].append(line.strip())
        elif line.strip():
            raise BenchError(f"{label}: unparsed line in the parasitic annotation: {line!r}")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in lists:
            raise BenchError(f"{label}: no count of {kind} drivers")
        count, names = lists[kind]
        if count != len(names):
            raise BenchError(f"{label}: {count} {kind} drivers, {len(names)} listed")
    floating = {line.strip() for line in unconnected if line.strip()}
    unannotated = [name for name in lists["unannotated"][1] if name not in floating]
    return len(unannotated) + lists["partially unannotated"][0]


def parse_timing(report, log, label):
    """Figures of one corner from flow/time_corner.tcl's report and log."""
    sections = split_sections(report, label)
    found = dict(FIGURE.findall(log))
    if set(found) != {"setup_slack_ns", "hold_slack_ns"}:
        raise BenchError(f"{label}: no slack in the log")
    figures = {}
    for name, section in (("setup_slack_ns", "paths max"), ("hold_slack_ns", "paths min")):
        slack = float(found[name])
        if abs(slack) >= MAX_SLACK_NS:
            raise BenchError(f"{label}: {name} is {found[name]}, so no path was constrained")
        worst = worst_slack(sections[section], f"{label} {section}")
        if abs(worst - slack) > SLACK_AGREEMENT_NS:
            raise BenchError(f"{label}: {name} is {slack} ns, the report's worst path {worst} ns")
        figures[name] = slack
    violators = count_limits(sections["limits"], label)
    figures.update(violators)
    figures.update(count_checked(sections["limits checked"], violators, label))
    figures.update(clk_fs_delays(sections["clk to clk_fs"], label))
    figures["setup_warnings"] = count_setup_warnings(sections["check_setup"], label)
    figures["unannotated_nets"] = count_unannotated(sections["parasitics"], sections["unconnected outputs"], label)
    if any(line.strip() for line in sections["end"]):
        raise BenchError(f"{label}: text after the last section")
    return figures


def count_antennas(report, log, label):
    """Nets that break an antenna rule: the checker's count, which its report must agree with."""
    counts = {kind: int(number) for _, number, kind in ANTENNA.findall(log)}
    if set(counts) != {"net", "pin"}:
        raise BenchError(f"{label}: no antenna counts in the log")
    listed = len(re.findall(r"^Net: \S+", report, re.M))
    if listed != counts["net"]:
        raise BenchError(f"{label}: {counts['net']} antenna net violations, {listed} in the report")
    if counts["pin"] < counts["net"]:
        raise BenchError(f"{label}: fewer antenna pin violations than net violations")
    return counts["net"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")))
    parser.add_argument("--cores", type=int, default=1)
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if not (FLOW_HOME / "Makefile").is_file():
        raise BenchError(f"no ORFS flow at {FLOW_HOME}")
    for lib in CORNERS.values():
        if not lib.is_file():
            raise BenchError(f"Liberty {lib} is missing")
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing (make prescaler)")

    # The flow must route the netlist of the RTL as it stands.
    stale = 0
    fresh = logic.synthesise(folder)
    if logic.netlist_body(NETLIST) != logic.netlist_body(fresh):
        print("stale: build/prescaler.v is not the synthesis of rtl/prescaler.sv (make prescaler)")
        stale = 1

    # The flow runs from the run folder, and WORK_HOME keeps all it writes there.
    env = dict(os.environ, PROJECT_ROOT=str(ROOT), PDK_ROOT=str(PDK_ROOT), FLOW_HOME=str(FLOW_HOME),
               WORK_HOME=str(folder), NUM_CORES=str(args.cores))
    start = time.monotonic()
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", "finish"],
        folder, folder / "flow.log", env, FLOW_MINUTES)
    results = folder / "results/sky130hd/prescaler/base"
    reports = folder / "reports/sky130hd/prescaler/base"
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.spef", "6_final.v"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")
    if (results / "1_2_yosys.v").read_text() != NETLIST.read_text():
        raise BenchError("the flow did not take build/prescaler.v as its netlist (SYNTH_NETLIST_FILES)")
    flow_seconds = time.monotonic() - start

    # timing, limits, setup and parasitics at each corner
    corners = {}
    for corner, lib in CORNERS.items():
        report = folder / f"timing_{corner}.rpt"
        corner_env = dict(env, RESULTS_DIR=str(results), CORNER_LIB=str(lib), SDC=str(ROOT / "flow/prescaler.sdc"),
                          REPORT=str(report), SDF=str(folder / f"routed_{corner}_raw.sdf"))
        output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/time_corner.tcl")],
                     folder, folder / f"timing_{corner}.log", corner_env, 5)
        if not report.is_file():
            raise BenchError(f"no timing report at {corner}")
        corners[corner] = parse_timing(report.read_text(), output, f"timing_{corner}")

    # antennas
    antenna_report = folder / "antennas.rpt"
    output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/check_antennas.tcl")],
                 folder, folder / "antennas.log", dict(env, RESULTS_DIR=str(results), REPORT=str(antenna_report)), 5)
    antennas = count_antennas(antenna_report.read_text() if antenna_report.is_file() else "", output, "antennas")

    # route DRC markers of the routed design, from the report and the router's metric
    drc = reports / "5_route_drc.rpt"
    metrics = folder / "logs/sky130hd/prescaler/base/5_2_route.json"
    if not drc.is_file() or not metrics.is_file():
        raise BenchError("the flow left no route DRC report or no route metrics")
    markers = len(VIOLATION.findall(drc.read_text()))
    errors = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(errors, int):
        raise BenchError(f"no detailedroute__route__drc_errors in {metrics}")
    violations = max(markers, errors)

    # the self-checking testbench on the routed netlist, with each corner's SDF
    gate = folder / "prescaler_routed.v"
    gate.write_text("`timescale 1ns / 1ps\n" + (results / "6_final.v").read_text())
    kit = [logic.KIT_VERILOG / "primitives.v", logic.KIT_VERILOG / "sky130_fd_sc_hd.v"]
    routed = {}
    for corner in CORNERS:
        label = f"routed_{corner}"
        sdf = folder / f"{label}.sdf"
        raw = folder / f"{label}_raw.sdf"
        if not raw.is_file():
            raise BenchError(f"no SDF at {corner}")
        sdf.write_text(logic.sdf_for_icarus(raw.read_text()))
        try:
            routed[corner] = logic.simulate(folder, label,
                                            [*kit, gate, *logic.TESTBENCH, logic.annotation(folder, label, sdf)],
                                            ["-gspecify", "-ginterconnect"], ("prescaler_tb", "sdf_annotation"))
            logic.check_delays(routed[corner], label)
        except logic.BenchError as error:
            raise BenchError(str(error))

    print(f"flow: {flow_seconds:.0f} s, {folder}")
    for corner, figures in corners.items():
        print(f"{corner} ({CORNERS[corner].stem}, 5 % derate):")
        for name, value in figures.items():
            if name.startswith("clk_fs_"):
                name = f"{name}_{CORNERS[corner].stem.removeprefix('sky130_fd_sc_hd__')}"
            print(f"{name} = {value}")
    print(f"violations = {violations}")
    print(f"antenna_violations = {antennas}")
    for corner, result in routed.items():
        print(f"routed testbench at {corner}: {result['failures']} failed checks "
              f"({result['near_failures']} of them with inputs near clock edges), {result['unknowns']} unknown cycles, "
              f"{result['compared']} clocks compared, clk to clk_fs {result['delay_ps']} ps at least")
        print(logic.describe_powerup(f"routed testbench at {corner}", result["powerup"]))
    print(f"routed_failures = {stale + sum(result['failures'] for result in routed.values())}")
    print(f"routed_unknowns = {sum(result['unknowns'] for result in routed.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic.BenchError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
