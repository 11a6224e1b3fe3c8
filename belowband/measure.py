"""Sine fit of ngspice wrdata waveforms, run as a bench post script."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURES = ("gain_db", "atten_db", "ref_gain_db", "thd_db", "feedthrough_mv")
HARMONICS = (2, 3, 4, 5)

# Grid size. Cells are averages of the interpolated waveform, not point
# samples, so a held step keeps its exact area wherever it falls in a cell.
MIN_CELLS = 2**18
CELLS_PER_CYCLE = 32

# A window holds whole periods when every frequency completes an integer
# number of cycles to within this fraction of a cycle.
CYCLE_TOLERANCE = 1e-6

# Window edges may pass the data by this fraction of the window, to absorb
# the rounding of printed time stamps.
EDGE_TOLERANCE = 1e-9

# A gain is refused when the source holds less than this amplitude (in V) at
# the frequency, because the ratio of two fit residues reads as 0 dB.
TONE_FLOOR = 1e-6


class MeasureError(Exception):
    def __init__(self, message, path=None, line=None):
        where = ""
        if path is not None:
            where = f"{path}: " if line is None else f"{path}: line {line}: "
        super().__init__(where + message)


@dataclass
class Waveform:
    path: str
    names: list | None
    data: np.ndarray
    lines: np.ndarray

    @property
    def vectors(self):
        return self.data.shape[1] // 2

    def vector(self, index):
        """Time and value of vector INDEX (1 is the first vector written)."""
        if not 1 <= index <= self.vectors:
            raise MeasureError(
                f"vector {index} asked, but the file holds {self.vectors} "
                f"(columns are time/value pairs)", self.path)
        time = self.data[:, 2 * index - 2]
        value = self.data[:, 2 * index - 1]

        step = np.diff(time)
        bad = np.flatnonzero(step <= 0)
        if bad.size:
            row = bad[0] + 1
            message = (f"time {time[row]:.12g} does not increase "
                       f"after {time[row - 1]:.12g} (vector {index})")
            if step[bad[0]] == 0:
                message += "; set numdgt=12 before wrdata to print more digits"
            raise MeasureError(message, self.path, int(self.lines[row]))
        return time, value


@dataclass
class Fit:
    dc: float
    phasors: dict

    def phasor(self, frequency):
        return self.phasors[frequency]

    def amplitude(self, frequency):
        return abs(self.phasors[frequency])


def read_waveform(path):
    """Read a file written by ngspice wrdata, with or without wr_vecnames."""
    path = str(path)
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            text = stream.readlines()
    except FileNotFoundError:
        raise MeasureError("no such waveform file", path) from None
    except OSError as error:
        raise MeasureError(f"cannot read waveform file ({error.strerror})", path) from None

    names = None
    columns = None
    rows = []
    lines = []
    for number, line in enumerate(text, start=1):
        fields = line.split()
        if not fields:
            continue

        values = []
        for field in fields:
            try:
                values.append(float(field))
            except ValueError:
                values.append(None)

        if all(value is None for value in values) and names is None and not rows:
            names = fields
            columns = len(fields)
            continue
        for position, value in enumerate(values, start=1):
            if value is None:
                raise MeasureError(
                    f"field {position} ({fields[position - 1]!r}) is not a number",
                    path, number)
            if not math.isfinite(value):
                raise MeasureError(f"field {position} is not finite", path, number)

        if columns is None:
            columns = len(fields)
        if len(fields) != columns:
            raise MeasureError(
                f"{len(fields)} columns where {columns} were expected", path, number)
        rows.append(values)
        lines.append(number)

    if not rows:
        raise MeasureError("waveform file holds no data", path)
    if columns % 2:
        raise MeasureError(
            f"{columns} columns; expected time/value pairs "
            f"(wrdata without wr_singlescale)", path)
    if len(rows) < 2:
        raise MeasureError("waveform file holds a single time point", path)
    return Waveform(path, names, np.array(rows, dtype=float), np.array(lines))


def _integral(time, value, points):
    """Integral of the linear interpolant from time[0] to each point."""
    width = np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * width)))
    segment = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[segment]
    slope = (value[segment + 1] - value[segment]) / width[segment]
    return cumulative[segment] + value[segment] * offset + 0.5 * slope * offset**2


def check_window(frequencies, start, stop):
    """Refuse a window that is not whole periods of every frequency."""
    if not stop > start:
        raise MeasureError(f"window stop {stop:g} s is not after start {start:g} s")
    span = stop - start
    worst = None
    for frequency in frequencies:
        if not frequency > 0:
            raise MeasureError(f"frequency {frequency:g} Hz is not positive")
        cycles = frequency * span
        error = abs(cycles - round(cycles))
        if round(cycles) < 1:
            error = 1.0
        if worst is None or error > worst[0]:
            worst = (error, frequency, cycles)
    if worst is not None and worst[0] > CYCLE_TOLERANCE:
        _, frequency, cycles = worst
        raise MeasureError(
            f"window {start:g} s to {stop:g} s holds {cycles:.6g} periods of "
            f"{frequency:g} Hz, not a whole number")


def fit(time, value, frequencies, start, stop, path=None):
    """Least-squares fit of a constant plus a cosine and sine at each frequency.

    Phasors are referred to t = 0, so value ~ dc + Re(phasor * exp(j w t)).
    """
    frequencies = list(frequencies)
    check_window(frequencies, start, stop)
    span = stop - start
    cycles = [round(frequency * span) for frequency in frequencies]
    if len(set(cycles)) != len(cycles):
        raise MeasureError(f"fitted frequencies are not distinct: {frequencies}")

    slack = EDGE_TOLERANCE * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:g} s to {stop:g} s is outside the data "
            f"({time[0]:g} s to {time[-1]:g} s)", path)

    cells = max(MIN_CELLS, CELLS_PER_CYCLE * max(cycles))
    edges = start + span * np.arange(cells + 1) / cells
    edges = np.clip(edges, time[0], time[-1])
    average = np.diff(_integral(time, value, edges)) * cells / span
    middle = start + span * (np.arange(cells) + 0.5) / cells

    # Each basis column is the cell average of its cosine or sine, which is
    # the value at the cell middle scaled by sinc(f h).
    basis = [np.ones(cells)]
    for frequency in frequencies:
        scale = np.sinc(frequency * span / cells)
        angle = 2 * np.pi * frequency * middle
        basis.append(scale * np.cos(angle))
        basis.append(scale * np.sin(angle))
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), average, rcond=None)
    if not np.all(np.isfinite(coefficients)):
        raise MeasureError("fit is not finite", path)

    phasors = {}
    for index, frequency in enumerate(frequencies):
        cosine, sine = coefficients[1 + 2 * index], coefficients[2 + 2 * index]
        phasors[frequency] = complex(cosine, -sine)
    return Fit(float(coefficients[0]), phasors)


def _same(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


def drift_name(figure):
    """Name of a figure's drift: gain_db gives gain_drift_db."""
    stem, _, unit = figure.rpartition("_")
    return f"{stem}_drift_{unit}"


