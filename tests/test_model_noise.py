"""OTA noise, dynamic range and the noise bench's units, against answers worked out by hand."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from belowband import design, model  # noqa: E402

FS = 50e3
UNIT = 1e-12
DENSITY = 1e-15         # flat OTA input noise, V2/Hz
UNITY = 2e6


def integrator_in_phase_1():
    """One OTA charging in phase 1: Cf = 2, Cs = 1 sampled from vin, Cd = 1 direct damping.

    Its island holds Cf, Cs and Cd in phase 1 (beta = 3/4) and Cf alone in phase 2 (beta = 1).
    The output is read at the end of phase 2, as the filter's output is.
    """
    network = design.Network([design.Ota("x", 1)], [
        design.Cap("cf", "x", "x", "feedback", 2.0),
        design.Cap("cin", "x", "vin", "sampled", 1.0),
        design.Cap("cd", "x", "x", "direct", 1.0)])
    return model.circuit_from_network(network, UNIT)


def single_pole(beta, frequency):
    """Input-referred density of a flat OTA noise in a loop of bandwidth beta times the unity frequency."""
    return DENSITY / (1 + (frequency / (beta * UNITY)) ** 2)


def noisy_blocks(betas):
    frequency = np.logspace(0, 12, 1201)
    return model.Blocks(temp_c=27.0, mim_ca=2e-15, mim_dw=0.15, unity_hz=UNITY,
                        noise_hz=np.array([0.001, 1e9]), noise_v2=np.array([DENSITY, DENSITY]),
                        closed_loop={("x", phase): (frequency, single_pole(beta, frequency))
                                     for phase, beta in betas.items()})


def hand_variances():
    """Variance each phase samples, and the output variance at the end of phase 2.

    With g the island voltage, charge balance gives o1 = a·o1' + b·g1 - a·g1' in phase 1 and
    o2 = o1 + g2 - g1 in phase 2, with a = Cf/(Cf + Cd) = 2/3 and b = (Cf + Cd + Cs)/(Cf + Cd) = 4/3.
    So o2 = (b - 1)/(1 - a·z^-1)·g1 + g2. The phases' samples are independent, because the loop
    bandwidth is far above fs, and each has the single-pole variance S·(pi/2)·beta·f_unity.
    Summing the impulse response, var(o2) = var(g1)·(b - 1)^2/(1 - a^2) + var(g2) = var(g1)/5 + var(g2).
    """
    first = DENSITY * math.pi / 2 * 0.75 * UNITY
    second = DENSITY * math.pi / 2 * 1.0 * UNITY
    return first, second, first / 5 + second


def test_feedback_factors_of_the_integrator():
    ideal = model.Model(integrator_in_phase_1(), noisy_blocks({1: 0.75, 2: 1.0}), FS, output="x")
    assert ideal.feedback_factor("x", 1)[0] == pytest.approx(0.75)
    assert ideal.feedback_factor("x", 2)[0] == pytest.approx(1.0)


def test_sampled_variance_of_each_phase():
    first, second, _ = hand_variances()
    filter_model = model.Model(integrator_in_phase_1(), noisy_blocks({1: 0.75, 2: 1.0}), FS, output="x")
    assert filter_model.sampled_noise("x", 1) == pytest.approx(first, rel=1e-3)
    assert filter_model.sampled_noise("x", 2) == pytest.approx(second, rel=1e-3)


def test_output_variance_of_the_integrator():
    _, _, total = hand_variances()
    filter_model = model.Model(integrator_in_phase_1(), noisy_blocks({1: 0.75, 2: 1.0}), FS, output="x")
    frequency = np.linspace(0.001, FS / 2, 2001)
    variance = np.trapezoid(filter_model.ota_density(frequency), frequency)
    assert variance == pytest.approx(total, rel=1e-4)


def test_held_noise_in_band():
    """The held output's noise from 20 Hz to 5 kHz takes the hold's sinc squared.

    Folded flat over 0 to fs/2, each phase's variance has the density var·2/fs, shaped by
    |H1|^2 = (b - 1)^2/|1 - a·z^-1|^2 for phase 1 and 1 for phase 2 (see hand_variances).
    """
    first, second, _ = hand_variances()
    frequency = np.linspace(20.0, 5000.0, 4001)
    z = np.exp(-2j * np.pi * frequency / FS)
    density = (first * (1 / 3) ** 2 / np.abs(1 - 2 / 3 * z) ** 2 + second) * 2 / FS
    held = math.sqrt(np.trapezoid(density * np.sinc(frequency / FS) ** 2, frequency))
    filter_model = model.Model(integrator_in_phase_1(), noisy_blocks({1: 0.75, 2: 1.0}), FS, output="x")
    assert filter_model.noise_rms((20.0, 5000.0), points=4001, ktc=False) == pytest.approx(held, rel=1e-4)


def test_flicker_is_a_slow_input_of_both_phases():
    """Density above the open-loop floor at fs/2 reaches the output through both phases at once.

    A slow input v at the island gives o1 = (b - a)/(1 - a)·v = 2v at the end of phase 1 and
    o2 = o1 - v + v = 2v at the end of phase 2, so its excess density counts four times.
    """
    blocks = noisy_blocks({1: 0.75, 2: 1.0})
    blocks.noise_hz = np.array([0.001, 10.0, 20.0, 1e9])
    blocks.noise_v2 = np.array([DENSITY + 1e-12, DENSITY + 1e-12, DENSITY, DENSITY])
    filter_model = model.Model(integrator_in_phase_1(), blocks.check(), FS, output="x")
    first, second, _ = hand_variances()
    white = (first * (1 / 3) ** 2 / (1 - 2 / 3) ** 2 + second) * 2 / FS
    assert filter_model.ota_density([0.01])[0] == pytest.approx(white + 4 * 1e-12, rel=1e-3)


# dynamic range

def test_dynamic_range_of_a_given_noise():
    """0.8 Vpp as a sine is 0.2828 V rms, so 100 uV rms of noise gives 20·log10(2828.4) = 69.031 dB."""
    assert model_bench.dynamic_range_db(100e-6) == pytest.approx(69.031, abs=1e-3)
    assert model_bench.dynamic_range_db(200e-6) == pytest.approx(63.010, abs=1e-3)


# units of the noise files

def test_noise_file_is_read_as_squared(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1000 3e-8\n2000 2e-8\n")
    frequency, density = model_bench.read_noise(path)
    assert list(frequency) == [1000.0, 2000.0]
    assert density == pytest.approx([9e-16, 4e-16], rel=1e-12)


def test_ngspice_noise_units(tmp_path):
    """ngspice writes noise in V/sqrt(Hz): 1 kohm against a noiseless 1 kohm gives kT·1 kohm in V2/Hz."""
    shutil.copy(ROOT / "tests/cases/model_resistor_noise.sp", tmp_path / "deck.sp")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    frequency, density = model_bench.read_noise(tmp_path / "noise.txt")
    kt = model.BOLTZMANN * (27.0 + 273.15)
    assert len(frequency) == 3
    assert density == pytest.approx([kt * 1e3] * 3, rel=1e-4)


def test_probes_are_referred_to_the_input(tmp_path):
    """Island side as it is, output side times beta squared, weighted by their capacitors."""
    network = design.Network([design.Ota("x", 1)], [
        design.Cap("cf", "x", "x", "feedback", 2.0),
        design.Cap("cin", "x", "vin", "sampled", 1.0),
        design.Cap("cd", "x", "x", "direct", 1.0)])
    filter_model = model.Model(model.circuit_from_network(network, UNIT), model.Blocks(27.0, 2e-15, 0.15), FS,
                               output="x")
    (tmp_path / "island.txt").write_text("1e3 2e-8\n1e6 1e-8\n")
    (tmp_path / "output.txt").write_text("1e3 4e-8\n1e6 2e-8\n")
    probes = {("x", 1): [("island.txt", 1e-12, False), ("output.txt", 3e-12, True)]}
    spectra = model_bench.input_referred(filter_model, probes, tmp_path)
    frequency, density = spectra[("x", 1)]
    expected = (1 * np.array([4e-16, 1e-16]) + 3 * 0.75 ** 2 * np.array([16e-16, 4e-16])) / 4
    assert density == pytest.approx(expected, rel=1e-12)


# missing noise is an error

def test_missing_noise_raises(spec_model):
    with pytest.raises(model.ModelError, match="no OTA noise spectrum"):
        spec_model.noise_rms((20.0, 5000.0))
    assert spec_model.noise_rms((20.0, 5000.0), ota=False) > 0


def test_missing_closed_loop_raises():
    blocks = noisy_blocks({1: 0.75})
    filter_model = model.Model(integrator_in_phase_1(), blocks, FS, output="x")
    with pytest.raises(model.ModelError, match="phase 2"):
        filter_model.ota_density([100.0])


def test_closed_loop_that_has_not_fallen_off_raises():
    frequency = np.logspace(3, 6, 31)
    blocks = noisy_blocks({1: 0.75, 2: 1.0})
    blocks.closed_loop[("x", 2)] = (frequency, np.full(31, DENSITY))
    filter_model = model.Model(integrator_in_phase_1(), blocks.check(), FS, output="x")
    with pytest.raises(model.ModelError, match="fallen off"):
        filter_model.sampled_noise("x", 2)


@pytest.fixture(scope="module")
def spec_model():
    spec = design.read_spec(ROOT / "spec" / "filter.toml")
    return model.build(spec, model.ideal_blocks(spec))


def test_phase_that_holds_nothing_keeps_no_noise():
    """b1a charges in phase 1. In phase 2 no switched capacitor on its island or output opens and it
    does not drive the output, so its island keeps its charge and its noise then reaches nothing."""
    spec = design.read_spec(ROOT / "spec/filter.toml")
    filter_model = model.build(spec, model.ideal_blocks(spec))
    assert not filter_model.holds("b1a", 2)
    assert filter_model.holds("b1a", 1)
    assert filter_model.holds("b2b", 2)
    transfer = filter_model.solve([100.0, 1000.0, 4000.0], ("noise", "b1a", 2))
    assert np.abs(transfer).max() < 1e-9
    assert filter_model.sampled_noise("b1a", 2) == 0.0
    with pytest.raises(model.ModelError, match="no closed-loop noise spectrum"):
        filter_model.sampled_noise("b1a", 1)
