"""Tests of the sample clock check against clocks with known faults."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from belowband.clocks import ClockError, count_faults, read_levels

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
RELEASE = 62.5e-6
EDGE = 1e-9


def levels(edges, stop, range_changes=(), range_b=False, release=RELEASE):
    """clk_fs toggling at edges (low before the first), rst_n released at release, 1 ns ramps."""
    corners = sorted({0.0, stop, *edges, *(t + EDGE for t in edges), *range_changes,
                      *(t + EDGE for t in range_changes), release, release + EDGE,
                      *np.arange(0, stop, 0.5e-6)})
    time = np.array([t for t in corners if t <= stop])

    def square(toggles, start_high):
        toggles = np.asarray(sorted(toggles))
        count = np.searchsorted(toggles, time, side="right")
        level = (count % 2 == 1) != start_high
        ramp = np.clip((time - toggles[np.maximum(count - 1, 0)]) / EDGE, 0, 1) if toggles.size else 1
        previous = ~level
        value = np.where(count > 0, previous + (level.astype(float) - previous) * ramp, level)
        return VDD * value

    return time, {
        "clk_fs": square(edges, False),
        "rst_n": square([release], False),
        "range": square(range_changes, range_b),
        "vdd": np.full(time.size, VDD),
    }


def regular(first, half, stop):
    return list(np.arange(first, stop, half))


def write_wrdata(path, time, values):
    with open(path, "w") as stream:
        for row in range(time.size):
            stream.write("".join(f" {time[row]: .12e} {values[name][row]: .12e}"
                                 for name in ("clk_fs", "rst_n", "range", "vdd")) + " \n")
    return path


def run_module(path):
    return subprocess.run([sys.executable, "-m", "belowband.clocks", "--file", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_regular_clock_range_a():
    assert count_faults(*levels(regular(95e-6, 10e-6, 1e-3), 1e-3))[0] == 0


def test_regular_clock_range_b():
    assert count_faults(*levels(regular(95e-6, 20e-6, 1e-3), 1e-3, range_b=True))[0] == 0


def test_range_a_rate_in_range_b():
    time, values = levels(regular(95e-6, 10e-6, 1e-3), 1e-3, range_b=True)
    assert count_faults(time, values)[0] == 1


def test_dropped_edge():
    edges = regular(95e-6, 10e-6, 1e-3)
    del edges[20]
    assert count_faults(*levels(edges, 1e-3))[0] == 1


def test_two_dropped_edges_apart():
    edges = regular(95e-6, 10e-6, 1e-3)
    del edges[40]
    del edges[20]
    assert count_faults(*levels(edges, 1e-3))[0] == 2


def test_glitch():
    edges = regular(95e-6, 10e-6, 1e-3)
    edges += [edges[30] + 4e-6, edges[30] + 4.05e-6]
    assert count_faults(*levels(sorted(edges), 1e-3))[0] == 1


def test_short_phase():
    edges = regular(95e-6, 10e-6, 1e-3)
    edges[25] -= 0.2e-6
    assert count_faults(*levels(edges, 1e-3))[0] == 1


def test_small_error_is_allowed():
    edges = regular(95e-6, 10e-6, 1e-3)
    edges[25] -= 0.05e-6
    assert count_faults(*levels(edges, 1e-3))[0] == 0


def test_range_change_at_period_end():
    # range A up to the period that starts at 295 us, range B from 315 us
    edges = regular(95e-6, 10e-6, 315e-6) + regular(315e-6, 20e-6, 1e-3)
    assert count_faults(*levels(edges, 1e-3, range_changes=[262e-6]))[0] == 0
    edges = regular(95e-6, 20e-6, 335e-6) + regular(335e-6, 10e-6, 1e-3)
    assert count_faults(*levels(edges, 1e-3, range_changes=[292e-6], range_b=True))[0] == 0


def test_range_change_mid_period():
    # range B begins with the low half of a range A period
    edges = regular(95e-6, 10e-6, 305e-6) + regular(305e-6, 20e-6, 1e-3)
    assert count_faults(*levels(edges, 1e-3, range_changes=[262e-6]))[0] == 1


def test_old_range_long_after_change():
    edges = regular(95e-6, 10e-6, 1e-3)
    assert count_faults(*levels(edges, 1e-3, range_changes=[262e-6]))[0] == 1


def test_stalled_clock_at_end():
    edges = regular(95e-6, 10e-6, 0.6e-3)
    assert count_faults(*levels(edges, 1e-3))[0] == 1


def test_late_start_counts():
    # 72.5 us from the release to the first edge, once held as a pass
    assert count_faults(*levels(regular(135e-6, 10e-6, 1e-3), 1e-3))[0] == 1


def test_start_one_clock_late_counts():
    first = RELEASE + 5 * 10e-6
    assert count_faults(*levels(regular(first, 10e-6, 1e-3), 1e-3))[0] == 1


def test_latest_start_passes():
    # four master clocks and the bridge's nominal 1.3 ns after the release
    first = RELEASE + 4 * 10e-6 + 1.3e-9
    assert count_faults(*levels(regular(first, 10e-6, 1e-3), 1e-3))[0] == 0
    first = RELEASE + 4 * 20e-6 / 2 + 1.3e-9
    assert count_faults(*levels(regular(first, 20e-6, 1e-3), 1e-3, range_b=True))[0] == 0


def test_start_just_past_latest_counts():
    first = RELEASE + 4 * 10e-6 + 10e-9
    assert count_faults(*levels(regular(first, 10e-6, 1e-3), 1e-3))[0] == 1


def test_no_rising_edge_after_release_counts():
    # high at the release, falls once and stays low
    time, values = levels([50e-6, 70e-6], 1e-3)
    assert count_faults(time, values)[0] == 1


def test_dead_clock():
    assert count_faults(*levels([], 1e-3))[0] == 1


def test_reset_never_released():
    time, values = levels(regular(95e-6, 10e-6, 1e-3), 1e-3)
    values["rst_n"][:] = 0
    with pytest.raises(ClockError):
        count_faults(time, values)


def test_prints_figure(tmp_path):
    path = write_wrdata(tmp_path / "clocks.txt", *levels(regular(95e-6, 10e-6, 1e-3), 1e-3))
    done = run_module(path)
    assert done.returncode == 0
    assert done.stdout == "clock_faults = 0\n"
    edges = regular(95e-6, 10e-6, 1e-3)
    del edges[20]
    done = run_module(write_wrdata(tmp_path / "dropped.txt", *levels(edges, 1e-3)))
    assert done.stdout == "clock_faults = 1\n"


def test_reads_what_it_wrote(tmp_path):
    time, values = levels(regular(95e-6, 10e-6, 0.3e-3), 0.3e-3)
    read_time, read_values = read_levels(write_wrdata(tmp_path / "clocks.txt", time, values))
    assert np.allclose(read_time, time, rtol=1e-11)
    assert np.allclose(read_values["clk_fs"], values["clk_fs"])


def test_missing_file_fails(tmp_path):
    done = run_module(tmp_path / "none.txt")
    assert done.returncode != 0
    assert "clock_faults" not in done.stdout


@pytest.mark.parametrize("text", [
    "",
    " 0 0 0 0 0 0 0 1.8\n",
    " 0 0 0 0 0 0 0 1.8\n 1e-6 0 1e-6 0 1e-6 0 1e-6\n",
    " 0 0 0 0 0 0 0 1.8\n 1e-6 0 1e-6 x 1e-6 0 1e-6 1.8\n",
    " 0 0 0 0 0 0 0 1.8\n 1e-6 0 2e-6 0 1e-6 0 1e-6 1.8\n",
    " 0 0 0 0 0 0 0 1.8\n 1e-6 nan 1e-6 0 1e-6 0 1e-6 1.8\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "clocks.txt"
    path.write_text(text)
    done = run_module(path)
    assert done.returncode != 0
    assert "clock_faults" not in done.stdout


def test_time_backwards_fails(tmp_path):
    time, values = levels(regular(95e-6, 10e-6, 0.3e-3), 0.3e-3)
    time = time.copy()
    time[50], time[51] = time[51], time[50]
    done = run_module(write_wrdata(tmp_path / "clocks.txt", time, values))
    assert done.returncode != 0
    assert "clock_faults" not in done.stdout


# Other master clocks

@pytest.mark.parametrize("master_hz", [40e3, 200e3])
def test_regular_clock_at_another_master_clock(master_hz):
    scale = 100e3 / master_hz
    release = RELEASE * scale
    time, values = levels(regular(release + 32.5e-6 * scale, 10e-6 * scale, 2e-3 * scale), 2e-3 * scale,
                          release=release)
    assert count_faults(time, values, 1 / master_hz)[0] == 0
    # the same run judged at the default 100 kHz has every half period off
    assert count_faults(time, values)[0] >= 1


def test_late_start_scales_with_the_master_clock():
    scale = 2.5
    release = RELEASE * scale
    late = release + 4 * 10e-6 * scale + 1e-6
    time, values = levels(regular(late, 10e-6 * scale, 2e-3 * scale), 2e-3 * scale, release=release)
    assert count_faults(time, values, 40e3 ** -1)[0] == 1
    time, values = levels(regular(late - 2e-6, 10e-6 * scale, 2e-3 * scale), 2e-3 * scale, release=release)
    assert count_faults(time, values, 40e3 ** -1)[0] == 0


def test_master_clock_option(tmp_path):
    scale = 0.5
    time, values = levels(regular(RELEASE * scale + 20e-6, 5e-6, 1e-3), 1e-3, release=RELEASE * scale)
    path = write_wrdata(tmp_path / "clocks.txt", time, values)
    result = subprocess.run([sys.executable, "-m", "belowband.clocks", "--file", str(path), "--master-hz", "200e3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and "clock_faults = 0" in result.stdout, result.stderr
    assert "clock_faults = 0" not in run_module(path).stdout
    with pytest.raises(ClockError, match="not positive"):
        count_faults(time, values, 0.0)
