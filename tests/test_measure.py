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


def test_output_column_as_tone_column_is_refused(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    path = write_wrdata(tmp_path / "one.txt", time, tone(1.0, 1e3)(time), np.zeros_like(time))

    with pytest.raises(MeasureError, match="both 1"):
        measure(path, 1e3, 0, 2e-3, ["gain_db"], tone_column=1, out_column=1)


def test_reference_at_the_test_frequency_is_refused(tmp_path):
    time = np.linspace(0, 2e-3, 2001)
    path = write_wrdata(tmp_path / "one.txt", time, tone(1.0, 1e3)(time), tone(0.01, 1e3)(time))

    with pytest.raises(MeasureError, match="equals the test frequency"):
        measure(path, 1e3, 0, 2e-3, ["atten_db", "ref_gain_db"], tone_column=1, out_column=2, ref=1e3)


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


# Output timing against clk_fs


TIMING = ["kick_mv", "settle_p1_us", "settle_p2_us", "settle_us"]
VREF = 0.9
BAND = 0.8e-3


def clock_levels(time, first_rise=5e-6, fs=FS, edge=1e-9):
    """clk_fs of a run: rising at first_rise + k/fs, falling half a period later.

    Each edge is a ramp of 1 ns centred on its nominal time.
    """
    since = (time - first_rise + edge / 2) % (1 / fs)
    rise = np.clip(since / edge, 0, 1)
    fall = np.clip((since - 0.5 / fs) / edge, 0, 1)
    return 1.8 * (rise - fall)


def edge_times(first_rise, stop, fs=FS):
    rises = first_rise + np.arange(-2, round(stop * fs) + 2) / fs
    return rises, rises + 0.5 / fs


def write_clocks(path, time, clk_fs):
    ones = np.full_like(time, 1.8)
    return write_wrdata(path, time, clk_fs, ones, np.zeros_like(time), ones)


def timed_run(tmp_path, kick_tau, step_tau, kick_gain=0.25, delay=50e-9, stop=1.2e-3,
              phase1=None, phase2=None):
    """Held 1 kHz output with a kick after every rising clk_fs edge and a step after every falling one.

    The phase-2 half of period k settles to phase2[k] with step_tau; the phase-1 half
    after it holds phase1[k] and jumps to phase1[k] + kick_gain (phase1[k] - VREF)
    delay after the edge, then decays with kick_tau. Returns the file paths and the
    kicks and steps of the half periods that lie inside 3e-4 s to stop.
    """
    first_rise = 5e-6
    rises, falls = edge_times(first_rise, stop)
    count = rises.size
    moments = rises - 2e-6
    signal = lambda t: VREF + 0.4 * np.sin(2 * np.pi * 1e3 * t)
    if phase2 is None:
        phase2 = signal(moments)
    if phase1 is None:
        phase1 = phase2

    # every edge gets its own dense points, the rest a coarse grid
    grid = [np.arange(0, stop, 0.2e-6)]
    for edge in np.concatenate((rises, falls)):
        grid.append(edge + np.array([-0.5e-9, 0.0, 0.5e-9, delay - 1e-12, delay]))
        grid.append(edge + np.geomspace(1e-10, 9.9e-6, 300))
    time = np.unique(np.round(np.clip(np.concatenate(grid), 0, stop), 15))

    value = np.empty_like(time)
    kicks, steps = [], []
    for k in range(count - 1):
        # phase 2 after falls[k]: from the level held before to phase2[k]
        before = phase1[k - 1] if k else phase2[0]
        inside = (time >= falls[k]) & (time < rises[k + 1])
        value[inside] = phase2[k] + (before - phase2[k]) * np.exp(-(time[inside] - falls[k]) / step_tau)
        if falls[k] >= 3e-4 and rises[k + 1] <= stop:
            steps.append(before - phase2[k])

        # phase 1 after rises[k + 1]: held, then a kick at delay
        kick = kick_gain * (phase1[k] - VREF)
        inside = (time >= rises[k + 1]) & (time < falls[k + 1])
        # The times are rounded to 1 fs, so the kick's own point may sit a hair early.
        late = time[inside] - rises[k + 1] - delay
        value[inside] = np.where(late < -1e-13, phase2[k],
                                 phase1[k] + kick * np.exp(-np.maximum(late, 0) / kick_tau))
        if rises[k + 1] >= 3e-4 and falls[k + 1] <= stop:
            kicks.append(kick)
    value[time < falls[0]] = phase2[0]

    wave = write_wrdata(tmp_path / "vout.txt", time, signal(time), value)
    clocks = write_clocks(tmp_path / "clocks.txt", time, clock_levels(time, first_rise))
    return wave, clocks, np.array(kicks), np.array(steps)


def timed(wave, clocks, figures=TIMING, start=3e-4, stop=1.2e-3, **extra):
    options = {"clock_path": clocks, "fs": FS, "full_scale": 0.8, "valid_after": 2e-6} | extra
    return measure(wave, 1e3, start, stop, figures, tone_column=1, out_column=2, **options)


@pytest.mark.parametrize("kick_tau, step_tau", [(0.2e-6, 0.3e-6), (0.3e-6, 0.2e-6)])
def test_settling_after_each_edge_in_both_orders(tmp_path, kick_tau, step_tau):
    wave, clocks, kicks, steps = timed_run(tmp_path, kick_tau, step_tau)

    figures = timed(wave, clocks)

    # an exponential from x leaves the band at tau ln(x / band)
    after_rise = 50e-9 + kick_tau * math.log(np.abs(kicks).max() / BAND)
    after_fall = step_tau * math.log(np.abs(steps).max() / BAND)
    assert figures["settle_p1_us"] == pytest.approx(1e6 * after_rise, rel=5e-3)
    assert figures["settle_p2_us"] == pytest.approx(1e6 * after_fall, rel=5e-3)
    assert figures["settle_us"] == pytest.approx(1e6 * max(after_rise, after_fall), rel=5e-3)
    assert figures["kick_mv"] == pytest.approx(1e3 * np.abs(kicks).max(), rel=1e-3)


@pytest.mark.parametrize("kick_gain", [0.05, 0.5])
def test_kick_is_taken_after_the_rising_edge_only(tmp_path, kick_gain):
    # The phase-2 steps reach about 50 mV. A 20 mV kick must not read as the
    # step, and a 200 mV kick must not be lost behind it.
    wave, clocks, kicks, steps = timed_run(tmp_path, 0.2e-6, 0.2e-6, kick_gain=kick_gain)

    figures = timed(wave, clocks, ["kick_mv"])

    assert figures["kick_mv"] == pytest.approx(1e3 * np.abs(kicks).max(), rel=1e-3)
    assert (figures["kick_mv"] < 1e3 * np.abs(steps).max()) == (kick_gain < 0.1)


def test_no_kick_and_no_step_settle_at_the_edge(tmp_path):
    flat = np.full(200, VREF + 0.1)
    wave, clocks, *_ = timed_run(tmp_path, 0.2e-6, 0.2e-6, kick_gain=0.0, phase1=flat, phase2=flat)

    figures = timed(wave, clocks)

    assert figures == {"kick_mv": 0.0, "settle_p1_us": 0.0, "settle_p2_us": 0.0, "settle_us": 0.0}


def test_settling_band_is_a_thousandth_of_full_scale(tmp_path):
    wave, clocks, kicks, _ = timed_run(tmp_path, 0.2e-6, 0.1e-6)

    wide = timed(wave, clocks, ["settle_p1_us"], full_scale=1.6)

    expected = 50e-9 + 0.2e-6 * math.log(np.abs(kicks).max() / 1.6e-3)
    assert wide["settle_p1_us"] == pytest.approx(1e6 * expected, rel=5e-3)


def held_harmonics(moments, second, third):
    angle = 2 * np.pi * 1e3 * moments
    return VREF + 0.4 * np.sin(angle) + second * np.sin(2 * angle + 0.3) + third * np.sin(3 * angle)


@pytest.mark.parametrize("first, second", [((4e-4, 0.0), (0.0, 4e-3)), ((0.0, 4e-3), (4e-4, 0.0))])
def test_sampled_thd_is_the_worse_half_in_both_orders(tmp_path, first, second):
    # Each half holds its own staircase: phase 2 the first set of harmonics,
    # phase 1 the second. The kick has decayed well before 2 us.
    rises, _ = edge_times(5e-6, 1.2e-3)
    moments = rises - 2e-6
    phase2 = held_harmonics(moments, *first)
    phase1 = held_harmonics(moments, *second)
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6, phase1=phase1, phase2=phase2)

    figures = timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3)

    worst = max(20 * math.log10(math.hypot(*first) / 0.4), 20 * math.log10(math.hypot(*second) / 0.4))
    assert worst == pytest.approx(-40.0, abs=1e-6)
    assert figures["sampled_thd_db"] == pytest.approx(worst, abs=0.01)


