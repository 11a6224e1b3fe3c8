"""Capacitor tool: elliptic prototype to switched-capacitor ratios, unit cells and netlist.

Usage: python -m belowband.design spec/filter.toml [--out cells/capacitors.spice] [--table spec/capacitors.csv]
"""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
KINDS = ("feedback", "unswitched", "sampled", "direct")


class SpecError(Exception):
    pass


# Specification

SCHEMA = {
    "prototype": {"order": int, "passband_hz": float, "ripple_db": float, "stopband_db": float,
                  "fs_hz": float, "prewarp": bool},
    "capacitors": {"unit_side_um": float, "grid_um": float, "area_ff_per_um2": float, "edge_um": float},
    "noise": {"temp_c": float, "band_hz": list, "ktc_budget_uv": float},
}


def read_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    spec = {}
    for table, keys in SCHEMA.items():
        if not isinstance(data.get(table), dict):
            raise SpecError(f"{path}: missing table [{table}]")
        for key, kind in keys.items():
            if key not in data[table]:
                raise SpecError(f"{path}: missing key {table}.{key}")
            value = data[table][key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
                raise SpecError(f"{path}: key {table}.{key} must be {kind.__name__}, not {value!r}")
            spec[key] = value
        if unknown := set(data[table]) - set(keys):
            raise SpecError(f"{path}: unknown key {table}.{sorted(unknown)[0]}")
    if unknown := set(data) - set(SCHEMA):
        raise SpecError(f"{path}: unknown table [{sorted(unknown)[0]}]")
    if spec["order"] != 5:
        raise SpecError(f"{path}: prototype.order must be 5, the cascade this tool builds")
    band = spec["band_hz"]
    if len(band) != 2 or not all(isinstance(f, (int, float)) for f in band) or not 0 < band[0] < band[1]:
        raise SpecError(f"{path}: noise.band_hz must be [low, high] in Hz")
    if not 0 < spec["passband_hz"] < spec["fs_hz"] / 2:
        raise SpecError(f"{path}: prototype.passband_hz must lie between 0 and fs/2")
    for key in ("ripple_db", "stopband_db", "unit_side_um", "grid_um", "area_ff_per_um2", "ktc_budget_uv"):
        if not spec[key] > 0:
            raise SpecError(f"{path}: {key} must be positive")
    return spec


# Target transfer function

@dataclasses.dataclass
class Sections:
    pole: float             # first-order section, z-plane
    lowq: tuple             # (b0, b1, b2, d1, d2), DC gain -1
    highq: tuple


def prototype_zpk(spec):
    """Analog elliptic prototype, edge prewarped so the sampled edge lands on passband_hz."""
    fs, edge = spec["fs_hz"], spec["passband_hz"]
    analog_edge = fs / math.pi * math.tan(math.pi * edge / fs) if spec["prewarp"] else edge
    return signal.ellip(spec["order"], spec["ripple_db"], spec["stopband_db"], 2 * math.pi * analog_edge,
                        analog=True, output="zpk")


def target_sections(spec):
    zeros, poles, _ = signal.bilinear_zpk(*prototype_zpk(spec), spec["fs_hz"])
    real = [p for p in poles if abs(p.imag) < 1e-9]
    upper = sorted((p for p in poles if p.imag > 1e-9), key=lambda p: abs(p))
    if len(real) != 1 or len(upper) != 2:
        raise SpecError("the prototype does not split into one real pole and two complex pairs")
    finite = sorted((z for z in zeros if z.imag > 1e-9), key=lambda z: -z.real)
    if len(finite) != 2:
        raise SpecError("the prototype does not have two pairs of finite zeros")

    def biquad(pole, zero):
        d1, d2 = -2 * pole.real, abs(pole) ** 2
        n1 = -2 * zero.real / abs(zero)
        gain = -(1 + d1 + d2) / (2 + n1)
        return (gain, gain * n1, gain, d1, d2)

    # Q rises with pole angle here, so the lower pair is the low-Q one. Its zeros lie further out.
    return Sections(real[0].real, biquad(upper[0], finite[1]), biquad(upper[1], finite[0]))


def target_response(spec, freqs):
    zd, pd, kd = signal.bilinear_zpk(*prototype_zpk(spec), spec["fs_hz"])
    return signal.freqz_zpk(zd, pd, kd, worN=np.asarray(freqs, float), fs=spec["fs_hz"])[1]


# Network of ideal integrators

@dataclasses.dataclass(frozen=True)
class Ota:
    name: str
    phase: int


@dataclasses.dataclass
class Cap:
    name: str
    ota: str
    source: str
    kind: str
    value: float

    @property
    def switched(self):
        return self.kind in ("sampled", "direct")


@dataclasses.dataclass
class Network:
    otas: list
    caps: list

    def group(self, ota):
        return [cap for cap in self.caps if cap.ota == ota]

    def feedback(self, ota):
        return next(cap for cap in self.caps if cap.ota == ota and cap.kind == "feedback")

    def copy(self):
        return Network(list(self.otas), [dataclasses.replace(cap) for cap in self.caps])

    def check(self):
        names = [ota.name for ota in self.otas]
        for cap in self.caps:
            if cap.kind not in KINDS or cap.ota not in names or cap.source not in (*names, "vin"):
                raise SpecError(f"capacitor {cap.ota}.{cap.name} is not wired to this network")
            if cap.source == "vin" and cap.kind != "sampled":
                raise SpecError(f"capacitor {cap.ota}.{cap.name} connects vin to a virtual ground through a phase")
            if cap.source == "vin" and self.ota(cap.ota).phase != 2:
                raise SpecError(f"capacitor {cap.ota}.{cap.name} must sample vin at the end of phase 1")
            if not cap.value > 0:
                raise SpecError(f"capacitor {cap.ota}.{cap.name} has no positive value")

    def ota(self, name):
        return next(ota for ota in self.otas if ota.name == name)


def solve(network, freqs, fs, inject=None):
    """Phasors of every OTA output at the end of phase 1 and phase 2 for vin sampled at the end of phase 1.

    Charge on each virtual-ground island is conserved from one phase to the next. inject names an OTA whose
    island receives a unit charge in its own phase, in place of vin, for noise transfer.
    """
    network.check()
    names = [ota.name for ota in network.otas]
    index = {name: i for i, name in enumerate(names)}
    size = 2 * len(names)
    result = {name: np.zeros((2, len(freqs)), complex) for name in names}

    for column, freq in enumerate(np.atleast_1d(freqs)):
        back = np.exp(-2j * math.pi * freq / fs)
        matrix = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)

        def add(row, node, phase, weight):
            # phase 0 means phase 2 of the previous period
            factor = back if phase == 0 else 1.0
            phase = 2 if phase == 0 else phase
            if node == "vin":
                rhs[row] -= weight * factor * (inject is None)
            else:
                matrix[row, 2 * index[node] + phase - 1] += weight * factor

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
                if inject == ota.name and phase == ota.phase:
                    rhs[row] += 1.0
        solution = np.linalg.solve(matrix, rhs)
        for name in names:
            result[name][:, column] = solution[2 * index[name]: 2 * index[name] + 2]
    return result


