"""Figures of the recorded tone runs from vout.txt, printed as 'name = number'."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from belowband import clocks, measure  # noqa: E402
import make_decks  # noqa: E402


def gain_db(output, source, frequency, source_frequency=None):
    reference = source.amplitude(source_frequency or frequency)
    if not reference >= measure.TONE_FLOOR:
        raise measure.MeasureError(f"no source tone at {source_frequency or frequency:g} Hz")
    return 20 * math.log10(output.amplitude(frequency) / reference)


def fits(wave, frequencies, start, stop):
    source = measure.fit(*wave.vector(1), frequencies, start, stop, wave.path)
    output = measure.fit(*wave.vector(2), frequencies, start, stop, wave.path)
    return source, output


def alias(wave, args):
    frequencies = [args.alias, args.tone]
    figures = {}
    for label, start, stop in (("", args.start, args.stop),
                               ("earlier", 2 * args.start - args.stop, args.start)):
        source, output = fits(wave, frequencies, start, stop)
        figures[label] = gain_db(output, source, args.alias, args.tone)
        if not label:
            tone_v = source.amplitude(args.tone)
    return {"alias_gain_db": figures[""], "alias_gain_drift_db": figures[""] - figures["earlier"],
            "alias_tone_v": tone_v}


def sweep(wave, args):
    tones = list(make_decks.SWEEP[args.run])
    start, stop = make_decks.sweep_window(args.run)
    source, output = fits(wave, tones, start, stop)
    earlier_source, earlier_output = fits(wave, tones, start - 1e-3, stop - 1e-3)

    figures = {}
    drift = 0.0
    for tone in tones:
        gain = gain_db(output, source, tone)
        figures[f"gain_{tone}_db"] = gain
        drift = max(drift, abs(gain - gain_db(earlier_output, earlier_source, tone)))
    figures["sweep_drift_db"] = drift
    return figures


def swing(wave, args):
    figures = {}
    for index, name in ((2, "vout"), (3, "b2a")):
        time, value = wave.vector(index)
        inside = (time >= args.start) & (time <= args.stop)
        if not inside.any():
            raise measure.MeasureError("no samples in the window", wave.path)
        low, high = float(value[inside].min()), float(value[inside].max())
        figures |= {f"{name}_min_v": low, f"{name}_max_v": high, f"{name}_swing_vpp": high - low}
    return figures


def psrr(wave, args):
    tones = [args.tone, *args.ripple]
    fitted = [*tones, *(harmonic * args.tone for harmonic in measure.HARMONICS)]
    if len(set(fitted)) != len(fitted):
        raise measure.MeasureError(f"ripple {args.ripple} lands on the tone or one of its harmonics")

    def take(start, stop):
        source, output = fits(wave, fitted, start, stop)
        supply = measure.fit(*wave.vector(3), fitted, start, stop, wave.path)
        figures = {"gain_db": gain_db(output, source, args.tone)}
        for ripple in args.ripple:
            if not supply.amplitude(ripple) >= measure.TONE_FLOOR:
                raise measure.MeasureError(f"no supply ripple at {ripple:g} Hz", wave.path)
            figures[f"psrr_{ripple:g}_db"] = 20 * math.log10(supply.amplitude(ripple) / output.amplitude(ripple))
            figures[f"ripple_{ripple:g}_mv"] = 1e3 * supply.amplitude(ripple)
        return figures

    figures = take(args.start, args.stop)
    earlier = take(args.start - 1e-3, args.stop - 1e-3)
    figures["psrr_drift_db"] = max(abs(figures[name] - earlier[name]) for name in figures if name.startswith("psrr_"))
    return figures


def folded_frequency(ripple, fs):
    """Where a supply tone lands in the sampled output: its distance from the nearest multiple of fs."""
    return abs(ripple - fs * round(ripple / fs))


def folded(wave, args):
    """Supply ripple against the held output at the frequency it folds to, with no signal tone.

    The waveform file holds vdd, vout and any inner nodes after them; each node's figures are
    named after its column label."""
    landing = [folded_frequency(ripple, args.fs) for ripple in args.ripple]
    if len(set(landing)) != len(landing) or not all(0 < f < args.fs / 2 for f in landing):
        raise measure.MeasureError(f"ripple {args.ripple} folds to {landing}: not distinct, or at 0 or fs/2")

    def take(start, stop):
        supply = measure.fit(*wave.vector(1), args.ripple, start, stop, wave.path)
        figures = {}
        for index, node in enumerate(args.node, 2):
            output = measure.fit(*wave.vector(index), landing, start, stop, wave.path)
            for ripple, frequency in zip(args.ripple, landing):
                if not supply.amplitude(ripple) >= measure.TONE_FLOOR:
                    raise measure.MeasureError(f"no supply ripple at {ripple:g} Hz", wave.path)
                figures[f"{node}_rejection_{ripple:g}_db"] = 20 * math.log10(
                    supply.amplitude(ripple) / output.amplitude(frequency))
        return figures

    figures = take(args.start, args.stop)
    earlier = take(2 * args.start - args.stop, args.start)
    figures["rejection_drift_db"] = max(abs(figures[name] - earlier[name]) for name in figures)
    return figures


RECOVERY_WINDOW = 1e-3
RECOVERY_STEP = 50e-6
RECOVERY_GAIN_DB = 0.01
RECOVERY_THD_DB = -60.0


def recovery(wave, args):
    """Time from the event until every later 1 ms window holds its settled gain and a low THD."""
    frequencies = [args.tone * harmonic for harmonic in (1, *measure.HARMONICS)]
    settled_start, settled_stop = args.settled
    if not args.event + RECOVERY_WINDOW <= settled_start < settled_stop:
        raise measure.MeasureError("the settled window must start a window length or more after the event")

    def take(start, stop):
        source, output = fits(wave, frequencies, start, stop)
        if not output.amplitude(args.tone) >= measure.TONE_FLOOR:
            raise measure.MeasureError(f"no output at {args.tone:g} Hz from {start:g} s", wave.path)
        distortion = math.sqrt(sum(output.amplitude(f) ** 2 for f in frequencies[1:]))
        with np.errstate(divide="ignore"):
            thd = float(20 * np.log10(distortion / output.amplitude(args.tone)))
        return gain_db(output, source, args.tone), thd

    gain, thd = take(settled_start, settled_stop)
    if not thd < RECOVERY_THD_DB:
        raise measure.MeasureError(f"THD of the settled window is {thd:.1f} dB, not below {RECOVERY_THD_DB:g} dB")
    before, _ = take(settled_start - RECOVERY_WINDOW, settled_stop - RECOVERY_WINDOW)

    # Walk back from the settled window; the first window that fails ends the recovery.
    step = args.step
    starts = args.event + step * np.arange(math.floor((settled_start - args.event) / step + 1e-9) + 1)
    since = {"gain": 0.0, "thd": 0.0}
    for start in starts[::-1]:
        window_gain, window_thd = take(start, start + RECOVERY_WINDOW)
        if abs(window_gain - gain) > RECOVERY_GAIN_DB and not since["gain"]:
            since["gain"] = start + step - args.event
        if not window_thd < RECOVERY_THD_DB and not since["thd"]:
            since["thd"] = start + step - args.event
        if since["gain"] and since["thd"]:
            break
    return {"recovery_ms": 1e3 * max(since.values()), "recovery_gain_ms": 1e3 * since["gain"],
            "recovery_thd_ms": 1e3 * since["thd"], "settled_gain_db": gain, "settled_thd_db": thd,
            "settled_gain_drift_db": gain - before}


def reset_clocks(path, args):
    """clock_faults of a run with rst_n asserted once more mid-run, and the restart after the release."""
    try:
        time, levels = clocks.read_levels(path)
        threshold = levels["vdd"] / 2
        resets, rising = clocks.crossings(time, levels["rst_n"], threshold)
        falls = resets[~rising]
        later = falls[falls > args.after]
        if not later.size:
            raise measure.MeasureError(f"rst_n is not asserted after {args.after:g} s", str(path))
        asserted = later[0]
        releases = resets[rising & (resets > asserted)]
        if releases.size != 1 or np.any(resets > releases[0]):
            raise measure.MeasureError("rst_n is not released exactly once after it is asserted", str(path))
        release = releases[0]

        before = time < asserted
        after = time >= asserted
        faults = 0
        for keep in (before, after):
            count, notes = clocks.count_faults(time[keep], {name: value[keep] for name, value in levels.items()})
            faults += count
            for note in notes:
                print(f"tones: {note}", file=sys.stderr)
    except clocks.ClockError as error:
        raise measure.MeasureError(str(error)) from None

    # While reset is asserted, clk_fs runs whole half periods until the
    # synchronised reset reaches the divider, which may still start one high
    # half period, and then stays low until the release.
    edges, edge_rising = clocks.crossings(time, levels["clk_fs"], threshold)
    held = (edges > asserted) & (edges < release)
    moments = edges[held]
    problems = []
    if moments.size:
        lengths = np.diff(np.concatenate((edges[edges <= asserted][-1:], moments)))
        short = lengths < (1 - clocks.TOLERANCE) * min(clocks.HALF_PERIOD.values())
        if short.any():
            problems.append(f"half period of {lengths[short][0] * 1e6:.4g} us ending at "
                            f"{moments[short][0]:.9g} s while rst_n is low")
    if moments.size > 2:
        problems.append(f"clk_fs moves {moments.size} times while rst_n is low")
    if np.interp(release, time, levels["clk_fs"]) > np.interp(release, time, threshold):
        problems.append("clk_fs is high when rst_n is released")
    for problem in problems:
        print(f"tones: {problem}", file=sys.stderr)
    faults += bool(problems)
    stop = moments[-1] - asserted if moments.size else 0.0
    restart = edges[(edges > release) & edge_rising]
    if not restart.size:
        raise measure.MeasureError("clk_fs does not start again after the release", str(path))
    return {"clock_faults": faults, "stop_us": 1e6 * stop, "restart_us": 1e6 * (restart[0] - release)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python recorded/tones.py", description=__doc__)
    parser.add_argument("--file", default="vout.txt", help="read from $SIGNOFF_DIR when relative")
    commands = parser.add_subparsers(dest="command", required=True)

    alias_parser = commands.add_parser("alias", help="output at the alias against the input tone")
    alias_parser.add_argument("--tone", type=float, required=True)
    alias_parser.add_argument("--alias", type=float, required=True)
    alias_parser.add_argument("--start", type=float, required=True)
    alias_parser.add_argument("--stop", type=float, required=True)

    sweep_parser = commands.add_parser("sweep", help="gain of every tone of one sweep run")
    sweep_parser.add_argument("--run", choices=sorted(make_decks.SWEEP), required=True)

    swing_parser = commands.add_parser("swing", help="lowest and highest output and b2a output")
    swing_parser.add_argument("--start", type=float, required=True)
    swing_parser.add_argument("--stop", type=float, required=True)

    psrr_parser = commands.add_parser("psrr", help="supply ripple at vdd against the output at its frequency")
    psrr_parser.add_argument("--tone", type=float, required=True)
    psrr_parser.add_argument("--ripple", type=float, action="append", required=True)
    psrr_parser.add_argument("--start", type=float, required=True)
    psrr_parser.add_argument("--stop", type=float, required=True)

    folded_parser = commands.add_parser("folded", help="supply ripple against the output where it folds to")
    folded_parser.add_argument("--fs", type=float, required=True)
    folded_parser.add_argument("--ripple", type=float, action="append", required=True)
    folded_parser.add_argument("--node", action="append", required=True,
                               help="name of each output column after vdd, in order")
    folded_parser.add_argument("--start", type=float, required=True)
    folded_parser.add_argument("--stop", type=float, required=True)

    recovery_parser = commands.add_parser("recovery", help="time from an event until the output is settled")
    recovery_parser.add_argument("--tone", type=float, default=1000.0)
    recovery_parser.add_argument("--event", type=float, required=True)
    recovery_parser.add_argument("--settled", type=float, nargs=2, required=True, metavar=("START", "STOP"))
    recovery_parser.add_argument("--step", type=float, default=RECOVERY_STEP,
                                 help="spacing of the 1 ms windows' starts, in s")

    reset_parser = commands.add_parser("reset_clocks", help="clock faults of a run with a reset mid-run")
    reset_parser.add_argument("--after", type=float, required=True,
                              help="the reset asserted first after this time is the mid-run one")

    args = parser.parse_args(argv)
    path = Path(args.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        if args.command == "reset_clocks":
            figures = reset_clocks(path, args)
        else:
            wave = measure.read_waveform(path)
            figures = {"alias": alias, "sweep": sweep, "swing": swing, "psrr": psrr,
                       "folded": folded, "recovery": recovery}[args.command](wave, args)
    except measure.MeasureError as error:
        print(f"tones: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"tones: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
