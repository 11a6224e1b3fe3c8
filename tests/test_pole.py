"""Tests of the pole bench's fit, sampling and coupling reader against answers known in advance."""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import pole  # noqa: E402
from belowband import design  # noqa: E402
from belowband.measure import MeasureError  # noqa: E402

CELLS = sorted(pole.SECTIONS)


@pytest.fixture(scope="module")
def built():
    return design.design(design.read_spec(ROOT / "spec/filter.toml")).built


@pytest.fixture(scope="module")
def models(built):
    return {cell: pole.section_model(cell, built) for cell in CELLS}


def moved(model, pole_scale=1.0, q_scale=1.0, gain=1.0):
    return {tone: pole.model_response(model, tone, pole_scale, q_scale, gain) for tone in model.section.tones}


# Designed sections

def test_designed_poles_are_the_targets(models):
    spec = design.read_spec(ROOT / "spec/filter.toml")
    targets = design.target_sections(spec)
    expected = {"section1": (-pole.to_analog(targets.pole) / (2 * math.pi), None)}
    for cell, coefficients in (("biquad_lowq", targets.lowq), ("biquad_highq", targets.highq)):
        analog = pole.to_analog(np.roots([1.0, coefficients[3], coefficients[4]])[0])
        expected[cell] = (abs(analog) / (2 * math.pi), abs(analog) / (-2 * analog.real))

    # 5543 Hz and Q 4.73 for the high-Q pair; quantised capacitors move them by less than 0.1 %
    assert expected["biquad_highq"][0] == pytest.approx(5543, abs=1)
    for cell, (pole_hz, q) in expected.items():
        assert models[cell].pole_hz == pytest.approx(pole_hz, rel=1e-3)
        if q is None:
            assert models[cell].q is None and models[cell].order == 1
        else:
            assert models[cell].q == pytest.approx(q, rel=1e-3)
            assert models[cell].order == 2


def test_low_frequency_gain_of_each_section(built):
    # DC gains of the cascade are +1, -1 and -1
    for cell, gain in (("section1", 1.0), ("biquad_lowq", -1.0), ("biquad_highq", -1.0)):
        section = pole.SECTIONS[cell]
        network = pole.section_network(built, section)
        assert pole.output_response(network, section, 1.0) == pytest.approx(gain, abs=2e-3)


def test_tones_straddle_the_pole(models):
    for model in models.values():
        tones = model.section.tones
        assert min(tones) == 1e3
        assert any(tone < model.pole_hz for tone in tones[1:])
        assert any(tone > model.pole_hz for tone in tones[1:])
        assert all(tone % 500 == 0 for tone in tones)


def test_window_starts_after_the_start_up(models):
    ramp_end = pole.RAMP_START + pole.RAMP_TIME
    for model in models.values():
        tau = -1 / (pole.FS * math.log(max(abs(model.dominant))))
        assert model.section.start - ramp_end >= 9 * tau


def test_tone_amplitudes_keep_the_outputs_linear(models):
    for model in models.values():
        amplitudes = pole.tone_amplitudes(model)
        section = model.section
        for name in section.otas:
            peak = sum(amplitudes[tone] * np.abs(pole.section_response(model.network, section, tone)[name]).max()
                       for tone in section.tones)
            assert peak <= pole.OUTPUT_PEAK * (1 + 1e-9)


# Fit

@pytest.mark.parametrize("cell", CELLS)
def test_fit_recovers_a_known_pole_and_q(models, cell):
    model = models[cell]
    pole_hz, q, spread = pole.fit_pole(model, moved(model, 1.013, 0.975, 1.004))
    assert pole_hz == pytest.approx(1.013 * model.pole_hz, rel=1e-7)
    assert spread < 1e-9
    if model.q is None:
        assert q is None
    else:
        assert q == pytest.approx(0.975 * model.q, rel=1e-7)


def analog_pole(z):
    """Pole frequency and Q (None for a real pole) of the analog pole that maps onto z."""
    analog = pole.to_analog(z)
    if abs(complex(z).imag) < 1e-12:
        return -analog.real / (2 * math.pi), None
    return abs(analog) / (2 * math.pi), abs(analog) / (-2 * analog.real)


