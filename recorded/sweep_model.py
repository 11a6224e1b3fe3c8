"""Model of the built filter at the corner, at every sweep frequency of both ranges."""

import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))

from belowband import design, model  # noqa: E402
import make_decks  # noqa: E402
import model as model_bench  # noqa: E402  (benches/model.py: the block runs)


def frequencies(range_name):
    return sorted(tone for run, tones in make_decks.SWEEP.items()
                  if make_decks.sweep_range(run) == range_name for tone in tones)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    blocks = model_bench.run_blocks(work)
    spec = design.read_spec(ROOT / "spec/filter.toml")
    filter_model = model.build(spec, blocks, os.environ["SIGNOFF_NETLIST"])

    for name, value in model_bench.block_figures(blocks).items():
        print(f"{name} = {value:.6g}")
    for range_name, fs in make_decks.FS.items():
        ranged = filter_model.at_rate(fs)
        held = ranged.held(frequencies(range_name))
        for tone, gain in zip(frequencies(range_name), held):
            print(f"model_{range_name}_{tone}_db = {20 * math.log10(abs(gain)):.6g}")

        # The alias leaves the hold at its own frequency, so it takes the droop at 1 kHz.
        offset = make_decks.ALIAS_OFFSET
        alias = ranged.sampled([fs - offset])[0] * np.sinc(offset / fs)
        print(f"model_{range_name}_alias_db = {20 * math.log10(abs(alias)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model_bench.BenchError, model.ModelError, design.SpecError, KeyError, OSError) as error:
        print(f"sweep_model: {error}", file=sys.stderr)
        sys.exit(1)
