"""Agreement bench: the whole filter on transistors against the model's held output, through the same fit."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from belowband import clocks, design, measure, model  # noqa: E402

# 0.6 Vpp at 10 kHz and 0.2 Vpp at 4 kHz, 0.8 Vpp together
STOP_TONE, PASS_TONE = (0.3, 10e3), (0.1, 4e3)
TONE_START = 100e-6
START, STOP = 3e-3, 4e-3

DECK = """\
* agreement: whole filter, range A, 10 kHz stopband tone with a 4 kHz passband tone
.include {header}
.include {netlist}
.param range_b=0 amp={stop_amp} freq={stop_freq} amp_pass={pass_amp} freq_pass={pass_freq} tone_start={tone_start} tone_ramp=500u
{fixture}

vsup vdd 0 pwl(0 0 20u {{vdd}})
btone tone 0 v = vdd/2 + ramp(time, tone_start, tone_ramp)*(amp*sin(2*pi*freq*(time - tone_start)) + amp_pass*sin(2*pi*freq_pass*(time - tone_start)))

.tran 0.5u {stop}
.save v(tone) v(vout) v(xdut.clk_fs) v(rst_n) v(range) v(vdd)

.control
set num_threads=1
* as in the tone benches: keep trtol at 7 in a deck with XSPICE devices
set xtrtol=7
set numdgt=12
run
wrdata vout.txt v(tone) v(vout)
wrdata clocks.txt v(xdut.clk_fs) v(rst_n) v(range) v(vdd)
.endc
.end
"""


def fixture():
    """The tone benches' fixture, its includes made absolute and $ROOT filled in, as signoff does for a deck."""
    folder = ROOT / "benches"
    lines = []
    for line in (folder / "filter_fixture.inc").read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = (folder / match.group(1)).resolve()
        text = path.read_text()
        if "$ROOT" in text:
            lines.append(text.replace("$ROOT", str(ROOT)))
        else:
            lines.append(f".include {path}")
    return "\n".join(lines)


def transistor_run(work):
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       stop_amp=STOP_TONE[0], stop_freq=f"{STOP_TONE[1]:g}", pass_amp=PASS_TONE[0],
                       pass_freq=f"{PASS_TONE[1]:g}", tone_start=f"{TONE_START:g}", fixture=fixture(),
                       stop=f"{STOP * 1e3:g}m")
    model_bench.simulate(work, deck)
    return work / "vout.txt"


def fitted(path, drift=False):
    """Gains at both tones from a waveform file, through the tone benches' fit, and with drift
    their change from the millisecond before."""
    figures = ["gain_db", "ref_gain_db"]
    found = measure.measure(path, STOP_TONE[1], START, STOP, figures, tone_column=1, out_column=2,
                            ref=PASS_TONE[1], drift=figures if drift else ())
    return found


def write_waveform(path, time, tone, vout):
    with open(path, "w") as stream:
        for row in zip(time, tone, time, vout):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))

    # transistor run and block runs side by side, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(transistor_run, work / "whole")
        blocks = pool.submit(model_bench.run_blocks, work / "blocks", 1)
        vout_file, blocks = whole.result(), blocks.result()

    time, levels = clocks.read_levels(work / "whole" / "clocks.txt")
    faults, notes = clocks.count_faults(time, levels)
    for note in notes:
        print(f"agreement: {note}", file=sys.stderr)
    run = fitted(vout_file, drift=True)
    run_10k, run_4k = run["gain_db"], run["ref_gain_db"]

    # the model as built, and the capacitor tool's network with ideal blocks
    spec = design.read_spec(ROOT / "spec/filter.toml")
    vdd = float(os.environ["SIGNOFF_VDD"])
    ideal = model.Model(model.circuit_from_network(design.design(spec).built, design.unit_farads(spec)),
                        model.ideal_blocks(spec), spec["fs_hz"])
    gains = {}
    for name, found in (("model", model.build(spec, blocks, os.environ["SIGNOFF_NETLIST"])), ("ideal", ideal)):
        time, tone, vout = found.held_waveform([STOP_TONE, PASS_TONE], START - (STOP - START), STOP,
                                               tone_start=TONE_START)
        write_waveform(work / f"{name}_vout.txt", time, tone + vdd / 2, vout + vdd / 2)
        result = fitted(work / f"{name}_vout.txt")
        gains[name] = result["gain_db"], result["ref_gain_db"]
    (model_10k, model_4k), (ideal_10k, ideal_4k) = gains["model"], gains["ideal"]

    figures = {"delta_db": abs(model_10k - run_10k), "delta_4k_db": abs(model_4k - run_4k),
               "ideal_delta_db": abs(ideal_10k - run_10k), "ideal_delta_4k_db": abs(ideal_4k - run_4k),
               "model_gain_10k_db": model_10k, "run_gain_10k_db": run_10k, "ideal_gain_10k_db": ideal_10k,
               "model_gain_4k_db": model_4k, "run_gain_4k_db": run_4k, "ideal_gain_4k_db": ideal_4k,
               "run_drift_10k_db": run["gain_drift_db"], "run_drift_4k_db": run["ref_gain_drift_db"],
               "clock_faults": faults}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model_bench.BenchError, model.ModelError, measure.MeasureError, clocks.ClockError,
            design.SpecError, KeyError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