def redesigned(cell, pole_scale, q_scale):
    """The section as design.py synthesises it for a moved pole, and that pole's frequency and Q.

    The capacitors come from design.first_order, biquad_lowq or biquad_highq for the moved
    z-plane pole, with the target numerator kept, so every capacitor ratio changes, and the
    poles are those that the design tool was asked for.
    """
    spec = design.read_spec(ROOT / "spec/filter.toml")
    targets = design.target_sections(spec)
    section = pole.SECTIONS[cell]
    if cell == "section1":
        pole_hz, q = analog_pole(targets.pole)
        omega = 2 * math.pi * pole_hz * pole_scale
        moved = pole.to_sampled(-omega).real
        caps = design.first_order(moved)
        return design.Network([design.Ota("s1a", 2), design.Ota("s1b", 2)], caps), analog_pole(moved)
    b0, b1, b2, d1, d2 = targets.lowq if cell == "biquad_lowq" else targets.highq
    pole_hz, q = analog_pole(np.roots([1.0, d1, d2])[0])
    omega, q = 2 * math.pi * pole_hz * pole_scale, q * q_scale
    moved = max(pole.to_sampled(np.roots([1.0, omega / q, omega * omega]).astype(complex)), key=lambda z: z.imag)
    coefficients = (b0, b1, b2, -2 * moved.real, abs(moved) ** 2)
    if cell == "biquad_lowq":
        otas, caps = [design.Ota("b1a", 1), design.Ota("b1b", 2)], design.biquad_lowq(coefficients, section.source)
    else:
        otas, caps = [design.Ota("b2a", 1), design.Ota("b2b", 2)], design.biquad_highq(coefficients, section.source)
    return design.Network(otas, caps), analog_pole(moved)


@pytest.mark.parametrize("cell", CELLS)
def test_fit_finds_the_poles_of_a_redesigned_section(models, cell):
    # known answer: the poles that design.py was asked for, numerator and every ratio changed
    model = models[cell]
    section = model.section
    network, (pole_hz, q) = redesigned(cell, 1.02, 0.97)
    gains = {tone: pole.output_response(network, section, tone) for tone in section.tones}
    found_hz, found_q, spread = pole.fit_pole(model, gains)
    assert spread < 1e-9
    assert found_hz == pytest.approx(pole_hz, rel=1e-6)
    assert pole_hz == pytest.approx(1.02 * model.pole_hz, rel=2e-3)
    if q is None:
        assert found_q is None
    else:
        assert found_q == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("cell", CELLS)
def test_a_capacitor_change_reads_as_its_own_pole_shift(models, cell):
    # 1 % on each capacitor in turn: the fit must follow the true poles, and
    # read no shift where a capacitor only feeds the numerator
    model = models[cell]
    section = model.section
    for cap in model.network.caps:
        network = model.network.copy()
        next(c for c in network.caps if (c.ota, c.name) == (cap.ota, cap.name)).value *= 1.01
        true = pole.section_poles(network, section)
        pole_hz, q = analog_pole(true[np.argmax(np.abs(true))])
        gains = {tone: pole.output_response(network, section, tone) for tone in section.tones}
        found_hz, found_q, _ = pole.fit_pole(model, gains)
        assert found_hz == pytest.approx(pole_hz, rel=1e-7), f"{cap.ota}.{cap.name}"
        if q is not None:
            assert found_q == pytest.approx(q, rel=1e-7), f"{cap.ota}.{cap.name}"


def test_numerator_capacitor_moves_no_pole(models):
    # b2b.cff feeds vin straight to the output integrator: 1 % on it leaves the poles where they are
    model = models["biquad_highq"]
    network = model.network.copy()
    next(c for c in network.caps if (c.ota, c.name) == ("b2b", "cff")).value *= 1.01
    gains = {tone: pole.output_response(network, model.section, tone) for tone in model.section.tones}
    out = pole.figures(gains, dict(model.response), model)
    assert out["error_pct"] < 1e-6
    assert out["q_error_pct"] < 1e-6
    assert abs(out["gain_delta_db"]) > 1e-3