def response(network, freqs, fs, node="b2b"):
    """Sampled response to the held output: the output's value at the end of phase 2."""
    return solve(network, freqs, fs)[node][1]


# Sections as capacitor networks, feedback capacitors at 1

def first_order(pole, damping=(1.0, 0.5)):
    """Bilinear first-order section: s1a gives the output, s1b keeps the memory of the last sample.

    A single OTA that samples vin every period has lost vin[n-1] by the time the zero at z = -1 needs it.
    The second integrator holds it, and the loop through both sets the pole. Its z^-2 term cancels when
    the two delayed couplings multiply to one.
    """
    first, second = 1 + damping[0], 1 + damping[1]
    memory, back = 1.0, 1.0
    direct = (first + second - pole * first * second) / memory
    feed = first * (1 - pole) / 2
    return [Cap("cf", "s1a", "s1a", "feedback", 1.0), Cap("cin", "s1a", "vin", "sampled", feed),
            Cap("cm", "s1a", "s1b", "sampled", memory), Cap("cd", "s1a", "s1a", "direct", damping[0]),
            Cap("cf", "s1b", "s1b", "feedback", 1.0), Cap("cin", "s1b", "vin", "sampled", feed * (second + 1) / memory),
            Cap("cu", "s1b", "s1a", "direct", direct), Cap("cud", "s1b", "s1a", "sampled", back),
            Cap("cd", "s1b", "s1b", "direct", damping[1])]


