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

from belowband import measure  # noqa: E402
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

    args = parser.parse_args(argv)
    path = Path(args.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        wave = measure.read_waveform(path)
        figures = {"alias": alias, "sweep": sweep, "swing": swing}[args.command](wave, args)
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
