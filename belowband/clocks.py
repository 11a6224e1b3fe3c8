"""Sample clock check of a whole-filter run, run as a bench post script."""

import argparse
import sys

import numpy as np

from belowband.measure import run_file

# nominal clk_fs half period by range pin level
HALF_PERIOD = {False: 10e-6, True: 20e-6}
TOLERANCE = 0.01

# A range change reaches the divider after two master clocks and takes effect
# at the next period end, which is at most one range B period later. Periods
# that start this long after a change may run at either rate.
SETTLE = 60e-6

# first period after the release
# The datasheet lets the first period start within four master clocks of the
# release (the logic takes three rising clk edges, a fourth when rst_n rises
# within 3 ns of an edge). The bridge adds its clk to clk_fs delay, 1.3 ns
# nominal and 2.7 ns in the routed netlist at ss_n40C_1v60, so we allow 5 ns.
MASTER_PERIOD = 10e-6
START_CLOCKS = 4
BRIDGE_DELAY = 5e-9

# vectors written by the benches, in this order
VECTORS = ("clk_fs", "rst_n", "range", "vdd")

# Below this supply the levels mean nothing, so a file that never reaches it
# is refused.
VDD_FLOOR = 0.5


class ClockError(Exception):
    pass


def read_levels(path):
    """Time and the four vectors of a wrdata file, each vector with its own time column."""
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            text = stream.readlines()
    except OSError as error:
        raise ClockError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if not rows and all(not _is_number(field) for field in fields):
                continue
            raise ClockError(f"{path}: line {number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * len(VECTORS):
            raise ClockError(f"{path}: line {number}: {len(values)} fields, expected "
                             f"{2 * len(VECTORS)} (time and value of {', '.join(VECTORS)})")
        rows.append(values)
    if len(rows) < 2:
        raise ClockError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ClockError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ClockError(f"{path}: the vectors have different time columns")
    if np.any(np.diff(time) < 0):
        raise ClockError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def crossings(time, value, threshold):
    """Times where value crosses threshold, and whether it rises there."""
    above = value > threshold
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    before = value[index - 1] - threshold[index - 1]
    after = value[index] - threshold[index]
    span = time[index] - time[index - 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(after != before, before / (before - after), 1.0)
    return time[index - 1] + fraction * span, above[index]


def count_faults(time, levels, master_period=MASTER_PERIOD):
    """A late first clk_fs period and irregular half periods after the reset
    release, runs of them counted once. Every time scales with the master clock."""
    if not master_period > 0:
        raise ClockError(f"master clock period {master_period:g} s is not positive")
    scale = master_period / MASTER_PERIOD
    half_period = {level: value * scale for level, value in HALF_PERIOD.items()}
    settle = SETTLE * scale
    latest_start = START_CLOCKS * master_period + BRIDGE_DELAY
    threshold = levels["vdd"] / 2
    if levels["vdd"].max() < VDD_FLOOR:
        raise ClockError(f"the supply never reaches {VDD_FLOOR} V")

    resets, reset_rising = crossings(time, levels["rst_n"], threshold)
    if not reset_rising.any():
        raise ClockError("rst_n is never released")
    release = resets[np.argmax(reset_rising)]
    if np.any(resets > release):
        raise ClockError(f"rst_n changes again at {resets[resets > release][0]:.9g} s "
                         f"after its release at {release:.9g} s")

    changes, _ = crossings(time, levels["range"], threshold)
    range_b = levels["range"] > threshold

    def range_at(moment):
        return bool(range_b[max(np.searchsorted(time, moment, side="right") - 1, 0)])

    def allowed(moment):
        nominal = {half_period[range_at(moment)]}
        for change in changes[(changes < moment) & (changes >= moment - settle)]:
            nominal.add(half_period[range_at(change - 1e-12)])
        return nominal

    edges, rising = crossings(time, levels["clk_fs"], threshold)
    keep = edges > release
    edges, rising = edges[keep], rising[keep]
    if edges.size == 0:
        return 1, [f"clk_fs never toggles after the release at {release:.9g} s"]

    # open phase from the release to the first rising edge
    # With no rising edge at all, the open last half period below is the fault.
    faults, notes = 0, []
    first = edges[rising][0] if rising.any() else release
    if first - release > latest_start:
        faults += 1
        notes.append(f"first clk_fs period starts {(first - release) * 1e6:.4g} us after the release "
                     f"at {release:.9g} s, latest {latest_start * 1e6:.4g} us")

    # half periods, the last one open at the end of the run
    in_fault, period_nominal = False, None
    starts = np.append(edges, time[-1])
    for k, start in enumerate(edges):
        length = starts[k + 1] - start
        last = k == edges.size - 1
        if rising[k] or period_nominal is None:
            choices = allowed(start)
            period_nominal = min(choices, key=lambda nominal: abs(length - nominal))
        error = (length - period_nominal) / period_nominal
        off = error > TOLERANCE if last else abs(error) > TOLERANCE
        if off and not in_fault:
            faults += 1
            notes.append(f"{'high' if rising[k] else 'low'} half period of {length * 1e6:.4g} us "
                         f"at {start:.9g} s, nominal {period_nominal * 1e6:.4g} us")
        in_fault = off
    return faults, notes


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m belowband.clocks",
        description="Count the clk_fs half periods after the reset release that miss "
                    "the range's nominal by more than 1 %, a run of them as one fault, "
                    "and a first period that starts more than four master clocks after "
                    "the release, "
                    "and print 'clock_faults = N'. The file holds the vectors "
                    + ", ".join(VECTORS) + " written by wrdata, in that order. A relative "
                    "--file is looked up in $SIGNOFF_DIR when that is set.")
    parser.add_argument("--file", required=True, help="waveform file from wrdata")
    parser.add_argument("--master-hz", type=float, default=1 / MASTER_PERIOD,
                        help="master clock frequency; every nominal time scales with it")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    path = run_file(args.file)
    try:
        time, levels = read_levels(path)
        faults, notes = count_faults(time, levels, 1 / args.master_hz)
    except ClockError as error:
        print(f"belowband.clocks: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"belowband.clocks: {note}", file=sys.stderr)
    print(f"clock_faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