def test_sampled_thd_keeps_out_of_the_kick(tmp_path):
    # The kick is half the held value's distance from vref, so it carries no
    # harmonics but moves the fundamental. A kick squared by the signal would
    # do the same to the harmonics, so we add a second harmonic to it directly.
    rises, _ = edge_times(5e-6, 1.2e-3)
    held = held_harmonics(rises - 2e-6, 4e-4, 0.0)
    wave, clocks, kicks, _ = timed_run(tmp_path, 0.3e-6, 0.1e-6, kick_gain=0.5,
                                       phase1=held, phase2=held)
    data = np.loadtxt(wave)
    time, value = data[:, 2], data[:, 3]
    rises_in = rises[(rises >= 0) & (rises < 1.2e-3)]
    for rise in rises_in:
        inside = (time >= rise) & (time < rise + 1.5e-6)
        value[inside] += 0.05 * np.cos(2 * np.pi * 2e3 * time[inside])
    write_wrdata(wave, time, data[:, 1], value)

    clean = timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3)
    early = timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3, valid_after=0.0)

    assert clean["sampled_thd_db"] == pytest.approx(20 * math.log10(4e-4 / 0.4), abs=0.01)
    assert early["sampled_thd_db"] > -25


def test_sampled_thd_of_a_pure_staircase_is_deep(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)

    figures = timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3)

    assert figures["sampled_thd_db"] < -200


