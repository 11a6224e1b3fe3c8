"""Tests of the sine fit against waveforms with known answers."""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from belowband.measure import MeasureError, fit, measure, read_waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FS = 50e3


def tone(amplitude, frequency, phase=0.0):
    return lambda t: amplitude * np.cos(2 * np.pi * frequency * t + phase)


def jittered_time(stop, step, seed=1):
    """Non-uniform time points from 0 to stop, like an ngspice transient."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_wrdata(path, time, *vectors, names=None):
    with open(path, "w") as stream:
        if names:
            stream.write(" ".join(f"{name:<20}" for pair in names for name in ("time", pair)) + "\n")
        for row in range(len(time)):
            stream.write("".join(f" {time[row]: .12e} {vector[row]: .12e}" for vector in vectors) + " \n")
    return path


def held(signal, fs, stop, points_per_period=50):
    """Sample-and-hold of signal: the value at k/fs is held until (k+1)/fs.

    Each period gets its own points so the continuous part between edges is
    resolved; an edge takes 1e-6 of a period.
    """
    period = 1 / fs
    time, value = [0.0], [signal(0.0)]
    for k in range(round(stop * fs)):
        start = k * period
        inside = start + period * (1e-6 + (1 - 1e-6) * np.linspace(0, 1, points_per_period))
        time.extend(inside)
        value.extend(np.full(points_per_period, signal(start)))
    return np.array(time), np.array(value)


def close(measured, expected, relative):
    return abs(measured - expected) <= relative * abs(expected)


# Plain tone with fs and DC


def test_tone_amplitude_phase_with_dc_and_fs():
    time = jittered_time(5e-3, 1 / FS / 400)
    wave = 0.9 + tone(0.25, 1e3, 0.7)(time) + tone(2e-3, FS, -1.1)(time)
    frequencies = [1e3, 2e3, 3e3, 4e3, 5e3, FS]

    result = fit(time, wave, frequencies, 1e-3, 5e-3)

    fundamental = result.phasor(1e3)
    assert close(abs(fundamental), 0.25, 1e-4)
    assert abs(cmath.phase(fundamental) - 0.7) < 1e-3
    assert close(result.amplitude(FS), 2e-3, 1e-3)
    assert abs(cmath.phase(result.phasor(FS)) + 1.1) < 1e-2
    assert close(result.dc, 0.9, 1e-6)
    assert all(result.amplitude(h) < 1e-7 for h in (2e3, 3e3, 4e3, 5e3))


def test_feedthrough_and_gain_from_file(tmp_path):
    time = jittered_time(5e-3, 1 / FS / 400)
    source = tone(0.2, 1e3, 0.3)(time)
    output = 0.9 + tone(0.1, 1e3, -0.5)(time) + tone(1.5e-3, FS)(time)
    path = write_wrdata(tmp_path / "wave.txt", time, source, output)

    figures = measure(path, 1e3, 1e-3, 5e-3, ["gain_db", "feedthrough_mv"],
                      tone_column=1, out_column=2, fs=FS)

    assert abs(figures["gain_db"] - (-6.020600)) < 1e-4
    assert close(figures["feedthrough_mv"], 1.5, 1e-3)


# Two tones, either one the reference


def two_tone_file(tmp_path):
    time = jittered_time(3e-3, 1 / FS / 400)
    source = tone(3e-3, 10e3, 0.4)(time) + tone(0.3, 1e3, -0.2)(time)
    output = tone(1e-3, 10e3, -1.0)(time) + tone(0.29, 1e3, -0.3)(time)
    return write_wrdata(tmp_path / "two.txt", time, source, output), time, source, output


def test_two_tone_amplitudes():
    time = jittered_time(3e-3, 1 / FS / 400)
    wave = tone(3e-3, 10e3)(time) + tone(0.3, 1e3)(time)
    frequencies = [10e3, 20e3, 30e3, 40e3, 1e3, FS]

    result = fit(time, wave, frequencies, 1e-3, 3e-3)

    assert close(result.amplitude(10e3), 3e-3, 1e-4)
    assert close(result.amplitude(1e3), 0.3, 1e-4)


@pytest.mark.parametrize("test, reference, gain, ref_gain", [
    (10e3, 1e3, -9.542425, -0.294466),
    (1e3, 10e3, -0.294466, -9.542425),
])
def test_two_tone_gains_in_both_orders(tmp_path, test, reference, gain, ref_gain):
    path, *_ = two_tone_file(tmp_path)

    figures = measure(path, test, 1e-3, 3e-3, ["gain_db", "atten_db", "ref_gain_db"],
                      tone_column=1, out_column=2, ref=reference, fs=FS)

    assert abs(figures["gain_db"] - gain) < 1e-4
    assert abs(figures["atten_db"] + gain) < 1e-4
    assert abs(figures["ref_gain_db"] - ref_gain) < 1e-4


def test_swapped_columns_change_sign(tmp_path):
    path, *_ = two_tone_file(tmp_path)

    figures = measure(path, 10e3, 1e-3, 3e-3, ["gain_db"], tone_column=2, out_column=1)

    assert abs(figures["gain_db"] - 9.542425) < 1e-4


# Harmonic distortion


@pytest.mark.parametrize("second, third", [(1e-2, 1e-3), (1e-3, 1e-2)])
def test_thd_of_known_harmonics(tmp_path, second, third):
    time = jittered_time(4e-3, 1 / FS / 100)
    wave = (tone(1.0, 1e3)(time) + tone(second, 2e3, 0.5)(time)
            + tone(third, 3e3, -2.0)(time) + tone(1e-2, 6e3)(time))
    path = write_wrdata(tmp_path / "thd.txt", time, wave)

    figures = measure(path, 1e3, 1e-3, 4e-3, ["thd_db"], out_column=1)

    # 20 log10(sqrt(1e-4 + 1e-6)); the sixth harmonic is not counted
    assert abs(figures["thd_db"] - (-39.956786)) < 1e-3


def test_thd_counts_the_fifth_harmonic(tmp_path):
    time = jittered_time(4e-3, 1 / FS / 100)
    wave = tone(0.5, 1e3)(time) + tone(5e-3, 5e3)(time)
    path = write_wrdata(tmp_path / "fifth.txt", time, wave)

    figures = measure(path, 1e3, 1e-3, 4e-3, ["thd_db"], out_column=1)

    assert abs(figures["thd_db"] - (-40.0)) < 1e-3


def test_triangle_from_its_corners_alone(tmp_path):
    # Only the corners are written, so the fit must follow the straight
    # lines between points. Fourier series: 8/(pi^2 n^2) for odd n.
    period = 1e-3
    time = np.arange(0, 4 * 4 + 1) * period / 4
    wave = np.tile([0.0, 1.0, 0.0, -1.0], 4 + 1)[:len(time)]
    path = write_wrdata(tmp_path / "triangle.txt", time, wave)

    result = fit(time, wave, [1e3, 2e3, 3e3, 4e3, 5e3], 0, 4e-3)
    figures = measure(path, 1e3, 0, 4e-3, ["thd_db"], out_column=1)

    assert close(result.amplitude(1e3), 0.810569, 1e-5)
    assert close(result.amplitude(3e3), 0.0900633, 1e-5)
    assert close(result.amplitude(5e3), 0.0324228, 1e-5)
    assert abs(figures["thd_db"] - (-18.555603)) < 1e-4


def test_thd_refused_when_a_harmonic_is_fs(tmp_path):
    time = jittered_time(1e-3, 1 / FS / 100)
    path = write_wrdata(tmp_path / "wave.txt", time, tone(1.0, 10e3)(time))

    with pytest.raises(MeasureError, match="coincides"):
        measure(path, 10e3, 0.2e-3, 1e-3, ["thd_db"], out_column=1, fs=FS)


# Held output of a sampled path plus a continuous path


@pytest.mark.parametrize("frequency, start, stop, sinc, delay", [
    (10e3, 0.2e-3, 1.2e-3, 0.935489, 0.628319),
    (1e3, 1e-3, 3e-3, 0.999342, 0.0628319),
])
def test_held_output_phasor(tmp_path, frequency, start, stop, sinc, delay):
    # Sampling instants are k/fs, and the sample taken at k/fs is held
    # until (k+1)/fs, so the hold delays by half a period.
    amplitude, phase, direct = 0.4, 0.3, 0.0148
    source = tone(amplitude, frequency, phase)
    time, staircase = held(source, FS, stop + 0.1e-3)
    output = staircase + direct * source(time)
    path = write_wrdata(tmp_path / "held.txt", time, source(time), output)
    frequencies = [frequency * k for k in range(1, 6)]
    frequencies = [f for f in frequencies if f != FS] + [FS]

    result = fit(time, output, frequencies, start, stop)

    expected = amplitude * cmath.exp(1j * phase) * (sinc * cmath.exp(-1j * delay) + direct)
    assert abs(result.phasor(frequency) - expected) <= 1e-3 * abs(expected)

    figures = measure(path, frequency, start, stop, ["gain_db"], tone_column=1,
                      out_column=2, fs=FS)
    expected_gain = 20 * math.log10(abs(sinc * cmath.exp(-1j * delay) + direct))
    assert abs(figures["gain_db"] - expected_gain) < 1e-3 * 8.69 / 2


# Real ngspice output


def test_ngspice_rc_lowpass():
    figures = measure(CASES / "rc_lowpass.txt", 1e3, 1e-3, 3e-3, ["gain_db"],
                      tone_column=1, out_column=2)

    assert abs(figures["gain_db"] - (-0.017112)) < 2e-4


def test_header_is_optional(tmp_path):
    time = jittered_time(2e-3, 1e-6)
    source, output = tone(1.0, 1e3)(time), tone(0.5, 1e3)(time)
    plain = write_wrdata(tmp_path / "plain.txt", time, source, output)
    named = write_wrdata(tmp_path / "named.txt", time, source, output,
                         names=["v(tone)", "v(vout)"])

    assert read_waveform(named).names[:2] == ["time", "v(tone)"]
    assert read_waveform(plain).names is None
    for path in (plain, named):
        figures = measure(path, 1e3, 0, 2e-3, ["gain_db"], tone_column=1, out_column=2)
        assert abs(figures["gain_db"] - (-6.020600)) < 1e-4


# Windows


@pytest.mark.parametrize("frequencies", [[1e3, 1.1e3, 1.25e3], [1.25e3, 1.1e3, 1e3]])
def test_window_without_whole_periods_is_refused(frequencies):
    # 2.2 and 2.5 periods; the worse one is named
    time = jittered_time(3e-3, 1e-6)
    wave = tone(1.0, 1e3)(time)

    with pytest.raises(MeasureError, match="2.5 periods of 1250 Hz"):
        fit(time, wave, frequencies, 0, 2e-3)


def test_window_too_short_for_a_period_is_refused():
    time = jittered_time(3e-3, 1e-6)

    with pytest.raises(MeasureError, match="not a whole number"):
        fit(time, tone(1.0, 1e3)(time), [1e3], 0, 0.4e-3)


def test_window_nearly_whole_is_refused():
    time = jittered_time(3e-3, 1e-6)

    with pytest.raises(MeasureError, match="not a whole number"):
        fit(time, tone(1.0, 1e3)(time), [1e3], 0, 2.001e-3)


@pytest.mark.parametrize("start, stop", [(-1e-3, 1e-3), (2e-3, 4e-3)])
def test_window_outside_data_is_refused(start, stop):
    time = jittered_time(3e-3, 1e-6)

    with pytest.raises(MeasureError, match="outside the data"):
        fit(time, tone(1.0, 1e3)(time), [1e3], start, stop)


# Bad files


def run_command(path, *extra):
    command = [sys.executable, "-m", "belowband.measure", "--file", str(path),
               "--tone-column", "1", "--out-column", "2", "--freq", "1000",
               "--start", "0", "--stop", "2e-3", "--figures", "gain_db,thd_db", *extra]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def good_lines(rows=2001):
    time = np.linspace(0, 2e-3, rows)
    return [f" {t: .12e} {math.cos(2e3 * math.pi * t): .12e}"
            f" {t: .12e} {0.5 * math.cos(2e3 * math.pi * t) + 1e-3 * math.cos(4e3 * math.pi * t): .12e}\n"
            for t in time]


def test_command_prints_figures(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("".join(good_lines()))

    result = run_command(path)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_db", "thd_db"]
    assert abs(float(lines[0].split(" = ")[1]) - (-6.0206)) < 1e-3
    assert abs(float(lines[1].split(" = ")[1]) - (-53.9794)) < 1e-3


def garbled(lines, row, text):
    lines = list(lines)
    lines[row] = text
    return lines


BAD_FILES = {
    "empty": ([], "no data", None),
    "blank": (["\n", "  \n"], "no data", None),
    "text": (garbled(good_lines(), 2, " 2.0e-06 1.0 2.0e-06 x0.5\n"), "not a number", 3),
    "short row": (garbled(good_lines(), 4, " 4.0e-06 1.0 4.0e-06\n"), "3 columns", 5),
    "nan": (garbled(good_lines(), 6, " 6.0e-06 nan 6.0e-06 0.5\n"), "not finite", 7),
    "odd columns": ([" 0 1 2\n", " 1 1 2\n"], "3 columns", None),
    "time backwards": (garbled(good_lines(), 9, " 1.0e-06 1.0 1.0e-06 0.5\n"), "does not increase", 10),
    "time repeated": (garbled(good_lines(), 9, " 8.0e-06 1.0 8.0e-06 0.5\n"), "numdgt", 10),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file_is_refused(tmp_path, case):
    lines, message, line = BAD_FILES[case]
    path = tmp_path / f"{case.replace(' ', '_')}.txt"
    path.write_text("".join(lines))

    result = run_command(path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert str(path) in result.stderr and message in result.stderr
    if line is not None:
        assert f"line {line}:" in result.stderr

    with pytest.raises(MeasureError, match=message):
        measure(path, 1e3, 0, 2e-3, ["gain_db"], tone_column=1, out_column=2)


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.txt"

    result = run_command(path)

    assert result.returncode != 0
    assert result.stdout == ""
    assert str(path) in result.stderr and "no such waveform file" in result.stderr
    with pytest.raises(MeasureError, match="no such waveform file"):
        measure(path, 1e3, 0, 2e-3, ["gain_db"], tone_column=1, out_column=2)


def test_command_refuses_bad_window(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("".join(good_lines()))

    result = run_command(path, "--stop", "1.7e-3")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a whole number" in result.stderr


def test_unknown_figure_is_refused(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("".join(good_lines()))

    with pytest.raises(MeasureError, match="unknown figure"):
        measure(path, 1e3, 0, 2e-3, ["gain"], tone_column=1, out_column=2)


def test_missing_reference_tone_is_refused(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    path = write_wrdata(tmp_path / "one.txt", time, tone(1.0, 1e3)(time),
                        tone(0.5, 1e3)(time))

    with pytest.raises(MeasureError, match="no tone to compare"):
        measure(path, 1e3, 0, 2e-3, ["gain_db", "ref_gain_db"], tone_column=1,
                out_column=2, ref=1.5e3)


def test_dead_output_is_not_a_figure(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    path = write_wrdata(tmp_path / "dead.txt", time, tone(1.0, 1e3)(time),
                        np.zeros_like(time))

    with pytest.raises(MeasureError, match="not finite"):
        measure(path, 1e3, 0, 2e-3, ["gain_db"], tone_column=1, out_column=2)


# Drift between two consecutive windows


def stepped_file(tmp_path, first, second, boundary=2e-3, stop=3e-3):
    """1 kHz output of amplitude first up to boundary and second after it, from a 0.4 V tone."""
    time = jittered_time(stop, 1 / FS / 400)
    source = tone(0.4, 1e3)(time)
    output = np.where(time < boundary, first, second) * np.cos(2 * np.pi * 1e3 * time)
    return write_wrdata(tmp_path / "stepped.txt", time, source, output)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_drift_between_windows_in_both_orders(tmp_path, first, second):
    path = stepped_file(tmp_path, first, second)

    figures = measure(path, 1e3, 2e-3, 3e-3, ["gain_db", "atten_db"],
                      tone_column=1, out_column=2, drift=["gain_db", "atten_db"])

    # The step is interpolated across one time point, so allow 1 mdB.
    change = 20 * math.log10(second / first)
    assert abs(figures["gain_db"] - 20 * math.log10(second / 0.4)) < 1e-3
    assert abs(figures["gain_drift_db"] - change) < 1e-3
    assert abs(figures["atten_drift_db"] + change) < 1e-3


def test_drift_of_a_steady_tone_is_zero(tmp_path):
    path = stepped_file(tmp_path, 0.25, 0.25)

    figures = measure(path, 1e3, 2e-3, 3e-3, ["gain_db"], tone_column=1, out_column=2,
                      drift=["gain_db"])

    assert abs(figures["gain_drift_db"]) < 1e-6


def test_drift_window_before_the_data_is_refused(tmp_path):
    path = stepped_file(tmp_path, 0.2, 0.3)

    with pytest.raises(MeasureError, match="outside the data"):
        measure(path, 1e3, 0.5e-3, 1.5e-3, ["gain_db"], tone_column=1, out_column=2,
                drift=["gain_db"])


def test_drift_of_a_figure_not_taken_is_refused(tmp_path):
    path = stepped_file(tmp_path, 0.2, 0.3)

    with pytest.raises(MeasureError, match="not among the figures"):
        measure(path, 1e3, 2e-3, 3e-3, ["gain_db"], tone_column=1, out_column=2,
                drift=["thd_db"])


def test_command_prints_drift(tmp_path):
    path = stepped_file(tmp_path, 0.2, 0.4)

    result = subprocess.run(
        [sys.executable, "-m", "belowband.measure", "--file", str(path), "--tone-column", "1",
         "--out-column", "2", "--freq", "1000", "--start", "2e-3", "--stop", "3e-3",
         "--figures", "gain_db", "--drift", "gain_db"],
        capture_output=True, text=True, cwd=ROOT)

    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["gain_db", "gain_drift_db"]
    assert abs(float(lines["gain_drift_db"]) - 6.0206) < 1e-3
