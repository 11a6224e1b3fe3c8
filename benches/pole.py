"""Pole bench of one filter section: extracted layout against its schematic at one corner."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from belowband import clocks, design, measure

ROOT = Path(__file__).resolve().parent.parent
FS = 50e3
WINDOW = 2e-3
RAMP_START, RAMP_TIME = 50e-6, 200e-6

# Each tone's source amplitude is set so that the tones add up to this peak at
# the busiest OTA output of the section, well inside the OTA's linear swing.
OUTPUT_PEAK = 0.3

# The charge on the output island is frozen when p2e falls. Both the source and
# vout are read this long before that edge, clear of the switching step.
SAMPLE_LEAD = 20e-9

# A fit whose residual (rms of the relative error over the tones, real and
# imaginary parts) exceeds this does not describe the section.
FIT_RESIDUAL = 0.02

# The section takes its source at the end of phase 1 and of phase 2, half a
# period apart, so its numerator is a polynomial in z^-1/2. Degree 4 holds
# every designed section exactly, and the fit takes its coefficients from the
# runs rather than from the design.
NUMERATOR_DEGREE = 4

# clocks, supply and bias as aggressors on the quiet nets
CLOCK_AGGRESSORS = ("p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb", "vdd", "vbn")

GROUNDS = {"0", "gnd", "vss"}


@dataclass(frozen=True)
class Section:
    otas: tuple
    output: str
    source: str
    tones: tuple
    start: float
    quiet: tuple
    swinging: tuple


# The 1 kHz tone gives the gain rows and the others straddle the pole. Every
# tone is a multiple of 500 Hz, so the 2 ms window holds whole periods of each,
# and none is the second or third harmonic of another. Six tones give twelve
# equations for the seven unknowns of the fit.
# The start-up transient must decay into the run's numerical floor (about
# 50 uV) before the window starts, which takes nine time constants of the
# slowest pole (2.75 ms in the high-Q section). The quiet nets are the virtual
# grounds and top plates, which the coupling figure sets against the swinging ones.
SECTIONS = {
    "section1": Section(("s1a", "s1b"), "s1a", "vin", (1e3, 2.5e3, 3.5e3, 5.5e3, 8.5e3, 12.5e3), 1.0e-3,
                        ("vga", "vgb", "ta", "tb"),
                        ("vin", "vout", "mem", "bain", "bam", "bad", "bbin", "bbu", "bbud", "bbd")),
    "biquad_lowq": Section(("b1a", "b1b"), "b1b", "s1a", (1e3, 2.5e3, 3.5e3, 4.5e3, 6.5e3, 8.5e3), 1.0e-3,
                           ("vga", "vgb", "ta", "tb"),
                           ("vin", "vout", "w", "bain", "bafb", "bbw", "bbd")),
    "biquad_highq": Section(("b2a", "b2b"), "b2b", "b1b", (1e3, 4.5e3, 5e3, 5.5e3, 6.5e3, 9.5e3), 3.0e-3,
                            ("vga", "vgb", "ta", "tb"),
                            ("vin", "vout", "w", "bain", "bafb", "bbw")),
}

DECK = """\
* pole bench, {cell}, {label}
.include {header}
{netlist}
.include {root}/cells/clockgen.spice
.include {root}/cells/bias.spice

.param tclock={tclock} tedge=1n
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

* tones through the 1 kohm source, the next stage's 5 pF on vout
btone tone 0 v = vdd/2 + ramp(time, {ramp_start}, {ramp_time})*({tones})
rsource tone vin 1k
cload vout 0 5p
xdut vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd 0 {cell}

.tran 0.5u {stop}
.save v(tone) v(vout) v(p2e) v(vdd)

.control
set num_threads=1
set numdgt=12
run
wrdata out.txt v(tone) v(vout) v(p2e) v(vdd)
.endc
.end
"""


# Designed section

def section_network(built, section):
    """The section's OTAs and capacitors out of the built filter."""
    otas = [ota for ota in built.otas if ota.name in section.otas]
    caps = [cap for cap in built.caps if cap.ota in section.otas]
    return design.Network(otas, caps)


