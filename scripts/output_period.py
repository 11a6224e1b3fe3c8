"""Draw one clk_fs period of vout from a whole-filter run, for the datasheet's output timing."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from belowband import measure  # noqa: E402

ZOOM = 3e-6


def largest_kick(time, value, edges, rising, start, stop, band):
    """The rising edge in the window whose phase-1 half strays furthest from its final level."""
    best = None
    for begin, end, rise in measure.half_periods(edges, rising, start, stop):
        if rise:
            peak, _ = measure.settling(time, value, begin, end, band)
            if best is None or peak > best[0]:
                best = (peak, begin)
    return best[1]


def draw(run, out, start, stop, full_scale, valid_after, title):
    wave = measure.read_waveform(run / "vout.txt")
    time, value = wave.vector(2)
    edges, rising = measure.clock_edges(str(run / "clocks.txt"))
    band = measure.SETTLE_BAND * full_scale

    rise = largest_kick(time, value, edges, rising, start, stop, band)
    later = edges[edges > rise]
    fall, next_rise = later[0], later[1]
    held = {rise: np.interp(fall, time, value), fall: np.interp(next_rise, time, value)}

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100)

    # one period, with the valid windows shaded
    inside = (time >= rise - 1e-6) & (time <= next_rise + 1e-6)
    whole.plot(1e6 * (time[inside] - rise), value[inside], color="tab:blue", lw=1)
    for edge, end in ((rise, fall), (fall, next_rise)):
        whole.axvspan(1e6 * (edge + valid_after - rise), 1e6 * (end - rise), color="tab:green", alpha=0.12)
        whole.axvline(1e6 * (edge - rise), color="grey", lw=0.8, ls=":")
    whole.set_xlim(-1, 1e6 * (next_rise - rise) + 1)
    whole.set_ylabel("vout (V)")
    whole.set_title(title, fontsize=9)
    whole.text(0.2, 0.02, "phase 1", transform=whole.get_xaxis_transform(), fontsize=8)
    whole.text(1e6 * (fall - rise) + 0.2, 0.02, "phase 2", transform=whole.get_xaxis_transform(), fontsize=8)

    # first microseconds after each edge against the level held at the next edge
    for edge, label, color in ((rise, "after the rising edge", "tab:red"),
                               (fall, "after the falling edge", "tab:blue")):
        inside = (time >= edge) & (time <= edge + ZOOM)
        zoom.plot(1e6 * (time[inside] - edge), 1e3 * (value[inside] - held[edge]), color=color, lw=1, label=label)
    for level in (-band, band):
        zoom.axhline(1e3 * level, color="grey", lw=0.8, ls="--")
    zoom.axvspan(1e6 * valid_after, 1e6 * ZOOM, color="tab:green", alpha=0.12)
    zoom.set_xlim(0, 1e6 * ZOOM)
    zoom.set_ylim(-5, 5)
    zoom.set_xlabel("time after the clk_fs edge (us)")
    zoom.set_ylabel("vout less held level (mV)")
    zoom.legend(fontsize=8, loc="upper right")

    figure.tight_layout()
    figure.savefig(out, dpi=100)
    return rise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/output_period.py", description=__doc__)
    parser.add_argument("run", type=Path, help="run folder holding vout.txt and clocks.txt")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--start", type=float, default=3e-3)
    parser.add_argument("--stop", type=float, default=4e-3)
    parser.add_argument("--full-scale", type=float, default=0.8)
    parser.add_argument("--valid-after", type=float, default=2e-6)
    parser.add_argument("--title", required=True, help="names the run the waveform comes from")
    args = parser.parse_args(argv)
    try:
        rise = draw(args.run, args.out, args.start, args.stop, args.full_scale, args.valid_after, args.title)
    except measure.MeasureError as error:
        print(f"output_period: {error}", file=sys.stderr)
        return 1
    print(f"output_period: the period from {rise:.9g} s, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
