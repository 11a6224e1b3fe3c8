"""Behavioural model of the filter: the charge balance of each phase, with the capacitors as simulated."""

import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np
from scipy import linalg

from belowband import design

BOLTZMANN = design.BOLTZMANN
ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("section1", "biquad_lowq", "biquad_highq")
CORE = "belowband_core"
OUTPUT = "b2b"

# Clock nets of the sections, with the phase in which a switch on them is closed.
# A tgate takes its clock and complement, an extracted one its nfet and pfet gates.
CLOCKS = {"p1": 1, "p1b": 1, "p1e": 1, "p1eb": 1, "p2": 2, "p2b": 2, "p2e": 2, "p2eb": 2}
GROUNDS = {"0", "vss", "vdd", "vref", "vbn", "ibias", *CLOCKS}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# SPICE scale factors, and the unit names that may follow them
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNITS = ("f", "h", "v", "a", "s", "hz", "ohm")

# the fixture's load on vout, which the output OTA drives as well as its capacitors
OUTPUT_LOAD = 5e-12


class ModelError(Exception):
    pass


# Block figures

@dataclasses.dataclass
class Blocks:
    """Figures of the blocks at one corner, from their own simulations."""
    temp_c: float
    mim_ca: float                   # F/um2
    mim_dw: float                   # um added to each side
    gain_db: float = math.inf
    unity_hz: float = math.inf
    input_f: float = 0.0            # OTA input capacitance
    switch_tau_s: float = 0.0       # two tgates in series into SWITCH_LOAD, slowest signal level
    switch_fast_tau_s: float = 0.0  # the same at the fastest level, for the noise bandwidth
    injected_c: float = 0.0         # charge into an island each period from its two early switches
    dead_s: float = 0.0             # part of each half period with some switch of the phase still open
    noise_hz: np.ndarray = None     # OTA input noise density (V2/Hz) against frequency, open loop
    noise_v2: np.ndarray = None
    closed_loop: dict = None        # (OTA, phase) -> frequencies and input-referred density (V2/Hz) in its loop

    SWITCH_LOAD = 3e-12

    def check(self):
        figures = {"temp_c": self.temp_c, "mim_ca": self.mim_ca, "mim_dw": self.mim_dw,
                   "gain_db": self.gain_db, "unity_hz": self.unity_hz, "input_f": self.input_f,
                   "switch_tau_s": self.switch_tau_s, "switch_fast_tau_s": self.switch_fast_tau_s,
                   "injected_c": self.injected_c, "dead_s": self.dead_s}
        for name, value in figures.items():
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"block figure {name} is missing or not a number ({value!r})")
        for name in ("mim_ca", "gain_db", "unity_hz"):
            if not figures[name] > 0:
                raise ModelError(f"block figure {name} must be positive, not {figures[name]}")
        for name in ("input_f", "switch_tau_s", "switch_fast_tau_s", "dead_s"):
            if not 0 <= figures[name] < math.inf:
                raise ModelError(f"block figure {name} must be finite and not negative, not {figures[name]}")
        if not math.isfinite(self.injected_c):
            raise ModelError("block figure injected_c is not finite")
        if (self.noise_hz is None) != (self.noise_v2 is None):
            raise ModelError("OTA noise needs both its frequencies and its densities")
        if self.noise_hz is not None:
            check_spectrum("OTA noise spectrum", self.noise_hz, self.noise_v2)
        for key, (frequency, density) in (self.closed_loop or {}).items():
            check_spectrum(f"closed-loop noise spectrum of {key[0]} in phase {key[1]}", frequency, density)
        return self

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20)

    def mim(self, width, length):
        return self.mim_ca * (width + self.mim_dw) * (length + self.mim_dw)

    def input_noise(self, frequencies):
        """Open-loop input noise density (V2/Hz) at the given frequencies, inside the simulated span only."""
        if self.noise_hz is None:
            raise ModelError("no OTA noise spectrum: the OTA noise cannot be left out silently")
        frequencies = np.asarray(frequencies, float)
        if frequencies.min() < self.noise_hz[0] or frequencies.max() > self.noise_hz[-1]:
            raise ModelError(f"OTA noise spectrum ({self.noise_hz[0]:g} to {self.noise_hz[-1]:g} Hz) does not "
                             f"cover {frequencies.min():g} to {frequencies.max():g} Hz")
        return np.interp(frequencies, self.noise_hz, self.noise_v2)


