import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from belowband import design

ROOT = Path(__file__).resolve().parents[1]
SPEC_FILE = ROOT / "spec" / "filter.toml"


@pytest.fixture(scope="module")
def spec():
    return design.read_spec(SPEC_FILE)


@pytest.fixture(scope="module")
def result(spec):
    return design.design(spec)


def away_from_zeros(freqs):
    # the two notch pairs, 7.41 and 10.25 kHz, where dB errors mean nothing
    return freqs[np.all([np.abs(freqs / notch - 1) > 0.02 for notch in (7411.0, 10246.0)], axis=0)]


def test_cascade_matches_scipy(spec, result):
    freqs = away_from_zeros(np.linspace(10, 24990, 1200))
    _, reference = signal.freqz(*signal.ellip(5, 0.1, 43, 5000, fs=50000), worN=freqs, fs=50000)
    for network in (result.ideal, result.sized):
        ours = design.response(network, freqs, spec["fs_hz"])
        error = np.abs(20 * np.log10(np.abs(ours)) - 20 * np.log10(np.abs(reference)))
        assert error.max() < 0.01


def test_known_points(spec, result):
    gain = 20 * np.log10(np.abs(design.response(result.sized, [1000.0, 10000.0], spec["fs_hz"])))
    assert gain[0] == pytest.approx(-0.0563, abs=2e-4)
    assert gain[1] == pytest.approx(-60.155, abs=0.01)


def test_first_order_pole(spec, result):
    # analog pole of the prewarped prototype at 3372.09 Hz, mapped by z = (1 - aT/2) / (1 + aT/2)
    half = math.pi * 3372.09 / 50000
    pole = (1 - half) / (1 + half)
    assert pole == pytest.approx(0.650336, abs=1e-6)
    assert design.target_sections(spec).pole == pytest.approx(pole, abs=2e-5)

    section = design.Network(result.sized.otas[:2], [cap for cap in result.sized.caps if cap.ota in ("s1a", "s1b")])
    freqs = np.array([100.0, 2000.0, 7000.0, 15000.0, 24000.0])
    back = np.exp(-2j * np.pi * freqs / 50000)
    transfer = design.solve(section, freqs, 50000)["s1a"][1]
    numerator = transfer * (1 - pole * back) / (1 + back)
    assert np.abs(numerator / numerator[0] - 1).max() < 1e-4
    wrong = transfer * (1 - 0.66 * back) / (1 + back)
    assert np.abs(wrong / wrong[0] - 1).max() > 1e-2


def test_band_edge_without_prewarp(spec):
    plain = dict(spec, prewarp=False)
    freqs = np.linspace(4700, 5100, 4001)
    gain = 20 * np.log10(np.abs(design.response(design.ideal_network(plain), freqs, plain["fs_hz"])))
    edge = freqs[np.nonzero(gain >= -0.1 - 1e-6)[0][-1]]
    # fs/pi * atan(pi * 5000 / fs) = 4844.6 Hz, the 4.85 kHz edge of an unwarped design
    assert edge == pytest.approx(4844.6, abs=1.0)
    warped = design.response(design.ideal_network(spec), [5000.0], spec["fs_hz"])
    assert 20 * np.log10(abs(warped[0])) == pytest.approx(-0.1, abs=1e-4)


def test_integrator_peaks_equal_output(spec, result):
    for network in (result.sized, result.built):
        found = design.peaks(network, spec)
        for name, peak in found.items():
            assert peak == pytest.approx(found["b2b"], rel=0.01), name


def test_noise_meets_budget_and_prints_shares(spec, result, capsys):
    total = math.sqrt(sum(result.noise.values())) * 1e6
    assert total == pytest.approx(spec["ktc_budget_uv"], rel=1e-3)
    for name, power in result.noise.items():
        print(f"{name}: {math.sqrt(power) * 1e6:.1f} uV rms, group factor {result.factor[name]:.2f}")
    # twice the capacitance in every group halves the noise power
    doubled = result.sized.copy()
    for cap in doubled.caps:
        cap.value *= 2
    assert sum(design.ktc_noise(doubled, spec).values()) == pytest.approx(sum(result.noise.values()) / 2, rel=1e-6)


def test_fraction_cells_keep_perimeter_to_area(spec):
    side = spec["unit_side_um"]
    cells = design.cells_for(3.37, spec)
    assert cells[0] == design.Cell(side, side)
    assert len(cells) == 3 and cells[1] == cells[2]
    half = cells[-1]
    assert half.width * half.length == pytest.approx(side * side * 1.185, rel=2e-3)
    assert (half.width + half.length) / (half.width * half.length) == pytest.approx(2 / side, rel=2e-3)
    assert design.realised_units(cells, spec) == pytest.approx(3.37, rel=1e-3)
    assert design.cells_for(4.0, spec) == [design.Cell(side, side)] * 4