def charge_matrices(network, section, frequency):
    """Charge balance M x = r of the section, with x the OTA outputs at the end of each phase.

    The bench drives the section from a continuous source. A capacitor takes the source at the
    end of the phase that its switches give, so the phase-1 value leads the phase-2 value by half
    a period. Returns the part of M without delay, the part with one period's delay, and r.
    """
    index = {name: i for i, name in enumerate(section.otas)}
    size = 2 * len(index)
    now = np.zeros((size, size))
    delayed = np.zeros((size, size))
    rhs = np.zeros(size, complex)
    back = cmath.exp(-2j * math.pi * frequency / FS)
    source = {1: cmath.exp(-1j * math.pi * frequency / FS), 2: 1.0}

    def add(row, node, phase, weight):
        # phase 0 means phase 2 of the previous period
        late = phase == 0
        phase = 2 if late else phase
        if node == section.source:
            rhs[row] -= weight * (back if late else 1.0) * source[phase]
        else:
            (delayed if late else now)[row, 2 * index[node] + phase - 1] += weight

    for ota in network.otas:
        for phase in (1, 2):
            row = 2 * index[ota.name] + phase - 1
            previous = 0 if phase == 1 else 1
            for cap in network.group(ota.name):
                if cap.kind in ("feedback", "unswitched"):
                    node = ota.name if cap.kind == "feedback" else cap.source
                    add(row, node, phase, -cap.value)
                    add(row, node, previous, cap.value)
                elif phase == ota.phase and cap.kind == "direct":
                    add(row, cap.source, phase, -cap.value)
                elif phase == ota.phase and cap.kind == "sampled":
                    add(row, cap.source, previous, cap.value)
    return now, delayed, rhs


def section_response(network, section, frequency):
    """Every OTA output of the section at the end of each phase, per volt of source."""
    now, delayed, rhs = charge_matrices(network, section, frequency)
    back = cmath.exp(-2j * math.pi * frequency / FS)
    solution = np.linalg.solve(now + delayed * back, rhs)
    return {name: solution[2 * i: 2 * i + 2] for i, name in enumerate(section.otas)}


def output_response(network, section, frequency):
    """vout at the end of phase 2, where the bench samples it."""
    return section_response(network, section, frequency)[section.output][1]


def section_poles(network, section):
    """Natural frequencies (z plane) of the section's charge balance."""
    now, delayed, _ = charge_matrices(network, section, 0.0)
    # M(z) = now + delayed/z is singular where z is an eigenvalue of -now^-1 delayed
    values = np.linalg.eigvals(-np.linalg.solve(now, delayed))
    return values[np.abs(values) > 1e-9]


def to_analog(z):
    return 2 * FS * (z - 1) / (z + 1)


def to_sampled(s):
    return (1 + s / (2 * FS)) / (1 - s / (2 * FS))


@dataclass
class Model:
    section: Section
    network: design.Network
    dominant: np.ndarray
    pole_hz: float
    q: float | None
    response: dict

    @property
    def order(self):
        return len(self.dominant)


def section_model(cell, built=None):
    """The designed section: its dominant pole or pair, pole frequency, Q and response at each tone.

    Pole frequency and Q are those of the analog pole that the bilinear transform maps onto the
    sampled one.
    """
    section = SECTIONS[cell]
    if built is None:
        built = design.design(design.read_spec(ROOT / "spec/filter.toml")).built
    network = section_network(built, section)
    poles = section_poles(network, section)
    largest = poles[np.argmax(np.abs(poles))]
    if abs(largest.imag) > 1e-9:
        dominant = np.array([largest, largest.conjugate()])
        analog = to_analog(largest)
        pole_hz, q = abs(analog) / (2 * math.pi), abs(analog) / (-2 * analog.real)
    else:
        dominant = np.array([largest.real])
        pole_hz, q = -to_analog(largest.real) / (2 * math.pi), None
    response = {tone: output_response(network, section, tone) for tone in section.tones}
    return Model(section, network, dominant, pole_hz, q, response)


def moved_poles(model, pole_scale, q_scale=1.0):
    """The dominant poles with the analog pole frequency and Q scaled."""
    omega = 2 * math.pi * model.pole_hz * pole_scale
    if model.q is None:
        return np.array([to_sampled(-omega)])
    q = model.q * q_scale
    return to_sampled(np.roots([1.0, omega / q, omega * omega]).astype(complex))