def biquad_lowq(coefficients, source):
    b0, b1, _, d1, d2 = coefficients
    damping = 1 / d2 - 1
    loop = 2 + damping + d1 * (1 + damping)
    feed = -(1 + damping) * (2 * b0 + b1)
    coupling = math.sqrt(loop)
    return [Cap("cf", "b1a", "b1a", "feedback", 1.0), Cap("cin", "b1a", source, "direct", feed / coupling),
            Cap("cfb", "b1a", "b1b", "direct", coupling),
            Cap("cf", "b1b", "b1b", "feedback", 1.0), Cap("cw", "b1b", "b1a", "sampled", coupling),
            Cap("cff", "b1b", source, "unswitched", -b0 * (1 + damping)), Cap("cd", "b1b", "b1b", "direct", damping)]


def biquad_highq(coefficients, source):
    b0, b1, _, d1, d2 = coefficients
    coupling = math.sqrt(1 + d1 + d2)
    return [Cap("cf", "b2a", "b2a", "feedback", 1.0), Cap("cin", "b2a", source, "direct", -(2 * b0 + b1) / coupling),
            Cap("cfb", "b2a", "b2b", "direct", coupling), Cap("ce", "b2a", "b2b", "unswitched", (1 - d2) / coupling),
            Cap("cf", "b2b", "b2b", "feedback", 1.0), Cap("cw", "b2b", "b2a", "sampled", coupling),
            Cap("cff", "b2b", source, "unswitched", -b0)]


def ideal_network(spec):
    sections = target_sections(spec)
    otas = [Ota("s1a", 2), Ota("s1b", 2), Ota("b1a", 1), Ota("b1b", 2), Ota("b2a", 1), Ota("b2b", 2)]
    caps = first_order(sections.pole) + biquad_lowq(sections.lowq, "s1a") + biquad_highq(sections.highq, "b1b")
    return Network(otas, caps)


# Scaling

def grid(spec, points=2001):
    return np.linspace(0.0, spec["fs_hz"] / 2, points)


def peaks(network, spec):
    phasors = solve(network, grid(spec), spec["fs_hz"])
    return {name: float(np.abs(values).max()) for name, values in phasors.items()}


def scale_dynamic_range(network, spec, output="b2b"):
    """Set every OTA's peak equal to the output's, leaving the transfer function alone."""
    scaled = network.copy()
    found = peaks(network, spec)
    factor = {name: found[output] / peak for name, peak in found.items()} | {"vin": 1.0}
    for cap in scaled.caps:
        if cap.kind != "feedback":
            cap.value *= factor[cap.ota] / factor[cap.source]
    return scaled


def normalise_groups(network):
    """Each OTA's capacitors scaled together so that the smallest is one unit."""
    scaled = network.copy()
    for ota in scaled.otas:
        group = scaled.group(ota.name)
        smallest = min(cap.value for cap in group)
        for cap in group:
            cap.value /= smallest
    return scaled


def unit_farads(spec):
    side = spec["unit_side_um"] + spec["edge_um"]
    return spec["area_ff_per_um2"] * side * side * 1e-15


def ktc_noise(network, spec):
    """In-band output noise power (V^2) from each OTA group's switched capacitors.

    Each switched capacitor samples kT/C charge noise in both phases, 2kTC per period, white over 0 to fs/2.
    """
    fs, (low, high) = spec["fs_hz"], spec["band_hz"]
    freqs = np.linspace(low, high, 400)
    kt = BOLTZMANN * (spec["temp_c"] + 273.15)
    unit = unit_farads(spec)
    noise = {}
    for ota in network.otas:
        switched = sum(cap.value for cap in network.group(ota.name) if cap.switched) * unit
        transfer = np.abs(solve(network, freqs, fs, inject=ota.name)["b2b"][1]) / unit
        noise[ota.name] = 2 * kt * switched * (2 / fs) * np.trapezoid(transfer ** 2, freqs)
    return noise