def test_capacitor_under_two_units_is_one_cell(spec):
    side = spec["unit_side_um"]
    cells = design.cells_for(1.49, spec)
    assert len(cells) == 1
    assert (cells[0].width + cells[0].length) / (cells[0].width * cells[0].length) == pytest.approx(2 / side, rel=2e-3)
    assert design.realised_units(cells, spec) == pytest.approx(1.49, rel=1e-3)


def test_every_capacitor_at_least_one_unit(result):
    assert min(cap.value for cap in result.sized.caps) >= 1 - 1e-9


def test_committed_netlist_is_current(tmp_path):
    out, table = tmp_path / "capacitors.spice", tmp_path / "capacitors.csv"
    subprocess.run([sys.executable, "-m", "belowband.design", "spec/filter.toml", "--out", str(out), "--table", str(table)],
                   check=True, cwd=ROOT, capture_output=True)
    assert out.read_text() == (ROOT / "cells" / "capacitors.spice").read_text()
    assert table.read_text() == (ROOT / "spec" / "capacitors.csv").read_text()


def test_vin_only_through_sampled_capacitors(result):
    broken = result.ideal.copy()
    next(cap for cap in broken.caps if cap.source == "vin").kind = "unswitched"
    with pytest.raises(design.SpecError, match="vin"):
        broken.check()


@pytest.mark.parametrize("text, message", [
    (None, "no such"),
    ("[prototype\norder = 5", "not valid TOML"),
    ("", "missing table"),
])
def test_bad_spec_fails(tmp_path, text, message):
    path = tmp_path / "filter.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(design.SpecError, match=message):
        design.read_spec(path)


def test_bad_keys_fail(tmp_path):
    good = SPEC_FILE.read_text()
    cases = [(good.replace("ripple_db = 0.1", ""), "prototype.ripple_db"),
             (good.replace("order = 5", "order = \"five\""), "prototype.order"),
             (good.replace("prewarp = true", "prewarp = true\nwarp = 1"), "unknown key"),
             (good.replace("order = 5", "order = 4"), "order must be 5")]
    for text, message in cases:
        path = tmp_path / "filter.toml"
        path.write_text(text)
        with pytest.raises(design.SpecError, match=message):
            design.read_spec(path)


def test_command_exits_nonzero_on_garbled_spec(tmp_path):
    path = tmp_path / "filter.toml"
    path.write_text("[prototype]\norder = = 5\n")
    done = subprocess.run([sys.executable, "-m", "belowband.design", str(path), "--out", str(tmp_path / "c.spice"),
                           "--table", str(tmp_path / "c.csv")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not valid TOML" in done.stderr
    assert not (tmp_path / "c.spice").exists()


# Loop bench against the model

def loop_parameters():
    """OTA and phase -> Cf, Cin in pF, as benches/loop.sp sets them."""
    table = {}
    for line in (ROOT / "benches" / "loop.sp").read_text().splitlines():
        if line.startswith(".param cf_"):
            values = dict(item.split("=") for item in line.split()[1:])
            name = next(key for key in values if key.startswith("cf_"))[3:]
            table[name] = (float(values[f"cf_{name}"]), float(values[f"cin_{name}"]))
    return table


def test_loop_bench_is_current():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_loop

    assert (ROOT / "benches" / "loop.sp").read_text() == make_loop.netlist()


def test_loop_feedback_factors_match_the_model(spec, result):
    from belowband import model

    circuit = model.circuit_from_network(result.built, design.unit_farads(spec))
    reference = model.Model(circuit, model.ideal_blocks(spec), 50e3)
    table = loop_parameters()
    assert len(table) == 12
    for name, (cf, cin) in table.items():
        ota, phase = name.split("_p")
        expected, _ = reference.feedback_factor(ota, int(phase))
        assert cf / (cf + cin) == pytest.approx(expected, rel=0.01), name


def test_self_fed_damping_counts_as_feedback(spec, result):
    loads = design.loads(result.built, spec)
    damping = next(cap for cap in result.built.caps if cap.ota == "s1a" and cap.name == "cd")
    feedback = result.built.feedback("s1a")
    unit = design.unit_farads(spec) * 1e12
    cf, cin, _ = loads[("s1a", result.built.ota("s1a").phase)]
    assert cf == pytest.approx((feedback.value + damping.value) * unit)