def check_spectrum(what, frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ModelError(f"{what} is empty or its columns differ in length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)
            and frequency[0] > 0):
        raise ModelError(f"{what} is not finite, is negative or is not in rising frequency")


def integral_above(frequency, density, start):
    """Integral of a density from start to the last frequency, trapezoids in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] <= start < frequency[-1]:
        raise ModelError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not start by {start:g} Hz")
    keep = frequency > start
    points = np.concatenate(([start], frequency[keep]))
    values = np.concatenate(([np.interp(start, frequency, density)], density[keep]))
    return float(np.trapezoid(values * points, np.log(points)))


def ideal_blocks(spec, temp_c=None):
    """Ideal OTAs and switches, with the capacitor tool's unit capacitor."""
    return Blocks(temp_c=spec["temp_c"] if temp_c is None else temp_c,
                  mim_ca=spec["area_ff_per_um2"] * 1e-15, mim_dw=spec["edge_um"]).check()


# Circuit: capacitor plates, switches and OTAs on named nets

@dataclasses.dataclass
class Circuit:
    otas: dict          # name -> (phase, island net, output net)
    plates: list        # (net, net, farads)
    switches: list      # (net, net, phase closed)
    source: str = "vin"
    switched: dict = dataclasses.field(default_factory=dict)    # OTA -> farads of its switched capacitors
    quiet: set = dataclasses.field(default_factory=set)         # nets inside an OTA, taken as AC ground


def circuit_from_network(network, unit_farads):
    """Circuit of the capacitor tool's network, every capacitor on switches of its own."""
    otas = {ota.name: (ota.phase, f"{ota.name}.vg", f"{ota.name}.out") for ota in network.otas}
    plates, switches = [], []
    switched = dict.fromkeys(otas, 0.0)

    def net(name):
        return "vin" if name == "vin" else otas[name][2]

    for cap in network.caps:
        own, island, output = otas[cap.ota]
        value = cap.value * unit_farads
        if cap.kind == "feedback":
            plates.append((island, output, value))
        elif cap.kind == "unswitched":
            plates.append((island, net(cap.source), value))
        else:
            top, bottom = f"{cap.ota}.{cap.name}.top", f"{cap.ota}.{cap.name}.bottom"
            other = 3 - own
            fed = own if cap.kind == "direct" else other
            plates.append((top, bottom, value))
            switches += [(top, island, own), (top, "vref", other),
                         (bottom, net(cap.source), fed), (bottom, "vref", 3 - fed)]
            switched[cap.ota] += value
    return Circuit(otas, plates, switches, switched=switched)


# Netlists

def read_subckts(text):
    """Subcircuits of a SPICE text: name -> (ports, element lines as token lists)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            found[current][1].append(tokens)
    return found


def split_instance(tokens):
    """Nodes, subcircuit and parameters of an X line."""
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
        else:
            positional.append(token)
    return positional[:-1], positional[-1], params


def number(text):
    """A SPICE value: a number, a scale factor and a unit name, the last two optional."""
    scales = "|".join(sorted(SCALES, key=len, reverse=True))
    units = "|".join(sorted(UNITS, key=len, reverse=True))
    match = re.fullmatch(rf"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)({scales})?({units})?", text.lower())
    if not match:
        raise ModelError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def capacitor_subckts(text, blocks):
    """Farads of each cap_* subcircuit of the capacitor netlist."""
    values = {}
    for name, (_, elements) in read_subckts(text).items():
        if not name.startswith("cap_"):
            continue
        total = 0.0
        for tokens in elements:
            _, model, params = split_instance(tokens)
            if model != MIM:
                raise ModelError(f"{name}: {tokens[0]} is not a {MIM}")
            total += blocks.mim(number(params["w"]), number(params["l"])) * number(params.get("m", "1"))
        values[name] = total
    return values


def section_elements(elements, capacitors, blocks, rename=str):
    """Plates, switches and OTA nets of one section's elements, and the capacitor instances by name.

    A transistor is a switch when its gate is a clock line and it is a low-threshold device, as
    every transmission gate's are. The clock generator's own gates on those lines are not.
    """
    plates, switches, named, quiet = [], [], {}, set()
    for tokens in elements:
        kind = tokens[0][0]
        if kind == "c":
            plates.append((rename(tokens[1]), rename(tokens[2]), number(tokens[3])))
            continue
        if kind != "x":
            continue
        nodes, model, params = split_instance(tokens)
        nodes = [rename(node) for node in nodes]
        if model.startswith("cap_"):
            if model not in capacitors:
                raise ModelError(f"capacitor {model} is not in the capacitor netlist")
            plates.append((nodes[0], nodes[1], capacitors[model]))
            named[model] = (nodes[0], nodes[1])
        elif model == MIM:
            plates.append((nodes[0], nodes[1], blocks.mim(number(params["w"]), number(params["l"]))
                           * number(params.get("m", params.get("mult", "1")))))
        elif model == "tgate":
            if nodes[2] not in CLOCKS:
                raise ModelError(f"tgate {tokens[0]} has no clock of the sections ({nodes[2]})")
            switches.append((nodes[0], nodes[1], CLOCKS[nodes[2]]))
        elif "fet" in model and model.endswith("_lvt") and nodes[1] in CLOCKS:
            switches.append((nodes[0], nodes[2], CLOCKS[nodes[1]]))
        else:
            quiet.update(nodes)
    return plates, switches, named, quiet


def section_instances(cells, top_name="belowband"):
    """The sections under the top level: (instance, section, nodes in top-level nets).

    The top holds the sections either directly or through the analog core, whose ports are
    mapped on to the top's nets. Returns also the core's instance and its port map, if any, and
    the nodes of every other block (logic, clock generator, bias) in top-level nets.
    """
    _, top = read_subckts((cells / f"{top_name}.spice").read_text())[top_name]
    found, core, others = [], None, []
    for instance in top:
        if instance[0][0] != "x":
            continue
        nodes, model, _ = split_instance(instance)
        if model in SECTIONS:
            found.append((instance[0], model, nodes))
        elif model != CORE:
            others.append(nodes)
        else:
            ports, inner = read_subckts((cells / f"{CORE}.spice").read_text())[CORE]
            if len(ports) != len(nodes):
                raise ModelError(f"{CORE}: {len(ports)} ports, {len(nodes)} nodes at {instance[0]}")
            outside = dict(zip(ports, nodes))
            core = (instance[0], outside)
            for tokens in inner:
                inner_nodes, inner_model, _ = split_instance(tokens) if tokens[0][0] == "x" else ([], "", {})
                mapped = [outside.get(node, node) for node in inner_nodes]
                if inner_model in SECTIONS:
                    found.append((tokens[0], inner_model, mapped))
                elif inner_model:
                    others.append(mapped)
    return top, found, core, others


def circuit_from_netlists(network, blocks, netlist=None, root=ROOT):
    """Circuit of the filter as simulated: the sections' netlists, the capacitor netlist and the top level.

    The drawn sections come from the simulated netlist (extracted, and matched by signoff) when it holds them,
    one by one or as the flat extraction of the analog core. Their capacitors are told apart by their nets,
    which the schematic names: LVS has matched the two. In the core's extraction a section's net carries
    the section's instance name (xs1.vga), and a net that leaves it the core's name.
    """
    cells = root / "cells"
    capacitors = capacitor_subckts((cells / "capacitors.spice").read_text(), blocks)
    simulated = read_subckts(Path(netlist).read_text()) if netlist else {}
    top, sections, core, others = section_instances(cells)
    if not sections:
        raise ModelError("the top level holds no section")
    flat = core is not None and CORE in simulated

    def net(name, prefix, outside):
        return outside.get(name, name if name in GROUNDS else f"{prefix}.{name}")

    otas, plates, switches, quiet = {}, [], [], set()
    switched = {ota.name: 0.0 for ota in network.otas}
    phase = {ota.name: ota.phase for ota in network.otas}
    named_nets = []
    for prefix, model, nodes in sections:
        schematic = read_subckts((cells / f"{model}.spice").read_text())[model]
        if len(schematic[0]) != len(nodes):
            raise ModelError(f"{model}: {len(schematic[0])} ports, {len(nodes)} nodes at {prefix}")
        outside = dict(zip(schematic[0], nodes))
        _, _, named, _ = section_elements(schematic[1], capacitors, blocks)
        named_nets.append((prefix, outside, named))
        if flat:
            continue
        ports, elements = simulated.get(model, schematic)
        if ports != schematic[0]:
            raise ModelError(f"{model}: simulated ports {ports} differ from the schematic's")
        own_plates, own_switches, _, own_quiet = section_elements(elements, capacitors, blocks)
        plates += [(net(a, prefix, outside), net(b, prefix, outside), value) for a, b, value in own_plates]
        switches += [(net(a, prefix, outside), net(b, prefix, outside), closed) for a, b, closed in own_switches]
        quiet |= {net(name, prefix, outside) for name in own_quiet}

    if flat:
        ports, elements = simulated[CORE]
        _, outside = core
        ports_of = {prefix: inner for prefix, inner, _ in named_nets}
        # Magic names a placed section's nets after its use (section1_0.vga) unless the use is
        # given the schematic's instance name; the core holds one use of each section.
        instance_of = {model: prefix for prefix, model, _ in sections}

        def flat_net(name):
            if name in outside:
                return outside[name]
            prefix, _, inner = name.partition(".")
            use = re.fullmatch(r"(\w+)_\d+", prefix)
            if prefix not in ports_of and use and use.group(1) in instance_of:
                prefix = instance_of[use.group(1)]
            if not inner or prefix not in ports_of:
                return name
            return ports_of[prefix].get(inner, f"{prefix}.{inner}")

        own_plates, own_switches, _, own_quiet = section_elements(elements, capacitors, blocks, flat_net)
        if ports != list(outside):
            raise ModelError(f"{CORE}: simulated ports {ports} differ from the schematic's")
        plates, switches, quiet = own_plates, own_switches, own_quiet
    else:
        # nets of the logic, the clock and bias blocks
        for nodes in others:
            quiet.update(nodes)

    for prefix, outside, named in named_nets:
        for cap in network.caps:
            key = design.subcircuit_name(cap)
            if key not in named:
                continue
            top_net, bottom_net = (net(name, prefix, outside) for name in named[key])
            if cap.kind == "feedback":
                otas[cap.ota] = (phase[cap.ota], top_net, bottom_net)
            if cap.switched:
                switched[cap.ota] += sum(value for a, b, value in plates if {a, b} == {top_net, bottom_net})

    for tokens in top:
        if tokens[0][0] == "c":
            plates.append((tokens[1], tokens[2], number(tokens[3])))
    if missing := [ota.name for ota in network.otas if ota.name not in otas]:
        raise ModelError(f"no feedback capacitor found for {', '.join(missing)}")
    if missing := [ota.name for ota in network.otas
                   if not any(otas[ota.name][1] in (a, b) for a, b, _ in plates)]:
        raise ModelError(f"the simulated netlist has no plate on the island of {', '.join(missing)}")
    return Circuit(otas, plates, switches, source="vin", switched=switched, quiet=quiet)


# Charge balance

class Model:
    """The filter's charge equations at one corner.

    Unknowns are each OTA's output o and island voltage g at the end of each phase. For every island
    and phase, the charge on the island's plates at the end of the phase equals what the same plates
    held at the end of the phase before, plus any injected charge. Each OTA adds one equation that
    ties g to o through its gain and the settling left at the end of the phase.
    """

    def __init__(self, circuit, blocks, fs, output=OUTPUT):
        self.circuit, self.blocks, self.fs, self.output_ota = circuit, blocks.check(), fs, output
        self.names = list(circuit.otas)
        self.index = {name: i for i, name in enumerate(self.names)}
        self.island = {otas[1]: name for name, otas in circuit.otas.items()}
        self.output = {otas[2]: name for name, otas in circuit.otas.items()}
        if circuit.source in self.island or circuit.source in self.output:
            raise ModelError("the input net is also an OTA net")
        self.role = {phase: self._roles(phase) for phase in (1, 2)}
        self.plates = self._merged()
        self.settle = {(name, phase): self._settling(name, phase) for name in self.names for phase in (1, 2)}

    # unknowns: o then g, phase 1 then 2, for each OTA
    def column(self, quantity, name, phase):
        return 4 * self.index[name] + 2 * (quantity == "g") + phase - 1

    def _roles(self, phase):
        """What each net is tied to at the end of a phase: ('g', OTA), ('o', OTA), ('vin',) or None."""
        fixed = {net: ("g", name) for net, name in self.island.items()}
        fixed |= {net: ("o", name) for net, name in self.output.items()}
        fixed[self.circuit.source] = ("vin",)
        closed = {}
        for a, b, on in self.circuit.switches:
            if on == phase:
                closed.setdefault(a, []).append(b)
                closed.setdefault(b, []).append(a)
        switched = {net for a, b, _ in self.circuit.switches for net in (a, b)}
        roles = {}
        for start in {net for a, b, _ in self.circuit.plates for net in (a, b)}:
            if start in fixed or start in GROUNDS or start in self.circuit.quiet:
                roles[start] = fixed.get(start)
                continue
            if start not in switched:
                raise ModelError(f"net {start} holds a capacitor plate, but no switch, OTA or supply reaches it")
            seen, queue, found = {start}, [start], []
            while queue:
                for other in closed.get(queue.pop(), []):
                    if other in fixed or other in GROUNDS:
                        found.append(fixed.get(other))
                    elif other not in seen:
                        seen.add(other)
                        queue.append(other)
            if not found:
                raise ModelError(f"net {start} floats at the end of phase {phase}")
            if len(set(found)) > 1:
                raise ModelError(f"net {start} ties {found} together in phase {phase}")
            roles[start] = found[0]
        return roles

    def _merged(self):
        """Plates that touch an island in some phase, summed by net pair."""
        def on_island(net):
            return any((self.role[phase].get(net) or (None,))[0] == "g" for phase in (1, 2))

        merged = {}
        for a, b, value in self.circuit.plates:
            if a != b and (on_island(a) or on_island(b)):
                key = tuple(sorted((a, b)))
                merged[key] = merged.get(key, 0.0) + value
        for name, (_, island, _) in self.circuit.otas.items():
            key = (island, f"{name} input")
            merged[key] = merged.get(key, 0.0) + self.blocks.input_f
        return [(a, b, value) for (a, b), value in merged.items()]

    def members(self, name, phase):
        return {net for net, role in self.role[phase].items() if role == ("g", name)}

    def feedback_factor(self, name, phase):
        """Capacitance from the island to its own output over all the island's capacitance."""
        members = self.members(name, phase)
        total = output = 0.0
        for a, b, value in self.plates:
            if (a in members) == (b in members):
                continue
            total += value
            other = b if a in members else a
            if self.role[phase].get(other) == ("o", name):
                output += value
        return output / total, total

    def loads(self, name, phase):
        """Capacitance (farads) at an OTA in a phase, by the number of switches in its path.

        Returns feedback (island to own output), rest (island to anything else) and load (output
        to anything but the island), each as {switches: farads}. The rest leaves out the OTA's own
        input capacitance, and the load leaves out capacitance to nets inside an OTA (the Miller
        capacitor), because a simulated OTA brings both.
        """
        role = self.role[phase]
        _, island, output = self.circuit.otas[name]
        members = self.members(name, phase)
        inside = self.circuit.quiet - GROUNDS - set(self.island) - set(self.output) - {self.circuit.source}

        def switches(net):
            # a net that only a closed switch ties to its role
            return int(net in role and net not in (island, output, self.circuit.source)
                       and net not in self.island and net not in self.output and net not in GROUNDS
                       and net not in self.circuit.quiet)

        found = {"feedback": {}, "rest": {}, "load": {0: OUTPUT_LOAD if name == self.output_ota else 0.0}}

        def add(kind, count, value):
            found[kind][count] = found[kind].get(count, 0.0) + value

        for a, b, value in self.plates:
            for near, far in ((a, b), (b, a)):
                if near in members and far not in members and not far.endswith(" input"):
                    kind = "feedback" if role.get(far) == ("o", name) else "rest"
                    add(kind, switches(near) + switches(far), value)
        for a, b, value in self.circuit.plates:
            for near, far in ((a, b), (b, a)):
                if (role.get(near) == ("o", name) and role.get(far) != ("o", name) and far not in members
                        and far not in inside):
                    add("load", switches(near) + switches(far), value)
        return found

    def phase_time(self):
        """Time each phase's switches are all closed."""
        time = 0.5 / self.fs - self.blocks.dead_s
        if not time > 0:
            raise ModelError(f"the dead time ({self.blocks.dead_s:g} s) leaves no phase at {self.fs:g} Hz")
        return time

    def _settling(self, name, phase):
        """Error fraction left at the end of a phase: OTA loop and, in the OTA's own phase, its switches."""
        if math.isinf(self.blocks.unity_hz) and self.blocks.switch_tau_s == 0:
            return 0.0
        beta, _ = self.feedback_factor(name, phase)
        tau = 1 / (2 * math.pi * self.blocks.unity_hz * beta)
        if phase == self.circuit.otas[name][0]:
            tau += self.blocks.switch_tau_s * self.circuit.switched.get(name, 0.0) / Blocks.SWITCH_LOAD
        return math.exp(-self.phase_time() / tau)

    def settling_error(self):
        """Worst error fraction left at the end of any OTA's phase."""
        return max(self.settle.values())

    def equations(self, frequency):
        """Matrix of the charge and OTA equations, and the input's column, at one frequency."""
        size = 4 * len(self.names)
        back = np.exp(-2j * math.pi * frequency / self.fs)
        half = np.exp(-1j * math.pi * frequency / self.fs)
        matrix = np.zeros((size, size), complex)
        source = np.zeros(size, complex)

        def voltage(row, net, phase, weight):
            # phase 0 is phase 2 of the period before
            factor = back if phase == 0 else 1.0
            phase = phase or 2
            role = self.role[phase].get(net)
            if role is None:
                return
            if role[0] == "vin":
                # vin runs on between the two phase ends: it is sampled half a period before phase 2 ends
                source[row] -= weight * factor * (half if phase == 1 else 1.0)
            else:
                matrix[row, self.column(*role, phase)] += weight * factor

        # charge balance of each island
        for name in self.names:
            for phase in (1, 2):
                row = self.column("o", name, phase)
                members = self.members(name, phase)
                for a, b, value in self.plates:
                    for near, far in ((a, b), (b, a)):
                        if near not in members:
                            continue
                        voltage(row, near, phase, value)
                        voltage(row, far, phase, -value)
                        voltage(row, near, phase - 1, -value)
                        voltage(row, far, phase - 1, value)

        # each OTA: g = -o/A once settled, with the unsettled part of the step from the phase before
        inverse_gain = 1 / self.blocks.gain
        for name in self.names:
            for phase in (1, 2):
                row = self.column("g", name, phase)
                error = self.settle[(name, phase)]
                beta, _ = self.feedback_factor(name, phase)
                before = (self.column("o", name, phase - 1 or 2), back if phase == 1 else 1.0)
                matrix[row, self.column("g", name, phase)] += 1
                matrix[row, self.column("o", name, phase)] += inverse_gain / (1 - error) + beta * error / (1 - error)
                matrix[row, before[0]] += before[1] * (-error * inverse_gain / (1 - error) - beta * error / (1 - error))
        return matrix, source

    def solve(self, frequencies, drive="vin", phase=2):
        """Output of the output OTA at the end of a phase (2 unless asked), per unit drive.

        drive is "vin", ("charge", OTA) for a unit charge into an island in its own phase,
        ("noise", OTA) for a unit voltage in series with an OTA's input through both phases, or
        ("noise", OTA, phase) for one that acts in one phase only.
        """
        result = np.zeros(len(np.atleast_1d(frequencies)), complex)
        for position, frequency in enumerate(np.atleast_1d(frequencies)):
            matrix, source = self.equations(frequency)
            rhs = np.zeros_like(source)
            if drive == "vin":
                rhs = source
            elif drive[0] == "charge":
                rhs[self.column("o", drive[1], self.circuit.otas[drive[1]][0])] = 1.0
            elif drive[0] == "noise":
                half = np.exp(-1j * math.pi * frequency / self.fs)
                for acting in drive[2:] or (1, 2):
                    rhs[self.column("g", drive[1], acting)] = half if (acting == 1 and len(drive) == 2) else 1.0
            result[position] = np.linalg.solve(matrix, rhs)[self.column("o", self.output_ota, phase)]
        return result

    # Figures

    def sampled(self, frequencies):
        return self.solve(frequencies)

    def held(self, frequencies):
        """Response of the output as a waveform, at the tone's own frequency.

        With ideal OTAs it is the sampled response with the zero-order hold's droop. With a finite
        unity frequency it comes from the output's path through each phase (see continuous).
        """
        frequencies = np.asarray(frequencies, float)
        if math.isinf(self.blocks.unity_hz):
            return self.sampled(frequencies) * np.sinc(frequencies / self.fs)
        return np.array([self.continuous(frequency)["held"] for frequency in np.atleast_1d(frequencies)])

    # Paths within the phases

    def _island_plates(self, phase):
        """Each plate from an island's net to a net off that island in a phase: (OTA, near, far, farads)."""
        for name in self.names:
            members = self.members(name, phase)
            for a, b, value in self.plates:
                for near, far in ((a, b), (b, a)):
                    if near in members and far not in members:
                        yield name, near, far, value

    # Extracted wiring can tie an island to the input within a phase. Up to this share of the
    # island's capacitance it counts in the island's total, and the input's movement through it
    # within the phase is left out.
    INPUT_TIE_SHARE = 1e-3

    def _islands(self, phase):
        """Island voltages in a phase as g = P·o + R·Q, from the charges Q and the outputs o."""
        size = len(self.names)
        total = np.zeros((size, size))
        outputs = np.zeros((size, size))
        tied = np.zeros(size)
        for name, near, far, value in self._island_plates(phase):
            row = self.index[name]
            total[row, row] += value
            role = self.role[phase].get(far)
            if role is None:
                continue
            if role[0] == "o":
                outputs[row, self.index[role[1]]] += value
            elif role[0] == "g":
                total[row, self.index[role[1]]] -= value
            else:
                tied[row] += value
        for name in self.names:
            row = self.index[name]
            if tied[row] > self.INPUT_TIE_SHARE * total[row, row]:
                raise ModelError(f"{tied[row] * 1e15:.3g} fF ties the input to {name}'s island in phase "
                                 f"{phase}: the paths within a phase take the input through sampled "
                                 "capacitors only")
        inverse = np.linalg.inv(total)
        return inverse @ outputs, inverse

    def _charges(self, phase):
        """Island charges of a phase from the phase before's end: Q = U·o + W·g + u·vin."""
        size = len(self.names)
        before = 2 if phase == 1 else 1
        maps = {"o": np.zeros((size, size)), "g": np.zeros((size, size))}
        source = np.zeros(size)
        for name, near, far, value in self._island_plates(phase):
            row = self.index[name]
            for net, sign in ((near, value), (far, -value)):
                role = self.role[before].get(net)
                if role is None:
                    continue
                if role[0] == "vin":
                    source[row] += sign
                else:
                    maps[role[0]][row, self.index[role[1]]] += sign
        return maps["o"], maps["g"], source

    def _phase_system(self, phase):
        """The state [o, Q] of a phase moves as d/dt [o, Q] = K·[o, Q], each OTA as do/dt = -w_u·(g + o/A)."""
        size = len(self.names)
        outputs, charges = self._islands(phase)
        rate = 2 * math.pi * self.blocks.unity_hz
        system = np.zeros((2 * size, 2 * size))
        system[:size, :size] = -rate * (outputs + np.eye(size) / self.blocks.gain)
        system[:size, size:] = -rate * charges
        return system, outputs, charges

    @functools.cached_property
    def _phases(self):
        """The phases' systems, their propagators over a half period and their charge maps, which no
        frequency changes."""
        half = 0.5 / self.fs
        systems = {phase: self._phase_system(phase) for phase in (1, 2)}
        ends = {phase: linalg.expm(systems[phase][0] * half) for phase in (1, 2)}
        charges = {phase: self._charges(phase) for phase in (1, 2)}
        return systems, ends, charges

    def continuous(self, frequency):
        """Outputs through a period of steady state for a unit input phasor, OTAs as single poles.

        Phase 1 of period n runs from nT - T/2 to nT and phase 2 from nT to nT + T/2, and phasors
        are referred to nT + T/2, as in equations(). Each island's charge is fixed through a phase, so
        its voltage follows the outputs, and each OTA's output follows its island. Returns the
        states at the start of each phase and "held", the output waveform's component at the
        frequency. The phase edges are taken as instants: the dead time is left out here.
        """
        if math.isinf(self.blocks.unity_hz):
            raise ModelError("the paths within a phase need a finite OTA unity frequency")
        size, half = len(self.names), 0.5 / self.fs
        omega = 2 * math.pi * frequency
        back = np.exp(-1j * omega * 2 * half)
        systems, ends, charges = self._phases

        # unknowns: o at the start of phase 1 (o_b of the period before, times back) is written
        # through o_b; o_a starts phase 2; Q1 and Q2 are the phases' island charges
        o_a, o_b, q1, q2 = (slice(k * size, (k + 1) * size) for k in range(4))
        matrix = np.zeros((4 * size, 4 * size), complex)
        rhs = np.zeros(4 * size, complex)
        identity = np.eye(size)
        end1, end2 = ends[1], ends[2]
        # o_a = Phi1·(back·o_b) + Gamma1·Q1
        matrix[o_a, o_a] = identity
        matrix[o_a, o_b] = -back * end1[:size, :size]
        matrix[o_a, q1] = -end1[:size, size:]
        # o_b = Phi2·o_a + Gamma2·Q2
        matrix[o_b, o_b] = identity
        matrix[o_b, o_a] = -end2[:size, :size]
        matrix[o_b, q2] = -end2[:size, size:]
        # Q1 from the end of phase 2 of the period before, vin there included
        start, gain_o, gain_g = charges[1][0], systems[2][1], systems[2][2]
        matrix[q1, q1] = identity
        matrix[q1, o_b] = -back * (start + charges[1][1] @ gain_o)
        matrix[q1, q2] = -back * charges[1][1] @ gain_g
        rhs[q1] = back * charges[1][2]
        # Q2 from the end of phase 1, vin sampled there
        start, gain_o, gain_g = charges[2][0], systems[1][1], systems[1][2]
        matrix[q2, q2] = identity
        matrix[q2, o_a] = -(start + charges[2][1] @ gain_o)
        matrix[q2, q1] = -charges[2][1] @ gain_g
        rhs[q2] = np.exp(-1j * omega * half) * charges[2][2]
        solution = np.linalg.solve(matrix, rhs)

        states = {1: np.concatenate([back * solution[o_b], solution[q1]]),
                  2: np.concatenate([solution[o_a], solution[q2]])}
        output = self.index[self.output_ota]
        held = 0.0
        for phase, shift in ((1, 2 * half), (2, half)):
            # integral of exp((K - jw)t) over the phase, from the augmented exponential
            system = systems[phase][0]
            augmented = np.zeros((4 * size, 4 * size), complex)
            augmented[:2 * size, :2 * size] = system - 1j * omega * np.eye(2 * size)
            augmented[:2 * size, 2 * size:] = np.eye(2 * size)
            integral = linalg.expm(augmented * half)[:2 * size, 2 * size:]
            held += np.exp(1j * omega * shift) * (integral @ states[phase])[output] / (2 * half)
        return {"held": held, "states": states, "sampled": solution[o_b][output]}

    def ripple_db(self, edge, points=1001):
        gain = 20 * np.log10(np.abs(self.sampled(np.linspace(0.0, edge, points))))
        return float(gain.max() - gain.min())

    def offset(self):
        """DC shift of the output from the charge the early switches inject into every island."""
        return float(sum(self.blocks.injected_c * self.solve([0.0], ("charge", name))[0].real for name in self.names))

    def ktc_density(self, frequencies):
        """One-sided density (V2/Hz) of the sampled output from kT/C of every switched capacitor.

        Each switched capacitor leaves kT·C of charge variance at the end of both phases, white over
        0 to fs/2, as the capacitor tool counts it.
        """
        kt = BOLTZMANN * (self.blocks.temp_c + 273.15)
        total = np.zeros(len(frequencies))
        for name in self.names:
            transfer = np.abs(self.solve(frequencies, ("charge", name))) ** 2
            total += 2 * kt * self.circuit.switched[name] * (2 / self.fs) * transfer
        return total

    def holds(self, name, phase):
        """Whether the end of the phase keeps the OTA's noise: a switched capacitor on its island or
        output opens then, or the OTA drives the filter's output, which is read as it stands."""
        if name == self.output_ota:
            return True
        loads = self.loads(name, phase)
        return any(count and farads >= 1e-18 for kind in ("rest", "load") for count, farads in loads[kind].items())

    def sampled_noise(self, name, phase):
        """Variance (V2) of an OTA's white input noise as the end of a phase samples it.

        Above fs/2 it is the closed-loop noise that the switched capacitors hold in this phase,
        referred to the OTA's input (Blocks.closed_loop). Below fs/2 the white part is the
        open-loop input density at fs/2, and what lies above that is left to ota_density.
        """
        # Where nothing holds it, the island's charge and every held plate are untouched by the
        # OTA's noise in this phase, so none of it is kept (its transfer to the output is zero).
        if not self.holds(name, phase):
            return 0.0
        spectra = self.blocks.closed_loop or {}
        if (name, phase) not in spectra:
            raise ModelError(f"no closed-loop noise spectrum for {name} in phase {phase}")
        frequency, density = (np.asarray(values, float) for values in spectra[(name, phase)])
        edge = self.fs / 2
        above = integral_above(frequency, density, edge)
        if density[-1] * frequency[-1] > 0.01 * above:
            raise ModelError(f"closed-loop noise of {name} in phase {phase} has not fallen off by "
                             f"{frequency[-1]:g} Hz")
        return above + self.blocks.input_noise([edge])[0] * edge

    def ota_density(self, frequencies):
        """One-sided density (V2/Hz) of the sampled output from the OTAs' input noise.

        The white part is sampled independently at the end of each phase (see sampled_noise) and
        folds flat over 0 to fs/2. What lies above the input density at fs/2 in band (flicker) is
        a slow input that both phases see. This is an estimate: ngspice has no periodic noise analysis.
        """
        frequencies = np.asarray(frequencies, float)
        floor = self.blocks.input_noise([self.fs / 2])[0]
        excess = np.clip(self.blocks.input_noise(frequencies) - floor, 0, None)
        total = np.zeros(len(frequencies))
        for name in self.names:
            total += excess * np.abs(self.solve(frequencies, ("noise", name))) ** 2
            for phase in (1, 2):
                sampled = self.sampled_noise(name, phase)
                total += sampled * (2 / self.fs) * np.abs(self.solve(frequencies, ("noise", name, phase))) ** 2
        return total

    def noise_rms(self, band, points=400, ktc=True, ota=True):
        """Noise of the held output in a band (V rms): kT/C, the OTAs or both."""
        frequencies = np.linspace(*band, points)
        density = np.zeros(points)
        if ktc:
            density = density + self.ktc_density(frequencies)
        if ota:
            density = density + self.ota_density(frequencies)
        density = density * np.sinc(frequencies / self.fs) ** 2
        return math.sqrt(np.trapezoid(density, frequencies))

    def at_rate(self, fs):
        """The same circuit and blocks clocked at another sample rate (range B is half of range A)."""
        return Model(self.circuit, self.blocks, fs, self.output_ota)

    def held_waveform(self, tones, start, stop, step=0.5e-6, tone_start=0.0, edge_step=5e-9, edge_span=2e-6):
        """The output and its source over a span, for tones of (amplitude, frequency) in steady state.

        The tones are sines from tone_start, as the benches drive them. With ideal OTAs the output
        steps at the start of each phase 2, from n/fs on, and holds for a period. With a finite unity
        frequency it follows the path of continuous(), on a grid of edge_step for edge_span after
        each phase edge and of step after that.
        """
        if math.isinf(self.blocks.unity_hz):
            return self._staircase(tones, start, stop, step, tone_start)
        half = 0.5 / self.fs
        offsets = np.concatenate([np.arange(0.0, min(edge_span, half), edge_step),
                                  np.arange(min(edge_span, half), half - step / 2, step)])
        periods = np.arange(math.floor(start * self.fs) - 1, math.ceil(stop * self.fs) + 2)
        # phase 1 of period n starts at (n - 1/2)/fs and phase 2 at n/fs
        starts = {1: periods / self.fs - half, 2: periods / self.fs}
        time = np.concatenate([np.add.outer(starts[phase], offsets) for phase in (1, 2)], axis=1).ravel()
        order = np.argsort(time, kind="stable")
        level = np.zeros(time.size)
        output = self.index[self.output_ota]
        # the output's row of each propagator, the same for every tone
        systems, _, _ = self._phases
        rows = {phase: np.array([linalg.expm(systems[phase][0] * offset)[output] for offset in offsets])
                for phase in (1, 2)}
        for amplitude, frequency in tones:
            phasor = -1j * amplitude * np.exp(-2j * math.pi * frequency * tone_start)
            found = self.continuous(frequency)
            reference = np.exp(2j * math.pi * frequency * (periods / self.fs + half)) * phasor
            paths = []
            for phase in (1, 2):
                path = rows[phase] @ found["states"][phase]
                paths.append(np.real(np.outer(reference, path)))
            level += np.concatenate(paths, axis=1).ravel()
        time, level = time[order], level[order]
        keep = (time >= start - 1e-12) & (time <= stop + 1e-12)
        time, level = time[keep], level[keep]
        tone = sum(amplitude * np.sin(2 * math.pi * frequency * (time - tone_start)) for amplitude, frequency in tones)
        return time, tone, level

    def _staircase(self, tones, start, stop, step, tone_start):
        """Held output of ideal OTAs: steps at the start of each phase 2 that hold for a period.

        The steps' place within the period sets the phase of the fitted output, not its size.
        """
        time = np.arange(start, stop + step / 2, step)
        tone = np.zeros_like(time)
        steps = np.arange(math.floor(start * self.fs) - 1, math.ceil(stop * self.fs) + 1) / self.fs
        held = np.zeros_like(steps)
        for amplitude, frequency in tones:
            phasor = -1j * amplitude * np.exp(-2j * math.pi * frequency * tone_start)
            tone += amplitude * np.sin(2 * math.pi * frequency * (time - tone_start))
            gain = self.sampled([frequency])[0]
            # the phasors are referred to the end of phase 2, half a period after the step
            held += np.real(gain * phasor * np.exp(2j * math.pi * frequency * (steps + 0.5 / self.fs)))
        level = held[np.searchsorted(steps, time, side="right") - 1]
        return time, tone, level


def build(spec, blocks, netlist=None, root=ROOT):
    """Model of the built filter with capacitors from the netlists and the blocks' figures."""
    network = design.design(spec).built
    return Model(circuit_from_netlists(network, blocks, netlist, root), blocks, spec["fs_hz"])
