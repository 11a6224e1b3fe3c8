"""Sine fit of ngspice wrdata waveforms, run as a bench post script."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIT_FIGURES = ("gain_db", "atten_db", "ref_gain_db", "thd_db", "feedthrough_mv")
TIMING_FIGURES = ("sampled_thd_db", "kick_mv", "settle_p1_us", "settle_p2_us", "settle_us")
FIGURES = FIT_FIGURES + TIMING_FIGURES
HARMONICS = (2, 3, 4, 5)

# Output timing. vout counts as settled within this fraction of full scale of
# the value it holds at the end of its half period, and an ADC's sample
# instants are tried on this grid, from the start of the valid window on.
SETTLE_BAND = 1e-3
SAMPLE_STEP = 0.5e-6

# Whole clk_fs periods may differ from 1/fs by this fraction.
PERIOD_TOLERANCE = 0.01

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


# Output timing against the clk_fs edges


def clock_edges(path):
    """clk_fs edge times and whether each rises, from a clocks file of a whole-filter run."""
    # imported here because belowband.clocks imports this module
    from belowband import clocks

    try:
        time, levels = clocks.read_levels(path)
    except clocks.ClockError as error:
        raise MeasureError(str(error)) from None
    if levels["vdd"].max() < clocks.VDD_FLOOR:
        raise MeasureError(f"the supply never reaches {clocks.VDD_FLOOR} V", path)
    return clocks.crossings(time, levels["clk_fs"], levels["vdd"] / 2)


def half_periods(edges, rising, start, stop):
    """Whole half periods of clk_fs inside the window: (begin, end, rising) rows."""
    rows = [(edges[k], edges[k + 1], bool(rising[k])) for k in range(len(edges) - 1)
            if edges[k] >= start and edges[k + 1] <= stop]
    for kind, name in ((True, "after a rising"), (False, "after a falling")):
        if not any(row[2] == kind for row in rows):
            raise MeasureError(f"no whole half period of clk_fs {name} edge "
                               f"between {start:g} s and {stop:g} s")
    return rows


def settling(time, value, begin, end, band):
    """Peak distance of vout from its value at end, and when it last leaves the band, after begin."""
    inside = (time > begin) & (time < end)
    moments = np.concatenate(([begin], time[inside], [end]))
    levels = np.concatenate(([np.interp(begin, time, value)], value[inside],
                             [np.interp(end, time, value)]))
    error = levels - levels[-1]
    peak = float(np.abs(error).max())
    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        return peak, 0.0

    # vout is linear between time points, so the band is crossed where the
    # last point outside it and the next one straddle the nearer edge
    index = outside[-1]
    edge = band if error[index] > 0 else -band
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    crossing = moments[index] + fraction * (moments[index + 1] - moments[index])
    return peak, float(crossing - begin)


def sample_periods(edges, rising, fs, start, stop):
    """The fs·(stop - start) whole clk_fs periods that end last inside the window.

    Returns the rising edges, the falling edge inside each period and the next rising edge.
    """
    period = 1 / fs
    count = round(fs * (stop - start))
    rises = edges[rising]
    slack = PERIOD_TOLERANCE * period
    ends = np.flatnonzero(rises[1:] <= stop + slack)
    if ends.size < count:
        raise MeasureError(f"{ends.size} whole clk_fs periods end by {stop:g} s, "
                           f"fewer than the {count} the window holds")
    chosen = ends[-count:]
    begins, finals = rises[chosen], rises[chosen + 1]
    if begins[0] < start - period - slack:
        raise MeasureError(f"the last {count} clk_fs periods start at {begins[0]:.9g} s, "
                           f"more than a period before the window")
    lengths = finals - begins
    if np.any(np.abs(lengths - period) > slack):
        bad = int(np.argmax(np.abs(lengths - period)))
        raise MeasureError(f"clk_fs period from {begins[bad]:.9g} s lasts {lengths[bad] * 1e6:.6g} us, "
                           f"not {period * 1e6:.6g} us")
    falls = edges[~rising]
    middle = np.searchsorted(falls, begins, side="right")
    if np.any(middle >= falls.size) or np.any(falls[np.minimum(middle, falls.size - 1)] >= finals):
        raise MeasureError("a clk_fs period has no falling edge")
    return begins, falls[middle], finals


def sampled_thd(time, value, freq, fs, begins, ends, valid_after):
    """Worst THD of vout sampled once a period, at every grid offset from valid_after after the edge."""
    count = begins.size
    cycles = freq * count / fs
    if abs(cycles - round(cycles)) > CYCLE_TOLERANCE or round(cycles) < 1:
        raise MeasureError(f"{count} samples at {fs:g} Hz hold {cycles:.6g} periods of "
                           f"{freq:g} Hz, not a whole number")
    cycles = round(cycles)
    bins = []
    for harmonic in HARMONICS:
        folded = harmonic * cycles % count
        folded = min(folded, count - folded)
        if folded in (0, cycles):
            raise MeasureError(f"harmonic {harmonic} of {freq:g} Hz folds onto "
                               f"{'DC' if folded == 0 else 'the tone'} when sampled at {fs:g} Hz")
        bins.append(folded)

    shortest = float(np.min(ends - begins))
    offsets = valid_after + SAMPLE_STEP * np.arange(max(0, math.ceil((shortest - valid_after) / SAMPLE_STEP)))
    offsets = offsets[offsets < shortest]
    if not offsets.size:
        raise MeasureError(f"no sample instant from {valid_after * 1e6:g} us after the edge "
                           f"in a half period of {shortest * 1e6:.6g} us")
    worst = None
    for offset in offsets:
        spectrum = np.abs(np.fft.rfft(np.interp(begins + offset, time, value)))
        with np.errstate(divide="ignore", invalid="ignore"):
            thd = float(20 * np.log10(np.sqrt(np.sum(spectrum[bins] ** 2)) / spectrum[cycles]))
        if not math.isfinite(thd):
            raise MeasureError(f"sampled THD at {offset * 1e6:g} us after the edge is not finite")
        worst = thd if worst is None else max(worst, thd)
    return worst


def timing(wave, out_column, clock_path, figures, freq, fs, start, stop, full_scale, valid_after):
    """Output timing figures of one run from its vout and its clk_fs edges."""
    time, value = wave.vector(out_column)
    edges, rising = clock_edges(clock_path)
    results = {}

    settle_names = {"kick_mv", "settle_p1_us", "settle_p2_us", "settle_us"}
    if settle_names & set(figures):
        band = SETTLE_BAND * full_scale
        worst = {True: (0.0, 0.0), False: (0.0, 0.0)}
        for begin, end, rise in half_periods(edges, rising, start, stop):
            if begin < time[0] or end > time[-1]:
                raise MeasureError(f"clk_fs half period from {begin:.9g} s is outside the data", wave.path)
            peak, settle = settling(time, value, begin, end, band)
            worst[rise] = (max(worst[rise][0], peak), max(worst[rise][1], settle))
        results |= {"kick_mv": 1e3 * worst[True][0], "settle_p1_us": 1e6 * worst[True][1],
                    "settle_p2_us": 1e6 * worst[False][1],
                    "settle_us": 1e6 * max(worst[True][1], worst[False][1])}

    if "sampled_thd_db" in figures:
        begins, falls, finals = sample_periods(edges, rising, fs, start, stop)
        if begins[0] < time[0] or finals[-1] > time[-1] + EDGE_TOLERANCE * (stop - start):
            raise MeasureError("the sampled clk_fs periods are outside the data", wave.path)
        results["sampled_thd_db"] = max(
            sampled_thd(time, value, freq, fs, begins, falls, valid_after),
            sampled_thd(time, value, freq, fs, falls, finals, valid_after))
    return {name: results[name] for name in figures}


def measure(path, freq, start, stop, figures, tone_column=None, out_column=2,
            ref=None, fs=None, drift=(), clock_path=None, full_scale=None, valid_after=None):
    """Compute the named figures from one waveform file; returns name -> value.

    Each figure named in drift is also taken over the window of the same length
    just before start, and its drift (this window less that one) is returned
    under drift_name(figure). The timing figures also need the run's clocks
    file (clock_path), fs, and full_scale (Vpp) or valid_after (s) as they use them.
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
    timed = [name for name in figures if name in TIMING_FIGURES]
    if timed_drift := [name for name in drift if name in TIMING_FIGURES]:
        raise MeasureError(f"no drift is taken of {', '.join(timed_drift)}")
    if timed and (clock_path is None or fs is None):
        raise MeasureError(f"{', '.join(timed)} needs the clocks file (--clock-file) "
                           f"and the sampling frequency (--fs)")
    if set(timed) - {"sampled_thd_db"} and not (full_scale is not None and full_scale > 0):
        raise MeasureError("the settling figures need a positive full scale (--full-scale)")
    if "sampled_thd_db" in timed and not (valid_after is not None and valid_after >= 0):
        raise MeasureError("sampled_thd_db needs the start of the valid window (--valid-after)")
    fitted = [name for name in figures if name in FIT_FIGURES]
    if "ref_gain_db" in figures and ref is None:
        raise MeasureError("ref_gain_db needs a reference frequency (--ref)")
    if "feedthrough_mv" in figures and fs is None:
        raise MeasureError("feedthrough_mv needs the sampling frequency (--fs)")
    needs_tone = {"gain_db", "atten_db", "ref_gain_db"} & set(figures)
    if needs_tone and tone_column is None:
        raise MeasureError(f"{', '.join(sorted(needs_tone))} needs the tone vector (--tone-column)")

    # Either slip reads as a good figure: a gain of the input against itself,
    # or a reference gain that is the attenuation with its sign turned.
    if needs_tone and tone_column == out_column:
        raise MeasureError(f"the tone column and the output column are both {out_column}")
    if ref is not None and _same(ref, freq):
        raise MeasureError(f"reference {ref:g} Hz equals the test frequency")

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
    if clock_path is not None and not Path(clock_path).exists():
        raise MeasureError("no such clocks file", str(clock_path))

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

    results = take(start, stop, fitted) if fitted else {}
    if timed:
        results |= timing(wave, out_column, str(clock_path), timed, freq, fs, start, stop,
                          full_scale, valid_after)
    for name in timed:
        if not math.isfinite(results[name]):
            raise MeasureError(f"{name} is not finite ({results[name]})", wave.path)
    results = {name: results[name] for name in figures}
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
    parser.add_argument("--clock-file",
                        help="clocks file of the run (clk_fs, rst_n, range, vdd), for the "
                             "timing figures " + ", ".join(TIMING_FIGURES))
    parser.add_argument("--full-scale", type=float,
                        help="output full scale in Vpp; vout is settled within "
                             f"{SETTLE_BAND:g} of it")
    parser.add_argument("--valid-after", type=float,
                        help="start of the valid window after each clk_fs edge, in s, "
                             "for sampled_thd_db")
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
                          ref=args.ref, fs=args.fs, drift=drift,
                          clock_path=None if args.clock_file is None else run_file(args.clock_file),
                          full_scale=args.full_scale, valid_after=args.valid_after)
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
