"""Write the decks of the recorded runs into recorded/."""

import argparse
import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
SOURCE = "recorded/make_decks.py"

# ngspice defaults are reltol 1e-3, abstol 1e-12, vntol 1e-6, chgtol 1e-14
TIGHT = "reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15"
TONE_BENCHES = ("tone_1k", "tone_10k", "tone_b_5k")
CLOCK_NODES = ("v(xdut.clk_fs)", "v(rst_n)", "v(range)", "v(vdd)")
FIXTURE = ".include filter_fixture.inc"

FS = {"a": 50e3, "b": 25e3}
STOP = {"a": 4e-3, "b": 7e-3}
RAMP = {"a": 500e-6, "b": 1e-3}

# Sweep runs hold four tones of 0.1 V each. The fit window is 2 ms, so every
# tone sits on a 500 Hz grid, and it ends with the run.
SWEEP_AMPLITUDE = 0.1
SWEEP_WINDOW = 2e-3
SWEEP_EXTRA = 1e-3
SWEEP = {
    "a1": (500, 4000, 5000, 7000),
    "a2": (2000, 3000, 4500, 5500),
    "a3": (6000, 8000, 9000, 10000),
    "a4": (1000, 7500, 10500, 12000),
    "b1": (1000, 1500, 10000, 12000),
    "b2": (500, 3500, 6000, 8000),
    "b3": (2000, 2500, 5500, 7000),
    "b4": (3000, 4000, 4500, 5000),
}

FULL_SCALE = 0.4
ALIAS_OFFSET = 1000

# The master clock of benches/master_clock.inc ends at 10 ms.
CLOCK_STOP = 10e-3
CLOCK_EDGE = 5e-6
TONE_START = 100e-6
TONE = 1000

# Supply ripple: two tones of 10 mV on vdd, fitted over 2 ms, so each sits on
# a 500 Hz grid and is no harmonic of the 1 kHz tone.
RIPPLE = (1500, 11500)
RIPPLE_AMPLITUDE = 10e-3
RIPPLE_WINDOW = 2e-3
PSRR_STOP = {"a": 5e-3, "b": 8e-3}

# Recovery runs in range A: reset held for 0.2 ms, a change to range B, and the
# tone at twice full scale for 0.5 ms. Each event falls halfway between master
# clock edges, and the tone changes amplitude at its own zero crossings.
RESET = (2.0025e-3, 2.2025e-3)
RANGE_CHANGE = 2.0025e-3
OVERRANGE = (2.1e-3, 2.6e-3)
RECOVERY_STOP = {"reset": 6e-3, "range_change": 10e-3, "overrange": 6e-3}
EVENT_FIXTURE = "events_fixture.inc"

# Folded supply ripple: 10 mV on vdd at four frequencies a run and no signal.
# Each lands on its own 500 Hz step below fs/2 in the held output.
SUPPLY_RUNS = {"a1": (1000, 48000, 54500, 97000), "a2": (4000, 45500, 49000, 101500)}
SUPPLY_AMPLITUDE = 10e-3
SUPPLY_STOP = 6e-3
SUPPLY_WINDOW = 2e-3
# the first two sections' outputs, for where the ripple enters
SUPPLY_NODES = ("v(xdut.xcore.n1)", "v(xdut.xcore.n2)")

# Master clock range: the response scales with the clock, so each run is a
# 100 kHz run with every time divided and every frequency multiplied by
# master / 100 kHz.
MASTER = 100e3
MASTERS = {"40k": 40e3, "200k": 200e3}
MASTER_STOP = {"40k": 18e-3, "200k": 4e-3}
RELEASE = 62.5e-6


class DeckError(Exception):
    pass


def sweep_range(run):
    return run[0]


def sweep_stop(run):
    return STOP[sweep_range(run)] + SWEEP_EXTRA


def sweep_window(run):
    stop = sweep_stop(run)
    return stop - SWEEP_WINDOW, stop


