"""Datasheet curves: the model's response in both ranges with the transistor sweep, the passband and the output noise."""

import csv
import importlib.util
import math
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from belowband import design, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "doc/sweep.csv"
RANGES = {"A": 50e3, "B": 25e3}
NOISE_BAND = (20.0, 5000.0)
SIZE = (6.4, 3.6)
DPI = 100


class CurveError(Exception):
    pass


def model_bench():
    """The model bench's block runs, loaded from benches/model.py."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_sweep(path):
    """Transistor sweep points by range: (frequency in Hz, gain in dB)."""
    points = {name: [] for name in RANGES}
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    for number, row in enumerate(rows, start=2):
        try:
            points[row["range"]].append((float(row["frequency_hz"]), float(row["transistor_db"])))
        except (KeyError, ValueError, TypeError):
            raise CurveError(f"{path}: row {number} has no range, frequency_hz and transistor_db") from None
    for name, found in points.items():
        if not found:
            raise CurveError(f"{path}: no sweep points in range {name}")
    return {name: np.array(sorted(found)) for name, found in points.items()}


def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def response_plot(models, sweep, path):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), sharey=True)
    for axis, (name, fs) in zip(axes, RANGES.items()):
        frequencies = np.linspace(10.0, fs / 2, 2000)
        axis.plot(frequencies / 1e3, decibels(models[name].held(frequencies)), label="model, held output")
        axis.plot(sweep[name][:, 0] / 1e3, sweep[name][:, 1], "o", markersize=4, label="transistors")
        axis.set_title(f"range {name}, fs = {fs / 1e3:g} kHz")
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylim(-90, 5)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def passband_plot(models, sweep, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for name, fs in RANGES.items():
        edge = 5e3 * fs / RANGES["A"]
        frequencies = np.linspace(10.0, edge * 1.1, 1000)
        line, = axis.plot(frequencies / edge, decibels(models[name].sampled(frequencies)),
                          label=f"range {name}, sampled")
        axis.plot(frequencies / edge, decibels(models[name].held(frequencies)), "--", color=line.get_color(),
                  label=f"range {name}, held")
        inside = sweep[name][sweep[name][:, 0] <= edge * 1.1]
        axis.plot(inside[:, 0] / edge, inside[:, 1], "o", color=line.get_color(), markersize=4)
    axis.set_xlabel("frequency / passband edge (5 kHz in range A, 2.5 kHz in range B)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-1.0, 0.3)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def noise_plot(filter_model, path):
    frequencies = np.linspace(*NOISE_BAND, 500)
    hold = np.sinc(frequencies / filter_model.fs) ** 2
    ktc = filter_model.ktc_density(frequencies) * hold
    ota = filter_model.ota_density(frequencies) * hold
    figure, axis = plt.subplots(figsize=SIZE)
    for label, density in (("kT/C", ktc), ("OTAs", ota), ("total", ktc + ota)):
        axis.plot(frequencies / 1e3, np.sqrt(density) * 1e9, label=label)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("output noise (nV/√Hz)")
    axis.set_title("range A, estimate from .noise and kT/C")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    sweep = read_sweep(SWEEP)
    bench = model_bench()
    blocks = bench.run_blocks(work)
    spec = design.read_spec(ROOT / "spec/filter.toml")
    filter_model = bench.with_loop_noise(model.build(spec, blocks, os.environ["SIGNOFF_NETLIST"]), work)
    models = {name: filter_model.at_rate(fs) for name, fs in RANGES.items()}

    response_plot(models, sweep, work / "response.png")
    passband_plot(models, sweep, work / "passband.png")
    noise_plot(models["A"], work / "noise.png")

    print(f"ripple_db = {models['A'].ripple_db(spec['passband_hz']):.6g}")
    print(f"noise_uv = {models['A'].noise_rms(NOISE_BAND) * 1e6:.6g}")
    for name, fs in RANGES.items():
        passband = sweep[name][sweep[name][:, 0] <= 5e3 * fs / RANGES["A"]]
        errors = passband[:, 1] - decibels(models[name].held(passband[:, 0]))
        print(f"passband_error_{name.lower()}_db = {np.max(np.abs(errors)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (CurveError, model.ModelError, design.SpecError, KeyError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
