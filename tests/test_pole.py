"""Tests of the pole bench's figures against answers known in advance."""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pole  # noqa: E402
from belowband import design  # noqa: E402
from belowband.measure import MeasureError  # noqa: E402

LOW, HIGH = pole.TONES


def write_run(path, gains, tones=pole.TONES, step=0.4e-6):
    """A wrdata file of the source and vout, vout holding the given complex gains."""
    time = np.arange(0.0, pole.STOP + step / 2, step)
    source = np.full_like(time, 0.9)
    vout = np.full_like(time, 0.9)
    for frequency in tones:
        angle = 2 * np.pi * frequency * time
        source += 0.08 * np.sin(angle)
        gain = gains.get(frequency, 0.0)
        vout += 0.08 * abs(gain) * np.sin(angle + cmath.phase(gain))
    with open(path, "w") as stream:
        for row in range(len(time)):
            stream.write(f" {time[row]: .12e} {source[row]: .12e} {time[row]: .12e} {vout[row]: .12e}\n")
    return path


@pytest.fixture(scope="module")
def model():
    return pole.section_model()


def test_gains_recover_known_phasors(tmp_path):
    known = {LOW: cmath.rect(1.02, math.radians(179.0)), HIGH: cmath.rect(2.3, math.radians(93.0))}
    found = pole.gains(write_run(tmp_path / "out.txt", known))
    for frequency, gain in known.items():
        assert abs(found[frequency] - gain) < 1e-4 * abs(gain)


def test_gains_refuse_a_missing_tone(tmp_path):
    path = write_run(tmp_path / "out.txt", {LOW: -1.0}, tones=(LOW,))
    with pytest.raises(MeasureError):
        pole.gains(path)


def test_gains_refuse_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        pole.gains(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.9 0.0 0.9\n 1e-6 0.9 1e-6 oops\n")
    with pytest.raises(MeasureError):
        pole.gains(garbled)


def test_gains_refuse_a_short_run(tmp_path):
    path = write_run(tmp_path / "out.txt", {LOW: -1.0, HIGH: 2.0})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        pole.gains(path)


def test_slope_is_that_of_the_high_q_pair(model):
    pole_hz, _, slope = model
    # Near its own frequency a pair of Q 4.73 turns by about 2Q rad per unit of
    # relative shift, 5.4 degrees per %, and a little less at 5.5 kHz.
    assert 5500 < pole_hz < 5590
    assert 4.0 < slope < 5.6


def test_section_response_is_inverting_at_1khz(model):
    _, response, _ = model
    assert abs(abs(response[LOW]) - 1.0) < 0.05
    assert abs(abs(math.degrees(cmath.phase(response[LOW]))) - 180) < 5


def test_a_higher_pole_leads_in_phase():
    _, _, _, d1, d2 = design.target_sections(design.read_spec(ROOT / "spec/filter.toml")).highq
    assert pole.pole_phase(d1, d2, HIGH, 1.01) > pole.pole_phase(d1, d2, HIGH, 1.0)
    assert pole.pole_phase(d1, d2, HIGH, 0.99) < pole.pole_phase(d1, d2, HIGH, 1.0)


def test_figures_of_a_one_percent_shift(model):
    _, response, slope = model
    schematic = {LOW: response[LOW], HIGH: response[HIGH]}
    extracted = {LOW: response[LOW] * 10 ** (0.2 / 20),
                 HIGH: response[HIGH] * cmath.exp(1j * math.radians(slope * 1.0))}

    forward = pole.figures(extracted, schematic, model)
    assert forward["error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert forward["gain_delta_db"] == pytest.approx(0.2, abs=1e-9)
    assert forward["pole_hz_extracted"] / forward["pole_hz_schematic"] == pytest.approx(1.01, rel=1e-3)

    backward = pole.figures(schematic, extracted, model)
    assert backward["error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert backward["gain_delta_db"] == pytest.approx(-0.2, abs=1e-9)
    assert backward["pole_hz_extracted"] < backward["pole_hz_schematic"]


def test_figures_of_equal_runs(model):
    _, response, _ = model
    same = pole.figures(response, dict(response), model)
    assert same["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert same["gain_delta_db"] == pytest.approx(0.0, abs=1e-9)


def test_a_failed_simulation_raises(tmp_path):
    (tmp_path / "deck.sp").write_text("* broken deck\nxdut a b nosuchcell\n.tran 1u 10u\n.end\n")
    with pytest.raises(RuntimeError):
        pole.simulate(tmp_path)