def clashes(tones, fs):
    """Pairs where a tone, its harmonics 2 to 5, its image or a sum or difference of two lands on another."""
    found = []
    for tone in tones:
        marks = {harmonic * tone for harmonic in range(2, 6)} | {fs - tone}
        found += [(tone, other) for other in tones if other != tone and other in marks]
        rest = [other for other in tones if other != tone]
        found += [(pair, tone) for pair in itertools.combinations(rest, 2)
                  if tone in (pair[0] + pair[1], abs(pair[0] - pair[1]))]
    return found


def check_plan():
    for run, tones in SWEEP.items():
        fs = FS[sweep_range(run)]
        if len(tones) * SWEEP_AMPLITUDE > FULL_SCALE + 1e-12:
            raise DeckError(f"sweep {run}: tones add up to more than {FULL_SCALE} V")
        if bad := clashes(tones, fs):
            raise DeckError(f"sweep {run}: {bad[0][0]} lands on {bad[0][1]}")
        for tone in tones:
            cycles = tone * SWEEP_WINDOW
            if abs(cycles - round(cycles)) > 1e-9 or not tone < fs / 2:
                raise DeckError(f"sweep {run}: {tone} Hz is not whole periods of the window or not below fs/2")


def check_events():
    for tone in RIPPLE:
        cycles = tone * RIPPLE_WINDOW
        if abs(cycles - round(cycles)) > 1e-9 or not tone < FS["b"] / 2:
            raise DeckError(f"ripple at {tone} Hz is not whole periods of the window or not below fs/2")
        if tone % TONE == 0 or any(tone == harmonic * TONE for harmonic in range(2, 6)):
            raise DeckError(f"ripple at {tone} Hz is a harmonic of the {TONE} Hz tone")
    for run, stop in {**RECOVERY_STOP, **{f"psrr_{name}": stop for name, stop in PSRR_STOP.items()}}.items():
        if stop > CLOCK_STOP:
            raise DeckError(f"{run} runs past the master clock's last edge")
    for moment in (*RESET, RANGE_CHANGE):
        if abs(moment / CLOCK_EDGE - round(moment / CLOCK_EDGE) - 0.5) > 1e-6:
            raise DeckError(f"event at {moment:g} s is not halfway between master clock edges")
    for moment in OVERRANGE:
        half_cycles = (moment - TONE_START) * 2 * TONE
        if abs(half_cycles - round(half_cycles)) > 1e-6:
            raise DeckError(f"overrange edge at {moment:g} s is not a zero crossing of the tone")


def events_fixture():
    """benches/filter_fixture.inc with rst_n and range driven by the deck's event times."""
    lines = (ROOT / "benches/filter_fixture.inc").read_text().splitlines()
    wanted = {"vrst ": ("vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vdd} "
                        "{t_reset} {vdd} {t_reset + tedge} 0 {t_rerelease} 0 {t_rerelease + tedge} {vdd})"),
              "vrange ": "vrange rangesrc 0 pwl(0 {vdd*range_b} {t_range} {vdd*range_b} "
                         "{t_range + tedge} {vdd*range_after})"}
    out = ["* Whole-filter fixture with a reset and a range change at the deck's times",
           f"* Generated by {SOURCE} from benches/filter_fixture.inc; do not edit.",
           "* The deck sets t_reset, t_rerelease, t_range and range_after."]
    for line in lines[1:]:
        if line.startswith(".include ") and not line.split()[1].startswith("../"):
            line = f".include ../benches/{line.split()[1]}"
        for start, replacement in wanted.items():
            if line.startswith(start):
                line = replacement
                wanted[start] = None
        out.append(line)
    if any(wanted.values()):
        raise DeckError("benches/filter_fixture.inc: no line for " +
                        ", ".join(start.strip() for start, left in wanted.items() if left))
    return "\n".join(out) + "\n"


