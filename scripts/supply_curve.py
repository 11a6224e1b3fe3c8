"""Supply rejection against ripple frequency, from the recorded folded-ripple runs (make recorded_folded)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^(\w+)_rejection_(\d+)_db = (\S+)\s*$", re.MULTILINE)
FS = 50e3


class CurveError(Exception):
    pass


def read_runs(base):
    """Node -> corner -> sorted [(ripple frequency in Hz, rejection in dB)] of every supply run."""
    runs = sorted((Path(base) / "spec").glob("supply_*"))
    if not runs:
        raise CurveError(f"{base}: no supply runs")
    found = {}
    for run in runs:
        for corner in CORNERS:
            log = run / corner / "post.log"
            if not log.is_file():
                raise CurveError(f"{log}: missing")
            text = log.read_text(errors="replace")
            if not re.search(r"^clock_faults = 0\s*$", text, re.MULTILINE):
                raise CurveError(f"{log}: no clock_faults = 0, so the run does not count")
            points = FIGURE.findall(text)
            if not points:
                raise CurveError(f"{log}: no rejection figure")
            for node, frequency, value in points:
                found.setdefault(node, {}).setdefault(corner, []).append((float(frequency), float(value)))
    return {node: {corner: sorted(points) for corner, points in corners.items()} for node, corners in found.items()}


def plot(found, path, title):
    if "vout" not in found:
        raise CurveError("no rejection at vout")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, style in zip(CORNERS, ("o-", "s--", "^:")):
        frequency, value = zip(*found["vout"][corner])
        axes.semilogx([f / 1e3 for f in frequency], value, style, label=f"vout, {corner}")
    frequency, value = zip(*found["n1"]["typical"]) if "n1" in found else ((), ())
    if frequency:
        axes.semilogx([f / 1e3 for f in frequency], value, "x", color="grey", label="n1 (section1), typical")
    for multiple in (1, 2):
        axes.axvline(multiple * FS / 1e3, color="lightgrey", linewidth=0.8)
    axes.set_xlabel("supply ripple frequency (kHz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/supply_curve.py", description=__doc__)
    parser.add_argument("base", help="folder of the step (build/recorded/folded)")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="the run, as the picture names it")
    args = parser.parse_args(argv)
    try:
        found = read_runs(args.base)
        plot(found, args.png, args.title)
    except (CurveError, ValueError, KeyError) as error:
        print(f"supply_curve: {error}", file=sys.stderr)
        return 1
    for node, corners in found.items():
        for corner, points in corners.items():
            print(f"{node} {corner}: " + ", ".join(f"{f / 1e3:g} kHz {v:.1f} dB" for f, v in points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
