"""Pole bench of the drawn high-Q biquad: extracted layout against its schematic at one corner."""

import cmath
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from belowband import design, measure

ROOT = Path(__file__).resolve().parent.parent
FS = 50e3
TONES = (1e3, 5.5e3)
AMPLITUDE = 0.08
# The section's start-up transient decays with about 0.27 ms, so the window
# starts after more than five time constants.
START, STOP = 1.5e-3, 3.5e-3
POLE_STEP = 0.005

DECK = """\
* pole bench, {label}
.include {header}
{netlist}
.include {root}/cells/clockgen.spice
.include {root}/cells/bias.spice

.param tclock={tclock} tedge=1n amp={amplitude}
.func ramp(t, ts, tr) {{t < ts ? 0 : (t < ts + tr ? 0.5 - 0.5*cos(pi*(t - ts)/tr) : 1)}}

vsup vdd 0 pwl(0 0 20u {{vdd}})
vrefsrc refsrc 0 {{vdd/2}}
rref refsrc vref 100
cref vref 0 10n
ibias vdd vbn 10u
xbias vbn 0 bias

* sample clock through 50 ohm, 1 ns edges
vclk clksrc 0 pwl(0 0 {{tedge}} {{vdd}} {{tclock/2}} {{vdd}} {{tclock/2 + tedge}} 0 {{tclock}} 0) r=0 td=25u
rclk clksrc clk_fs 50
xclock clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen

* two tones through the 1 kohm source, the next stage's 5 pF on vout
btone tone 0 v = vdd/2 + amp*ramp(time, 50u, 200u)*(sin(2*pi*{low}*time) + sin(2*pi*{high}*time))
rsource tone vin 1k
cload vout 0 5p
xdut vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd 0 biquad_highq

.tran 0.5u {stop}
.save v(tone) v(vout)

.control
set num_threads=1
set numdgt=12
run
wrdata out.txt v(tone) v(vout)
.endc
.end
"""


def write_deck(folder, label, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.format(label=label, header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT,
                       tclock=f"{1 / FS:.6g}", amplitude=AMPLITUDE, low=f"{TONES[0]:g}",
                       high=f"{TONES[1]:g}", stop=f"{STOP:g}")
    (folder / "deck.sp").write_text(text)


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    failed = any(line.lstrip().startswith("Error") for line in log.splitlines())
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.log")
    return folder / "out.txt"


def gains(path):
    """Complex gain from the source to vout at each tone, over whole periods."""
    wave = measure.read_waveform(path)
    time, tone = wave.vector(1)
    _, vout = wave.vector(2)
    source = measure.fit(time, tone, TONES, START, STOP, path)
    output = measure.fit(time, vout, TONES, START, STOP, path)
    result = {}
    for frequency in TONES:
        if source.amplitude(frequency) < measure.TONE_FLOOR:
            raise measure.MeasureError(f"no {frequency:g} Hz tone at the source", path)
        result[frequency] = output.phasor(frequency) / source.phasor(frequency)
    return result


def pole_phase(d1, d2, frequency, scale):
    """Phase (degrees) of 1/D(z) at a frequency, with the pole pair moved to scale times its frequency.

    The pair is mapped to its analog equivalent by the bilinear transform, scaled there at constant Q,
    and mapped back.
    """
    poles = np.roots([1.0, d1, d2])
    analog = 2 * FS * (poles - 1) / (poles + 1) * scale
    moved = (1 + analog / (2 * FS)) / (1 - analog / (2 * FS))
    z = cmath.exp(2j * math.pi * frequency / FS)
    denominator = np.prod([1 - pole / z for pole in moved])
    return -math.degrees(cmath.phase(denominator))


def section_response(network, frequency):
    """Sampled response of the built section to a continuous input, as the bench drives it.

    The input capacitor takes vin at the end of phase 1 and the feed-in capacitor follows it, so the
    source's phase-1 value leads its phase-2 value by half a period. The charge balance is the one
    design.solve writes, with b1b replaced by that source.
    """
    back = cmath.exp(-2j * math.pi * frequency / FS)
    source = {1: cmath.exp(-1j * math.pi * frequency / FS), 2: 1.0}
    otas = {"b2a": 1, "b2b": 2}
    index = {"b2a": 0, "b2b": 1}
    matrix = np.zeros((4, 4), complex)
    rhs = np.zeros(4, complex)

    def add(row, node, phase, weight):
        factor = back if phase == 0 else 1.0
        phase = 2 if phase == 0 else phase
        if node in index:
            matrix[row, 2 * index[node] + phase - 1] += weight * factor
        else:
            rhs[row] -= weight * factor * source[phase]

    for name, own in otas.items():
        for phase in (1, 2):
            row = 2 * index[name] + phase - 1
            previous = 0 if phase == 1 else 1
            for cap in network.group(name):
                if cap.kind in ("feedback", "unswitched"):
                    node = name if cap.kind == "feedback" else cap.source
                    add(row, node, phase, -cap.value)
                    add(row, node, previous, cap.value)
                elif phase == own and cap.kind == "direct":
                    add(row, cap.source, phase, -cap.value)
                elif phase == own and cap.kind == "sampled":
                    add(row, cap.source, previous, cap.value)
    return np.linalg.solve(matrix, rhs)[3]


def section_model():
    """Designed pole frequency (Hz), the built section's response and the phase slope per % of pole shift."""
    spec = design.read_spec(ROOT / "spec/filter.toml")
    _, _, _, d1, d2 = design.target_sections(spec).highq
    poles = np.roots([1.0, d1, d2])
    analog = 2 * FS * (poles - 1) / (poles + 1)
    pole_hz = abs(analog[0]) / (2 * math.pi)

    built = design.design(spec).built
    response = {frequency: section_response(built, frequency) for frequency in TONES}

    high = TONES[1]
    slope = (pole_phase(d1, d2, high, 1 + POLE_STEP) - pole_phase(d1, d2, high, 1 - POLE_STEP)) / (200 * POLE_STEP)
    return pole_hz, response, slope


def figures(extracted, schematic, model):
    """Figures of the bench from the two runs' gains."""
    pole_hz, response, slope = model
    low, high = TONES
    out = {}
    for name, run in (("extracted", extracted), ("schematic", schematic)):
        offset = math.degrees(cmath.phase(run[high] / response[high]))
        out[f"pole_hz_{name}"] = pole_hz * (1 + offset / slope / 100)
        out[f"gain_{name}_db"] = 20 * math.log10(abs(run[low]))
    shift = math.degrees(cmath.phase(extracted[high] / schematic[high]))
    out["error_pct"] = abs(shift / slope)
    out["gain_delta_db"] = out["gain_extracted_db"] - out["gain_schematic_db"]
    return out


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ["SIGNOFF_NETLIST"]
    schematic = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in ("biquad_highq", "ota_core", "tgate"))
    runs = {"extracted": f".include {netlist}", "schematic": schematic}
    for label, text in runs.items():
        write_deck(work / label, label, text)

    # The two runs are independent: run them side by side, one thread each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        paths = dict(zip(runs, pool.map(simulate, [work / label for label in runs])))

    result = figures(gains(paths["extracted"]), gains(paths["schematic"]), section_model())
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError, KeyError, OSError) as error:
        print(f"pole: {error}", file=sys.stderr)
        sys.exit(1)
