"""Model bench: block runs at the corner, then the model's ripple and dynamic range."""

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
  let i = i + 1
end
echo "figure switch_tau_s $&worst"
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
    return {"ota": OTA_DECK.format(small=MIM_SIDES[0], large=MIM_SIDES[1], **paths),
            "injection": INJECTION_DECK.format(**paths),
            "switch": SWITCH_DECK.format(half=vdd / 2, **paths)}


def blocks_from(figures, noise_file, temp_c):
    """Block figures for the model; anything missing or unreadable raises."""
    expected = ("gain_db", "input_f", "mim_small", "mim_large", "unity_hz", "injected_c", "switch_tau_s")
    if missing := [name for name in expected if name not in figures]:
        raise BenchError(f"block runs gave no {', '.join(missing)}")
    try:
        data = np.loadtxt(noise_file)
    except (OSError, ValueError) as error:
        raise BenchError(f"{noise_file}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise BenchError(f"{noise_file}: expected frequency and density columns")

    # C = ca (side + dw)^2 at both sizes gives the area and edge terms
    small, large = (math.sqrt(figures[name]) for name in ("mim_small", "mim_large"))
    root_ca = (large - small) / (MIM_SIDES[1] - MIM_SIDES[0])
    return model.Blocks(temp_c=temp_c, mim_ca=root_ca ** 2, mim_dw=small / root_ca - MIM_SIDES[0],
                        gain_db=figures["gain_db"], unity_hz=figures["unity_hz"], input_f=figures["input_f"],
                        switch_tau_s=figures["switch_tau_s"], injected_c=figures["injected_c"],
                        noise_hz=data[:, 0], noise_v2=data[:, 1] ** 2).check()


def run_blocks(work, workers=2):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp_c = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    jobs = decks(header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(lambda name: simulate(work / name, jobs[name]), jobs)))
    figures = {name: value for found in results.values() for name, value in found.items()}
    return blocks_from(figures, work / "ota" / "noise.txt", temp_c)


def block_figures(blocks):
    return {"ota_gain_db": blocks.gain_db, "ota_unity_mhz": blocks.unity_hz / 1e6,
            "ota_input_pf": blocks.input_f * 1e12, "switch_tau_ns": blocks.switch_tau_s * 1e9,
            "injected_fc": blocks.injected_c * 1e15, "mim_ff_per_um2": blocks.mim_ca * 1e15,
            "mim_edge_um": blocks.mim_dw}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    blocks = run_blocks(work)
    spec = design.read_spec(ROOT / "spec/filter.toml")
    filter_model = model.build(spec, blocks, os.environ["SIGNOFF_NETLIST"])

    # Output noise is an estimate: ngspice has no periodic noise analysis, so
    # the OTA part is folded by hand from .noise (see Model.ota_density).
    ktc = filter_model.noise_rms(NOISE_BAND, ota=False)
    total = filter_model.noise_rms(NOISE_BAND)
    figures = block_figures(blocks) | {
        "ripple_db": filter_model.ripple_db(spec["passband_hz"]),
        "noise_uv": total * 1e6,
        "ktc_noise_uv": ktc * 1e6,
        "dr_db": 20 * math.log10(FULL_SCALE_RMS / total),
        "offset_mv": filter_model.offset() * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, design.SpecError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