def model_response(model, frequency, pole_scale=1.0, q_scale=1.0, gain=1.0):
    """The designed response with its dominant poles moved and a gain factor."""
    z = cmath.exp(2j * math.pi * frequency / FS)
    moved = moved_poles(model, pole_scale, q_scale)
    old = np.prod([1 - pole / z for pole in model.dominant])
    new = np.prod([1 - pole / z for pole in moved])
    return gain * model.response[frequency] * old / new


def fitted_denominator(model, parameters, z):
    """Denominator of the fit at z: the dominant poles moved by the parameters.

    A pair takes log scales of its pole frequency and Q. A real pole takes a log scale and a
    second real pole, free, because the first-order section's z^-2 term cancels only while its
    two delayed couplings multiply to one.
    """
    if model.q is not None:
        poles = moved_poles(model, math.exp(parameters[0]), math.exp(parameters[1]))
    else:
        poles = np.append(moved_poles(model, math.exp(parameters[0])), parameters[1])
    return np.prod([1 - pole / z for pole in poles], axis=0)


def fit_pole(model, gains):
    """Pole frequency (Hz), Q (None for a real pole) and rms residual that best explain the gains.

    The denominator is fitted with a numerator of NUMERATOR_DEGREE in z^-1/2 whose coefficients
    are solved at every step by linear least squares, so the designed numerator is never assumed.
    The residual is the relative error at every tone.
    """
    tones = np.array(model.section.tones)
    measured = np.array([gains[tone] for tone in model.section.tones])
    half = np.exp(-1j * np.pi * tones / FS)
    z = half ** -2
    powers = np.column_stack([half ** k for k in range(NUMERATOR_DEGREE + 1)])
    target = np.concatenate([np.ones(tones.size), np.zeros(tones.size)])
    if 2 * tones.size < NUMERATOR_DEGREE + 3:
        raise measure.MeasureError(f"{tones.size} tones are too few for the fit")

    def residual(parameters):
        columns = powers / (fitted_denominator(model, parameters, z) * measured)[:, None]
        columns = np.vstack([columns.real, columns.imag])
        numerator, *_ = np.linalg.lstsq(columns, target, rcond=None)
        return columns @ numerator - target

    result = optimize.least_squares(residual, np.zeros(2), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    spread = math.sqrt(np.mean(result.fun ** 2))
    if not result.success or not np.all(np.isfinite(result.x)) or spread > FIT_RESIDUAL:
        raise measure.MeasureError(f"the gains do not fit the section's order (rms residual {spread:.3g})")
    pole_hz = model.pole_hz * math.exp(result.x[0])
    q = model.q * math.exp(result.x[1]) if model.q is not None else None
    return pole_hz, q, spread


def tone_amplitudes(model):
    """Source amplitude of each tone, so that their sum peaks at OUTPUT_PEAK at the busiest output.

    Every tone gets the same amplitude at vout before the common scaling.
    """
    section = model.section
    amplitude = {tone: 1.0 / abs(model.response[tone]) for tone in section.tones}
    peaks = dict.fromkeys(section.otas, 0.0)
    for tone in section.tones:
        for name, values in section_response(model.network, section, tone).items():
            peaks[name] += amplitude[tone] * float(np.abs(values).max())
    scale = OUTPUT_PEAK / max(peaks.values())
    return {tone: amplitude[tone] * scale for tone in section.tones}


# Simulation

def write_deck(folder, cell, label, netlist, amplitudes, start):
    folder.mkdir(parents=True, exist_ok=True)
    tones = " + ".join(f"{amplitude:.6g}*sin(2*pi*{tone:g}*time)" for tone, amplitude in amplitudes.items())
    text = DECK.format(cell=cell, label=label, header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                       root=ROOT, tclock=f"{1 / FS:.6g}", ramp_start=f"{RAMP_START:g}",
                       ramp_time=f"{RAMP_TIME:g}", tones=tones, stop=f"{start + WINDOW:g}")
    (folder / "deck.sp").write_text(text)


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    failed = any(line.lstrip().startswith("Error") for line in log.splitlines())
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.log")
    return folder / "out.txt"


def sample_times(time, p2e, vdd, start, stop, path=None):
    """One instant a period, just before p2e falls, for every period inside the window."""
    edges, rising = clocks.crossings(time, p2e, vdd / 2)
    falls = edges[~rising]
    falls = falls[(falls > start) & (falls <= stop)]
    count = round(FS * (stop - start))
    if falls.size != count:
        raise measure.MeasureError(f"{falls.size} falling p2e edges between {start:g} s and {stop:g} s, "
                                   f"not {count}", path)
    periods = np.diff(falls)
    if np.any(np.abs(periods * FS - 1) > measure.PERIOD_TOLERANCE):
        raise measure.MeasureError("p2e does not fall once every sample period", path)
    return falls - SAMPLE_LEAD


def sampled_phasors(moments, values, tones):
    """Least-squares phasors of the tones in samples taken at the given moments."""
    basis = [np.ones_like(moments)]
    for tone in tones:
        basis += [np.cos(2 * np.pi * tone * moments), np.sin(2 * np.pi * tone * moments)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), values, rcond=None)
    return {tone: complex(coefficients[1 + 2 * i], -coefficients[2 + 2 * i]) for i, tone in enumerate(tones)}


