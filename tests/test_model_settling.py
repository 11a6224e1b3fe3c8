"""Settling of the OTAs within each phase, and the phase time from the clock generator's run."""

import math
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
DEAD = 2e-6
PHASE = 0.5 / FS - DEAD

# Cf = 2, Cs = Cd = 1 on one OTA charging in phase 2, so beta = 3/4 in phase 2 and 1 in phase 1
CF, CS, CD = 2.0, 1.0, 1.0
BETA = {1: 1.0, 2: 0.75}

# unity frequency that leaves exactly a tenth of the step at the end of phase 2
UNITY = math.log(10) / (2 * math.pi * BETA[2] * PHASE)


def lossy_integrator():
    network = design.Network([design.Ota("x", 2)], [
        design.Cap("cf", "x", "x", "feedback", CF),
        design.Cap("cin", "x", "vin", "sampled", CS),
        design.Cap("cd", "x", "x", "direct", CD)])
    return model.circuit_from_network(network, UNIT)


def slow_model(unity=UNITY, dead=DEAD):
    blocks = model.Blocks(temp_c=27.0, mim_ca=2e-15, mim_dw=0.15, unity_hz=unity, dead_s=dead)
    return model.Model(lossy_integrator(), blocks, FS, output="x")


def hand_response(frequency):
    """Sampled response of the lossy integrator with single-pole OTAs that settle to a fraction e.

    Over a phase of length T, the output of a loop with feedback factor beta moves as
    o_f + (o_0 - o_f)·exp(-t/tau), tau = 1/(2·pi·beta·f_unity), and the island voltage is
    beta·(o - o_f). At the end, e = exp(-T/tau) and g = -k·(o_end - o_0) with k = beta·e/(1 - e).

    Phase 1 (Cf alone): Cf·(g1 - o1) = Cf·(g2' - o2') and g1 = -k1·(o1 - o2'), so
    o1 = w·o2 - w·g2/(1 + k1) with w = z^-1.
    Phase 2: (Cf + Cd + Cs)·g2 - (Cf + Cd)·o2 = Cf·w·(g2 - o2) - Cs·vin1, and g2 = -k2·(o2 - o1),
    so g2 = G·o2 with G = -k2·(1 - w)/(1 + k2·w/(1 + k1)), and
    H = Cs·exp(-j·pi·f/fs)/((Cf + Cd - Cf·w) - (Cf + Cd + Cs - Cf·w)·G),
    vin being sampled half a period before the end of phase 2.
    """
    error = {phase: math.exp(-PHASE * 2 * math.pi * BETA[phase] * UNITY) for phase in (1, 2)}
    k1, k2 = (BETA[phase] * error[phase] / (1 - error[phase]) for phase in (1, 2))
    w = np.exp(-2j * np.pi * np.asarray(frequency) / FS)
    settle = -k2 * (1 - w) / (1 + k2 * w / (1 + k1))
    return CS * np.exp(-1j * np.pi * np.asarray(frequency) / FS) / ((CF + CD - CF * w) - (CF + CD + CS - CF * w) * settle)


def test_settling_error_is_a_tenth():
    slow = slow_model()
    assert slow.settle[("x", 2)] == pytest.approx(0.1, rel=1e-9)
    assert slow.settle[("x", 1)] == pytest.approx(0.1 ** (4 / 3), rel=1e-9)
    assert slow.settling_error() == pytest.approx(0.1, rel=1e-9)


def test_response_with_incomplete_settling():
    frequency = np.array([0.0, 1e3, 5e3, 10e3, 20e3])
    assert slow_model().sampled(frequency) == pytest.approx(hand_response(frequency), rel=1e-9, abs=1e-12)

    # the settling moves the response by far more than the tolerance above
    settled = model.Model(lossy_integrator(), model.Blocks(27.0, 2e-15, 0.15), FS, output="x")
    assert np.abs(settled.sampled(frequency[1:]) / hand_response(frequency[1:]) - 1).min() > 1e-3


def test_dead_time_shortens_the_phase():
    assert slow_model(dead=0.0).settle[("x", 2)] == pytest.approx(0.1 ** (0.5 / FS / PHASE), rel=1e-9)
    with pytest.raises(model.ModelError, match="dead time"):
        slow_model(dead=0.5 / FS)


def test_dead_time_from_the_clock_run(tmp_path):
    """Eight lines with known edges: phase 1's last line closes at 10.05 us and its first opens at
    19.96 us, phase 2's at 20.04 and 29.97 us, so the shortest phase is 9.91 us and the dead time 0.09 us."""
    vdd = 1.8
    time = np.arange(0.0, 62e-6, 1e-9)

    def pulse(rise_at, fall_at, invert):
        level = np.zeros_like(time)
        for start in (0.0, 20e-6, 40e-6):
            level[(time >= rise_at + start) & (time < fall_at + start)] = vdd
        return vdd - level if invert else level

    # p1 p1b p1e p1eb, then p2 p2b p2e p2eb: the late lines close last and the early ones open first
    lines = [pulse(10.05e-6, 19.99e-6, False), pulse(10.04e-6, 19.99e-6, True),
             pulse(10.03e-6, 19.96e-6, False), pulse(10.03e-6, 19.97e-6, True),
             pulse(20.04e-6, 30.0e-6, False), pulse(20.02e-6, 30.0e-6, True),
             pulse(20.01e-6, 29.98e-6, False), pulse(20.01e-6, 29.97e-6, True)]
    path = tmp_path / "phases.txt"
    np.savetxt(path, np.column_stack([time, *lines]))
    assert model_bench.dead_time(path, vdd) == pytest.approx(0.09e-6, abs=2e-9)