def tight_options(lines):
    """The tight copy's options: TIGHT, or ten times the bench's own reltol where it sets one."""
    own = [line for line in lines if line.lower().startswith((".option", "option"))]
    if not own:
        return TIGHT
    match = re.fullmatch(r"\.options reltol=(\S+)", own[0]) if len(own) == 1 else None
    if not match:
        raise DeckError(f"options {own} other than one reltol, so the tight copy would be ambiguous")
    return re.sub(r"reltol=\S+", f"reltol={float(match.group(1)) / 10:g}", TIGHT)


def tight_deck(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = text.splitlines()
    if not lines[0].startswith(f"* {bench}:"):
        raise DeckError(f"benches/{bench}.sp: title line does not name the bench")
    if lines.count(FIXTURE) != 1:
        raise DeckError(f"benches/{bench}.sp: expected one line '{FIXTURE}'")
    try:
        options = tight_options(lines)
    except DeckError as error:
        raise DeckError(f"benches/{bench}.sp: {error}") from None

    out = [f"* {bench}_tight: {lines[0][len(bench) + 4:]}, tolerances ten times tighter",
           f"* Generated by {SOURCE} from benches/{bench}.sp; do not edit."]
    for line in lines[1:]:
        if line == FIXTURE:
            out += [".include ../benches/filter_fixture.inc", f".options {options}"]
        elif not line.lower().startswith((".option", "option")):
            out.append(line)
    return "\n".join(out) + "\n"


def number(value):
    return f"{value:g}"


def sines(tones):
    return " + ".join(f"{number(amplitude)}*sin(2*pi*{number(frequency)}*(time - tone_start))"
                      for amplitude, frequency in tones)


def tone_deck(name, title, range_name, tones, stop, extra_nodes=(), source=None,
              fixture="../benches/filter_fixture.inc", params="", supply=None, scale=1.0, vectors=None):
    source = source or sines(tones)
    extra = "".join(f" {node}" for node in extra_nodes)
    saved = "".join(f" {node}" for node in extra_nodes if node not in CLOCK_NODES)
    supply = supply or "vsup vdd 0 pwl(0 0 20u {vdd})"
    params = f"\n.param {params}" if params else ""
    return f"""\
* {name}: {title}
* Generated by {SOURCE}; do not edit.
.param range_b={int(range_name == "b")} tone_start={number(TONE_START / scale * 1e6)}u tone_ramp={number(RAMP[range_name] / scale * 1e6)}u{params}
.include {fixture}

{supply}
btone tone 0 v = vdd/2 + ramp(time, tone_start, tone_ramp)*({source})

.tran 0.5u {number(stop * 1e3)}m
.save v(tone) v(vout){saved} {" ".join(CLOCK_NODES)}

.control
set num_threads=1
* ngspice cuts trtol to 1 in a deck with XSPICE devices. We keep the
* default of 7 that the analog runs were judged with.
set xtrtol=7
set numdgt=12
run
wrdata vout.txt {vectors or "v(tone) v(vout)" + extra}
wrdata clocks.txt {" ".join(CLOCK_NODES)}
.endc
.end
"""


def time_text(seconds):
    return f"{number(seconds * 1e6)}u"


def event_decks():
    check_events()
    result = {EVENT_FIXTURE: events_fixture()}
    full = [(FULL_SCALE, TONE)]

    result["timing_b.sp"] = tone_deck(
        "timing_b", "whole filter, range B, 1 kHz at 0.8 Vpp, for the output timing", "b", full, STOP["b"])

    ripple = " + ".join(f"{number(RIPPLE_AMPLITUDE)}*sin(2*pi*{number(tone)}*(time - tone_start))"
                        for tone in RIPPLE)
    supply = ("vsup vdd ripple pwl(0 0 20u {vdd})\n"
              f"bripple ripple 0 v = ramp(time, tone_start, tone_ramp)*({ripple})")
    listed = " and ".join(f"{number(tone / 1e3)} kHz" for tone in RIPPLE)
    for range_name, stop in PSRR_STOP.items():
        result[f"psrr_{range_name}.sp"] = tone_deck(
            f"psrr_{range_name}", f"whole filter, range {range_name.upper()}, 1 kHz at 0.8 Vpp, "
            f"{number(RIPPLE_AMPLITUDE * 1e3)} mV of supply ripple at {listed}", range_name, full, stop,
            ["v(vdd)"], supply=supply)

    fixture = EVENT_FIXTURE
    quiet = {"t_reset": 1, "t_rerelease": 1, "t_range": 1, "range_after": 0}
    def params(**events):
        return " ".join(f"{key}={time_text(value) if key.startswith('t_') and value < 1 else number(value)}"
                        for key, value in {**quiet, **events}.items())

    result["reset.sp"] = tone_deck(
        "reset", f"whole filter, range A, 1 kHz at 0.8 Vpp, rst_n low from {number(RESET[0] * 1e3)} "
        f"to {number(RESET[1] * 1e3)} ms", "a", full, RECOVERY_STOP["reset"],
        fixture=fixture, params=params(t_reset=RESET[0], t_rerelease=RESET[1]))
    result["range_change.sp"] = tone_deck(
        "range_change", f"whole filter, 1 kHz at 0.8 Vpp, range A to B at {number(RANGE_CHANGE * 1e3)} ms",
        "a", full, RECOVERY_STOP["range_change"],
        fixture=fixture, params=params(t_range=RANGE_CHANGE, range_after=1))
    envelope = (f"(time >= {time_text(OVERRANGE[0])} && time < {time_text(OVERRANGE[1])} ? 2 : 1)"
                f"*{number(FULL_SCALE)}*sin(2*pi*{number(TONE)}*(time - tone_start))")
    result["overrange.sp"] = tone_deck(
        "overrange", f"whole filter, range A, 1 kHz at 0.8 Vpp, twice full scale from "
        f"{number(OVERRANGE[0] * 1e3)} to {number(OVERRANGE[1] * 1e3)} ms", "a", full,
        RECOVERY_STOP["overrange"], source=envelope)
    return result


def supply_decks():
    result = {}
    for run, ripples in SUPPLY_RUNS.items():
        landing = [abs(f - FS["a"] * round(f / FS["a"])) for f in ripples]
        if len(set(landing)) != len(landing) or any(f * SUPPLY_WINDOW % 1 or not 0 < f < FS["a"] / 2 for f in landing):
            raise DeckError(f"supply run {run}: ripple {ripples} folds to {landing}")
        ripple = " + ".join(f"{number(SUPPLY_AMPLITUDE)}*sin(2*pi*{number(f)}*(time - tone_start))" for f in ripples)
        supply = ("vsup vdd ripple pwl(0 0 20u {vdd})\n"
                  f"bripple ripple 0 v = ramp(time, tone_start, tone_ramp)*({ripple})")
        listed = ", ".join(number(f / 1e3) for f in ripples)
        result[f"supply_{run}.sp"] = tone_deck(
            f"supply_{run}", f"whole filter, range A, input at vref, {number(SUPPLY_AMPLITUDE * 1e3)} mV of "
            f"supply ripple at each of {listed} kHz", "a", [], SUPPLY_STOP, ["v(vdd)", *SUPPLY_NODES], source="0",
            supply=supply, vectors=" ".join(["v(vdd)", "v(vout)", *SUPPLY_NODES]))
    return result


def clock_fixture(label, scale):
    """benches/filter_fixture.inc with another master clock and its reset release."""
    lines = (ROOT / "benches/filter_fixture.inc").read_text().splitlines()
    out = [f"* Whole-filter fixture with a {number(MASTERS[label] / 1e3)} kHz master clock",
           f"* Generated by {SOURCE} from benches/filter_fixture.inc; do not edit."]
    found = set()
    for line in lines[1:]:
        if line == ".include master_clock.inc":
            line = f".include master_clock_{label}.inc"
            found.add("clock")
        elif line.startswith(".include ") and not line.split()[1].startswith("../"):
            line = f".include ../benches/{line.split()[1]}"
        elif line.startswith(".param tedge=1n trelease="):
            line = f".param tedge=1n trelease={number(RELEASE / scale * 1e6)}u"
            found.add("release")
        out.append(line)
    if found != {"clock", "release"}:
        raise DeckError("benches/filter_fixture.inc: no master clock include or reset release line")
    return "\n".join(out) + "\n"


def clock_runs():
    """Name -> (master label, range, kind, scale) of the master clock runs."""
    return {f"clock_{label}_{range_name}_{kind}": (label, range_name, kind, master / MASTER)
            for label, master in MASTERS.items() for range_name in FS for kind in ("tone", "atten")}


def clock_window(range_name, scale):
    stop = STOP[range_name] / scale
    return stop - 1e-3 / scale, stop


def clock_decks():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_clock

    result = {}
    for label, master in MASTERS.items():
        scale = master / MASTER
        result[f"master_clock_{label}.inc"] = make_clock.netlist(
            1 / master, make_clock.START / scale, MASTER_STOP[label], SOURCE)
        result[f"fixture_{label}.inc"] = clock_fixture(label, scale)
    for name, (label, range_name, kind, scale) in clock_runs().items():
        stop = STOP[range_name] / scale
        if stop > MASTER_STOP[label]:
            raise DeckError(f"{name} runs past its master clock's last edge")
        edge = 5e3 * scale / (2 if range_name == "b" else 1)
        if kind == "tone":
            tones = [(FULL_SCALE, TONE * scale)]
            title = f"{number(TONE * scale / 1e3)} kHz at 0.8 Vpp"
        else:
            tones = [(0.3, 2 * edge), (0.1, TONE * scale)]
            title = f"{number(2 * edge / 1e3)} kHz stopband tone with a {number(TONE * scale / 1e3)} kHz reference"
        result[f"{name}.sp"] = tone_deck(
            name, f"whole filter, range {range_name.upper()}, {number(MASTERS[label] / 1e3)} kHz master clock, "
            f"{title}",
            range_name, tones, stop, fixture=f"fixture_{label}.inc", scale=scale)
    return result


def decks():
    check_plan()
    result = {f"{bench}_tight.sp": tight_deck(bench) for bench in TONE_BENCHES}

    result["full_5k.sp"] = tone_deck(
        "full_5k", "whole filter, range A, 5 kHz at 0.8 Vpp, high-Q integrator saved", "a",
        [(FULL_SCALE, 5000)], STOP["a"], ["v(xdut.xcore.xb2.w)"])

    for range_name in FS:
        tone = FS[range_name] - ALIAS_OFFSET
        result[f"alias_{range_name}.sp"] = tone_deck(
            f"alias_{range_name}", f"whole filter, range {range_name.upper()}, {number(tone / 1e3)} kHz "
            f"at 0.8 Vpp, aliased to {number(ALIAS_OFFSET / 1e3)} kHz", range_name,
            [(FULL_SCALE, tone)], STOP[range_name])

    for run, tones in SWEEP.items():
        listed = ", ".join(number(tone / 1e3) for tone in tones)
        result[f"sweep_{run}.sp"] = tone_deck(
            f"sweep_{run}", f"whole filter, range {sweep_range(run).upper()}, "
            f"{number(SWEEP_AMPLITUDE)} V at {listed} kHz", sweep_range(run),
            [(SWEEP_AMPLITUDE, tone) for tone in tones], sweep_stop(run))
    return result | event_decks() | supply_decks() | clock_decks()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python recorded/make_decks.py", description=__doc__)
    parser.add_argument("--check", action="store_true", help="only compare with the committed decks")
    args = parser.parse_args(argv)
    try:
        written = decks()
    except (DeckError, OSError) as error:
        print(f"make_decks: {error}", file=sys.stderr)
        return 1

    stale = []
    for name, text in written.items():
        path = HERE / name
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        elif not path.exists() or path.read_text() != text:
            path.write_text(text)
    if stale:
        print(f"make_decks: out of date: {', '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