def test_figures_of_a_q_change_alone(models):
    model = models["biquad_highq"]
    out = pole.figures(moved(model, q_scale=1.01), moved(model), model)
    assert out["q_error_pct"] == pytest.approx(1.0, rel=1e-5)
    assert out["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["q_extracted"] == pytest.approx(1.01 * model.q, rel=1e-7)
    assert out["q_schematic"] == pytest.approx(model.q, rel=1e-7)


def test_figures_of_a_pole_shift(models):
    model = models["biquad_highq"]
    out = pole.figures(moved(model, pole_scale=0.99), moved(model), model)
    assert out["error_pct"] == pytest.approx(1.0, rel=1e-5)
    assert out["q_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["pole_hz_extracted"] == pytest.approx(0.99 * model.pole_hz, rel=1e-7)
    assert out["pole_hz_schematic"] == pytest.approx(model.pole_hz, rel=1e-7)


def test_figures_of_a_gain_step(models):
    model = models["biquad_highq"]
    out = pole.figures(moved(model, gain=10 ** (0.2 / 20)), moved(model), model)
    assert out["gain_delta_db"] == pytest.approx(0.2, abs=1e-9)
    assert out["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["q_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_figures_of_a_first_order_section(models):
    model = models["section1"]
    out = pole.figures(moved(model, pole_scale=1.02), moved(model), model)
    assert out["error_pct"] == pytest.approx(2.0, rel=1e-5)
    assert "q_extracted" not in out and "q_error_pct" not in out


def test_figures_of_equal_runs(models):
    for model in models.values():
        same = pole.figures(dict(model.response), dict(model.response), model)
        assert same["error_pct"] == pytest.approx(0.0, abs=1e-9)
        assert same["gain_delta_db"] == pytest.approx(0.0, abs=1e-9)
        assert same["pole_hz_schematic"] == pytest.approx(model.pole_hz, rel=1e-9)


def test_fit_refuses_a_response_of_another_shape(models):
    model = models["biquad_highq"]
    gains = moved(model)
    gains[6.5e3] *= -1
    with pytest.raises(MeasureError):
        pole.fit_pole(model, gains)


# Sampling of a run

def write_run(path, section, gains, tones=None, clock=True, stop=None, step=0.1e-6):
    """A wrdata file of the source, vout, p2e and vdd; vout holds the given gains at the tones."""
    tones = section.tones if tones is None else tones
    stop = section.start + pole.WINDOW if stop is None else stop
    time = np.arange(0.0, stop + step / 2, step)
    source = np.full_like(time, 0.9)
    vout = np.full_like(time, 0.9)
    for number, tone in enumerate(tones):
        amplitude = 0.02 * (number + 1)
        angle = 2 * np.pi * tone * time + number
        source += amplitude * np.sin(angle)
        gain = gains.get(tone, 0.0)
        vout += amplitude * abs(gain) * np.sin(angle + np.angle(gain))
    # p2e falls three quarters into every period, clear of the window's edges
    p2e = np.where(((time * pole.FS) % 1 >= 0.25) & ((time * pole.FS) % 1 < 0.75), 1.8, 0.0)
    if not clock:
        p2e[:] = 0.0
    vdd = np.full_like(time, 1.8)
    columns = [time, source, time, vout, time, p2e, time, vdd]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def test_gains_recover_known_phasors(tmp_path):
    section = pole.SECTIONS["biquad_highq"]
    known = {1e3: -1.02 + 0.01j, 4.5e3: 1.9 * np.exp(2.8j), 5e3: 2.3 * np.exp(2.4j), 5.5e3: 2.1 * np.exp(1.6j),
             6.5e3: 0.6 * np.exp(0.9j), 9.5e3: 0.3 * np.exp(0.2j)}
    found = pole.gains(write_run(tmp_path / "out.txt", section, known), section)
    for tone, gain in known.items():
        assert abs(found[tone] - gain) < 1e-5 * abs(gain)


def test_gains_refuse_a_missing_tone(tmp_path):
    section = pole.SECTIONS["biquad_lowq"]
    path = write_run(tmp_path / "out.txt", section, {1e3: -1.0}, tones=(1e3, 2.5e3, 3.5e3, 4.5e3, 8.5e3))
    with pytest.raises(MeasureError, match="6500 Hz"):
        pole.gains(path, section)


def test_gains_refuse_a_missing_tone_beside_few_others(tmp_path):
    # an absolute floor let this one through on the leakage of the others
    section = pole.SECTIONS["biquad_lowq"]
    path = write_run(tmp_path / "out.txt", section, {1e3: -1.0}, tones=(1e3, 3e3, 4.5e3))
    with pytest.raises(MeasureError, match="no .* Hz tone at the source"):
        pole.gains(path, section)


def test_gains_refuse_a_run_without_clock(tmp_path):
    section = pole.SECTIONS["section1"]
    path = write_run(tmp_path / "out.txt", section, {tone: 0.5 for tone in section.tones}, clock=False)
    with pytest.raises(MeasureError, match="p2e"):
        pole.gains(path, section)


def test_gains_refuse_a_short_run(tmp_path):
    section = pole.SECTIONS["section1"]
    path = write_run(tmp_path / "out.txt", section, {tone: 0.5 for tone in section.tones},
                     stop=section.start + pole.WINDOW / 2)
    with pytest.raises(MeasureError):
        pole.gains(path, section)


def test_gains_refuse_missing_and_garbled_files(tmp_path):
    section = pole.SECTIONS["section1"]
    with pytest.raises(MeasureError):
        pole.gains(tmp_path / "none.txt", section)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 0.9 0 0.9 0 0 0 1.8\n 1e-6 0.9 1e-6 oops 1e-6 0 1e-6 1.8\n")
    with pytest.raises(MeasureError):
        pole.gains(garbled, section)


def test_a_failed_simulation_raises(tmp_path):
    (tmp_path / "deck.sp").write_text("* broken deck\nxdut a b nosuchcell\n.tran 1u 10u\n.end\n")
    with pytest.raises(RuntimeError):
        pole.simulate(tmp_path)


# Coupling

NETLIST = """\
* small extracted block
.subckt biquad_highq vin vout vref p1 p1b p2 p2b p1e p1eb p2e p2eb vbn vdd vss
X0 vin p1 bain vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 ta bain sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X2 ta bafb sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X3 tb bbw sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X4 vga w sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X5 vgb vout sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
X6 w p1 bbw vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
C0 ta bain 2.4e-13
C1 tb w 1.0e-14
C2 w tb 4.5f
C3 vgb
+ bain 6e-15
C4 vga vss 3e-14
C5 vga w 5e-13
C6 xa_tail vga 9e-14
.ends biquad_highq
"""


def test_coupling_of_a_known_netlist():
    farads, quiet, swinging = pole.worst_coupling(NETLIST, "biquad_highq")
    # tb to w is 10 fF plus 4.5 fF written the other way round; ta-bain and vga-w are a
    # MIM capacitor's plates, and xa_tail is inside an OTA
    assert farads * 1e15 == pytest.approx(14.5, rel=1e-9)
    assert (quiet, swinging) == ("tb", "w")


def test_coupling_fails_on_a_missing_net():
    text = NETLIST.replace("X6 w p1 bbw", "X6 w p1 bxw").replace("X3 tb bbw", "X3 tb bxw")
    with pytest.raises(pole.NetlistError, match="bbw"):
        pole.worst_coupling(text, "biquad_highq")


def test_coupling_fails_without_net_to_net_capacitors():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("C", "+")) or " vss " in line)
    with pytest.raises(pole.NetlistError, match="no net-to-net"):
        pole.worst_coupling(text, "biquad_highq")


def test_coupling_fails_on_a_bad_value_or_another_cell():
    with pytest.raises(pole.NetlistError, match="not a number"):
        pole.worst_coupling(NETLIST.replace("4.5f", "4.5x!"), "biquad_highq")
    with pytest.raises(pole.NetlistError, match="subckt"):
        pole.worst_coupling(NETLIST, "biquad_lowq")


# Clock coupling

CLOCK_CASE = (CASES / "pole_clock_coupling.spice").read_text()


def clock_bound(cell):
    rows = tomllib.loads((ROOT / "signoff" / f"{cell}.toml").read_text())["spec"]
    [bound] = [row["max"] for row in rows if row["figure"] == "pole.clock_coupling_ff"]
    return bound


def test_clock_coupling_of_a_known_netlist():
    # tb to vdd is the largest; vgb to p2e and ta to p1e are smaller, p1 to p1b joins no quiet net
    farads, quiet, aggressor = pole.worst_clock_coupling(CLOCK_CASE, "biquad_highq")
    assert farads * 1e15 == pytest.approx(0.938, rel=1e-9)
    assert (quiet, aggressor) == ("tb", "vdd")
    assert farads * 1e15 < clock_bound("biquad_highq")


@pytest.mark.parametrize("cell", CELLS)
def test_planted_clock_coupling_fails(cell):
    # 20 fF from p2e to a virtual ground: the swinging-net figure does not see it
    planted = CLOCK_CASE.replace(".ends biquad_highq", "C99 p2e vga 20f\n.ends biquad_highq")
    farads, quiet, aggressor = pole.worst_clock_coupling(planted, "biquad_highq")
    assert farads * 1e15 == pytest.approx(20.0, rel=1e-9)
    assert (quiet, aggressor) == ("vga", "p2e")
    assert farads * 1e15 > clock_bound(cell)
    assert pole.worst_coupling(planted, "biquad_highq") == pole.worst_coupling(CLOCK_CASE, "biquad_highq")


def test_clock_coupling_fails_on_a_missing_clock():
    text = CLOCK_CASE.replace(" p2e p2eb vbn", " p2eb vbn").replace(" p2e ", " p2x ")
    with pytest.raises(pole.NetlistError, match="p2e"):
        pole.worst_clock_coupling(text, "biquad_highq")


def test_bench_exits_non_zero_without_coupling(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith(("C", "+"))))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches/pole.py"), "--cell", "biquad_highq"],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no net-to-net capacitor" in result.stderr
    assert not (tmp_path / "extracted").exists()
