"""Model bench: block runs at the corner, then the model's ripple and dynamic range."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from belowband import design, model  # noqa: E402

FULL_SCALE_RMS = 0.8 / (2 * math.sqrt(2))
NOISE_BAND = (20.0, 5000.0)
MIM_SIDES = (10.0, 40.0)
CLOCK_HALF_PERIOD = 10e-6
LOOP_NOISE_SWEEP = "dec 40 1k 1g"

OTA_DECK = """\
* model bench: OTA gain, unity frequency, input capacitance and noise; MIM capacitance
.include {header}
.include {netlist}
.include {root}/cells/ota.spice

vsup vdd 0 {{vdd}}
ibench vdd vbn 10u
xbias vbn 0 bias
vref vref 0 {{vdd/2}}

* The output sets its own DC level through 1 Gohm, and the drive reaches inn
* through 1 F, so the loop is open above a fraction of a nanohertz.
vdrive drive vref dc 0 ac 1
cdrive drive inn 1
rdc out inn 1g
xota vref inn out vbn vdd 0 ota
cload out 0 5p

* kit MIM at two sizes, for its area and edge terms at this corner
vm1 m1 0 dc 0 ac 1
xm1 m1 0 sky130_fd_pr__cap_mim_m3_1 w={small} l={small}
vm2 m2 0 dc 0 ac 1
xm2 m2 0 sky130_fd_pr__cap_mim_m3_1 w={large} l={large}

.control
set num_threads=1
op
ac lin 1 1 1
let gain_db = db(v(out)/v(inn))
echo "figure gain_db $&gain_db"
ac lin 1 1k 1k
* less what the 1 Gohm carries from the output
let input_f = imag(-i(vdrive) + (v(out) - v(inn))/1g)/(2*pi*1k*real(v(inn)))
let mim_small = -imag(i(vm1))/(2*pi*1k)
let mim_large = -imag(i(vm2))/(2*pi*1k)
echo "figure input_f $&input_f"
echo "figure mim_small $&mim_small"
echo "figure mim_large $&mim_large"
ac dec 40 1k 1g
let loop_db = db(v(out)/v(inn))
meas ac unity_hz when loop_db=0 fall=1
echo "figure unity_hz $&unity_hz"
* no KLU here: it breaks .noise
noise v(out) vdrive dec 20 1 100meg
* the spectra are the plot before the integrated one
setplot previous
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
"""

INJECTION_DECK = """\
* model bench: charge the two early switches of one island inject each period
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vref vref 0 {{vdd/2}}

* the OTA holds the virtual ground at vref, and vsense takes what reaches it
vsense vga vref 0
xat1 ta vga p1e p1eb vdd 0 tgate
xat2 ta vref p2e p2eb vdd 0 tgate
cta ta 0 3p

* early phases, 20 us period, 1 ns edges, 20 ns apart
vp1 p1e 0 pulse(0 {{vdd}} 20n 1n 1n 9.96u 20u)
vp1b p1eb 0 pulse({{vdd}} 0 20n 1n 1n 9.96u 20u)
vp2 p2e 0 pulse(0 {{vdd}} 10.02u 1n 1n 9.96u 20u)
vp2b p2eb 0 pulse({{vdd}} 0 10.02u 1n 1n 9.96u 20u)

.tran 1n 60u 0 5n
.control
set num_threads=1
run
meas tran charge integ i(vsense) from=40u to=60u
echo "figure injected_c $&charge"
.endc
.end
"""

SWITCH_DECK = """\
* model bench: two tgates in series into 3 pF, time constant at three levels
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}

.subckt pair top vdd vss level=0.9
vsrc src vss pwl(0 {{level-0.1}} 200n {{level-0.1}} 201n {{level}})
xs1 src mid vdd vss vdd vss tgate
xs2 mid top vdd vss vdd vss tgate
ctop top vss 3p
.ends pair

xl1 t1 vdd 0 pair level=0.41
xl2 t2 vdd 0 pair level={{vdd/2}}
xl3 t3 vdd 0 pair level=1.21

