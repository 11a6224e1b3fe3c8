"""Logic bench: the prescaler's self-checking testbench in Icarus, on the RTL and on the gate-level netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TESTBENCH = [ROOT / "rtl/prescaler_tb.sv", ROOT / "rtl/prescaler_ref.sv"]
RUN_MINUTES = 5
REPORTED = 20

SUMMARY = re.compile(
    r"SUMMARY failures=(\d+) unknowns=(\d+) compared=(\d+) periods_a=(\d+) periods_b=(\d+) "
    r"resets=(\d+) range_changes=(\d+)"
)
FAIL = re.compile(r"FAIL \d+ \S.*")
UNKNOWN = re.compile(r"UNKNOWN \d+ clk_fs (= [xz]|unknown between samples)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")


class BenchError(Exception):
    pass


def run(command, cwd, log, minutes=RUN_MINUTES):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {minutes} minutes (log: {log})")
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log: {log})")
    return result.stdout


def synthesise(folder):
    """Synthesise rtl/prescaler.sv with the project's own Yosys script, into the run folder."""
    work = folder / "synth"
    (work / "rtl").mkdir(parents=True, exist_ok=True)
    (work / "build").mkdir(exist_ok=True)
    shutil.copy(ROOT / "rtl/prescaler.sv", work / "rtl/prescaler.sv")
    run(["yosys", "-q", "-s", str(ROOT / "scripts/synth_prescaler.ys")], work, folder / "synth.log")
    return work / "build/prescaler.v"


def netlist_body(path):
    # the first line names the Yosys build
    return path.read_text().split("\n", 1)[1]


def parse(text, label):
    """Read one testbench log strictly: every line must be known, and the summary must agree with it."""
    summary = None
    fails = unknown_lines = 0
    for line in text.splitlines():
        if match := SUMMARY.fullmatch(line):
            if summary is not None:
                raise BenchError(f"{label}: two summary lines")
            summary = [int(value) for value in match.groups()]
        elif FAIL.fullmatch(line):
            fails += 1
        elif UNKNOWN.fullmatch(line):
            unknown_lines += 1
        elif not FINISH.fullmatch(line):
            raise BenchError(f"{label}: unparsed line: {line!r}")
    if summary is None:
        raise BenchError(f"{label}: no summary line")
    failures, unknowns = summary[:2]
    if fails != min(failures, REPORTED) or unknown_lines != min(unknowns, REPORTED):
        raise BenchError(f"{label}: the summary does not match the reported lines")
    return dict(zip(("failures", "unknowns", "compared", "periods_a", "periods_b", "resets", "range_changes"), summary))


def simulate(folder, label, sources, defines=()):
    program = folder / f"{label}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", "prescaler_tb", "-o", str(program), *map(str, sources)],
        folder, folder / f"{label}_compile.log")
    output = run(["vvp", "-n", str(program)], folder, folder / f"{label}.log")
    return parse(output, label)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for model in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (KIT_VERILOG / model).is_file():
            raise BenchError(f"kit model {KIT_VERILOG / model} is missing")

    netlist = synthesise(folder)

    # The whole-filter runs use build/prescaler.v, so it must be the netlist
    # of the RTL that is tested here.
    extra_failures = 0
    committed = ROOT / "build/prescaler.v"
    if not committed.is_file():
        print("stale: build/prescaler.v is missing (make prescaler)")
        extra_failures += 1
    elif netlist_body(committed) != netlist_body(netlist):
        print("stale: build/prescaler.v is not the synthesis of rtl/prescaler.sv (make prescaler)")
        extra_failures += 1

    # Yosys writes no timescale, so the netlist gets the kit's.
    gate = folder / "prescaler_gate.v"
    gate.write_text("`timescale 1ns / 1ps\n" + netlist.read_text())

    # The testbench goes first, so its timescale also covers the RTL.
    results = {
        "rtl": simulate(folder, "rtl", [*TESTBENCH, ROOT / "rtl/prescaler.sv"]),
        "gate": simulate(folder, "gate",
                         [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", gate, *TESTBENCH],
                         ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]),
    }

    for label, result in results.items():
        print(f"{label}: {result['failures']} failed checks, {result['unknowns']} unknown cycles, "
              f"{result['compared']} clocks compared, {result['periods_a']} range A and "
              f"{result['periods_b']} range B periods, {result['resets']} resets, "
              f"{result['range_changes']} range changes")
    print(f"failures = {extra_failures + sum(result['failures'] for result in results.values())}")
    print(f"unknowns = {sum(result['unknowns'] for result in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