# the output's path through each phase

def test_held_output_with_a_settling_edge():
    """The lossy integrator's output settles into each phase 2 as an exponential, tau = 1/(2·pi·beta·f_unity).

    With tau = 0.5 us the phase ends settled to exp(-20). The island holds Cf alone in phase 1, so
    the output stays at o_b there, and moves from o_a = z^-1·o_b to o_b in phase 2 as
    o_b + (o_a - o_b)·exp(-t/tau). The waveform's component at f is the held one, sinc(f/fs)·o_b,
    plus exp(j·w·T/2)/T·(z^-1 - 1)·o_b·tau/(1 + j·w·tau), where o_b = Cs·exp(-j·pi·f/fs)/(Cf + Cd - Cf·z^-1).
    """
    tau = 0.5e-6
    unity = 1 / (2 * math.pi * BETA[2] * tau)
    blocks = model.Blocks(temp_c=27.0, mim_ca=2e-15, mim_dw=0.15, unity_hz=unity)
    found = model.Model(lossy_integrator(), blocks, FS, output="x")
    frequency = np.array([1e3, 5e3, 10e3, 20e3])
    omega, period = 2 * np.pi * frequency, 1 / FS
    w = np.exp(-1j * omega * period)
    sampled = CS * np.exp(-1j * omega * period / 2) / (CF + CD - CF * w)
    edge = np.exp(1j * omega * period / 2) / period * (w - 1) * sampled * tau / (1 + 1j * omega * tau)
    expected = np.sinc(frequency * period) * sampled + edge
    assert found.held(frequency) == pytest.approx(expected, rel=1e-6)
    assert np.abs(edge / expected).min() > 1e-3


def test_fast_otas_give_the_staircase():
    spec = design.read_spec(ROOT / "spec" / "filter.toml")
    fast = model.build(spec, model.Blocks(27.0, spec["area_ff_per_um2"] * 1e-15, spec["edge_um"], gain_db=200.0,
                                          unity_hz=1e9))
    frequency = np.array([1e3, 4e3, 10e3])
    for value, expected in zip(frequency, fast.sampled(frequency)):
        found = fast.continuous(value)
        assert found["sampled"] == pytest.approx(expected, rel=1e-6)
        assert abs(found["held"]) == pytest.approx(abs(expected) * np.sinc(value / FS), rel=1e-3)


def test_waveform_through_the_fit_matches_held():
    from belowband import measure
    blocks = model.Blocks(temp_c=27.0, mim_ca=2e-15, mim_dw=0.15, unity_hz=1 / (2 * math.pi * BETA[2] * 0.5e-6))
    found = model.Model(lossy_integrator(), blocks, FS, output="x")
    time, tone, vout = found.held_waveform([(0.3, 10e3), (0.1, 4e3)], 2e-3, 3e-3, tone_start=100e-6)
    source = measure.fit(time, tone, [10e3, 4e3], 2e-3, 3e-3)
    output = measure.fit(time, vout, [10e3, 4e3], 2e-3, 3e-3)
    for frequency in (10e3, 4e3):
        gain = output.amplitude(frequency) / source.amplitude(frequency)
        assert gain == pytest.approx(abs(found.held([frequency])[0]), rel=1e-4)


def test_wiring_from_the_input_to_an_island():
    """A plate from vin to the island within the phase: a wiring-sized one is tolerated, a larger one raises."""
    tau = 0.5e-6
    blocks = model.Blocks(temp_c=27.0, mim_ca=2e-15, mim_dw=0.15, unity_hz=1 / (2 * math.pi * BETA[2] * tau))
    clean = model.Model(lossy_integrator(), blocks, FS, output="x")
    island = clean.circuit.otas["x"][1]
    frequency = np.array([1e3, 10e3])

    def with_plate(farads):
        circuit = lossy_integrator()
        circuit.plates.append(("vin", island, farads))
        return model.Model(circuit, blocks, FS, output="x")

    # 0.2 fF against 4 pF on the island, as in the drawn first section; the charge it takes
    # from the input between phases still counts
    wired = with_plate(0.2e-15)
    assert wired.held(frequency) == pytest.approx(clean.held(frequency), rel=1e-3)
    assert wired.held(frequency) != pytest.approx(clean.held(frequency), rel=1e-9)
    with pytest.raises(model.ModelError, match="ties the input to x's island"):
        with_plate(0.05 * (CF + CD) * UNIT).held(frequency)