.tran 0.2n 1u 0 0.5n
.control
set num_threads=1
run
let worst = 0
let best = 1
compose levels values 0.41 {half} 1.21
let i = 0
while i < 3
  let j = i + 1
  let first = levels[i] - 0.1 * exp(-1)
  let second = levels[i] - 0.1 * exp(-2)
  meas tran t_e1 when v(t$&j)=$&first rise=1
  meas tran t_e2 when v(t$&j)=$&second rise=1
  let tau = t_e2 - t_e1
  if tau > worst
    let worst = tau
  end
  if tau < best
    let best = tau
  end
  let i = i + 1
end
echo "figure switch_tau_s $&worst"
echo "figure switch_fast_tau_s $&best"
.endc
.end
"""


CLOCK_DECK = """\
* model bench: clock generator phases from an ideal-edged clk_fs at 50 kHz
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}
vref ref 0 {{vdd/2}}
vfs clk_fs 0 pulse(0 {{vdd}} 10u 1n 1n {high}u {period}u)
xgen clk_fs p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clockgen
cwfs clk_fs 0 20f

* phase line load as in the clocks bench, 24 tgates and 310 fF a line
.subckt phase_load clk clkb ref vdd vss
{tgates}
cwire clk vss 310f
cwireb clkb vss 310f
.ends phase_load

xl1 p1 p1b ref vdd 0 phase_load
xl1e p1e p1eb ref vdd 0 phase_load
xl2 p2 p2b ref vdd 0 phase_load
xl2e p2e p2eb ref vdd 0 phase_load

* a few steps on every phase edge, as in the clocks bench
.options trtol=1
.tran 10n 62u

.control
set num_threads=1
save p1 p1b p2 p2b p1e p1eb p2e p2eb
run
set wr_singlescale
set numdgt=12
wrdata phases.txt v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb)
.endc
.end
"""

LOOP_NOISE_DECK = """\
* model bench: noise of each OTA in its closed loop, with the feedback and loads of each phase
.include {header}
.include {netlist}
.include {root}/cells/ota.spice

vsup vdd 0 {{vdd}}
ibench vdd vbn 10u
xbias vbn 0 bias
vref vref 0 {{vdd/2}}
* .noise wants an AC source to refer its input noise to, which we don't use
vac ac 0 dc 0 ac 1
rac ac 0 1k

* Each OTA sees its feedback from out to inn, the rest of its island from inn
* to vref and its load at out, each through the resistance of the switches in
* its path. A 1 GH inductor across the feedback sets the operating point. The
* noise that counts is across the switched capacitors, behind their switches.
{loops}

.control
set num_threads=1
* no KLU here: it breaks .noise
op
{analyses}
.endc
.end
"""


class BenchError(Exception):
    pass


def simulate(folder, deck):
    """Run one deck in its own folder; returns the figures it echoed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log_path = folder / "ngspice.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.log")
    figures = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)\s*$", log, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{folder}: figure {name} is {value!r}, not a number") from None
    return figures


def decks(header, netlist, vdd):
    paths = {"header": header, "netlist": netlist, "root": ROOT}
    tgates = "\n".join(f"x{index} ref ref clk clkb vdd vss tgate" for index in range(1, 25))
    period = 2 * CLOCK_HALF_PERIOD * 1e6
    return {"ota": OTA_DECK.format(small=MIM_SIDES[0], large=MIM_SIDES[1], **paths),
            "injection": INJECTION_DECK.format(**paths),
            "switch": SWITCH_DECK.format(half=vdd / 2, **paths),
            "clock": CLOCK_DECK.format(tgates=tgates, high=f"{period / 2 - 0.001:g}", period=f"{period:g}", **paths)}