def gains(path, section):
    """Gain from the source to vout at each tone, both sampled at the end of phase 2."""
    wave = measure.read_waveform(path)
    time, tone = wave.vector(1)
    _, vout = wave.vector(2)
    _, p2e = wave.vector(3)
    _, vdd = wave.vector(4)
    start = section.start
    measure.check_window(section.tones, start, start + WINDOW)
    if time[-1] < start + WINDOW * (1 - measure.EDGE_TOLERANCE):
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before the window does", path)
    moments = sample_times(time, p2e, vdd, start, start + WINDOW, path)
    source = sampled_phasors(moments, np.interp(moments, time, tone), section.tones)
    output = sampled_phasors(moments, np.interp(moments, time, vout), section.tones)
    # A missing tone still reads the other tones' leakage through the
    # once-a-period samples, so the floor is relative to the largest tone.
    floor = max(measure.TONE_FLOOR, 0.01 * max(abs(value) for value in source.values()))
    result = {}
    for frequency in section.tones:
        if abs(source[frequency]) < floor:
            raise measure.MeasureError(f"no {frequency:g} Hz tone at the source", path)
        result[frequency] = output[frequency] / source[frequency]
    return result


def figures(extracted, schematic, model):
    """Figures of the bench from the two runs' gains."""
    out = {}
    fitted = {}
    for name, run in (("extracted", extracted), ("schematic", schematic)):
        fitted[name] = fit_pole(model, run)
        out[f"pole_hz_{name}"] = fitted[name][0]
        if model.q is not None:
            out[f"q_{name}"] = fitted[name][1]
    out["error_pct"] = abs(fitted["extracted"][0] / fitted["schematic"][0] - 1) * 100
    if model.q is not None:
        out["q_error_pct"] = abs(fitted["extracted"][1] / fitted["schematic"][1] - 1) * 100
    low = min(model.section.tones)
    for name, run in (("extracted", extracted), ("schematic", schematic)):
        out[f"gain_{name}_db"] = 20 * math.log10(abs(run[low]))
    out["gain_delta_db"] = out["gain_extracted_db"] - out["gain_schematic_db"]
    return out


# Coupling in the extracted netlist

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
TWO_NODES = set("crld")


class NetlistError(Exception):
    pass


def parse_value(text, where):
    match = NUMBER.fullmatch(text.lower().removeprefix("c="))
    if not match:
        raise NetlistError(f"{where}: capacitor value {text!r} is not a number")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)


