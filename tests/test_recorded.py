"""Tests of the recorded runs' deck writer, post script and report."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "recorded"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "scripts"))

import make_decks  # noqa: E402
import recorded_report  # noqa: E402
import tones  # noqa: E402


def test_committed_decks_are_current():
    assert make_decks.main(["--check"]) == 0


def test_tight_decks_change_only_tolerances_and_include():
    for bench in make_decks.TONE_BENCHES:
        original = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        tight = (HERE / f"{bench}_tight.sp").read_text().splitlines()
        assert f".options {make_decks.tight_options(original)}" in tight
        assert "set xtrtol=7" in tight
        kept = [line for line in tight[2:] if not line.startswith((".options", ".include"))]
        assert kept == [line for line in original[1:] if not line.startswith((".include", ".options"))]


def test_tight_options_follow_the_bench():
    assert make_decks.tight_options(["* a bench", ".tran 1u 1m"]) == make_decks.TIGHT
    assert make_decks.tight_options([".options reltol=1e-5"]) == "reltol=1e-06 abstol=1e-13 vntol=1e-7 chgtol=1e-15"
    with pytest.raises(make_decks.DeckError, match="ambiguous"):
        make_decks.tight_options([".options reltol=1e-5 abstol=1e-14"])
    with pytest.raises(make_decks.DeckError, match="ambiguous"):
        make_decks.tight_options([".options reltol=1e-5", ".options gmin=1e-15"])


def test_sweep_plan_is_clean():
    make_decks.check_plan()
    assert make_decks.clashes((1000, 3000), 50e3)
    assert make_decks.clashes((1000, 2500, 3500), 50e3)
    for range_name in make_decks.FS:
        listed = [tone for run, group in make_decks.SWEEP.items()
                  if make_decks.sweep_range(run) == range_name for tone in group]
        assert 12 <= len(set(listed)) == len(listed) <= 16
        assert min(listed) == 500 and max(listed) == 12000


def write_wave(path, time, source, output):
    np.savetxt(path, np.column_stack([time, source, time, output]))


def test_sweep_and_alias_figures(tmp_path, capsys):
    time = np.arange(0, 5e-3 + 1e-7, 0.25e-6)
    group = make_decks.SWEEP["a2"]
    source = sum(0.1 * np.sin(2 * np.pi * tone * time) for tone in group)
    output = sum(0.05 * np.sin(2 * np.pi * tone * time + 0.3) for tone in group)
    write_wave(tmp_path / "sweep.txt", time, source, output)
    assert tones.main(["--file", str(tmp_path / "sweep.txt"), "sweep", "--run", "a2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for tone in group:
        assert float(printed[f"gain_{tone}_db"]) == pytest.approx(-6.0206, abs=1e-3)

    source = 0.4 * np.sin(2 * np.pi * 49e3 * time)
    output = 0.2 * np.sin(2 * np.pi * 1e3 * time)
    write_wave(tmp_path / "alias.txt", time, source, output)
    assert tones.main(["--file", str(tmp_path / "alias.txt"), "alias", "--tone", "49000",
                       "--alias", "1000", "--start", "3e-3", "--stop", "4e-3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["alias_gain_db"]) == pytest.approx(-6.0206, abs=0.01)


def test_short_wave_is_refused(tmp_path):
    time = np.arange(0, 4e-3, 0.5e-6)
    write_wave(tmp_path / "short.txt", time, np.sin(time), np.sin(time))
    assert tones.main(["--file", str(tmp_path / "short.txt"), "sweep", "--run", "a1"]) == 1


def test_ideal_held_response():
    gain = 20 * np.log10(recorded_report.ideal_held([100.0, 5000.0, 7500.0], 50e3))
    assert abs(gain[0]) < 0.01
    assert -0.4 < gain[1] < 0
    assert gain[2] < -40


def test_report_refuses_a_missing_step(tmp_path):
    with pytest.raises(recorded_report.ReportError):
        recorded_report.gather(tmp_path)


def test_tight_benches_keep_the_sign_off_posts():
    import tomllib
    signoff = tomllib.loads((ROOT / "signoff/belowband.toml").read_text())
    recorded = tomllib.loads((HERE / "recorded.toml").read_text())
    posts = {bench["name"]: bench.get("post") for bench in signoff["bench"]}
    for bench in recorded["bench"]:
        if bench["name"].endswith("_tight"):
            assert bench["post"] == posts[bench["name"].removesuffix("_tight")]


# Output timing, supply rejection and recovery runs


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_event_plan_is_clean():
    make_decks.check_events()
    for tone in make_decks.RIPPLE:
        assert tone % make_decks.TONE and tone * make_decks.RIPPLE_WINDOW % 1 == 0
    assert max(make_decks.RECOVERY_STOP.values()) <= make_decks.CLOCK_STOP


def test_events_fixture_changes_only_reset_range_and_paths():
    original = (ROOT / "benches/filter_fixture.inc").read_text().splitlines()[1:]
    events = (HERE / make_decks.EVENT_FIXTURE).read_text().splitlines()[3:]
    assert len(original) == len(events)
    changed = [(old, new) for old, new in zip(original, events) if old != new]
    assert [new.split()[0] for _, new in changed] == [".include", ".include", "vrst", "vrange"]
    for old, new in changed[:2]:
        assert new == old.replace(".include ", ".include ../benches/")
    assert "{t_reset}" in changed[2][1] and "{t_range}" in changed[3][1]


def test_events_fixture_refuses_a_fixture_without_reset(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches/filter_fixture.inc").read_text()
    (tmp_path / "benches/filter_fixture.inc").write_text(text.replace("vrst ", "vreset "))
    monkeypatch.setattr(make_decks, "ROOT", tmp_path)
    with pytest.raises(make_decks.DeckError, match="no line for vrst"):
        make_decks.events_fixture()


def test_event_posts_name_the_planned_times():
    import tomllib
    posts = {bench["name"]: bench.get("post", "") for bench in
             tomllib.loads((HERE / "recorded.toml").read_text())["bench"]}
    def option(bench, name):
        return float(posts[bench].split(f"--{name} ")[1].split()[0])

    assert option("reset", "event") == pytest.approx(make_decks.RESET[1])
    assert 62.5e-6 < option("reset", "after") < make_decks.RESET[0]
    assert option("range_change", "event") == pytest.approx(make_decks.RANGE_CHANGE)
    assert option("overrange", "event") == pytest.approx(make_decks.OVERRANGE[1])
    for name in ("psrr_a", "psrr_b"):
        assert all(f"--ripple {tone}" in posts[name] for tone in make_decks.RIPPLE)
    for name in ("reset", "range_change", "overrange"):
        settled = posts[name].split("--settled ")[1].split()[:2]
        assert float(settled[1]) == pytest.approx(make_decks.RECOVERY_STOP[name])


def ripple_file(path, first, second, stop=5e-3):
    time = np.arange(0, stop + 1e-9, 0.5e-6)
    angle = 2 * np.pi * time
    tone = 0.4 * np.sin(angle * 1e3)
    output = (0.39 * np.sin(angle * 1e3 + 0.2) + first * np.sin(angle * 1500 - 1.0)
              + second * np.sin(angle * 11500 + 0.5))
    supply = 1.8 + 0.01 * np.sin(angle * 1500) + 0.005 * np.sin(angle * 11500)
    np.savetxt(path, np.column_stack([time, tone, time, output, time, supply]))
    return path


@pytest.mark.parametrize("first, second", [(1e-4, 1e-5), (1e-5, 1e-4)])
def test_psrr_of_known_ripple_in_both_orders(tmp_path, capsys, first, second):
    path = ripple_file(tmp_path / "psrr.txt", first, second)

    assert tones.main(["--file", str(path), "psrr", "--tone", "1000", "--ripple", "1500",
                       "--ripple", "11500", "--start", "3e-3", "--stop", "5e-3"]) == 0

    figures = printed(capsys)
    assert figures["psrr_1500_db"] == pytest.approx(20 * math.log10(0.01 / first), abs=0.01)
    assert figures["psrr_11500_db"] == pytest.approx(20 * math.log10(0.005 / second), abs=0.01)
    assert figures["ripple_1500_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ripple_11500_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.39 / 0.4), abs=1e-3)
    assert abs(figures["psrr_drift_db"]) < 1e-3


def test_psrr_refuses_a_ripple_on_a_harmonic_and_a_missing_supply(tmp_path):
    path = ripple_file(tmp_path / "psrr.txt", 1e-4, 1e-5)
    assert tones.main(["--file", str(path), "psrr", "--tone", "1000", "--ripple", "3000",
                       "--start", "3e-3", "--stop", "5e-3"]) == 1

    data = np.loadtxt(path)
    np.savetxt(path, data[:, :4])
    assert tones.main(["--file", str(path), "psrr", "--tone", "1000", "--ripple", "1500",
                       "--start", "3e-3", "--stop", "5e-3"]) == 1


def recovery_file(path, gain_until, thd_until, event=1e-3, stop=3.5e-3, error=0.1, second=0.01):
    """1 kHz output 0.9 of the tone, 10 % high until gain_until and with a -31 dB second harmonic until thd_until."""
    time = np.arange(0, stop + 1e-9, 0.5e-6)
    angle = 2 * np.pi * 1e3 * (time - event)
    tone = 0.4 * np.sin(angle)
    output = 0.36 * np.sin(angle) * np.where(time < gain_until, 1 + error, 1.0)
    output += np.where(time < thd_until, second, 0.0) * np.sin(2 * angle) + 3.6e-5 * np.sin(3 * angle)
    np.savetxt(path, np.column_stack([time, tone, time, output]))
    return path


def run_recovery(path, event=1e-3):
    return tones.main(["--file", str(path), "recovery", "--event", f"{event:g}", "--settled", "2.5e-3",
                       "3.5e-3", "--step", "1e-4"])


def test_recovery_of_a_gain_error(tmp_path, capsys):
    # A window's gain is an average over its millisecond. A window that still
    # holds 12 us of a 10 % error reads more than 0.01 dB off, so on the
    # 0.1 ms grid the first good window starts as the error ends. The cut
    # tone may hold the THD back as well, but no longer.
    path = recovery_file(tmp_path / "rec.txt", 1.3e-3, 0.0)

    assert run_recovery(path) == 0

    figures = printed(capsys)
    assert figures["recovery_gain_ms"] == pytest.approx(0.3, abs=1e-9)
    assert figures["recovery_thd_ms"] <= 0.3
    assert figures["recovery_ms"] == pytest.approx(0.3, abs=1e-9)
    assert figures["settled_thd_db"] == pytest.approx(20 * math.log10(3.6e-5 / 0.36), abs=0.01)
    assert abs(figures["settled_gain_drift_db"]) < 1e-6


def test_recovery_of_a_harmonic(tmp_path, capsys):
    # 36 us of the -31 dB harmonic in a window reads over -60 dB. Its leakage
    # into the 1 kHz fit may hold the gain back as well, but no longer.
    path = recovery_file(tmp_path / "rec.txt", 0.0, 1.6e-3)

    assert run_recovery(path) == 0

    figures = printed(capsys)
    assert figures["recovery_thd_ms"] == pytest.approx(0.6, abs=1e-9)
    assert figures["recovery_gain_ms"] <= 0.6
    assert figures["recovery_ms"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("gain_until, thd_until", [(1.3e-3, 2.0e-3), (2.0e-3, 1.3e-3)])
def test_recovery_is_the_later_of_gain_and_thd_in_both_orders(tmp_path, capsys, gain_until, thd_until):
    path = recovery_file(tmp_path / "rec.txt", gain_until, thd_until)

    assert run_recovery(path) == 0

    figures = printed(capsys)
    assert figures["recovery_ms"] == max(figures["recovery_gain_ms"], figures["recovery_thd_ms"])
    assert figures["recovery_ms"] == pytest.approx(1.0, abs=1e-9)
    if gain_until > thd_until:
        assert figures["recovery_gain_ms"] == pytest.approx(1.0, abs=1e-9)
    else:
        assert figures["recovery_thd_ms"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("disturbance, gain_ms, thd_ms", [
    ({"gain_until": 2.0e-3, "thd_until": 0.0, "error": 0.0016}, 0.3, 0.0),
    ({"gain_until": 0.0, "thd_until": 1.8e-3, "second": 1e-3}, 0.0, 0.5),
])
def test_recovery_from_small_disturbances_near_the_bounds(tmp_path, capsys, disturbance, gain_ms, thd_ms):
    # 0.16 % high until 2 ms: a window from 1.2 ms holds 0.8 ms of it and reads
    # 0.0111 dB off, one from 1.3 ms 0.0097 dB. A -51 dB harmonic until 1.8 ms
    # reads -59 dB in a window from 1.4 ms and -62 dB in one from 1.5 ms.
    # Neither moves the other figure.
    path = recovery_file(tmp_path / "rec.txt", **disturbance)

    assert run_recovery(path) == 0

    figures = printed(capsys)
    assert figures["recovery_gain_ms"] == pytest.approx(gain_ms, abs=1e-9)
    assert figures["recovery_thd_ms"] == pytest.approx(thd_ms, abs=1e-9)
    assert figures["recovery_ms"] == pytest.approx(max(gain_ms, thd_ms), abs=1e-9)


def test_recovery_ignores_disturbances_inside_the_bounds(tmp_path, capsys):
    # 0.1 % is 0.0087 dB and -64.4 dB is under -60 dB, so neither counts.
    path = recovery_file(tmp_path / "rec.txt", 2.0e-3, 2.0e-3, error=0.001, second=2.2e-4)

    assert run_recovery(path) == 0

    figures = printed(capsys)
    assert figures["recovery_ms"] == 0.0


def test_recovery_refuses_a_run_that_never_settles(tmp_path):
    path = recovery_file(tmp_path / "rec.txt", 1.3e-3, 4e-3)

    assert run_recovery(path) == 1


def test_recovery_refuses_missing_or_short_data(tmp_path):
    assert run_recovery(tmp_path / "absent.txt") == 1
    path = recovery_file(tmp_path / "rec.txt", 1.3e-3, 1.3e-3, stop=3.2e-3)
    assert run_recovery(path) == 1


def reset_clocks_file(path, glitch=False, cut=False, extra=False, high=False, run_on=False):
    """Range A clk_fs, reset released at 62.5 us, asserted at 592.5 us and released at 802.5 us.

    clk_fs rises at 70 us + k 20 us, finishes the high half period that the
    reset meets at 600 us and rises again at 810 us. With extra the reset comes
    at 602.5 us, in a low half period, and clk_fs still runs the high half
    period from 610 to 620 us, as the divider sees the reset a clock late.
    With run_on it keeps running whole half periods until 640 us.
    """
    edges = (np.arange(0, 1.2e-3, 10e-6)[:, None] + np.array([-1e-9, 1e-9])).ravel()
    time = np.unique(np.concatenate([np.arange(0, 1.2e-3, 0.25e-6), edges]))
    time = np.round(time[time >= 0], 15)
    asserted = 602.5e-6 if extra else 592.5e-6
    rst_n = np.where((time > 62.5e-6) & ((time < asserted) | (time > 802.5e-6)), 1.8, 0.0)

    def square(t, first):
        return np.where(((t - first) % 20e-6) < 10e-6, 1.8, 0.0) * (t >= first)

    runs_until = 650e-6 if run_on else 630e-6 if extra else 610e-6
    clk_fs = np.where(time < runs_until, square(time, 70e-6), square(time, 810e-6))
    if high:
        clk_fs = np.where((time > 790e-6) & (time < 810e-6), 1.8, clk_fs)
    if cut:
        clk_fs = np.where((time > 595e-6) & (time < 610e-6), 0.0, clk_fs)
    if glitch:
        clk_fs = np.where((time > 700e-6) & (time < 705e-6), 1.8, clk_fs)
    ones = np.full_like(time, 1.8)
    columns = [time, clk_fs, time, rst_n, time, np.zeros_like(time), time, ones]
    np.savetxt(path, np.column_stack(columns))
    return path


@pytest.mark.parametrize("case, faults, stop_us, restart_us", [
    ({}, 0, 7.5, 7.5), ({"extra": True}, 0, 17.5, 7.5), ({"glitch": True}, 1, 112.5, 7.5),
    ({"cut": True}, 1, 2.5, 7.5), ({"high": True}, 1, 197.5, 27.5),
    ({"extra": True, "glitch": True}, 1, 102.5, 7.5), ({"run_on": True}, 1, 47.5, 7.5)])
def test_reset_clocks(tmp_path, capsys, case, faults, stop_us, restart_us):
    path = reset_clocks_file(tmp_path / "clocks.txt", **case)

    assert tones.main(["--file", str(path), "reset_clocks", "--after", "0.3e-3"]) == 0

    figures = printed(capsys)
    assert figures["clock_faults"] == faults
    # Edges fall between the file's points 0.25 us apart, so the times are
    # known to 0.3 us.
    assert figures["stop_us"] == pytest.approx(stop_us, abs=0.3)
    assert figures["restart_us"] == pytest.approx(restart_us, abs=0.3)


def test_reset_clocks_refuses_a_run_without_the_second_reset(tmp_path):
    path = reset_clocks_file(tmp_path / "clocks.txt")

    assert tones.main(["--file", str(path), "reset_clocks", "--after", "0.9e-3"]) == 1
    assert tones.main(["--file", str(tmp_path / "absent.txt"), "reset_clocks", "--after", "0.3e-3"]) == 1


def fake_step(base, step, benches, corners, lines):
    (base / f"{step}.info").write_text(f"command: signoff sim x\nstart: now\ncommit: abc\nchanged: \n"
                                       f"prescaler: 0123\nwall_s: 1\nstatus: 0\n")
    (base / f"{step}.log").write_text("Not a sign-off. Schematic of tgate\n")
    for bench in benches:
        for corner in corners:
            folder = base / step / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(lines(bench, corner))


def event_lines(bench, corner):
    value = {"typical": 1.0, "slow_cold": 2.0, "fast_hot": 3.0}[corner]
    if bench.startswith("psrr"):
        return f"psrr_1500_db = {50 + value}\npsrr_11500_db = {40 + value}\nclock_faults = 0\n"
    if bench == "timing_b":
        return "".join(f"{name} = {value}\n" for name in
                       ("settle_p1_us", "settle_p2_us", "kick_mv", "sampled_thd_db", "thd_db")) + "clock_faults = 0\n"
    return f"recovery_ms = {value}\nrestart_us = 7.5\nclock_faults = 0\n"


def test_report_of_the_event_steps(tmp_path):
    corners = recorded_report.CORNERS
    for step in ("timing", "supply", "recovery", "events"):
        fake_step(tmp_path, step, recorded_report.STEPS[step][1], corners, event_lines)
    chosen = {step: recorded_report.STEPS[step] for step in ("timing", "supply", "recovery", "events")}

    text = recorded_report.report(recorded_report.gather(tmp_path, chosen))

    assert "psrr_a psrr_1500_db: typical 51.0 dB, slow_cold 52.0 dB, fast_hot 53.0 dB" in text
    assert "== recovery, rst_n released: typical 1.00 ms, slow_cold 2.00 ms, fast_hot 3.00 ms" in text
    assert "prescaler netlist 0123" in text


def test_report_refuses_a_missing_corner_or_a_clock_fault(tmp_path):
    chosen = {"supply": recorded_report.STEPS["supply"]}
    fake_step(tmp_path, "supply", ["psrr_a", "psrr_b"], ["typical", "slow_cold"], event_lines)
    with pytest.raises(recorded_report.ReportError, match="no figures"):
        recorded_report.gather(tmp_path, chosen)

    folder = tmp_path / "supply/spec/psrr_b/fast_hot"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("psrr_1500_db = 50\nclock_faults = 1\n")
    for corner in ("typical", "slow_cold"):
        (tmp_path / f"supply/spec/psrr_a/{corner}").mkdir(parents=True, exist_ok=True)
    (tmp_path / "supply/spec/psrr_a/fast_hot").mkdir(parents=True)
    (tmp_path / "supply/spec/psrr_a/fast_hot/post.log").write_text(event_lines("psrr_a", "fast_hot"))
    with pytest.raises(recorded_report.ReportError, match="clock_faults = 1"):
        recorded_report.gather(tmp_path, chosen)


def test_report_command_refuses_an_unknown_step(tmp_path):
    assert recorded_report.main([str(tmp_path), "--steps", "timing,nothing"]) == 1
    assert recorded_report.main([str(tmp_path), "--steps", "timing", "--csv", str(tmp_path / "x.csv")]) == 1


def folded_file(path, first, second, stop=5e-3):
    """10 mV of supply ripple at 4 kHz and 49 kHz; the output holds first at 4 kHz and second at 1 kHz."""
    time = np.arange(0, stop + 1e-9, 0.25e-6)
    angle = 2 * np.pi * time
    supply = 1.8 + 0.01 * np.sin(angle * 4000) + 0.01 * np.sin(angle * 49000 + 0.3)
    output = 0.9 + first * np.sin(angle * 4000 - 1.0) + second * np.sin(angle * 1000 + 0.7)
    inner = 0.9 + 2 * second * np.sin(angle * 1000) + first * np.sin(angle * 4000)
    np.savetxt(path, np.column_stack([time, supply, time, output, time, inner]))
    return path


@pytest.mark.parametrize("first, second", [(1e-4, 3e-3), (3e-3, 1e-4)])
def test_folded_ripple_in_both_orders(tmp_path, capsys, first, second):
    path = folded_file(tmp_path / "folded.txt", first, second)

    assert tones.main(["--file", str(path), "folded", "--fs", "50000", "--ripple", "4000", "--ripple", "49000",
                       "--node", "vout", "--node", "n1", "--start", "3e-3", "--stop", "5e-3"]) == 0

    figures = printed(capsys)
    assert figures["vout_rejection_4000_db"] == pytest.approx(20 * math.log10(0.01 / first), abs=0.01)
    assert figures["vout_rejection_49000_db"] == pytest.approx(20 * math.log10(0.01 / second), abs=0.01)
    assert figures["n1_rejection_49000_db"] == pytest.approx(20 * math.log10(0.005 / second), abs=0.01)
    assert abs(figures["rejection_drift_db"]) < 1e-3


def test_folded_refuses_colliding_ripple_and_a_missing_column(tmp_path):
    path = folded_file(tmp_path / "folded.txt", 1e-4, 1e-4)
    assert tones.folded_frequency(49000, 50000) == 1000
    assert tones.folded_frequency(97000, 50000) == 3000
    assert tones.main(["--file", str(path), "folded", "--fs", "50000", "--ripple", "1000", "--ripple", "49000",
                       "--node", "vout", "--start", "3e-3", "--stop", "5e-3"]) == 1
    assert tones.main(["--file", str(path), "folded", "--fs", "50000", "--ripple", "4000", "--node", "vout",
                       "--node", "n1", "--node", "n2", "--start", "3e-3", "--stop", "5e-3"]) == 1


def supply_runs(base, faults="0"):
    for run, ripple in (("supply_a1", 49000), ("supply_a2", 4000)):
        for corner in ("typical", "slow_cold", "fast_hot"):
            folder = base / "spec" / run / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"vout_rejection_{ripple}_db = 16.5\nn1_rejection_{ripple}_db = 19\n"
                                             f"rejection_drift_db = 0.1\nclock_faults = {faults}\n")


def test_supply_curve_reads_every_run(tmp_path):
    import supply_curve

    supply_runs(tmp_path)
    found = supply_curve.read_runs(tmp_path)
    assert found["vout"]["slow_cold"] == [(4000.0, 16.5), (49000.0, 16.5)]
    assert supply_curve.main([str(tmp_path), str(tmp_path / "curve.png"), "--title", "known"]) == 0
    assert (tmp_path / "curve.png").stat().st_size > 1000


def test_supply_curve_refuses_a_clock_fault_and_a_missing_corner(tmp_path):
    import supply_curve

    supply_runs(tmp_path / "faulty", faults="1")
    with pytest.raises(supply_curve.CurveError, match="does not count"):
        supply_curve.read_runs(tmp_path / "faulty")
    supply_runs(tmp_path / "short")
    (tmp_path / "short" / "spec" / "supply_a2" / "fast_hot" / "post.log").unlink()
    with pytest.raises(supply_curve.CurveError, match="missing"):
        supply_curve.read_runs(tmp_path / "short")


def test_committed_clocks_are_current():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_clock

    assert (ROOT / "benches" / "master_clock.inc").read_text() == make_clock.netlist()
    assert (ROOT / "benches" / "core_clock.inc").read_text() == make_clock.netlist(**make_clock.CORE_CLOCK)