def read_noise(path):
    """Frequencies and density (V2/Hz) of an ngspice noise spectrum, which wrdata writes in V/sqrt(Hz)."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise BenchError(f"{path}: expected frequency and density columns")
    return data[:, 0], data[:, 1] ** 2


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def dead_time(path, vdd, settle=15e-6):
    """Half period less the shortest time that all four lines of a phase are closed."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 9:
        raise BenchError(f"{path}: expected time and eight phase lines")
    time, level = data[:, 0], vdd / 2
    shortest = math.inf
    for first in (1, 5):
        # true lines close rising, complements close falling
        lines = [(data[:, first + offset], offset % 2 == 0) for offset in range(4)]
        closes = [crossings(time, value, level, true) for value, true in lines]
        opens = [crossings(time, value, level, not true) for value, true in lines]
        starts = [moment for moment in closes[0] if moment > settle]
        if len(starts) < 2:
            raise BenchError(f"{path}: fewer than two whole phases after {settle:g} s")
        for start in starts:
            closed = max(moments[moments > start - 1e-6].min(initial=math.inf) for moments in closes)
            opened = min(moments[moments > start].min(initial=math.inf) for moments in opens)
            if math.isfinite(opened):
                shortest = min(shortest, opened - closed)
    if not 0 < shortest < CLOCK_HALF_PERIOD:
        raise BenchError(f"{path}: no phase found closed for part of a half period")
    return CLOCK_HALF_PERIOD - shortest


def blocks_from(figures, noise_file, temp_c, dead_s=0.0):
    """Block figures for the model; anything missing or unreadable raises."""
    expected = ("gain_db", "input_f", "mim_small", "mim_large", "unity_hz", "injected_c", "switch_tau_s",
                "switch_fast_tau_s")
    if missing := [name for name in expected if name not in figures]:
        raise BenchError(f"block runs gave no {', '.join(missing)}")
    frequency, density = read_noise(noise_file)

    # C = ca (side + dw)^2 at both sizes gives the area and edge terms
    small, large = (math.sqrt(figures[name]) for name in ("mim_small", "mim_large"))
    root_ca = (large - small) / (MIM_SIDES[1] - MIM_SIDES[0])
    return model.Blocks(temp_c=temp_c, mim_ca=root_ca ** 2, mim_dw=small / root_ca - MIM_SIDES[0],
                        gain_db=figures["gain_db"], unity_hz=figures["unity_hz"], input_f=figures["input_f"],
                        switch_tau_s=figures["switch_tau_s"], switch_fast_tau_s=figures["switch_fast_tau_s"],
                        injected_c=figures["injected_c"], dead_s=dead_s,
                        noise_hz=frequency, noise_v2=density).check()


def run_blocks(work, workers=2):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp_c = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    jobs = decks(header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(lambda name: simulate(work / name, jobs[name]), jobs)))
    figures = {name: value for found in results.values() for name, value in found.items()}
    return blocks_from(figures, work / "ota" / "noise.txt", temp_c, dead_time(work / "clock" / "phases.txt", vdd))


def loop_noise_deck(filter_model, header, netlist):
    """The closed-loop noise deck, and for each OTA and phase its probes: (file, farads, is output)."""
    # The fastest level's resistance filters the held noise least, so the estimate is not biased low.
    switch_ohm = filter_model.blocks.switch_fast_tau_s / model.Blocks.SWITCH_LOAD / 2
    loops, analyses, probes = [], ["set wr_singlescale"], {}
    for name in filter_model.names:
        for phase in (1, 2):
            label = f"{name}_p{phase}"
            island, output = f"g_{label}", f"o_{label}"
            ends = {"feedback": output, "rest": "vref", "load": "0"}
            starts = {"feedback": island, "rest": island, "load": output}
            loops += ["", f"* {name} in phase {phase}", f"x{label} vref {island} {output} vbn vdd 0 ota",
                      f"l_{label} {output} {island} 1g"]
            largest = {}
            for kind, groups in filter_model.loads(name, phase).items():
                for count, farads in sorted(groups.items()):
                    if farads < 1e-18:
                        continue
                    element = f"{kind}{count}_{label}"
                    if count and switch_ohm > 0:
                        # noiseless, because kT/C of the switched capacitors is counted apart
                        loops += [f"c{element} {starts[kind]} s{element} {farads:.6g}",
                                  f"r{element} s{element} {ends[kind]} {count * switch_ohm:.6g} noisy=0"]
                        if kind != "feedback" and farads > largest.get(kind, (0, ""))[0]:
                            largest[kind] = (farads, f"v({starts[kind]},s{element})")
                    else:
                        loops.append(f"c{element} {starts[kind]} {ends[kind]} {farads:.6g}")

            # what the switched capacitors on each side hold as their switches open
            found = [(f"noise_{label}_{side}.txt", *largest[kind], kind == "load")
                     for kind, side in (("rest", "island"), ("load", "output")) if kind in largest]
            if not found:
                if filter_model.holds(name, phase):
                    raise BenchError(f"{label}: the model holds noise here, but the loop has no switched capacitor")
                continue
            for file, _, node, _ in found:
                analyses += [f"noise {node} vac {LOOP_NOISE_SWEEP}", "setplot previous", f"wrdata {file} onoise_spectrum"]
            probes[(name, phase)] = [(file, farads, outside) for file, farads, _, outside in found]
    deck = LOOP_NOISE_DECK.format(header=header, netlist=netlist, root=ROOT, loops="\n".join(loops),
                                  analyses="\n".join(analyses))
    return deck, probes