def subcircuit_lines(text, cell):
    """Element lines of .subckt CELL, continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            joined.append((number, stripped))
    inside, lines = False, []
    for number, line in joined:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append((number, line))
    raise NetlistError(f"no complete .subckt {cell}")


def subcircuit_ports(text, cell):
    """Port names of .subckt CELL, continuation lines joined."""
    header = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s((?:.*\n\s*\+)*.*)$", text, re.I | re.M)
    if not header:
        raise NetlistError(f"no .subckt {cell}")
    return [word for word in header[1].replace("+", " ").split() if "=" not in word]


def read_coupling(text, cell):
    """Nets, net-to-net capacitance by pair, and the pairs that a designed capacitor joins."""
    nets, coupling, designed = set(subcircuit_ports(text, cell)), {}, set()
    for number, line in subcircuit_lines(text, cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"line {number}: instance without nodes: {line[:60]!r}")
            *nodes, model = positional
            nets.update(nodes)
            # kit MIM devices in a layout, the project's cap_ subcircuits in a schematic
            if "cap_mim" in model.lower() or model.lower().startswith("cap_"):
                designed.add(frozenset(nodes[:2]))
        elif kind in TWO_NODES:
            if len(words) < 4:
                raise NetlistError(f"line {number}: element without two nodes and a value: {line[:60]!r}")
            nets.update(words[1:3])
            if kind == "c" and words[1] != words[2]:
                pair = frozenset(words[1:3])
                coupling[pair] = coupling.get(pair, 0.0) + parse_value(words[3], f"line {number}")
        elif kind == "m":
            nets.update(words[1:5])
    return nets, coupling, designed


def worst_pair(nets, coupling, designed, cell, aggressors):
    """Largest capacitance between one of the cell's quiet nets and one of the aggressors, with the
    pair: (farads, quiet, aggressor). Pairs that a designed capacitor joins are left out."""
    quiet_nets = SECTIONS[cell].quiet
    missing = [net for net in quiet_nets + tuple(aggressors) if net not in nets]
    if missing:
        raise NetlistError(f"nets {', '.join(missing)} are not in the netlist of {cell}")
    worst = (0.0, quiet_nets[0], aggressors[0])
    for quiet in quiet_nets:
        for aggressor in aggressors:
            pair = frozenset((quiet, aggressor))
            if pair not in designed and coupling.get(pair, 0.0) > worst[0]:
                worst = (coupling[pair], quiet, aggressor)
    return worst


def worst_coupling(text, cell):
    """Largest capacitance between a quiet net (virtual ground, top plate) and a swinging net.

    Pairs that a designed capacitor joins are left out. Their wiring adds to that capacitor and
    moves the pole and Q, which the simulation measures, and Magic also counts met4 over met3
    above every MIM plate there. Nets inside the OTAs (xa_n and the like) are not in either class.
    """
    nets, coupling, designed = read_coupling(text, cell)
    worst = worst_pair(nets, coupling, designed, cell, SECTIONS[cell].swinging)
    if not any(GROUNDS.isdisjoint(pair) for pair in coupling):
        raise NetlistError(f"the netlist of {cell} holds no net-to-net capacitor, so the extraction gave no coupling")
    return worst


def worst_clock_coupling(text, cell):
    """Largest capacitance between a quiet net and a clock, vdd or the bias line vbn.

    The swinging class above holds only signal nets, so these aggressors get their own figure and
    their own bound. Pairs that a designed capacitor joins are left out as there.
    """
    return worst_pair(*read_coupling(text, cell), cell, CLOCK_AGGRESSORS)


# Bench

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, choices=sorted(SECTIONS))
    cell = parser.parse_args(argv).cell
    section = SECTIONS[cell]
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    text = netlist.read_text()
    farads, quiet, swinging = worst_coupling(text, cell)
    clock_farads, clock_quiet, aggressor = worst_clock_coupling(text, cell)

    model = section_model(cell)
    amplitudes = tone_amplitudes(model)
    schematic = "\n".join(f".include {ROOT}/cells/{name}.spice" for name in (cell, "ota_core", "tgate"))
    runs = {"extracted": f".include {netlist}", "schematic": schematic}
    for label, text in runs.items():
        write_deck(work / label, cell, label, text, amplitudes, section.start)

    # The two runs are independent: run them side by side, one thread each.
    with ThreadPoolExecutor(max_workers=2) as pool:
        paths = dict(zip(runs, pool.map(simulate, [work / label for label in runs])))

    result = figures(gains(paths["extracted"], section), gains(paths["schematic"], section), model)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"coupling_ff = {farads * 1e15:.6g}")
    print(f"# coupling_ff is between {quiet} and {swinging}")
    print(f"clock_coupling_ff = {clock_farads * 1e15:.6g}")
    print(f"# clock_coupling_ff is between {clock_quiet} and {aggressor}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError, NetlistError, KeyError, OSError) as error:
        print(f"pole: {error}", file=sys.stderr)
        sys.exit(1)