def measure(path, freq, start, stop, figures, tone_column=None, out_column=2,
            ref=None, fs=None, drift=()):
    """Compute the named figures from one waveform file; returns name -> value.

    Each figure named in drift is also taken over the window of the same length
    just before start, and its drift (this window less that one) is returned
    under drift_name(figure).
    """
    figures = list(figures)
    drift = list(drift)
    outside = [name for name in drift if name not in figures]
    if outside:
        raise MeasureError(f"drift asked for {', '.join(outside)}, which is not among the figures")
    unknown = [name for name in figures if name not in FIGURES]
    if unknown or not figures:
        raise MeasureError(
            f"unknown figure {', '.join(unknown) or '(none given)'}; "
            f"known: {', '.join(FIGURES)}")
    if "ref_gain_db" in figures and ref is None:
        raise MeasureError("ref_gain_db needs a reference frequency (--ref)")
    if "feedthrough_mv" in figures and fs is None:
        raise MeasureError("feedthrough_mv needs the sampling frequency (--fs)")
    needs_tone = {"gain_db", "atten_db", "ref_gain_db"} & set(figures)
    if needs_tone and tone_column is None:
        raise MeasureError(f"{', '.join(sorted(needs_tone))} needs the tone vector (--tone-column)")

    # Fitted frequencies
    harmonics = [k * freq for k in HARMONICS]
    others = [f for f in (ref, fs) if f is not None]
    if ref is not None and fs is not None and _same(ref, fs):
        raise MeasureError(f"reference {ref:g} Hz equals the sampling frequency")
    if "thd_db" in figures:
        for harmonic in harmonics:
            if any(_same(harmonic, other) for other in others):
                raise MeasureError(
                    f"harmonic at {harmonic:g} Hz coincides with another fitted tone, "
                    f"so thd_db cannot be separated")
    frequencies = []
    for frequency in [freq, *harmonics, *others]:
        if not any(_same(frequency, known) for known in frequencies):
            frequencies.append(frequency)

    def pick(frequency):
        return next(known for known in frequencies if _same(frequency, known))

    wave = read_waveform(path)

    def take(start, stop, figures):
        out = fit(*wave.vector(out_column), frequencies, start, stop, wave.path)
        tone = None
        if needs_tone:
            tone = fit(*wave.vector(tone_column), frequencies, start, stop, wave.path)

        def gain(frequency):
            source = tone.amplitude(pick(frequency))
            if not source >= TONE_FLOOR:
                raise MeasureError(
                    f"tone amplitude at {frequency:g} Hz is {source:.3g} V, "
                    f"below {TONE_FLOOR:g} V, so there is no tone to compare", wave.path)
            with np.errstate(divide="ignore"):
                return float(20 * np.log10(out.amplitude(pick(frequency)) / source))

        results = {}
        for name in figures:
            if name == "gain_db":
                value = gain(freq)
            elif name == "atten_db":
                value = 0.0 - gain(freq)
            elif name == "ref_gain_db":
                value = gain(ref)
            elif name == "thd_db":
                distortion = math.sqrt(sum(out.amplitude(pick(h)) ** 2 for h in harmonics))
                with np.errstate(divide="ignore", invalid="ignore"):
                    value = float(20 * np.log10(distortion / np.float64(out.amplitude(freq))))
            else:
                value = 1e3 * out.amplitude(pick(fs))
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})", wave.path)
            results[name] = value
        return results

    results = take(start, stop, figures)
    if drift:
        earlier = take(2 * start - stop, start, drift)
        for name in drift:
            results[drift_name(name)] = results[name] - earlier[name]
    return results


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m belowband.measure",
        description="Fit sines to a waveform written by ngspice wrdata and print "
                    "figures as 'name = number'. Columns are time/value pairs, one "
                    "pair per vector, with or without a wr_vecnames header. A relative "
                    "--file is looked up in $SIGNOFF_DIR when that is set.")
    parser.add_argument("--file", required=True, help="waveform file from wrdata")
    parser.add_argument("--tone-column", type=int,
                        help="vector number of the source tone, counting from 1")
    parser.add_argument("--out-column", type=int, required=True,
                        help="vector number of the filter output, counting from 1")
    parser.add_argument("--freq", type=float, required=True, help="test frequency in Hz")
    parser.add_argument("--ref", type=float, help="reference tone frequency in Hz")
    parser.add_argument("--fs", type=float, help="sampling frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--stop", type=float, required=True,
                        help="window stop in s; the window must hold whole periods "
                             "of every fitted frequency")
    parser.add_argument("--figures", required=True,
                        help="comma-separated list of " + ", ".join(FIGURES))
    parser.add_argument("--drift", default="",
                        help="comma-separated figures also taken over the equal window "
                             "just before --start; each prints its change as NAME_drift_UNIT")
    return parser


def run_file(name):
    """A bench's file: a relative name lies in the run folder ($SIGNOFF_DIR) when there is one."""
    path = Path(name)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def main(argv=None):
    args = _parser().parse_args(argv)
    path = run_file(args.file)
    figures = [name.strip() for name in args.figures.split(",") if name.strip()]
    drift = [name.strip() for name in args.drift.split(",") if name.strip()]
    try:
        results = measure(path, args.freq, args.start, args.stop, figures,
                          tone_column=args.tone_column, out_column=args.out_column,
                          ref=args.ref, fs=args.fs, drift=drift)
    except MeasureError as error:
        message = str(error)
        if str(path) not in message:
            message = f"{path}: {message}"
        print(f"belowband.measure: {message}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