def test_sampled_thd_needs_whole_tone_periods(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)

    with pytest.raises(MeasureError, match="not a whole number"):
        timed(wave, clocks, ["sampled_thd_db"], start=3e-4, stop=1.2e-3)


def test_sampled_thd_refuses_a_missing_clock_edge(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)
    data = np.loadtxt(clocks)
    time = data[:, 0]
    clk_fs = data[:, 1]
    clk_fs[(time > 0.6e-3) & (time < 0.6e-3 + 20e-6)] = 1.8
    write_clocks(clocks, time, clk_fs)

    with pytest.raises(MeasureError, match="lasts"):
        timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3)


def test_timing_refuses_a_stopped_clock(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)
    data = np.loadtxt(clocks)
    write_clocks(clocks, data[:, 0], np.zeros_like(data[:, 0]))

    with pytest.raises(MeasureError, match="no whole half period"):
        timed(wave, clocks)
    with pytest.raises(MeasureError, match="fewer than"):
        timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3)


def test_timing_refuses_a_garbled_or_missing_clocks_file(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)
    lines = clocks.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-", "x-", 1)
    clocks.write_text("".join(lines))

    with pytest.raises(MeasureError, match="not a number"):
        timed(wave, clocks)
    with pytest.raises(MeasureError, match="no such clocks file"):
        timed(wave, tmp_path / "absent.txt")

    lines[40] = " 1.0e-06 1.8 1.0e-06 1.8\n"
    clocks.write_text("".join(lines))
    with pytest.raises(MeasureError, match="4 fields, expected 8"):
        timed(wave, clocks)


