"""Tests of the recorded runs' deck writer, post script and report."""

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
        assert f".options {make_decks.TIGHT}" in tight
        assert "set xtrtol=7" in tight
        kept = [line for line in tight[2:] if not line.startswith((".options", ".include"))]
        assert kept == [line for line in original[1:] if not line.startswith(".include")]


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
