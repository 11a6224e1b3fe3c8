"""Flow bench: the prescaler through the stock ORFS flow for sky130hd, then timed at the slow and fast corners."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 20
FIGURE = re.compile(r"FLOW (setup_slack_ns|hold_slack_ns) (-?\d+\.\d+)")
VIOLATION = re.compile(r"^\s*violation type:", re.M)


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

    # The flow runs from the run folder, and WORK_HOME keeps all it writes there.
    env = dict(os.environ, PROJECT_ROOT=str(ROOT), PDK_ROOT=str(PDK_ROOT), FLOW_HOME=str(FLOW_HOME),
               WORK_HOME=str(folder), NUM_CORES=str(args.cores))
    start = time.monotonic()
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", "finish"],
        folder, folder / "flow.log", env, FLOW_MINUTES)
    results = folder / "results/sky130hd/prescaler/base"
    reports = folder / "reports/sky130hd/prescaler/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")

    figures = []
    for corner, lib in CORNERS.items():
        corner_env = dict(env, RESULTS_DIR=str(results), CORNER_LIB=str(lib), SDC=str(ROOT / "flow/prescaler.sdc"),
                          REPORT=str(folder / f"timing_{corner}.rpt"))
        output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow/time_corner.tcl")],
                     folder, folder / f"timing_{corner}.log", corner_env, 5)
        found = dict(FIGURE.findall(output))
        if set(found) != {"setup_slack_ns", "hold_slack_ns"}:
            raise BenchError(f"no slack in {folder / f'timing_{corner}.log'}")
        figures.append((corner, found))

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

    print(f"flow: {time.monotonic() - start:.0f} s, {folder}")
    for corner, found in figures:
        print(f"{corner} ({CORNERS[corner].stem}, 5 % derate):")
        print(f"setup_slack_ns = {found['setup_slack_ns']}")
        print(f"hold_slack_ns = {found['hold_slack_ns']}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