def test_timing_refuses_missing_settings(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)

    with pytest.raises(MeasureError, match="--clock-file"):
        timed(wave, None)
    with pytest.raises(MeasureError, match="--full-scale"):
        timed(wave, clocks, full_scale=None)
    with pytest.raises(MeasureError, match="--valid-after"):
        timed(wave, clocks, ["sampled_thd_db"], valid_after=None)
    with pytest.raises(MeasureError, match="no drift"):
        timed(wave, clocks, ["kick_mv"], drift=["kick_mv"])
    with pytest.raises(MeasureError, match="no sample instant"):
        timed(wave, clocks, ["sampled_thd_db"], start=2e-4, stop=1.2e-3, valid_after=10e-6)


def test_timing_refuses_a_window_past_the_data(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.1e-6, 0.1e-6)
    data = np.loadtxt(wave)
    keep = data[:, 0] < 0.9e-3
    write_wrdata(wave, data[keep, 0], data[keep, 1], data[keep, 3])

    with pytest.raises(MeasureError, match="outside the data"):
        timed(wave, clocks)


def test_command_prints_timing_figures_in_order(tmp_path):
    wave, clocks, kicks, _ = timed_run(tmp_path, 0.2e-6, 0.3e-6)

    result = subprocess.run(
        [sys.executable, "-m", "belowband.measure", "--file", str(wave), "--clock-file",
         str(clocks), "--tone-column", "1", "--out-column", "2", "--freq", "1000",
         "--fs", "50000", "--start", "2e-4", "--stop", "1.2e-3", "--full-scale", "0.8",
         "--valid-after", "2e-6", "--figures", "gain_db,kick_mv,sampled_thd_db,settle_us"],
        capture_output=True, text=True, cwd=ROOT)

    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["gain_db", "kick_mv", "sampled_thd_db", "settle_us"]


def test_command_fails_on_a_missing_clocks_file(tmp_path):
    wave, clocks, *_ = timed_run(tmp_path, 0.2e-6, 0.3e-6)

    result = subprocess.run(
        [sys.executable, "-m", "belowband.measure", "--file", str(wave), "--clock-file",
         str(tmp_path / "absent.txt"), "--out-column", "2", "--freq", "1000",
         "--fs", "50000", "--start", "2e-4", "--stop", "1.2e-3", "--full-scale", "0.8",
         "--figures", "settle_us"],
        capture_output=True, text=True, cwd=ROOT)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such clocks file" in result.stderr


def test_ngspice_held_rc_output():
    # tests/cases/output_rc_hold.sp: tau 0.3 us, largest kick pulse 0.3 V,
    # largest step 70 mV; the half periods from 25 to 75 us lie in the window
    tau = 0.3e-6
    kick = 0.3 * (1 - math.exp(-1))

    figures = measure(CASES / "output_rc_hold.txt", 50e3, 20e-6, 80e-6, TIMING, out_column=2,
                      clock_path=CASES / "output_rc_hold_clocks.txt", fs=FS, full_scale=0.8)

    after_rise = 350e-9 + tau * math.log(kick / BAND)
    after_fall = 50e-9 + tau * math.log(0.07 / BAND)
    assert figures["kick_mv"] == pytest.approx(1e3 * kick, rel=5e-3)
    assert figures["settle_p1_us"] == pytest.approx(1e6 * after_rise, rel=0.01)
    assert figures["settle_p2_us"] == pytest.approx(1e6 * after_fall, rel=0.01)
    assert figures["settle_us"] == figures["settle_p1_us"]