def scale_for_noise(network, spec):
    """Smallest total area whose kT/C noise meets the budget: group factors go as sqrt(noise/area)."""
    noise = ktc_noise(network, spec)
    area = {ota.name: sum(cap.value for cap in network.group(ota.name)) for ota in network.otas}
    budget = (spec["ktc_budget_uv"] * 1e-6) ** 2
    factor = dict.fromkeys(noise, 1.0)
    free = set(noise)
    for _ in range(len(noise)):
        rest = budget - sum(noise[name] / factor[name] for name in noise if name not in free)
        if rest <= 0:
            raise SpecError("the kT/C budget cannot be met")
        weight = sum(math.sqrt(noise[name] * area[name]) for name in free) / rest
        for name in free:
            factor[name] = weight * math.sqrt(noise[name] / area[name])
        clamped = {name for name in free if factor[name] < 1}
        if not clamped:
            break
        for name in clamped:
            factor[name] = 1.0
        free -= clamped
    scaled = network.copy()
    for cap in scaled.caps:
        cap.value *= factor[cap.ota]
    return scaled, {name: noise[name] / factor[name] for name in noise}, factor


# Unit cells

@dataclasses.dataclass
class Cell:
    width: float
    length: float


def cells_for(units, spec):
    """Whole unit cells, plus two equal wider cells for a fraction, with the unit's perimeter-to-area ratio.

    The kit's MIM model grows each side by an edge term, so a cell keeps the ratio only if P/A matches.
    A cell under one unit can't have the unit's P/A, so the fraction is shared by two cells of one
    unit and a half-fraction each, which the array places mirrored through its centre. A capacitor
    under two units keeps one cell, which the array places at its centre.
    """
    side, step = spec["unit_side_um"], spec["grid_um"]
    whole = math.floor(units + 1e-9)
    fraction = units - whole
    if fraction < 0.005 or whole == 0:
        return [Cell(side, side)] * max(whole, 1)
    edge = spec["edge_um"]
    if whole == 1:
        return [wide_cell(1 + fraction, side, step, edge)]
    half = wide_cell(1 + fraction / 2, side, step, edge)
    return [Cell(side, side)] * (whole - 2) + [half, half]


def wide_cell(share, side, step, edge=0.0):
    """A cell of share units (at least one) with the unit square's perimeter-to-area ratio.

    Both sides sit on the drawing grid, so the widths near the exact one are tried and the one whose
    realised size (with the kit's edge term) comes closest is kept.
    """
    root = math.sqrt(share * share - share)
    exact = side * (share + root)
    target = share * (side + edge) ** 2
    best = None
    for offset in range(-25, 26):
        width = (round(exact / step) + offset) * step
        length = round((target / (width + edge) - edge) / step) * step
        perimeter_error = abs((width + length) / (width * length) * side / 2 - 1)
        if perimeter_error > 2e-3:
            continue
        error = abs((width + edge) * (length + edge) - target)
        if best is None or error < best[0]:
            best = (error, width, length)
    return Cell(round(best[1], 4), round(best[2], 4))


def realised_units(cells, spec):
    edge, side = spec["edge_um"], spec["unit_side_um"]
    return sum((cell.width + edge) * (cell.length + edge) for cell in cells) / (side + edge) ** 2


def quantise(network, spec):
    built = network.copy()
    layout = {}
    for cap in built.caps:
        layout[(cap.ota, cap.name)] = cells_for(cap.value, spec)
        cap.value = realised_units(layout[(cap.ota, cap.name)], spec)
    return built, layout


def loads(network, spec, output_pf=5.0):
    """Capacitance (pF) each OTA sees in each phase: feedback, at its inverting input, and at its output.

    A switched capacitor counts at the input in its OTA's own phase, and at its source's output in
    the phase its bottom plate sits there. Unswitched capacitors count in both phases. A direct
    capacitor fed from its own OTA (the damping of s1a, s1b and b1b) joins the output to the
    island in that OTA's phase, so there it is feedback and neither input nor load.
    """
    unit = unit_farads(spec) * 1e12
    table = {}
    for ota in network.otas:
        for phase in (1, 2):
            feedback = network.feedback(ota.name).value
            cin = 0.0
            for cap in network.group(ota.name):
                if cap.kind == "feedback":
                    continue
                if cap.source == ota.name and cap.kind == "direct" and phase == ota.phase:
                    feedback += cap.value
                elif cap.kind == "unswitched" or cap.switched and phase == ota.phase:
                    cin += cap.value
            cout = output_pf if ota.name == "b2b" else 0.0
            for cap in network.caps:
                if cap.source != ota.name or cap.kind == "feedback":
                    continue
                owner = network.ota(cap.ota).phase
                if cap.ota == ota.name and cap.kind == "direct":
                    continue
                bottom_here = {"unswitched": True, "direct": phase == owner, "sampled": phase != owner}[cap.kind]
                cout += cap.value * unit * bottom_here
            table[(ota.name, phase)] = (feedback * unit, cin * unit, cout)
    return table


