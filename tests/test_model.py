"""Tests of the behavioural model against answers known in advance."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from belowband import design, measure, model  # noqa: E402

FS = 50e3
UNIT = 1e-12


@pytest.fixture(scope="module")
def spec():
    return design.read_spec(ROOT / "spec" / "filter.toml")


@pytest.fixture(scope="module")
def built(spec):
    return design.design(spec).built


@pytest.fixture(scope="module")
def ideal(spec):
    return model.build(spec, model.ideal_blocks(spec))


def db(value):
    return 20 * np.log10(np.abs(value))


def lossy_integrator(sampled=1.0, feedback=2.0, damping=1.0):
    """One OTA in phase 2: vin sampled in phase 1, a feedback capacitor and a direct damping capacitor."""
    network = design.Network([design.Ota("x", 2)], [
        design.Cap("cf", "x", "x", "feedback", feedback),
        design.Cap("cin", "x", "vin", "sampled", sampled),
        design.Cap("cd", "x", "x", "direct", damping)])
    return model.circuit_from_network(network, UNIT)


def blocks(**figures):
    return model.Blocks(temp_c=27.0, mim_ca=2e-15, mim_dw=0.15, **figures)


# ideal OTAs and switches

def test_ideal_matches_capacitor_tool(spec, built, ideal):
    freqs = np.linspace(0.0, 24990.0, 600)
    reference = db(design.response(built, freqs, FS))
    assert np.abs(db(ideal.sampled(freqs)) - reference).max() < 1e-3
    direct = model.Model(model.circuit_from_network(built, design.unit_farads(spec)), model.ideal_blocks(spec), FS)
    assert np.abs(db(direct.sampled(freqs)) - reference).max() < 1e-3


def test_known_figures(spec, ideal):
    # figures of the quantised network: they move when the capacitor tool's cells do
    sampled = db(ideal.sampled([1e3, 10e3]))
    held = db(ideal.held([1e3, 10e3]))
    assert sampled[0] == pytest.approx(-0.056, abs=5e-4)
    assert sampled[1] == pytest.approx(-60.157, abs=5e-3)
    assert held[0] == pytest.approx(-0.062, abs=5e-4)
    assert held[1] == pytest.approx(-60.736, abs=5e-3)
    stop = np.linspace(7500.0, 25000.0, 3501)
    assert -db(ideal.sampled(stop)).max() == pytest.approx(43.0, abs=0.05)
    assert ideal.ripple_db(5000.0) == pytest.approx(0.100, abs=1e-3)

    # range B is range A at half the frequency
    range_b = model.Model(ideal.circuit, ideal.blocks, FS / 2)
    held_b = db(range_b.held([1e3, 5e3]))
    assert held_b[0] == pytest.approx(-0.120, abs=1e-3)
    assert held_b[1] == pytest.approx(-60.736, abs=5e-3)


def test_held_output_through_the_fit(ideal):
    tones = [(0.3, 10e3), (0.1, 4e3)]
    time, tone, vout = ideal.held_waveform(tones, 2e-3, 4e-3, tone_start=100e-6)
    source = measure.fit(time, tone, [10e3, 4e3], 3e-3, 4e-3)
    output = measure.fit(time, vout, [10e3, 4e3], 3e-3, 4e-3)
    for frequency in (10e3, 4e3):
        gain = db(output.amplitude(frequency) / source.amplitude(frequency))
        assert gain == pytest.approx(db(ideal.held([frequency])[0]), abs=1e-3)


# finite gain

def test_finite_gain_one_integrator():
    """60 dB of OTA gain in a lossy integrator, against its charge balance worked by hand.

    With island voltage g = -o/A, phase 1 leaves the island alone, Cf·(g1 - o1) = Cf·(g2' - o2'),
    so o1 = o2' (the value of the period before). In phase 2 the island also holds the tops of Cs
    and Cd, which sat at vref in phase 1:

        Cf·(g2 - o2 - g1 + o1) + Cs·(g2 + vin1) + Cd·(g2 - o2) = 0

    and so

        H(z) = Cs / ((Cf + Cd)(1 + 1/A) + Cs/A - Cf(1 + 1/A) z^-1)

    against Cs / (Cf + Cd - Cf z^-1) with an ideal OTA. At DC, with Cs = Cd = 1 and Cf = 2, that
    is 1/(1 + 2/A): -0.0174 dB for A = 1000. At 1 kHz the formula gives -0.0167 dB.
    """
    gain = 1000.0
    circuit = lossy_integrator()
    finite = model.Model(circuit, blocks(gain_db=60.0), FS, output="x")
    perfect = model.Model(circuit, blocks(), FS, output="x")
    z = np.exp(2j * math.pi * 1e3 / FS)
    inverse = 1 + 1 / gain
    expected = abs((3 - 2 * z ** -1) / (3 * inverse + 1 / gain - 2 * inverse * z ** -1))
    shift = db(finite.sampled([1e3])[0]) - db(perfect.sampled([1e3])[0])
    assert shift == pytest.approx(db(expected), abs=1e-6)
    assert shift == pytest.approx(-0.0167, abs=1e-4)


def test_finite_gain_lowers_the_cascade(spec):
    finite = model.build(spec, blocks(gain_db=60.0))
    ideal = model.build(spec, blocks())
    shift = db(finite.sampled([1e3])[0]) - db(ideal.sampled([1e3])[0])
    assert -0.2 < shift < -0.01


# kT/C

def test_ktc_of_one_sampled_capacitor():
    """Switched capacitors Cs = Cd = C into Cf = 1.5 C give an output variance of exactly kT/C.

    Both leave 2kT·C of charge variance on the island each period, so q has 4kT·C. With
    o·(Cf + Cd) = Cf·o' + q the variance is 4kT·C / ((Cf + Cd)^2 - Cf^2) = 4kT·C / (C^2 + 2·Cf·C),
    which is kT/C for Cf = 1.5 C. The sampled output's density over 0 to fs/2 holds all of it.
    """
    circuit = lossy_integrator(sampled=1.0, feedback=1.5, damping=1.0)
    perfect = model.Model(circuit, blocks(), FS, output="x")
    freqs = np.linspace(0.0, FS / 2, 20001)
    variance = np.trapezoid(perfect.ktc_density(freqs), freqs)
    kt = model.BOLTZMANN * (27.0 + 273.15)
    assert variance == pytest.approx(kt / UNIT, rel=1e-4)


def test_ktc_matches_capacitor_tool(spec, built):
    circuit = model.circuit_from_network(built, design.unit_farads(spec))
    perfect = model.Model(circuit, model.ideal_blocks(spec), FS)
    freqs = np.linspace(*spec["band_hz"], 400)
    ours = np.trapezoid(perfect.ktc_density(freqs), freqs)
    assert ours == pytest.approx(sum(design.ktc_noise(built, spec).values()), rel=1e-9)


# block figures

@pytest.mark.parametrize("figure, value", [("gain_db", None), ("gain_db", math.nan), ("unity_hz", -1.0),
                                           ("switch_tau_s", math.inf), ("injected_c", "0.1f")])
def test_bad_block_figure_raises(figure, value):
    with pytest.raises(model.ModelError):
        blocks(**{figure: value}).check()


def test_missing_block_figure_raises(tmp_path):
    noise = tmp_path / "noise.txt"
    noise.write_text("1 1e-8\n10 1e-8\n")
    figures = {"gain_db": 80, "input_f": 1e-12, "mim_small": 2.06e-13, "mim_large": 3.22e-12,
               "unity_hz": 2e6, "injected_c": 0.0, "switch_tau_s": 1e-8, "switch_fast_tau_s": 5e-9}
    assert model_bench.blocks_from(figures, noise, 27.0).mim_dw == pytest.approx(0.15, abs=0.01)
    with pytest.raises(model_bench.BenchError):
        model_bench.blocks_from({k: v for k, v in figures.items() if k != "unity_hz"}, noise, 27.0)
    noise.write_text("1 1e-8\n10 garbled\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.blocks_from(figures, noise, 27.0)


def test_noise_spectrum_that_misses_the_band_raises(spec):
    short = blocks(gain_db=80.0, unity_hz=2e6, noise_hz=np.array([1.0, 10.0]), noise_v2=np.array([1e-15, 1e-15]))
    with pytest.raises(model.ModelError):
        model.build(spec, short).noise_rms((20.0, 5000.0))


# the capacitors come from the netlists

def test_swapped_lowq_capacitors_move_the_ripple(spec, tmp_path):
    """The planted fault: b1b's coupling and damping capacitors swapped in the low-Q schematic."""
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    text = (cells / "biquad_lowq.spice").read_text()
    swapped = text.replace("bbw cap_b1b_cw", "bbw cap_b1b_tmp").replace("bbd cap_b1b_cd", "bbd cap_b1b_cw")
    (cells / "biquad_lowq.spice").write_text(swapped.replace("cap_b1b_tmp", "cap_b1b_cd"))
    faulty = model.build(spec, model.ideal_blocks(spec), root=tmp_path)
    assert faulty.ripple_db(5000.0) > 1.0


