"""Logic bench: the prescaler's self-checking testbench in Icarus, on the RTL and on the gate-level netlist, without and with cell delays."""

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
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TESTBENCH = [ROOT / "rtl/prescaler_tb.sv", ROOT / "rtl/prescaler_ref.sv"]
RUN_MINUTES = 5
REPORTED = 20

# cell delays for the gate-level runs with SDF, from the kit's slowest and fastest Liberty
DELAY_CORNERS = {
    "gate_slow": KIT_LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "gate_fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# A run with SDF whose shortest clk to clk_fs delay is below this did not
# take the delays (the kit's dfxtp_1 alone gives 0.26 ns at ff_n40C_1v95).
MIN_DELAY_PS = 100

FIELDS = ("failures", "unknowns", "compared", "periods_a", "periods_b", "resets", "range_changes",
          "near_trials", "near_failures", "delay_ps")
SUMMARY = re.compile("SUMMARY " + " ".join(rf"{field}=(-?\d+)" for field in FIELDS))
FAIL = re.compile(r"FAIL \d+ \S.*")
UNKNOWN = re.compile(r"UNKNOWN \d+ clk_fs (= [xz]|unknown between samples)")
POWERUP = re.compile(r"POWERUP held=(\d+) unknown=(\d+) rises=(\d+) irregular=(\d+) first_rise=(\d+)")
POWERUP_FIELDS = ("unknown", "rises", "irregular", "first_rise")
# shortest power-up hold of rst_n, in rising clk edges, as in rtl/prescaler_tb.sv
MIN_HOLD = 2
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")


class BenchError(Exception):
    pass


def run(command, cwd, log, minutes=RUN_MINUTES, errors=False):
    """Run a tool; with errors, its standard error is returned after its output, to be parsed as well."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {minutes} minutes (log: {log})")
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log: {log})")
    return result.stdout + result.stderr if errors else result.stdout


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
    """Read one testbench log strictly: every line must be known, and the summary must agree with it.

    The testbench reports the first REPORTED failures in its near-edge section
    and the first REPORTED outside it.
    """
    summary = None
    fails = unknown_lines = 0
    powerup = {}
    for line in text.splitlines():
        if match := POWERUP.fullmatch(line):
            held = int(match[1])
            if held in powerup:
                raise BenchError(f"{label}: two power-up lines for a hold of {held}")
            powerup[held] = dict(zip(POWERUP_FIELDS, map(int, match.groups()[1:])))
        elif match := SUMMARY.fullmatch(line):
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
    if set(powerup) != {MIN_HOLD - 1, MIN_HOLD}:
        raise BenchError(f"{label}: power-up holds {sorted(powerup)}, expected {MIN_HOLD - 1} and {MIN_HOLD}")
    result = dict(zip(FIELDS, summary))
    result["powerup"] = powerup
    near, failures = result["near_failures"], result["failures"]
    if near > failures or fails != min(failures - near, REPORTED) + min(near, REPORTED) \
            or unknown_lines != min(result["unknowns"], REPORTED):
        raise BenchError(f"{label}: the summary does not match the reported lines")
    return result


def sdf_for_icarus(text):
    """The SDF that OpenSTA writes, made readable for Icarus's $sdf_annotate.

    Icarus takes the typical of every triple, and the header's triples have
    none. It ignores timing checks and prints a warning for each, so they go.
    A file with no IOPATH is refused, because it would leave every delay at zero.
    """
    if "(IOPATH " not in text:
        raise BenchError("the SDF holds no cell delay")
    text = re.sub(r"\n\s*\(TIMINGCHECK\n(?:\s+\(.*\)\n)*?\s*\)(?=\n)", "", text)
    if "TIMINGCHECK" in text:
        raise BenchError("a TIMINGCHECK block of the SDF was not understood")
    return re.sub(r"\((\w+) (-?[\d.]+)::(-?[\d.]+)\)", r"(\1 \2:\2:\3)", text)


def write_sdf(folder, label, netlist, lib):
    """Cell delays of the unplaced netlist at one Liberty corner, written by OpenSTA.

    The clear arcs of the reset flops are left out of OpenSTA's timing unless
    enabled, and with them off it writes a zero delay for RESET_B to Q.
    """
    script = folder / f"{label}_sdf.tcl"
    raw = folder / f"{label}_raw.sdf"
    script.write_text(
        "set sta_preset_clear_arcs_enabled 1\n"
        f"read_liberty {lib}\n"
        f"read_verilog {netlist}\n"
        "link_design prescaler\n"
        f"read_sdc {ROOT / 'flow/prescaler.sdc'}\n"
        f"write_sdf -include_typ -digits 4 {raw}\n")
    run(["sta", "-no_init", "-exit", str(script)], folder, folder / f"{label}_sdf.log")
    if not raw.is_file():
        raise BenchError(f"OpenSTA wrote no SDF (log: {folder / f'{label}_sdf.log'})")
    sdf = folder / f"{label}.sdf"
    sdf.write_text(sdf_for_icarus(raw.read_text()))
    return sdf


def annotation(folder, label, sdf):
    """A second top module that annotates the testbench's prescalers with the SDF."""
    path = folder / f"{label}_annotate.v"
    path.write_text("`timescale 1ns / 1ps\n"
                    "module sdf_annotation;\n"
                    + "".join(f"  initial $sdf_annotate(\"{sdf}\", prescaler_tb.{instance});\n"
                              for instance in ("dut", "hold_short", "hold_min"))
                    + "endmodule\n")
    return path


def describe_powerup(label, powerup):
    return f"{label}: " + ", ".join(
        f"power-up hold of {held} clk edges: clk_fs unknown on {figures['unknown']} clocks, "
        f"{figures['rises']} rises from clock {figures['first_rise']}, {figures['irregular']} missed toggles"
        for held, figures in sorted(powerup.items()))


def check_delays(result, label):
    """A run with SDF must show the cell delays on clk_fs."""
    if result["delay_ps"] < MIN_DELAY_PS:
        raise BenchError(f"{label}: clk_fs follows clk by {result['delay_ps']} ps at least, "
                         f"so the SDF delays did not act")


def simulate(folder, label, sources, options=(), tops=("prescaler_tb",)):
    program = folder / f"{label}.vvp"
    run(["iverilog", "-g2012", *options, *(f"-s{top}" for top in tops), "-o", str(program), *map(str, sources)],
        folder, folder / f"{label}_compile.log")
    output = run(["vvp", "-n", str(program)], folder, folder / f"{label}.log", errors=True)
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
    for lib in DELAY_CORNERS.values():
        if not lib.is_file():
            raise BenchError(f"Liberty {lib} is missing")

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
    # The gate run has the functional models of the whole-filter runs. The
    # runs with SDF have the kit's timing models, whose specify paths take the
    # delays; Icarus ignores their timing checks.
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    results = {
        "rtl": simulate(folder, "rtl", [*TESTBENCH, ROOT / "rtl/prescaler.sv"]),
        "gate": simulate(folder, "gate", [*kit, gate, *TESTBENCH], ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]),
    }
    for label, lib in DELAY_CORNERS.items():
        sdf = write_sdf(folder, label, netlist, lib)
        results[label] = simulate(folder, label, [*kit, gate, *TESTBENCH, annotation(folder, label, sdf)],
                                  ["-gspecify", "-ginterconnect"], ("prescaler_tb", "sdf_annotation"))
        check_delays(results[label], label)

    for label, result in results.items():
        print(f"{label}: {result['failures']} failed checks ({result['near_failures']} of them with inputs "
              f"near clock edges), {result['unknowns']} unknown cycles, {result['compared']} clocks compared, "
              f"{result['periods_a']} range A and {result['periods_b']} range B periods, {result['resets']} resets, "
              f"{result['range_changes']} range changes, {result['near_trials']} trials near clock edges, "
              f"clk to clk_fs {result['delay_ps']} ps at least")
        print(describe_powerup(label, result["powerup"]))
    print(f"failures = {extra_failures + sum(result['failures'] for result in results.values())}")
    print(f"unknowns = {sum(result['unknowns'] for result in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