def input_referred(filter_model, probes, folder):
    """Input-referred noise density at each OTA and phase, from the closed-loop probes.

    The island side is the island's own voltage and the output side is divided by the noise
    gain, 1/beta. Both are weighted by the switched capacitance that holds them.
    """
    spectra = {}
    for (name, phase), found in probes.items():
        beta, _ = filter_model.feedback_factor(name, phase)
        total, frequency, weight = 0.0, None, 0.0
        for file, farads, outside in found:
            points, density = read_noise(folder / file)
            if frequency is not None and not np.array_equal(points, frequency):
                raise BenchError(f"{folder / file}: frequencies differ from the other probe's")
            frequency = points
            total = total + farads * density * (beta ** 2 if outside else 1.0)
            weight += farads
        spectra[(name, phase)] = (frequency, total / weight)
    return spectra


def with_loop_noise(filter_model, work):
    """The model with the closed-loop noise of every OTA and phase, simulated at the corner."""
    deck, probes = loop_noise_deck(filter_model, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    simulate(work / "loop_noise", deck)
    spectra = input_referred(filter_model, probes, work / "loop_noise")
    blocks = dataclasses.replace(filter_model.blocks, closed_loop=spectra).check()
    return model.Model(filter_model.circuit, blocks, filter_model.fs, filter_model.output_ota)


def block_figures(blocks):
    return {"ota_gain_db": blocks.gain_db, "ota_unity_mhz": blocks.unity_hz / 1e6,
            "ota_input_pf": blocks.input_f * 1e12, "switch_tau_ns": blocks.switch_tau_s * 1e9,
            "switch_fast_tau_ns": blocks.switch_fast_tau_s * 1e9,
            "injected_fc": blocks.injected_c * 1e15, "mim_ff_per_um2": blocks.mim_ca * 1e15,
            "mim_edge_um": blocks.mim_dw, "dead_us": blocks.dead_s * 1e6}


def dynamic_range_db(noise_v):
    """Full scale, 0.8 Vpp as a sine, against the output noise (V rms)."""
    return 20 * math.log10(FULL_SCALE_RMS / noise_v)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    blocks = run_blocks(work)
    spec = design.read_spec(ROOT / "spec/filter.toml")
    filter_model = with_loop_noise(model.build(spec, blocks, os.environ["SIGNOFF_NETLIST"]), work)

    # Output noise is an estimate: ngspice has no periodic noise analysis, so
    # the OTA part is folded from .noise (see Model.ota_density).
    ktc = filter_model.noise_rms(NOISE_BAND, ota=False)
    ota = filter_model.noise_rms(NOISE_BAND, ktc=False)
    total = filter_model.noise_rms(NOISE_BAND)
    figures = block_figures(blocks) | {
        "ripple_db": filter_model.ripple_db(spec["passband_hz"]),
        "noise_uv": total * 1e6,
        "ktc_noise_uv": ktc * 1e6,
        "ota_noise_uv": ota * 1e6,
        "dr_db": dynamic_range_db(total),
        "offset_mv": filter_model.offset() * 1e3,
        "settling_error": filter_model.settling_error(),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, design.SpecError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