def test_floating_plate_raises(built, spec):
    circuit = model.circuit_from_network(built, design.unit_farads(spec))
    circuit.switches = [switch for switch in circuit.switches if not (switch[0].startswith("b2b.cw.") and switch[2] == 1)]
    with pytest.raises(model.ModelError):
        model.Model(circuit, model.ideal_blocks(spec), FS)


def test_plate_that_no_switch_reaches_raises(spec, tmp_path):
    """b2b's coupling capacitor with both its bottom-plate switches taken out of the high-Q schematic."""
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    text = (cells / "biquad_highq.spice").read_text()
    kept = [line for line in text.splitlines() if not line.startswith(("xbw1 ", "xbw2 "))]
    assert len(kept) == len(text.splitlines()) - 2
    (cells / "biquad_highq.spice").write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match="bbw"):
        model.build(spec, model.ideal_blocks(spec), root=tmp_path)


@pytest.mark.parametrize("text, value", [("15.7", 15.7), ("15.7u", 15.7e-6), ("2meg", 2e6), ("1g", 1e9),
                                         ("1.5pf", 1.5e-12), ("10f", 1e-14), ("3e-15", 3e-15), ("-2.5k", -2500.0),
                                         ("1.2E-3", 1.2e-3)])
def test_spice_values(text, value):
    assert model.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["w=15.7u", "15.7w", "15.7um", "1.2.3", "4x", "{2*w}", ""])
def test_unreadable_values_raise(text):
    with pytest.raises(model.ModelError):
        model.number(text)