# Whole design

@dataclasses.dataclass
class Design:
    spec: dict
    ideal: Network
    scaled: Network
    sized: Network
    built: Network
    layout: dict
    noise: dict
    factor: dict


def design(spec):
    ideal = ideal_network(spec)
    scaled = normalise_groups(scale_dynamic_range(ideal, spec))
    sized, noise, factor = scale_for_noise(scaled, spec)
    built, layout = quantise(sized, spec)
    return Design(spec, ideal, scaled, sized, built, layout, noise, factor)


SECTION_OF = {"s1a": "section1", "s1b": "section1", "b1a": "biquad_lowq", "b1b": "biquad_lowq",
              "b2a": "biquad_highq", "b2b": "biquad_highq"}


def subcircuit_name(cap):
    return f"cap_{cap.ota}_{cap.name}"


def write_netlist(result, path, source):
    lines = [f"* Generated by belowband.design from {source}; do not edit.",
             "* One subcircuit a capacitor: top is the capm plate (c0), bottom the met3 plate (c1).", ""]
    for cap in result.built.caps:
        cells = result.layout[(cap.ota, cap.name)]
        lines.append(f"* {SECTION_OF[cap.ota]} {cap.ota}.{cap.name} {cap.kind} from {cap.source}: "
                     f"{cap.value:.4f} units")
        lines.append(f".subckt {subcircuit_name(cap)} top bottom")
        for number, cell in enumerate(cells, 1):
            lines.append(f"xu{number} top bottom sky130_fd_pr__cap_mim_m3_1 w={cell.width:g} l={cell.length:g}")
        lines += [".ends", ""]
    Path(path).write_text("\n".join(lines))


def write_table(result, path, source):
    spec = result.spec
    unit = unit_farads(spec) * 1e12
    rows = [f"# Generated by belowband.design from {source}; do not edit.",
            "section,ota,capacitor,kind,source,ratio,units,cells,pf_typical,quantisation_ppm"]
    for ideal, sized, built in zip(result.scaled.caps, result.sized.caps, result.built.caps):
        cells = result.layout[(built.ota, built.name)]
        feedback = result.scaled.feedback(ideal.ota).value
        error = (built.value / sized.value - 1) * 1e6
        rows.append(f"{SECTION_OF[built.ota]},{built.ota},{built.name},{built.kind},{built.source},"
                    f"{ideal.value / feedback:.5f},{sized.value:.4f},{len(cells)},{built.value * unit:.4f},{error:.0f}")
    Path(path).write_text("\n".join(rows) + "\n")


def summary(result):
    spec = result.spec
    unit_pf = unit_farads(spec) * 1e12
    total = sum(cap.value for cap in result.built.caps)
    lines = [f"{'ota':5} {'factor':>7} {'units':>8} {'ktc_uv':>8}"]
    for ota in result.built.otas:
        units = sum(cap.value for cap in result.built.group(ota.name))
        lines.append(f"{ota.name:5} {result.factor[ota.name]:7.3f} {units:8.2f} {math.sqrt(result.noise[ota.name]) * 1e6:8.1f}")
    lines.append(f"total {total:.1f} units, {total * unit_pf:.1f} pF, kT/C "
                 f"{math.sqrt(sum(result.noise.values())) * 1e6:.1f} uV rms at {spec['temp_c']:g} C")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belowband.design", description=__doc__.split("\n")[0])
    parser.add_argument("spec")
    parser.add_argument("--out", default="cells/capacitors.spice")
    parser.add_argument("--table", default="spec/capacitors.csv")
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        result = design(spec)
    except SpecError as error:
        print(f"belowband.design: {error}", file=sys.stderr)
        return 2
    write_netlist(result, args.out, args.spec)
    write_table(result, args.table, args.spec)
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
